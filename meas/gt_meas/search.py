"""Edge search of the wide bench: the largest |Vd| that still locks, per side.

The simulation is passed in: run(vd) -> result with .locked, .phase_deg and
.amp_min_v.  A failed simulation raises; the exception propagates and is
never counted as "unlocked".

Per side s = +1 / -1:
  probe    run s*vd0; if unlocked halve vd0 (at most 3 times); a locked probe
           with |phase| < 5 deg has no usable slope.  Since sin(phase) is
           linear in Vd, the edge is predicted at Vd_e = vd0 / sin|phase|.
  bisect   lo = 0.7 Vd_e, hi = 1.3 Vd_e (untested); mid locked -> lo = mid,
           else hi = mid; until hi - lo <= 0.02 Vd_e.  An end never run is
           run last: lo must lock, hi must not.
"""
import math
from dataclasses import dataclass, field

from .wave import MeasureError

MAX_HALVINGS = 3
MIN_PROBE_DEG = 5.0
BRACKET = (0.7, 1.3)
RESOLUTION = 0.02


@dataclass
class Run:
    vd: float          # signed Vd of the run
    locked: bool
    phase_deg: float
    amp_v: float


@dataclass
class Edge:
    side: int          # +1 or -1
    lo: float          # |Vd| last seen locked
    hi: float          # |Vd| first seen unlocked
    vd_pred: float     # predicted |Vd| of the edge
    reach_deg: float   # phase of the locked run at the largest |Vd|
    amp_min_v: float   # min amp_min_v over all locked runs of the side
    runs: list = field(default_factory=list)


def _steps(side, vd0):
    """Generator: yields the signed Vd to simulate, is sent the result,
    returns an Edge."""
    runs = []

    def sim(vd):
        res = yield side * vd
        r = Run(side * vd, bool(res.locked), res.phase_deg, res.amp_min_v)
        if r.locked and not (math.isfinite(r.phase_deg) and math.isfinite(r.amp_v)):
            raise MeasureError(f"Vd = {r.vd:+.6g} V: locked run without phase/amplitude")
        runs.append(r)
        return r

    probe = abs(vd0)
    for _ in range(MAX_HALVINGS + 1):
        r = yield from sim(probe)
        if r.locked:
            break
        probe /= 2.0
    else:
        raise MeasureError(f"side {side:+d}: no lock down to |Vd| = {2 * probe:.4g} V")
    if abs(r.phase_deg) < MIN_PROBE_DEG:
        raise MeasureError(f"side {side:+d}: probe phase {r.phase_deg:.2f} deg "
                           f"< {MIN_PROBE_DEG} deg, no usable slope")
    vd_e = probe / math.sin(math.radians(abs(r.phase_deg)))
    lo, hi = BRACKET[0] * vd_e, BRACKET[1] * vd_e
    lo_run = hi_run = False
    while hi - lo > RESOLUTION * vd_e:
        mid = 0.5 * (lo + hi)
        r = yield from sim(mid)
        if r.locked:
            lo, lo_run = mid, True
        else:
            hi, hi_run = mid, True
    if not lo_run and not (yield from sim(lo)).locked:
        raise MeasureError("edge not inside 0.7-1.3 of the prediction")
    if not hi_run and (yield from sim(hi)).locked:
        raise MeasureError("edge not inside 0.7-1.3 of the prediction")
    locked = [x for x in runs if x.locked]
    near = max(locked, key=lambda x: abs(x.vd))
    return Edge(side, lo, hi, vd_e, near.phase_deg,
                min(x.amp_v for x in locked), runs)


def find_edge(run, vd0, side=+1):
    """One side, one simulation at a time."""
    gen = _steps(side, vd0)
    vd = next(gen)
    while True:
        try:
            vd = gen.send(run(vd))
        except StopIteration as stop:
            return stop.value


def find_edges_both(run_pair, vd0):
    """Both sides interleaved step by step: run_pair([vd_a, vd_b]) runs the
    next simulation of each active side in parallel and returns their
    results in order (a list of one once a side has finished).
    Returns (edge_plus, edge_minus)."""
    gens = {+1: _steps(+1, vd0), -1: _steps(-1, vd0)}
    pending = {s: next(g) for s, g in gens.items()}
    done = {}
    while pending:
        sides = list(pending)
        results = list(run_pair([pending[s] for s in sides]))
        if len(results) != len(sides):
            raise MeasureError(f"run_pair returned {len(results)} results "
                               f"for {len(sides)} runs")
        for s, res in zip(sides, results):
            try:
                pending[s] = gens[s].send(res)
            except StopIteration as stop:
                done[s] = stop.value
                del pending[s]
    return done[+1], done[-1]


PHASE_TOL_DEG = 1.0
PHASE_MAX_RUNS = 6


def vd_for_phase(run, vd0, target_deg=60.0, tol_deg=PHASE_TOL_DEG, max_runs=PHASE_MAX_RUNS):
    """The Vd (sign of target_deg) at which the locked phase is target_deg within tol_deg.

    run(vd) -> result with .locked and .phase_deg (a failed simulation raises). The first run
    is at vd0 (same sign as the target); the next from the sine law, Vd = vd0 sin(target) /
    sin(phase); later ones from the secant, in sin(phase), through the two runs nearest the target. An unlocked
    run (past the lock edge) sends the next run halfway back to the largest locked |Vd|.
    Returns (vd, phase_deg, [(vd, locked, phase_deg), ...]); raises MeasureError when no run
    lands within tol_deg in max_runs runs.
    """
    sign = 1.0 if target_deg > 0 else -1.0
    tgt = abs(target_deg)
    vd = sign * abs(vd0)
    runs = []
    for _ in range(max_runs):
        r = run(vd)
        ph = float(r.phase_deg) if r.locked else float("nan")
        if r.locked and not math.isfinite(ph):
            raise MeasureError(f"Vd = {vd:+.6g} V: locked run without a phase")
        runs.append((vd, bool(r.locked), ph))
        if r.locked and abs(sign * ph - tgt) <= tol_deg:
            return vd, ph, runs
        good = [(abs(v), sign * p) for v, lk, p in runs if lk]
        if not r.locked:
            lo = max((v for v, _p in good), default=0.0)
            vd = sign * 0.5 * (lo + abs(vd))
            continue
        if len(good) == 1:
            (v1, p1), = good
            if p1 <= 0.0:
                raise MeasureError(f"Vd = {vd:+.6g} V gives {sign * p1:+.2f} deg: wrong sign "
                                   f"or no slope")
            nxt = v1 * math.sin(math.radians(tgt)) / math.sin(math.radians(min(p1, 89.0)))
        else:
            # secant in sin(phase), which the locked-state equation makes linear in Vd
            (v1, p1), (v2, p2) = sorted(good, key=lambda g: abs(g[1] - tgt))[:2]
            s1, s2, st = (math.sin(math.radians(x)) for x in (p1, p2, tgt))
            if s1 == s2:
                raise MeasureError("phase flat between two runs: no slope for the secant")
            nxt = v1 + (st - s1) * (v2 - v1) / (s2 - s1)
        bad = [abs(v) for v, lk, _p in runs if not lk]
        if bad and nxt >= min(bad):          # stay inside the lock range seen so far
            nxt = 0.5 * (max(v for v, _p in good) + min(bad))
        vd = sign * max(nxt, 1e-4)
    raise MeasureError(f"no run within {tol_deg} deg of {target_deg} deg in {max_runs} runs: "
                       f"{runs}")
