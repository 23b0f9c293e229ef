# grip-tandem

grip-tandem is a 2.4 GHz phase-programmable local-oscillator pair for a body-worn patch radio, in
SKY130 at transistor level. Two cross-coupled NMOS LC oscillators are mutually locked through a
network of res_high_po resistors; detuning their free-running frequencies in opposite directions
(Vd = vtune2 - vtune1) steers their phase difference beyond plus and minus 60 degrees, and a
switched parallel branch strengthens the coupling for a fine range. It feeds a two-element
transmit array, so the patch can steer around body shadowing, and it wakes from power-down and
settles in under 250 ns. Supply 1.62 to 1.98 V, -20 to 85 C.

```
              vdd (centre taps)                                  vdd
           L1 (gt_ind, Q=10) |                                    | L2 (gt_ind)
       +---------------------o------+                  +----------o---------------+
       |  gt_osc #1   t1p   t1n     |   gt_coupler     |   t2p  t2n   gt_osc #2   |
       |  pair, tail, varactors,MIM |==[   Rw   ]=======|=  same, mirrored        |
       |                            |==[Rf/2-Cs-TG-Cs-Rf/2]=                      |  gt_core
       +--------|------------|------+   range (p and n paths alike)   ----|------+
             vtune1   vbn, vbv, vbs  <---- gt_bias <- ibias, en          vtune2
       +--------v--+                                                   +--v--------+
       | gt_buf #1 | -> out1p/out1n                  out2p/out2n <-    | gt_buf #2 |
       +-----------+                                                   +-----------+
```

| block | file | what |
|---|---|---|
| gt_osc | design/gt_osc.spice | one core: cross-coupled nfet_01v8 pair, 5.4 mA NMOS tail, two-segment AC-coupled inversion-mode varactors, fixed MIM, tuning divider and filter |
| gt_coupler | design/gt_coupler.spice | per path: Rw = 900 Ohm; fine branch Rf/2 - Cs - TG - Cs - Rf/2, symmetric about the TG, AC-coupled so the switch channel sits at vdd/2; the range inverter |
| gt_core | design/gt_core.spice | two gt_osc and one gt_coupler: the cell to be drawn |
| gt_bias | design/gt_bias.spice | staged reference mirror, power-down switches, enable inverters; vbn (tails), vbb (buffers), vbv and vbs (varactor and switch biases) from two small regulators |
| gt_buf | design/gt_buf.spice | differential nfet_01v8 source follower, 1.5 mA a side |
| gt_ind | design/gt_ind.spice | lumped centre-tapped tank inductor, 2 x 1 nH, Q = 10 at 2.4 GHz (outside the drawn core) |
| gt_pair | design/gt_pair.spice | the IP top, with estimated wire loads |

## Results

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

## Set up and run

On a fresh machine with the tools below, from the project's root:

    make demo    # the pair at typical: locked frequency, phase and amplitude at a few Vd
    make test    # what CI runs: the unit tests, then `signoff run` on each configuration

`make test` makes a Python venv under build/ (numpy, scipy, matplotlib, pytest) on first use;
`.ci/run` installs the same and then calls `make test`.

Tools the project needs: ngspice 45, the SKY130 kit under $PDK_ROOT (sky130A), Python 3.11, GNU
make and patch, and **signoff**, the project's sign-off command. Only a configuration whose
`signoff run` ends in the line **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything
that failed stands in signoff/pending, which `make test` prints.

## Layout of the project

- design/: one subcircuit a file, with the reason for each size beside the device.
- benches/: plain ngspice decks (pair, band, fine, supply, powerdown, offset, bias_loop), their
  shared drive (pair_tb.inc), the stress bench's terminal-pair list, each block's design bench
  (blocks/), and the crossings' configuration (crossings/, `make crossings`, outside CI).
- meas/: measurement code (gt_meas: waveform reader, oscillator measures, edge and band-edge
  searches, deck building) and the command benches wide.py, startup.py and stress.py.
- signoff/: grip_tandem.toml (kind models: every row, on the schematic until gt_core is drawn),
  its locked limits, and pending.
- tests/: unit tests of the measurement code; tests/faults/: the planted faults.
- doc/: design_review.rst (the plan's review and the test that covers each case), failures.md
  (each design failure with cause and fix), datasheet.md with its plots (made by `make plots`),
  crossings.md (made by `make crossings`).
