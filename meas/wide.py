#!/usr/bin/env python3
"""wide: command bench of grip-tandem's wide range (design review R5).

The steering is judged where the pair is used: at the two common modes of the tuning pins that
put the locked pair at the band's edges, 2400 and 2483.5 MHz (second review case 1), found first
with 150-ns runs (gt_meas.bandcm). At each, per side, one run near 30 deg predicts the lock edge
Vd_e = Vd / sin(phase); the search then bisects inside 0.7-1.3 Vd_e until the bracket is <= 2 %
of Vd_e, and fails if the edge is not inside (gt_meas.search). Both sides run two at a time.
Each run: wide range, pins at vcm -+ Vd/2, enabled from the start with the 1 mV tank imbalance,
400 ns; lock and phase from the outputs, amplitude from the tanks, over the last 50 ns.
Prints reach_pos_deg and reach_neg_deg (the smaller reach of the two band edges: each is the
phase of the last locked run of a side, the one nearest its edge), amp_min_v (the least tank
amplitude over every locked run, including those nearest the edges) and the brackets.
Exits non-zero on any failed simulation or measurement.
"""
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from gt_meas import osc  # noqa: E402
from gt_meas.deck import band_cms, env, pair_deck, run_cli, run_many  # noqa: E402
from gt_meas.search import find_edges_both  # noqa: E402
from gt_meas.wave import read_wrdata  # noqa: E402

EDGE = {2400.0: "lo", 2483.5: "hi"}   # names of the band's edges in the printed figures
VD0 = 0.06          # first probe (V): about 30 deg at tt (fine bench: 0.5 deg/mV)
T_STOP = "400n"
T_SAVE = "330n"     # only the last 70 ns are written: lock and amplitude use the last 50 ns
OUTS = ["v(out1p)", "v(out1n)", "v(out2p)", "v(out2n)"]
TANKS = ["v(xdut.t1p)", "v(xdut.t1n)", "v(xdut.t2p)", "v(xdut.t2n)"]

BODY = """ven en_src 0 {vdd}
.ic v(xdut.t1p)={vdd+0.5m} v(xdut.t1n)={vdd-0.5m} v(xdut.t2p)={vdd+0.5m} v(xdut.t2n)={vdd-0.5m}
.control
save out1p out1n out2p out2n xdut.t1p xdut.t1n xdut.t2p xdut.t2n
tran 5p %s %s 5p
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata wide.txt %s
.endc""" % (T_STOP, T_SAVE, " ".join(OUTS + TANKS))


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
    count = [0]
    edges = {}
    for target, (vcm, f_mhz) in sorted(cms.items()):
        print(f"vcm_{EDGE[target]}_v = {vcm:.5g}")

        def run_pair(vds, vcm=vcm):
            # a Vd that would take a pin outside 0..vdd cannot be applied: it counts as not
            # reached (unlocked) and is not simulated
            inside = [0.0 <= vcm - abs(vd) / 2 and vcm + abs(vd) / 2 <= vdd for vd in vds]
            sims = [vd for vd, ok in zip(vds, inside) if ok]
            res = iter(simulate(sims, vcm) if sims else [])
            out_res = []
            for vd, ok in zip(vds, inside):
                if ok:
                    out_res.append(next(res))
                else:
                    print(f"# vcm = {vcm:.4f} V, Vd = {vd:+.5f} V: a pin would leave 0..vdd, "
                          f"not reached", flush=True)
                    out_res.append(Result(False, float("nan"), float("nan")))
            return out_res

        def simulate(vds, vcm):
            jobs = []
            for vd in vds:
                count[0] += 1
                params = {"vd": f"{vd:.6g}", "vt1": f"{{{vcm:.6g}-vd/2}}",
                          "vt2": f"{{{vcm:.6g}+vd/2}}", "rng": 0}
                deck = pair_deck(f"wide run {count[0]}: vcm = {vcm:.4f} V, Vd = {vd:+.6g} V",
                                 params, BODY)
                jobs.append((out / f"run{count[0]:02d}", deck, ["wide.txt"]))
            folders = run_many(jobs)
            res = [measure(f) for f in folders]
            for vd, f, r in zip(vds, folders, res):
                print(f"# {f.name}: vcm = {vcm:.4f} V, Vd = {vd:+.5f} V, locked = {int(r.locked)}, "
                      f"phase = {r.phase_deg:+.2f} deg, amp = {r.amp_min_v:.3f} V", flush=True)
            return res

        edges[target] = find_edges_both(run_pair, VD0)
    for target, (pos, neg) in sorted(edges.items()):
        t = EDGE[target]
        print(f"edge_{t}_pos_mv = {pos.lo * 1e3:.4g}")
        print(f"edge_{t}_neg_mv = {neg.lo * 1e3:.4g}")
        print(f"bracket_{t}_pos_mv = {(pos.hi - pos.lo) * 1e3:.3g}")
        print(f"bracket_{t}_neg_mv = {(neg.hi - neg.lo) * 1e3:.3g}")
        print(f"reach_{t}_pos_deg = {pos.reach_deg:.5g}")
        print(f"reach_{t}_neg_deg = {neg.reach_deg:.5g}")
    locked = [r for pn in edges.values() for e in pn for r in e.runs if r.locked]
    print(f"runs = {count[0]}")
    print(f"reach_pos_deg = {min(pn[0].reach_deg for pn in edges.values()):.5g}")
    print(f"reach_neg_deg = {max(pn[1].reach_deg for pn in edges.values()):.5g}")
    print(f"amp_min_v = {min(r.amp_v for r in locked):.5g}")
    return 0


if __name__ == "__main__":
    run_cli(main, "wide")
