* gt_osc: one oscillator core
* tp tn: tank (gt_ind, outside the cell); vtune: tuning pin, 0..vdd, raising it raises f
* vbn: tail gate bias; vbv, vbs: gate bias of varactor segment A (1.46 V at tt), B (vdd/2)
* en: divider switch gate (gt_core ties it to vbs: 0 in power-down)
* tank: L = 2 nH differential, ~4.25 pF a side -> 2.44 GHz at vtune = vdd/2
* junction estimates, one rule everywhere: as = ad = 0.29*W, ps = pd = W + 0.58*nf
.subckt gt_osc tp tn vtune vbn vbv vbs en vss

* cross-coupled pair
* 2.7 mA each, 30 x 2 um: gm ~ 20 mS, gm*Rp,diff ~ 6 at tt, >= 3 at ss_cold; ~0.1 pF a side
XM1 tp tn cs vss sky130_fd_pr__nfet_01v8 W=60 L=0.15 nf=30 ad=17.4 as=17.4 pd=77.4 ps=77.4
XM2 tn tp cs vss sky130_fd_pr__nfet_01v8 W=60 L=0.15 nf=30 ad=17.4 as=17.4 pd=77.4 ps=77.4

* tail
* 5.4 mA at 10 uA/um, L = 0.5: swing (2/pi)*I*Rp,diff = 0.9 V pk at tt (4/pi: design failures)
XMT cs vbn vss vss sky130_fd_pr__nfet_01v8 W=540 L=0.5 nf=108 ad=156.6 as=156.6 pd=602.6 ps=602.6

* varactors: inversion-mode, channel on vtf, body on the substrate, gate AC-coupled
* turnover at Vg - vtf = Vth(vsb = vtf) ~ 0.5 + 0.33*vtf
* two segments, biases ~0.6 V apart: one alone turns over in 0.4 V, 3x the mean Kvco
* tank swing on the gates smooths both: Kvco at vdd/2 ~ 1.3x the mean over 0..vdd (tuning plot, tt)
* segment A: vbv = 1.46 V at tt, turnover near vtf = 0.7 V; Cmax 1.37 pF a side
XVA1 vtf ga1 vtf vss sky130_fd_pr__nfet_01v8 W=325 L=0.5 nf=65 ad=94.25 as=94.25 pd=362.7 ps=362.7
XVA2 vtf ga2 vtf vss sky130_fd_pr__nfet_01v8 W=325 L=0.5 nf=65 ad=94.25 as=94.25 pd=362.7 ps=362.7
* segment B: vbs = 0.88 V, turnover near vtf = 0.3 V; Cmax 1.81 pF a side
XVB1 vtf gb1 vtf vss sky130_fd_pr__nfet_01v8 W=430 L=0.5 nf=86 ad=124.7 as=124.7 pd=479.9 ps=479.9
XVB2 vtf gb2 vtf vss sky130_fd_pr__nfet_01v8 W=430 L=0.5 nf=86 ad=124.7 as=124.7 pd=479.9 ps=479.9

* coupling MIMs: 1.5 pF units, 2.2-2.5x each segment's Cmax; top plate on the tank
* gates swing ~0.7 of the tank, biased off its vdd common mode: none over 1.98 V (design review R1)
XCA1a tp ga1 sky130_fd_pr__cap_mim_m3_1 W=27.4 L=27.4
XCA1b tp ga1 sky130_fd_pr__cap_mim_m3_1 W=27.4 L=27.4
XCA2a tn ga2 sky130_fd_pr__cap_mim_m3_1 W=27.4 L=27.4
XCA2b tn ga2 sky130_fd_pr__cap_mim_m3_1 W=27.4 L=27.4
XCB1a tp gb1 sky130_fd_pr__cap_mim_m3_1 W=27.4 L=27.4
XCB1b tp gb1 sky130_fd_pr__cap_mim_m3_1 W=27.4 L=27.4
XCB1c tp gb1 sky130_fd_pr__cap_mim_m3_1 W=27.4 L=27.4
XCB2a tn gb2 sky130_fd_pr__cap_mim_m3_1 W=27.4 L=27.4
XCB2b tn gb2 sky130_fd_pr__cap_mim_m3_1 W=27.4 L=27.4
XCB2c tn gb2 sky130_fd_pr__cap_mim_m3_1 W=27.4 L=27.4

* gate bias: 2 kOhm, tau 8-12 ns with 4-6 pF, inside start-up
* each shunts its tank side with 3-4 kOhm, 4-5 % of Rp
XRA1 ga1 vbv vss sky130_fd_pr__res_high_po w=1.41 l=7.5
XRA2 ga2 vbv vss sky130_fd_pr__res_high_po w=1.41 l=7.5
XRB1 gb1 vbs vss sky130_fd_pr__res_high_po w=1.41 l=7.5
XRB2 gb2 vbs vss sky130_fd_pr__res_high_po w=1.41 l=7.5

* fixed tank cap: two antiparallel, same bottom-plate load a side
* l = 15.3: extracted pair near 2445 MHz at tt, pair bench (wiring: ~0.24 pF a tank)
XCF1 tp tn sky130_fd_pr__cap_mim_m3_1 W=17.7 L=15.3
XCF2 tn tp sky130_fd_pr__cap_mim_m3_1 W=17.7 L=15.3

* tuning divider: vtf = 0.67*vtune from a 250 Ohm driver, Kvco x 0.67 (design review R17)
* 7.15 k over 15.1 k: the series resistance on chip, so a 0-1 kOhm driver moves Kvco -3..+1 %
* maps the turnovers (0.3, 0.7 V of vtf) to ~0.45, 1.05 V of the pin: the band fits every corner
* draws vtune / 22.3 kOhm when on (81 uA at 1.8 V)
* settling: tau 20-35 ns (5 kOhm Thevenin, 4-7 pF on vtf), so the ~1 uA into vtf once the pair
*   runs and the channels' charge at enable settle within start-up; 140 k, 35 k dividers let the
*   phase creep 0.3-2 us (design failures)
* XRT1 l = 30.6: 2.4 k + 4.75 k, the former 5 kOhm bench source less a 250 Ohm driver
XRT1 vtune vtf vss sky130_fd_pr__res_high_po w=1.41 l=30.6
XRT2 vtf rtb vss sky130_fd_pr__res_high_po w=1.41 l=64.3
* divider switch: open in power-down, no pin current (design review R10), vtf at the pin
* gate at vdd/2: W/L = 40, ~0.4 kOhm at ss_cold, 3 % of the divider; L = 0.5 leaks pA at ff_hot
XSWT rtb en vss vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=4 ad=5.8 as=5.8 pd=22.32 ps=22.32
* filter MIM: two 22.35 um units (Magic: at most 30 um)
XCTa vtf vss sky130_fd_pr__cap_mim_m3_1 W=22.35 L=22.35
XCTb vtf vss sky130_fd_pr__cap_mim_m3_1 W=22.35 L=22.35
.ends gt_osc
