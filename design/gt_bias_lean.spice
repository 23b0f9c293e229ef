* gt_bias_lean: candidate lean bias (not in use; design failures 45)
* ibias: 20 uA reference sunk from an external pfet mirror; en: 1 = on; range: 1 = fine
* vbn: tail gate (5.4 mA a tail); vbb: buffer sink gate (1.5 mA a sink)
* vbv: varactor A gate, vdd/2 + VGS; vbs: vdd/2, varactor B gate and switch channels
* rangei, rangeb: switch gate drives (fine: rangei = 1, rangeb = 0)
*
* no loop, no timer: every bias a divider or a mirror, settled within start-up
* power-down: the divider switch and the reference switch open, no DC path from any pin
* soft rails: vdl (below the divider switch, 25-60 mV inside vdd) and vsl (the vbs
*   divider's foot, 25-45 mV above vss) exist only when on; the range decode runs on
*   them, so no logic node rests on a supply while a device has the other on a terminal
* hold-off: vbn, vbb held on vsl until hd falls (RC, 35 ns), vbs's network biased first;
*   the switch gates at vsl until then (design review R11)
* device-voltage hazard (ff_hot: vdd is the 1.98 V limit): a node that rests on a rail
*   while a device has the other rail on a terminal must never be kicked past it; each
*   such node sits inside its rail by a standing current or a threshold (comments below)
* no pfet at L = 0.15 (leaks ~50 nA/um at ff, 85 C)
* junctions, shared inner diffusions: ad = ceil(nf/2)*wf*0.29, as = (floor(nf/2)+1)*wf*0.29
* res_high_po: w=0.35 ~0.93 kOhm/um; w=1.41 ~230 Ohm/um + ~250 Ohm of heads

.subckt gt_bias_lean ibias en range vbn vbb vbv vbs rangei rangeb vdd vss

*---------------------------------------------------------------- enable
* pin filter: 200 k into ~10 fF of gates, ~2 ns: slow internal edges
XREN en eni vss sky130_fd_pr__res_high_po w=0.35 l=215
* enb = not en
XE1P enb eni vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cascode, gate at vdd: enb's overshoot at the enable edge stays off XE1N
XE1C enb vdd ena vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XE1N ena eni vsl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bleeder, ~3.5 uA on, none in power-down: enb ~10 mV above vss, under the disable kick
XRBE vdd enb vss sky130_fd_pr__res_high_po w=0.35 l=600

*---------------------------------------------------------------- hold-off
* hd: high in power-down (a follower of enb, a threshold inside vdd), falls after enable
XFD vdd enb hd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* discharge: 35 k into ~1.1 pF, tau ~40 ns, switched by vdl (no current in power-down)
XRD hd hr vss sky130_fd_pr__res_high_po w=0.35 l=75
XHD hr vdl vsl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCD hd vss sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35

*---------------------------------------------------------------- dividers
* switch and cascode (gate at vss): the switch never sees vdd against vdl at 0
* W=100 each: ~25 Ohm at ff_hot, ~60 Ohm at ss_cold, for ~0.7 mA
XSW m enb vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.25 nf=32 ad=23.2 as=24.65 pd=169.28 ps=179.86
XSC vdl vss m vdd sky130_fd_pr__pfet_01v8 w=160 l=0.25 nf=32 ad=23.2 as=24.65 pd=169.28 ps=179.86
* vbs = (vdl + vsl)/2: 2 k + 2 k, ~1 kOhm Thevenin, 0.45 mA at tt
XRS1 vdl vbs vss sky130_fd_pr__res_high_po w=1.41 l=3.3
XRS2 vbs vsl vss sky130_fd_pr__res_high_po w=1.41 l=3.3
* vsl: the decode's low rail; ~90 Ohm, the drop of the two switches (vbs centred)
XRS3 vsl vss vss sky130_fd_pr__res_high_po w=5.73 l=0.5
* vbv = (vdl + 2 VGS)/2 ~ vdd/2 + VGS: 2 k + 2 k over two diodes, ~1.1 kOhm Thevenin
XRV1 vdl vbv vss sky130_fd_pr__res_high_po w=1.41 l=7.6
XRV2 vbv nd2 vss sky130_fd_pr__res_high_po w=1.41 l=7.6
* diodes at ~1.5 uA/um, L=0.5 as the varactors: VGS ~ Vth + 0.05 V tracks their turnover
XDV2 nd2 nd2 nd1 vss sky130_fd_pr__nfet_01v8 w=400 l=0.5 nf=80 ad=58 as=58.725 pd=480 ps=486
XDV1 nd1 nd1 vss vss sky130_fd_pr__nfet_01v8 w=400 l=0.5 nf=80 ad=58 as=58.725 pd=480 ps=486

*---------------------------------------------------------------- reference
* cascode (gate at vdd) over the switch: si a threshold inside vdd off, ibias stays off n1
* W/L = 80 each: ~0.1 V drop at ss_cold, the external mirror in compliance
XSWI1 ibias vdd si vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* switch on vdl: closes once the soft rails are up, a stiff gate
XSWI2 si vdl n1 vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* reference diode: 2.5 uA/um at L=0.6; 2 um fingers, W >= 8 um, one model bin
XMN1 n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.6 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
* x5: 100 uA into the pfet diode
XMN2 p1 n1 vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.6 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38
* pfet diode: 100 uA at 2.5 uA/um, L=0.5; VSG ~1.25 V at ss_cold leaves ~0.37 V for MN2
* p1 rests ~0.3 V inside vdd in power-down (MN2's leakage): MN2's kick at enable stays inside
XMP1 p1 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

*---------------------------------------------------------------- vbn / vbb
* x2 of MP1, 200 uA each: ~2.7 pF to 0.8 V in ~11 ns
XMP2 vbn p1 vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
XMP3 vbb p1 vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
* vbn diode: a tail's L and 5 um fingers, 1/27 (W=20 vs 540) -> 5.4 mA a tail
XDN vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* vbb diode: 2/15 of a buffer sink (W=20 vs 150) -> 1.5 mA a sink
XDB vbb vbb vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* hold-downs onto vsl, not vss: vbn, vbb sit ~60 mV up in the hold-off, so MP2, MP3's
*   gate kick as p1 falls stays above vss; ~20 mV against 200 uA
XHN vbn hd vsl vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XHB vbb hd vsl vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

*---------------------------------------------------------------- range decode
* on vdl, vsl; rangeb = nor(range, hd), rangei = nor(rangeb, hd) = range once hd is low
* pin filter: 200 k into ~10 fF of gates, ~2 ns
XRRF range rf vss sky130_fd_pr__res_high_po w=0.35 l=215
* rangeb: ~1.3 pF (core decap, pfet switch gates); W=4 pfets in series, ~10 ns edges
XBP1 sb hd vdl vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBP2 rangeb rf sb vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBN1 rangeb rf vsl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBN2 rangeb hd vsl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* rangei: ~1.1 pF (core decap, nfet switch gates); follows rangeb (break before make)
XIP1 si2 hd vdl vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIP2 rangei rangeb si2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIN1 rangei rangeb vsl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN2 rangei hd vsl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends gt_bias_lean
