* powerdown: current with en = 0
* reference on ibias, both pins at vdd, fine range
* sum of |DC current| of every pin's source (vdd, ibias, vtune1, vtune2, en, range;
*   design review R10), each the mean over the last 50 ns of 200 ns
* a transient: a failed operating point would silently become a transient one
.param vt1={vdd} vt2={vdd} rng=1
.include pair_tb.inc
ven en_src 0 0
.control
* figures at full precision (design review R19)
option numdgt=10
save vdd#branch vib#branch vt1s#branch vt2s#branch ven#branch vrng#branch
tran 50p 200n 0 50p
* current of each pin's source (ammeter vib: ibias)
let i_vdd = -vdd#branch
let i_ibias = vib#branch
let i_vt1 = -vt1s#branch
let i_vt2 = -vt2s#branch
let i_en = -ven#branch
let i_rng = -vrng#branch
meas tran a_vdd avg i_vdd from=150n to=200n
meas tran a_ibias avg i_ibias from=150n to=200n
meas tran a_vt1 avg i_vt1 from=150n to=200n
meas tran a_vt2 avg i_vt2 from=150n to=200n
meas tran a_en avg i_en from=150n to=200n
meas tran a_rng avg i_rng from=150n to=200n
let idd_off_ua = (abs(a_vdd) + abs(a_ibias) + abs(a_vt1) + abs(a_vt2) + abs(a_en) + abs(a_rng))*1e6
let vtune_ua = (abs(a_vt1) + abs(a_vt2))*1e6
print idd_off_ua vtune_ua
.endc
.end
