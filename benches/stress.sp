* stress: the largest gate-source, gate-drain or drain-source voltage of the varactors, the coupling switches,
* the cross-coupled pairs, the tails and the buffers (design review R1: no thin-oxide device above
* 1.98 V). Both tuning pins at 0 V, then both at vdd, in the wide range and in the fine range,
* 150 ns each, at Vd = 0. The list of terminal pairs below is echoed into stress_pairs.txt; post.py
* takes the largest |v(a) - v(b)| over every pair and every run (node 0 is ground).
.param vt1=0 vt2=0 rng=0
.include pair_tb.inc
ven en_src 0 {vdd}
.ic v(xdut.t1p)={vdd+0.5m} v(xdut.t1n)={vdd-0.5m} v(xdut.t2p)={vdd+0.5m} v(xdut.t2n)={vdd-0.5m}
.control
set wr_singlescale
set wr_vecnames
option numdgt=6
echo "" > stress_pairs.txt
echo xdut.t1p xdut.t1n >> stress_pairs.txt
echo xdut.t1p xdut.xcore.x1.cs >> stress_pairs.txt
echo xdut.t1n xdut.xcore.x1.cs >> stress_pairs.txt
echo xdut.xcore.x1.cs 0 >> stress_pairs.txt
echo xdut.vbn 0 >> stress_pairs.txt
echo xdut.xcore.x1.ga1 xdut.xcore.x1.vtf >> stress_pairs.txt
echo xdut.xcore.x1.ga2 xdut.xcore.x1.vtf >> stress_pairs.txt
echo xdut.xcore.x1.gb1 xdut.xcore.x1.vtf >> stress_pairs.txt
echo xdut.xcore.x1.gb2 xdut.xcore.x1.vtf >> stress_pairs.txt
echo xdut.t1p out1p >> stress_pairs.txt
echo xdut.t1p vdd >> stress_pairs.txt
echo vdd out1p >> stress_pairs.txt
echo out1p 0 >> stress_pairs.txt
echo xdut.t1n out1n >> stress_pairs.txt
echo xdut.t1n vdd >> stress_pairs.txt
echo vdd out1n >> stress_pairs.txt
echo out1n 0 >> stress_pairs.txt
echo xdut.t2p xdut.t2n >> stress_pairs.txt
echo xdut.t2p xdut.xcore.x2.cs >> stress_pairs.txt
echo xdut.t2n xdut.xcore.x2.cs >> stress_pairs.txt
echo xdut.xcore.x2.cs 0 >> stress_pairs.txt
echo xdut.vbn 0 >> stress_pairs.txt
echo xdut.xcore.x2.ga1 xdut.xcore.x2.vtf >> stress_pairs.txt
echo xdut.xcore.x2.ga2 xdut.xcore.x2.vtf >> stress_pairs.txt
echo xdut.xcore.x2.gb1 xdut.xcore.x2.vtf >> stress_pairs.txt
echo xdut.xcore.x2.gb2 xdut.xcore.x2.vtf >> stress_pairs.txt
echo xdut.t2p out2p >> stress_pairs.txt
echo xdut.t2p vdd >> stress_pairs.txt
echo vdd out2p >> stress_pairs.txt
echo out2p 0 >> stress_pairs.txt
echo xdut.t2n out2n >> stress_pairs.txt
echo xdut.t2n vdd >> stress_pairs.txt
echo vdd out2n >> stress_pairs.txt
echo out2n 0 >> stress_pairs.txt
echo range xdut.xcore.xc.xp >> stress_pairs.txt
echo range xdut.xcore.xc.yp >> stress_pairs.txt
echo xdut.xcore.xc.rangeb xdut.xcore.xc.xp >> stress_pairs.txt
echo xdut.xcore.xc.rangeb xdut.xcore.xc.yp >> stress_pairs.txt
echo xdut.xcore.xc.xp xdut.xcore.xc.yp >> stress_pairs.txt
echo range xdut.xcore.xc.xn >> stress_pairs.txt
echo range xdut.xcore.xc.yn >> stress_pairs.txt
echo xdut.xcore.xc.rangeb xdut.xcore.xc.xn >> stress_pairs.txt
echo xdut.xcore.xc.rangeb xdut.xcore.xc.yn >> stress_pairs.txt
echo xdut.xcore.xc.xn xdut.xcore.xc.yn >> stress_pairs.txt
save out1n out1p out2n out2p range vdd xdut.t1n xdut.t1p xdut.t2n xdut.t2p xdut.vbn xdut.xcore.x1.cs xdut.xcore.x1.ga1 xdut.xcore.x1.ga2 xdut.xcore.x1.gb1 xdut.xcore.x1.gb2 xdut.xcore.x1.vtf xdut.xcore.x2.cs xdut.xcore.x2.ga1 xdut.xcore.x2.ga2 xdut.xcore.x2.gb1 xdut.xcore.x2.gb2 xdut.xcore.x2.vtf xdut.xcore.xc.rangeb xdut.xcore.xc.xn xdut.xcore.xc.xp xdut.xcore.xc.yn xdut.xcore.xc.yp
tran 5p 150n 0 5p
wrdata stress_lo_w.txt v(out1n) v(out1p) v(out2n) v(out2p) v(range) v(vdd) v(xdut.t1n) v(xdut.t1p) v(xdut.t2n) v(xdut.t2p) v(xdut.vbn) v(xdut.xcore.x1.cs) v(xdut.xcore.x1.ga1) v(xdut.xcore.x1.ga2) v(xdut.xcore.x1.gb1) v(xdut.xcore.x1.gb2) v(xdut.xcore.x1.vtf) v(xdut.xcore.x2.cs) v(xdut.xcore.x2.ga1) v(xdut.xcore.x2.ga2) v(xdut.xcore.x2.gb1) v(xdut.xcore.x2.gb2) v(xdut.xcore.x2.vtf) v(xdut.xcore.xc.rangeb) v(xdut.xcore.xc.xn) v(xdut.xcore.xc.xp) v(xdut.xcore.xc.yn) v(xdut.xcore.xc.yp)
* vectors do not outlive a plot: carry vdd in a variable
let vfull = v(vdd)[0]
set vfull = "$&vfull"
destroy all
alter vt1s dc = $vfull
alter vt2s dc = $vfull
save out1n out1p out2n out2p range vdd xdut.t1n xdut.t1p xdut.t2n xdut.t2p xdut.vbn xdut.xcore.x1.cs xdut.xcore.x1.ga1 xdut.xcore.x1.ga2 xdut.xcore.x1.gb1 xdut.xcore.x1.gb2 xdut.xcore.x1.vtf xdut.xcore.x2.cs xdut.xcore.x2.ga1 xdut.xcore.x2.ga2 xdut.xcore.x2.gb1 xdut.xcore.x2.gb2 xdut.xcore.x2.vtf xdut.xcore.xc.rangeb xdut.xcore.xc.xn xdut.xcore.xc.xp xdut.xcore.xc.yn xdut.xcore.xc.yp
tran 5p 150n 0 5p
wrdata stress_hi_w.txt v(out1n) v(out1p) v(out2n) v(out2p) v(range) v(vdd) v(xdut.t1n) v(xdut.t1p) v(xdut.t2n) v(xdut.t2p) v(xdut.vbn) v(xdut.xcore.x1.cs) v(xdut.xcore.x1.ga1) v(xdut.xcore.x1.ga2) v(xdut.xcore.x1.gb1) v(xdut.xcore.x1.gb2) v(xdut.xcore.x1.vtf) v(xdut.xcore.x2.cs) v(xdut.xcore.x2.ga1) v(xdut.xcore.x2.ga2) v(xdut.xcore.x2.gb1) v(xdut.xcore.x2.gb2) v(xdut.xcore.x2.vtf) v(xdut.xcore.xc.rangeb) v(xdut.xcore.xc.xn) v(xdut.xcore.xc.xp) v(xdut.xcore.xc.yn) v(xdut.xcore.xc.yp)
destroy all
alter vrng dc = $vfull
save out1n out1p out2n out2p range vdd xdut.t1n xdut.t1p xdut.t2n xdut.t2p xdut.vbn xdut.xcore.x1.cs xdut.xcore.x1.ga1 xdut.xcore.x1.ga2 xdut.xcore.x1.gb1 xdut.xcore.x1.gb2 xdut.xcore.x1.vtf xdut.xcore.x2.cs xdut.xcore.x2.ga1 xdut.xcore.x2.ga2 xdut.xcore.x2.gb1 xdut.xcore.x2.gb2 xdut.xcore.x2.vtf xdut.xcore.xc.rangeb xdut.xcore.xc.xn xdut.xcore.xc.xp xdut.xcore.xc.yn xdut.xcore.xc.yp
tran 5p 150n 0 5p
wrdata stress_hi_f.txt v(out1n) v(out1p) v(out2n) v(out2p) v(range) v(vdd) v(xdut.t1n) v(xdut.t1p) v(xdut.t2n) v(xdut.t2p) v(xdut.vbn) v(xdut.xcore.x1.cs) v(xdut.xcore.x1.ga1) v(xdut.xcore.x1.ga2) v(xdut.xcore.x1.gb1) v(xdut.xcore.x1.gb2) v(xdut.xcore.x1.vtf) v(xdut.xcore.x2.cs) v(xdut.xcore.x2.ga1) v(xdut.xcore.x2.ga2) v(xdut.xcore.x2.gb1) v(xdut.xcore.x2.gb2) v(xdut.xcore.x2.vtf) v(xdut.xcore.xc.rangeb) v(xdut.xcore.xc.xn) v(xdut.xcore.xc.xp) v(xdut.xcore.xc.yn) v(xdut.xcore.xc.yp)
destroy all
alter vt1s dc = 0
alter vt2s dc = 0
save out1n out1p out2n out2p range vdd xdut.t1n xdut.t1p xdut.t2n xdut.t2p xdut.vbn xdut.xcore.x1.cs xdut.xcore.x1.ga1 xdut.xcore.x1.ga2 xdut.xcore.x1.gb1 xdut.xcore.x1.gb2 xdut.xcore.x1.vtf xdut.xcore.x2.cs xdut.xcore.x2.ga1 xdut.xcore.x2.ga2 xdut.xcore.x2.gb1 xdut.xcore.x2.gb2 xdut.xcore.x2.vtf xdut.xcore.xc.rangeb xdut.xcore.xc.xn xdut.xcore.xc.xp xdut.xcore.xc.yn xdut.xcore.xc.yp
tran 5p 150n 0 5p
wrdata stress_lo_f.txt v(out1n) v(out1p) v(out2n) v(out2p) v(range) v(vdd) v(xdut.t1n) v(xdut.t1p) v(xdut.t2n) v(xdut.t2p) v(xdut.vbn) v(xdut.xcore.x1.cs) v(xdut.xcore.x1.ga1) v(xdut.xcore.x1.ga2) v(xdut.xcore.x1.gb1) v(xdut.xcore.x1.gb2) v(xdut.xcore.x1.vtf) v(xdut.xcore.x2.cs) v(xdut.xcore.x2.ga1) v(xdut.xcore.x2.ga2) v(xdut.xcore.x2.gb1) v(xdut.xcore.x2.gb2) v(xdut.xcore.x2.vtf) v(xdut.xcore.xc.rangeb) v(xdut.xcore.xc.xn) v(xdut.xcore.xc.xp) v(xdut.xcore.xc.yn) v(xdut.xcore.xc.yp)
.endc
.end
