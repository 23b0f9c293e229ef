* gt_bias -- bias generator for the grip-tandem 2.4 GHz LO pair (SKY130)
*
* ibias : 20 uA reference current sunk from an external pfet mirror
* en    : 1 = on; in power-down the reference path is opened and all outputs sit at vss
* vbn   : gate bias of the two oscillator tails (nfet L=0.5 at 10 uA/um -> 5.4 mA each)
* vbb   : gate bias of the four buffer sinks  (nfet L=0.5 at 10 uA/um -> 1.5 mA each)
* vbv   : varactor gate bias = vdd/2 + VGS(nfet L=0.5 diode at ~0.2 uA/um)
* vbs   : vdd/2: gate bias of varactor segment B and channel bias of the coupling switches
*
* Current chain: ibias (20 uA) -> MN1 diode -> MN2 (x5, 100 uA) -> MP1 pfet diode
*   -> MP2/MP3 (x2, 200 uA each) -> vbn / vbb diodes (1/27 of a tail, 2/15 of a sink).
* vbv, vbs: two-stage buffers (nfet pair, pfet mirror, pfet pull-up, nfet sink), so the
*   outputs can source mA into their RC loads at start-up yet draw only ~0.2 mA static.
* Rule kept: no pfet at L=0.15 (it leaks ~50 nA/um at ff, 85 C; L=0.25 leaks < 1 pA/um).
* Junction geometry: 0.29 um diffusion extension per finger side, internal diffusions shared
*   (ad = ceil(nf/2)*wf*0.29, as = (floor(nf/2)+1)*wf*0.29, perimeters alike).
* Resistors: res_high_po w=1 (325 ohm/sq + ~300 ohm head): l=152.7 -> 50 k, 75.76 -> 25 k, 60.4 -> 20 k.

.subckt gt_bias ibias en vbn vbb vbv vbs vdd vss

*---------------------------------------------------------------- enable
* en is filtered first: 20 k (res_high_po) and ~55 fF, tau ~1 ns. A 100 ps edge on the pin fed
* through XIN1's gate-drain cap pushed enb 40 mV above vdd (2.02 V on every enb-gated nfet at
* ff/85 C/1.98 V); after the filter the edge is slower than the inverter, so enb stays on the rails
XREN en eni vss sky130_fd_pr__res_high_po w=1 l=60.4
XCEN eni vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* two small inverters: enb = not en, ena = en buffered; they only drive switch gates
XIN1P enb eni vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN1N enb eni vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIN2P ena enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN2N ena enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

*---------------------------------------------------------------- reference input
* series switch: opens the reference path in power-down (ibias then floats to vref, no current)
* W=20 L=0.5: at ss/-20 C/1.62 V its VGS is only ~0.9 V with body effect; W/L=40 keeps the
* drop ~0.1 V so the external mirror stays in compliance
XSWI ibias ena n1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* reference diode: 4 fingers of 2 um, 2.5 uA/um at L=0.6: low Vdsat keeps the mirror
* outputs saturated down to ~0.2 V; L=0.6 keeps the n1 gate load (~0.6 pF) quick to charge.
* All n1 mirror devices use the same 2 um finger and W >= 8 um (one model bin: exact ratios)
XMN1 n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.6 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
* start-up kick: precharged to vref in power-down, dumps ~0.3 pC onto n1 when the
* switch closes (0.2 pF), so the n1 gate load (~0.6 pF) does not wait on 20 uA alone
XCK ibias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* holds n1 (all nfet mirror gates) at vss in power-down
XPDN1 n1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* x5 of MN1 (10 fingers): 100 uA into the pfet diode
XMN2 p1 n1 vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.6 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38

*---------------------------------------------------------------- vbn / vbb
* pfet diode 100 uA at 2.5 uA/um, L=0.5: VSG ~1.25 V at ss/-20 C leaves ~0.37 V for MN2
XMP1 p1 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* pulls the pfet mirror gate to vdd in power-down
XPUP1 p1 ena vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* x2 of MP1: 200 uA each; sized to slew ~2.7 pF on vbn to 0.8 V in ~11 ns; the tails have since
* grown to W = 540 um (about 4.6 pF on vbn), and the pair still settles in time (startup bench)
XMP2 vbn p1 vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
XMP3 vbb p1 vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
* vbn diode: same L and 5 um fingers as a tail, 1/27 of it (W=20 vs 540) -> 5.4 mA per tail
XDN vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* vbb diode: 2/15 of a buffer sink (W=20 vs 150) -> 1.5 mA per sink
XDB vbb vbb vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* power-down pull-downs (tails and sinks off)
XPDBN vbn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDBB vbb enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

*---------------------------------------------------------------- vbv reference
* refv = (vdd + 2*V(ndv))/3 ; feedback makes vbv*2/3 = refv  ->  vbv = vdd/2 + VGS(XMV)
* (buffer input then sits at ~1.0 V at every corner, inside the pair's common-mode window)
XSWV tv enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRV1 tv  rv1  vss sky130_fd_pr__res_high_po w=1 l=152.7
XRV2 rv1 refv vss sky130_fd_pr__res_high_po w=1 l=152.7
XRV3 refv ndv vss sky130_fd_pr__res_high_po w=1 l=152.7
* soft start: 50 fF on the 33 k divider source resistance rounds the refv step: vbv peaks at
* 1.68 V at ff/85 C/1.98 V (1.69 V without it). 0.1 pF gave 1.65 V but, with the slow XMV gate,
* held the start back to 42 ns (2 %) at ss/-20 C/1.62 V
XCR refv vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* offset diode, fed ~8 uA by the 150 k divider: ~0.2 uA/um at L=0.5, VGS ~ Vth + 0.03 V.
* RETUNE the vbv offset with this width only (x2 in W -> about -30 mV on vbv)
XMV ndv ndv vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* feedback divider vbv -> fbv = 2/3 vbv (3 x 20 k, ~25 uA)
XRF1 vbv fbv vss sky130_fd_pr__res_high_po w=1 l=60.4
XRF2 fbv rf2 vss sky130_fd_pr__res_high_po w=1 l=60.4
XRF3 rf2 vss vss sky130_fd_pr__res_high_po w=1 l=60.4

*---------------------------------------------------------------- vbv buffer
* tail 40 uA = 2x MN1 (slews the pull-up gate, ~0.3 pF, 1 V in ~8 ns)
XVT tvs n1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.6 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
* input pair 5 uA/um, L=0.9
XVA1 dva fbv  tvs vss sky130_fd_pr__nfet_01v8 w=4 l=0.9 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XVA2 dvo refv tvs vss sky130_fd_pr__nfet_01v8 w=4 l=0.9 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pfet mirror load at 1 uA/um, L=0.5: low VSG keeps the pair drains up at ss/-20 C/1.62 V
XVM1 dva dva vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XVM2 dvo dva vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* pull-up: W=100 L=0.25 sources ~1.5 mA at ss into the 4 x (2k + 5p) load at start-up
XVO vbv dvo vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.25 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4
* static sink 40 uA = 2x MN1: class-A bias of the pull-up (65 uA with the divider)
XVS vbv n1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.6 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
* power-down: pull-up gate to vdd, output to vss. L=0.25, not 2: the L=2 gate (8 fF) kicked dvo
* 30 mV above vdd when ena rose (XVO gate-drain 2.01 V at ff/85 C); W=0.5 is ample to hold dvo
* at vdd (power-down current 7 nA at ff/85 C)
XVPU dvo ena vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XVPD vbv enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

*---------------------------------------------------------------- vbs reference
* refs = 5/8 vdd ; fbs = vbs + (vdd - vbs)/4 ; loop forces fbs = refs -> vbs = vdd/2
* (input at 5/8 vdd = 1.0 V at 1.62 V: inside the pair's common-mode window; 25 k units)
XSWS ts enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRS1 ts   rs1  vss sky130_fd_pr__res_high_po w=1 l=75.76
XRS2 rs1  rs2  vss sky130_fd_pr__res_high_po w=1 l=75.76
XRS3 rs2  refs vss sky130_fd_pr__res_high_po w=1 l=75.76
XRS4 refs rs4  vss sky130_fd_pr__res_high_po w=1 l=75.76
XRS5 rs4  rs5  vss sky130_fd_pr__res_high_po w=1 l=75.76
XRS6 rs5  rs6  vss sky130_fd_pr__res_high_po w=1 l=75.76
XRS7 rs6  rs7  vss sky130_fd_pr__res_high_po w=1 l=75.76
XRS8 rs7  vss  vss sky130_fd_pr__res_high_po w=1 l=75.76
XRS9 ts   rs9  vss sky130_fd_pr__res_high_po w=1 l=75.76
XRS10 rs9 rs10 vss sky130_fd_pr__res_high_po w=1 l=75.76
XRS11 rs10 fbs vss sky130_fd_pr__res_high_po w=1 l=75.76
XRS12 fbs vbs  vss sky130_fd_pr__res_high_po w=1 l=75.76

*---------------------------------------------------------------- vbs buffer
* tail 20 uA = 1x MN1
XST tss n1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.6 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XSA1 dsa fbs  tss vss sky130_fd_pr__nfet_01v8 w=4 l=0.9 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSA2 dso refs tss vss sky130_fd_pr__nfet_01v8 w=4 l=0.9 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSM1 dsa dsa vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XSM2 dso dsa vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* pull-up: the load is 4 x (2k + 6p) (varactor segment B) and 4 x (20k + 2p), 32 pF in all;
* W=48 sources ~1 mA at ss/-20 C/1.62 V to slew it to 0.8 V within the 100 ns budget (W=16: 100 ns)
XSO vbs dso vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.25 nf=12 ad=6.96 as=7.54 pd=55.16 ps=59.8
* static sink 60 uA = 3x MN1 (the feedback divider adds ~9 uA): XSO then runs ~50 uA, and its gm
* puts the output pole (gm/32 pF) far enough above the ~12 MHz crossover for 52 deg of margin
* (1x MN1: 11 uA in XSO, 38 deg at ff/85 C)
XSS vbs n1 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.6 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
* power-down pull-up of dso: L=0.25 for the same reason as XVPU
XSPU dso ena vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSPD vbs enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

*---------------------------------------------------------------- compensation
* vbs: Miller cap across the pull-up, 0.3 pF (dominant pole at dso; crossover 11-13 MHz); a larger
*      one lowers the margin (0.45 pF: 44 deg at ff/85 C), the load's RC zeros being above it
XCCS dso vbs sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
* vbv: Miller cap, 70 fF: 60-64 deg of phase margin over the corners (bias_loop bench), small
*      enough to slew at ss.
* No start-up kick on dvo: a kick cap from an inverter (tried) pulled vbv 0.11 V below vss
* through this cap at enable and dvo 43 mV above vdd at power-down (2.09 V, 2.02 V on XVO)
XCCV dvo vbv sky130_fd_pr__cap_mim_m3_1 w=5.92 l=5.92

.ends gt_bias
