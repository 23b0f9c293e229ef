#!/usr/bin/env python3
"""stress: command bench of grip-tandem's device voltages (design review R1, second review case 2).

Runs, each 150 ns, enabled from the start with the 1 mV tank imbalance:
  - Vd = 0 with both tuning pins at 0 V and both at vdd, in the wide range and in the fine range;
  - the phase steered to +60 and -60 deg in each range, at vdd/2 common mode: the Vd of each is
    found first with 200-ns runs (sine law, then secant: gt_meas.search.vd_for_phase), then the
    stress run is made there.
Prints vox_max_v, the largest |v(a) - v(b)| over the terminal pairs of benches/stress_pairs.txt
(gate-source, gate-drain, drain-source of the varactors, coupling switches, cross-coupled pairs,
tails and buffer devices) over every run, and where it occurs; and the steered runs' phases.
Exits non-zero on any failed simulation or measurement, or a steered run that is not locked.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from gt_meas import benches  # noqa: E402
from gt_meas.deck import ROOT, env, pair_deck, run_cli, run_many, steer  # noqa: E402

PAIRS = ROOT / "benches" / "stress_pairs.txt"
OUTS = ["v(out1p)", "v(out1n)", "v(out2p)", "v(out2n)"]


def body(nodes, name):
    cols = " ".join(f"v({n})" for n in nodes)
    return f"""ven en_src 0 {{vdd}}
.ic v(xdut.t1p)={{vdd+0.5m}} v(xdut.t1n)={{vdd-0.5m}} v(xdut.t2p)={{vdd+0.5m}} v(xdut.t2n)={{vdd-0.5m}}
.control
save {" ".join(nodes)}
tran 5p 150n 0 5p
set wr_singlescale
set wr_vecnames
option numdgt=6
wrdata {name} {cols}
.endc"""


def job(out, tag, vt1, vt2, rng, nodes):
    p = {"vt1": vt1, "vt2": vt2, "rng": rng}
    name = f"stress_{tag}.txt"
    return (out / tag, pair_deck(f"stress {tag}", p, body(nodes, name)), [name])


def main():
    out = Path(env("SIGNOFF_DIR"))
    pairs = benches.stress_pairs(PAIRS)
    nodes = sorted({n for pr in pairs for n in pr if n != "0"} | {o[2:-1] for o in OUTS})
    half = lambda vd: ("{vdd/2-%.6g}" % (vd / 2), "{vdd/2+%.6g}" % (vd / 2))  # noqa: E731
    vdd = float(env("SIGNOFF_VDD"))
    # the Vd of +60 and -60 deg in each range, at vdd/2 common mode
    specs = [(f"{pn}60_{tag}", vdd / 2, r, sign * 60.0)
             for r, tag in ((0, "w"), (1, "f")) for sign, pn in ((1, "p"), (-1, "n"))]
    found = steer(out, specs)
    jobs = [job(out, "lo_w", 0, 0, 0, nodes), job(out, "hi_w", "{vdd}", "{vdd}", 0, nodes),
            job(out, "lo_f", 0, 0, 1, nodes), job(out, "hi_f", "{vdd}", "{vdd}", 1, nodes)]
    for key, r in ((k, rr) for k, _v, rr, _t in specs):
        jobs.append(job(out, key, *half(found[key][0]), r, nodes))
    folders = run_many(jobs)
    for key in sorted(found):
        vd, ph, _runs, _f = found[key]
        ph_run = benches.locked_lock(out / key / f"stress_{key}.txt").phase_deg
        print(f"phase_{key}_deg = {ph_run:.4g}")
        print(f"vd_{key}_mv = {vd * 1e3:.5g}")
    files = [f / f"stress_{f.name}.txt" for f in folders]
    figs, (run, a, b) = benches.stress(out, PAIRS, files)
    print(f"# largest in run {run[len('stress_'):]}: {a} - {b}")
    for name, v in figs:
        print(f"{name} = {v:.5g}")
    return 0


if __name__ == "__main__":
    run_cli(main, "stress")
