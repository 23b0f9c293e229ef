* powerdown: current of grip-tandem with en = 0 (the reference still applied to ibias): the
* average of the current into vdd plus the ibias pin over the last 50 ns of 200 ns. Taken from a
* transient, since a failed operating point would silently become a transient one.
.param vt1={vdd/2} vt2={vdd/2} rng=1
.include pair_tb.inc
ven en_src 0 0
.control
save vdd#branch vib#branch
tran 50p 200n 0 50p
let itot = -vdd#branch + vib#branch
meas tran iavg avg itot from=150n to=200n
let idd_off_ua = iavg*1e6
print idd_off_ua
.endc
.end
