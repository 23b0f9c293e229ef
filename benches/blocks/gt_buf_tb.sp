* gt_buf_tb: gt_buf block bench
* gain, tank load, DC, swing, stress
* corner: edit the three lines below (or substitute them from a runner)
*   tt: tt, vdd=1.8, tc=27; ss_cold: ss, 1.62, -20; ff_hot: ff, 1.98, 85
* needs "set ngbehavior=hsa" in .spiceinit (the kit's spinit): model bin from W/nf

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param tc=27
.temp {tc}

.param f0=2.44e9
* amplitude a side: vpk for gain and follow, vpk_stress for the stress pass
.param vpk=0.6
.param vpk_stress=0.65

.csparam f0={f0}
.csparam vpk_stress={vpk_stress}

.include ../../design/gt_buf.spice

vsup vdd 0 {vdd}

* bias fixture: nfet diode at 100 uA (10 uA/um), own source: vsup carries only gt_buf
ibias 0 vbb dc 100u
XMREF vbb vbb 0 0 sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16

* tank drive: vdd-centred, differential (AC 1, 0.5 a side)
vinp inp vdd dc 0 ac 0.5 0   sin(0 {vpk} {f0})
vinn inn vdd dc 0 ac 0.5 180 sin(0 {-vpk} {f0})

XDUT inp inn outp outn vbb vdd 0 gt_buf

* next-stage input: 7 x 7 um MIM (~100 fF) an output
XCLP outp 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7
XCLN outn 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7

.control
set num_threads=1
set noaskquit
save all @m.xdut.xmfp.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmsp.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xmsp.msky130_fd_pr__nfet_01v8[vdsat]

* operating point
op
let vsupv = v(vdd)
let out_dc_p = v(outp)
let out_dc_n = v(outn)
let vbb_dc = v(vbb)
let i_supply_ma = -i(vsup)*1e3
let i_sink_ma = @m.xdut.xmsp.msky130_fd_pr__nfet_01v8[id]*1e3
let vds_sink = v(outp)
let vdsat_sink = @m.xdut.xmsp.msky130_fd_pr__nfet_01v8[vdsat]
echo "vdd = $&vsupv"
echo "vbb = $&vbb_dc"
echo "out_dc_p = $&out_dc_p"
echo "out_dc_n = $&out_dc_n"
echo "i_supply_ma = $&i_supply_ma"
echo "i_sink_ma = $&i_sink_ma"
echo "vds_sink_dc = $&vds_sink"
echo "vdsat_sink = $&vdsat_sink"

* small signal at f0: gain, tank load
ac lin 1 $&f0 $&f0
let w0 = 2*pi*frequency
let gain_ss = mag((v(outp)-v(outn))/(v(inp)-v(inn)))
let ph_ss = 180/pi*cph((v(outp)-v(outn))/(v(inp)-v(inn)))
let cin_p_ff = imag(-i(vinp)/(v(inp)-v(vdd)))/w0*1e15
let cin_n_ff = imag(-i(vinn)/(v(inn)-v(vdd)))/w0*1e15
let rin_p_kohm = 1/real(-i(vinp)/(v(inp)-v(vdd)))/1e3
echo "gain_ss = $&gain_ss"
echo "phase_ss_deg = $&ph_ss"
echo "cin_p_ff = $&cin_p_ff"
echo "cin_n_ff = $&cin_n_ff"
echo "rin_p_kohm = $&rin_p_kohm"

* vecmax, vecmin: the kit defines 2-argument max(), min()
* large signal: 12 cycles settle, 8 measured
let tper = 1/f0
let tsettle = 12*tper
let tend = 20*tper
let tstp = tper/200
* times as variables: vectors die with their plot
set ts = $&tstp
set te = $&tend
set t0 = $&tsettle
set fz = $&f0
* interp: uniform tstp grid for the Fourier sums
option interp
tran $ts $te $t0 $ts
let vo = v(outp)-v(outn)
let vi = v(inp)-v(inn)
let ph = 2*pi*f0*time
let vo_c = mean(vo*cos(ph))
let vo_s = mean(vo*sin(ph))
let vi_c = mean(vi*cos(ph))
let vi_s = mean(vi*sin(ph))
let gain_ls = sqrt(vo_c^2+vo_s^2)/sqrt(vi_c^2+vi_s^2)
* fundamental's phase, output against input (a cos + b sin -> a - jb)
let phase_ls = 180/pi*cph((vo_c - j(vo_s))/(vi_c - j(vi_s)))
* one side's harmonics (the zero-crossing detectors' view)
let vp = v(outp)
let a1 = 2*sqrt(mean(vp*cos(ph))^2+mean(vp*sin(ph))^2)
let a2 = 2*sqrt(mean(vp*cos(2*ph))^2+mean(vp*sin(2*ph))^2)
let a3 = 2*sqrt(mean(vp*cos(3*ph))^2+mean(vp*sin(3*ph))^2)
let hd2_db = 20*log10(a2/a1)
let hd3_db = 20*log10(a3/a1)
let out_pk_p = a1
* follower cut-off fraction (under 0.1 mA)
let fol_off_frac = mean(@m.xdut.xmfp.msky130_fd_pr__nfet_01v8[id] lt 1e-4)
let ifol_min_ua = vecmin(@m.xdut.xmfp.msky130_fd_pr__nfet_01v8[id])*1e6
let ifol_max_ma = vecmax(@m.xdut.xmfp.msky130_fd_pr__nfet_01v8[id])*1e3
let isink_min_ma = vecmin(@m.xdut.xmsp.msky130_fd_pr__nfet_01v8[id])*1e3
let vout_min = vecmin(v(outp))
let vout_max = vecmax(v(outp))
echo "gain_ls = $&gain_ls"
echo "phase_ls_deg = $&phase_ls"
echo "fol_off_frac = $&fol_off_frac"
echo "out_pk_p = $&out_pk_p"
echo "hd2_outp_db = $&hd2_db"
echo "hd3_outp_db = $&hd3_db"
echo "ifol_min_ua = $&ifol_min_ua"
echo "ifol_max_ma = $&ifol_max_ma"
echo "isink_min_ma = $&isink_min_ma"
echo "vout_min = $&vout_min"
echo "vout_max = $&vout_max"

* stress: largest terminal-pair voltage at vpk_stress
let vpks = vpk_stress
alter @vinp[sin] = [ 0 $&vpks $fz ]
let vpksn = -vpk_stress
alter @vinn[sin] = [ 0 $&vpksn $fz ]
tran $ts $te 0 $ts
* followers: d = vdd, g = in, s = out, b = vss; sinks: d = out, g = vbb, s = b = vss
let fol_gs = vecmax(abs(v(inp)-v(outp)))
let fol_gd = vecmax(abs(v(inp)-v(vdd)))
let fol_ds = vecmax(abs(v(vdd)-v(outp)))
let snk_ds = vecmax(abs(v(outp)))
let snk_gd = vecmax(abs(v(vbb)-v(outp)))
* follower gate-body: not a gs/gd/ds pair (an inverted channel shields it), for the record
let fol_gb = vecmax(abs(v(inp)))
let fol_gs_n = vecmax(abs(v(inn)-v(outn)))
let fol_ds_n = vecmax(abs(v(vdd)-v(outn)))
let snk_ds_n = vecmax(abs(v(outn)))
* vmax = largest of the above, (a+b+|a-b|)/2 pairwise
let m1 = (fol_gs+fol_gd+abs(fol_gs-fol_gd))/2
let m2 = (fol_ds+snk_ds+abs(fol_ds-snk_ds))/2
let m3 = (snk_gd+fol_gs_n+abs(snk_gd-fol_gs_n))/2
let m4 = (fol_ds_n+snk_ds_n+abs(fol_ds_n-snk_ds_n))/2
let m12 = (m1+m2+abs(m1-m2))/2
let m34 = (m3+m4+abs(m3-m4))/2
let vmax = (m12+m34+abs(m12-m34))/2
let vin_peak = vecmax(v(inp))
echo "stress_vin_peak = $&vin_peak"
echo "stress_fol_vgs_max = $&fol_gs"
echo "stress_fol_vgd_max = $&fol_gd"
echo "stress_fol_vds_max = $&fol_ds"
echo "stress_sink_vds_max = $&snk_ds"
echo "stress_sink_vgd_max = $&snk_gd"
echo "v_pair_max = $&vmax"
echo "stress_fol_vgb_max = $&fol_gb"
.endc
.end
