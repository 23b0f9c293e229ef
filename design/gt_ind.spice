* gt_ind: lumped tank inductor
* centre-tapped, not drawn (outside the core); a, b: tank ends; ct: centre tap (to vdd)
* no mismatch here: the datasheet states the matching of L the phase offset needs
.subckt gt_ind a b ct
* halves: L_h = 1.0 nH, R_h = 2*pi*2.4e9*L_h/10 = 1.508 Ohm (Q = 10 at 2.4 GHz)
* Rp,diff = Q*w*2*L_h = 302 Ohm at 2.4 GHz
La  a  na  1.0n
Ra  na ct  1.508
Lb  b  nb  1.0n
Rb  nb ct  1.508
* coil to substrate, 20 fF an end
Cpa a  0   20f
Cpb b  0   20f
.ends gt_ind
