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

PERF_TABLE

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
