#!/usr/bin/env python3
"""wide: command bench of grip-tandem's wide range (design review R5).

The steering is judged where the pair is used: at the two common modes of the tuning pins that
put the locked pair at the band's edges, 2400 and 2483.5 MHz (second review case 1), found first
with 100-ns runs (gt_meas.bandcm). At each, per side, two probes at 0.06 and 0.12 V predict the
lock edge, and a judged run at the prediction (then 0.95, 0.85, 0.7 of it while unlocked) gives
the reach (gt_meas.search.reach_search): 12 runs a corner when the first judged runs lock.
Each run: wide range, pins at vcm -+ Vd/2, enabled from the start with the 1 mV tank imbalance.
  probes: 150 ns, time step at most 10 ps (42 points a cycle); they only place the judged runs.
          Against 5 ps, a run at 22 deg moved 0.1 deg (tt, extracted core).
  judged: 300 ns, time step at most 5 ps, as every other bench; the figures come from these.
          Three locked judged runs at 67-80 deg (ss_cold, ff_hot), run to 400 ns, read within
          0.03 deg of their 400-ns phase over 250-300 ns, drifting 0.04 deg or less.
Lock and phase from the outputs, amplitude from the tanks, over the last 50 ns.
Prints reach_pos_deg and reach_neg_deg (the smaller reach of the two band edges: each the phase
of a side's locked judged run, a lower bound of the true reach, a few degrees short of the edge),
amp_min_v (the least tank amplitude over those runs, the nearest the edges) and each run.
A Vd that would take a pin outside 0..vdd counts as not locked and is not simulated.
Exits non-zero on any failed simulation or measurement.
"""
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from gt_meas import fig, osc  # noqa: E402
from gt_meas.deck import band_cms, env, pair_deck, run_cli, run_many  # noqa: E402
from gt_meas.search import reach_search  # noqa: E402
from gt_meas.wave import read_wrdata  # noqa: E402

EDGE = {2400.0: "lo", 2483.5: "hi"}   # names of the band's edges in the printed figures
SIDE = {+1: "pos", -1: "neg"}
OUTS = ["v(out1p)", "v(out1n)", "v(out2p)", "v(out2n)"]
TANKS = ["v(xdut.t1p)", "v(xdut.t1n)", "v(xdut.t2p)", "v(xdut.t2n)"]
# (stop, start of the saved part, largest step): only the last 70 ns are written
PROBE = ("150n", "80n", "10p")
JUDGED = ("300n", "230n", "5p")

BODY = """ven en_src 0 {vdd}
.ic v(xdut.t1p)={vdd+0.5m} v(xdut.t1n)={vdd-0.5m} v(xdut.t2p)={vdd+0.5m} v(xdut.t2n)={vdd-0.5m}
.control
save out1p out1n out2p out2n xdut.t1p xdut.t1n xdut.t2p xdut.t2n
tran 5p %s %s %s
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata wide.txt %s
.endc"""


@dataclass
class Result:
    locked: bool
    phase_deg: float
    amp_min_v: float


def measure(folder):
    w = read_wrdata(Path(folder) / "wide.txt", OUTS + TANKS)
    t = w["time"]
    d1 = w["v(out1p)"] - w["v(out1n)"]
    d2 = w["v(out2p)"] - w["v(out2n)"]
    lk = osc.lock(t, d1, d2)
    t1 = t[-1]
    t0 = t1 - osc.LOCK_WINDOW_S
    a1 = osc.amplitude(t, w["v(xdut.t1p)"] - w["v(xdut.t1n)"], t0, t1)
    a2 = osc.amplitude(t, w["v(xdut.t2p)"] - w["v(xdut.t2n)"], t0, t1)
    return Result(lk.locked, lk.phase_deg, min(a1, a2))


def main():
    out = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    cms, _ = band_cms(out)
    for target, (vcm, _f) in sorted(cms.items()):
        print(fig(f"vcm_{EDGE[target]}_v", vcm))
    count = [0]

    def batch(kind, timing):
        """Runs a batch of (key, Vd), key = (band edge, side); a Vd that would take a pin
        outside 0..vdd is not simulated and counts as not locked."""
        def run(vds):
            jobs, where = [], []
            for (key, vd) in vds:
                vcm = cms[key[0]][0]
                if not (0.0 <= vcm - abs(vd) / 2 and vcm + abs(vd) / 2 <= vdd):
                    where.append(None)
                    continue
                count[0] += 1
                params = {"vd": f"{vd:.6g}", "vt1": f"{{{vcm:.6g}-vd/2}}",
                          "vt2": f"{{{vcm:.6g}+vd/2}}", "rng": 0}
                deck = pair_deck(f"wide {kind} {count[0]}: vcm = {vcm:.4f} V, Vd = {vd:+.6g} V",
                                 params, BODY % (*timing, " ".join(OUTS + TANKS)))
                where.append(len(jobs))
                jobs.append((out / f"{kind}{count[0]:02d}", deck, ["wide.txt"]))
            folders = run_many(jobs, parallel=4)
            res = [measure(f) for f in folders]
            outs = []
            for (key, vd), w in zip(vds, where):
                vcm = cms[key[0]][0]
                if w is None:
                    print(f"# {kind}: vcm = {vcm:.4f} V, Vd = {vd:+.5f} V: a pin would leave "
                          f"0..vdd, not locked", flush=True)
                    outs.append(Result(False, float("nan"), float("nan")))
                    continue
                r = res[w]
                print(f"# {folders[w].name}: vcm = {vcm:.4f} V, Vd = {vd:+.5f} V, "
                      f"locked = {int(r.locked)}, phase = {r.phase_deg:+.2f} deg, "
                      f"amp = {r.amp_min_v:.3f} V", flush=True)
                outs.append(r)
            return outs
        return run

    keys = {(t, s): s for t in sorted(cms) for s in (+1, -1)}
    found = reach_search(batch("probe", PROBE), batch("run", JUDGED), keys)
    for (target, side), r in found.items():
        name = f"{EDGE[target]}_{SIDE[side]}"
        print(fig(f"edge_pred_{name}_mv", r.vd_pred * 1e3))
        print(fig(f"vd_{name}_mv", r.best.vd * 1e3))
        print(fig(f"reach_{name}_deg", r.best.phase_deg))
    print(fig("runs", count[0]))
    print(fig("reach_pos_deg", min(r.best.phase_deg for (t, s), r in found.items() if s > 0)))
    print(fig("reach_neg_deg", max(r.best.phase_deg for (t, s), r in found.items() if s < 0)))
    print(fig("amp_min_v", min(r.best.amp_v for r in found.values())))
    return 0


if __name__ == "__main__":
    run_cli(main, "wide")
