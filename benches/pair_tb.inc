* pair_tb.inc: drive and loads of gt_pair
* a deck sets .param vt1, vt2 (tuning pins, V), rng (0 = wide, 1 = fine), drives en_src
*   itself (en through the 1 kOhm below), then includes this file
* current rows: the DC current of every pin's source, vib for the ibias pin
.include ../design/gt_pair.spice
* supply: the corner's vdd
vdd vdd 0 {vdd}
* reference: pfet mirror on its own vref = {vdd}, ideal 20 uA; ammeter vib to ibias
*   (compliance ends at vref)
vref vref 0 {vdd}
iref xrd 0 20u
XPRD xrd xrd vref vref sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
XPRM ibm xrd vref vref sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
vib ibm ibias 0
* pin sources: en, range 1 kOhm; tuning pins rtune
ren en_src en 1k
vrng rng_src 0 {rng*vdd}
rrng rng_src range 1k
* tuning driver: 250 Ohm, a buffered DAC; crossings corners set 1 kOhm (design review R17)
*   a corner's params come after this line in every deck and win (gt_meas/deck.py likewise)
.param rtune=250
vt1s vt1_src 0 {vt1}
rt1 vt1_src vtune1 {rtune}
vt2s vt2_src 0 {vt2}
rt2 vt2_src vtune2 {rtune}
xdut vdd 0 en range vtune1 vtune2 ibias out1p out1n out2p out2n gt_pair
* loads: next stage's input, 7 x 7 um MIM (~100 fF) an output
XCL1P out1p 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7
XCL1N out1n 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7
XCL2P out2p 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7
XCL2N out2n 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7
