"""Model sweeps (make sweep).

    build/venv/bin/python model/sweep.py DIR... [--out doc] [--sigma-f0-hz 5e5] [--draws 1000]

Each DIR holds one corner's model_data.json (written by the model bench). For each corner:
phase and amplitude against Vd in both ranges up to the lock edge, lock range against Rc,
the Vd = 0 offset spread over model draws, the inductor matching for +-5 deg, and phase noise
against offset with each term. Writes OUT/sweeps.md, OUT/model_phase.png, OUT/model_pn.png.
A corner whose data fail is recorded in sweeps.md; the script then exits 1.
"""
import argparse
import dataclasses
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from model import noise, vdp  # noqa: E402
from model.params import (RANGES, ModelError, l_matching_for, load_data,  # noqa: E402
                          lock_edge_vd, mismatch_spread, params_from_data, phase_error_deg,
                          predict, read_sweep)

EDGE_FRACTIONS = (0.0, 0.25, 0.5, 0.75, 0.9, 0.98)   # of the lock edge's Vd, table rows
GRID = 201                                          # plot points across the lock range
RC_SCALES = (0.5, 0.75, 1.0, 1.5, 2.0)
SIGMA_L = (0.0, 0.0025, 0.005, 0.01)
LIMIT_DEG = 5.0
OFFSETS = (1e5, 3e5, 1e6, 3e6, 1e7)
SEED = 1
FIG = (7.0, 4.5)                                    # inches at dpi 100: 700 x 450 px


def table(head, rows):
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    out += ["| " + " | ".join(r) + " |" for r in rows]
    return out + [""]


def edge_or_span(p, r):
    """(|Vd| the sweep runs to, its label): the lock edge, or where the tuning data end when
    the edge lies beyond them (the sweep then stops there and says so)."""
    try:
        e = lock_edge_vd(p, r)
        return e, f"+-{e:.4f}"
    except ModelError:
        span = 2.0 * min(p.vcm - p.v_span[0], p.v_span[1] - p.vcm)
        return span * (1 - 1e-9), f"beyond +-{span:.3f} (the tuning data's end)"


def corner_sections(p, nd, args, curves):
    """Markdown lines of one corner; fills curves (plot data)."""
    md = [f"## {p.corner}", ""]
    a0 = vdp.free_running_amplitude(p.a, p.b, p.g_l["wide"])
    md += [f"The core: a = {p.a * 1e3:.3f} mS, b = {p.b * 1e3:.3f} mS/V^2 (fit over |v| <= "
           f"{p.amp_vcm:.3f} V), C = {p.c * 1e12:.4f} pF from f(vcm) = {p.f0 / 1e6:.2f} MHz "
           f"at vcm = {p.vcm:.3f} V, free-running A0 = {a0:.3f} V (equation 15 at 0 deg).", ""]
    md += table(["range", "g_l (mS)", "yc (mS)", "Rc (Ohm)", "dfl (MHz)", "edge Vd (V)"],
                [[r, f"{p.g_l[r] * 1e3:.4f}",
                  f"{p.yc[r].real * 1e3:.4f} {p.yc[r].imag * 1e3:+.4f}j", f"{p.rc(r):.1f}",
                  f"{p.dfl[r] / 1e6:.2f}", edge_or_span(p, r)[1]] for r in RANGES])

    md += ["### Phase and amplitude against Vd", "",
           "Equations 2 and 15 (real coupling), and the four-equation system with the complex "
           "yc (vdp.locked_state: A1, A2 and its phase).", ""]
    rows = []
    for r in RANGES:
        edge = edge_or_span(p, r)[0]
        vd = np.linspace(-edge, edge, GRID)
        curves.setdefault("phase", []).append(
            (p.corner, r, vd, np.array([predict(p, x, r)["phase_deg"] for x in vd])))
        for fr in EDGE_FRACTIONS:
            x = fr * edge
            pr = predict(p, x, r)
            w01, w02 = (2 * math.pi * float(p.f_of_v(p.vcm + s * x / 2)) for s in (-1, 1))
            st = vdp.locked_state(w01, w02, p.a, p.b, p.g_l[r], p.c, p.yc[r])
            full = (["unlocked", "-", "-"] if st is None else
                    [f"{st[2]:.2f}", f"{st[0]:.4f}", f"{st[1]:.4f}"])
            rows.append([r, f"{x:+.4f}", f"{pr['phase_deg']:.2f}", f"{pr['amp_v']:.4f}",
                         f"{pr['f_hz'] / 1e6:.2f}"] + full)
    md += table(["range", "Vd (V)", "phase eq. 2 (deg)", "A eq. 15 (V)", "f (MHz)",
                 "phase, complex yc (deg)", "A1 (V)", "A2 (V)"], rows)

    md += ["### Lock range against Rc", "",
           "Rc scaled about the measured one; the edge's Vd from the tuning curve.", ""]
    rows = []
    for r in RANGES:
        for k in RC_SCALES:
            q = dataclasses.replace(p, dfl={**p.dfl, r: p.dfl[r] / k})
            try:
                edge = f"+-{lock_edge_vd(q, r):.4f}"
            except ModelError:
                edge = "beyond the tuning data"
            rows.append([r, f"{k:g}", f"{p.rc(r) * k:.1f}", f"{q.dfl[r] / 1e6:.2f}", edge])
    md += table(["range", "Rc / measured", "Rc (Ohm)", "dfl (MHz)", "edge Vd (V)"], rows)

    md += ["### Offset at Vd = 0 over mismatch", "",
           f"{args.draws} model draws (seed {SEED}) a row; each core's device offset has "
           f"sigma_f0 = {args.sigma_f0_hz / 1e6:.3g} MHz, an input of this script "
           f"({args.sigma_f0_source}), and its inductor sigma_l (w0 / sqrt(1 + dL), "
           "g_l / (1 + dL)).", ""]
    rows = []
    for r in RANGES:
        for s in SIGMA_L:
            ph, unl = mismatch_spread(p, r, args.sigma_f0_hz, s, args.draws, SEED)
            rows.append([r, f"{s * 100:g}", f"{np.std(ph):.3f}" if len(ph) else "-",
                         f"{np.max(np.abs(ph)):.3f}" if len(ph) else "-", str(unl)])
    md += table(["range", "sigma_l (%)", "phase sigma (deg)", "largest abs (deg)",
                 "unlocked"], rows)
    rows = []
    for r in RANGES:
        try:
            s = f"{l_matching_for(p, r, LIMIT_DEG, args.sigma_f0_hz, args.draws, SEED) * 100:.4f}"
        except ModelError as exc:
            s = f"none: {exc}"
        rows.append([r, s])
    md += [f"Inductor matching for +-{LIMIT_DEG:g} deg over every one of the {args.draws} "
           "draws (bisection over sigma_l):", ""]
    md += table(["range", "largest sigma_l (%)"], rows)

    pn = [noise.phase_noise(p, nd, "wide", f) for f in OFFSETS]
    tank = noise.tank_figures(p, nd, "wide")
    md += ["### Phase noise against offset", "",
           "Wide range. Leeson's tank term for the two cores and the FM of each net, dBc/Hz; "
           "each net's density is taken flat at its value at the data's offset "
           f"({tank['f_off_hz'] / 1e6:g} MHz).", ""]
    keys = ["leeson"] + sorted(k for k in pn[0] if k.startswith("fm_")) + ["total"]
    md += [f"Tank: Q = {tank['q']:.2f}, Ps = {tank['ps_w'] * 1e3:.3f} mW, "
           f"F = {tank['f_noise']:.3f}.", ""]
    md += table(["offset (Hz)"] + keys, [[f"{f:.0e}"] + [f"{t[k]:.1f}" for k in keys]
                                          for f, t in zip(OFFSETS, pn)])
    grid = np.logspace(5, 7, 41)
    pg = [noise.phase_noise(p, nd, "wide", f) for f in grid]
    curves.setdefault("pn", []).append((p.corner, grid, {k: np.array([t[k] for t in pg])
                                                          for k in keys}))
    return md


def plot_phase(curves, path, points=()):
    fig, ax = plt.subplots(figsize=FIG, dpi=100)
    colors = {}
    for corner, r, vd, ph in curves:
        c = colors.setdefault(corner, f"C{len(colors)}")
        ax.plot(vd * 1e3, ph, color=c, ls="-" if r == "wide" else "--", label=f"{corner} {r}")
    for corner, vd, ph in points:
        c = colors.setdefault(corner, f"C{len(colors)}")
        ax.plot(vd * 1e3, ph, "o", color=c, ms=4, mfc="none",
                label=f"{corner} extracted pair, wide")
    ax.set_xlabel("Vd = vtune2 - vtune1 (mV)")
    ax.set_ylabel("phase, core 2 - core 1 (deg)")
    ax.set_title("Phase against Vd: model (lines, to the lock edge), extracted pair (circles)")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(path, dpi=100)
    plt.close(fig)


def plot_pn(curves, path):
    fig, ax = plt.subplots(figsize=FIG, dpi=100)
    for n, (corner, f, terms) in enumerate(curves):
        c = f"C{n}"
        ax.semilogx(f, terms["total"], color=c, lw=2, label=f"{corner} total")
        if n == 0:
            for m, (k, y) in enumerate((k, y) for k, y in terms.items() if k != "total"):
                ax.semilogx(f, y, color=f"C{5 + m}", lw=1, ls="--", label=f"{corner} {k}")
    ax.set_xlabel("offset (Hz)")
    ax.set_ylabel("L (dBc/Hz)")
    ax.set_title("Model phase noise, wide range, with its terms")
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(path, dpi=100)
    plt.close(fig)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("dirs", nargs="+", help="folders, each with one corner's model_data.json")
    ap.add_argument("--out", default=str(ROOT / "doc"), help="where sweeps.md and the plots go")
    ap.add_argument("--sigma-f0-hz", type=float, default=0.5e6,
                    help="device part of each core's free-running offset (input)")
    ap.add_argument("--draws", type=int, default=1000, help="model draws a mismatch row")
    ap.add_argument("--run", default="model/sweep.py", help="the run that made the inputs")
    ap.add_argument("--sigma-f0-source", default="not measured",
                    help="where the sigma_f0 figure comes from, for the record")
    args = ap.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    md = ["# grip-tandem model sweeps", "",
          "Generated by make sweep (model/sweep.py) from " + ", ".join(args.dirs) +
          " (model_data.json and sweep.csv in each; run: " + args.run + "). You regenerate it "
          "with make sweep; edits are lost.", "",
          "The model is that of model/vdp.py: two van der Pol cores locked through the coupler's "
          "admittance yc, with a, b, g_l, C, yc and the tuning curve taken from each corner's "
          "bench data (model/params.py), and phase noise from model/noise.py.", ""]
    curves, failed, points = {}, [], []
    for d in args.dirs:
        part = {}
        try:
            data = load_data(Path(d) / "model_data.json")
            p = params_from_data(data)
            if "noise" not in data:
                raise ModelError("model data: missing key noise")
            lines = corner_sections(p, data["noise"], args, part)
            sw = read_sweep(Path(d) / "sweep.csv")
            log = []
            err = phase_error_deg(p, sw, "wide", log=log.append)
            lines += [f"Model against the extracted pair ({p.corner}, wide range, the model "
                      f"bench's seven points): largest error {err:.2f} deg.", "", "```",
                      *log, "```", ""]
            lk = np.asarray(sw.locked, dtype=bool)
            points.append((p.corner, sw.vd_v[lk], sw.phase_deg[lk]))
        except Exception as exc:            # every failure is recorded, none is skipped
            failed.append(d)
            md += [f"## {d}: failed", "", f"{type(exc).__name__}: {exc}", ""]
            print(f"sweep: {d}: {type(exc).__name__}: {exc}", file=sys.stderr)
            continue
        md += lines
        for k, v in part.items():
            curves.setdefault(k, []).extend(v)
        print(f"sweep: {d}: corner {p.corner} done")
    if failed:
        md += [f"Failed: {', '.join(failed)}.", ""]
    (out / "sweeps.md").write_text("\n".join(md))
    if curves:
        plot_phase(curves["phase"], out / "model_phase.png", points)
        plot_pn(curves["pn"], out / "model_pn.png")
    print(f"sweep: wrote {out / 'sweeps.md'}" + (", model_phase.png, model_pn.png" if curves
                                                   else " (no plots: no corner worked)"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
