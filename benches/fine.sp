* fine: phase sensitivity to differential tuning at zero detuning, in each range. Vd = +5 mV and
* -5 mV about vdd/2, wide range then fine range, 100 ns each (the pair settles in under 60 ns:
* in the +5 mV runs of both ranges, the phase over 50-100 ns was within 0.03 deg of that over
* 100-150 ns at every corner, extracted core).
* post.py: sens_wide and sens_fine in deg/mV from the two runs of each range, their ratio, and the
* fine range's phase at Vd = 0 (mean of its two runs): phase0_deg.
.param vd=5m
.param vt1={vdd/2-vd/2} vt2={vdd/2+vd/2} rng=0
.include pair_tb.inc
ven en_src 0 {vdd}
* Vd as a node, so the control section can read it
vvd vdn 0 {vd}
.ic v(xdut.t1p)={vdd+0.5m} v(xdut.t1n)={vdd-0.5m} v(xdut.t2p)={vdd+0.5m} v(xdut.t2n)={vdd-0.5m}
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save out1p out1n out2p out2n vdd vdn
* wide, +Vd
tran 5p 100n 0 5p
wrdata fine_w_p.txt v(out1p) v(out1n) v(out2p) v(out2n)
* the other runs' pin voltages, from this run's vdd and Vd (vectors do not outlive a plot)
let vdabs = v(vdn)[0]
echo $&vdabs > fine_vd.txt
let vlo = v(vdd)[0]/2 - v(vdn)[0]/2
let vhi = v(vdd)[0]/2 + v(vdn)[0]/2
let vfull = v(vdd)[0]
set vlo = "$&vlo"
set vhi = "$&vhi"
set vfull = "$&vfull"
destroy all
* wide, -Vd
alter vt1s dc = $vhi
alter vt2s dc = $vlo
tran 5p 100n 0 5p
wrdata fine_w_n.txt v(out1p) v(out1n) v(out2p) v(out2n)
destroy all
* fine, -Vd
alter vrng dc = $vfull
tran 5p 100n 0 5p
wrdata fine_f_n.txt v(out1p) v(out1n) v(out2p) v(out2n)
destroy all
* fine, +Vd
alter vt1s dc = $vlo
alter vt2s dc = $vhi
tran 5p 100n 0 5p
wrdata fine_f_p.txt v(out1p) v(out1n) v(out2p) v(out2n)
.endc
.end
