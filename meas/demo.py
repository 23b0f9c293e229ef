#!/usr/bin/env python3
"""make demo: grip-tandem at typical (tt, 1.8 V, 27 C), wide range, at a few differential tunings.

Runs the whole pair (gt_core as drawn and extracted by make layout, gt_bias and the buffers'
schematics) in plain ngspice with the kit's typical models, two runs at a time, 150 ns each,
and prints each run's locked frequency, phase and least tank amplitude over the last 50 ns. Its runs are in build/demo/. It is a demonstration, not a
sign-off: `signoff run` (make test) is.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from gt_meas import osc  # noqa: E402
from gt_meas.deck import ROOT, pair_deck, plain_setup, run_cli, run_many  # noqa: E402
from gt_meas.wave import read_wrdata  # noqa: E402

VDS = (-0.10, -0.06, 0.0, 0.06, 0.10)
COLS = ["v(out1p)", "v(out1n)", "v(out2p)", "v(out2n)",
        "v(xdut.t1p)", "v(xdut.t1n)", "v(xdut.t2p)", "v(xdut.t2n)"]
BODY = """ven en_src 0 {vdd}
.ic v(xdut.t1p)={vdd+0.5m} v(xdut.t1n)={vdd-0.5m} v(xdut.t2p)={vdd+0.5m} v(xdut.t2n)={vdd-0.5m}
.control
save out1p out1n out2p out2n xdut.t1p xdut.t1n xdut.t2p xdut.t2n
tran 5p 150n 80n 5p
set wr_singlescale
set wr_vecnames
wrdata demo.txt %s
.endc""" % " ".join(COLS)


def main():
    out = plain_setup(ROOT / "build" / "demo", extracted=True)
    jobs = []
    for vd in VDS:
        p = {"vd": f"{vd:.6g}", "vt1": "{vdd/2-vd/2}", "vt2": "{vdd/2+vd/2}", "rng": 0}
        jobs.append((out / f"vd_{vd * 1e3:+04.0f}mV", pair_deck(f"demo Vd = {vd}", p, BODY),
                     ["demo.txt"]))
    print("grip-tandem demo: tt, 1.8 V, 27 C, wide range, schematic (plain ngspice)")
    print(f"{'Vd (mV)':>8} {'locked':>6} {'f (MHz)':>9} {'phase (deg)':>11} {'amp (V pk)':>10}")
    for vd, f in zip(VDS, run_many(jobs)):
        w = read_wrdata(f / "demo.txt", COLS)
        t = w["time"]
        lk = osc.lock(t, w["v(out1p)"] - w["v(out1n)"], w["v(out2p)"] - w["v(out2n)"])
        a = min(osc.amplitude(t, w[f"v(xdut.t{k}p)"] - w[f"v(xdut.t{k}n)"], t[-1] - 50e-9, t[-1])
                for k in (1, 2))
        print(f"{vd * 1e3:8.0f} {int(lk.locked):6d} {lk.freq1_hz * 1e-6:9.1f} "
              f"{lk.phase_deg:11.2f} {a:10.3f}")
    return 0


if __name__ == "__main__":
    run_cli(main, "demo")
