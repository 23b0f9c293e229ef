* gt_pair: the grip-tandem IP top. Two locked LC oscillator cores (gt_core, the drawn cell), their
* tank inductors (gt_ind, lumped, outside the drawn core), the bias and power-down block (gt_bias)
* and one differential source-follower buffer per core (gt_buf).
* Estimated wire loads (ideal capacitors, here only: a leaf cell's LVS refuses ideal elements):
*   buffer outputs: 15 fF each; bias nets: 50 fF each. The tank nodes carry none: gt_core is drawn
*   and simulated extracted, its wiring included.
* Ports: vdd vss; en (1 = on); range (1 = fine, 0 = wide); vtune1 vtune2 (Vd = vtune2 - vtune1);
*        ibias (sinks the 20 uA reference); out1p out1n out2p out2n (buffered outputs of core 1, 2).
.include gt_ind.spice
.include gt_core.spice
.include gt_bias.spice
.include gt_buf.spice
.subckt gt_pair vdd vss en range vtune1 vtune2 ibias out1p out1n out2p out2n
XCORE t1p t1n t2p t2n vtune1 vtune2 vbn vbv vbs rangei rangeb vdd vss gt_core
XL1 t1p t1n vdd gt_ind
XL2 t2p t2n vdd gt_ind
XBIAS ibias en range vbn vbb vbv vbs enc rangei rangeb vdd vss gt_bias
XBUF1 t1p t1n out1p out1n vbb vdd vss gt_buf
XBUF2 t2p t2n out2p out2n vbb vdd vss gt_buf
* estimated wire loads
CWO1P out1p vss 15f
CWO1N out1n vss 15f
CWO2P out2p vss 15f
CWO2N out2n vss 15f
CWBN vbn vss 50f
CWBB vbb vss 50f
CWBV vbv vss 50f
CWBS vbs vss 50f
.ends gt_pair
