* pair: grip-tandem locked at mid-scale tuning (both pins at vdd/2), Vd = 0, wide range, 150 ns.
* Enabled from the start; the tanks start with a 1 mV imbalance of the same sign. post.py reads
* pair.txt and prints f_lock_mhz only when both cores are locked.
.param vt1={vdd/2} vt2={vdd/2} rng=0
.include pair_tb.inc
ven en_src 0 {vdd}
.ic v(xdut.t1p)={vdd+0.5m} v(xdut.t1n)={vdd-0.5m} v(xdut.t2p)={vdd+0.5m} v(xdut.t2n)={vdd-0.5m}
.control
save out1p out1n out2p out2n
tran 5p 150n 0 5p
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata pair.txt v(out1p) v(out1n) v(out2p) v(out2n)
.endc
.end
