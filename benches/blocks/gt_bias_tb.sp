* gt_bias_tb: gt_bias block bench
* start-up, static values, power-down, device voltages
* corner: edit the .lib section, vdd and temp (tt 1.8 27 / ss 1.62 -20 / ff 1.98 85)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27
.include ../../design/gt_bias.spice

Vdd  vdd  0 {vdd}
Vref vref 0 {vdd}

* chip reference as in pair_tb.inc: ideal 20 uA, system pfet mirror
Iref xrd 0 20u
XPRD xrd xrd vref vref sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPRM ib0 xrd vref vref sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vib ib0 ibias 0

* enable: 100 ps edges via 1 kohm, on 20 ns, off 420 ns
Ven enx 0 PULSE(0 {vdd} 20n 100p 100p 400n 2u)
Ren enx en 1k

* vss via 0 V source, for the device list
Vss vss 0 0
XDUT ibias en vss vbn vbb vbv vbs enc rangei rangeb vdd vss gt_bias

* oscillator tails (gt_osc's XMT), drains on 1.0 V ammeters
Vt1 dt1 0 1.0
Vt2 dt2 0 1.0
XT1 dt1 vbn 0 0 sky130_fd_pr__nfet_01v8 w=540 l=0.5 nf=108 ad=156.6 as=156.6 pd=602.6 ps=602.6
XT2 dt2 vbn 0 0 sky130_fd_pr__nfet_01v8 w=540 l=0.5 nf=108 ad=156.6 as=156.6 pd=602.6 ps=602.6
* buffer sinks (gt_buf's XMSP, XMSN)
Vs1 ds1 0 1.0
Vs2 ds2 0 1.0
Vs3 ds3 0 1.0
Vs4 ds4 0 1.0
XS1 ds1 vbb 0 0 sky130_fd_pr__nfet_01v8 w=150 l=0.5 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28
XS2 ds2 vbb 0 0 sky130_fd_pr__nfet_01v8 w=150 l=0.5 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28
XS3 ds3 vbb 0 0 sky130_fd_pr__nfet_01v8 w=150 l=0.5 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28
XS4 ds4 vbb 0 0 sky130_fd_pr__nfet_01v8 w=150 l=0.5 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.28

* vbv load: four 2 kohm + 5 pF (MIM and varactor), 50 fF wire
XRV1 vbv gv1 0 sky130_fd_pr__res_high_po w=1 l=5
XRV2 vbv gv2 0 sky130_fd_pr__res_high_po w=1 l=5
XRV3 vbv gv3 0 sky130_fd_pr__res_high_po w=1 l=5
XRV4 vbv gv4 0 sky130_fd_pr__res_high_po w=1 l=5
CV1 gv1 0 5p
CV2 gv2 0 5p
CV3 gv3 0 5p
CV4 gv4 0 5p
CVW vbv 0 50f
* vbs load: four 2 kohm + 6 pF (segment B), four 10 kohm + 2 pF (switch channels), 50 fF wire
XRB1 vbs gb1 0 sky130_fd_pr__res_high_po w=1 l=5
XRB2 vbs gb2 0 sky130_fd_pr__res_high_po w=1 l=5
XRB3 vbs gb3 0 sky130_fd_pr__res_high_po w=1 l=5
XRB4 vbs gb4 0 sky130_fd_pr__res_high_po w=1 l=5
CB1 gb1 0 6p
CB2 gb2 0 6p
CB3 gb3 0 6p
CB4 gb4 0 6p
XRS1 vbs gs1 0 sky130_fd_pr__res_high_po w=0.35 l=10
XRS2 vbs gs2 0 sky130_fd_pr__res_high_po w=0.35 l=10
XRS3 vbs gs3 0 sky130_fd_pr__res_high_po w=0.35 l=10
XRS4 vbs gs4 0 sky130_fd_pr__res_high_po w=0.35 l=10
CS1 gs1 0 2p
CS2 gs2 0 2p
CS3 gs3 0 2p
CS4 gs4 0 2p
CSW vbs 0 50f

.control
set num_threads=1
tran 25p 800n 0 50p
let idd = -i(vdd)
let iib = i(vib)
let itot = idd + iib
* a failed meas keeps the old value: each figure starts at a sentinel, printed only if found
* power-down, before and after
meas tran ipd_pre  avg itot from=5n to=18n
meas tran ipd_post avg itot from=700n to=800n
meas tran iib_post avg iib from=700n to=800n
* static on values, just before disable
meas tran it1 avg i(vt1) from=380n to=400n
meas tran is1 avg i(vs1) from=380n to=400n
meas tran vbn_f avg v(vbn) from=380n to=400n
meas tran vbb_f avg v(vbb) from=380n to=400n
meas tran vbv_f avg v(vbv) from=380n to=400n
meas tran vbs_f avg v(vbs) from=380n to=400n
meas tran idd_on avg idd from=380n to=400n
meas tran iib_on avg iib from=380n to=400n
meas tran vbv_max max v(vbv) from=20n to=400n
meas tran vbs_max max v(vbs) from=20n to=400n
meas tran vbn_max max v(vbn) from=20n to=400n
echo
echo "=== gt_bias results ==="
let itail_ma = -it1*1e3
let isink_ma = -is1*1e3
let idd_on_ua = idd_on*1e6
let iib_on_ua = iib_on*1e6
let ipd_pre_ua = ipd_pre*1e6
let ipd_post_ua = ipd_post*1e6
let iib_post_ua = iib_post*1e6
print itail_ma isink_ma
print vbn_f vbb_f vbv_f vbs_f vbv_max vbs_max vbn_max
print idd_on_ua iib_on_ua
print ipd_pre_ua ipd_post_ua iib_post_ua
* start-up: 90 % of vbn, vbb; settling: last exit from the +-2 % band
let ten = -1
let tn90 = -1
let tb90 = -1
let tv2 = -1
let ts2 = -1
meas tran ten when v(en)={vdd/2} rise=1
let vn90 = 0.9*vbn_f
let vb90 = 0.9*vbb_f
meas tran tn90 when v(vbn)=vn90 rise=1
meas tran tb90 when v(vbb)=vb90 rise=1
let evbv = abs(v(vbv)-vbv_f) - 0.02*vbv_f
let evbs = abs(v(vbs)-vbs_f) - 0.02*vbs_f
meas tran tv2 when evbv=0 cross=last from=20n to=400n
meas tran ts2 when evbs=0 cross=last from=20n to=400n
if ten > 0
  if tn90 > ten
    let tvbn90_ns = (tn90-ten)*1e9
    print tvbn90_ns
  end
  if tb90 > ten
    let tvbb90_ns = (tb90-ten)*1e9
    print tvbb90_ns
  end
  if tv2 > ten
    let tvbv2pct_ns = (tv2-ten)*1e9
    print tvbv2pct_ns
  else
    echo "vbv: settling not found"
  end
  if ts2 > ten
    let tvbs2pct_ns = (ts2-ten)*1e9
    print tvbs2pct_ns
  else
    echo "vbs: settling not found"
  end
end

* device voltages: largest |Vgs|, |Vgd|, |Vds| of every MOSFET over the whole run; limit 1.98 V
* list: name, drain, gate, source, as in design/gt_bias.spice: keep it in step with the cell
set dv = ( )
set dv = ( $dv xin1p  xdut.enb   xdut.eni   vdd )
set dv = ( $dv xin1a  xdut.enb   vdd        xdut.ena )
set dv = ( $dv xin1b  xdut.ena   xdut.eni   vss )
set dv = ( $dv xpf    vdd        xdut.enb   xdut.pdg )
set dv = ( $dv xpg    xdut.pdg   enc        xdut.pgm )
set dv = ( $dv xpg2   xdut.pgm   xdut.eni   vss )
set dv = ( $dv xpb    xdut.pbm   xdut.enb   vdd )
set dv = ( $dv xpb2   xdut.pdg   xdut.pdg   xdut.pbm )
set dv = ( $dv xin2p  xdut.enm   xdut.enb   vdd )
set dv = ( $dv xin2q  enc        vss        xdut.enm )
set dv = ( $dv xdmc   enc        xdut.enm   enc )
set dv = ( $dv xin2n  enc        xdut.pdg   vss )
set dv = ( $dv xswi1  ibias      vdd        xdut.si )
set dv = ( $dv xswi2  xdut.si    enc        xdut.n1 )
set dv = ( $dv xmn1   xdut.n1    xdut.n1    vss )
set dv = ( $dv xpdn1  xdut.n1    xdut.pdg   vss )
set dv = ( $dv xmn2   xdut.p1    xdut.n1    vss )
set dv = ( $dv xmp1   xdut.p1    xdut.p1    vdd )
set dv = ( $dv xpup1  vdd        xdut.enb   xdut.p1 )
set dv = ( $dv xmp2   vbn        xdut.p1g   vdd )
set dv = ( $dv xmp3   vbb        xdut.p1g   vdd )
set dv = ( $dv xdn    vbn        vbn        vss )
set dv = ( $dv xdb    vbb        vbb        vss )
set dv = ( $dv xidp   xdut.enbd  xdut.ndl   vdd )
set dv = ( $dv xidn   xdut.enbd  xdut.ndl   vss )
set dv = ( $dv xpdbd  vbn        xdut.enbd  vss )
set dv = ( $dv xpdbe  vbb        xdut.enbd  vss )
set dv = ( $dv xshn   xdut.hn    xdut.enbd  vbn )
set dv = ( $dv xshb   xdut.hb    xdut.enbd  vbb )
set dv = ( $dv xrbp   xdut.rb    vss        vdd )
set dv = ( $dv xrbn   xdut.rb    vss        vss )
set dv = ( $dv xbbp   xdut.rbb   xdut.rb    vdd )
set dv = ( $dv xbbn   xdut.rbb   xdut.rb    vss )
set dv = ( $dv xrso   xdut.so    xdut.p1f   vdd )
set dv = ( $dv xdsa   xdut.rb    xdut.rb    xdut.so )
set dv = ( $dv xdsb   xdut.rbb   xdut.rbb   xdut.so )
set dv = ( $dv xrsk   xdut.sk    xdut.vbf   vss )
set dv = ( $dv xdka   xdut.rb    xdut.rb    xdut.sk )
set dv = ( $dv xdkb   xdut.rbb   xdut.rbb   xdut.sk )
set dv = ( $dv xni1   xdut.ni1   xdut.rb    vdd )
set dv = ( $dv xni2   rangei     xdut.enbd  xdut.ni1 )
set dv = ( $dv xni3   rangei     xdut.rb    vss )
set dv = ( $dv xni4   rangei     xdut.enbd  vss )
set dv = ( $dv xno1   xdut.nb1   xdut.rbb   vdd )
set dv = ( $dv xno2   rangeb     xdut.enbd  xdut.nb1 )
set dv = ( $dv xno3   rangeb     xdut.rbb   vss )
set dv = ( $dv xno4   rangeb     xdut.enbd  vss )
set dv = ( $dv xswv1  xdut.tvm   xdut.enb   vdd )
set dv = ( $dv xswv2  xdut.tv    vss        xdut.tvm )
set dv = ( $dv xdmv   xdut.tv    xdut.tvm   xdut.tv )
set dv = ( $dv xmv    xdut.ndv   xdut.ndv   vss )
set dv = ( $dv xvt    xdut.tvs   xdut.n1    vss )
set dv = ( $dv xva1   xdut.dva   xdut.fbv   xdut.tvs )
set dv = ( $dv xva2   xdut.dvo   xdut.refv  xdut.tvs )
set dv = ( $dv xvm1   xdut.dva   xdut.dva   vdd )
set dv = ( $dv xvm2   xdut.dvo   xdut.dva   vdd )
set dv = ( $dv xvo    vbv        xdut.dvo   vdd )
set dv = ( $dv xvs    vbv        xdut.n1    vss )
set dv = ( $dv xvpu   xdut.dvo   xdut.enc2  vdd )
set dv = ( $dv xvpd   vbv        xdut.pdg   vss )
set dv = ( $dv xsws1  xdut.tsm   xdut.enb   vdd )
set dv = ( $dv xsws2  xdut.ts    vss        xdut.tsm )
set dv = ( $dv xdms   xdut.ts    xdut.tsm   xdut.ts )
set dv = ( $dv xst    xdut.tss   xdut.n1    vss )
set dv = ( $dv xsa1   xdut.dsa   xdut.fbs   xdut.tss )
set dv = ( $dv xsa2   xdut.dso   xdut.refs  xdut.tss )
set dv = ( $dv xsm1   xdut.dsa   xdut.dsa   vdd )
set dv = ( $dv xsm2   xdut.dso   xdut.dsa   vdd )
set dv = ( $dv xso    vbs        xdut.dso   vdd )
set dv = ( $dv xss    vbs        xdut.n1    vss )
set dv = ( $dv xspu   xdut.dso   xdut.enc2  vdd )
set dv = ( $dv xspd   vbs        xdut.pdg   vss )
let vgs_max = 0
let vgd_max = 0
let vds_max = 0
let k = 1
while k <= $#dv
  set nm = $dv[$&k]
  let k = k + 1
  set nd = $dv[$&k]
  let k = k + 1
  set ng = $dv[$&k]
  let k = k + 1
  set ns = $dv[$&k]
  let k = k + 1
  * 1 kV if not evaluated: the check then fails
  let x = 1e3
  let x = vecmax(abs(v($ng) - v($ns)))
  if x > vgs_max
    let vgs_max = x
    set wgs = $nm
  end
  let x = 1e3
  let x = vecmax(abs(v($ng) - v($nd)))
  if x > vgd_max
    let vgd_max = x
    set wgd = $nm
  end
  let x = 1e3
  let x = vecmax(abs(v($nd) - v($ns)))
  if x > vds_max
    let vds_max = x
    set wds = $nm
  end
end
let vox_max_v = vgs_max
if vgd_max > vox_max_v
  let vox_max_v = vgd_max
end
if vds_max > vox_max_v
  let vox_max_v = vds_max
end
echo "largest |Vgs| $&vgs_max V ($wgs), |Vgd| $&vgd_max V ($wgd), |Vds| $&vds_max V ($wds)"
print vox_max_v
.endc
.end
