* gt_bias: bias and power-down block
* ibias: 20 uA reference sunk from an external pfet mirror; en: 1 = on, 0 = outputs at vss
* vbn: tail gate bias (nfet L=0.5 at 10 uA/um -> 5.4 mA a tail)
* vbb: buffer sink gate bias (nfet L=0.5 at 10 uA/um -> 1.5 mA a sink)
* vbv: varactor A gate bias, vdd/2 + VGS (nfet L=0.5 diode at ~0.2 uA/um)
* vbs: vdd/2, varactor B gate and coupling-switch channel bias
* range -> rangei, rangeb: coupling-switch gate drives
*
* current chain: ibias (20 uA) -> MN1 diode -> MN2 (x5, 100 uA) -> MP1 pfet diode
*   -> MP2/MP3 (x2, 200 uA each) -> vbn, vbb diodes (1/27 of a tail, 2/15 of a sink)
* vbv, vbs: two-stage buffers (nfet pair, pfet mirror, pfet pull-up, nfet sink): mA into
*   their RC loads at start-up, ~0.2 mA static
* vbv, vbs low-pass: each buffer drives an inner node (vbvr, vbsr) and the port through 150 k
*   (phase noise); a bypass shorts it from power-down until 0.47-0.92 us after enable
* device-voltage hazard: nothing over vdd = 1.98 V at ff_hot, so no node may pass a rail
*   while a terminal of the same device sits on the other (design failures)
* enable sequence: enb falls (divider switches, enc's pull-up on); enc rises against its
*   pull-down; pdg falls (n1, vbv, vbs released, each fed a start-up current); enc2
*   releases dvo, dso once the amplifier tails pull them; enbd releases vbn, vbb ~55 ns
*   after enable; the reference mirror (n1, p1) runs from enable into the vbn, vbb hold-downs
* a node resting on a rail through an edge is held by an on device carrying current, or sits
*   one Vth inside it (pdg, p1; under cascodes with gate at vdd or vss: ena, si, enm, tvm, tsm)
* no pfet at L=0.15: ~50 nA/um leak at ff, 85 C (L=0.25: < 1 pA/um)
* junctions, shared inner diffusions: ad = ceil(nf/2)*wf*0.29, as = (floor(nf/2)+1)*wf*0.29
* res_high_po w=1 (325 ohm/sq + ~300 ohm head): l=152.7 -> 50 k, 75.76 -> 25 k,
*   60.4 -> 20 k, 45.2 -> 15 k; w=0.35: l=200 -> 186 k, l=600 -> 560 k

.subckt gt_bias ibias en range vbn vbb vbv vbs enc rangei rangeb vdd vss

*---------------------------------------------------------------- enable
* en filter: 60 k, ~55 fF, tau ~3 ns: the 100 ps pin edge stays off the inverters
XREN en eni vss sky130_fd_pr__res_high_po w=1 l=181
XCEN eni vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* enb = not en, ~4 mV over vdd as eni rises (XIN1P's gate charge): it drives only pfet gates
*   and nfet followers
* pull-down under a cascode (gate at vdd): ena one Vth inside vdd when off, never floating
*   (a floating middle went 90 mV below vss at the disable edge)
XIN1P enb eni vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN1A enb vdd ena vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN1B ena eni vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCEB enb vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* bleeder: enb ~6 mV above vss when on, no current in power-down
XRBE vdd enb vss sky130_fd_pr__res_high_po w=0.35 l=600
* pdg: power-down gate of the nfet pull-downs
* follower of enb: one Vth inside vdd in power-down (1.67 V at ff_hot), to vss once enc is up
* XPG2 (eni) opens the pull-down first at disable: with XPG (enc) alone pdg could not rise at
*   ss_cold, so enc never fell (52 uA left on)
XPF vdd enb pdg vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPG pdg enc pgm vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPG2 pgm eni vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bleeder via a pfet diode: pdg ~40 mV above vss on (RF on the pull-downs' drains),
*   never past vdd - |Vtp|
XPB pbm enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB2 pdg pdg pbm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* enc pull-up: XIN2P (enb) over XIN2Q (gate at vss): enm rests at |Vtp|, inside enb's overshoot
* W=16 overpowers XIN2N, which holds enc until pdg falls
XIN2P enm enb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.25 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
XCEM enm vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XIN2Q enc vss enm vdd sky130_fd_pr__pfet_01v8 w=16 l=0.25 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
* dummy: returns the charge XIN2Q's channel draws from enc as enm rises
XDMC enc enm enc vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN2N enc pdg vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* enc decap, 1 pF: enc once drove the divider switches (now on vbs, design failures 30); the
*   enable sequence's timing was sized with it
XCEC enc vss sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35
* enc2: enc delayed ~4 ns, releases dvo, dso once the tails pull them
XRE2 enc enc2 vss sky130_fd_pr__res_high_po w=1 l=181
XCE2 enc2 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

*---------------------------------------------------------------- reference input
* reference switch XSWI2 (enc): path open in power-down (ibias floats to vref, no current)
* under cascode XSWI1 (gate at vdd): si one Vth inside vdd off, so neither device sees the
*   supply and enc stays off ibias (one switch on enc: ibias 14 mV over vdd with n1 at vss;
*   two stacked on enc: si 0.17 V below vss at disable)
* W/L=80 each, 40 as a pair: ~0.1 V drop at ss/-20 C/1.62 V, the external mirror in compliance
XSWI1 ibias vdd si vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XSWI2 si enc n1 vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* reference diode: 2.5 uA/um at L=0.6, low Vdsat: mirror outputs saturated down to ~0.2 V
* L=0.6: the n1 gate load (~0.6 pF) quick to charge
* n1 mirror: one 2 um finger, W >= 8 um, one model bin (exact ratios)
XMN1 n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.6 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
* start-up kick: 0.2 pF at vref in power-down, ~0.3 pC onto n1 as the switch closes,
*   so n1's ~0.6 pF does not wait on 20 uA alone
XCK ibias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* n1 hold-down in power-down
XPDN1 n1 pdg vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* x5 of MN1: 100 uA into the pfet diode
XMN2 p1 n1 vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.6 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38

*---------------------------------------------------------------- vbn / vbb
* pfet diode: 100 uA at 2.5 uA/um, L=0.5; VSG ~1.25 V at ss/-20 C leaves ~0.37 V for MN2
XMP1 p1 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* p1 one Vth below vdd in power-down (1.69 V at ff_hot): MN2's kick as n1 rises stays inside vdd
* W=4: p1's return after disable (XCP)
XPUP1 vdd enb p1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* gate filter, 15 k and 1 pF to vdd (tau 15 ns): p1 falls in ~2 ns as n1 rises, and XMP2/XMP3's
*   gate-drain charge through that fall took vbn and vbb 5 mV below vss
XRP p1 p1g vss sky130_fd_pr__res_high_po w=1 l=45.2
XCP p1g vdd sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35
* x2 of MP1, 200 uA each: ~2.7 pF to 0.8 V in ~11 ns; with W = 540 tails (~4.6 pF on vbn)
*   the pair still settles in time (startup bench)
* runs from enable; through the hold-off into XPDBD, XPDBE
XMP2 vbn p1g vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
XMP3 vbb p1g vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
* vbn diode: a tail's L and 5 um fingers, 1/27 (W=20 vs 540) -> 5.4 mA a tail
XDN vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* vbb diode: 2/15 of a buffer sink (W=20 vs 150) -> 1.5 mA a sink
XDB vbb vbb vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* tail hold-off: tails start once vbs has set the switch channels (design review R11)
* enc delayed by res_high_po x MIM (tracks the switch terminals' bias RC), then inverted
XRD enc ndl vss sky130_fd_pr__res_high_po w=0.35 l=195
XCD ndl vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
* disable: pdg pulls ndl down, so enbd rises 16-64 ns after en falls, not 78 ns (ff_hot) to
*   over 180 ns (ss_cold): the decode lowers the switch gates while vbs and its soft rails
*   still hold the decode's devices within 1.98 V (after their collapse: 1.9825 V; design failures)
* gate filter, 186 k and ~60 fF: pdg's 50 mV dip at the enable edge took ndl 80 uV below vss
* W/L 8/0.15: ndl's fall in time at ss_cold, where pdf reaches only ~0.85 V (2/0.25: 80 ns)
XRPD pdg pdf vss sky130_fd_pr__res_high_po w=0.35 l=200
XCPD pdf vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XNDL ndl pdf vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XIDP enbd ndl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIDN enbd ndl vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* bleeders: enbd ~10 mV inside vdd in the hold-off (slow ndl edge on XIDP's gate),
*   ~7 mV above vss on (RF on XPDBD/XPDBE's drains); no current in power-down
XRBD enbd enb vss sky130_fd_pr__res_high_po w=0.35 l=600
XRBV vdd enbd vss sky130_fd_pr__res_high_po w=0.35 l=600
* vbn, vbb hold-downs in the hold-off: ~20 mV against 200 uA; L=0.3 leaks < 1 uA when on
XPDBD vbn enbd vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XPDBE vbb enbd vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* hold-off start-up current, ~10 uA from enc: vbn, vbb already inside vss when p1g falls
XRHN enc hn vss sky130_fd_pr__res_high_po w=0.35 l=200
XSHN hn enbd vbn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRHB enc hb vss sky130_fd_pr__res_high_po w=0.35 l=200
XSHB hb enbd vbb vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

*---------------------------------------------------------------- range decode
* switch gates at vss in power-down and the hold-off (gate and channel near 0 V), then
*   rangei = range (fine: nfets on), rangeb = not range (wide: pfets off); pfets L >= 0.25
* logic on soft rails vdl, vsl ~50 mV inside vdd, vss (bias followers, no current in
*   power-down): a logic node is never on a supply rail, so an edge's kick of a few mV takes
*   no device past vdd; no stacks (a floating stack node went 0.29 V past vdd); the drivers on
*   the supply rails, their outputs held inside by XRLI, XRLB (design failures)
* pin decap: 0.5 pF, the pin's load as before
XCRG range vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
* pin filter: 60 k, ~70 fF (tau ~4 ns): slow edges into the logic
XRRF range rf vss sky130_fd_pr__res_high_po w=0.35 l=64
XCRF rf vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* vsl: nfet follower on n1 (1/4 of MN1, ~5 uA less its 50 mV degeneration) into 8 k
* n1 filter, 186 k and ~60 fF: n1's start-up steps stay off vsl
XRNF n1 n1f vss sky130_fd_pr__res_high_po w=0.35 l=200
XCNF n1f vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* under a cascode (gate at vdd): fsd one Vth inside vdd in power-down, where n1 dips below vss
*   at the enable edge (XFSL's drain on vdd: 1.98001 V)
XFSC vdd vdd fsd vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFSL fsd n1f vsl vss sky130_fd_pr__nfet_01v8 w=2 l=0.6 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRSL vsl vss vss sky130_fd_pr__res_high_po w=1 l=23.7
* decap 2 pF: an edge's charge moves the rail by a few mV
XCSLa vsl vss sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35
XCSLb vsl vss sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35
* vdl: pfet follower on p1f (1/20 of MP1) from 8 k; its gate falling pulls vdl inward
* p1f: p1g filtered, 186 k and ~60 fF
XRPF p1g p1f vss sky130_fd_pr__res_high_po w=0.35 l=200
XCPF p1f vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* over a cascode (gate at vss): fdd one Vth above vss in power-down
XFDL fdd p1f vdl vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFDC vss vss fdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRDL vdd vdl vss sky130_fd_pr__res_high_po w=1 l=23.7
XCDLa vdl vss sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35
XCDLb vdl vss sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35
* rb = not range; W 2/0.5: threshold near mid-supply at ss_cold (1/0.5 at L=0.5: +20 ns)
XAP rb rf vdl vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XAN rb rf vsl vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 50 fF: ~3 ns edge
XCA rb vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* enbd filter, 186 k and ~60 fF: enbd's 8 mV step at the enable edge, through the enable
*   nfets' channels, took vsl and yi 50 uV below vss while vdl sat at vdd; 60 k passed
*   enbd's 18 uV overshoot (ss_cold) to the enable nfets' gates (6 uV past vdd)
XREF enbd enf vss sky130_fd_pr__res_high_po w=0.35 l=200
XCEF enf vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* yi = nor(rb, enbd), yb = nor(range, enbd): pseudo-nmos, no stack
* pull-up: p1f mirror, ~3 uA, off in power-down (yi held low by enbd, no current)
XYIP yi p1f vdl vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XYIA yi rb vsl vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* enable nfets least size: little channel charge from enf
XYIB yi enf vsl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XYBP yb p1f vdl vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XYBA yb rf vsl vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XYBB yb enf vsl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* xi = not yi, xb = not yb; 50 fF each: ~3 ns edges into the drivers
XXIP xi yi vdl vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XXIN xi yi vsl vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCXI xi vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XXBP xb yb vdl vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XXBN xb yb vsl vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCXB xb vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* drivers: rangei = not xi, rangeb = not xb
* pfet W=2: slow charge of the core's 1 pF; nfet W=1 the low side
XDIP rangei xi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDIN rangei xi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDBP rangeb xb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDBN rangeb xb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bleeders to vbsr: each drive net 12-15 mV inside vss and ~50 mV inside vdd (through the on
*   driver; harness runs of the decode), so the gates' RF ripple (a few mV with the core's 1 pF
*   decaps) never takes a driver past the supply
XRLI rangei vbsr vss sky130_fd_pr__res_high_po w=0.35 l=53
XRLB rangeb vbsr vss sky130_fd_pr__res_high_po w=0.35 l=53

*---------------------------------------------------------------- vbv reference
* refv = (vdd + 2*V(ndv))/3; feedback: vbv*2/3 = refv -> vbv = vdd/2 + VGS(XMV)
* buffer input ~1.0 V at every corner, inside the pair's common-mode window
* switch XSWV1 (enb) over XSWV2 (gate at vss): tvm at |Vtp| in power-down, so neither device
*   sees enb's overshoot against the divider at vss; 0.2 pF slows tvm's rise
XSWV1 tvm enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCTV tvm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XSWV2 tv vss tvm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* dummy: returns XSWV2's channel charge from tv as tvm rises (tv 4 mV below vss without)
XDMV tv tvm tv vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reference divider, 3 x 50 k
XRV1 tv  rv1  vss sky130_fd_pr__res_high_po w=1 l=152.7
XRV2 rv1 refv vss sky130_fd_pr__res_high_po w=1 l=152.7
XRV3 refv ndv vss sky130_fd_pr__res_high_po w=1 l=152.7
* no soft-start cap on refv: refv must be up before the tail pulls on the pair, or dvo,
*   released by enc2, rises over vdd with the tail node at vss (vbv peaks at 1.68 V at ff_hot)
* offset diode: ~8 uA from the 150 k divider, ~0.2 uA/um at L=0.5, VGS ~ Vth + 0.03 V
* RETUNE the vbv offset with this width only (x2 in W -> about -30 mV on vbv)
XMV ndv ndv vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* feedback divider: fbv = 2/3 vbv, 3 x 20 k, ~25 uA
XRF1 vbvr fbv vss sky130_fd_pr__res_high_po w=1 l=60.4
XRF2 fbv rf2 vss sky130_fd_pr__res_high_po w=1 l=60.4
XRF3 rf2 vss vss sky130_fd_pr__res_high_po w=1 l=60.4

*---------------------------------------------------------------- vbv buffer
* tail 40 uA = 2x MN1: slews the pull-up gate (~0.3 pF) 1 V in ~8 ns
XVT tvs n1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.6 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
* input pair, 5 uA/um, L=0.9
XVA1 dva fbv  tvs vss sky130_fd_pr__nfet_01v8 w=4 l=0.9 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XVA2 dvo refv tvs vss sky130_fd_pr__nfet_01v8 w=4 l=0.9 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pfet mirror load, 1 uA/um, L=0.5: low VSG keeps the pair drains up at ss/-20 C/1.62 V
XVM1 dva dva vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XVM2 dvo dva vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* pull-up: W=100 L=0.25, ~1.5 mA at ss into the 4 x (2k + 5p) load at start-up
XVO vbvr dvo vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.25 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4
* static sink 40 uA = 2x MN1: class-A bias of the pull-up (65 uA with the divider)
XVS vbvr n1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.6 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
* power-down: pull-up gate to vdd, output to vss
* XVPU holds dvo at vdd until enc2 rises, by when the tail pulls dvo inside vdd
* W=16 (~100 ohm): dvo within 2 mV of vdd while refv and vbv move under it
XVPU dvo enc2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.25 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
XVPD vbvr pdg vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* start-up current from enc, 36 uA at enable (8 uA on): vbv already above vss when dvo's fall
*   through XVO's threshold kicks it down through XCCV (it went 10 mV below vss)
XRUV enc vbvr vss sky130_fd_pr__res_high_po w=1 l=152.7

*---------------------------------------------------------------- vbs reference
* refs = 5/8 vdd; fbs = vbs + (vdd - vbs)/4; loop: fbs = refs -> vbs = vdd/2
* input 5/8 vdd = 1.0 V at 1.62 V, inside the pair's common-mode window; 25 k units
* switch, dummy and tsm cap as for vbv; the fbs branch feeds vbs ~20 uA from enable
XSWS1 tsm enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCTS tsm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XSWS2 ts vss tsm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDMS ts tsm ts vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRS1 ts   rs1  vss sky130_fd_pr__res_high_po w=1 l=75.76
XRS2 rs1  rs2  vss sky130_fd_pr__res_high_po w=1 l=75.76
XRS3 rs2  refs vss sky130_fd_pr__res_high_po w=1 l=75.76
* 50 fF: rounds refs's step, which XSA2's gate-drain cap couples into dso at enable
XCRS refs vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XRS4 refs rs4  vss sky130_fd_pr__res_high_po w=1 l=75.76
XRS5 rs4  rs5  vss sky130_fd_pr__res_high_po w=1 l=75.76
XRS6 rs5  rs6  vss sky130_fd_pr__res_high_po w=1 l=75.76
XRS7 rs6  rs7  vss sky130_fd_pr__res_high_po w=1 l=75.76
XRS8 rs7  vss  vss sky130_fd_pr__res_high_po w=1 l=75.76
* feedback divider: fbs = vbs + (vdd - vbs)/4
XRS9 ts   rs9  vss sky130_fd_pr__res_high_po w=1 l=75.76
XRS10 rs9 rs10 vss sky130_fd_pr__res_high_po w=1 l=75.76
XRS11 rs10 fbs vss sky130_fd_pr__res_high_po w=1 l=75.76
XRS12 fbs vbsr  vss sky130_fd_pr__res_high_po w=1 l=75.76

*---------------------------------------------------------------- vbs buffer
* tail 20 uA = 1x MN1
XST tss n1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.6 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
* input pair and pfet mirror load
XSA1 dsa fbs  tss vss sky130_fd_pr__nfet_01v8 w=4 l=0.9 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSA2 dso refs tss vss sky130_fd_pr__nfet_01v8 w=4 l=0.9 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSM1 dsa dsa vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XSM2 dso dsa vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* pull-up: load 4 x (2k + 6p) (varactor segment B) and 4 x (10k + 2p) (switch channels)
* W=48: ~1 mA at ss/-20 C/1.62 V slews it to 0.8 V within the 100 ns budget (W=16: 100 ns)
XSO vbsr dso vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.25 nf=12 ad=6.96 as=7.54 pd=55.16 ps=59.8
* static sink 60 uA = 3x MN1 (+~9 uA from the feedback divider): XSO at ~45 uA, its gm puts
*   the output pole (gm/32 pF) above the ~11 MHz crossover: 53 deg of margin at tt (bias_loop)
*   (1x MN1: 11 uA in XSO, 38 deg at ff/85 C)
XSS vbsr n1 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.6 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
* power-down pull-up of dso, released by enc2 as XVPU
XSPU dso enc2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.25 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
XSPD vbsr pdg vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* start-up current from enc, 13 uA at enable (6 uA on), as XRUV
XRUS enc vbsr vss sky130_fd_pr__res_high_po w=1 l=460

*---------------------------------------------------------------- compensation
* vbs: Miller cap across the pull-up, 0.3 pF: dominant pole at dso, crossover 10-12 MHz
*   (0.45 pF: 44 deg at ff/85 C; the load's RC zeros sit above the crossover)
XCCS dso vbsr sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
* vbv: Miller cap, 70 fF: 58-62 deg over the corners (bias_loop bench), slews at ss
* no start-up kick on dvo: an inverter's kick cap pulled vbv 0.11 V below vss through this
*   cap at enable and dvo 43 mV over vdd at power-down (2.09 V, 2.02 V on XVO; design failures)
XCCV dvo vbvr sky130_fd_pr__cap_mim_m3_1 w=5.92 l=5.92

*---------------------------------------------------------------- vbv, vbs low-pass
* phase noise (design review R12): the regulators drive the inner nodes vbvr, vbsr, and each
*   port is fed through 150 k into its load (vbv: ~16 pF in the core and 9 pF here; vbs: ~24 pF
*   in the core): their noise at 1 MHz 24-27 dB lower
* the core draws or returns 40-75 nA on each port: running, the ports sit 6-11 mV off vbvr,
*   vbsr (stress runs, ss_cold and ff_hot), a bias shift every bench sees
XRFV1 vbvr rfv1 vss sky130_fd_pr__res_high_po w=1 l=152.7
XRFV2 rfv1 rfv2 vss sky130_fd_pr__res_high_po w=1 l=152.7
XRFV3 rfv2 vbv vss sky130_fd_pr__res_high_po w=1 l=152.7
XRFS1 vbsr rfs1 vss sky130_fd_pr__res_high_po w=1 l=152.7
XRFS2 rfs1 rfs2 vss sky130_fd_pr__res_high_po w=1 l=152.7
XRFS3 rfs2 vbs vss sky130_fd_pr__res_high_po w=1 l=152.7
* vbv filter MIM, 5 x 1.8 pF
XCFV1 vbv vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCFV2 vbv vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCFV3 vbv vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCFV4 vbv vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCFV5 vbv vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* vbvr's load in place of the core's 4 x (2 k + 5 pF), whose zero closed the loop:
*   1 k + 9 pF (a bare MIM left 3 deg of margin)
XRLV vbvr clv vss sky130_fd_pr__res_high_po w=1.41 l=3
XCLV1 clv vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCLV2 clv vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCLV3 clv vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCLV4 clv vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCLV5 clv vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* start-up bypass across each filter: on in power-down, opens 0.47-0.92 us after enable
*   (ff_hot to ss_cold), well after the pair has settled: an opening inside the start-up
*   bench's window kicked the ports 6-7 mV and the phase drifted past its lock test
* vbv: pfet over the upper swing, nfet under it (the pfet alone is off below |Vtp|: the port
*   lagged vbvr 1 V at ss_cold)
* W=80 and the nfet's 40: the port within ~7 mV of vbvr by 80 ns at ss_cold (W=40 alone: 36 mV)
XBYV vbv bgx vbvr vbvr sky130_fd_pr__pfet_01v8 w=80 l=0.25 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
XBYW vbv bpw vbvr vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* vbs: low-Vth nfet, ~0.1 V more overdrive at vdd/2 and ss_cold than the standard one;
*   W=160: the port within ~15 mV of vbsr by 80 ns at ss_cold
* hazard: its gate, behind XRBX, rides ~0.18 V over vdd as vbs rises (ff_hot), against the
*   substrate only; gate-source and gate-drain stay under 1.98 V
XBYS vbs bpx vbsr vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=32 ad=23.2 as=24.65 pd=169.28 ps=179.86
* gate resistors 20 k: the channels' kicks stay on the gates, off bpg and bpn
XRBG bpg bgx vss sky130_fd_pr__res_high_po w=1 l=60.4
XRBW bpn bpw vss sky130_fd_pr__res_high_po w=1 l=60.4
XRBX bpn bpx vss sky130_fd_pr__res_high_po w=1 l=60.4
* port pull-downs for power-down; W/L 0.42/2: little leakage at pdg's 46 mV when on
*   (at 1/0.5 vbs's port sat 6 mV under vbsr at ff_hot, 6 mV over it now)
XPPV vbv pdg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPPS vbs pdg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bypass timer: enc through 560 k into 1.35 pF; pdg resets it at disable (bypass on ~12 ns
*   after en falls, ff_hot) and holds it in power-down
*   1.06 pF opened it at 0.35 us at ff_hot, where a 400-ns start-up run would see it
XRBT enc ndb vss sky130_fd_pr__res_high_po w=0.35 l=600
XCBT ndb vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26
XRST ndb pdg vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* na = not ndb, bpg = ndb (low = bypass on), bpn = not ndb (high = bypass on)
* each level that an edge kicks outward is held inside its rail by a bleeder with no current
*   in power-down (at ff_hot vdd is the device limit itself)
* na: least size on ndb's slow ramp
XLAP na ndb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLAN na ndb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* na low 31-38 mV above vss, ~20 uA
XLRA vdd na vss sky130_fd_pr__res_high_po w=0.35 l=107
XLBP bpg na vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* W=32: bpg within 30 uV of vss while vbv's collapse pulls ~1 uA out of XBYV's gate
XLBN bpg na vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
* bpg high ~23 mV inside vdd (na's rise kicked it 3 mV over); low 0.5 mV up in the bypass
XLRG bpg vss vss sky130_fd_pr__res_high_po w=0.35 l=107
XLRE enc bpg vss sky130_fd_pr__res_high_po w=0.35 l=107
* W=32: holds bpn inside vdd against the gates' kick as vbs rises (~9 uA through XRBX)
XLCP bpn bpg vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.25 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
* W=4: bpn ~7 mV up against XLRU's 40 uA
XLCN bpn bpg vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* bpn high ~2.7 mV inside vdd in the bypass (to enb, 20 uA); low 6-8 mV above vss once open
XLRN bpn enb vss sky130_fd_pr__res_high_po w=0.35 l=107
XLRU vdd bpn vss sky130_fd_pr__res_high_po w=0.35 l=54

.ends gt_bias
