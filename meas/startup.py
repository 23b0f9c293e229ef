#!/usr/bin/env python3
"""startup: command bench of grip-tandem's wake-up (design review R8).

0. The common modes of the tuning pins that put the locked pair at the band's edges, 2400 and
   2483.5 MHz, are found with 100-ns runs (gt_meas.bandcm; second review case 1). Every later
   step runs at both.
1. At each common mode, the Vd that steers the pair (enabled from the start, wide range) to
   60 deg within 1 deg: 150-ns runs, sine law then secant (gt_meas.search.vd_for_phase).
   -60 deg uses the same |Vd| (the network is symmetric); its start-up runs' final phases are
   printed.
2. Start-up runs from the enable edge (en rises 0.1-0.2 ns through the pin's 1 kOhm; t_enable is
   its midpoint) with the fixed 1 mV imbalance on each tank (.ic), at +Vd(60), -Vd(60) (wide) at
   both common modes and at Vd = 0 in the fine range at the lower one (at both, the two fine runs
   settled within 2.2 ns of each other at every corner, never the worst, in the clean-clone CI of
   8149343 and a whole run of commit 21029c0), 400 ns each (+Vd(60) at the upper common mode
   1000 ns, past the opening of gt_bias's start-up bypass), with one fixed trrandom seed: three
   seeds settled within 2 ns of each other at tt and 0.3 ns at ss, 85 C, 1.62 V, since the tuning
   node's recovery, not the start phase, sets the time (design review R14).
   Each tank also carries a trrandom current: gaussian, a new value every 50 ps, sigma = 0.74 uA,
   the thermal noise of the tank's Rp,diff (about 300 Ohm) over the 10 GHz bandwidth of that step,
   sqrt(4 k T / Rp * 1 / (2 * 50 ps)) at 300 K (sized from Rp, not from a .noise run). It keeps a
   realistic seed on the tanks until the pair has gain.
Prints t_settle_ns (the worst run: both amplitudes within 1 dB and the phase within 5 deg of final,
to stay), and each run's time. "Final" is the steady state, not the run's own end: for +-60 deg
the phase and amplitudes of the enabled-from-start run that found Vd(60) (mirrored for -60), for
Vd = 0 a phase of zero (the pair is symmetric at a corner) and the run's own final amplitudes;
so a drift slower than the run cannot pass for settled (the worst run settles by about
195 ns, so each run shows 200 ns of staying). Exits non-zero on any failed simulation or measurement.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from gt_meas import MeasureError, benches, fig, osc  # noqa: E402
from gt_meas.deck import band_cms, env, pair_deck, run_cli, run_many, steer  # noqa: E402

EDGE = {2400.0: "lo", 2483.5: "hi"}   # names of the band's edges in the printed figures
SEEDS = (11,)   # one seed: three settled within 2 ns of each other (tt; design review R14)
T_ENABLE = 0.15e-9
OUTS = "v(out1p) v(out1n) v(out2p) v(out2n)"
# 400 ns: at ss_hot_lv (a crossing) a +60 deg run still drifted 1.1 deg over 250-300 ns, past
#   the lock test; 0.12 deg over 350-400 ns
T_RUN_NS = 400
# gt_bias's vbv/vbs low-pass: its start-up bypass opens 0.47-0.92 us after enable (ff_hot to
# ss_cold); one run a corner goes past it, so a kick there cannot pass for settled
LONG_CASE, T_LONG_NS = "hi_wide_p60", 1000

START_BODY = """ven en_src 0 pwl(0 0 100p 0 200p {vdd})
.ic v(xdut.t1p)={vdd+0.5m} v(xdut.t1n)={vdd-0.5m} v(xdut.t2p)={vdd+0.5m} v(xdut.t2n)={vdd-0.5m}
* tank noise seeds (bench only): 0.74 uA rms, a new value every 50 ps
inz1 xdut.t1p xdut.t1n dc 0 trrandom(2 50p 0 0.74u 0)
inz2 xdut.t2p xdut.t2n dc 0 trrandom(2 50p 0 0.74u 0)
.control
setseed %d
save out1p out1n out2p out2n
tran 5p %dn 0 5p
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata %s %s
.endc"""


def main():
    out = Path(env("SIGNOFF_DIR"))
    cms, _ = band_cms(out)
    edges = [(EDGE[t], vcm) for t, (vcm, _f) in sorted(cms.items())]
    for name, vcm in edges:
        print(fig(f"vcm_{name}_v", vcm))
    found = steer(out, [(f"vd60_{name}", vcm, 0, 60.0) for name, vcm in edges])
    cases = []
    refs_of = {}
    for name, vcm in edges:
        vd60, ph, runs, folder = found[f"vd60_{name}"]
        # the steady state at +Vd(60) from that 150-ns run (enabled from the start); -Vd(60)
        # is its mirror image: the cores' roles and the phase's sign swap
        t, d1, d2 = benches.load_pair(folder / "freq.txt")
        a1, a2 = (osc.amplitude(t, d, t[-1] - 50e-9, t[-1]) for d in (d1, d2))
        refs_of[f"{name}_wide_p60"] = (a1, a2, ph)
        refs_of[f"{name}_wide_n60"] = (a2, a1, -ph)
        refs_of[f"{name}_fine_0"] = (None, None, 0.0)   # Vd = 0: zero by symmetry
        print(fig(f"vd60_{name}_mv", vd60 * 1e3))
        print(f"# {name}: {len(runs)} runs to find Vd(60 deg): phase {ph:.2f} deg")
        cases += [(f"{name}_wide_p60", vcm, vd60, 0), (f"{name}_wide_n60", vcm, -vd60, 0)]
        if name == "lo":
            cases.append((f"{name}_fine_0", vcm, 0.0, 1))
    jobs = []
    for name, vcm, vd, rng in cases:
        if not (0.0 <= vcm - abs(vd) / 2 and vcm + abs(vd) / 2 <= float(env("SIGNOFF_VDD"))):
            raise MeasureError(f"{name}: Vd = {vd:+.4f} V at {vcm:.4f} V takes a pin outside 0..vdd")
        for seed in SEEDS:
            tag = f"{name}_s{seed}"
            p = {"vd": f"{vd:.6g}", "vt1": f"{{{vcm:.6g}-vd/2}}", "vt2": f"{{{vcm:.6g}+vd/2}}",
                 "rng": rng}
            t_ns = T_LONG_NS if name == LONG_CASE else T_RUN_NS
            body = START_BODY % (seed, t_ns, f"startup_{tag}.txt", OUTS)
            jobs.append((out / tag, pair_deck(f"startup {tag}", p, body), [f"startup_{tag}.txt"]))
    folders = run_many(jobs, parallel=5)
    files = [fo / f"startup_{fo.name}.txt" for fo in folders]
    refs = {str(fi): refs_of[fi.parent.name.rsplit("_s", 1)[0]] for fi in files}
    worst, per = benches.settle(files, T_ENABLE, refs)
    for fi in files:
        print(fig(f"settle_{fi.parent.name}_ns", per[str(fi)]))
        print(f"# {fi.parent.name}: final phase {benches.lock_of(fi).phase_deg:+.2f} deg")
    print(fig("t_settle_ns", worst))
    return 0


if __name__ == "__main__":
    run_cli(main, "startup")
