* gt_buf -- differential LO buffer for grip-tandem (SKY130, 1.8 V)
*
* Two independent nfet_01v8 source followers, one per tank node, each with an
* nfet_01v8 current sink mirrored from the bias block through vbb.
*
*   inp, inn   tank nodes of the LC oscillator: DC = vdd (inductor centre tap),
*              up to 0.65 V peak per side at 2.2-2.7 GHz
*   outp, outn follower outputs, DC ~ vdd - 1.0 V, each loaded by ~100 fF
*              (next stage's MIM input cap, outside this block)
*   vbb        sink gate bias from the bias block (nfet_01v8 L=0.5 at 10 uA/um);
*              vbb = vss is power-down: sinks off, the followers draw nothing
*   vdd, vss   1.8 V supply, ground
*
* Body connection: all four devices are plain nfet_01v8 in the p-substrate,
* body = vss (no deep n-well). The followers' body effect (Vsb ~ 0.6-1.1 V)
* costs ~0.07 of gain, but 0.83-0.84 at 2.44 GHz is still met at all corners;
* an isolated p-well tied to the source would give ~0.89 and less tank load
* (12 fF), but adds ~33 fF to each output (p-well/DNW junction + drain
* junction into the p-well), which worsens the slew limit below, and a DNW.
*
* Slew limit: the output node carries ~100 fF of load plus ~90 fF of sink and
* follower parasitics; a first cut at 1.0 mA (5.6 V/ns) was below the 7.3 V/ns
* of a 0.48 V peak at 2.44 GHz and cut the follower off near each falling zero
* crossing; 1.5 mA a side (sink W=150 nf=30) keeps it conducting.
*
* Junction areas (as, ad, ps, pd): 0.29 um diffusion extension per finger side,
* diffusion shared between adjacent fingers; for nf fingers of width Wf = W/nf:
*   one terminal owns int((nf+1)/2) strips, the other int((nf+2)/2) (for even
*   nf the latter includes both outer strips); per terminal
*   area = strips * Wf * 0.29, perimeter = 2 * strips * (Wf + 0.29).
* The output-side diffusion takes the fewer, int((nf+1)/2), strips: the
* follower's source (its junction to vss loads the output) and the sink's drain.

.subckt gt_buf inp inn outp outn vbb vdd vss

* Followers: W=30 L=0.15 nf=6 (5 um fingers). Minimum L for gm and fT. Sized on
* the buffer design bench at 1 mA (33 uA/um): gm ~ 9 mS against ~1.6 mS of load
* susceptance at 2.44 GHz, Vgs ~ 0.95 V with body effect and 17 fF on each tank
* node; 20 um saves 5 fF but dropped ss_cold gain to 0.81, 40 um added 5 fF for
* +0.008 of gain. At the 1.5 mA now used (design bench, tt): gain 0.833 small-
* signal and 0.816 at 0.6 V peak, the follower never below 164 uA, 17.3 fF on
* each tank node, outputs at 0.80 V DC. Body = vss.
* nf=6: as = 3*5*0.29, ad = 4*5*0.29, ps = 2*3*5.29, pd = 2*4*5.29
XMFP vdd inp outp vss sky130_fd_pr__nfet_01v8 W=30 L=0.15 nf=6
+ ad=5.8 as=4.35 pd=42.32 ps=31.74
XMFN vdd inn outn vss sky130_fd_pr__nfet_01v8 W=30 L=0.15 nf=6
+ ad=5.8 as=4.35 pd=42.32 ps=31.74

* Sinks: W=150 L=0.5 nf=30 at the bias block's unit density (10 uA/um): 1.5 mA each.
* 1.0 mA (W=100) slew-limits: about 180 fF on each output at 1 mA is 5.6 V/ns against the
* 7.3 V/ns of a 0.48 V peak at 2.44 GHz, so the follower cut off near every falling crossing;
* 1.5 mA stays conducting at ss_cold (see the failures note). L=0.5 as in the reference device.
* Body = vss (p-substrate).
* nf=30: ad = 15*5*0.29, as = 16*5*0.29, pd = 2*15*5.29, ps = 2*16*5.29
XMSP outp vbb vss vss sky130_fd_pr__nfet_01v8 W=150 L=0.5 nf=30
+ ad=21.75 as=23.2 pd=158.7 ps=169.28
XMSN outn vbb vss vss sky130_fd_pr__nfet_01v8 W=150 L=0.5 nf=30
+ ad=21.75 as=23.2 pd=158.7 ps=169.28

.ends gt_buf
