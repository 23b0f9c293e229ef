#!/usr/bin/env python3
"""startup: command bench of grip-tandem's wake-up (design review R8).

1. One run in the wide range at Vd = VD0 (enabled from the start, 150 ns) gives this corner's
   slope: Vd(60 deg) = VD0 * sin(60 deg) / sin(phase).
2. Start-up runs from the enable edge (en rises 0.1-0.2 ns through the pin's 1 kOhm; t_enable is
   its midpoint) with the fixed 1 mV imbalance on each tank (.ic), at +Vd(60), -Vd(60) (wide) and
   at Vd = 0 in the fine range, each with three fixed trrandom seeds, 400 ns each.
   Each tank also carries a trrandom current: gaussian, a new value every 50 ps, sigma = 0.74 uA,
   the thermal noise of the tank's Rp,diff (about 300 Ohm) over the 10 GHz bandwidth of that step,
   sqrt(4 k T / Rp * 1 / (2 * 50 ps)) at 300 K (sized from Rp, not from a .noise run). It keeps a
   realistic seed on the tanks until the pair has gain.
Prints t_settle_ns (the worst run: both amplitudes within 1 dB and the phase within 5 deg of final,
to stay), and each run's time. Exits non-zero on any failed simulation or measurement.
"""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from gt_meas import MeasureError, benches  # noqa: E402
from gt_meas.deck import env, pair_deck, run_many  # noqa: E402

VD0 = 0.06
SEEDS = (11, 23, 37)
T_ENABLE = 0.15e-9
OUTS = "v(out1p) v(out1n) v(out2p) v(out2n)"

SLOPE_BODY = """ven en_src 0 {vdd}
.ic v(xdut.t1p)={vdd+0.5m} v(xdut.t1n)={vdd-0.5m} v(xdut.t2p)={vdd+0.5m} v(xdut.t2n)={vdd-0.5m}
.control
save out1p out1n out2p out2n
tran 5p 150n 0 5p
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata slope.txt %s
.endc""" % OUTS

START_BODY = """ven en_src 0 pwl(0 0 100p 0 200p {vdd})
.ic v(xdut.t1p)={vdd+0.5m} v(xdut.t1n)={vdd-0.5m} v(xdut.t2p)={vdd+0.5m} v(xdut.t2n)={vdd-0.5m}
* tank noise seeds (bench only): 0.74 uA rms, a new value every 50 ps
inz1 xdut.t1p xdut.t1n dc 0 trrandom(2 50p 0 0.74u 0)
inz2 xdut.t2p xdut.t2n dc 0 trrandom(2 50p 0 0.74u 0)
.control
setseed %d
save out1p out1n out2p out2n
tran 5p 400n 0 5p
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata %s %s
.endc"""


def main():
    out = Path(env("SIGNOFF_DIR"))
    params = {"vd": f"{VD0:.6g}", "vt1": "{vdd/2-vd/2}", "vt2": "{vdd/2+vd/2}", "rng": 0}
    (f,) = run_many([(out / "slope", pair_deck("startup: slope run", params, SLOPE_BODY),
                      ["slope.txt"])])
    ph = benches.locked_lock(f / "slope.txt").phase_deg
    if not 5.0 < ph < 85.0:
        raise MeasureError(f"slope run: phase {ph:.2f} deg at Vd = {VD0} V, no usable slope")
    vd60 = VD0 * math.sin(math.radians(60.0)) / math.sin(math.radians(ph))
    print(f"vd60_mv = {vd60 * 1e3:.5g}")
    cases = [("wide_p60", vd60, 0), ("wide_n60", -vd60, 0), ("fine_0", 0.0, 1)]
    jobs = []
    for name, vd, rng in cases:
        for seed in SEEDS:
            tag = f"{name}_s{seed}"
            p = {"vd": f"{vd:.6g}", "vt1": "{vdd/2-vd/2}", "vt2": "{vdd/2+vd/2}", "rng": rng}
            body = START_BODY % (seed, f"startup_{tag}.txt", OUTS)
            jobs.append((out / tag, pair_deck(f"startup {tag}", p, body), [f"startup_{tag}.txt"]))
    folders = run_many(jobs)
    files = [fo / f"startup_{fo.name}.txt" for fo in folders]
    worst, per = benches.settle(files, T_ENABLE)
    for fi in files:
        print(f"settle_{fi.parent.name}_ns = {per[str(fi)]:.4g}")
    print(f"t_settle_ns = {worst:.5g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as exc:
        print(f"startup: {exc}", file=sys.stderr)
        sys.exit(2)
