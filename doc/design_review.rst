grip-tandem: design review of the plan
======================================

The plan (blocks, budgets, benches) was reviewed before any circuit was designed, by reviewers
who had only the specification and the plan, each working concrete cases through it by hand; a
second reading of the plan added two more cases (S1, S2). This table keeps each case that held,
the fix, and the test or run that covers it. "Open" means listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
   * - R1
     - Thin-oxide overstress: the tank swings to vdd + A/2 (2.4-2.6 V); a varactor gate on the
       tank with its channel at vtune = 0, or a switch gate at 0 with its channel on the tank,
       sees 2.1-2.6 V, and no signoff check looks at device voltages.
     - high
     - Varactor gates AC-coupled through MIM and biased from gt_bias (vbv, vbs); the fine
       branch AC-coupled so the switch channel sits at vdd/2 (see S2).
     - bench stress; own row device_voltage (stress.vox_core_v <= 1.98 V), every corner
   * - R2
     - Lopsided fine branch (Rf then TG) puts 58 fF more on one tank: -16.6 MHz, -9 deg in the
       fine range at Vd = 0, in every mismatch sample.
     - high
     - Each fine branch is Rf/2 - Cs - TG - Cs - Rf/2, mirror-symmetric about the TG, with a
       bias resistor on each TG terminal.
     - bench fine, own row fine_phase0 (within +-1 deg), every corner; bench offset, 30 samples
   * - R3
     - Planted faults inside gt_core that a schematic-only patch cannot reach once the core is
       simulated from its layout; a floating gate crashes instead of failing a row.
     - high
     - The circuit fault ties the slipped gate to vss (the switch's pfet gates, fine branch stuck
       on); once gt_core is drawn each circuit fault becomes one patch to schematic and layout
       script with build = "make layout".
     - signoff's faults check: tg_pfet_gate_to_vss fails fine_sensitivity, detuning_sign (the
       two cores' tuning nets swapped in schematic and layout) fails model_agreement;
       signoff/gt_core.toml: fault_layout_mim fails lvs
   * - R4
     - The model would take the drawn coupling resistance and a small-signal C, missing the
       corners' +-11 % poly spread: 5-8 deg of model error at two corners.
     - high
     - The model bench measures the coupling admittance at each corner (ac at the tank common
       mode, and with the tanks forced at the pair's own swing, which the model takes: the
       switch is not linear, design failures 39), C from the locked frequency at five tunings,
       the pair's cubic from a DC sweep and the tank loss from ac.
     - model bench; row model_agreement (<= 5 deg over seven points within +-45 deg, extracted
       pair), every corner; tests/test_model_*.py
   * - R5
     - Blind bisection of the wide bench leaves 12-18 % of the lock range unresolved and can
       report 55-58 deg for a pair that locks to 88 deg.
     - high
     - First build: one run near 30 deg predicted the edge, then bisection to a 2 % bracket.
       Second build (R14): two probes predict the edge from the line of sin(phase) against Vd,
       and one judged run there (backing off while unlocked) gives the reach, a lower bound a
       few degrees short of the edge (74-79 deg at tt, where bisection had found up to 88 deg);
       no locked judged run, or a failed measurement, ends the bench non-zero.
     - bench wide (prints every run and the predicted edges); tests/test_meas_search.py
   * - R6
     - Tuning: a single varactor segment turns over in 0.4 V, so Kvco at vdd/2 is 440-510
       MHz/V and a fixed Vd lands at different phases per corner.
     - high
     - Two varactor segments with gate biases 0.6 V apart (vbv, vbs), and the varactor channels
       at 0.67 of the pin through a divider; every bench that needs a phase finds its own
       corner's Vd (wide, startup, stress).
     - band bench; wide and startup benches per corner
   * - R7
     - CPU budget priced from a schematic run only.
     - medium
     - Short runs wherever the phase settles (100 or 150 ns); 300 ns for the wide bench's judged
       runs and the start-up runs; two to five ngspice at a time in the command benches; CI prints
       each configuration's wall time (see R14 for the extracted core).
     - the landing's CI time
   * - R8
     - Start-up measured at one tuning and one seed understates the worst phase capture.
     - low
     - The startup bench finds its corner's Vd for +60 and -60 deg (within 1 deg) and runs both,
       and the fine range at Vd = 0, each with three fixed trrandom seeds, at both band edges; the
       worst is taken, against the steady state of an enabled-from-start run.
     - startup row, every corner
   * - R9
     - Rfine/Rwide <= 0.40 at every corner is unreachable (poly x1.11, TG x1.29 at ss_cold).
     - low
     - Budget kept at tt; the specification's 0.5 is the row.
     - fine_sensitivity, every corner
   * - S1
     - Steering is proven at vdd/2 common mode only: at ff_hot and ss_cold that is out of the
       band, and at a band edge the tuning left for the detuning can cap the phase below 60 deg.
     - high
     - The wide and startup benches first find the common modes that put the locked pair at
       2400 and 2483.5 MHz (150-ns runs, secant) and steer at both; a Vd that would take a pin
       outside 0..vdd counts as not reached. The band is centred in the pins' range by the tuning
       divider (margins of about 50 to 150 MHz a side).
     - benches wide (reach and amplitude at both band edges) and startup (both edges); band row
   * - S2
     - The fine-branch switch held at the tanks' vdd common mode uses the whole 1.98 V at DC,
       and at 60 deg in the wide range its ends differ by 0.3 V more; the stress bench never
       steers the phase.
     - high
     - The fine branch is AC-coupled through 2 pF MIMs and its switch channel biased at vdd/2
       (vbs), so each terminal swings vdd/2 +- A/2. The stress bench also runs at +60 and -60 deg
       in both ranges (Vd found per corner).
     - stress bench; own row device_voltage, every corner

Second review: the design as first built
----------------------------------------

One reviewer who had no part in the first build read the specification, the plan and the built
netlists, benches and measurement code, worked cases by hand, and checked each against a run of
the schematic. The build that followed (this one) answers each case as below.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
   * - R10
     - Power-down current through the tuning pins: each tuning divider stayed connected with
       en = 0 (39.9 uA a pin at tt, about 93 uA at ff_hot), and the current rows counted vdd and
       ibias only.
     - high
     - A switch at the foot of each divider, open in power-down (its gate on vbs, 0 V then); both
       current benches sum the DC current of every pin's source (vdd, ibias, vtune1, vtune2, en,
       range), the power-down bench with both tuning pins at vdd.
     - powerdown row (ff_hot) and supply row, every pin counted; startup row, every corner, from
       vtf's power-down value
   * - R11
     - Switch gate overstress after every enable: the switch terminals rest at 0 V and follow vbs
       with tau about 47 ns while the tank swing is full in 20 ns: 2.51-2.53 V at ff_hot; p1 of
       gt_bias at 2.03 V at the enable edge; the stress bench started enabled.
     - high
     - Tails held off until vbs has biased the terminals (res_high_po x MIM delay in gt_bias);
       terminal bias 10 kOhm; each switch gate behind 20 kOhm (it follows its channel); range
       decode in gt_bias, gates at vss in power-down and through the hold-off; p1 held one Vth
       below vdd; the stress bench adds two runs from the enable edge and every gt_bias MOSFET.
     - own rows device_voltage (core, buffers) and bias_device_voltage (gt_bias), every corner,
       from the enable edge; for the latter, the range decode also holds a 5 uA standing offset
       from each rail (failures note 29)
   * - R12
     - Phase noise set by the bias nets (about -102 dBc/Hz at 1 MHz by hand, against the stretch
       row's -112).
     - high (stretch row)
     - The model's estimate adds FM from vbv, vbs (shared) and each core's vtf: .noise of the
       net times its df/dV, measured (vbv, vbs raised 20 mV at gt_core's port; vtf from the
       tunings): -96 to -98 dBc/Hz, vbv and vbs dominant. Then a low-pass on vbv and vbs in
       gt_bias: 150 kOhm into each port, bypassed from power-down until 0.47-0.92 us after
       enable, when the pair has settled (three earlier attempts opened it inside the start-up
       window and broke the start-up bench's lock; design failures 41): -112.5 to -116.1 dBc/Hz.
     - model bench's pn_1mhz_dbc (stretch row, met) with each term; the startup bench's upper
       +60 deg run and the stress bench's wide wake run go on to 1000 ns, past the bypass
       opening; bias_loop breaks the loops at the regulators' inner nodes
   * - R13
     - Range switching while running: no bench changes range with the pair locked; the datasheet's
       switching limit was taken from a wrong ratio.
     - medium
     - The stress bench switches range both ways while the pair runs (wide to fine at the Vd of
       +60 deg, back to wide 140 ns later): relock within 15-45 ns. The run found gt_bias's range
       decode kicked past vdd at the switch (2.22 V at ff_hot), mended by a decode on soft rails
       (design failures 40); its power-down runs then found the new decode 2.5 mV past vss at
       the disable edge (1.9825 V at ff_hot), mended by pulling the hold-off's delay node down
       at disable, so the decode lowers the switch gates before vbs collapses (1.98 V at ff_hot,
       design failures 42).
     - own rows range_relock (<= 250 ns), switch_bias_device_voltage and disable_device_voltage
       (<= 1.98 V), every corner; the datasheet's switching limit asin(sens_ratio) from the fine
       bench
   * - R14
     - CI time: about 89 transient runs a corner and the faults; extracted runs are slower.
     - medium
     - Magic's one-MOSFET-a-finger extraction merged into one instance a device (layout/merge.py:
       a 150-ns run 630 s -> 41 s; one extracted 400-ns run alone at tt: 78 s); the startup
       bench's three seeds cut to one (they settled within 2 ns of each other at tt); the wide
       bench's bisection replaced by two probes and one judged run (about 28 runs a corner -> 17,
       the judged four 300 ns, not 400); band-edge common modes from a parabola (6 -> 5 runs of
       100 ns, not 150); the stress bench's steered runs are its searches' last runs, at +60 deg
       only (-60 is the mirror image); one fine start-up run a corner, not two, and 300 ns, not
       400; fine and offset runs 100 ns, offset at a 10-ps step. Eight ngspice at once do only
       1.3 times the work of four on this machine (a measured batch), so the work, not the
       parallelism, sets the time.
     - .ci/run prints each configuration's wall time: clean-clone CI of 671a02c (with the model
       bench, the range-switch and power-down runs, two 1000-ns runs a corner past the bias
       low-pass's bypass opening and two circuit faults), 1657 s for `make test` (1447 s of it
       the pair's spec check; f315134, with the same runs, took 1468 s); steer runs and wide probes 150 ns,
       pair/band/supply and the stress pin runs 100 ns

Third and fourth reviews: the design as signed off, and the plan for the lean bias
-----------------------------------------------------------------------------------

Two reviews read the signed-off build (R15-R24) and the plan for the lean bias and the
quadrature mode (R25-R29). This table says what is built so far; "open" means listed in
signoff/pending or not yet built.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
   * - R15
     - Tank wiring resistance hidden by the capacitance-only extraction.
     - high
     - Not built yet (the next issue: tank bars fed near their middle, hand figures in the
       layout script, a resistance-extraction guard).
     - open
   * - R16
     - Tail return resistance (about 9 Ohm, 49 mV at 5.4 mA).
     - high
     - Not built yet (the next issue).
     - open
   * - R17
     - Tuning gain set by the user's driver: the 5 kOhm of the divider was the bench's source.
     - high
     - Built: gt_osc's upper divider resistor is 7.15 kOhm on chip (drawn 30.6 um); the benches
       drive the tuning pins from 250 Ohm (pair_tb.inc, rtune); make crossings adds the three
       signed-off corners with the pins driven from 1 kOhm (tt_r1k, ss_cold_r1k, ff_hot_r1k).
     - every row with the 250 Ohm drive; make crossings (not yet run with the 1 kOhm corners)
   * - R18
     - The bias low-pass's bypass moves the pair 0.5-0.9 us after it has settled; gt_bias has
       178 instances.
     - high
     - Open: a lean gt_bias (38 instances, dividers and a mirror, no loop, no timer) is drawn up
       and run at block level only; not installed (see design failures 45). The startup bench's
       2 us run now shows the kick (own row vbs_settle, listed in signoff/pending).
     - own row vbs_settle (open); bias_loop's rows stay with the loops that remain
   * - R19
     - Device-voltage figures rounded to a pass (1.98004 V printed as 1.98).
     - high
     - Built: every figure prints 10 significant digits (gt_meas.fig), and every waveform that
       feeds one is written with 12 digits. The gt_bias rows that the rounding passed at ff_hot
       are listed in signoff/pending with their figures.
     - tests/test_meas_report.py; the device-voltage rows at every corner
   * - R20
     - Reach and amplitude read short of the lock edge.
     - medium
     - Not built yet (the next issue).
     - open
   * - R21, R22
     - Lock checks that cannot fail; a silent default for fine_vd.txt.
     - medium, low
     - Not built yet (the next issue).
     - open
   * - R23
     - Start-up judged against a mirror of the +60 deg run.
     - low
     - Built: every start-up run is judged against its own last 20 ns; the upper +60 deg run goes
       on to 2 us, so a late drift shows against its own final state.
     - startup row, every corner
   * - R24
     - Reference tolerance not stated.
     - low
     - Not built yet (the next issue).
     - open
   * - R25-R27
     - Quadrature mode: the crossing's side, a wrong-sequence lock, the error budget.
     - high
     - Not built yet (the quadrature issue).
     - open
   * - R28
     - Quad-mode current without the lean bias.
     - medium
     - Not built yet (needs the lean gt_bias: dividers at about 1 kOhm Thevenin).
     - open
   * - R29
     - The lean bias's settling and noise: vbs's network (about 34 pF) behind 1 kOhm settles
       within 10 mV only after 180-200 ns.
     - medium
     - Open: confirmed at block level (design failures 45): at 1 kOhm the vbs port and the
       switch channels reach 10 mV of final 181-199 ns after enable at the three corners; the
       fix planned is 500 Ohm Thevenin for vbs.
     - own row vbs_settle (startup bench's 2 us run: t_vbs_ns, vbs_lead_ns)
   * - D1
     - Datasheet conditions wider than its runs: pins near vdd at enable (ff_hot), regulator
       margins with the bypass on, the fine ratio at vdd/2, below the band at ss_cold.
     - low
     - Datasheet narrowed; the cases stated.
     - documents only
