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
| gt_osc | design/gt_osc.spice | one core: cross-coupled nfet_01v8 pair, 5.4 mA NMOS tail, two-segment AC-coupled inversion-mode varactors, fixed MIM, tuning divider with its series resistance on chip (opened in power-down) and filter |
| gt_coupler | design/gt_coupler.spice | per path: Rw = 900 Ohm; fine branch Rf/2 - Cs - TG - Cs - Rf/2, symmetric about the TG, AC-coupled so the switch channel sits at vdd/2; decaps on the switch gate drives |
| gt_core | design/gt_core.spice, layout/gt_core.tcl | two gt_osc and one gt_coupler: the drawn cell (Magic), simulated extracted |
| gt_bias | design/gt_bias.spice | staged reference mirror, power-down switches, enable sequencing with the tails' hold-off, range decode (on soft rails inside the supplies); vbn (tails), vbb (buffers), vbv and vbs (varactor and switch biases) from two small regulators, each behind a 150 kOhm low-pass bypassed through start-up |
| gt_buf | design/gt_buf.spice | differential nfet_01v8 source follower, 1.5 mA a side |
| gt_ind | design/gt_ind.spice | lumped centre-tapped tank inductor, 2 x 1 nH, Q = 10 at 2.4 GHz (outside the drawn core) |
| gt_pair | design/gt_pair.spice | the IP top, with estimated wire loads outside the drawn core |

## Results

From the clean-clone CI of commit 47ba8c7 (`.ci/run` with an empty HOME, 8 cores, signoff 1.6c,
2026-12-24: SIGNOFF OPEN, exit 0; 1632 s for `make test`, 1651 s, 27.5 min, for the whole of
`.ci/run`): every binding row of the specification is met at every corner with gt_core simulated
from its extracted layout (gt_bias and the buffers as schematics, which is why signoff words each
row "on the schematic"). Worst figures: band margin 30.98944604 MHz (ss_cold); wide reach
+67.47948879 / -67.35271012 deg (ss_cold, a lower bound); amplitude 0.7251487168 V (ss_cold); fine
ratio 0.4065851186 (ss_cold, at vcm = vdd/2, which lies below the band there; inside the band the
ratio is higher); start-up 232.3230741 ns (ss_cold, each run judged against its own final state);
offset -1.41973131 deg over 30 samples (tt); 17.38978999 mA on (tt), 0.010946566 uA off (ff_hot);
relock after a range switch 45.66339695 ns (ss_cold); the model within 1.833014799 deg of the
extracted pair over +-45 deg (model_agreement, at most 5). The phase-noise stretch row is met,
-112.6915515 dBc/Hz at 1 MHz (ff_hot; the model's estimate), since vbv and vbs reach the core
through a low-pass whose start-up bypass opens 0.47-0.92 us after enable (design review R12).

Not met, and listed in signoff/pending, which `make test` prints: the +-80 deg reach stretch rows;
gt_bias's three device-voltage rows at ff_hot, over 1.98 V by 0.35-37 uV at full precision
(1.980037195, 1.980000353 and 1.980031665 V); vbs_settle (vbs's network within 10 mV only after
the bypass's kick, 994.5575 ns after enable at ff_hot). The lean gt_bias that replaces the
regulators and the bypass (design review R18, R28, R29) is a candidate, not installed. Two cases
that no bench of CI runs are listed there too: a tuning pin near vdd at the enable edge at ff_hot
overstresses the tuning divider's switch, and the regulators' phase margins fall below 45 deg
(vbv) while the bypass is on; the phase-margin rows hold with it open. `signoff run
signoff/gt_core.toml`: SIGNOFF PASS (DRC, LVS, extraction, the symmetry row, the layout fault
caught); the circuit faults are caught by fine_sensitivity (tg_pfet_gate_to_vss) and
model_agreement (detuning_sign). The whole table, per-corner figures, curves and application
notes are in the datasheet; the full sweeps in the model's sweeps (both under doc/).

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
