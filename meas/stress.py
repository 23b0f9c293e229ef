#!/usr/bin/env python3
"""stress: command bench of grip-tandem's device voltages (design review R1, second review case 2).

Runs, enabled from the start with the 1 mV tank imbalance (150 ns, or 200 ns steered):
  - Vd = 0 with both tuning pins at 0 V and both at vdd, in the wide range and in the fine range;
  - the phase steered to +60 deg in each range, at vdd/2 common mode: the Vd of each is found
    with 200-ns runs (sine law, then secant: gt_meas.search.vd_for_phase) that save the stress
    nodes, and the search's last run, within 1 deg of the target, is the stress run. -60 deg is
    its mirror image (the cores swap roles, and every pair of both cores is listed), so it is not
    run: a whole run of commit 21029c0 ran both at every corner, and each -60 run's worst pair
    was the +60 run's device in the other core, within 3.5 mV (at most 1.566 V, ff_hot).
and two runs from the enable edge (second review R11), Vd = 0 at vdd/2, wide and fine, 200 ns,
with the start-up bench's edge, imbalance and tank noise.
Prints vox_max_v, the largest |v(a) - v(b)| over the terminal pairs of benches/stress_pairs.txt
(gate-source, gate-drain, drain-source of the varactors, coupling switches, divider switches,
cross-coupled pairs, tails and buffer devices) and of every MOSFET of gt_bias (read from
design/gt_bias.spice), over every run, and where it occurs; and the steered runs' phases.
Exits non-zero on any failed simulation or measurement, or a steered run that is not locked.
"""
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from gt_meas import benches  # noqa: E402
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


def body(nodes, name, wake=False):
    cols = " ".join(f"v({n})" for n in nodes)
    return f"""{WAKE if wake else "ven en_src 0 {vdd}"}
.ic v(xdut.t1p)={{vdd+0.5m}} v(xdut.t1n)={{vdd-0.5m}} v(xdut.t2p)={{vdd+0.5m}} v(xdut.t2n)={{vdd-0.5m}}
.control
setseed 11
save {" ".join(nodes)}
tran 5p {"200n" if wake else "150n"} 0 5p
set wr_singlescale
set wr_vecnames
option numdgt=6
wrdata {name} {cols}
.endc"""


def job(out, tag, vt1, vt2, rng, nodes, wake=False):
    p = {"vt1": vt1, "vt2": vt2, "rng": rng}
    name = f"stress_{tag}.txt"
    return (out / tag, pair_deck(f"stress {tag}", p, body(nodes, name, wake)), [name])


def main():
    out = Path(env("SIGNOFF_DIR"))
    pairs = benches.stress_pairs(PAIRS)
    # inner nets of gt_core as the netlist names them (schematic or extracted)
    names = core_probes({n for pr in pairs for n in pr}, Path(env("SIGNOFF_NETLIST")).read_text())
    pairs = [(names[a], names[b]) for a, b in pairs]
    bias = benches.mos_pairs(BIAS, "xdut.xbias", BIAS_PORTS)
    nodes = sorted({n for pr in pairs for n in pr if n != "0"} | {o[2:-1] for o in OUTS})
    # gt_bias moves only from the enable edge: its nodes are saved in the wake runs alone
    wake_nodes = sorted(set(nodes) | {n for pr in bias for n in pr if n != "0"})
    vdd = float(env("SIGNOFF_VDD"))
    # the Vd of +60 deg in each range, at vdd/2 common mode (-60 deg: the mirror image)
    specs = [(f"p60_{tag}", vdd / 2, r, 60.0) for r, tag in ((0, "w"), (1, "f"))]
    jobs = [job(out, "lo_w", 0, 0, 0, nodes), job(out, "hi_w", "{vdd}", "{vdd}", 0, nodes),
            job(out, "lo_f", 0, 0, 1, nodes), job(out, "hi_f", "{vdd}", "{vdd}", 1, nodes),
            job(out, "wake_w", "{vdd/2}", "{vdd/2}", 0, wake_nodes, True),
            job(out, "wake_f", "{vdd/2}", "{vdd/2}", 1, wake_nodes, True)]
    # the two searches (one thread each) and the six fixed runs (two at a time) side by side
    with ThreadPoolExecutor(max_workers=2) as ex:
        searches = ex.submit(steer, out, specs, 2, nodes)
        fixed = ex.submit(run_many, jobs, 2)
        found, folders = searches.result(), fixed.result()
    files = [f / f"stress_{f.name}.txt" for f in folders]
    for key in sorted(found):
        vd, ph, runs, last = found[key]
        print(f"phase_{key}_deg = {ph:.4g}")
        print(f"vd_{key}_mv = {vd * 1e3:.5g}")
        print(f"# {key}: {len(runs)} runs, the last ({last.name}) is the stress run")
        files.append(last / f"stress_{key}.txt")
    wakes = [f for f in files if f.stem.startswith("stress_wake_")]
    [(_n, v_core)], (run_c, a_c, b_c) = benches.stress(out, files=files, pairs=pairs)
    [(_n, v_bias)], (run_b, a_b, b_b) = benches.stress(out, files=wakes, pairs=bias)
    print(f"# core and buffers: largest {v_core:.4f} V in run {run_c[len('stress_'):]}: {a_c} - {b_c}")
    print(f"# gt_bias: largest {v_bias:.4f} V in run {run_b[len('stress_'):]}: {a_b} - {b_b}")
    print(f"vox_core_v = {v_core:.5g}")
    print(f"vox_bias_v = {v_bias:.5g}")
    print(f"vox_max_v = {max(v_core, v_bias):.5g}")
    return 0


if __name__ == "__main__":
    run_cli(main, "stress")
