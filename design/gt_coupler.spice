* gt_coupler: the resistive coupling network between the two cores of grip-tandem.
* Per path (ap-bp and an-bn alike):
*   wide:  Rw = 900 Ohm (res_high_po), always in.
*   fine:  Rf/2 - Cs - TG - Cs - Rf/2 in parallel, mirror-symmetric about the TG (design review R2:
*          both tanks see the same branch capacitance, so no systematic detuning at Vd = 0).
* The fine branch is AC-coupled through MIMs so that the transmission gate's channel sits at
* vbs = vdd/2 instead of the tanks' vdd common mode: at ff_hot each TG terminal swings about
* 0.99 +- 0.65 V, so no gate sees more than 1.98 V to its channel in either state (design review R1;
* second review case 2). The branch, |Rf + R_TG - j*2/(w*Cs)|, is sized so that the fine range's
* phase sensitivity is at most 0.5 of the wide range's at ss_cold, where the TG is weakest.
* range = 1: fine (TG on); range = 0: wide (TG off). The range pin drives the nfet gates directly
* (about 0.1 pF) and the one range inverter, which drives the pfet gates.
* Ports: ap an = core 1 tank; bp bn = core 2 tank; range; vbs = TG channel bias; vdd vss.
* Junction areas as in gt_osc: as = ad = 0.29*W, ps = pd = W + 0.58*nf.
.subckt gt_coupler ap an bp bn range vbs vdd vss

* --- wide path: 900 Ohm each (w = 2.85 um keeps the head resistance and the +-11 % spread low)
XRWP ap bp vss sky130_fd_pr__res_high_po w=2.85 l=6.64
XRWN an bn vss sky130_fd_pr__res_high_po w=2.85 l=6.64

* --- fine path, p side: ap - Rf/2 - Cs - [xp] - TG - [yp] - Cs - Rf/2 - bp
* Rf/2 = 140 Ohm (w = 5.73 um; short, so about 40 % of it is head resistance)
XRFP1 ap  rp1 vss sky130_fd_pr__res_high_po w=5.73 l=1.18
XRFP2 bp  rp2 vss sky130_fd_pr__res_high_po w=5.73 l=1.18
* Cs = 2 pF (31.6 x 31.6 um): 33 Ohm at 2.44 GHz, so the branch stays mostly resistive (coupling
* angle about 8 deg). Top plates to the resistors, bottom plates to the TG, both sides alike.
XCSP1 rp1 xp sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6
XCSP2 rp2 yp sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6
* TG: nfet 40 um and pfet 80 um (L = 0.15), 20 and 40 fingers of 2 um: at ss_cold the channel at
* vdd/2 = 0.81 V leaves the nfet 0.2 V of overdrive and the pfet almost none, so a first cut of
* 16/32 um gave Rfine/Rwide = 0.58 there (see the failures note).
XTNP xp range yp vss sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=20 ad=11.6 as=11.6 pd=51.6 ps=51.6
XTPP xp rangeb yp vdd sky130_fd_pr__pfet_01v8 W=80 L=0.15 nf=40 ad=23.2 as=23.2 pd=103.2 ps=103.2
* channel bias: 20 kOhm from each TG terminal to vbs (no DC current: the branch is AC-coupled);
* 20 kOhm behind Cs loads a tank by under 1 % when the TG is off.
XRBPX xp vbs vss sky130_fd_pr__res_high_po w=0.35 l=20
XRBPY yp vbs vss sky130_fd_pr__res_high_po w=0.35 l=20

* --- fine path, n side: the same
XRFN1 an  rn1 vss sky130_fd_pr__res_high_po w=5.73 l=1.18
XRFN2 bn  rn2 vss sky130_fd_pr__res_high_po w=5.73 l=1.18
XCSN1 rn1 xn sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6
XCSN2 rn2 yn sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6
XTNN xn range yn vss sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=20 ad=11.6 as=11.6 pd=51.6 ps=51.6
XTPN xn rangeb yn vdd sky130_fd_pr__pfet_01v8 W=80 L=0.15 nf=40 ad=23.2 as=23.2 pd=103.2 ps=103.2
XRBNX xn vbs vss sky130_fd_pr__res_high_po w=0.35 l=20
XRBNY yn vbs vss sky130_fd_pr__res_high_po w=0.35 l=20

* --- the range inverter: drives the two pfet gates (about 150 fF) in a few ns (range is a static
* pin); L = 0.5 keeps its off-state leakage at ff_hot to a few nA (an L = 0.15 pfet leaks about
* 50 nA/um there).
XIP rangeb range vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XIN rangeb range vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
.ends gt_coupler
