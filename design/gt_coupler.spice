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
* rangei = 1: fine (nfets on), rangeb = 1: wide (pfets off); gt_bias drives both, and holds both at
* vss in power-down and until the switch channels are biased (design review R11).
* Ports: ap an = core 1 tank; bp bn = core 2 tank; rangei rangeb = switch gate drives;
*        vbs = TG channel bias; vdd = pfet n-well; vss.
* Junction areas as in gt_osc: as = ad = 0.29*W, ps = pd = W + 0.58*nf.
.subckt gt_coupler ap an bp bn rangei rangeb vbs vdd vss

* --- wide path: 900 Ohm each (w = 2.85 um keeps the head resistance and the +-11 % spread low)
XRWP ap bp vss sky130_fd_pr__res_high_po w=2.85 l=6.64
XRWN an bn vss sky130_fd_pr__res_high_po w=2.85 l=6.64

* --- fine path, p side: ap - Rf/2 - Cs - [xp] - TG - [yp] - Cs - Rf/2 - bp
* Rf/2 = 54 Ohm: two units (w = 5.73 um, l = 0.7, the rule's least; mostly head resistance) in
* parallel. With the switch's own terminal capacitance, Rf/2 is most of the branch's loss at
* ss_cold: one unit (107 Ohm) gave a fine ratio of 0.50 there on the extracted core, two 0.41
XRFP1a ap rp1 vss sky130_fd_pr__res_high_po w=5.73 l=0.7
XRFP1b ap rp1 vss sky130_fd_pr__res_high_po w=5.73 l=0.7
XRFP2a bp rp2 vss sky130_fd_pr__res_high_po w=5.73 l=0.7
XRFP2b bp rp2 vss sky130_fd_pr__res_high_po w=5.73 l=0.7
* Cs = 2 pF (two 22.35 um units: Magic draws at most 30 um): 33 Ohm at 2.44 GHz, so the branch
* stays mostly resistive (coupling angle about 8 deg). Top plates to the resistors, bottom plates
* to the TG, both sides alike.
XCSP1a rp1 xp sky130_fd_pr__cap_mim_m3_1 W=22.35 L=22.35
XCSP1b rp1 xp sky130_fd_pr__cap_mim_m3_1 W=22.35 L=22.35
XCSP2a rp2 yp sky130_fd_pr__cap_mim_m3_1 W=22.35 L=22.35
XCSP2b rp2 yp sky130_fd_pr__cap_mim_m3_1 W=22.35 L=22.35
* TG: nfet 40 um and pfet 80 um (L = 0.15), 20 and 40 fingers of 2 um: at ss_cold the channel at
* vdd/2 = 0.81 V leaves the nfet 0.2 V of overdrive and the pfet almost none, so a first cut of
* 16/32 um gave Rfine/Rwide = 0.58 there (see the failures note).
XTNP xp rangei yp vss sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=20 ad=11.6 as=11.6 pd=51.6 ps=51.6
XTPP xp rangeb yp vdd sky130_fd_pr__pfet_01v8 W=80 L=0.15 nf=40 ad=23.2 as=23.2 pd=103.2 ps=103.2
* channel bias: 10 kOhm from each TG terminal to vbs (no DC current: the branch is AC-coupled);
* tau with Cs about 24 ns, inside the tails' hold-off; loads a tank by about 1.5 % when the TG is off
XRBPX xp vbs vss sky130_fd_pr__res_high_po w=0.35 l=10
XRBPY yp vbs vss sky130_fd_pr__res_high_po w=0.35 l=10

* --- fine path, n side: the same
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

* --- decoupling of the gate drive nets: the gates' RF current would ripple them through gt_bias's
* drivers; 1 pF is 66 Ohm at 2.4 GHz (+-10 mV of ripple with 0.5 pF, against 7 mV of offset).
* The gates take the drive nets directly: a series gate resistor, even 0.6 kOhm, let each gate
* follow its channel and raised the fine ratio
* from 0.45 to 0.54-0.60 at ss_cold (failures note)
XCDI rangei vss sky130_fd_pr__cap_mim_m3_1 W=22.35 L=22.35
XCDB rangeb vss sky130_fd_pr__cap_mim_m3_1 W=22.35 L=22.35
.ends gt_coupler
