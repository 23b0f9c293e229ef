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
24. **Still open: p1 reaches 2.03 V for about 1 ns at the enable edge at ff_hot** (bias design
    bench), 50 mV over the device limit; listed in signoff/pending.

## Benches

25. **`alter ... = $&vdd` failed** ("no assignment found"). Cause: `.param vdd` is not a vector,
    and vectors do not outlive their plot. Fix: each deck reads v(vdd) of its first run into a
    control variable before `destroy all`.
