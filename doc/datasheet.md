# grip-tandem datasheet

2.4 GHz phase-programmable LO pair, SKY130, 1.62-1.98 V, -20 to 85 C. Two cross-coupled NMOS LC
oscillators, mutually locked through res_high_po resistors; opposite detuning steers their phase
difference; a switched, AC-coupled parallel branch gives a fine range. Status: every block is
transistors (schematic, with junction areas and estimated wire loads); gt_core is not drawn yet,
so no figure here is from an extracted layout.

## Pins

| pin | direction | level | notes |
|---|---|---|---|
| vdd, vss | supply | 1.62-1.98 V | |
| en | in | CMOS, 1 = on | power-down below 1 uA (vdd plus ibias) |
| range | in | CMOS, 1 = fine, 0 = wide | static; switching from fine to wide at a large fine-range phase can unlock the pair (see notes) |
| vtune1, vtune2 | in | 0 to vdd | Vd = vtune2 - vtune1 steers the phase, positive Vd makes core 2 lead; raising a pin raises its core's frequency. Each pin is a resistive load: 17.5 kOhm to vss on chip; the tuning characteristic assumes the specified 5 kOhm driver (up to 80 uA from the driver at 1.8 V, also in power-down) |
| ibias | in | sinks 20 uA | from the system's pfet mirror; opened in power-down |
| out1p, out1n, out2p, out2n | out | about vdd - 1.0 V DC | source followers, 1.5 mA a side, for a next-stage input of about 100 fF |

## Performance

From `signoff run signoff/grip_tandem.toml` (signoff 1.6c) on the design of commit dbca0d1, 2026-12-23: SIGNOFF OPEN (every failure is in signoff/pending: the model's row). Every figure is from the schematic (gt_core is not drawn yet): at tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, res and cap high) and ff_hot (ff, 1.98 V, 85 C, res and cap low); the phase offset over 30 fixed-seed mismatch samples at tt. Wide and startup steer at the two common modes that put the pair at 2400 and 2483.5 MHz. The last six rows are the project's own (design review R1, R2 and the bias regulators' stability).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Pair locked in the 2.4 GHz ISM band, mid-scale tuning, zero differential | at least 2400, at most 2483.5 | 2456.5 | MHz | tt | 2456.5 | 2456.5 | met on the schematic |
| Common-mode tuning over the pins' range covers 2400 to 2483.5 MHz, both cores locked | at least 0 | 51.784 | MHz | ss_cold | 51.784 | 150.32 | met on the schematic |
| Wide range: most positive locked phase difference | at least 60 | 85.384 | deg | ss_cold | 85.384 | 91.588 | met on the schematic |
| Wide range: most negative locked phase difference | at most -60 | -85.382 | deg | ss_cold | -91.588 | -85.382 | met on the schematic |
| Least peak differential amplitude on either tank, anywhere in the locked wide range | at least 0.6 | 0.73037 | V | ss_cold | 0.73037 | 0.86104 | met on the schematic |
| Fine-range phase sensitivity at zero detuning over that of the wide range | at most 0.5 | 0.43721 |  | ss_cold | 0.27482 | 0.43721 | met on the schematic |
| Enable edge to both amplitudes within 1 dB and the phase within 5 deg of final | at most 250 | 140.93 | ns | tt | 114.15 | 140.93 | met on the schematic |
| Fine range, zero differential tuning, untrimmed, over the mismatch run | at least -5, at most 5 | 1.1365 | deg | tt sample 17 | -0.58783 | 1.1365 | met on the schematic |
| Active current, enabled | at most 22 | 17.188 | mA | tt | 17.188 | 17.188 | met on the schematic |
| Power-down current, disabled, fast corner at 85 C | at most 1 | 0.0075873 | uA | ff_hot | 0.0075873 | 0.0075873 | met on the schematic |
| Model phase against the transistors' locked phase, over -45 to +45 deg | at most 5 |  | deg |  |  |  | not measured |
| Phase noise at 1 MHz offset, Leeson estimate from .noise device data (model) | at most -112 |  | dBc/Hz |  |  |  | not measured (stretch) |
| Wide range reaches +80 deg, locked | at least 80 | 85.384 | deg | ss_cold | 85.384 | 91.588 | met on the schematic (stretch) |
| Wide range reaches -80 deg, locked | at most -80 | -85.382 | deg | ss_cold | -91.588 | -85.382 | met on the schematic (stretch) |
| Largest gate-source, gate-drain or drain-source voltage of a varactor, switch, pair or buffer device, at Vd = 0 and steered to +-60 deg in both ranges (R1) | at most 1.98 | 1.812 | V | ff_hot | 1.6505 | 1.812 | met on the schematic |
| Fine range, phase at zero differential tuning, no mismatch: the network's symmetry (R2) | at least -1, at most 1 | -2.331e-06 | deg | ss_cold | -2.331e-06 | 1.0074e-07 | met on the schematic |
| Phase margin of the vbv regulator's loop, with its real load | at least 45 | 59.859 | deg | ff_hot | 59.859 | 64.364 | met on the schematic |
| Phase margin of the vbs regulator's loop, with its real load | at least 45 | 51.017 | deg | ff_hot | 51.017 | 57.921 | met on the schematic |
| Gain margin of the vbv regulator's loop | at least 10 | 22.279 | dB | ss_cold | 22.279 | 26.774 | met on the schematic |
| Gain margin of the vbs regulator's loop | at least 10 | 27.255 | dB | ss_cold | 27.255 | 29.876 | met on the schematic |


Further figures printed by the same run's benches (schematic):

| figure | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|
| tuning range, both pins 0 V to vdd (MHz) | 2250-2651 | 2176-2535 | 2337-2770 | band |
| common mode for 2400 / 2483.5 MHz (V) | 0.71 / 1.00 | 0.94 / 1.29 | 0.50 / 0.84 | wide |
| wide lock edge at 2400 / 2483.5 MHz, Vd (mV) | 144 / 168 | 163 / 173 | 222 / 164 | wide |
| Vd for 60 deg at 2400 / 2483.5 MHz (mV) | 114 / 132 | 134 / 136 | 186 / 134 | startup |
| phase sensitivity at Vd = 0, wide / fine, vcm = vdd/2 (deg/mV) | 0.447 / 0.137 | 0.393 / 0.172 | 0.421 / 0.116 | fine |
| largest device voltage, where | 1.73 V, varactor A gate-channel, both pins at 0 V | 1.65 V, same | 1.81 V, same | stress |

## Curves (tt, 1.8 V, 27 C, schematic; made by `make plots`, meas/plots.py)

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
- Open (signoff/pending): in gt_bias one internal node reaches 2.03 V for about 1 ns at the
  enable edge at ff_hot; the model, its agreement row and the phase-noise estimate; the layout.
