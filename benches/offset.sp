* offset: untrimmed phase at Vd = 0
* fine range, 100 ns, once a mismatch sample; post.py requires lock, prints phase_deg
* largest step 10 ps (42 points a cycle): against 5 ps, sample 1 moved 0.011 deg
*   (-0.531 -> -0.543 deg, tt, extracted core) in 60 % of the run time; no frequency read
* 100 ns: sample 3's phase over 50-100 ns within 0.01 deg of that over 100-150 ns
.param vt1={vdd/2} vt2={vdd/2} rng=1
.include pair_tb.inc
ven en_src 0 {vdd}
.ic v(xdut.t1p)={vdd+0.5m} v(xdut.t1n)={vdd-0.5m} v(xdut.t2p)={vdd+0.5m} v(xdut.t2n)={vdd-0.5m}
.control
save out1p out1n out2p out2n
tran 5p 100n 0 10p
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata offset.txt v(out1p) v(out1n) v(out2p) v(out2n)
.endc
.end
