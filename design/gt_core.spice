* gt_core: the drawn cell of grip-tandem: two oscillator cores and the coupling network between
* them. Core 2 is core 1 mirrored about the vertical axis; the coupler sits between them.
* Ports: t1p t1n t2p t2n  tanks (the lumped inductors gt_ind connect outside the cell);
*        vtune1 vtune2  tuning pins (Vd = vtune2 - vtune1; raising one raises its core's f);
*        vbn  tail bias; vbv, vbs  varactor-segment and TG-channel biases; range  1 = fine, 0 = wide.
.include gt_osc.spice
.include gt_coupler.spice
.subckt gt_core t1p t1n t2p t2n vtune1 vtune2 vbn vbv vbs range vdd vss
X1 t1p t1n vtune1 vbn vbv vbs vdd vss gt_osc
X2 t2p t2n vtune2 vbn vbv vbs vdd vss gt_osc
XC t1p t1n t2p t2n range vbs vdd vss gt_coupler
.ends gt_core
