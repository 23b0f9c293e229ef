* gt_bias_tb -- start-up, static values and power-down of gt_bias
* corner: edit the .lib section, vdd and temp (tt 1.8 27 / ss 1.62 -20 / ff 1.98 85)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27
.include ../../design/gt_bias.spice

Vdd  vdd  0 {vdd}
Vref vref 0 {vdd}

* chip reference: ideal 20 uA into a pfet diode on vref, pfet mirror output into ibias
Iref pr 0 20u
XPR0 pr pr   vref vref sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XPR1 ib0 pr  vref vref sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Vib ib0 ibias 0

* enable: 100 ps edges through 1 kohm; on at 20 ns, off at 420 ns
Ven enx 0 PULSE(0 {vdd} 20n 100p 100p 400n 2u)
Ren enx en 1k

XDUT ibias en vbn vbb vbv vbs vdd 0 gt_bias

* oscillator tails (real devices), drains held at 1.0 V by measuring sources
Vt1 dt1 0 1.0
Vt2 dt2 0 1.0
XT1 dt1 vbn 0 0 sky130_fd_pr__nfet_01v8 w=300 l=0.5 nf=60 ad=43.5 as=44.95 pd=317.4 ps=328.0
XT2 dt2 vbn 0 0 sky130_fd_pr__nfet_01v8 w=300 l=0.5 nf=60 ad=43.5 as=44.95 pd=317.4 ps=328.0
* buffer sinks
Vs1 ds1 0 1.0
Vs2 ds2 0 1.0
Vs3 ds3 0 1.0
Vs4 ds4 0 1.0
XS1 ds1 vbb 0 0 sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4
XS2 ds2 vbb 0 0 sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4
XS3 ds3 vbb 0 0 sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4
XS4 ds4 vbb 0 0 sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4

* varactor bias branches: 2 kohm + 9 pF MIM each
XRV1 vbv gv1 0 sky130_fd_pr__res_high_po w=1 l=5
XRV2 vbv gv2 0 sky130_fd_pr__res_high_po w=1 l=5
XRV3 vbv gv3 0 sky130_fd_pr__res_high_po w=1 l=5
XRV4 vbv gv4 0 sky130_fd_pr__res_high_po w=1 l=5
XCV1 gv1 0 sky130_fd_pr__cap_mim_m3_1 w=67.08 l=67.08
XCV2 gv2 0 sky130_fd_pr__cap_mim_m3_1 w=67.08 l=67.08
XCV3 gv3 0 sky130_fd_pr__cap_mim_m3_1 w=67.08 l=67.08
XCV4 gv4 0 sky130_fd_pr__cap_mim_m3_1 w=67.08 l=67.08
* transmission-gate channel bias branches: 20 kohm + 2 pF each
XRS1 vbs gs1 0 sky130_fd_pr__res_high_po w=1 l=60.4
XRS2 vbs gs2 0 sky130_fd_pr__res_high_po w=1 l=60.4
XRS3 vbs gs3 0 sky130_fd_pr__res_high_po w=1 l=60.4
XRS4 vbs gs4 0 sky130_fd_pr__res_high_po w=1 l=60.4
XCS1 gs1 0 sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62
XCS2 gs2 0 sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62
XCS3 gs3 0 sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62
XCS4 gs4 0 sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62

.control
set num_threads=1
tran 50p 800n 0 0.2n
let idd = -i(vdd)
let iib = i(vib)
let itot = idd + iib
* power-down, before the enable edge and after the falling edge
meas tran ipd_pre  avg itot from=5n to=18n
meas tran ipd_post avg itot from=700n to=800n
meas tran iib_post avg iib from=700n to=800n
* static on values (averaged just before the falling edge)
meas tran it1 avg i(vt1) from=380n to=400n
meas tran it2 avg i(vt2) from=380n to=400n
meas tran is1 avg i(vs1) from=380n to=400n
meas tran is4 avg i(vs4) from=380n to=400n
meas tran vbn_f avg v(vbn) from=380n to=400n
meas tran vbb_f avg v(vbb) from=380n to=400n
meas tran vbv_f avg v(vbv) from=380n to=400n
meas tran vbs_f avg v(vbs) from=380n to=400n
meas tran idd_on avg idd from=380n to=400n
meas tran iib_on avg iib from=380n to=400n
meas tran vbv_max max v(vbv) from=20n to=400n
meas tran vbn_max max v(vbn) from=20n to=400n
meas tran ten when v(en)={vdd/2} rise=1
let vn90 = 0.9*vbn_f
let vb90 = 0.9*vbb_f
meas tran tn90 when v(vbn)=vn90 rise=1
meas tran tb90 when v(vbb)=vb90 rise=1
* settling: last time the error leaves the +-2 % band
let evbv = abs(v(vbv)-vbv_f) - 0.02*vbv_f
let evbs = abs(v(vbs)-vbs_f) - 0.02*vbs_f
meas tran tv2 when evbv=0 cross=last from=20n to=400n
meas tran ts2 when evbs=0 cross=last from=20n to=400n
echo
echo "=== gt_bias results ==="
let itail1_mA = -it1*1e3
let itail2_mA = -it2*1e3
let isink1_mA = -is1*1e3
let isink4_mA = -is4*1e3
print itail1_mA itail2_mA isink1_mA isink4_mA
print vbn_f vbb_f vbv_f vbs_f vbv_max vbn_max
print (tn90-ten)*1e9 (tb90-ten)*1e9
print (tv2-ten)*1e9 (ts2-ten)*1e9
print idd_on*1e6 iib_on*1e6
print ipd_pre*1e6 ipd_post*1e6 iib_post*1e6
.endc
.end
