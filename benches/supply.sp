* supply: active current, locked
* enabled, mid-scale tuning, wide range
* sum of |DC current| of every pin's source (vdd, ibias, vtune1, vtune2, en, range;
*   design review R10), each the mean over the last 50 ns of 100 ns
.param vt1={vdd/2} vt2={vdd/2} rng=0
.include pair_tb.inc
ven en_src 0 {vdd}
.ic v(xdut.t1p)={vdd+0.5m} v(xdut.t1n)={vdd-0.5m} v(xdut.t2p)={vdd+0.5m} v(xdut.t2n)={vdd-0.5m}
.control
* figures at full precision (design review R19)
option numdgt=10
save vdd#branch vib#branch vt1s#branch vt2s#branch ven#branch vrng#branch
tran 5p 100n 0 5p
* current of each pin's source (ammeter vib: ibias)
let i_vdd = -vdd#branch
let i_ibias = vib#branch
let i_vt1 = -vt1s#branch
let i_vt2 = -vt2s#branch
let i_en = -ven#branch
let i_rng = -vrng#branch
meas tran a_vdd avg i_vdd from=50n to=100n
meas tran a_ibias avg i_ibias from=50n to=100n
meas tran a_vt1 avg i_vt1 from=50n to=100n
meas tran a_vt2 avg i_vt2 from=50n to=100n
meas tran a_en avg i_en from=50n to=100n
meas tran a_rng avg i_rng from=50n to=100n
let idd_on_ma = (abs(a_vdd) + abs(a_ibias) + abs(a_vt1) + abs(a_vt2) + abs(a_en) + abs(a_rng))*1e3
let vtune_ma = (abs(a_vt1) + abs(a_vt2))*1e3
print idd_on_ma vtune_ma
.endc
.end
