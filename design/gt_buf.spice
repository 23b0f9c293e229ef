* gt_buf: differential LO buffer
* two nfet source followers, one per tank node, each on an nfet sink mirrored through vbb
* inp, inn: tank nodes, DC = vdd (centre tap), up to 0.65 V pk a side at 2.2-2.7 GHz
* outp, outn: follower outputs, DC ~ vdd - 1.0 V, ~100 fF load each (next stage's MIM)
* vbb: sink gate bias (nfet L=0.5 at 10 uA/um); vbb = vss: power-down, nothing drawn
* vdd, vss: 1.8 V supply, ground
*
* body = vss, no deep n-well: body effect (Vsb 0.6-1.1 V) costs ~0.07 of gain, 0.83-0.84
*   at 2.44 GHz at all corners
* isolated p-well tied to the source: ~0.89 and 12 fF tank load, but ~33 fF more on each
*   output (p-well/DNW and drain junctions), a worse slew limit, and a DNW
*
* junctions: 0.29 um per finger side, shared between fingers; nf fingers of Wf = W/nf:
*   int((nf+1)/2) strips one terminal, int((nf+2)/2) the other (even nf: both outer strips)
*   area = strips * Wf * 0.29, perimeter = 2 * strips * (Wf + 0.29)
* output side takes the fewer strips: follower source, sink drain

.subckt gt_buf inp inn outp outn vbb vdd vss

* followers: L = 0.15 for gm and fT; body = vss
* at 1 mA (33 uA/um): gm ~ 9 mS against ~1.6 mS of load at 2.44 GHz, Vgs ~ 0.95 V, 17 fF a tank node
* W = 30: 20 um dropped ss_cold gain to 0.81, 40 um added 5 fF for +0.008 (buffer bench, 1 mA)
* at 1.5 mA (buffer bench, tt): gain 0.833 small-signal, 0.816 at 0.6 V pk, follower >= 164 uA,
*   17.3 fF a tank node, outputs at 0.80 V DC
* nf=6: as = 3*5*0.29, ad = 4*5*0.29, ps = 2*3*5.29, pd = 2*4*5.29
XMFP vdd inp outp vss sky130_fd_pr__nfet_01v8 W=30 L=0.15 nf=6
+ ad=5.8 as=4.35 pd=42.32 ps=31.74
XMFN vdd inn outn vss sky130_fd_pr__nfet_01v8 W=30 L=0.15 nf=6
+ ad=5.8 as=4.35 pd=42.32 ps=31.74

* sinks: 1.5 mA each at 10 uA/um; L=0.5 as the reference device; body = vss
* slew hazard: ~180 fF an output at 1.0 mA (W=100) slews 5.6 V/ns, under the 7.3 V/ns of a 0.48 V
*   pk at 2.44 GHz: the follower cut off near each falling crossing; 1.5 mA conducts at ss_cold
*   (design failures)
* nf=30: ad = 15*5*0.29, as = 16*5*0.29, pd = 2*15*5.29, ps = 2*16*5.29
XMSP outp vbb vss vss sky130_fd_pr__nfet_01v8 W=150 L=0.5 nf=30
+ ad=21.75 as=23.2 pd=158.7 ps=169.28
XMSN outn vbb vss vss sky130_fd_pr__nfet_01v8 W=150 L=0.5 nf=30
+ ad=21.75 as=23.2 pd=158.7 ps=169.28

.ends gt_buf
