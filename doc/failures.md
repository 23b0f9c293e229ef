# grip-tandem: design failures and their fixes

Each entry: what failed, the cause, the fix. Figures name the bench and corner that showed them.

## gt_osc, gt_core

1. **First core did not oscillate** (single-core design bench, tt). The tank amplitude stayed at
   1e-7 V. Cause: the cross-coupled pair (W = 24 um at 1.5 mA each) had gm = 9 mS only: its
   sources sit at 0.77 V, and the body effect lifts Vth to 0.82 V. Fix: W = 60 um.
2. **The plan's amplitude budget was twice too high.** The plan had A = (4/pi) I Rp,diff = 1.15 V at
   3 mA; the single core gave 0.61 V. Cause: the pair steers a current of +-I/2 through the
   differential tank, so A = (2/pi) I Rp,diff. Fix: tail 5.4 mA (0.94 V at tt, pair bench).
3. **Fixed capacitance doubled by a sizing slip.** The first core ran at 2.0 GHz. Cause: each of
   the two antiparallel MIMs was sized for the whole differential value. Fix: each sized from
   2 fF/um^2 for half of it.
4. **One varactor segment made Kvco too steep.** 450-520 MHz/V at vdd/2 (single-core sweep, tt).
   Cause: an inversion-mode varactor turns over within about 0.4 V. Fix: two segments with gate
   biases 0.65 V apart (vbv, vbs).
5. **Too little tuning above vdd/2.** The band bench gave 2156-2524 MHz at tt with the pair at
   2429 MHz, and -78 MHz of margin at ss_cold (f_high 2405 MHz). Cause: the varactor turns over at
   Vg - vtune = Vth(vsb = vtune); with the body on the substrate that needs a gate bias of about
   1.7 V to centre segment A at vdd/2, which the 1.98 V device limit forbids at vtune = 0. Fix: the
   varactor channels sit at a fraction of vtune (a resistive divider), which maps the turnovers
   to about 0.5 V and 1.2 V of the pin; with a 140 kOhm divider the band bench gave margins of
   19, 138 and 78 MHz at ss_cold, tt and ff_hot. See 7 for the divider's impedance.
6. **A varactor in an isolated p-well was tried and dropped.** With the body tied to its channel
   (no body effect) the tuning curve folded back above vtune = 1.2 V (f fell from 2429 to
   2333 MHz and the amplitude to 0.55 V). Cause: with the body at vtune the gate goes below the
   body and the surface accumulates. Fix: the body stays on the substrate.

7. **A slow tuning node let the phase drift long after start-up** (startup bench, tt: runs that
    settled to 60 deg when enabled from the start ended at 51.6 deg 400 ns after the enable
    edge). Cause: the 140 kOhm divider with 20 pF (tau 0.6 us) on the varactor channels; once the
    pair oscillates, a DC current of about 1 uA into vtf (taken to be the varactors' gate
    current; not isolated) moves it by some 30 mV, and at
    enable the channels' charge moves it too; the start-up bench, which took its final values
    from the run's own last 20 ns, could not see a drift that slow. Fixes: a 35 kOhm divider
    (start-up still crept to 212 ns at tt), then a 17.5 kOhm one (k = 0.67 with the pin's
    5 kOhm source) with 2 pF, tau 20-35 ns, at the cost of up to 80 uA from each tuning pin's
    driver (141 ns at tt); and the start-up bench now takes its final values from the
    enabled-from-start run that found Vd(60 deg).

## gt_coupler

8. **The fine range was too weak at ss_cold.** sens_ratio = 0.58 at ss_cold (fine bench; 0.42 at
   tt). Cause: the switch channel sits at vdd/2 = 0.81 V there, which leaves the nfet 0.2 V of
   overdrive and the pfet almost none; the 16/32 um switch was near 400 Ohm. Fix: 40/80 um switch
   and Rf/2 = 140 Ohm: 0.31 / 0.46 / 0.27 at tt / ss_cold / ff_hot.

## gt_buf

9. **The follower cut off near each falling zero crossing** (buffer design bench, every corner:
   large-signal gain 0.77-0.79). Cause: about 190 fF on each output at 1.0 mA slews at 5.6 V/ns,
   below the 7.3 V/ns of a 0.48 V peak at 2.44 GHz. Fix: 1.5 mA a side (sink W = 150 um).
10. **The buffer bench first drove both inputs in phase,** so the sinks' gate overlap coupled
   signal onto vbb and took 0.05 off the gain. Fix: the bench drives the inputs differentially,
   as the tank does.

## gt_bias

11. **A model bin stopped the run** ("Dsub negative") for an nfet W = 4 um, nf = 2, L = 1 um.
    Fix: lengths kept away from the bin edges (0.6 and 0.9 um used).
12. **Mirror ratios came out 3.7 instead of 5** and the tails 9 % high. Cause: the model picks its
    bin by total width, so small devices fell in another bin. Fix: every ratioed device at least
    8 um in all, the same finger width, even nf.
13. **Power-down current was 5.6 uA at ff_hot.** Cause: a pfet at L = 0.15 um leaks about
    47 nA/um at ff and 85 C. Fix: every pfet of the bias at L >= 0.25 um (and the coupler's range
    inverter at L = 0.5 um).
14. **pfet mirrors had no headroom at 1.62 V.** Cause: the kit's pfet |Vth| is about 1.0 V; at
    10 uA/um and L = 1 um the gate needed 1.55 V. Fix: at most 2.5 uA/um, L = 0.5 um.
15. **The reference switch starved ibias to 8.4 uA at ss_cold.** Cause: W = 2 um with body
    effect pushed the pin to the mirror's compliance. Fix: W = 20 um.
16. **The vbs buffer oscillated** (134 ns to settle). Cause: no compensation. Fix: 0.3 pF Miller
    capacitor.
17. **vbv overshot to 1.62-1.67 V at enable.** Cause: the pull-up gate slewing. Fix: 70 fF Miller
    capacitor, 0.1 pF soft start, and a kick capacitor from the enable to win back the time.
18. **A kick on the vbs pull-up gate drove vbs to -0.39 V** through the Miller capacitor. Fix:
    that kick removed.

19. **The vbs regulator had 38 deg of phase margin at ff_hot** (bias loop bench). Cause: its
    pull-up ran at 11 uA and was sized without the varactor segment B load. Fix: sink x3 and
    pull-up W x3: 53.5 deg or more at every corner.
20. **A kick capacitor on vbv overstressed its output device** (2.09 V across XVO at enable,
    2.02 V at power-down, ff_hot). Cause: it coupled into vbv through the Miller capacitor. Fix:
    removed.
21. **Power-down pull-ups kicked nodes above vdd** (about 30 mV). Cause: L = 2 um pull-up gates
    coupled the enable edge. Fix: L = 0.25 um.
22. **enb overshot to 2.02 V.** Cause: the 100 ps enable edge through the first inverter's
    gate-drain capacitance. Fix: a 20 kOhm and 55 fF filter on en.
23. **Start-up of the biases too slow at ss_cold with the real loads** (vbv 46.9 ns, vbs
    103 ns). Cause: the vbv reference's soft start and a vbs pull-up too small for segment B. Fix:
    soft-start capacitor halved, pull-up x3.
24. **p1 reached 2.03 V for about 1 ns at the enable edge at ff_hot** (bias design bench), 50 mV
    over the device limit. Cause: with p1 pulled up to vdd itself, n1's jump at enable kicked it
    through MN2's gate-drain capacitance. Fix (second build): an nfet pull-up holds p1 one Vth
    below vdd in power-down and through the tail hold-off, and MN2 reaches p1 through a hold-off
    switch: 1.74 V at most (stress bench, ff_hot). See 29.

## Benches

25. **`alter ... = $&vdd` failed** ("no assignment found"). Cause: `.param vdd` is not a vector,
    and vectors do not outlive their plot. Fix: each deck reads v(vdd) of its first run into a
    control variable before `destroy all`.

## The second build: repairs and the drawn core (design review R10-R14)

26. **Every tuning pin drew current in power-down** (R10: 39.9 uA a pin at tt, about 93 uA at
    ff_hot with the pins at 1.98 V), and neither current row counted it. Cause: the tuning divider
    (17.5 kOhm to vss) stayed connected with en = 0. Fix: a switch at the foot of each divider,
    open in power-down, so vtf rests at the pin's voltage and no pin has a DC path; both current
    benches now sum the DC current of every pin's source: 9.9 nA in all at ff_hot with the pins at
    vdd (1.8 nA of it from the tuning pins), 17.29 mA at tt (schematic, powerdown and supply benches).
27. **The coupling switches' gates saw 2.5 V after every enable** (R11). Cause: the switch
    terminals rest at 0 V in power-down and follow vbs through 20 kOhm and about 2.35 pF (tau
    about 47 ns), while the tank swing is full 20 ns after enable. Fixes, all in the first cut of
    this build: the tails are held off until vbs has biased the terminals (a res_high_po x MIM
    delay in gt_bias, which tracks the terminals' own RC; about 45-60 ns); the terminals' bias
    resistors 20 -> 10 kOhm; each switch gate behind its own 20 kOhm, so it follows its channel's
    swing and the gate-channel voltage stays at its DC value; the range decode moved into gt_bias,
    holding both gate drives at vss in power-down and through the hold-off. Switch gates: 1.57 V at
    most (enable runs, ff_hot, schematic). Start-up at tt: 141 -> 146.5 ns (startup bench,
    schematic), since the tuning node's recovery, which runs during the hold-off, sets the time.
28. **The range drive rode 36 mV above vdd** (2.016 V at ff_hot) once the gates had resistors:
    the gates' RF current through 20 kOhm into a driver of a few kOhm. Fix: 0.5 pF MIM on each
    drive net in the core, and a 50 kOhm bleeder from each to vbs that holds the high level 20 mV
    below vdd and the low level above 0 V, so the remaining 0.6 mV of ripple stays inside the
    rails.
29. **Rail-level nodes of gt_bias are kicked past the rails at the enable edge** (own row
    bias_device_voltage, stress bench from the enable edge, ff_hot, where the limit equals the
    supply). The kicks are capacitive (a switch's gate-drain, an inverter's Miller feedthrough, a
    mirror gate falling onto a floating output). Attempt 1: p1's pull-up and the hold-off switch
    (see 24): worst 2.002 V, the vbv reference switch's drain kicked 22 mV below 0. Attempt 2:
    both reference switches stacked, the hold-off switch smaller, decaps on enc and ensw:
    1.991 V. Attempt 3: the enable filter 20 -> 60 kOhm and 50 fF on enb: 1.9909 V (vbb kicked
    11 mV below 0 at the hold-off release). Attempt 4: the enable resequenced so that every node
    resting on a rail is held through each event (cascoded enable and reference switches, a
    power-down gate net one Vth inside vdd, vbn and vbb held through the hold-off, start-up
    currents into vbv and vbs, the range decode as two NORs behind a strong buffer): 1.98002 V
    with the core's 20 kOhm gate resistors, 1.9801 V once the switch gates take the drive nets
    directly (clean-clone CI of 8149343). The cause of that last 0.1 mV was not the hold-off
    release (it takes rb only 27 uV below vss) but a steady ripple: once the pair runs, the drive
    nets carry 8-17 mV of 5 GHz ripple, which couples through the NOR inputs' channels into rb
    and rbb, held on the rails, so they ride +-90 uV past them. Attempt 5: a 10 uA source and
    sink on each node (1.9806 V: the sink's fast turn-on kicked the high node); attempt 6, the
    same with cascodes and filtered gates (1.98018 V: the idle cascode in triode kicked its node at
    disable); attempt 7, diode steering with the sink on a filtered mirror node (it died 60 ns
    before the tails at disable: 6 uV over). Fix: one 5 uA source (p1 mirror) and one 5 uA sink
    (vbn mirror, so it lasts as long as the tails), each steered by two diodes into whichever of
    rb, rbb sits on its rail, with 12-ns gate filters so the source comes up first and both
    outlast the ripple; a 0.5 pF decap on the range pin. rb and rbb now stay within 1 uV of the
    rails (stress bench, ff_hot, extracted core). What is left are overshoots of 10-40 uV in the
    first 3 ns after enable, present before and masked by larger ones: the worst, vbv 40 uV below
    vss, gives 1.98004 V, which the bench prints at five digits as 1.98 (the row met). Those
    40 uV are below what the simulator resolves (reltol 1e-3 of 1.98 V is 2 mV).
30. **The divider switch's gate sat a full supply above its drain** (device_voltage 1.9802 V at
    ff_hot with both pins at 0 V: the varactors' small DC current pulls the divider foot 0.2 mV
    below 0). Fix: the switch's gate on vbs (vdd/2, 0 V in power-down) instead of a logic enable:
    about 1 V across it, and gt_core needs no enable port.
31. **The extracted core ran at 2334 MHz against the schematic's 2465 MHz at tt** (pair, Vd = 0).
    Cause: about 0.24 pF of wiring capacitance across each tank (mostly the MIMs' and straps'
    fringe). Fix: the fixed MIMs 17.7 x 17.7 -> 17.7 x 14.4 um in schematic and layout: 2473 MHz
    extracted at tt; band margins 136 / 79 / 62 MHz at tt / ss_cold / ff_hot (band bench,
    extracted). Later 17.7 x 15.3 um, which centres the extracted pair at 2444 MHz at tt (pair
    bench), once the steering was judged at the band's edges.
32. **An extracted run took 630 s for 150 ns** (tt, one thread), against 30 s for the schematic.
    Cause: Magic writes one MOSFET a finger, 1,072 in gt_core. Fix: layout/merge.py merges each
    device's fingers (same nets, model, L and finger width) into one instance with w summed and
    nf the count: 21 devices, 41 s, the locked frequency within 1.3 MHz of the unmerged netlist.
    The sign-off simulates this netlist (extracted = in the configurations), after matching it
    against the schematic.
33. **The top cell's port labels were on no metal of that cell**, so Magic's hierarchical
    extraction left every port unconnected (the tank nets came out as XC/an and the like). Fix:
    each port label gets its own metal in the top cell.
34. **Magic 8.3 dropped the poly resistors' marker after a full DRC check**: a GDS or an
    extraction made after it had no res_high_po (LVS: "res_high_po: 0 in the layout"). Fix: the
    script extracts before the full check and returns to the fast style before writing GDS.
35. **gt_osc's vdd port connected to nothing**, so its layout had no vdd label and the sign-off
    could not match the cell's ports. Fix: vdd taken out of gt_osc (no device of the core uses it).
36. **The fine ratio rose to 0.60 at ss_cold** (schematic, fine bench) once each switch gate sat
    behind 20 kOhm: the gate follows its channel, so the switch keeps only its DC overdrive, and
    at ss_cold (0.81 V channel) the pfet adds nothing. 2 kOhm and 0.6 kOhm behaved the same (0.60,
    0.54). Fix: gates on the drive nets directly (0.46), Rf/2 1.18 -> 0.7 um (0.43 on the
    schematic at the time; 0.462 with the 1 pF decaps since added on the drive nets), and the
    extracted core still gave 0.502 at ss_cold (clean-clone CI of 8149343). Cause of the
    extracted excess (fine bench, ss_cold): the cores' wiring (+0.014: 130 MHz lower, 6 % less
    swing) and 25.8 fF between the switch's two terminals, the lateral capacitance of its 60
    interleaved source/drain strips (+0.021: it couples the tanks in the wide range). Each switch
    terminal carries about 0.2 pF (MIM bottom plates, the switch's own capacitance), which
    magnifies Rf/2 in the branch, so Rf/2, not the switch, sets most of its loss at ss_cold.
    Tried: a switch twice as wide (its capacitance grows with it: 0.455 -> 0.456 in a
    coupler-alone model), metal on each strip at one end only (25.8 -> 13.2 fF: 0.411 -> 0.410,
    and fine_phase0 worse). Fix: Rf/2 as two units in parallel, 107 -> 54 Ohm: 0.411 at ss_cold,
    0.253 at tt, 0.205 at ff_hot (fine bench, extracted).
37. **The wide bench did not finish on the extracted core** within 40 minutes at any corner
    (clean-clone CI of 8149343): a merged extracted 400-ns run takes about 110 s, and the bench
    makes up to 12 of them a corner, two at a time, while the other benches share the 8 cores.
    (In the landing's CI it did finish, and the CI took 39 min against R14's 30.) Cause: the
    bisection to a 2 % bracket needs about 6 runs a side and band edge. Fix: two probes (200 ns,
    10-ps largest step: they only place the judged runs) predict the edge from the line of
    sin(phase) against Vd; one judged 300-ns run there gives the reach as its phase, a lower
    bound: 12 runs a corner. A refined run nearer the edge (4 more) was tried and dropped: a
    whole run with it (commit 21029c0) still took 34 min for the spec check, since eight ngspice
    at once do only 1.3 times the work of four here, and a clean-clone CI of 925113a without it
    took 27 min for the spec check and 32 min for `make test`. So the runs were shortened where
    the phase has settled (evidence in each bench's header): the band-edge common modes from a
    parabola through three 100-ns runs (5 runs, 2 rounds); fine and offset runs 100 ns; judged
    wide runs and start-up runs 300 ns; the stress bench's steered runs are its searches' last
    runs, at +60 deg only (the -60 runs mirrored them within 3.5 mV); one fine start-up run a
    corner; the offset bench at a 10-ps step (0.011 deg from 5 ps). A 10-ps step was not taken
    for the start-up bench: at 60 deg it moves the phase 0.5 deg, and so a reference run's
    final phase moved the settling time 6.6 ns (tt). Clean-clone CI of 1d83484:
    24 min for the spec check, 27.8 min for `make test`. One extracted 400-ns run alone at tt:
    78 s (5-ps step), 39 s at 10 ps.
38. **The switch fault's patch no longer applied** (landing CI: the faults check errored with
    "patching file layout/gt_coupler.tcl"). Cause: comment lines of gt_coupler were folded after
    the patch was made, so its context no longer matched; and the fault had no build step, so
    its layout half would not have reached the extracted core. Fix: the patch made again from
    the current files, with build = "make layout".
39. **The model's fine range was off by two at ss_cold** (model bench, first version): with the
    coupling admittance from an ac run at the tank common mode, the model put the fine range's
    sensitivity ratio at 0.80 at ss_cold against the fine bench's 0.41 (0.32 against 0.25 at
    tt). Cause: at ss_cold the switch's channel at vdd/2 leaves the pfet off and the nfet
    0.2 V of overdrive at rest; the tank's swing on the switch terminals (about 0.65 V) turns
    both on for much of each cycle, so the small-signal admittance at rest is not the one the
    pair sees. Fix: the coupling admittance from a large-signal run, the four tank nodes forced
    with the pair's own swing and core 2 leading by 30 deg, tails off; Yc = (I2 e^{-j phi} -
    I1) / (2 j A sin phi). Rc fine: 709 Ohm (ss_cold), 412 (tt), 314 (ff_hot); ratios 0.38,
    0.24, 0.21 against the fine bench's 0.41, 0.25, 0.20. The wide path is resistors: within
    1 % of the ac figure.
40. **A range switch overstressed gt_bias's range decode** (found by the stress bench's new
    range-switch run, R13): 2.27 V at ff_hot, 2.05 V at tt. Cause: a floating node in each NOR's
    pfet stack (nb1, ni1), held only by the W = 2 pfet on enbd, was kicked past vdd by the other
    pfet's gate-drain charge, and each rail-level node (rb, rbb) was kicked past its rail by its
    inverter's input edge (20 and 39 mV). The enable-edge runs never switch the range, so the
    stress row never saw it. Tried: one header pfet feeding both NORs' pull-ups from a decapped
    rail: the inner nodes go, 2.029 V is left (rbb's own overshoot), and that rail went 70 uV
    below vss at the enable edge. Fix: the decode's logic on soft rails vsl and vdl, about
    45 mV inside vss and vdd, from an nfet follower on n1 and a pfet follower on p1 (each under
    a cascode, into 8 kOhm and 2 pF; no current in power-down); pseudo-nmos NORs (no stack); a
    60 kOhm, 70 fF pin filter and 50 fF on each logic node; the drivers on the supply rails. The
    logic nodes stay at least 34 mV inside the rails; the drive nets switch 3-13 ns later, so
    the range-switch run's fine segment went from 100 to 140 ns (at ss_cold it drifted 1.04 deg
    over its last 50 ns). It leaves a fault at the disable edge (42).
41. **A low-pass on vbv and vbs for phase noise** (R12): three attempts on a copy of gt_bias failed,
    the fourth is installed. The model bench puts vbv at 83 nV/rtHz and vbs at 79 nV/rtHz at 1 MHz
    (tt), with df/dV of -174 and -134 MHz/V: -100 and -103 dBc/Hz against the tank's -126. Attempt
    1: a pfet across the filter resistor as the start-up bypass on vbs: at vdd/2 it has almost no
    overdrive (22 uA at 0.85 V, W = 80, tt), and the port sat near 0.1 V for 300 ns. Attempt 2: the
    regulators drive inner nodes, 150 kOhm into the ports with 9 pF of MIM on vbv (the core's 24 pF
    on vbs), an nfet bypass on vbs (W = 160) and a pfet on vbv, closed in power-down and for 160-250
    ns after enable by an RC timer: noise at 1 MHz 24-27 dB lower at every corner, start-up at Vd =
    0 unchanged (144.9 ns at ss_cold), but behind the filter the vbv loop lost the core's 2 kOhm
    series zero (3 deg of margin; a 1 k + 9 pF series RC on the inner node restored 56-60 deg), and
    the bypass gate bpn dips 1.6 mV below vss as the bypass opens (1.9816 V at ff_hot). Attempt 3:
    the same with the bypass gate behind 20 kOhm and the disable fix of note 42: the loops meet
    their rows (bias_loop bench: phase margin 56.5-59.9 deg on vbv, 65.5-66.5 on vbs; gain margin at
    least 13.5 dB), but the startup bench's steered runs (+60 deg, wide) no longer end locked at tt
    and ss_cold: phase drift over the last 50 ns 1.13 and 1.72 deg against the bench's 1 deg (0.91
    and 0.86 deg without the filter). As the bypass opens, its channel charge kicks vbs by -7 mV and
    vbv by +6.5 mV (tt); the phase is still creeping back in the lock window, and each port's
    residue decays only with the filter's 3.6 us. Opening earlier (timer 560 -> 310 kOhm) left
    ss_cold at 1.38 deg: there the ports are still 20-25 mV short of the regulators when the bypass
    opens (the nfet at vdd/2 has about 0.1 V of overdrive at 1.62 V, -20 C); half-width bypasses,
    for half the kick, ended that run at 39.7 deg instead of 60 (vbv's port 36 mV short). The stress
    bench at ff_hot also failed bias_device_voltage (1.9804 V: the vbv bypass gate 0.43 mV below
    vss) and disable_device_voltage (1.9852 V: the vbs bypass driver's cascode node 5.2 mV below vss
    at the disable edge); and the inner node vbsr, without the port's 24 pF, collapses before the
    bypass closes, so the range decode's pin filter went 9.6 mV below vss (runs: signoff sim of the
    startup and stress benches on the copy, and scratch reruns of their decks). Fix (fourth
    attempt): the bypass opens late, 0.47-0.92 us after enable (ff_hot to ss_cold; timer 560 kOhm
    into 1.35 pF), when the pair has long settled, so the start-up bench's 400-ns runs see the pair
    as it ran before; at the opening the phase moves by under 1 deg (scratch 1000-ns reruns of the
    start-up bench's +60 deg decks, and ss_rc_low). What it took: a low-Vth nfet for vbs's bypass
    and an nfet beside vbv's pfet (the pfet alone is off below |Vtp|, and the port lagged vbvr 1 V
    at ss_cold); port pull-downs of W/L 0.42/2 (1/0.5 leaked through 150 kOhm into vbs's offset);
    the bypass gates behind 20 kOhm, their drivers sized and bled so that no edge takes a device
    past 1.98 V at ff_hot (bpg's pull-down W = 32, bpn's pull-up W = 32, no cascode node; the vbs
    bypass's own gate still rises 0.18 V over vdd as vbs comes up, against the substrate only). The
    start-up bench's upper +60 deg run and the stress bench's wide wake run now go on to 1000 ns,
    past the opening, and its other runs to 400 ns (make crossings found a +60 deg run at ss_hot_lv
    still drifting 1.1 deg over 250-300 ns, past the bench's lock test; the filter's added load
    slows vbv's rise, and the earlier gt_bias drifted 1.05 deg in the same deck; 0.12 deg over
    350-400 ns; with 1.06 pF the bypass opened at 0.35 us at ff_hot, inside a 400-ns run); the
    bias_loop bench breaks the loops at the inner nodes. Phase noise at 1 MHz (model bench): -112.5
    dBc/Hz at ff_hot, -114.2 tt, -116.1 ss_cold (the tuning net's term fell too, to -113.6 to
    -117.3: probably vbv's noise coupled through the varactors); start-up 193.6 ns at ss_cold
    (signoff run of the copy).
42. **The range decode's switch gates go past the rails at the disable edge** (the stress
    bench's power-down runs, added with the new decode): when en falls while the pair runs, the
    decode pulls the switch gates to vss only when enbd rises, 78 ns (ff_hot) to over 180 ns
    (ss_cold) after the edge, and by then vbs and the soft rails have collapsed onto the
    supplies; the late edges then push nodes past a rail: rangeb 2.5 mV below vss at ff_hot in
    the fine range (1.9825 V), yb 4.5 mV above vdd at tt (1.8045 V), 8 mV at ss_cold. Tried on a
    copy: an nfet follower on enb to raise the NORs' enable early (at ss_cold it reaches only
    0.64 V: 1.62035 V); a pull-down on the hold-off's delay node from pdg, so enbd rises 8.5-37 ns
    after the edge (clears every disable case, but pdg's 50 mV dip at the enable edge takes the
    node 83 uV below vss); the same with pdg filtered (186 kOhm, 60 fF): every case clear but
    ss_cold's wide range, 1.62167 V, as the filtered gate reaches only 0.85 V there. Fix (fourth
    attempt): the same pull-down, W/L 2/0.25 -> 8/0.15 under the filtered gate: enbd rises 16,
    28 and 64 ns after the edge (ff_hot, tt, ss_cold) and the switch gates are at vss 26-85 ns
    after it (harness runs of the stress bench's decks, extracted core); disable_device_voltage
    1.98 V at ff_hot (stress bench). Start-up at ss_cold 193.4 -> 195.6 ns (startup bench): the filtered
    gate holds ndl back for a few ns after enable.
43. **The model's sweeps stopped short of the lock edges** (make sweep, first runs): the model
    bench's tunings spanned only vdd/2 -+ 90 mV, enough for the +-45 deg comparison but not for
    the wide range's edge (Vd about 170 mV) nor the fine range's (0.45-0.9 V), and a quadratic
    f(v) cannot follow the two varactor segments' S-shaped curve over the pins' range. Fix: four
    more tunings at vdd/2 -+ 0.2 and -+ 0.45 V, and a monotone piecewise cubic (PCHIP) through
    every tuning from seven points on; where an edge still lies beyond the data (the fine range
    at ff_hot) the sweep stops at the data's end and says so.
44. **bias_loop's vbs load counted the range decode's bleeders twice** (found at the review of
    the low-pass): the bench hung two ~50 kOhm bleeders on vbs beside gt_bias's own XRLI, XRLB;
    with the low-pass they sat on the port, behind 150 kOhm, where the pair has none.
    Fix: the bench's copies removed; the vbs loop's margins moved by 0.05 deg and 0.03 dB
    (signoff sim of bias_loop at the three corners).

## The third build: a lean gt_bias (design review R18, R28, R29), not yet installed

45. **The lean gt_bias's first cut misses three things at block level** (block runs of
    build-only benches at tt, ss_cold and ff_hot, the core's bias loads as lumped R and C, no
    tank swing; commit on branch wip-lean-gt-bias, not on main). The cut: 38 instances; vbv
    and vbs from res_high_po dividers (2 k + 2 k; vbv over two diodes) under a cascoded pfet
    switch; the range decode as two CMOS NORs on soft rails vdl and vsl (the divider's top and
    foot, 25-60 mV inside the supplies, present only when on); an RC hold-off (35 k, 1 pF)
    switched by vdl; vbn and vbb held on vsl, not vss. Levels: vbv 1.572 / 1.490 / 1.637 V (tt /
    ss_cold / ff_hot, against 1.452 / 1.405 / 1.490 V of the installed block: about 0.1 V high,
    the diodes too small), vbs 0.895 / 0.800 / 0.987 V, 1.02 / 0.91 / 1.13 mA. Misses:
    (1) vbs's network (about 34 pF) behind 1 kOhm reaches 10 mV of final only 181-199 ns after
    enable, about the start-up time (R29): vbs needs about 500 Ohm; (2) device voltage at ff_hot,
    printed at full precision: vbb and vbn 3.3 and 1.6 mV below vss 3 ns after enable (1.9833 V,
    before vsl lifts them), the hold-off node hd 0.65 mV below vss at a range switch (1.98065 V:
    it rests on vss through 35 kOhm; to rest on vsl instead), and the enable filter's node
    16 uV over vdd at a range switch (its pull-down's source to go on vsl); (3) the hold-off
    ends 40 ns after enable, earlier than vbs's network is biased. Not installed; the installed
    gt_bias (with the regulators and the low-pass) stays until these are mended.
    Second cut (branch wip-lean-gt-bias, block runs at ff_hot and ss_cold): vbs at 500 Ohm
    Thevenin (1 k + 1 k): the port within 10 mV of final 139-141 ns after enable, the switch
    channels 167-174 ns; the vbv diodes four times wider: 1.563 / 1.440 V (ff_hot / ss_cold);
    hold-off 70 k; the hold-off switch and the enable pull-down on vsl: the enable-edge kicks on
    vbn and vbb are gone (1.9799996 V). Still open: the enable filter's node goes 39 uV below vss
    at the disable edge (vsl's fall through the pull-down's gate, 1.9800387 V), and 1.56 / 1.24 mA
    of bias current (ff_hot / ss_cold) against the plan's 0.9 mA at ff_hot.
