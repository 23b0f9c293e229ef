# grip-tandem datasheet

2.4 GHz phase-programmable LO pair, SKY130, 1.62-1.98 V, -20 to 85 C. Two cross-coupled NMOS LC
oscillators, mutually locked through res_high_po resistors; opposite detuning steers their phase
difference; a switched, AC-coupled parallel branch gives a fine range. Status: every block is
transistors; gt_core (both cores and the coupler) is drawn in Magic and every figure of the pair
below comes from its extracted netlist (capacitance, with each device's fingers merged), with
gt_bias and the buffers as schematics with junction areas and estimated wire loads.

## Pins

| pin | direction | level | notes |
|---|---|---|---|
| vdd, vss | supply | 1.62-1.98 V | |
| en | in | CMOS, 1 = on | power-down below 1 uA, every pin's source counted; after the enable edge the tails wait about 60-105 ns (hold-off) for the switch biases |
| range | in | CMOS, 1 = fine, 0 = wide | 0.5 pF to vss on chip; decoded in gt_bias; the switch gates are at vss in power-down and through the hold-off; switching from fine to wide at a large fine-range phase can unlock the pair (see notes) |
| vtune1, vtune2 | in | 0 to vdd | Vd = vtune2 - vtune1 steers the phase, positive Vd makes core 2 lead; raising a pin raises its core's frequency. Each pin is a resistive load when enabled: 17.5 kOhm to vss on chip (up to 80 uA from the driver at 1.8 V); in power-down the divider is open and the pin draws no DC current. The tuning characteristic assumes the specified 5 kOhm driver |
| ibias | in | sinks 20 uA | from the system's pfet mirror; opened in power-down |
| out1p, out1n, out2p, out2n | out | about vdd - 1.0 V DC | source followers, 1.5 mA a side, for a next-stage input of about 100 fF |

## Performance

From the clean-clone CI run of commit 1d83484 (signoff 1.6c), 2026-12-23, gt_core extracted,
gt_bias and the buffers schematic (hence signoff's "on the schematic"): every binding row met at
every corner; model_agreement waits for the model. Start-up includes the tails' hold-off (60-105
ns) and the tuning divider's recovery from its power-down state.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Pair locked in the 2.4 GHz ISM band, mid-scale tuning, zero differential | at least 2400, at most 2483.5 | 2444.2 | MHz | tt | 2444.2 | 2444.2 | met on the schematic |
| Common-mode tuning over the pins' range covers 2400 to 2483.5 MHz, both cores locked | at least 0 | 32.099 | MHz | ss_cold | 32.099 | 131.01 | met on the schematic |
| Wide range: most positive locked phase difference | at least 60 | 67.526 | deg | ss_cold | 67.526 | 76.469 | met on the schematic |
| Wide range: most negative locked phase difference | at most -60 | -67.486 | deg | ss_cold | -76.465 | -67.486 | met on the schematic |
| Least peak differential amplitude on either tank, anywhere in the locked wide range | at least 0.6 | 0.7249 | V | ss_cold | 0.7249 | 0.85556 | met on the schematic |
| Fine-range phase sensitivity at zero detuning over that of the wide range | at most 0.5 | 0.40983 |  | ss_cold | 0.20431 | 0.40983 | met on the schematic |
| Enable edge to both amplitudes within 1 dB and the phase within 5 deg of final | at most 250 | 192.99 | ns | ss_cold | 151.42 | 192.99 | met on the schematic |
| Fine range, zero differential tuning, untrimmed, over the mismatch run | at least -5, at most 5 | -1.0156 | deg | tt sample 18 | -1.0156 | 0.53724 | met on the schematic |
| Active current, enabled | at most 22 | 17.299 | mA | tt | 17.299 | 17.299 | met on the schematic |
| Power-down current, disabled, fast corner at 85 C | at most 1 | 0.011206 | uA | ff_hot | 0.011206 | 0.011206 | met on the schematic |
| Model phase against the transistors' locked phase, over -45 to +45 deg | at most 5 |  | deg |  |  |  | not measured |
| Phase noise at 1 MHz offset, Leeson estimate from .noise device data (model) | at most -112 |  | dBc/Hz |  |  |  | not measured (stretch) |
| Wide range reaches +80 deg, locked | at least 80 | 67.526 | deg | ss_cold | 67.526 | 76.469 | missed on the schematic (stretch) |
| Wide range reaches -80 deg, locked | at most -80 | -67.486 | deg | ss_cold | -76.465 | -67.486 | missed on the schematic (stretch) |
| Largest gate-source, gate-drain or drain-source voltage of a varactor, switch, pair, tail or buffer device, at Vd = 0 and steered to +-60 deg in both ranges, and from the enable edge (R1, R11) | at most 1.98 | 1.8908 | V | ff_hot | 1.6394 | 1.8908 | met on the schematic |
| Largest gate-source, gate-drain or drain-source voltage of a gt_bias device, from the enable edge in both ranges (R11) | at most 1.98 | 1.98 | V | ff_hot | 1.62 | 1.98 | met on the schematic |
| Fine range, phase at zero differential tuning, no mismatch: the network's symmetry (R2) | at least -1, at most 1 | -0.28546 | deg | ss_cold | -0.28546 | -0.07172 | met on the schematic |
| Phase margin of the vbv regulator's loop, with its real load | at least 45 | 57.74 | deg | ff_hot | 57.74 | 62.362 | met on the schematic |
| Phase margin of the vbs regulator's loop, with its real load | at least 45 | 48.666 | deg | ff_hot | 48.666 | 56.988 | met on the schematic |
| Gain margin of the vbv regulator's loop | at least 10 | 22.757 | dB | ss_cold | 22.757 | 27.606 | met on the schematic |
| Gain margin of the vbs regulator's loop | at least 10 | 27.929 | dB | ss_cold | 27.929 | 30.729 | met on the schematic |

Figures per corner from the same run (extracted core):

| figure | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|
| tuning range, both pins 0 V to vdd (MHz) | 2234-2615 | 2172-2516 | 2310-2714 | band |
| common mode for 2400 / 2483.5 MHz (V) | 0.727 / 1.055 | 0.938 / 1.293 | 0.579 / 0.887 | wide, startup |
| predicted wide lock edge at 2400 / 2483.5 MHz, +Vd (mV) | 157 / 182 | 159 / 214 | 193 / 175 | wide |
| judged Vd and its phase at 2400 MHz, + side (mV, deg) | 157, 75.5 | 151, 74.0 | 183, 76.5 | wide |
| judged Vd and its phase at 2483.5 MHz, + side (mV, deg) | 182, 81.9 | 214, 67.5 | 175, 79.9 | wide |
| least tank amplitude over the judged runs (V) | 0.790 | 0.725 | 0.856 | wide |
| Vd for 60 deg at 2400 / 2483.5 MHz (mV) | 137 / 157 | 135 / 197 | 164 / 151 | startup |
| start-up, worst case (ns) | 176 (2400, +60) | 193 (2483.5, +60) | 151 (2483.5, +60) | startup |
| phase sensitivity at Vd = 0, wide / fine, vcm = vdd/2 (deg/mV) | 0.360 / 0.091 | 0.359 / 0.147 | 0.336 / 0.069 | fine |
| largest core or buffer device voltage, where | 1.72 V, varactor gate-channel, pins at 0 V | 1.64 V, same | 1.89 V, tail drain at the enable edge | stress |

The wide reach is the phase of one judged run at the predicted edge (at 0.95 of it where that
run slipped): a lower bound. The lock edge lies a few degrees beyond: at 2483.5 MHz, ss_cold, the
prediction fell short and the judged run locked at 67.5 deg, while the first build's bisection on
the schematic reached at least 85.4 deg at every corner.

Figures of the first build (schematic, commit dbca0d1), for comparison:

| figure | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|
| tuning range, both pins 0 V to vdd (MHz) | 2250-2651 | 2176-2535 | 2337-2770 | band |
| common mode for 2400 / 2483.5 MHz (V) | 0.71 / 1.00 | 0.94 / 1.29 | 0.50 / 0.84 | wide |
| wide lock edge at 2400 / 2483.5 MHz, Vd (mV) | 144 / 168 | 163 / 173 | 222 / 164 | wide |
| Vd for 60 deg at 2400 / 2483.5 MHz (mV) | 114 / 132 | 134 / 136 | 186 / 134 | startup |
| phase sensitivity at Vd = 0, wide / fine, vcm = vdd/2 (deg/mV) | 0.447 / 0.137 | 0.393 / 0.172 | 0.421 / 0.116 | fine |
| largest device voltage, where | 1.73 V, varactor A gate-channel, both pins at 0 V | 1.65 V, same | 1.81 V, same | stress |

## Curves (tt, 1.8 V, 27 C, schematic of the first build; made by `make plots`, meas/plots.py; not yet redrawn on the extracted core)

![tuning](tuning.png)

Locked frequency against the tuning pins' common mode (Vd = 0, wide range).

![phase](phase.png)

Locked phase against Vd in both ranges at vdd/2 common mode (locked runs only; 400 ns each).

![startup](startup.png)

Start-up from the enable edge at the Vd of +60 deg (wide range): tank amplitudes and phase.

## Notes

- Tuning: the varactors' channels sit at 0.67 of the tuning pins' source voltage through an
  on-chip divider (with the 5 kOhm driver). A pin step settles with a time constant of about
  20-35 ns.
- Steering is signed off at the two common modes that put the locked pair at 2400 and
  2483.5 MHz (wide and startup benches), not only at vdd/2.
- The lumped inductors carry no mismatch in simulation: the phase offset row covers the
  transistors, resistors and capacitors only. The plan's hand estimate, not simulated here, is
  6.7 deg of fine-range offset per 1 % of inductance mismatch.
- Switching from fine to wide while the fine-range phase exceeds the wide range's reach at that
  Vd unlocks the pair (the review's estimate: above about 24 deg); not simulated here.
- The buffers' follower gates reach vdd + A/2 (2.63 V at ff_hot) against the substrate; their
  gate-source, gate-drain and drain-source voltages stay below 1.98 V (stress bench).
- Open (signoff/pending): the model, its agreement row and the phase-noise estimate (R12); a
  range-switching bench (R13).

## Layout

![layout](gt_core_layout.png)

gt_core as drawn by layout/gt_core.tcl (`make layout-plot`): core 1 | coupler | core 2, core 2 the
same cell mirrored about the coupler's axis; tank ports on met5 at the outer edges (the inductors)
and joined to the coupler at its edges; bias rails (met3) along the foot. Each cross-coupled pair
is interdigitated (ABBA) with dummies; each fine path is mirror-symmetric about its switch. About
530 x 215 um. The drawn cell passes Magic's and KLayout's DRC and matches its schematic
(`signoff run signoff/gt_core.toml`).
