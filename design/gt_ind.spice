* gt_ind: lumped centre-tapped tank inductor of grip-tandem (not drawn: it lies outside the drawn core).
* Each half is L_h = 1.0 nH with the series loss that gives Q = 10 at 2.4 GHz:
*   R_h = 2*pi*2.4e9*L_h/10 = 1.508 Ohm   ->  Rp,diff = Q*w*2*L_h = 302 Ohm at 2.4 GHz.
* 20 fF to ground at each end stands for the coil's capacitance to the substrate. The coil carries no
* mismatch (the datasheet states the matching of L the phase offset needs).
* Ports: a, b = the two tank ends; ct = centre tap (to vdd).
.subckt gt_ind a b ct
La  a  na  1.0n
Ra  na ct  1.508
Lb  b  nb  1.0n
Rb  nb ct  1.508
Cpa a  0   20f
Cpb b  0   20f
.ends gt_ind
