# grip-tandem datasheet

grip-tandem is a 2.4 GHz local-oscillator pair whose two outputs you can phase-shift against
each other by plus or minus 60 degrees and more, for a two-element transmit array in a
body-worn patch radio. SKY130, 1.62-1.98 V, -20 to 85 C. Two cross-coupled NMOS LC oscillators
lock to each other through a resistive network; you steer their phase difference by detuning
them in opposite directions with the two tuning pins, and a switched, AC-coupled parallel branch
gives you a fine range with a quarter to two fifths of the sensitivity. It wakes from power-down
and settles in under 250 ns.

What is drawn: gt_core (both cores and the coupling network) is laid out in Magic, and every
figure of the pair below comes from its extracted netlist (capacitance, each device's fingers
merged); gt_bias and the buffers are schematics with junction areas and estimated wire loads,
and the tank inductors are lumped models (Q = 10), which is why signoff words each row "on the
schematic". Each figure says where it comes from: **extracted** (the pair with gt_core
extracted), **model** (the Python model, parameterised from block runs at the same corner), or
**schematic**.

## Pins

| pin | direction | level | notes |
|---|---|---|---|
| vdd, vss | supply | 1.62-1.98 V | |
| en | in | CMOS, 1 = on | power-down below 1 uA, every pin's source counted. After the enable edge the tails wait about 60-105 ns (hold-off) for the switch biases; the bias low-pass's bypass opens 0.47-0.92 us after it (see "Start-up and the bias low-pass") |
| range | in | CMOS, 1 = fine, 0 = wide | 0.5 pF to vss on chip, decoded in gt_bias. You may switch it while the pair runs (see "Switching range") |
| vtune1, vtune2 | in | 0 to vdd | Vd = vtune2 - vtune1 steers the phase; positive Vd makes core 2 lead. Raising a pin raises its core's frequency; the common mode sets the frequency. Each pin loads its driver with about 22 kOhm to vss when enabled (schematic; about 24 kOhm as drawn) and draws nothing in power-down (see "Driving the tuning pins"). With a tuning pin near vdd at the fast corner and 1.98 V, that core's tuning-divider switch exceeds 1.98 V just after the enable edge (failing the device-voltage row there; see "Limits and open items") |
| ibias | in | sinks 20 uA | from your reference's pfet mirror; opened in power-down |
| out1p, out1n, out2p, out2n | out | about vdd - 1.0 V DC | source followers, 1.5 mA a side, for a next-stage input of about 100 fF |

## Using it

1. Supply vdd and the 20 uA reference (sunk by ibias), range and the tuning pins, then raise
   en. Both amplitudes and the phase are within 1 dB and 5 deg of final within 250 ns.
2. Set the frequency with the tuning pins' common mode, vcm = (vtune1 + vtune2)/2: the band
   2400-2483.5 MHz lies inside the pins' range at every corner (the common modes that put the
   pair at the band's edges are in the per-corner table).
3. Steer the phase with Vd at that common mode. The phase follows sin(phase) = Delta f0 /
   Delta f_L, where Delta f0 is the two cores' free-running difference that Vd makes and
   Delta f_L the lock range of the range in use (the model's equation; see "The model").
4. For fine steps around zero, switch to the fine range (range = 1).

## Performance

From the clean-clone CI of commit 47ba8c7 (`.ci/run` with an empty HOME, 8 cores, signoff 1.6c,
2026-12-24: SIGNOFF OPEN, exit 0, 1632 s for `make test`). gt_core extracted, gt_bias and the buffers
schematic ("extracted" below; signoff words these "on the schematic"), except the four loop-margin
rows, whose bench holds gt_bias alone with lumped loads; the phase offset over 30
fixed-seed mismatch samples at tt. Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, res and
cap high), ff_hot (ff, 1.98 V, 85 C, res and cap low). Every binding row of the specification is
met at every corner, and so is the phase-noise stretch row; the +-80 deg stretch rows are missed,
and so are four rows of the project's own: gt_bias's three device-voltage rows at ff_hot, by 0.35
to 37 uV, and vbs_settle (see "Limits and open items"; all are listed in signoff/pending).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Pair locked in the 2.4 GHz ISM band, mid-scale tuning, zero differential | at least 2400, at most 2483.5 | 2445.51821 | MHz | tt | 2445.51821 | 2445.51821 | met (extracted) |
| Common-mode tuning over the pins' range covers 2400 to 2483.5 MHz, both cores locked | at least 0 | 30.98944604 | MHz | ss_cold | 30.98944604 | 130.5689483 | met (extracted) |
| Wide range: most positive locked phase difference | at least 60 | 67.47948879 | deg | ss_cold | 67.47948879 | 75.91483207 | met (extracted) |
| Wide range: most negative locked phase difference | at most -60 | -67.35271012 | deg | ss_cold | -75.79291579 | -67.35271012 | met (extracted) |
| Least peak differential amplitude on either tank, anywhere in the locked wide range | at least 0.6 | 0.7251487168 | V | ss_cold | 0.7251487168 | 0.8577315097 | met (extracted) |
| Fine-range phase sensitivity at zero detuning over that of the wide range | at most 0.5 | 0.4065851186 |  | ss_cold, at vcm = vdd/2, which lies below the band there; inside the band the ratio is higher | 0.2035686627 | 0.4065851186 | met (extracted) |
| Enable edge to both amplitudes within 1 dB and the phase within 5 deg of final | at most 250 | 232.3230741 | ns | ss_cold | 162.6465328 | 232.3230741 | met (extracted) |
| Fine range, zero differential tuning, untrimmed, over the mismatch run | at least -5, at most 5 | -1.41973131 | deg | tt sample 7 | -1.41973131 | 0.6391391016 | met (extracted), 30 samples |
| Active current, enabled | at most 22 | 17.38978999 | mA | tt | 17.38978999 | 17.38978999 | met (extracted) |
| Power-down current, disabled, fast corner at 85 C | at most 1 | 0.010946566 | uA | ff_hot | 0.010946566 | 0.010946566 | met (extracted) |
| Model phase against the transistors' locked phase, over -45 to +45 deg | at most 5 | 1.833014799 | deg | ss_cold | 0.7699705774 | 1.833014799 | met (model against extracted) |
| Phase noise at 1 MHz offset, Leeson estimate from .noise device data (model) | at most -112 | -112.6915515 | dBc/Hz | ff_hot | -116.0528257 | -112.6915515 | met (model) (stretch) |
| Wide range reaches +80 deg, locked | at least 80 | 67.47948879 | deg | ss_cold | 67.47948879 | 75.91483207 | missed (extracted) (stretch) |
| Wide range reaches -80 deg, locked | at most -80 | -67.35271012 | deg | ss_cold | -75.79291579 | -67.35271012 | missed (extracted) (stretch) |
| Largest gate-source, gate-drain or drain-source voltage of a varactor, switch, pair, tail or buffer device, in both ranges: with the tuning pins' common mode at vdd/2, at Vd = 0 and steered to +-60 deg, from the enable edge and through a range switch each way; running at Vd = 0 with both pins at 0 and both at vdd (R1, R11, R13) | at most 1.98 | 1.895418167 | V | ff_hot | 1.637307707 | 1.895418167 | met (extracted) |
| Largest gate-source, gate-drain or drain-source voltage of a gt_bias device, from the enable edge in both ranges (R11) | at most 1.98 | 1.980037195 | V | ff_hot | 1.620036526 | 1.980037195 | missed (extracted) |
| Largest gate-source, gate-drain or drain-source voltage of a gt_bias device through a range switch each way while the pair runs (R13) | at most 1.98 | 1.980000353 | V | ff_hot | 1.620000129 | 1.980000353 | missed (extracted) |
| Largest gate-source, gate-drain or drain-source voltage of any core, buffer or gt_bias device, from the disable edge while the pair runs, in both ranges | at most 1.98 | 1.980031665 | V | ff_hot | 1.620026301 | 1.980031665 | missed (extracted) |
| Range switch while the pair runs, wide to fine at the Vd of +60 deg and back: edge to both amplitudes within 1 dB and the phase within 5 deg of the new state (R13) | at most 250 | 45.66339695 | ns | ss_cold | 20.66769784 | 45.66339695 | met (extracted) |
| Fine range, phase at zero differential tuning, no mismatch: the network's symmetry (R2) | at least -1, at most 1 | -0.2862862524 | deg | ss_cold | -0.2862862524 | -0.06855918301 | met (extracted) |
| vbs within 10 mV over its whole network (varactor gates, switch channels) before the start-up time (R29) | at least 0 | -831.9109672 | ns | ff_hot | -831.9109672 | 59.40057414 | missed (extracted) |
| Phase margin of the vbv regulator's loop, with its real load, with the start-up bypass open (running) | at least 45 | 55.9594 | deg | ff_hot | 55.9594 | 59.43 | met (gt_bias schematic, lumped loads) |
| Phase margin of the vbs regulator's loop, with its real load, with the start-up bypass open (running) | at least 45 | 65.7013 | deg | ff_hot | 65.7013 | 66.7127 | met (gt_bias schematic, lumped loads) |
| Gain margin of the vbv regulator's loop | at least 10 | 17.92001 | dB | ss_cold | 17.92001 | 22.20741 | met (gt_bias schematic, lumped loads) |
| Gain margin of the vbs regulator's loop | at least 10 | 13.58942 | dB | ff_hot | 13.58942 | 14.47264 | met (gt_bias schematic, lumped loads) |

Figures per corner (extracted, same run):

| figure | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|
| common mode for 2400 / 2483.5 MHz (V) | 0.7239079704 / 1.053277135 | 0.952521258 / 1.311199344 | 0.5594489693 / 0.8581911386 | wide |
| wide reach at 2400 / 2483.5 MHz, + side (deg, at Vd mV) | 75.65482565 at 158.5114093 / 83.10271879 at 183.1632866 | 74.02030252 at 154.5465102 / 67.47948879 at 213.6388854 | 75.91483207 at 179.5541064 / 80.01049907 at 171.7790372 | wide |
| least tank amplitude near the lock edges (V) | 0.7895092826 | 0.7251487168 | 0.8577315097 | wide |
| Vd for 60 deg at 2400 / 2483.5 MHz (mV) | 138.9952091 / 157.2489334 | 137.8447885 / 198.1248897 | 161.2915785 / 149.510472 | startup |
| start-up, worst run (ns), each run against its own final state | 183.3736542 (2400, +60) | 232.3230741 (2483.5, +60, the 2 us run) | 162.6465328 (2483.5, +60, the 2 us run) | startup |
| vbs's network within 10 mV of final, from the enable edge (ns; the 2 us run) | 600.9325 | 172.9225 | 994.5575 | startup |
| phase sensitivity at Vd = 0, wide / fine (deg/mV), ratio r, at vcm = vdd/2 (at ss_cold below the band; inside the band the ratio is higher) | 0.3592137254 / 0.09009383789, 0.2508084506 | 0.3502399299 / 0.1424023435, 0.4065851186 | 0.3392050519 / 0.06905151879, 0.2035686627 | fine |
| relock after a range switch, wide to fine / fine to wide (ns) | 25.00389079 / 19.76815339 | 45.66339695 / 24.70139597 | 15.72689089 / 20.66769784 | stress |
| fine-range phase at the Vd of +60 deg wide (deg) | 13.18458904 | 21.60496913 | 10.55039454 | stress |

The wide reach is the phase of one judged run at the predicted lock edge (at 0.95 of it where
that run slipped): a lower bound; the edge lies a few degrees beyond. The model puts the wide
lock edge at Vd = +-167 mV at vdd/2 (tt; the model's sweeps).


## Curves

![phase](model_phase.png)

Phase against Vd at the pins' common mode vdd/2: the model (lines, wide solid and fine dashed,
to each range's lock edge) and the extracted pair's seven points in the wide range (circles),
tt, ss_cold and ff_hot (make sweep, from the model bench of commit b508f94; the model's sweeps).

![tuning](tuning.png)

Locked frequency against the tuning pins' common mode, Vd = 0, wide range; the band shaded (tt,
gt_core extracted; make plots, commit b508f94).

![startup](startup.png)

Start-up from the enable edge at the Vd of +60 deg, wide range, vcm = vdd/2: both tank
amplitudes and the phase; the tails start after the hold-off (tt, gt_core extracted; make
plots, commit b508f94).

![phase noise](model_pn.png)

Phase noise against offset, the model's estimate: Leeson's tank term for the two locked cores
and the FM of vbv, vbs and the tuning nets, each from .noise at the pair's balance point times
its measured df/dV (ngspice has no periodic noise analysis, so this is an estimate; make sweep,
from the model bench of commit b508f94; the model's sweeps). With the low-pass on vbv and vbs the
tuning nets' term leads: -112.5 dBc/Hz at 1 MHz at ff_hot, -114.2 at tt, -116.1 at ss_cold.

## Application notes

### Start-up and the bias low-pass

vbv and vbs, the varactor and switch biases shared by both cores, each reach gt_core through a 150
kOhm low-pass in gt_bias (with the core's and its own capacitance, a corner near 40 kHz): their
regulators' noise would otherwise set the phase noise (-96 to -98 dBc/Hz at 1 MHz without it,
design review R12; -112.6915515 to -116.0528257 with it, the model bench in the same CI run as the
table). A filter that slow cannot follow the start-up, so a switch across each resistor, on in
power-down, carries the start-up and opens 0.47 us (ff_hot) to 0.92 us (ss_cold) after the
enable edge, long after the pair has settled.

While the bypass is on, the regulators drive the core's bias nets directly and their phase
margins fall: vbv's below 45 deg at ff_hot and at tt, failing its row in that state, and vbs's to
about 45 deg at ff_hot; both loops stay stable. The phase-margin rows in the table are taken
with the bypass open.

As the bypass opens the phase moves by less than 1 deg, and the ports' residue decays with the
filter's 3.6 us (1000-ns runs from the enable edge at +60 deg). The start-up bench runs its upper
+60 deg case to 2 us at every corner and judges it against its own final state; it also prints
when vbs's network stays within 10 mV of final: 600.9325 ns at tt and 994.5575 ns at ff_hot, after
the bypass's kick, so the own row vbs_settle is missed until the lean bias without the bypass is
installed. So within the first 0.92 us after enable the phase noise is that of the unfiltered
biases; for the full figure, wait 1 us. If you cycle en faster than that, the bypass never opens.

Running, the ports sit 6-11 mV off the regulators (the core returns 40-75 nA through the filter);
every figure here includes it.

### Switching range

You can switch range while the pair runs. Going from wide to fine at a steered Vd, the pair
relocks to the fine range's smaller phase, sin(phase_fine) = r sin(phase_wide), where r is the
fine range's sensitivity ratio; going back, it relocks to the wide phase at that Vd. The stress
bench switches at the Vd of +60 deg (wide), to fine and back 100 ns later, at every corner
(extracted): wide to fine 15-45 ns, fine to wide 20-25 ns, worst at ss_cold (the project's row holds it under 250 ns). The phase starts to move 4-8 ns after the edge (the range decode), so
allow about 50 ns.

Switching from fine to wide stays locked only if the wide range has a locked state at that Vd:
sin(phase_fine) < r. The largest fine-range phase from which you can switch to wide is therefore
asin(r): 14.52535727 deg at tt, 23.99049703 deg at ss_cold and 11.74572275 deg at ff_hot (r from the fine bench at vcm = vdd/2, extracted; at ss_cold that lies below the band, and inside the band r, and so this limit, is higher). Above it the pair slips
cycles in the wide range; bring |Vd| down first, or switch at a smaller phase.

Through a switch, no core or buffer device exceeds 1.98 V; gt_bias's enable filter node reaches
1.980000353 V against vss at ff_hot, 0.35 uV over (switch_bias_device_voltage, missed). The first
build's range decode reached 2.22 V at ff_hot; its present one sits on soft rails inside the
supplies, which makes its edges 3-13 ns slower. When en falls while the pair runs, the decode
lowers the switch gates before vbs collapses; there the bypass driver's node in gt_bias reaches
1.980031665 V against vdd at ff_hot, 32 uV over (disable_device_voltage, missed).

### Inductor matching

The lumped tank inductors carry no mismatch in the transistor runs, so the phase-offset row
(30 samples at tt) covers the transistors, resistors and capacitors only. A difference dL in the
two inductors detunes the cores by about f0 dL / 2 and so shifts the phase at Vd = 0 by
asin(f0 dL / (2 Delta f_L)). The model's mismatch sweep (make sweep, 1000 draws a row) puts the
largest inductor sigma at which every draw stays within +-5 deg at 0.13 % in the fine range
(ss_cold; 0.24 % at tt, 0.34 % at ff_hot), with each core's device offset drawn at
sigma_f0 = 0.88 MHz (an input, sized to the transistors' offset run: 0.39 deg over its 30
samples at tt). In the wide range the same offset is about four times larger, and the device
part alone reaches 6.3 deg in the worst of 1000 draws (tt): if you use the wide range near zero,
trim Vd.

### Driving the tuning pins

Each tuning pin feeds an on-chip divider (7.15 kOhm over 15.1 kOhm: with a 250 Ohm driver the
varactors see 0.67 of the driver's voltage in the schematic; the lower resistor is drawn as six
10.72 um segments, about 16.2 kOhm, so the drawn core, which every extracted figure uses, sees
about 0.69) and a 2 pF filter: a pin step settles with a time
constant of 20-35 ns. The divider's series resistance is on chip (design review R17), so the
tuning gain hardly depends on your driver: from 0 to 1 kOhm of source impedance the divider's
ratio moves by +1.1 to -3.2 % against the 250 Ohm that every figure here uses (by hand from the
divider; the signed-off rows are run with 250 Ohm). make crossings runs the pins from 1 kOhm at the
three signed-off corners' conditions; that run is not yet recorded. The driver's own noise
reaches the varactors, so a quiet driver (low impedance, filtered) keeps the tuning nets' term of
the phase-noise estimate down. In power-down the divider is open and the pins draw no DC current;
after the enable edge the divider settles within the start-up time.

## The model

model/ holds a numpy/scipy model built on the locked states of two van der Pol oscillators
coupled through a resistive network ("New Formulation of the Equations Describing the Locked
States of Two Van der Pol Oscillators Coupled through a Broadband Network", sections 2 and 3):
each core's differential I-V i = -a v + b v^3, its tank (G_L, C) and the coupling admittance Yc,
with f02 - f01 = Delta f_L sin(phase), Delta f_L = Re(Yc) / (2 pi C) (equation 2), the
amplitude of equation 15, and the full four-equation system with a complex Yc and unequal tanks
for the mismatch draws. The model bench (meas/model.py, in CI at every corner) measures its
parameters from block runs: a DC sweep of one core with its tank nodes forced (a, b); ac of a
core with its tails off (G_L, with the inductor's loss); the coupling admittance with the tanks
forced at the pair's own swing (the switch is not linear); each core's free-running frequency
against its pin from the locked pair at Vd = 0 (C and the tuning curve); df/dV of vbv and vbs.
It then compares the model with the extracted pair at seven Vd within +-45 deg: the largest
difference is 1.066735691 deg at tt, 1.833014799 deg at ss_cold and 0.7699705774 deg at ff_hot
(model_agreement row, at most 5 deg). Its parameters, from the same run (the clean-clone CI of
47ba8c7):

| parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| a (mS), b (mS/V^2), from the DC sweep | 6.803220186, 5.186939172 | 7.091237129, 7.093952856 | 6.55311501, 3.933992199 |
| C, differential (pF), from the locked frequency | 2.126720054 | 2.267626167 | 2.006200583 |
| Rc wide / fine (Ohm), at the pair's swing | 1709.548158 / 409.787363 | 1872.245433 / 704.0543723 | 1528.280062 / 312.4719346 |
| Rc fine, small-signal at the common mode (Ohm) | 531.5037831 | 1476.917595 | 317.0238234 |
| lock range Delta f_L wide / fine (MHz) | 43.77523297 / 182.6212218 | 37.48744935 / 99.68790564 | 51.90902028 / 253.8836675 |
| df/dV of vbv, vbs, vtf (MHz/V) | -174.0324307, -134.2470514, 385.3311287 | -196.2330785, -76.48740939, 307.8972469 | -151.9585578, -196.3455012, 436.6811198 |
| phase noise at 1 MHz: Leeson, vbv, vbs, vtf, sum (dBc/Hz) | -126.0389826, -125.2620247, -127.3829988, -115.1205561, -114.1964036 | -125.9210273, -125.8238455, -133.4035244, -117.1704689, -116.0528257 | -125.8633016, -124.6009257, -122.7243221, -113.7254618, -112.6915515 |

The model's sensitivity ratio (Rc fine over Rc wide: 0.2397050712, 0.3760481185, 0.2044598646)
follows the fine bench's (0.2508084506, 0.4065851186, 0.2035686627). The full sweeps (phase and amplitude to each lock edge, lock range against
Rc, the offset over 1000 draws, phase noise against offset) are in the model's sweeps.

## Limits and open items

- Wide reach of +-80 deg (stretch, missed; listed in signoff/pending): the signed-off reach is a
  lower bound, 67.47948879 deg worst (ss_cold, 2483.5 MHz).
- gt_bias's device voltages at ff_hot, where vdd is 1.98 V itself: 1.980037195 V from the enable
  edge (vbs's regulator node against vdd), 1.980000353 V through a range switch and 1.980031665 V
  from the disable edge, over the project's 1.98 V by 0.35-37 uV (listed in signoff/pending; the
  lean gt_bias that replaces the regulators and the bypass is not installed).
- vbs_settle (own row, missed; listed in signoff/pending): vbs's network settles within 10 mV
  only after the bypass's kick (see "Start-up and the bias low-pass"). Start-up itself is met.
- The buffers' follower gates reach vdd + A/2 (2.63 V at ff_hot) against the substrate; their
  gate-source, gate-drain and drain-source voltages stay below 1.98 V (stress bench). The vbs
  bypass switch's gate likewise rises about 0.18 V over vdd as vbs comes up, some 40 ns after
  enable (ff_hot; its other terminal voltages stay below 1.98 V).
- With a tuning pin near vdd at the fast corner and 1.98 V, that core's tuning-divider switch
  exceeds 1.98 V just after the enable edge (failing the device-voltage row there). In power-down
  the switch is open and the divider's foot floats at the pin; as vbv rises, the varactors lift it
  above the pin before vbs has closed the switch. If your supply can reach 1.98 V, raise en with
  the pins at the band's common modes, and take them toward vdd only once the pair runs.
- The regulators' phase-margin rows hold with the start-up bypass open; while it is on, the first
  0.47-0.92 us after enable, vbv's margin is below 45 deg (see "Start-up and the bias low-pass").
- The inductors are lumped models (Q = 10) without mismatch; see "Inductor matching".

## Layout

![layout](gt_core_layout.png)

gt_core as drawn by layout/gt_core.tcl (`make layout-plot`): core 1 | coupler | core 2, core 2 the
same cell mirrored about the coupler's axis; tank ports on met5 at the outer edges (the inductors)
and joined to the coupler at its edges; bias rails (met3) along the foot. Each cross-coupled pair
is interdigitated (ABBA) with dummies; each fine path is mirror-symmetric about its switch. About
530 x 215 um. The drawn cell passes Magic's and KLayout's DRC and matches its schematic
(`signoff run signoff/gt_core.toml`).
