"""Oscillator figures from sampled differential waveforms (t, v).

Conventions of the specification:
  phase  = phase(core 2) - phase(core 1) in degrees, wrapped to (-180, 180];
           positive when core 2's rising zero crossing comes first.
  locked = periods agree within 0.05 % and the phase drifts < 1 deg over the
           last 50 ns of the run.
  amplitude = peak differential voltage, (max - min) / 2 per cycle.
Samples need not be uniform in time (ngspice's own steps).  Whenever a
figure cannot be computed, MeasureError is raised.
"""
from dataclasses import dataclass

import numpy as np

from .wave import MeasureError

HYST_V = 0.01          # Schmitt band +-10 mV: far below the ~0.6 V tank swing,
                       # above start-up noise, so no false crossings near zero
MIN_CYCLES = 4         # fewer full cycles in a window: no figure
LOCK_WINDOW_S = 50e-9  # lock is judged over the last 50 ns
LOCK_PERIOD_REL = 5e-4  # 0.05 %
LOCK_DRIFT_DEG = 1.0
SETTLE_FINAL_S = 20e-9  # final value = mean over the last 20 ns
SETTLE_AMP_DB = 1.0
SETTLE_PHASE_DEG = 5.0


def wrap_deg(x):
    """Wrap degrees to (-180, 180]."""
    x = np.asarray(x, dtype=float)
    w = x - 360.0 * np.ceil((x - 180.0) / 360.0)
    return float(w) if w.ndim == 0 else w


def rising_crossings(t, v, hyst=HYST_V):
    """Times of rising zero crossings, linearly interpolated.

    A crossing counts only when v has been below -hyst and then reaches
    +hyst; its time is the last sign change from <0 to >=0 before that.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    state = np.where(v >= hyst, 1, np.where(v < -hyst, -1, 0))
    last = np.maximum.accumulate(np.where(state != 0, np.arange(len(v)), 0))
    held = state[last]                       # last state outside the band
    rise = np.flatnonzero((held[1:] == 1) & (held[:-1] == -1)) + 1
    z = np.flatnonzero((v[:-1] < 0) & (v[1:] >= 0))   # sign change z -> z+1
    j = z[np.searchsorted(z, rise) - 1]               # last one before rise
    return t[j] + (0.0 - v[j]) * (t[j + 1] - t[j]) / (v[j + 1] - v[j])


def _window_crossings(tc, t0, t1, what="signal"):
    sel = tc[(tc >= t0) & (tc <= t1)]
    if len(sel) < MIN_CYCLES + 1:
        raise MeasureError(f"{what}: {len(sel)} rising crossings in "
                           f"{t0 * 1e9:.2f}-{t1 * 1e9:.2f} ns, need {MIN_CYCLES + 1}")
    return sel


def periods(t, v, hyst=HYST_V):
    """(start time, period) of every full cycle."""
    tc = rising_crossings(t, v, hyst)
    return tc[:-1], np.diff(tc)


def mean_period(t, v, t0, t1, hyst=HYST_V, what="signal"):
    """Mean period over the crossings inside [t0, t1]."""
    tc = _window_crossings(rising_crossings(t, v, hyst), t0, t1, what)
    return (tc[-1] - tc[0]) / (len(tc) - 1)


def frequency(t, v, t0, t1, hyst=HYST_V, what="signal"):
    """Mean frequency (Hz) over [t0, t1]."""
    return 1.0 / mean_period(t, v, t0, t1, hyst, what)


def cycle_phase(tc1, tc2):
    """Per core-1 cycle k (tc1[k]..tc1[k+1]): (t_start, t_end, phase_deg).

    Phase = 360 (tc1 - nearest tc2) / T_k, wrapped; NaN where core 2 has no
    crossing within one period.
    """
    tc1 = np.asarray(tc1, dtype=float)
    tc2 = np.asarray(tc2, dtype=float)
    ts, te = tc1[:-1], tc1[1:]
    period = te - ts
    if len(tc2) == 0:
        return ts, te, np.full(len(ts), np.nan)
    j = np.searchsorted(tc2, ts)
    a = tc2[np.clip(j - 1, 0, len(tc2) - 1)]
    b = tc2[np.clip(j, 0, len(tc2) - 1)]
    near = np.where(np.abs(ts - a) <= np.abs(b - ts), a, b)
    dt = ts - near                      # > 0 when core 2 crosses first
    ph = wrap_deg(360.0 * dt / period)
    ph = np.atleast_1d(ph)
    ph[np.abs(dt) > period] = np.nan
    return ts, te, ph


def phase(t, v1, v2, t0, t1, hyst=HYST_V):
    """(mean phase, drift) in degrees over [t0, t1]; v1 = core 1, v2 = core 2.

    Drift = slope of a straight line fitted to the unwrapped per-cycle phase,
    times the window length (t1 - t0).
    """
    tc1 = _window_crossings(rising_crossings(t, v1, hyst), t0, t1, "core 1")
    tc2 = rising_crossings(t, v2, hyst)
    _window_crossings(tc2, t0, t1, "core 2")
    ts, _, ph = cycle_phase(tc1, tc2)
    if np.isnan(ph).any():
        raise MeasureError("core 2 misses crossings inside the phase window")
    u = np.unwrap(ph, period=360.0)
    slope = np.polyfit(ts - ts[0], u, 1)[0]
    return wrap_deg(u.mean()), float(slope * (t1 - t0))


@dataclass
class Lock:
    locked: bool
    period1_s: float
    period2_s: float
    period_diff_rel: float   # |T1 - T2| / mean(T1, T2)
    drift_deg: float         # phase change over the window (signed)
    phase_deg: float         # mean phase over the window
    freq1_hz: float


def lock(t, v1, v2, window=LOCK_WINDOW_S, hyst=HYST_V):
    """Lock decision over the last `window` seconds of the run."""
    t = np.asarray(t, dtype=float)
    t1 = t[-1]
    t0 = t1 - window
    if t0 < t[0]:
        raise MeasureError(f"run is {(t1 - t[0]) * 1e9:.1f} ns, shorter than the "
                           f"{window * 1e9:.0f} ns lock window")
    p1 = mean_period(t, v1, t0, t1, hyst, "core 1")
    p2 = mean_period(t, v2, t0, t1, hyst, "core 2")
    rel = abs(p1 - p2) / (0.5 * (p1 + p2))
    ph, drift = phase(t, v1, v2, t0, t1, hyst)
    ok = rel < LOCK_PERIOD_REL and abs(drift) < LOCK_DRIFT_DEG
    return Lock(bool(ok), p1, p2, rel, drift, ph, 1.0 / p1)


def cycle_amplitude(t, v, hyst=HYST_V):
    """Per full cycle: (t_start, t_end, (max - min) / 2 of its samples)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    tc = rising_crossings(t, v, hyst)
    if len(tc) < 2:
        raise MeasureError("fewer than two rising crossings: no signal")
    idx = np.searchsorted(t, tc)         # each cycle: samples idx[k]..idx[k+1]-1
    vmax = np.maximum.reduceat(v, idx)[:-1]
    vmin = np.minimum.reduceat(v, idx)[:-1]
    return tc[:-1], tc[1:], 0.5 * (vmax - vmin)


def amplitude(t, v, t0, t1, hyst=HYST_V):
    """Mean peak differential amplitude over the full cycles in [t0, t1]."""
    ts, te, a = cycle_amplitude(t, v, hyst)
    sel = (ts >= t0) & (te <= t1)
    if sel.sum() < MIN_CYCLES:
        raise MeasureError(f"{int(sel.sum())} full cycles in the amplitude window, "
                           f"need {MIN_CYCLES}")
    return float(a[sel].mean())


@dataclass
class Settle:
    settle_s: float       # from the enable edge, worst of the criteria
    amp1_s: float         # each criterion alone, from the enable edge
    amp2_s: float
    phase_s: float


def _settled_after(ts, te, ok):
    """End of the last cycle that fails, or start of the first measured one."""
    if not ok[-1]:
        raise MeasureError("still outside the settling band at the end of the run")
    bad = np.flatnonzero(~ok)
    return te[bad[-1]] if len(bad) else ts[0]


def settle(t, v1, v2, t_enable, final=SETTLE_FINAL_S, amp_db=SETTLE_AMP_DB,
           phase_tol=SETTLE_PHASE_DEG, hyst=HYST_V, ref=None):
    """Start-up settling time per the specification, from cycle-by-cycle
    envelopes of both tanks and the per-cycle phase.

    The final values are the means over the last `final` seconds of the run, or, where `ref`
    gives them as (amp1, amp2, phase_deg) (any may be None), those: the steady state of a
    separate run, so that a drift slower than the run cannot pass for settled."""
    ref = (None, None, None) if ref is None else tuple(ref)
    t = np.asarray(t, dtype=float)
    t_end = t[-1]
    t_fin = t_end - final
    times = []
    for v, what, a_ref in ((v1, "core 1", ref[0]), (v2, "core 2", ref[1])):
        ts, te, a = cycle_amplitude(t, v, hyst)
        fin = (ts >= t_fin) & (te <= t_end)
        if fin.sum() < MIN_CYCLES:
            raise MeasureError(f"{what}: too few cycles in the final {final * 1e9:.0f} ns")
        a_fin = a[fin].mean() if a_ref is None else float(a_ref)
        ok = np.abs(20.0 * np.log10(a / a_fin)) <= amp_db
        times.append(_settled_after(ts, te, ok))
    tc1 = rising_crossings(t, v1, hyst)
    tc2 = rising_crossings(t, v2, hyst)
    ts, te, ph = cycle_phase(tc1, tc2)
    fin = (ts >= t_fin) & ~np.isnan(ph)
    if fin.sum() < MIN_CYCLES:
        raise MeasureError("too few phase cycles in the final window")
    p_fin = phase(t, v1, v2, t_fin, t_end, hyst)[0] if ref[2] is None else float(ref[2])
    with np.errstate(invalid="ignore"):
        ok = np.abs(wrap_deg(ph - p_fin)) <= phase_tol   # NaN counts as outside
    times.append(_settled_after(ts, te, ok))
    rel = [float(x - t_enable) for x in times]
    return Settle(max(rel), *rel)


SEGMENT_TOL_S = 1e-12   # a segment may end this far past the last sample (time rounding)


def segment(t, v1, v2, t0, t1):
    """The samples of [t0, t1] of a run; a run that does not cover the segment raises."""
    t = np.asarray(t, dtype=float)
    if not t0 < t1:
        raise MeasureError(f"segment {t0 * 1e9:.2f}-{t1 * 1e9:.2f} ns: empty")
    if t0 < t[0] - SEGMENT_TOL_S or t1 > t[-1] + SEGMENT_TOL_S:
        raise MeasureError(f"segment {t0 * 1e9:.2f}-{t1 * 1e9:.2f} ns: the run covers only "
                           f"{t[0] * 1e9:.2f}-{t[-1] * 1e9:.2f} ns")
    sel = (t >= t0) & (t <= t1)
    return t[sel], np.asarray(v1, dtype=float)[sel], np.asarray(v2, dtype=float)[sel]


@dataclass
class Relock:
    relock_s: float       # from the edge, worst of the criteria
    settle: Settle        # each criterion, from the edge
    lock: Lock            # over the segment's last lock window
    phase_deg: float      # final phase: mean over the segment's last `final` seconds


def relock(t, v1, v2, t_edge, t_end, window=LOCK_WINDOW_S, final=SETTLE_FINAL_S,
           amp_db=SETTLE_AMP_DB, phase_tol=SETTLE_PHASE_DEG, hyst=HYST_V):
    """Relock after a switch at t_edge (the edge's midpoint), in the segment [t_edge, t_end]
    of a run: the segment must end locked (lock over its last `window`); the time is settle's,
    from t_edge, with the final values the means over the segment's last `final` seconds."""
    ts, a, b = segment(t, v1, v2, t_edge, t_end)
    lk = lock(ts, a, b, window, hyst)
    if not lk.locked:
        raise MeasureError(f"segment {t_edge * 1e9:.2f}-{t_end * 1e9:.2f} ns does not end locked "
                           f"(period difference {lk.period_diff_rel * 100:.4f} %, "
                           f"drift {lk.drift_deg:.2f} deg)")
    s = settle(ts, a, b, t_edge, final, amp_db, phase_tol, hyst)
    ph = phase(ts, a, b, ts[-1] - final, ts[-1], hyst)[0]
    return Relock(s.settle_s, s, lk, ph)
