* pair: locked frequency at mid-scale
* both pins at vdd/2, Vd = 0, wide range, 100 ns, enabled from the start
* tanks start 1 mV off balance, same sign; post.py: f_lock_mhz only if both cores lock
.param vt1={vdd/2} vt2={vdd/2} rng=0
.include pair_tb.inc
ven en_src 0 {vdd}
.ic v(xdut.t1p)={vdd+0.5m} v(xdut.t1n)={vdd-0.5m} v(xdut.t2p)={vdd+0.5m} v(xdut.t2n)={vdd-0.5m}
.control
save out1p out1n out2p out2n
tran 5p 100n 40n 5p
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata pair.txt v(out1p) v(out1n) v(out2p) v(out2n)
.endc
.end
