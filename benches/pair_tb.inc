* pair_tb.inc: the drive and loads around gt_pair, shared by grip-tandem's benches.
* A deck sets .param vt1, vt2 (tuning pins, V), rng (0 = wide, 1 = fine) and drives en itself
* (node en_src, through the 1 kOhm below), then includes this file.
* - supply vdd from {vdd}, the corner's;
* - reference: the system's pfet_01v8 mirror from its own supply vref = {vdd}, programmed by an
*   ideal 20 uA; its output reaches the ibias pin through the ammeter vib (compliance ends at vref);
* - en and range through 1 kOhm, tuning pins through 5 kOhm (the pins' source impedances);
* - each output loaded by the next stage's input, a 7 x 7 um cap_mim_m3_1 (about 100 fF).
* Current rows count the vdd pin plus the ibias pin: -i(vdd) + i(vib).
.include ../design/gt_pair.spice
vdd vdd 0 {vdd}
vref vref 0 {vdd}
iref xrd 0 20u
XPRD xrd xrd vref vref sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
XPRM ibm xrd vref vref sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
vib ibm ibias 0
ren en_src en 1k
vrng rng_src 0 {rng*vdd}
rrng rng_src range 1k
vt1s vt1_src 0 {vt1}
rt1 vt1_src vtune1 5k
vt2s vt2_src 0 {vt2}
rt2 vt2_src vtune2 5k
xdut vdd 0 en range vtune1 vtune2 ibias out1p out1n out2p out2n gt_pair
XCL1P out1p 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7
XCL1N out1n 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7
XCL2P out2p 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7
XCL2N out2n 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7
