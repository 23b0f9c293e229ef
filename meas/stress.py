#!/usr/bin/env python3
"""stress: command bench of grip-tandem's device voltages (design review R1, second review case 2).

Runs, enabled from the start with the 1 mV tank imbalance (100 ns: the swing is full by 30 ns):
  - Vd = 0 with both tuning pins at 0 V and both at vdd, in the wide range and in the fine range;
  - the phase steered to +60 deg in each range, at vdd/2 common mode: the Vd of each is found
    with 150-ns runs (sine law, then secant: gt_meas.search.vd_for_phase) that save the stress
    nodes, and the search's last run, within 1 deg of the target, is the stress run. -60 deg is
    its mirror image (the cores swap roles, and every pair of both cores is listed), so it is not
    run: a whole run of commit 21029c0 ran both at every corner, and each -60 run's worst pair
    was the +60 run's device in the other core, within 3.5 mV (at most 1.566 V, ff_hot).
and two runs from the enable edge (second review R11), Vd = 0 at vdd/2, wide (1000 ns: past the
opening of the installed gt_bias's start-up bypass of the vbv/vbs low-pass) and fine (200 ns),
with the start-up bench's edge, imbalance and tank noise; and two to power-down while running
(en falls at 80 ns, 260 ns), Vd = 0 at vdd/2, wide and fine.
Then range switching while the pair runs (design review R13): one 440-ns run at the Vd of +60 deg
in the wide range, enabled from the start in the wide range; the range pin (its PWL source in
place of pair_tb.inc's vrng line, 100 ps edges, through the pin's 1 kOhm) goes to fine at 150 ns
and back to wide at 290 ns (edge midpoints), so one run switches both ways: wide to fine from
+60 deg, fine to wide from the fine range's phase at that Vd (sin(phase_fine) = sens_ratio *
sin(60 deg), about 13 deg at tt). Each segment must end locked over its last 50 ns. Relock time
(osc.relock): from the edge's midpoint to both output amplitudes within 1 dB and the phase within
5 deg of the segment's final value (its last 20 ns), to stay. Why these times (extracted core,
tt): the first wide segment settles within 0.05 deg by 110 ns; the fine one relocks in 16 ns and
is within 0.02 deg of final 35 ns after its edge (at ss_cold, with the range decode's slower
edges, a 100-ns fine segment still drifted 1.04 deg over its last 50 ns: it runs 140 ns); back
in wide the phase relocks in 14 ns but
overshoots by 0.7 deg and creeps back over about 80 ns (drift 0.64 deg over 50-100 ns after the
edge, 0.05 deg over 100-150 ns), so that segment runs 150 ns. The run saves the stress nodes and gt_bias's from
t = 0.
Prints vox_core_v and vox_bias_v, the largest |v(a) - v(b)| over the terminal pairs of
benches/stress_pairs.txt (gate-source, gate-drain, drain-source of the varactors, coupling
switches, divider switches, cross-coupled pairs, tails and buffer devices), over every run with
the switch run, and of every MOSFET of gt_bias (read from design/gt_bias.spice) over the wake
runs, and where each occurs; vox_bias_sw_v, gt_bias's over the switch run; vox_max_v, the largest
of them all; vox_off_v, every device's (core, buffers, gt_bias) over the power-down runs; the
steered runs' phases; relock_wf_ns, relock_fw_ns, relock_ns (the larger),
phase_fine_sw_deg and phase_wide_sw_deg (the fine and the last segment's final phases).
Exits non-zero on any failed simulation or measurement, a steered run that is not locked, or a
switch segment that does not end locked.
"""
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from gt_meas import MeasureError, benches, fig, osc  # noqa: E402
from gt_meas.deck import ROOT, core_probes, env, pair_deck, run_cli, run_many, steer  # noqa: E402

PAIRS = ROOT / "benches" / "stress_pairs.txt"
BIAS = ROOT / "design" / "gt_bias.spice"
BIAS_PORTS = {"ibias": "ibias", "en": "en", "range": "range", "vdd": "vdd",
              **{p: f"xdut.{p}" for p in ("vbn", "vbb", "vbv", "vbs", "enc", "rangei", "rangeb")}}
OUTS = ["v(out1p)", "v(out1n)", "v(out2p)", "v(out2n)"]


# from the enable edge: the start-up bench's edge and tank noise (see meas/startup.py)
WAKE = """ven en_src 0 pwl(0 0 100p 0 200p {vdd})
inz1 xdut.t1p xdut.t1n dc 0 trrandom(2 50p 0 0.74u 0)
inz2 xdut.t2p xdut.t2n dc 0 trrandom(2 50p 0 0.74u 0)"""


# to power-down while running: en falls at 80 ns (100 ps edge); 180 ns more for the biases'
# collapse and the hold-off's return (enbd rises about 100 ns after the edge)
OFF = "ven en_src 0 pwl(0 {vdd} 79.95n {vdd} 80.05n 0)"


# the wide-range wake run goes on past the installed gt_bias's bypass opening, 0.47-0.92 us
# after enable (ff_hot to ss_cold): 200 ns only once the lean bias without it is installed
WAKE_LONG = "1000n"


def body(nodes, name, wake=False, off=False, stop=None):
    cols = " ".join(f"v({n})" for n in nodes)
    drive = WAKE if wake else OFF if off else "ven en_src 0 {vdd}"
    stop = stop or ("200n" if wake else "260n" if off else "100n")
    return f"""{drive}
.ic v(xdut.t1p)={{vdd+0.5m}} v(xdut.t1n)={{vdd-0.5m}} v(xdut.t2p)={{vdd+0.5m}} v(xdut.t2n)={{vdd-0.5m}}
.control
setseed 11
save {" ".join(nodes)}
tran 5p {stop} 0 5p
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata {name} {cols}
.endc"""


# range switch run: wide, fine from T_SW1, wide again from T_SW2 (edge midpoints), to T_SW_END;
# the fine segment is 140 ns (at 100 ns it drifted 1.04 deg over its last 50 ns at ss_cold, the
# decode's slower edges); the last is 150 ns: back in wide, the phase's slow tail drifts 0.64 deg
# over 50-100 ns after the edge (tt)
T_SW1, T_SW2, T_SW_END = 150e-9, 290e-9, 440e-9
SW_EDGE_S = 100e-12
RANGE_LINE = re.compile(r"^vrng\s+rng_src\s+0\s+\{rng\*vdd\}\s*$", re.M)
SWITCH_BODY = """ven en_src 0 {vdd}
.ic v(xdut.t1p)={vdd+0.5m} v(xdut.t1n)={vdd-0.5m} v(xdut.t2p)={vdd+0.5m} v(xdut.t2n)={vdd-0.5m}
.control
save %s
tran 5p %.6gn 0 5p
rusage time
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata switch.txt %s
wrdata stress_sw_w.txt %s
.endc"""


def range_pwl(deck, t_sw1=T_SW1, t_sw2=T_SW2, edge=SW_EDGE_S):
    """The deck with the range pin's source a PWL: wide, fine at t_sw1, wide at t_sw2 (edge
    midpoints, `edge` long)."""
    e = 0.5 * edge * 1e9
    a, b = t_sw1 * 1e9, t_sw2 * 1e9
    pwl = (f"vrng rng_src 0 pwl(0 0 {a - e:.6g}n 0 {a + e:.6g}n {{vdd}} "
           f"{b - e:.6g}n {{vdd}} {b + e:.6g}n 0)")
    new, n = RANGE_LINE.subn(pwl, deck)
    if n != 1:
        raise MeasureError(f"range switch: {n} lines 'vrng rng_src 0 {{rng*vdd}}' in the deck, "
                           f"need one")
    return new


def switch_job(out, vd, vcm, nodes):
    """The range switch run at Vd, wide - fine - wide, saving `nodes` from t = 0."""
    p = {"vd": f"{vd:.6g}", "vt1": f"{{{vcm:.6g}-vd/2}}", "vt2": f"{{{vcm:.6g}+vd/2}}", "rng": 0}
    outs = " ".join(OUTS)
    body = SWITCH_BODY % (" ".join(nodes), T_SW_END * 1e9, outs,
                          " ".join(f"v({n})" for n in nodes))
    deck = range_pwl(pair_deck(f"stress sw_w: Vd = {vd:+.6g} V, wide - fine - wide", p, body))
    return (out / "sw_w", deck, ["switch.txt", "stress_sw_w.txt"])


def switch(path, t_sw1=T_SW1, t_sw2=T_SW2, t_end=T_SW_END, edge=SW_EDGE_S):
    """Figures of the range switch run: each segment, up to the next edge's start, must end
    locked; relock times (ns) from each edge's midpoint (osc.relock). The fine segment's phase
    must have the wide one's sign and a smaller size (sin(phase_fine) = sens_ratio *
    sin(phase_wide)): else the pin ran the wrong way. Returns {name: value} and (lock before the
    first edge, relock of each edge)."""
    t, d1, d2 = benches.load_pair(path)
    lk0 = osc.lock(*osc.segment(t, d1, d2, t[0], t_sw1 - edge / 2))
    if not lk0.locked:
        raise MeasureError(f"range switch: the wide segment before {t_sw1 * 1e9:.0f} ns does not "
                           f"end locked (drift {lk0.drift_deg:.2f} deg)")
    wf = osc.relock(t, d1, d2, t_sw1, t_sw2 - edge / 2)
    fw = osc.relock(t, d1, d2, t_sw2, t_end)
    ph_w, ph_f = lk0.phase_deg, wf.phase_deg
    if not (ph_w * ph_f > 0 and abs(ph_f) < abs(ph_w)):
        raise MeasureError(f"range switch: fine-range phase {ph_f:+.2f} deg after wide "
                           f"{ph_w:+.2f} deg: not the fine range's smaller phase of the same sign")
    figs = {"relock_wf_ns": wf.relock_s * 1e9, "relock_fw_ns": fw.relock_s * 1e9,
            "relock_ns": max(wf.relock_s, fw.relock_s) * 1e9,
            "phase_fine_sw_deg": ph_f, "phase_wide_sw_deg": fw.phase_deg}
    return figs, (lk0, wf, fw)


def job(out, tag, vt1, vt2, rng, nodes, wake=False, off=False, stop=None):
    p = {"vt1": vt1, "vt2": vt2, "rng": rng}
    name = f"stress_{tag}.txt"
    return (out / tag, pair_deck(f"stress {tag}", p, body(nodes, name, wake, off, stop)), [name])


def main():
    out = Path(env("SIGNOFF_DIR"))
    pairs = benches.stress_pairs(PAIRS)
    # inner nets of gt_core as the netlist names them (schematic or extracted)
    names = core_probes({n for pr in pairs for n in pr}, Path(env("SIGNOFF_NETLIST")).read_text())
    pairs = [(names[a], names[b]) for a, b in pairs]
    bias = benches.mos_pairs(BIAS, "xdut.xbias", BIAS_PORTS)
    nodes = sorted({n for pr in pairs for n in pr if n != "0"} | {o[2:-1] for o in OUTS})
    # gt_bias moves from the enable edge and at a range switch: its nodes are saved in those runs
    wake_nodes = sorted(set(nodes) | {n for pr in bias for n in pr if n != "0"})
    vdd = float(env("SIGNOFF_VDD"))
    # the Vd of +60 deg in each range, at vdd/2 common mode (-60 deg: the mirror image)
    vcm = vdd / 2
    spec_w, spec_f = [(f"p60_{tag}", vcm, r, 60.0) for r, tag in ((0, "w"), (1, "f"))]
    jobs = [job(out, "lo_w", 0, 0, 0, nodes), job(out, "hi_w", "{vdd}", "{vdd}", 0, nodes),
            job(out, "lo_f", 0, 0, 1, nodes), job(out, "hi_f", "{vdd}", "{vdd}", 1, nodes),
            job(out, "wake_w", "{vdd/2}", "{vdd/2}", 0, wake_nodes, True, stop=WAKE_LONG),
            job(out, "wake_f", "{vdd/2}", "{vdd/2}", 1, wake_nodes, True),
            job(out, "off_w", "{vdd/2}", "{vdd/2}", 0, wake_nodes, off=True),
            job(out, "off_f", "{vdd/2}", "{vdd/2}", 1, wake_nodes, off=True)]

    def wide_then_switch():
        found_w = steer(out, [spec_w], 1, nodes)
        (folder,) = run_many([switch_job(out, found_w["p60_w"][0], vcm, wake_nodes)], 1)
        return found_w, folder

    # the two searches (one thread each; the wide one, then the switch run) and the eight fixed
    # runs (two at a time) side by side
    with ThreadPoolExecutor(max_workers=3) as ex:
        wide = ex.submit(wide_then_switch)
        fine = ex.submit(steer, out, [spec_f], 1, nodes)
        fixed = ex.submit(run_many, jobs, 2)
        (found, sw), folders = wide.result(), fixed.result()
        found.update(fine.result())
    files = [f / f"stress_{f.name}.txt" for f in folders]
    for key in sorted(found):
        vd, ph, runs, last = found[key]
        print(fig(f"phase_{key}_deg", ph))
        print(fig(f"vd_{key}_mv", vd * 1e3))
        print(f"# {key}: {len(runs)} runs, the last ({last.name}) is the stress run")
        files.append(last / f"stress_{key}.txt")
    figs, (lk0, wf, fw) = switch(sw / "switch.txt")
    print(f"# sw_w: wide {lk0.phase_deg:+.2f} deg before {T_SW1 * 1e9:.0f} ns (end drift "
          f"{lk0.drift_deg:+.3f} deg), fine {wf.phase_deg:+.2f} deg before {T_SW2 * 1e9:.0f} ns, "
          f"wide {fw.phase_deg:+.2f} deg at {T_SW_END * 1e9:.0f} ns")
    for name, r in (("wide to fine", wf), ("fine to wide", fw)):
        st = r.settle
        print(f"# sw_w {name}: amplitudes {st.amp1_s * 1e9:.2f}, {st.amp2_s * 1e9:.2f} ns, "
              f"phase {st.phase_s * 1e9:.2f} ns; end drift {r.lock.drift_deg:+.3f} deg, "
              f"periods {r.lock.period_diff_rel * 100:.4f} % apart")
    cpu = re.findall(r"Total analysis time \(seconds\) = (\S+)", (sw / "run.log").read_text())
    print(f"# sw_w: ngspice analysis {cpu[-1] if cpu else '?'} s")
    for k, v in figs.items():
        print(fig(k, v))
    sw_file = sw / "stress_sw_w.txt"
    files.append(sw_file)
    wakes = [f for f in files if f.stem.startswith("stress_wake_")]
    offs = [f for f in files if f.stem.startswith("stress_off_")]
    if len(offs) != 2:
        raise MeasureError(f"{len(offs)} power-down runs, expected 2")
    # the power-down runs have a figure of their own, over every device of core, buffers and bias
    [(_n, v_oc)], (run_o, a_o, b_o) = benches.stress(out, files=offs, pairs=pairs)
    [(_n, v_ob)], (run_p, a_p, b_p) = benches.stress(out, files=offs, pairs=bias)
    files = [f for f in files if f not in offs]
    [(_n, v_core)], (run_c, a_c, b_c) = benches.stress(out, files=files, pairs=pairs)
    [(_n, v_bias)], (run_b, a_b, b_b) = benches.stress(out, files=wakes, pairs=bias)
    # gt_bias in the switch run (its range decode switches twice), a figure of its own
    [(_n, v_bsw)], (_r, a_s, b_s) = benches.stress(out, files=[sw_file], pairs=bias)
    print(f"# core and buffers: largest {v_core:.4f} V in run {run_c[len('stress_'):]}: {a_c} - {b_c}")
    print(f"# gt_bias: largest {v_bias:.4f} V in run {run_b[len('stress_'):]}: {a_b} - {b_b}")
    print(f"# gt_bias in the switch run: largest {v_bsw:.4f} V: {a_s} - {b_s}")
    print(fig("vox_core_v", v_core))
    print(fig("vox_bias_v", v_bias))
    print(fig("vox_bias_sw_v", v_bsw))
    print(f"# power-down runs: core and buffers {v_oc:.4f} V ({run_o[len('stress_'):]}: {a_o} - "
          f"{b_o}), gt_bias {v_ob:.4f} V ({run_p[len('stress_'):]}: {a_p} - {b_p})")
    print(fig("vox_off_v", max(v_oc, v_ob)))
    print(fig("vox_max_v", max(v_core, v_bias, v_bsw, v_oc, v_ob)))
    return 0


if __name__ == "__main__":
    run_cli(main, "stress")
