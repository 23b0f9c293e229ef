* supply: active current of grip-tandem, enabled and locked (mid-scale tuning, wide range): the
* average of the current into vdd plus the ibias pin over the last 50 ns of 150 ns.
.param vt1={vdd/2} vt2={vdd/2} rng=0
.include pair_tb.inc
ven en_src 0 {vdd}
.ic v(xdut.t1p)={vdd+0.5m} v(xdut.t1n)={vdd-0.5m} v(xdut.t2p)={vdd+0.5m} v(xdut.t2n)={vdd-0.5m}
.control
save vdd#branch vib#branch out1p
tran 5p 150n 0 5p
let itot = -vdd#branch + vib#branch
meas tran iavg avg itot from=100n to=150n
let idd_on_ma = iavg*1e3
print idd_on_ma
.endc
.end
