* gt_coupler: coupling network between the cores
* ap an: core 1 tank; bp bn: core 2 tank; rangei rangeb: switch gate drives (gt_bias)
* vbs: TG channel bias; vdd: pfet n-well
* per path: wide Rw = 900 Ohm, always in; fine Rf/2 - Cs - TG - Cs - Rf/2 in parallel
* fine branch mirror-symmetric about the TG: no detuning at Vd = 0 (design review R2)
* AC-coupled TG: channel at vbs = vdd/2, not the tanks' vdd; each terminal 0.99 +- 0.65 V at
*   ff_hot, so no gate sees over 1.98 V to its channel (design review R1; second review case 2)
* branch |Rf + R_TG - j*2/(w*Cs)|: fine/wide phase sensitivity <= 0.5 at ss_cold (TG weakest)
* rangei = 1: fine (nfets on); rangeb = 1: wide (pfets off); both at vss in power-down
*   and until the switch channels are biased (design review R11)
* junctions as in gt_osc: as = ad = 0.29*W, ps = pd = W + 0.58*nf
.subckt gt_coupler ap an bp bn rangei rangeb vbs vdd vss

* wide path: 900 Ohm each; w = 2.85 keeps head resistance and the +-11 % spread low
XRWP ap bp vss sky130_fd_pr__res_high_po w=2.85 l=6.64
XRWN an bn vss sky130_fd_pr__res_high_po w=2.85 l=6.64

* fine path, p side: ap - Rf/2 - Cs - xp - TG - yp - Cs - Rf/2 - bp
* Rf/2 = 54 Ohm: two units in parallel (w = 5.73, l = 0.7 the least; mostly head resistance)
* switch terminal cap makes Rf/2 most of the loss at ss_cold: one unit (107 Ohm) gave a fine
*   ratio of 0.50 there, two 0.41 (fine bench, extracted core)
XRFP1a ap rp1 vss sky130_fd_pr__res_high_po w=5.73 l=0.7
XRFP1b ap rp1 vss sky130_fd_pr__res_high_po w=5.73 l=0.7
XRFP2a bp rp2 vss sky130_fd_pr__res_high_po w=5.73 l=0.7
XRFP2b bp rp2 vss sky130_fd_pr__res_high_po w=5.73 l=0.7
* Cs = 2 pF, two 22.35 um units (Magic: at most 30 um): 33 Ohm at 2.44 GHz, angle ~8 deg
* top plates to the resistors, bottom plates to the TG
XCSP1a rp1 xp sky130_fd_pr__cap_mim_m3_1 W=22.35 L=22.35
XCSP1b rp1 xp sky130_fd_pr__cap_mim_m3_1 W=22.35 L=22.35
XCSP2a rp2 yp sky130_fd_pr__cap_mim_m3_1 W=22.35 L=22.35
XCSP2b rp2 yp sky130_fd_pr__cap_mim_m3_1 W=22.35 L=22.35
* TG, 2 um fingers: at ss_cold the 0.81 V channel leaves the nfet 0.2 V overdrive, the pfet ~0
* 16/32 um gave Rfine/Rwide = 0.58 there (design failures)
XTNP xp rangei yp vss sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=20 ad=11.6 as=11.6 pd=51.6 ps=51.6
XTPP xp rangeb yp vdd sky130_fd_pr__pfet_01v8 W=80 L=0.15 nf=40 ad=23.2 as=23.2 pd=103.2 ps=103.2
* channel bias: 10 kOhm to vbs, no DC current; tau ~24 ns with Cs, inside the tails' hold-off
* loads a tank ~1.5 % with the TG off
XRBPX xp vbs vss sky130_fd_pr__res_high_po w=0.35 l=10
XRBPY yp vbs vss sky130_fd_pr__res_high_po w=0.35 l=10

* fine path, n side: the same
XRFN1a an rn1 vss sky130_fd_pr__res_high_po w=5.73 l=0.7
XRFN1b an rn1 vss sky130_fd_pr__res_high_po w=5.73 l=0.7
XRFN2a bn rn2 vss sky130_fd_pr__res_high_po w=5.73 l=0.7
XRFN2b bn rn2 vss sky130_fd_pr__res_high_po w=5.73 l=0.7
XCSN1a rn1 xn sky130_fd_pr__cap_mim_m3_1 W=22.35 L=22.35
XCSN1b rn1 xn sky130_fd_pr__cap_mim_m3_1 W=22.35 L=22.35
XCSN2a rn2 yn sky130_fd_pr__cap_mim_m3_1 W=22.35 L=22.35
XCSN2b rn2 yn sky130_fd_pr__cap_mim_m3_1 W=22.35 L=22.35
XTNN xn rangei yn vss sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=20 ad=11.6 as=11.6 pd=51.6 ps=51.6
XTPN xn rangeb yn vdd sky130_fd_pr__pfet_01v8 W=80 L=0.15 nf=40 ad=23.2 as=23.2 pd=103.2 ps=103.2
XRBNX xn vbs vss sky130_fd_pr__res_high_po w=0.35 l=10
XRBNY yn vbs vss sky130_fd_pr__res_high_po w=0.35 l=10

* drive-net decaps against the gates' RF current through gt_bias's drivers
* 1 pF: 66 Ohm at 2.4 GHz (0.5 pF: +-10 mV ripple against 7 mV offset)
* gates on the drive nets directly: a series gate resistor, even 0.6 kOhm, raised the fine
*   ratio from 0.45 to 0.54-0.60 at ss_cold (design failures)
XCDI rangei vss sky130_fd_pr__cap_mim_m3_1 W=22.35 L=22.35
XCDB rangeb vss sky130_fd_pr__cap_mim_m3_1 W=22.35 L=22.35
.ends gt_coupler
