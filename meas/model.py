#!/usr/bin/env python3
"""model: command bench of grip-tandem's model against the transistors (design review R4, R12).

The model (model/: the coupled-van-der-Pol locked states) takes its parameters from block runs made
here at this corner, then predicts the phase of the extracted pair at seven Vd in the wide range;
the transistors run the same seven points. Runs (cells from the signoff netlist, as everywhere):
  block  dc     the four tank nodes forced (vdd -+ v/2 on both cores alike, so the coupler carries
                nothing): one core's differential I-V, -1.5..1.5 V, for i = -a v + b v^3;
         ac_w,  tanks forced, tails off (vbn held at 0 V by a bench source), core 1 driven
         ac_f   differentially, core 2 held: a core's self-admittance (tank loss G_L) and the
                coupling admittance Yc = Y_path/2, 2.0-2.9 GHz, wide and fine range;
         ls_w,  tanks forced with the pair's own swing (sines, core 2 leading by 30 deg), tails
         ls_f   off: the coupling admittance at that swing (the switch is not linear: at
                ss_cold its small-signal admittance at the common mode is half the swing's);
                the model takes Yc from these, the ac runs' Yc is printed beside it;
         noise  the pair at its balance point: .noise of vbv, vbs, core 1's vtf and the tank
                (with .ac of the tank's impedance), and of a lone res_high_po (the kit's poly
                resistors must make noise);
  runs   tune   the locked pair at Vd = 0 with both pins at vdd/2 and at vdd/2 -+ 90 mV, then
                -+ Vd(45 deg)/2 as a first model from those three places it, and at -+0.2 and
                -+0.45 V for the model's sweeps to the fine range's lock edge (100 ns, step at
                most 10 ps): each core's free-running frequency against its pin, C from it;
         phase  the transistors' phase at Vd = -+40 mV (about 15 deg; run with the first
                tunings, so a reversed detuning sign is refused before the rest is run), then at
                the Vd that the first model gives for -+30 and -+45 deg; 150 ns, step at most
                5 ps (at 45 deg the phase over 100-150 ns was within 0.15 deg of that over
                250-300 ns, tt, extracted core); Vd = 0 is the vdd/2 tuning run: seven points;
         dv     as the vdd/2 tuning run with vbv or vbs raised 20 mV at gt_core's port (a bench
                source): df/dV of the shared bias nets, for their FM noise.
Two rounds of runs, four ngspice at a time: 8 runs, then 15.
Writes model_data.json and sweep.csv in $SIGNOFF_DIR (the model's inputs); prints
phase_err_deg (largest |model - transistors| over the seven points), each point, the model's
parameters, and pn_1mhz_dbc with its terms (an estimate from .noise at the balance point: ngspice
has no periodic noise analysis). When the first three points run against Vd (a reversed detuning
sign, which the model refuses), it prints phase_err_deg over those three against the first model
and stops. Exits non-zero on any failed simulation or measurement.
"""
import json
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from gt_meas import MeasureError, fig, osc  # noqa: E402
from gt_meas.deck import ROOT, core_probes, env, pair_deck, run_cli, run_many  # noqa: E402
from gt_meas.wave import read_wrdata  # noqa: E402

OUTS = ["v(out1p)", "v(out1n)", "v(out2p)", "v(out2n)"]
TANKS = ["xdut.t1p", "xdut.t1n", "xdut.t2p", "xdut.t2n"]
TUNE_SPAN = 0.09                   # first tunings at vdd/2 -+ 90 mV (Vd up to 0.18 V)
VD_NEAR = 0.04                     # the nearest phase points, about -+15 deg
TUNE_FAR = (0.2, 0.45)             # tunings at vdd/2 -+ these, for the sweeps to the lock edges
PHASES = (-45.0, -30.0, 30.0, 45.0)
DV_BIAS = 0.02                     # 20 mV on vbv or vbs
F_OFF = 1e6
XCORE = "XCORE t1p t1n t2p t2n vtune1 vtune2 vbn vbv vbs rangei rangeb vdd vss gt_core"


def edit_pair(text, drop_inductors=False, core=None, extra=()):
    """The deck text with gt_pair edited for a block run: its inductors dropped (tank nodes
    forced by the bench), gt_core's instance line replaced, bench sources added inside gt_pair."""
    lines = text.split("\n")
    if XCORE not in lines:
        raise MeasureError("gt_pair: gt_core's instance line not found (design/gt_pair.spice)")
    out = []
    for ln in lines:
        if drop_inductors and re.match(r"^XL[12]\s", ln):
            out.append("* (" + ln.split()[0] + ": the tank node is forced by the bench)")
            continue
        if ln == XCORE:
            out.append(core or ln)
            out.extend(extra)
            continue
        out.append(ln)
    if drop_inductors and sum(ln.startswith("* (XL") for ln in out) != 2:
        raise MeasureError("gt_pair: the two inductor lines XL1, XL2 not found")
    return "\n".join(out)


def deck(title, params, body, **edits):
    return edit_pair(pair_deck(title, params, body), **edits)


def pins(vcm, vd, rng):
    return {"vd": f"{vd:.6g}", "vt1": f"{{{vcm:.6g}-vd/2}}", "vt2": f"{{{vcm:.6g}+vd/2}}",
            "rng": rng}


# --- block runs --------------------------------------------------------------------------------

DC_BODY = """ven en_src 0 {vdd}
* tank nodes forced: vdd -+ vx/2 on both cores alike (bench sources)
vxs vx 0 0
e1p n1p vdd vx 0 0.5
vm1p n1p xdut.t1p 0
e1n n1n vdd vx 0 -0.5
vm1n n1n xdut.t1n 0
e2p n2p vdd vx 0 0.5
vm2p n2p xdut.t2p 0
e2n n2n vdd vx 0 -0.5
vm2n n2n xdut.t2n 0
.control
dc vxs -1.5 1.5 0.025
let id = (i(vm1p) - i(vm1n)) / 2
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata dc.txt id
.endc"""

AC_BODY = """ven en_src 0 {vdd}
* tank nodes forced (bench sources): core 1 driven differentially, core 2 held
vf1p xdut.t1p 0 dc {vdd} ac 0.5
vf1n xdut.t1n 0 dc {vdd} ac 0.5 180
vf2p xdut.t2p 0 dc {vdd} ac 0
vf2n xdut.t2n 0 dc {vdd} ac 0
.control
ac lin 37 2.0g 2.9g
let y11 = -(i(vf1p) - i(vf1n)) / 2
let yc = (i(vf2p) - i(vf2n)) / 2
let y11_re = real(y11)
let y11_im = imag(y11)
let yc_re = real(yc)
let yc_im = imag(yc)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata ac.txt y11_re y11_im yc_re yc_im
.endc"""


LS_PHI_DEG = 30.0                  # core 2 leads core 1 by this in the large-signal run


def ls_body(amp, f0):
    """Large-signal coupling: the four tank nodes forced with the pair's own swing, core 2
    leading by LS_PHI_DEG, tails off; 130 ns, the last 30 ns written (the switch channels'
    bias settles with tau about 24 ns)."""
    ph2 = 90.0 + LS_PHI_DEG
    return f"""ven en_src 0 {{vdd}}
* tank nodes forced with the pair's swing (bench sources), cosines
vf1p xdut.t1p 0 sin({{vdd}} {amp / 2:.6g} {f0:.9g} 0 0 90)
vf1n xdut.t1n 0 sin({{vdd}} {-amp / 2:.6g} {f0:.9g} 0 0 90)
vf2p xdut.t2p 0 sin({{vdd}} {amp / 2:.6g} {f0:.9g} 0 0 {ph2:.6g})
vf2n xdut.t2n 0 sin({{vdd}} {-amp / 2:.6g} {f0:.9g} 0 0 {ph2:.6g})
.control
save vf1p#branch vf1n#branch vf2p#branch vf2n#branch
tran 5p 130n 100n 5p
let i1d = -(vf1p#branch - vf1n#branch) / 2
let i2d = -(vf2p#branch - vf2n#branch) / 2
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata ls.txt i1d i2d
.endc"""


def fundamental(t, x, f0):
    """Complex amplitude of x at f0 against cos(2 pi f0 t), over the last whole cycles."""
    n = int(np.floor((t[-1] - t[0]) * f0))
    if n < 20:
        raise MeasureError(f"large-signal run: {n} whole cycles, need 20")
    t0 = t[-1] - n / f0
    grid = np.linspace(t0, t[-1], 200 * n + 1)
    xs = np.interp(grid, t, x)
    e = np.exp(-2j * np.pi * f0 * grid)
    return 2.0 / (grid[-1] - grid[0]) * np.trapezoid(xs * e, grid)


def ls_coupling(path, amp, f0):
    """Yc = (I2 e^{-j phi} - I1) / (2 j A sin phi) from the large-signal run, with core 1 at
    A cos(w t) and core 2 at A cos(w t + phi): I1 = A (Ys + Yc (1 - e^{j phi})),
    I2 = A (Ys e^{j phi} + Yc (e^{j phi} - 1)), the cores alike."""
    w = read_wrdata(path, ["i1d", "i2d"])
    i1 = fundamental(w["time"], w["i1d"], f0)
    i2 = fundamental(w["time"], w["i2d"], f0)
    phi = np.radians(LS_PHI_DEG)
    return (i2 * np.exp(-1j * phi) - i1) / (2j * amp * np.sin(phi))


def noise_body(vtf, f0):
    """.noise of each bias net and of the tank at the pair's balance point, and of a lone
    res_high_po fed 1 uA (bench fixture). The k-th noise analysis leaves its spectrum in plot
    noise(2k-1)."""
    outs = [("vbv", "v(xdut.vbv)", "lin 3 0.9meg 1.1meg"),
            ("vbs", "v(xdut.vbs)", "lin 3 0.9meg 1.1meg"),
            ("vtf", f"v({vtf})", "lin 3 0.9meg 1.1meg"),
            ("tank", "v(xdut.t1p,xdut.t1n)", f"lin 3 {f0 - F_OFF:.6g} {f0 + F_OFF:.6g}"),
            ("poly", "v(rchk)", "lin 3 0.9meg 1.1meg")]
    lines = ["ven en_src 0 {vdd}",
             "* lone poly resistor (does the kit's res_high_po make noise?)",
             "XRCHK rchk 0 0 sky130_fd_pr__res_high_po w=1.41 l=10",
             "ichk 0 rchk dc 1u",
             "* tank impedance probe (no DC, no noise); the noise analyses' input (a dummy)",
             "izt xdut.t1p xdut.t1n dc 0 ac 1",
             "vnin nin 0 dc 0 ac 1", "rnin nin 0 1k",
             ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12", "op",
             "let rchk_ohm = v(rchk) / 1u", "print rchk_ohm > op.txt"]
    for k, (name, node, sweep) in enumerate(outs):
        lines += [f"noise {node} vnin {sweep}", f"setplot noise{2 * k + 1}",
                  f"wrdata nz_{name}.txt onoise_spectrum"]
    lines += [f"ac lin 3 {f0 - F_OFF:.6g} {f0 + F_OFF:.6g}",
              "let zt = abs(v(xdut.t1p) - v(xdut.t1n))", "wrdata zt.txt zt", ".endc"]
    return "\n".join(lines)


# --- transient runs ----------------------------------------------------------------------------

def tran_body(name, stop, start, step, nodes):
    cols = " ".join(f"v({n})" for n in nodes)
    return f"""ven en_src 0 {{vdd}}
.ic v(xdut.t1p)={{vdd+0.5m}} v(xdut.t1n)={{vdd-0.5m}} v(xdut.t2p)={{vdd+0.5m}} v(xdut.t2n)={{vdd-0.5m}}
.control
save {" ".join(nodes)}
tran {step} {stop} {start} {step}
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata {name} {cols}
.endc"""


def read_run(folder, vtf=None):
    """Lock, phase, frequency and least tank amplitude of a run over its last 50 ns, and the
    mean of vtf there."""
    names = OUTS + [f"v({n})" for n in TANKS] + ([f"v({vtf})"] if vtf else [])
    w = read_wrdata(Path(folder) / "run.txt", names)
    t = w["time"]
    lk = osc.lock(t, w["v(out1p)"] - w["v(out1n)"], w["v(out2p)"] - w["v(out2n)"])
    t1 = t[-1]
    t0 = t1 - osc.LOCK_WINDOW_S
    amp = min(osc.amplitude(t, w["v(xdut.t1p)"] - w["v(xdut.t1n)"], t0, t1),
              osc.amplitude(t, w["v(xdut.t2p)"] - w["v(xdut.t2n)"], t0, t1))
    r = {"locked": bool(lk.locked), "phase_deg": float(lk.phase_deg),
         "f_hz": float(lk.freq1_hz), "amp_v": float(amp)}
    if vtf:
        sel = t >= t0
        r["vtf_v"] = float(w[f"v({vtf})"][sel].mean())
    return r


def inductor():
    """(L differential, series R of a half) from design/gt_ind.spice."""
    text = (ROOT / "design" / "gt_ind.spice").read_text()
    units = {"n": 1e-9, "p": 1e-12, "u": 1e-6, "": 1.0}
    l_m = re.findall(r"^La\s+\S+\s+\S+\s+([0-9.]+)([npu]?)\s*$", text, re.M)
    r_m = re.findall(r"^Ra\s+\S+\s+\S+\s+([0-9.]+)\s*$", text, re.M)
    if len(l_m) != 1 or len(r_m) != 1:
        raise MeasureError("design/gt_ind.spice: La or Ra not found")
    return 2 * float(l_m[0][0]) * units[l_m[0][1]], float(r_m[0])


def one(path, name, scale="frequency"):
    w = read_wrdata(path, [name], scale)
    return w[scale], w[name.lower()]


def main():
    from model import noise as mnoise
    from model import params as mparams

    out = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    temp = float(env("SIGNOFF_TEMP"))
    vcm = vdd / 2
    vtf = core_probes(["xdut.xcore.x1.vtf"],
                      Path(env("SIGNOFF_NETLIST")).read_text())["xdut.xcore.x1.vtf"]
    l_diff, r_half = inductor()
    nodes = [n[2:-1] for n in OUTS] + TANKS
    tune_body = tran_body("run.txt", "100n", "40n", "10p", nodes + [vtf])
    phase_body = tran_body("run.txt", "150n", "90n", "5p", nodes)

    def tune_job(tag, v):
        return (out / tag, deck(f"model {tag}: pins at {v:.5f} V", pins(v, 0.0, 0), tune_body),
                ["run.txt"])

    def phase_job(tag, vd):
        return (out / tag, deck(f"model {tag}: Vd = {vd:+.6g} V", pins(vcm, vd, 0), phase_body),
                ["run.txt"])

    def locked(tag, r):
        if not r["locked"]:
            raise MeasureError(f"{tag}: the pair at Vd = 0 does not lock")
        return r

    # round 1: block runs, three tunings, and the two nearest phase points (the sign)
    off = XCORE.replace(" vbn ", " vbnoff ")
    jobs = [(out / "dc", deck("model dc", pins(vcm, 0.0, 0), DC_BODY, drop_inductors=True),
             ["dc.txt"])]
    for rng, tag in ((0, "ac_w"), (1, "ac_f")):
        jobs.append((out / tag, deck(f"model {tag}", pins(vcm, 0.0, rng), AC_BODY,
                                     drop_inductors=True, core=off,
                                     extra=["* tails off (bench source)", "VTOFF vbnoff vss 0"]),
                     ["ac.txt"]))
    tunes = [("tune_0", vcm), ("tune_m1", vcm - TUNE_SPAN), ("tune_p1", vcm + TUNE_SPAN)]
    jobs += [tune_job(tag, v) for tag, v in tunes]
    jobs += [phase_job("phase_m1", -VD_NEAR), phase_job("phase_p1", VD_NEAR)]
    folders = run_many(jobs, parallel=4)
    v_dc, i_dc = one(folders[0] / "dc.txt", "id", "v-sweep")
    ac = {}
    for f, key in ((folders[1], "wide"), (folders[2], "fine")):
        w = read_wrdata(f / "ac.txt", ["y11_re", "y11_im", "yc_re", "yc_im"], "frequency")
        ac[key] = {"f_hz": w["frequency"].tolist(),
                   **{k: w[k].tolist() for k in ("y11_re", "y11_im", "yc_re", "yc_im")}}
    tuned = {tag: (v, locked(tag, read_run(f, vtf))) for (tag, v), f in zip(tunes, folders[3:6])}
    points = [(-VD_NEAR, read_run(folders[6])), (VD_NEAR, read_run(folders[7])),
              (0.0, tuned["tune_0"][1])]

    def write_sweep():
        rows = sorted(points, key=lambda x: x[0])
        with open(out / "sweep.csv", "w") as fh:
            fh.write("vd_v,phase_deg,amp_v,f_hz,locked\n")
            for vd, r in rows:
                fh.write(f"{vd:.6g},{r['phase_deg']:.6g},{r['amp_v']:.6g},{r['f_hz']:.9g},"
                         f"{int(r['locked'])}\n")
        return rows

    def data_now(noise=None, coupler=None):
        order = sorted(tuned.values(), key=lambda x: x[0])
        d = {"corner": env("SIGNOFF_CORNER"), "vdd": vdd, "temp": temp,
             "l_diff_h": l_diff, "r_half_ohm": r_half,
             "dc": {"v": v_dc.tolist(), "i": i_dc.tolist()},
             "ac": ac,
             "tuning": {"vcm_v": vcm, "v_pin": [v for v, _ in order],
                        "f_hz": [r["f_hz"] for _, r in order],
                        "amp_v": [r["amp_v"] for _, r in order],
                        "vtf_v": [r["vtf_v"] for _, r in order]}}
        if noise:
            d["noise"] = noise
        if coupler:
            d["coupler_ls"] = coupler
        return d

    # a first model from three tunings places the remaining runs
    p1 = mparams.params_from_data(data_now(), min_tunings=3, coupling="ac")
    # the sign first: a pair whose phase runs against Vd is refused before round 2, and its
    # figure is the error over the three points run
    write_sweep()
    first = mparams.read_sweep(out / "sweep.csv")
    try:
        mparams.check_detuning_sign(first)
    except mparams.ModelError as exc:
        print(f"# the model refuses the sweep ({exc}); round 2 not run")
        err = mparams.phase_error_deg(p1, first, "wide", log=lambda s: print("# " + s),
                                      check_sign=False)
        print(fig("phase_err_deg", err))
        return 0
    vd45 = mparams.vd_for_phase(p1, 45.0, "wide")
    print(f"# first model: Vd(45 deg) = {vd45 * 1e3:.2f} mV", flush=True)
    f0 = tuned["tune_0"][1]["f_hz"]

    # round 2: two more tunings, four phase points, the bias nets' df/dV, the noise run
    tunes2 = [("tune_m2", vcm - vd45 / 2), ("tune_p2", vcm + vd45 / 2)]
    tunes2 += [(f"tune_{s}{k + 3}", vcm + sg * x) for k, x in enumerate(TUNE_FAR)
               for s, sg in (("m", -1), ("p", 1))]
    vds = [(f"phase_{'m' if ph < 0 else 'p'}{abs(ph):.0f}", mparams.vd_for_phase(p1, ph, "wide"))
           for ph in PHASES]
    jobs = [tune_job(tag, v) for tag, v in tunes2] + [phase_job(tag, vd) for tag, vd in vds]
    for net in ("vbv", "vbs"):
        core = XCORE.replace(f" {net} ", f" {net}x ")
        extra = [f"* {net} raised {DV_BIAS * 1e3:.0f} mV at gt_core (bench source)",
                 f"VDV{net.upper()} {net}x {net} {DV_BIAS}"]
        jobs.append((out / f"dv_{net}", deck(f"model dv {net}", pins(vcm, 0.0, 0), tune_body,
                                             core=core, extra=extra), ["run.txt"]))
    jobs.append((out / "noise", deck("model noise", pins(vcm, 0.0, 0), noise_body(vtf, f0)),
                 ["nz_vbv.txt", "nz_vbs.txt", "nz_vtf.txt", "nz_tank.txt", "nz_poly.txt",
                  "zt.txt", "op.txt"]))
    amp0 = tuned["tune_0"][1]["amp_v"]
    for rng, tag in ((0, "ls_w"), (1, "ls_f")):
        jobs.append((out / tag, deck(f"model {tag}", pins(vcm, 0.0, rng), ls_body(amp0, f0),
                                     drop_inductors=True, core=off,
                                     extra=["* tails off (bench source)", "VTOFF vbnoff vss 0"]),
                     ["ls.txt"]))
    folders = run_many(jobs, parallel=4)
    n = len(tunes2)
    for (tag, v), f in zip(tunes2, folders[:n]):
        tuned[tag] = (v, locked(tag, read_run(f, vtf)))
    points += [(vd, read_run(f)) for (_tag, vd), f in zip(vds, folders[n:n + 4])]
    dv = {net: locked(f"dv_{net}", read_run(f))
          for net, f in zip(("vbv", "vbs"), folders[n + 4:n + 6])}
    nz = folders[n + 6]
    coupler_ls = {"amp_v": amp0, "f_hz": f0, "phi_deg": LS_PHI_DEG}
    for key, f in (("wide", folders[n + 7]), ("fine", folders[n + 8])):
        y = ls_coupling(f / "ls.txt", amp0, f0)
        coupler_ls[key] = {"yc_re": float(y.real), "yc_im": float(y.imag)}

    # noise data
    def at_mid(name):
        _fr, s = one(nz / f"nz_{name}.txt", "onoise_spectrum")
        return float(s[len(s) // 2]) ** 2          # V^2/Hz at the middle point
    _fz, zt = one(nz / "zt.txt", "zt")
    m = re.search(r"rchk_ohm\s*=\s*(\S+)", (nz / "op.txt").read_text())
    try:
        r_chk = float(m.group(1))
    except (AttributeError, ValueError):
        raise MeasureError("noise: op.txt holds no rchk_ohm") from None
    kT = 1.380649e-23 * (temp + 273.15)
    k_net = {net: (dv[net]["f_hz"] - f0) / DV_BIAS for net in dv}
    near = [r for v, r in tuned.values() if abs(v - vcm) <= TUNE_SPAN + 1e-9]
    # df/dvtf at vdd/2: slope of the quadratic through f against the vtf the near runs read
    c2, c1, _c0 = np.polyfit([r["vtf_v"] for r in near], [r["f_hz"] for r in near], 2)
    k_vtf = float(c1 + 2 * c2 * tuned["tune_0"][1]["vtf_v"])
    noise_data = {
        "f_off_hz": F_OFF, "f0_hz": f0, "amp_v": tuned["tune_0"][1]["amp_v"],
        "tank": {"s_i_a2_hz": at_mid("tank") / float(zt[len(zt) // 2]) ** 2},
        "nets": {"vbv": {"s_v_v2_hz": at_mid("vbv"), "k_hz_v": k_net["vbv"], "shared": True},
                 "vbs": {"s_v_v2_hz": at_mid("vbs"), "k_hz_v": k_net["vbs"], "shared": True},
                 "vtf": {"s_v_v2_hz": at_mid("vtf"), "k_hz_v": k_vtf, "shared": False}},
        "poly_noise_ratio": at_mid("poly") / (4 * kT * r_chk)}
    data = data_now(noise_data, coupler_ls)
    (out / "model_data.json").write_text(json.dumps(data, indent=1))
    rows = write_sweep()

    p = mparams.params_from_data(data)
    print(fig("a_ms", p.a * 1e3))
    print(fig("b_ms_per_v2", p.b * 1e3))
    print(fig("c_diff_pf", p.c * 1e12))
    for rng in ("wide", "fine"):
        print(fig(f"g_l_{rng}_ms", p.g_l[rng] * 1e3))
        print(fig(f"rc_{rng}_ohm", p.rc(rng)))
        print(fig(f"dfl_{rng}_mhz", p.dfl[rng] / 1e6))
    print(fig("sens_ratio_model", p.dfl['wide'] / p.dfl['fine']))
    for rng in ("wide", "fine"):
        print(fig(f"rc_{rng}_ac_ohm", 1 / p.yc_ac[rng].real))
    for net, k in k_net.items():
        print(fig(f"k_{net}_mhz_per_v", k / 1e6))
    print(fig("k_vtf_mhz_per_v", k_vtf / 1e6))
    for vd, r in rows:
        m = mparams.predict(p, vd, "wide")
        print(f"# Vd {vd * 1e3:+8.2f} mV: transistors {r['phase_deg']:+7.2f} deg "
              f"(locked {int(r['locked'])}), model {m['phase_deg']:+7.2f} deg; amplitude "
              f"{r['amp_v']:.3f} V, model {m['amp_v']:.3f} V", flush=True)
    err = mparams.phase_error_deg(p, mparams.read_sweep(out / "sweep.csv"), "wide",
                                  log=lambda s: print("# " + s))
    pn = mnoise.phase_noise(p, noise_data)
    for k, v in pn.items():
        if k != "total":
            print(fig(f"pn_{k}_dbc", v))
    print(fig("poly_noise_ratio", noise_data['poly_noise_ratio']))
    print(fig("pn_1mhz_dbc", pn['total']))
    print(fig("phase_err_deg", err))
    return 0


if __name__ == "__main__":
    run_cli(main, "model")
