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

RESULTS_TABLE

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
- benches/: plain ngspice decks (pair, band, fine, supply, powerdown, offset), their shared drive
  (pair_tb.inc), the stress bench's terminal-pair list, and each block's design bench (blocks/).
- meas/: measurement code (gt_meas: waveform reader, oscillator measures, edge and band-edge
  searches, deck building) and the command benches wide.py, startup.py and stress.py.
- signoff/: grip_tandem.toml (kind models: every row, on the schematic until gt_core is drawn),
  its locked limits, and pending.
- tests/: unit tests of the measurement code; tests/faults/: the planted faults.
- doc/: design_review.rst (the plan's review and the test that covers each case), failures.md
  (each design failure with cause and fix), datasheet.md.
