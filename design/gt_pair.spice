* gt_pair: the grip-tandem top
* gt_core (drawn), tank inductors gt_ind, bias and power-down gt_bias, a gt_buf per core
* en: 1 = on; range: 1 = fine, 0 = wide; Vd = vtune2 - vtune1; ibias sinks the 20 uA reference
* out1p out1n out2p out2n: buffered outputs of core 1, 2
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
* estimated wire loads: 15 fF an output, 50 fF a bias net
* ideal caps here only (a leaf cell's LVS refuses them); none on the tanks: gt_core runs extracted
CWO1P out1p vss 15f
CWO1N out1n vss 15f
CWO2P out2p vss 15f
CWO2N out2n vss 15f
CWBN vbn vss 50f
CWBB vbb vss 50f
CWBV vbv vss 50f
CWBS vbs vss 50f
.ends gt_pair
