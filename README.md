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
| gt_osc | design/gt_osc.spice | one core: cross-coupled nfet_01v8 pair, 5.4 mA NMOS tail, two-segment AC-coupled inversion-mode varactors, fixed MIM, tuning divider (opened in power-down) and filter |
| gt_coupler | design/gt_coupler.spice | per path: Rw = 900 Ohm; fine branch Rf/2 - Cs - TG - Cs - Rf/2, symmetric about the TG, AC-coupled so the switch channel sits at vdd/2; decaps on the switch gate drives |
| gt_core | design/gt_core.spice, layout/gt_core.tcl | two gt_osc and one gt_coupler: the drawn cell (Magic), simulated extracted |
| gt_bias | design/gt_bias.spice | staged reference mirror, power-down switches, enable sequencing with the tails' hold-off, range decode (on soft rails inside the supplies); vbn (tails), vbb (buffers), vbv and vbs (varactor and switch biases) from two small regulators |
| gt_buf | design/gt_buf.spice | differential nfet_01v8 source follower, 1.5 mA a side |
| gt_ind | design/gt_ind.spice | lumped centre-tapped tank inductor, 2 x 1 nH, Q = 10 at 2.4 GHz (outside the drawn core) |
| gt_pair | design/gt_pair.spice | the IP top, with estimated wire loads outside the drawn core |

## Results

From the clean-clone CI run of commit 1d83484 (`.ci/run`, signoff 1.6c), 2026-12-23: SIGNOFF OPEN,
exit 0, 1669 s for `make test`. Every binding row is met at every corner; the one open row,
model_agreement, waits for the model (issue 7), with the other items of signoff/pending. gt_core
is simulated from its extracted layout (capacitance, each device's fingers merged by
layout/merge.py); gt_bias and the buffers are schematics, which is why signoff words each row "on
the schematic". Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, res and cap high), ff_hot
(ff, 1.98 V, 85 C, res and cap low); the phase offset over 30 fixed-seed mismatch samples at tt. The
wide reach is the phase of one judged run a few degrees inside the lock edge (a lower bound: see
the datasheet). The rows after the stretch rows are the project's own (design review R1, R2, R11
and the bias regulators' stability); gt_bias's row prints 1.98 V at five digits for 1.98004 V, a
40 uV overshoot in the first 3 ns after enable (doc/failures.md, 29). `signoff run
signoff/gt_core.toml` in the same run: SIGNOFF PASS (DRC, LVS, extraction, the symmetry row, the
layout fault caught); the switch fault is caught by fine_sensitivity.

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

## Set up and run

On a fresh machine with the tools below, from the project's root:

    make demo    # the pair at typical, gt_core extracted: frequency, phase, amplitude at a few Vd
    make layout  # gt_core in Magic: build/layout/gt_core.gds and the extracted netlist
    make test    # what CI runs: the unit tests, the layout, then `signoff run` on each configuration
    make sweep   # outside CI: the model bench at three corners, then the model's full sweeps
    make plots   # outside CI: the datasheet's tuning and start-up curves (extracted core)

`make test` makes a Python venv under build/ (numpy, scipy, matplotlib, pytest) on first use;
`.ci/run` installs the same and then calls `make test`.

Tools the project needs: ngspice 45, Magic 8.3, the SKY130 kit under $PDK_ROOT (sky130A), Python
3.11, GNU make and patch, KLayout's Python for the layout picture (`make layout-plot`), and
**signoff**, the project's sign-off command. Only a configuration whose
`signoff run` ends in the line **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything
that failed stands in signoff/pending, which `make test` prints.

## Layout of the project

- design/: one subcircuit a file, with the reason for each size beside the device.
- benches/: plain ngspice decks (pair, band, fine, supply, powerdown, offset, bias_loop), their
  shared drive (pair_tb.inc), the stress bench's terminal-pair list, each block's design bench
  (blocks/), and the crossings' configuration (crossings/, `make crossings`, outside CI).
- meas/: measurement code (gt_meas: waveform reader, oscillator measures, edge and band-edge
  searches, deck building) and the command benches wide.py, startup.py, stress.py (device
  voltages, range switching, power-down) and model.py (the model against the extracted pair).
- model/: the pair's model (numpy, scipy): vdp.py (the coupled van der Pol locked states),
  params.py (parameters from the model bench's block runs, the comparison), noise.py (Leeson and
  the bias and tuning nets' FM), sweep.py (`make sweep`).
- layout/: gt_core.tcl (the drawn cell: core 1 | coupler | core 2, core 2 the same cell
  mirrored, bias rails and ports), one script a block (gt_osc.tcl, gt_coupler.tcl), merge.py
  (the extracted netlist with each device's fingers merged: the one simulated) and plot.py (the
  layout picture).
- signoff/: grip_tandem.toml (kind models: every row, with gt_core extracted), gt_core.toml (kind
  analog: DRC, LVS, extraction and the layout's symmetry row), their locked limits, and pending.
- tests/: unit tests of the measurement code and the model (inputs in tests/cases/);
  tests/faults/: the planted faults.
- doc/: design_review.rst (the plan's review and the test that covers each case), failures.md
  (each design failure with cause and fix), datasheet.md with its plots (`make plots`, `make
  sweep`, `make layout-plot`), sweeps.md (made by `make sweep`), crossings.md (made by `make
  crossings`).
