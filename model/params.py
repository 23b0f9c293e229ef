"""Model parameters from bench data.

The model bench (meas/model.py) writes one JSON dict a corner; params_from_data turns it into
the van der Pol parameters of one differential core (a, b, g_l, c), the coupling admittance yc
of each range and the tuning curve f(v_pin). Every quantity is differential, in SI units:
v = t_p - t_n, i = (i_p - i_n)/2 into the tank nodes, L = l_diff_h, C = one side's C over 2,
yc = Y_path / 2 (so Rc = 1 / Re(yc) = 2 R_path), Vd = vtune2 - vtune1.
Anything missing or garbled raises ModelError naming the key; nothing is guessed.
"""
import csv
import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from . import vdp

RANGES = ("wide", "fine")
MIN_FIT_POINTS = 7
MIN_TUNING_POINTS = 5
PCHIP_POINTS = 7           # from this many tuning points on, f(v) is PCHIP
SIGN_DEG = 2.0             # phases beyond this must carry the sign of Vd
UNLOCKED_ERR_DEG = 90.0    # error of a row the model locks and the transistors do not
SWEEP_COLUMNS = ("vd_v", "phase_deg", "amp_v", "f_hz", "locked")
BISECT_STEPS = 16          # l_matching_for: bracket / 2^16
SIGMA_L_START = 0.01
SIGMA_L_CAP = 0.5


class ModelError(Exception):
    """Model data missing, garbled or out of the model's reach."""


# checked access to the bench's dict

def _key(data, path):
    node = data
    for part in path.split("."):
        if not isinstance(node, dict) or part not in node:
            raise ModelError(f"model data: missing key {path}")
        node = node[part]
    return node


def _number(data, path, positive=False):
    x = _key(data, path)
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
        raise ModelError(f"model data: {path} is not a finite number ({x!r})")
    if positive and x <= 0:
        raise ModelError(f"model data: {path} must be positive ({x!r})")
    return float(x)


def _array(data, path, n=None, ref=None):
    x = _key(data, path)
    if not isinstance(x, list) or not x:
        raise ModelError(f"model data: {path} is not a non-empty list")
    if any(isinstance(e, bool) or not isinstance(e, (int, float)) for e in x):
        raise ModelError(f"model data: {path} holds a value that is not a number")
    arr = np.array(x, dtype=float)
    if not np.all(np.isfinite(arr)):
        raise ModelError(f"model data: {path} holds NaN or inf")
    if n is not None and len(arr) != n:
        raise ModelError(f"model data: {path} has {len(arr)} values, {ref} {n}")
    return arr


def _interp(x, y, x0, what):
    if np.any(np.diff(x) <= 0):
        raise ModelError(f"{what}: the frequency list does not strictly increase")
    if not x[0] <= x0 <= x[-1]:
        raise ModelError(f"{what}: {x0:.6g} lies outside the data's {x[0]:.6g}..{x[-1]:.6g}")
    return float(np.interp(x0, x, y))


def load_data(path):
    """The bench's model_data.json as a dict; ModelError when missing or not JSON."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as exc:
        raise ModelError(f"{path}: cannot read ({exc.strerror or exc})") from None
    except json.JSONDecodeError as exc:
        raise ModelError(f"{path}: not JSON ({exc.msg}, line {exc.lineno})") from None
    if not isinstance(data, dict):
        raise ModelError(f"{path}: not a JSON object")
    return data


# the pieces

def fit_cubic(v, i, vmax):
    """(a, b) of i = -a v + b v^3 by least squares over |v| <= vmax.

    The differential pair's I-V as a cubic ("Theoretical Investigation of Injection-Locked
    Differential Oscillator", its nonlinear characteristic of the equivalent oscillator).
    """
    v = np.asarray(v, dtype=float)
    i = np.asarray(i, dtype=float)
    if v.shape != i.shape or v.ndim != 1:
        raise ModelError("fit_cubic: v and i are not lists of one length")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(i)) and math.isfinite(vmax)):
        raise ModelError("fit_cubic: non-finite value")
    dv = np.diff(v)
    if not (np.all(dv > 0) or np.all(dv < 0)):
        raise ModelError("fit_cubic: v is not monotonic")
    sel = np.abs(v) <= vmax
    if sel.sum() < MIN_FIT_POINTS:
        raise ModelError(f"fit_cubic: {sel.sum()} points within |v| <= {vmax:.4g} V, "
                         f"need {MIN_FIT_POINTS}")
    basis = np.column_stack([-v[sel], v[sel] ** 3])
    (a, b), *_ = np.linalg.lstsq(basis, i[sel], rcond=None)
    if a <= 0 or b <= 0:
        raise ModelError(f"fit_cubic: a = {a:.4g} S, b = {b:.4g} S/V^2: not a van der Pol "
                         "cubic (both must be positive)")
    return float(a), float(b)


def tank_loss(ac_range, f0, l_diff, r_half):
    """G_L at f0: Re(y11 - yc) of the core (inductor excluded) + the inductor's parallel loss.

    Inductor: L = l_diff in series with 2 r_half, Re(1 / (i w L + 2 r_half)).
    """
    f = np.asarray(ac_range["f_hz"], dtype=float)
    g_core = _interp(f, np.asarray(ac_range["y11_re"]) - np.asarray(ac_range["yc_re"]), f0,
                     "tank_loss")
    w = 2.0 * math.pi * f0
    g_ind = (1.0 / (1j * w * l_diff + 2.0 * r_half)).real
    return g_core + g_ind


def c_from_f(f, l):
    """Tank capacitance from the locked frequency: 1 / ((2 pi f)^2 l)."""
    return 1.0 / ((2.0 * math.pi * f) ** 2 * l)


def tuning_curve(v_pin, f, min_points=MIN_TUNING_POINTS):
    """f(v) through a core's free-running frequency against its pin; (f, df/dv), callables.

    Up to PCHIP_POINTS - 1 points: the least-squares quadratic (numpy.poly1d). From
    PCHIP_POINTS on (the bench adds tunings far from vdd/2, for the sweeps to the lock edges):
    the monotone piecewise cubic through the points (scipy's PCHIP), since the two varactor
    segments give f(v) an S shape that no quadratic follows over the pins' range. A pin that
    lowers its core's frequency is the wrong detuning sign: ModelError. min_points below 5 only
    for a first, placing model (3 points leave the quadratic no check).
    """
    v = np.asarray(v_pin, dtype=float)
    f = np.asarray(f, dtype=float)
    if v.shape != f.shape or v.ndim != 1 or len(v) < max(min_points, 3):
        raise ModelError(f"tuning_curve: {v.size} points, need {max(min_points, 3)} pairs")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(f))):
        raise ModelError("tuning_curve: non-finite value")
    order = np.argsort(v)
    v, f = v[order], f[order]
    if np.any(np.diff(v) <= 0):
        raise ModelError("tuning_curve: repeated pin voltage")
    if np.any(np.diff(f) <= 0):
        raise ModelError("detuning sign: f does not rise with the pin voltage "
                         f"({', '.join(f'{x / 1e6:.1f}' for x in f)} MHz)")
    if len(v) >= PCHIP_POINTS:
        curve = PchipInterpolator(v, f, extrapolate=False)
        return curve, curve.derivative()
    curve = np.poly1d(np.polyfit(v, f, 2))
    slope = curve.deriv()
    if min(slope(v[0]), slope(v[-1])) <= 0:
        raise ModelError("detuning sign: the fitted f(v) falls inside the pins' span")
    return curve, slope


@dataclass
class Params:
    """One corner's model: van der Pol core, coupling per range, tuning curve."""
    corner: str
    vdd: float
    temp_c: float
    l_diff: float          # H, differential
    r_half: float          # Ohm, series loss of one half inductor
    vcm: float             # V, pins' common mode
    v_span: tuple          # V, pins' range of the tuning data
    f_of_v: object         # Hz, free-running frequency against the pin (callable)
    dfdv: object           # Hz/V (callable)
    f0: float              # Hz, f(vcm)
    amp_vcm: float         # V, the bench's amplitude at vcm (the cubic's fit range)
    a: float               # S
    b: float               # S/V^2
    c: float               # F
    g_l: dict = field(default_factory=dict)    # S, per range
    yc: dict = field(default_factory=dict)     # S, complex, per range
    dfl: dict = field(default_factory=dict)    # Hz, half lock range per range
    yc_ac: dict = field(default_factory=dict)  # S, complex, per range: small-signal (ac runs)

    def rc(self, rng):
        """Rc = 1 / Re(yc) of a range (Ohm)."""
        return 1.0 / self.yc[rng].real

    def summary(self):
        """The fitted figures by name (SI units), for a bench's log."""
        out = {"a_s": self.a, "b_s_v2": self.b, "c_f": self.c, "f0_hz": self.f0,
               "a0_v": vdp.free_running_amplitude(self.a, self.b, self.g_l["wide"])}
        for rng in self.yc:
            out.update({f"g_l_{rng}_s": self.g_l[rng], f"yc_re_{rng}_s": self.yc[rng].real,
                        f"yc_im_{rng}_s": self.yc[rng].imag, f"rc_{rng}_ohm": self.rc(rng),
                        f"dfl_{rng}_hz": self.dfl[rng]})
        return out


def params_from_data(data, min_tunings=MIN_TUNING_POINTS, coupling="ls"):
    """Params of one corner from the bench's dict (see the module's docstring).

    min_tunings: least tuning points (tuning_curve's min_points).
    coupling: "ls", Yc from the large-signal run (coupler_ls: the tanks forced with the pair's
    own swing; the switch is not linear), or "ac", from the small-signal ac runs at the tank
    common mode (the bench's first model, before the swing is known). Both are kept: yc and
    yc_ac.
    """
    if coupling not in ("ls", "ac"):
        raise ModelError(f"coupling {coupling!r}: 'ls' or 'ac'")
    if not isinstance(data, dict):
        raise ModelError("model data: not a dict")
    corner = _key(data, "corner")
    if not isinstance(corner, str) or not corner:
        raise ModelError(f"model data: corner is not a name ({corner!r})")
    vdd = _number(data, "vdd", positive=True)
    temp_c = _number(data, "temp")
    l_diff = _number(data, "l_diff_h", positive=True)
    r_half = _number(data, "r_half_ohm", positive=True)

    v_pin = _array(data, "tuning.v_pin")
    f_pin = _array(data, "tuning.f_hz", len(v_pin), "tuning.v_pin")
    amp_pin = _array(data, "tuning.amp_v", len(v_pin), "tuning.v_pin")
    vcm = _number(data, "tuning.vcm_v")
    f_of_v, dfdv = tuning_curve(v_pin, f_pin, min_tunings)
    v_span = (float(v_pin.min()), float(v_pin.max()))
    if not v_span[0] <= vcm <= v_span[1]:
        raise ModelError(f"model data: tuning.vcm_v {vcm} outside tuning.v_pin")
    f0 = float(f_of_v(vcm))
    order = np.argsort(v_pin)
    amp_vcm = float(np.interp(vcm, v_pin[order], amp_pin[order]))

    v_dc = _array(data, "dc.v")
    i_dc = _array(data, "dc.i", len(v_dc), "dc.v")
    a, b = fit_cubic(v_dc, i_dc, amp_vcm)
    c = c_from_f(f0, l_diff)

    g_l, yc, dfl, yc_ac = {}, {}, {}, {}
    for rng in RANGES:
        base = f"ac.{rng}"
        f = _array(data, f"{base}.f_hz")
        ac = {"f_hz": f}
        for col in ("y11_re", "y11_im", "yc_re", "yc_im"):
            ac[col] = _array(data, f"{base}.{col}", len(f), f"{base}.f_hz")
        g_l[rng] = tank_loss(ac, f0, l_diff, r_half)
        yc_ac[rng] = complex(_interp(f, ac["yc_re"], f0, f"{base}.yc_re"),
                             _interp(f, ac["yc_im"], f0, f"{base}.yc_im"))
        if coupling == "ls":
            ls = f"coupler_ls.{rng}"
            yc[rng] = complex(_number(data, f"{ls}.yc_re"), _number(data, f"{ls}.yc_im"))
        else:
            yc[rng] = yc_ac[rng]
        if yc[rng].real <= 0:
            raise ModelError(f"model data: {rng}: Re(yc) = {yc[rng].real:.4g} S at "
                             f"{f0 / 1e6:.1f} MHz, no coupling")
        dfl[rng] = vdp.lock_range_hz(yc[rng].real, c)
    return Params(corner, vdd, temp_c, l_diff, r_half, vcm, v_span, f_of_v, dfdv, f0,
                  amp_vcm, a, b, c, g_l, yc, dfl, yc_ac)


# predictions

def _pins(params, vd):
    v1, v2 = params.vcm - 0.5 * vd, params.vcm + 0.5 * vd
    lo, hi = params.v_span
    if not (lo <= v1 <= hi and lo <= v2 <= hi):
        raise ModelError(f"Vd = {vd:.4g} V puts a pin outside the tuning data's "
                         f"{lo:.3g}..{hi:.3g} V")
    return float(params.f_of_v(v1)), float(params.f_of_v(v2))


def _range(params, rng):
    if rng not in params.yc:
        raise ModelError(f"no range {rng!r} (ranges: {', '.join(params.yc)})")


def predict(params, vd, rng):
    """The pair at Vd: {"phase_deg" (equation 2), "amp_v" (equation 15), "f_hz" (the mean
    of f01 and f02), "locked"}; phase and amplitude NaN when not locked."""
    _range(params, rng)
    f01, f02 = _pins(params, vd)
    ph = vdp.phase_deg(f02 - f01, params.dfl[rng])
    amp = vdp.amplitude(params.a, params.b, params.g_l[rng], params.yc[rng].real, ph)
    locked = bool(np.isfinite(ph) and np.isfinite(amp))
    return {"phase_deg": ph, "amp_v": amp, "f_hz": 0.5 * (f01 + f02), "locked": locked}


def detuning_hz(params, vd):
    """f02 - f01 at Vd."""
    f01, f02 = _pins(params, vd)
    return f02 - f01


def vd_for_phase(params, phase_deg, rng):
    """The Vd whose predicted phase is phase_deg, by brentq on f02 - f01 (equation 2)."""
    _range(params, rng)
    if not -90.0 < phase_deg < 90.0:
        raise ModelError(f"vd_for_phase: {phase_deg} deg is not a locked phase")
    target = vdp.df0_for_phase(phase_deg, params.dfl[rng])
    vd_max = 2.0 * min(params.vcm - params.v_span[0], params.v_span[1] - params.vcm)
    g = lambda vd: detuning_hz(params, vd) - target            # noqa: E731
    if g(-vd_max) * g(vd_max) > 0:
        raise ModelError(f"vd_for_phase: {phase_deg} deg needs a Vd beyond the tuning data's "
                         f"+-{vd_max:.3g} V")
    return brentq(g, -vd_max, vd_max, xtol=1e-12)


def lock_edge_vd(params, rng, side=+1):
    """The Vd of the lock edge on one side (f02 - f01 = +-dfl)."""
    return vd_for_phase(params, side * (90.0 - 1e-9), rng)


# the transistors' sweep

@dataclass
class Sweep:
    vd_v: np.ndarray
    phase_deg: np.ndarray
    amp_v: np.ndarray
    f_hz: np.ndarray
    locked: np.ndarray     # bool


def read_sweep(path):
    """The transistors' sweep: CSV, header vd_v,phase_deg,amp_v,f_hz,locked, one row a run."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as exc:
        raise ModelError(f"{path}: cannot read ({exc.strerror or exc})") from None
    rows = [r for r in csv.reader(text.splitlines()) if r]
    if not rows:
        raise ModelError(f"{path}: empty file")
    header = tuple(h.strip() for h in rows[0])
    if header != SWEEP_COLUMNS:
        raise ModelError(f"{path}: header {','.join(header)!r}, expected "
                         f"{','.join(SWEEP_COLUMNS)!r}")
    vals = []
    for n, r in enumerate(rows[1:], start=2):
        if len(r) != len(SWEEP_COLUMNS):
            raise ModelError(f"{path}: line {n} has {len(r)} fields, expected "
                             f"{len(SWEEP_COLUMNS)}")
        try:
            x = [float(t) for t in r]
        except ValueError:
            raise ModelError(f"{path}: line {n} is not numeric ({','.join(r)!r})") from None
        if not all(math.isfinite(t) for t in x):
            raise ModelError(f"{path}: line {n} holds NaN or inf")
        if x[4] not in (0.0, 1.0):
            raise ModelError(f"{path}: line {n}: locked is {r[4]!r}, not 0 or 1")
        vals.append(x)
    if len(vals) < 3:
        raise ModelError(f"{path}: {len(vals)} rows, need 3")
    arr = np.array(vals)
    if len(np.unique(arr[:, 0])) != len(arr):
        raise ModelError(f"{path}: two rows at one Vd")
    if not np.any(arr[:, 0] == 0.0):
        raise ModelError(f"{path}: no row at Vd = 0")
    order = np.argsort(arr[:, 0])
    arr = arr[order]
    return Sweep(arr[:, 0], arr[:, 1], arr[:, 2], arr[:, 3], arr[:, 4] == 1.0)


def check_detuning_sign(sweep):
    """ModelError ("detuning sign") unless the locked phases carry the sign of Vd beyond
    2 deg and rise with Vd."""
    lk = np.asarray(sweep.locked, dtype=bool)
    vd, ph = sweep.vd_v[lk], sweep.phase_deg[lk]
    order = np.argsort(vd)
    vd, ph = vd[order], ph[order]
    far = np.abs(ph) > SIGN_DEG
    if not np.any(far):
        raise ModelError(f"detuning sign: no locked row beyond {SIGN_DEG} deg to judge it by")
    bad = far & (np.sign(ph) != np.sign(vd))
    if np.any(bad):
        k = np.flatnonzero(bad)[0]
        raise ModelError(f"detuning sign: phase {ph[k]:.2f} deg at Vd = {vd[k]:.4g} V")
    if np.any(np.diff(ph) <= 0):
        k = np.flatnonzero(np.diff(ph) <= 0)[0]
        raise ModelError(f"detuning sign: the phase falls from {ph[k]:.2f} to {ph[k + 1]:.2f} "
                         f"deg as Vd rises from {vd[k]:.4g} to {vd[k + 1]:.4g} V")


def phase_error_deg(params, sweep, rng="wide", log=print, check_sign=True):
    """Largest |model - transistors| phase over the sweep, degrees.

    check_detuning_sign first (unless check_sign is false: the bench's figure for a sweep that
    the check has refused). A locked row counts its phase difference (wrapped); a row the
    model locks and the transistors do not, or the reverse, counts 90 deg. Rows that neither
    locks count nothing. Each row is printed through `log`.
    """
    if check_sign:
        check_detuning_sign(sweep)
    worst = 0.0
    log(f"model against transistors, {params.corner}, {rng} range "
        f"(dfl {params.dfl[rng] / 1e6:.2f} MHz):")
    for vd, ph, lk in zip(sweep.vd_v, sweep.phase_deg, sweep.locked):
        m = predict(params, vd, rng)
        if lk and m["locked"]:
            err = abs((m["phase_deg"] - ph + 180.0) % 360.0 - 180.0)
            what = f"model {m['phase_deg']:8.3f}  transistors {ph:8.3f}  error {err:.3f} deg"
        elif m["locked"] or lk:
            err = UNLOCKED_ERR_DEG
            who = "transistors unlocked" if m["locked"] else "model unlocked"
            what = f"{who} where the other locks: error {err:.0f} deg"
        else:
            err = 0.0
            what = "both unlocked"
        log(f"  Vd {vd:+.4f} V  {what}")
        worst = max(worst, err)
    log(f"  largest error {worst:.3f} deg")
    return worst


# mismatch

def mismatch_spread(params, rng, sigma_f0_hz, sigma_l_rel, n, seed):
    """Phases (deg) at Vd = 0 of the draws that lock, and the count that did not.

    Draws z = default_rng(seed).standard_normal((n, 4)), columns df1, df2, dL1, dL2: each
    core a free-running offset sigma_f0_hz * z (the device part) and an inductor error
    dL = sigma_l_rel * z; with Q held at the locked frequency, w0k = w0 / sqrt(1 + dL) and
    g_lk = g_l / (1 + dL). Each draw is solved by vdp.locked_state with the range's complex yc.
    """
    _range(params, rng)
    if n < 1 or sigma_f0_hz < 0 or sigma_l_rel < 0:
        raise ModelError("mismatch_spread: n >= 1 and sigmas >= 0")
    z = np.random.default_rng(seed).standard_normal((n, 4))
    df1, df2 = sigma_f0_hz * z[:, 0], sigma_f0_hz * z[:, 1]
    dl1, dl2 = sigma_l_rel * z[:, 2], sigma_l_rel * z[:, 3]
    if np.any(1.0 + np.minimum(dl1, dl2) <= 0):
        raise ModelError(f"mismatch_spread: sigma_l_rel {sigma_l_rel} draws L <= 0")
    g_l, yc = params.g_l[rng], params.yc[rng]
    phases, unlocked = [], 0
    for k in range(n):
        w01 = 2.0 * math.pi * (params.f0 + df1[k]) / math.sqrt(1.0 + dl1[k])
        w02 = 2.0 * math.pi * (params.f0 + df2[k]) / math.sqrt(1.0 + dl2[k])
        st = vdp.locked_state(w01, w02, params.a, params.b, g_l / (1.0 + dl1[k]), params.c,
                              yc, g_l2=g_l / (1.0 + dl2[k]))
        if st is None:
            unlocked += 1
        else:
            phases.append(st[2])
    return np.array(phases), unlocked


def l_matching_for(params, rng, limit_deg, sigma_f0_hz, n, seed):
    """Largest sigma_l_rel at which all n draws lock within +-limit_deg at Vd = 0.

    Bisection over sigma_l_rel with the same draws throughout (the offsets scale with sigma,
    so pass/fail is taken as monotonic): the bracket doubles from 1 % while it passes (at most
    to 50 %), then BISECT_STEPS halvings; the lower end, which passes, is returned.
    """
    def ok(s):
        ph, unlocked = mismatch_spread(params, rng, sigma_f0_hz, s, n, seed)
        return unlocked == 0 and (len(ph) == 0 or np.max(np.abs(ph)) <= limit_deg)

    if not ok(0.0):
        raise ModelError(f"l_matching_for: the device part alone (sigma_f0 "
                         f"{sigma_f0_hz / 1e6:.3g} MHz) exceeds +-{limit_deg} deg in the "
                         f"{rng} range")
    lo, hi = 0.0, SIGMA_L_START
    while ok(hi):
        lo, hi = hi, 2.0 * hi
        if hi > SIGMA_L_CAP:
            raise ModelError(f"l_matching_for: every draw within +-{limit_deg} deg up to "
                             f"sigma_l_rel {lo}: no bound")
    for _ in range(BISECT_STEPS):
        mid = 0.5 * (lo + hi)
        lo, hi = (mid, hi) if ok(mid) else (lo, mid)
    return lo
