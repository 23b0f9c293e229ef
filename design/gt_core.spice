* gt_core: the drawn cell
* two oscillator cores, coupler between; core 2 is core 1 mirrored about the vertical axis
* t1p t1n t2p t2n: tanks (gt_ind outside the cell); vtune1 vtune2: tuning, Vd = vtune2 - vtune1
*   (raising one raises its core's f); vbn: tail bias; vbv, vbs: varactor, TG channel bias
* rangei, rangeb: switch gate drives from gt_bias (fine: rangei = 1)
.include gt_osc.spice
.include gt_coupler.spice
.subckt gt_core t1p t1n t2p t2n vtune1 vtune2 vbn vbv vbs rangei rangeb vdd vss
* divider switch gates on vbs: 0 V off, vdd/2 on, never a supply above a terminal
X1 t1p t1n vtune1 vbn vbv vbs vbs vss gt_osc
X2 t2p t2n vtune2 vbn vbv vbs vbs vss gt_osc
XC t1p t1n t2p t2n rangei rangeb vbs vdd vss gt_coupler
.ends gt_core
