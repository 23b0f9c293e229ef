* gt_osc: one oscillator core of grip-tandem.
* Cross-coupled nfet_01v8 pair on a centre-tapped LC tank (the tank inductor gt_ind lies outside the
* cell), NMOS tail mirrored from gt_bias, AC-coupled inversion-mode nfet_01v8 varactors in two
* segments, fixed MIM capacitance and a resistive divider on the tuning pin.
* Tank: L = 2 nH differential (gt_ind), about 4.25 pF a side -> 2.44 GHz at vtune = vdd/2.
* Ports: tp tn  tank; vtune  tuning pin (0..vdd; raising it raises f); vbn  tail gate bias;
*        vbv  gate bias of varactor segment A (1.46 V at tt); vbs  gate bias of segment B (vdd/2);
*        en  gate of the divider switch (gt_core ties it to vbs: 0 in power-down); vss.
* Junction areas (estimates, the same rule everywhere): 0.29 um of diffusion beside each finger,
* shared between fingers: as = ad = 0.29*W, ps = pd = W + 0.58*nf (W total, nf fingers).
.subckt gt_osc tp tn vtune vbn vbv vbs en vss

* --- cross-coupled pair: 2.7 mA each at balance; W = 60 um (30 x 2 um fingers, L = 0.15) gives
* gm about 20 mS at tt, gm*Rp,diff about 6 (>= 3 at ss_cold). Its gate and drain load about 0.1 pF a
* side, counted in the tank.
XM1 tp tn cs vss sky130_fd_pr__nfet_01v8 W=60 L=0.15 nf=30 ad=17.4 as=17.4 pd=77.4 ps=77.4
XM2 tn tp cs vss sky130_fd_pr__nfet_01v8 W=60 L=0.15 nf=30 ad=17.4 as=17.4 pd=77.4 ps=77.4

* --- tail: 5.4 mA at the bias block's unit density (10 uA/um at L = 0.5), 108 x 5 um fingers.
* A differential swing of (2/pi)*I*Rp,diff = 0.9 V peak at tt (the design review's budget used
* 4/pi with Rp,diff: twice too high; see the failures note).
XMT cs vbn vss vss sky130_fd_pr__nfet_01v8 W=540 L=0.5 nf=108 ad=156.6 as=156.6 pd=602.6 ps=602.6

* --- varactors: inversion-mode nfet_01v8 (channel = source/drain tied to the filtered tuning net
* vtf, body = substrate), gate AC-coupled to the tank. The gate-channel capacitance turns over at
* Vg - vtf = Vth(vsb = vtf), about 0.5 + 0.33*vtf. One segment alone turns over in 0.4 V and
* gives about 3x the mean Kvco at its centre, so the varactor is split in two whose gate biases sit
* about 0.6 V apart: A (vbv = 1.46 V at tt) turns over near vtf = 0.7 V, B (vbs = 0.88 V) near
* 0.3 V, and the tank swing on the gates smooths both: Kvco at vdd/2 is about 1.3x the mean over
* the pins' 0..vdd (tuning plot, tt).
* Segment A: 65 x 5 um fingers, L = 0.5, Cmax 1.37 pF a side.
XVA1 vtf ga1 vtf vss sky130_fd_pr__nfet_01v8 W=325 L=0.5 nf=65 ad=94.25 as=94.25 pd=362.7 ps=362.7
XVA2 vtf ga2 vtf vss sky130_fd_pr__nfet_01v8 W=325 L=0.5 nf=65 ad=94.25 as=94.25 pd=362.7 ps=362.7
* Segment B: 86 x 5 um fingers, L = 0.5, Cmax 1.81 pF a side.
XVB1 vtf gb1 vtf vss sky130_fd_pr__nfet_01v8 W=430 L=0.5 nf=86 ad=124.7 as=124.7 pd=479.9 ps=479.9
XVB2 vtf gb2 vtf vss sky130_fd_pr__nfet_01v8 W=430 L=0.5 nf=86 ad=124.7 as=124.7 pd=479.9 ps=479.9

* coupling MIMs, 1.5 pF units (27.4 x 27.4 um), about 2.2-2.5 x each segment's Cmax: the gates
* swing about 0.7 of the tank, and their bias keeps them off the tank's vdd common mode, so no gate
* sees more than 1.98 V (design review R1). Top plate on the tank.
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

* gate bias resistors: 2 kOhm each (res_high_po, w = 1.41 um). With 4-6 pF on a gate node this is
* tau 8-12 ns (settled well inside the start-up budget); each shunts its tank side with about
* 3-4 kOhm, 4-5 % of Rp.
XRA1 ga1 vbv vss sky130_fd_pr__res_high_po w=1.41 l=7.5
XRA2 ga2 vbv vss sky130_fd_pr__res_high_po w=1.41 l=7.5
XRB1 gb1 vbs vss sky130_fd_pr__res_high_po w=1.41 l=7.5
XRB2 gb2 vbs vss sky130_fd_pr__res_high_po w=1.41 l=7.5

* fixed tank capacitance: differential MIMs across the tank, two antiparallel so both sides see the
* same bottom-plate load; 15.3 um long puts the extracted pair near 2445 MHz at tt (the layout's
* wiring adds about 0.24 pF across each tank)
XCF1 tp tn sky130_fd_pr__cap_mim_m3_1 W=17.7 L=15.3
XCF2 tn tp sky130_fd_pr__cap_mim_m3_1 W=17.7 L=15.3

* tuning divider: the varactor channels sit at vtf = 0.67 * vtune, where vtune is the pin's source
* voltage: 15.1 k to vss below 2.4 k of res_high_po, with the pins' specified 5 kOhm source on top
* (0.86 of the pin's own voltage; a stiffer source raises Kvco by up to 28 %). It maps the
* segments' turnovers (about 0.3 V and 0.7 V of vtf) to about 0.45 V and 1.05 V of the pin, so the
* band sits inside the pin's range at every corner (tuning above vdd/2 was 95 MHz without it: see
* the failures note), and scales Kvco by 0.67. It draws vtune / 22.5 kOhm from the pin's source
* (80 uA at 1.8 V), also in power-down. Its Thevenin resistance (5 kOhm with the source) and the
* 4-7 pF on vtf (varactor channels, 2 pF of MIM) give tau = 20-35 ns, so a DC current of about 1
* uA into vtf that only flows once the pair oscillates (taken to be the varactors' gate current;
* not isolated) and the charge their channels take when the gate biases rise at enable settle
* within the start-up time. Dividers of 140 kOhm and 35 kOhm let the phase creep for 0.3-2 us
* after enable (failures note).
XRT1 vtune vtf vss sky130_fd_pr__res_high_po w=1.41 l=9.5
XRT2 vtf rtb vss sky130_fd_pr__res_high_po w=1.41 l=64.3
* divider switch: open in power-down, so no pin draws current (design review R10); vtf then sits
* at the pin's voltage. Gate at vdd/2 when on: W/L = 40 gives about 0.4 kOhm at ss_cold, 3 % of
* the divider (in the band and Kvco figures); L = 0.5 leaks pA at ff_hot
XSWT rtb en vss vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=4 ad=5.8 as=5.8 pd=22.32 ps=22.32
* filter MIM, two 22.35 um units (Magic draws units of at most 30 um)
XCTa vtf vss sky130_fd_pr__cap_mim_m3_1 W=22.35 L=22.35
XCTb vtf vss sky130_fd_pr__cap_mim_m3_1 W=22.35 L=22.35
.ends gt_osc
