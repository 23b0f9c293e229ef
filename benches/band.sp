* band: common-mode tuning range
* both pins at 0 V, then both at vdd (Vd = 0), wide range, 100 ns each
* post.py: both runs locked, margin_mhz = min(2400 - f_low, f_high - 2483.5)
.param vt1=0 vt2=0 rng=0
.include pair_tb.inc
ven en_src 0 {vdd}
.ic v(xdut.t1p)={vdd+0.5m} v(xdut.t1n)={vdd-0.5m} v(xdut.t2p)={vdd+0.5m} v(xdut.t2n)={vdd-0.5m}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save out1p out1n out2p out2n vdd
tran 5p 100n 40n 5p
wrdata band_lo.txt v(out1p) v(out1n) v(out2p) v(out2n)
* vdd in a variable: vectors die with their plot
let vfull = v(vdd)[0]
set vfull = "$&vfull"
destroy all
alter vt1s dc = $vfull
alter vt2s dc = $vfull
tran 5p 100n 40n 5p
wrdata band_hi.txt v(out1p) v(out1n) v(out2p) v(out2n)
.endc
.end
