"""Settling of bias levels (design review R29).

A node settles when its level stays within a band of its own final value: the mean over the
run's last `final` seconds. A node that carries the carrier (a varactor gate, a switch channel:
the tanks' swing through MIM capacitors) is judged on its level, averaged over one carrier
period, twice: one boxcar removes the carrier and its harmonics exactly; a carrier off that
period by a fraction e leaves about e of its swing, two leave e^2 (0.65 V at 5 % off: 1.6 mV).
"""
import numpy as np

from .osc import SETTLE_FINAL_S
from .wave import MeasureError, read_wrdata

LEVEL_TOL_V = 0.01     # within 10 mV of the final level
MEAN_PASSES = 2


def cycle_mean(t, v, period, passes=MEAN_PASSES):
    """(t, v averaged over [t - period/2, t + period/2]) `passes` times; the ends lose
    period/2 a pass."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not period > 0:
        raise MeasureError(f"averaging period {period!r}: must be positive")
    for _ in range(passes):
        if t[-1] - t[0] <= 2 * period:
            raise MeasureError(f"run of {(t[-1] - t[0]) * 1e9:.2f} ns: too short to average "
                               f"over {period * 1e9:.3f} ns")
        integral = np.concatenate(([0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * np.diff(t))))
        keep = (t - period / 2 >= t[0]) & (t + period / 2 <= t[-1])
        tk = t[keep]
        v = (np.interp(tk + period / 2, t, integral)
             - np.interp(tk - period / 2, t, integral)) / period
        t = tk
    return t, v


def settle_time(t, v, t_from, tol=LEVEL_TOL_V, final=SETTLE_FINAL_S, period=None):
    """Time (s) from t_from after which the node's level stays within tol of its final level
    (the mean over the last `final` seconds). With `period`, the level is v averaged over it
    (cycle_mean). A node outside the band anywhere in its final window (one that settles only
    there, or never) raises."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if len(t) != len(v) or len(t) < 2:
        raise MeasureError("settling: need at least two samples, as many values as times")
    if period is not None:
        t, v = cycle_mean(t, v, period)
    t_fin = t[-1] - final
    fin = t >= t_fin
    if t_fin <= t[0] or fin.sum() < 2:
        raise MeasureError(f"settling: run too short for a final window of {final * 1e9:.0f} ns")
    v_end = float(v[fin].mean())
    out = np.flatnonzero(np.abs(v - v_end) > tol)
    if not len(out):
        return float(t[0] - t_from)
    if t[out[-1]] >= t_fin:
        raise MeasureError(f"not settled within {tol * 1e3:.0f} mV before the final "
                           f"{final * 1e9:.0f} ns (outside the band at "
                           f"{t[out[-1]] * 1e9:.2f} ns)")
    return float(t[out[-1] + 1] - t_from)


def nodes_settle(path, names, t_from, tol=LEVEL_TOL_V, final=SETTLE_FINAL_S, period=None):
    """{name: settling time (s) from t_from} of every column `names` of a wrdata file; a
    missing column, or a node that does not settle, raises."""
    if not names:
        raise MeasureError("settling: no nodes given")
    w = read_wrdata(path, names)
    out = {}
    for n in names:
        try:
            out[n] = settle_time(w["time"], w[n.lower()], t_from, tol, final, period)
        except MeasureError as exc:
            raise MeasureError(f"{n}: {exc}") from None
    return out
