#!/usr/bin/env python3
"""startup: command bench of grip-tandem's wake-up (design review R8, R23, R29).

At the two common modes that put the locked pair at the band's edges (gt_meas.bandcm), the Vd of
+60 deg is found with 150-ns runs enabled from the start (gt_meas.search.vd_for_phase). The
start-up runs go from the enable edge, with a 1 mV imbalance and a noise current on each tank:
+-Vd(60) in the wide range at both common modes and Vd = 0 in the fine range at the lower one.
Each must end locked, and is judged against its own final state (its last 20 ns): both
amplitudes within 1 dB and the phase within 5 deg, to stay. One run, +Vd(60) at the upper
common mode, lasts 2 us and saves the vbs network.
Prints t_settle_ns (the worst run), each run's time, t_vbs_ns (from the enable edge, every vbs
node's level within 10 mV of its own final level, to stay: gt_meas.levels) and vbs_lead_ns =
t_settle_ns - t_vbs_ns. Exits non-zero on any failed simulation or measurement.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from gt_meas import MeasureError, benches, fig  # noqa: E402
from gt_meas.deck import band_cms, core_probes, env, pair_deck, run_cli, run_many, steer  # noqa: E402
from gt_meas.levels import LEVEL_TOL_V, nodes_settle  # noqa: E402

EDGE = {2400.0: "lo", 2483.5: "hi"}   # names of the band's edges in the printed figures
SEEDS = (11,)   # one seed: three settled within 2 ns of each other (tt; design review R14)
T_ENABLE = 0.15e-9                    # midpoint of the enable edge
OUTS = "v(out1p) v(out1n) v(out2p) v(out2n)"
# 400 ns: at ss_hot_lv (a crossing) a +60 deg run still drifted 1.1 deg over 250-300 ns, past
#   the lock test; 0.12 deg over 350-400 ns
T_RUN_NS = 400
# 2 us, one run a corner: a late drift of bias or tuning shows against the run's own end
#   (gt_bias's old start-up bypass opened 0.47-0.92 us after enable)
LONG_CASE, T_LONG_NS = "hi_wide_p60", 2000
# the vbs network: bias port, segment-B varactor gates, coupler switch terminals
VBS_NODES = ["xdut.vbs", *(f"xdut.xcore.{x}.{n}" for x in ("x1", "x2") for n in ("gb1", "gb2")),
             *(f"xdut.xcore.xc.{n}" for n in ("xp", "yp", "xn", "yn"))]
PARALLEL = 3   # the 2-us run first: it alone sets the wall time

# tank noise seeds: gaussian, a new value every 50 ps, 0.74 uA rms: the thermal noise of the
# tank's Rp,diff (about 300 Ohm) over that step's 10 GHz, sqrt(4 k T / Rp / (2 * 50 ps))
START_BODY = """ven en_src 0 pwl(0 0 100p 0 200p {vdd})
.ic v(xdut.t1p)={vdd+0.5m} v(xdut.t1n)={vdd-0.5m} v(xdut.t2p)={vdd+0.5m} v(xdut.t2n)={vdd-0.5m}
* tank noise seeds (bench only): 0.74 uA rms, a new value every 50 ps
inz1 xdut.t1p xdut.t1n dc 0 trrandom(2 50p 0 0.74u 0)
inz2 xdut.t2p xdut.t2n dc 0 trrandom(2 50p 0 0.74u 0)
.control
setseed %d
save out1p out1n out2p out2n%s
tran 5p %dn 0 5p
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata %s %s%s
.endc"""


def start_body(seed, t_ns, tag, vbs=None):
    """The start-up run's source and control section; with `vbs` (node names) it also saves
    them and writes vbs_TAG.txt."""
    save = "".join(f" {n}" for n in vbs or [])
    extra = f"\nwrdata vbs_{tag}.txt " + " ".join(f"v({n})" for n in vbs) if vbs else ""
    return START_BODY % (seed, save, t_ns, f"startup_{tag}.txt", OUTS, extra)


def main():
    out = Path(env("SIGNOFF_DIR"))
    probes = core_probes(VBS_NODES, Path(env("SIGNOFF_NETLIST")).read_text())
    vbs = [probes[n] for n in VBS_NODES]
    cms, _ = band_cms(out)
    edges = [(EDGE[t], vcm) for t, (vcm, _f) in sorted(cms.items())]
    for name, vcm in edges:
        print(fig(f"vcm_{name}_v", vcm))
    found = steer(out, [(f"vd60_{name}", vcm, 0, 60.0) for name, vcm in edges])
    cases = []
    for name, vcm in edges:
        vd60, ph, runs, _folder = found[f"vd60_{name}"]
        print(fig(f"vd60_{name}_mv", vd60 * 1e3))
        print(f"# {name}: {len(runs)} runs to find Vd(60 deg): phase {ph:.2f} deg")
        cases += [(f"{name}_wide_p60", vcm, vd60, 0), (f"{name}_wide_n60", vcm, -vd60, 0)]
        # the fine run at the lower edge only: at both, the two settled within 2.2 ns of each
        # other, never the worst (clean-clone CI of 8149343, whole run of 21029c0)
        if name == "lo":
            cases.append((f"{name}_fine_0", vcm, 0.0, 1))
    cases.sort(key=lambda c: c[0] != LONG_CASE)
    if cases[0][0] != LONG_CASE:
        raise MeasureError(f"no start-up case {LONG_CASE}")
    jobs = []
    for name, vcm, vd, rng in cases:
        if not (0.0 <= vcm - abs(vd) / 2 and vcm + abs(vd) / 2 <= float(env("SIGNOFF_VDD"))):
            raise MeasureError(f"{name}: Vd = {vd:+.4f} V at {vcm:.4f} V takes a pin outside 0..vdd")
        for seed in SEEDS:
            tag = f"{name}_s{seed}"
            p = {"vd": f"{vd:.6g}", "vt1": f"{{{vcm:.6g}-vd/2}}", "vt2": f"{{{vcm:.6g}+vd/2}}",
                 "rng": rng}
            long = name == LONG_CASE
            body = start_body(seed, T_LONG_NS if long else T_RUN_NS, tag, vbs if long else None)
            products = [f"startup_{tag}.txt"] + ([f"vbs_{tag}.txt"] if long else [])
            jobs.append((out / tag, pair_deck(f"startup {tag}", p, body), products))
    folders = run_many(jobs, parallel=PARALLEL)
    files = [fo / f"startup_{fo.name}.txt" for fo in folders]
    # each run: locked at its end, judged against its own last 20 ns
    worst, per = benches.settle(files, T_ENABLE)
    for fi in files:
        print(fig(f"settle_{fi.parent.name}_ns", per[str(fi)]))
        print(f"# {fi.parent.name}: final phase {benches.lock_of(fi).phase_deg:+.2f} deg")
    print(fig("t_settle_ns", worst))
    # the vbs network of the long run, its levels averaged over the locked period
    long_dir = folders[0]
    lk = benches.lock_of(long_dir / f"startup_{long_dir.name}.txt")
    cols = [f"v({n})" for n in vbs]
    t_vbs = nodes_settle(long_dir / f"vbs_{long_dir.name}.txt", cols, T_ENABLE,
                         period=lk.period1_s)
    for n, s in sorted(t_vbs.items(), key=lambda kv: -kv[1]):
        print(f"# {long_dir.name}: {n} within {LEVEL_TOL_V * 1e3:.0f} mV from {s * 1e9:.2f} ns")
    t_vbs_ns = max(t_vbs.values()) * 1e9
    print(fig("t_vbs_ns", t_vbs_ns))
    print(fig("vbs_lead_ns", worst - t_vbs_ns))
    return 0


if __name__ == "__main__":
    run_cli(main, "startup")
