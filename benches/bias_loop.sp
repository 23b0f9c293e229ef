* bias_loop: loop gain of gt_bias's regulators
* Middlebrook's double injection on vbv and vbs
* cuts: XRF1 (vbvr -> fbv, XVA1's gate) and XRS12 (vbsr -> fbs, XSA1's gate), cell unedited;
*   the loops close at the regulators' inner nodes, the vbv/vbs low-pass (bypass off, as running)
*   and the core's loads beyond them
* v_z in series with R equals R plus a current v_z/R drawn from its far end into its near
*   end, copied (F source) from a same-size res_high_po replica: it tracks R (no voltage
*   coefficient in the model)
* four copies, one a loop and injection:
*   voltage run:  Tv = -v_x/v_y, v_y = v(fb), v_x = v(fb) - v_z (v_z = 1)
*   current run:  Ti = i_x/i_y,  i_x = (v(fb) - v(out))/R into the resistor, i_y = 1 - i_x
*   T = (Tv*Ti - 1)/(Tv + Ti + 2)   (closed loop = 1/(1 + T); T > 0 at low frequency)
* loads as in the pair: vbv 4 x (2 kOhm + 5 pF) and 50 fF; vbs 4 x (2 kOhm + 6 pF),
*   4 x (10 kOhm + 2 pF), 50 fF (the gate-drive bleeders are gt_bias's own, on vbsr)
* replicas sized as XRF1 and XRS12 in design/gt_bias.spice: keep them equal
* prints pm_*_deg, ugf_*_mhz, gm_*_db; no crossover found, no figure
.include ../design/gt_bias.spice

.subckt loopenv vdd vref vbv vbs
* chip reference: ideal 20 uA, system pfet mirror
iref xrd 0 20u
XPRD xrd xrd vref vref sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPRM ibias xrd vref vref sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ren vdd en 1k
xdut ibias en 0 vbn vbb vbv vbs enc rangei rangeb vdd 0 gt_bias
* vbn, vbb: DC only, outside both loops
cbn vbn 0 2.7p
cbb vbb 0 2p
* vbv load: four 2 kOhm + 5 pF, wire
XRV1 vbv gv1 0 sky130_fd_pr__res_high_po w=1 l=5
XRV2 vbv gv2 0 sky130_fd_pr__res_high_po w=1 l=5
XRV3 vbv gv3 0 sky130_fd_pr__res_high_po w=1 l=5
XRV4 vbv gv4 0 sky130_fd_pr__res_high_po w=1 l=5
cv1 gv1 0 5p
cv2 gv2 0 5p
cv3 gv3 0 5p
cv4 gv4 0 5p
cvw vbv 0 50f
* vbs load: segment B, switch channels, wire
XRB1 vbs gb1 0 sky130_fd_pr__res_high_po w=1 l=5
XRB2 vbs gb2 0 sky130_fd_pr__res_high_po w=1 l=5
XRB3 vbs gb3 0 sky130_fd_pr__res_high_po w=1 l=5
XRB4 vbs gb4 0 sky130_fd_pr__res_high_po w=1 l=5
cb1 gb1 0 6p
cb2 gb2 0 6p
cb3 gb3 0 6p
cb4 gb4 0 6p
XRS1 vbs gs1 0 sky130_fd_pr__res_high_po w=0.35 l=10
XRS2 vbs gs2 0 sky130_fd_pr__res_high_po w=0.35 l=10
XRS3 vbs gs3 0 sky130_fd_pr__res_high_po w=0.35 l=10
XRS4 vbs gs4 0 sky130_fd_pr__res_high_po w=0.35 l=10
cs1 gs1 0 2p
cs2 gs2 0 2p
cs3 gs3 0 2p
cs4 gs4 0 2p
csw vbs 0 50f
.ends loopenv

vdd vdd 0 {vdd}
vref vref 0 {vdd}

* replicas of XRF1 (20 kOhm), XRS12 (25 kOhm): i = v_z/R
vzv rzv 0 dc 0 ac 1
XRRV rzv rzv1 0 sky130_fd_pr__res_high_po w=1 l=60.4
vmv rzv1 0 0
vzs rzs 0 dc 0 ac 1
XRRS rzs rzs1 0 sky130_fd_pr__res_high_po w=1 l=75.76
vms rzs1 0 0

* vbv loop, voltage injection
x1 vdd vref v1bv v1bs loopenv
fv1 x1.xdut.vbvr x1.xdut.fbv vmv 1
* vbv loop, current injection (1 A AC)
x2 vdd vref v2bv v2bs loopenv
iv2 0 x2.xdut.fbv dc 0 ac 1
* vbs loop, voltage injection
x3 vdd vref v3bv v3bs loopenv
fs3 x3.xdut.vbsr x3.xdut.fbs vms 1
* vbs loop, current injection
x4 vdd vref v4bv v4bs loopenv
is4 0 x4.xdut.fbs dc 0 ac 1

.control
* figures at full precision (design review R19)
option numdgt=10
set num_threads=1
save x2.xdut.vbvr x4.xdut.vbsr x1.xdut.fbv x2.xdut.fbv x3.xdut.fbs x4.xdut.fbs vmv#branch vms#branch
ac dec 40 10 20g
* vbv loop
let tvv = -(v(x1.xdut.fbv) - 1)/v(x1.xdut.fbv)
let ixv = (v(x2.xdut.fbv) - v(x2.xdut.vbvr))*i(vmv)
let tiv = ixv/(1 - ixv)
let tv = (tvv*tiv - 1)/(tvv + tiv + 2)
* vbs loop
let tvs = -(v(x3.xdut.fbs) - 1)/v(x3.xdut.fbs)
let ixs = (v(x4.xdut.fbs) - v(x4.xdut.vbsr))*i(vms)
let tis = ixs/(1 - ixs)
let ts = (tvs*tis - 1)/(tvs + tis + 2)
let magv = db(tv)
let phv = 180/pi*cph(tv)
let mags = db(ts)
let phs = 180/pi*cph(ts)
let dcv_db = magv[0]
let dcs_db = mags[0]
echo "loop gain at 10 Hz: vbv $&dcv_db dB, vbs $&dcs_db dB"
* a failed meas keeps the old value: each starts at -1, only a found crossover is printed
*   (and only for a loop above 0 dB, phase near 0, at 10 Hz)
let fu = -1
let fp = -1
if magv[0] > 0 & abs(phv[0]) < 30
  meas ac fu when magv=0 fall=1
  meas ac fp when phv=-180 fall=1
end
if fu > 0
  let phu = -1000
  meas ac phu find phv at=fu
  let pm_vbv_deg = 180 + phu
  let ugf_vbv_mhz = fu/1e6
  print pm_vbv_deg ugf_vbv_mhz
else
  echo "vbv loop: no gain crossover found"
end
if fp > 0
  let magp = 1000
  meas ac magp find magv at=fp
  let gm_vbv_db = -magp
  let f180_vbv_mhz = fp/1e6
  print gm_vbv_db
  echo "vbv loop: phase crossover at $&f180_vbv_mhz MHz"
else
  echo "vbv loop: no phase crossover found below 20 GHz"
end
let fu = -1
let fp = -1
if mags[0] > 0 & abs(phs[0]) < 30
  meas ac fu when mags=0 fall=1
  meas ac fp when phs=-180 fall=1
end
if fu > 0
  let phu = -1000
  meas ac phu find phs at=fu
  let pm_vbs_deg = 180 + phu
  let ugf_vbs_mhz = fu/1e6
  print pm_vbs_deg ugf_vbs_mhz
else
  echo "vbs loop: no gain crossover found"
end
if fp > 0
  let magp = 1000
  meas ac magp find mags at=fp
  let gm_vbs_db = -magp
  let f180_vbs_mhz = fp/1e6
  print gm_vbs_db
  echo "vbs loop: phase crossover at $&f180_vbs_mhz MHz"
else
  echo "vbs loop: no phase crossover found below 20 GHz"
end
.endc
.end
