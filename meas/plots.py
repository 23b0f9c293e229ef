#!/usr/bin/env python3
"""make plots: the datasheet's curves, from fresh runs of the whole pair at typical (tt, 1.8 V,
27 C) in plain ngspice, gt_core extracted (make layout), gt_bias and the buffers schematic, four
runs at a time; runs in build/plots/. Writes:
  doc/tuning.png   locked frequency against the common mode of the tuning pins (Vd = 0, wide)
  doc/startup.png  a start-up from the enable edge at the Vd of +60 deg (wide, found with
                   150-ns runs enabled from the start): tank amplitudes and phase
(phase against Vd, model and extracted pair: doc/model_phase.png, make sweep). These PNGs are
generated files: this script is their generator.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from gt_meas import osc  # noqa: E402
from gt_meas.deck import ROOT, pair_deck, plain_setup, run_cli, run_many, steer  # noqa: E402
from gt_meas.wave import read_wrdata  # noqa: E402

OUTS = ["v(out1p)", "v(out1n)", "v(out2p)", "v(out2n)"]
TANKS = ["v(xdut.t1p)", "v(xdut.t1n)", "v(xdut.t2p)", "v(xdut.t2n)"]


def body(tstop, tsave, name, en="{vdd}", seed=None):
    noise = "" if seed is None else (
        "inz1 xdut.t1p xdut.t1n dc 0 trrandom(2 50p 0 0.74u 0)\n"
        "inz2 xdut.t2p xdut.t2n dc 0 trrandom(2 50p 0 0.74u 0)\n")
    return f"""ven en_src 0 {en}
.ic v(xdut.t1p)={{vdd+0.5m}} v(xdut.t1n)={{vdd-0.5m}} v(xdut.t2p)={{vdd+0.5m}} v(xdut.t2n)={{vdd-0.5m}}
{noise}.control
{"" if seed is None else f"setseed {seed}"}
save out1p out1n out2p out2n xdut.t1p xdut.t1n xdut.t2p xdut.t2n
tran 5p {tstop} {tsave} 5p
set wr_singlescale
set wr_vecnames
wrdata {name} {" ".join(OUTS + TANKS)}
.endc"""


def job(out, tag, vcm, vd, rng, b):
    p = {"vd": f"{vd:.6g}", "vt1": f"{{{vcm:.6g}-vd/2}}", "vt2": f"{{{vcm:.6g}+vd/2}}", "rng": rng}
    return (out / tag, pair_deck(tag, p, b), ["w.txt"])


def lock_of(folder):
    w = read_wrdata(folder / "w.txt", OUTS + TANKS)
    t = w["time"]
    return osc.lock(t, w["v(out1p)"] - w["v(out1n)"], w["v(out2p)"] - w["v(out2n)"])


def main():
    out = plain_setup(ROOT / "build" / "plots", extracted=True)
    vdd = 1.8
    # tuning curve
    vcms = np.linspace(0.0, vdd, 10)
    folders = run_many([job(out, f"tune_{i}", v, 0.0, 0, body("100n", "40n", "w.txt"))
                        for i, v in enumerate(vcms)], parallel=4)
    f_mhz = [lock_of(f).freq1_hz * 1e-6 for f in folders]
    fig, ax = plt.subplots(figsize=(5, 3.2))
    ax.plot(vcms, f_mhz, "o-")
    ax.axhspan(2400, 2483.5, color="0.85")
    ax.set_xlabel("tuning common mode (V), Vd = 0")
    ax.set_ylabel("locked frequency (MHz)")
    ax.set_title("grip-tandem tuning, tt 1.8 V 27 C, gt_core extracted", fontsize=9)
    fig.tight_layout()
    fig.savefig(ROOT / "doc" / "tuning.png", dpi=110)
    # start-up at about +60 deg in the wide range
    vd60 = steer(out, [("vd60", vdd / 2, 0, 60.0)])["vd60"][0]
    (f,) = run_many([job(out, "startup", vdd / 2, vd60, 0,
                         body("300n", "0", "w.txt", en="pwl(0 0 100p 0 200p {vdd})", seed=11))])
    w = read_wrdata(f / "w.txt", OUTS + TANKS)
    t = w["time"]
    d1, d2 = w["v(out1p)"] - w["v(out1n)"], w["v(out2p)"] - w["v(out2n)"]
    tc1, tc2 = osc.rising_crossings(t, d1), osc.rising_crossings(t, d2)
    ts, _te, pdeg = osc.cycle_phase(tc1, tc2)
    ph = [(a * 1e9, b) for a, b in zip(ts, pdeg) if np.isfinite(b)]
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(5, 4.2), sharex=True)
    for kk, lab in ((1, "tank 1"), (2, "tank 2")):
        ts_, _te, amp = osc.cycle_amplitude(t, w[f"v(xdut.t{kk}p)"] - w[f"v(xdut.t{kk}n)"])
        a1.plot(np.asarray(ts_) * 1e9, amp, label=lab)
    a1.set_ylabel("amplitude (V pk diff)")
    a1.legend(fontsize=8)
    a2.plot(*zip(*ph))
    a2.set_ylabel("phase (deg)")
    a2.set_xlabel("time (ns); enable edge at 0.15 ns")
    a1.set_title(f"grip-tandem start-up, Vd = {vd60 * 1e3:.0f} mV (wide), tt, gt_core extracted",
                 fontsize=9)
    fig.tight_layout()
    fig.savefig(ROOT / "doc" / "startup.png", dpi=110)
    print("wrote doc/tuning.png, doc/startup.png")
    return 0


if __name__ == "__main__":
    run_cli(main, "plots")
