"""Common modes of the tuning pins that put the pair at the band's edges (second review case 1).

The wide and startup benches steer the phase at the common modes where the locked pair runs at
2400 MHz and at 2483.5 MHz, not at vdd/2 (which lies out of the band at the slow and fast
corners). The simulation is passed in: run_f([vcm, ...]) -> [f_mhz, ...] runs the pair at Vd = 0
at each common mode (three at a time) and raises on any failure or an unlocked pair.

Search, both edges together: round 1 runs 0.25, 0.5 and 0.75 vdd; every later round puts each
edge where the parabola through the three runs nearest its target (vcm as a function of f) meets
the target, clipped to 0..vdd, until each edge's frequency is within TOL_MHZ of its target (at
most MAX_ROUNDS rounds, else it raises). The varactors' tuning curve is smooth, so the second
round usually lands within TOL_MHZ (5 runs, 2 rounds). A target outside f(0)..f(vdd) cannot be
met and raises too.
"""
from .wave import MeasureError

BAND_MHZ = (2400.0, 2483.5)
TOL_MHZ = 4.0
MAX_ROUNDS = 5


def _next(points, target, vdd):
    """vcm for `target`: the parabola through the three runs nearest it in frequency (v as a
    function of f; Lagrange form), clipped to 0..vdd."""
    pts = sorted(points, key=lambda p: abs(p[1] - target))[:3]
    fs = [f for _v, f in pts]
    if len(set(fs)) < len(fs):
        raise MeasureError("tuning curve flat between two runs: no slope")
    v = 0.0
    for i, (vi, fi) in enumerate(pts):
        w = 1.0
        for j, (_vj, fj) in enumerate(pts):
            if j != i:
                w *= (target - fj) / (fi - fj)
        v += w * vi
    return min(max(v, 0.0), vdd)


def find_band_cms(run_f, vdd, targets=BAND_MHZ):
    """Returns ({target: (vcm, f_mhz)}, [(vcm, f_mhz) of every run])."""
    first = [0.25 * vdd, 0.5 * vdd, 0.75 * vdd]
    points = list(zip(first, run_f(first)))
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
