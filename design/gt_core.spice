* gt_core: the drawn cell of grip-tandem: two oscillator cores and the coupling network between
* them. Core 2 is core 1 mirrored about the vertical axis; the coupler sits between them.
* Ports: t1p t1n t2p t2n  tanks (the lumped inductors gt_ind connect outside the cell);
*        vtune1 vtune2  tuning pins (Vd = vtune2 - vtune1; raising one raises its core's f);
*        vbn  tail bias; vbv, vbs  varactor-segment and TG-channel biases;
*        rangei, rangeb  switch gate drives from gt_bias (fine: rangei = 1).
.include gt_osc.spice
.include gt_coupler.spice
.subckt gt_core t1p t1n t2p t2n vtune1 vtune2 vbn vbv vbs rangei rangeb vdd vss
* each core's divider switch (gt_osc port en) on vbs: 0 V in power-down, vdd/2 when on, so its
* gate never sits a full supply above a terminal
X1 t1p t1n vtune1 vbn vbv vbs vbs vss gt_osc
X2 t2p t2n vtune2 vbn vbv vbs vbs vss gt_osc
XC t1p t1n t2p t2n rangei rangeb vbs vdd vss gt_coupler
.ends gt_core
