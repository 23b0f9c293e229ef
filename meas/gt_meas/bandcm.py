"""Common modes of the tuning pins that put the pair at the band's edges (second review case 1).

The wide and startup benches steer the phase at the common modes where the locked pair runs at
2400 MHz and at 2483.5 MHz, not at vdd/2 (which lies out of the band at the slow and fast
corners). The simulation is passed in: run_f([vcm, ...]) -> [f_mhz, ...] runs the pair at Vd = 0
at each common mode (two at a time) and raises on any failure or an unlocked pair.

Search, both edges together: round 1 runs vdd/2 - 0.25 vdd and vdd/2 + 0.25 vdd; every later
round puts each edge at the secant of the two runs nearest its target, clipped to 0..vdd, until
each edge's frequency is within TOL_MHZ of its target (at most MAX_ROUNDS rounds, else it
raises). A target outside f(0)..f(vdd) cannot be met and raises too.
"""
from .wave import MeasureError

BAND_MHZ = (2400.0, 2483.5)
TOL_MHZ = 4.0
MAX_ROUNDS = 5


def _next(points, target, vdd):
    """Secant through the two runs nearest `target` in frequency; clipped to 0..vdd."""
    (v1, f1), (v2, f2) = sorted(points, key=lambda p: abs(p[1] - target))[:2]
    if f1 == f2:
        raise MeasureError("tuning curve flat between two runs: no slope for the secant")
    v = v1 + (target - f1) * (v2 - v1) / (f2 - f1)
    return min(max(v, 0.0), vdd)


def find_band_cms(run_f, vdd, targets=BAND_MHZ):
    """Returns ({target: (vcm, f_mhz)}, [(vcm, f_mhz) of every run])."""
    points = list(zip((0.25 * vdd, 0.75 * vdd), run_f([0.25 * vdd, 0.75 * vdd])))
    done = {}
    for _ in range(MAX_ROUNDS):
        for tgt in targets:
            if tgt in done:
                continue
            best = min(points, key=lambda p: abs(p[1] - tgt))
            if abs(best[1] - tgt) <= TOL_MHZ:
                done[tgt] = best
        todo = [t for t in targets if t not in done]
        if not todo:
            return done, points
        vs = [_next(points, t, vdd) for t in todo]
        for v, t in zip(vs, todo):
            if any(abs(v - p[0]) < 1e-6 for p in points):
                raise MeasureError(f"{t} MHz is outside the tuning range "
                                   f"(nearest run {min(points, key=lambda p: abs(p[1] - t))})")
        points += list(zip(vs, run_f(vs)))
    raise MeasureError(f"band-edge common modes not found within {MAX_ROUNDS} rounds: {points}")
