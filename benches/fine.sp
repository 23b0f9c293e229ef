* fine: phase sensitivity in each range
* Vd = +5 mV and -5 mV about vdd/2, wide range then fine, 100 ns each
* 100 ns: in the +5 mV runs of both ranges, the phase over 50-100 ns was within 0.03 deg
*   of that over 100-150 ns (every corner, extracted core)
* post.py: sens_wide, sens_fine (deg/mV), their ratio, phase0_deg (fine, mean of two runs)
.param vd=5m
.param vt1={vdd/2-vd/2} vt2={vdd/2+vd/2} rng=0
.include pair_tb.inc
ven en_src 0 {vdd}
* Vd as a node, for the control section
vvd vdn 0 {vd}
.ic v(xdut.t1p)={vdd+0.5m} v(xdut.t1n)={vdd-0.5m} v(xdut.t2p)={vdd+0.5m} v(xdut.t2n)={vdd-0.5m}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save out1p out1n out2p out2n vdd vdn
* wide, +Vd
tran 5p 100n 0 5p
wrdata fine_w_p.txt v(out1p) v(out1n) v(out2p) v(out2n)
* other runs' pin voltages, from this run's vdd, Vd (vectors die with their plot)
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
