"""Searches of the command benches: the wide range's reach, and the Vd for a given phase.

Reach (wide bench, reach_search). The simulations are passed in and run many at a time:
probe_many([(key, vd), ...]) and judge_many([(key, vd), ...]) -> results with .locked,
.phase_deg and .amp_min_v, in order; a failed simulation raises, and is never counted as
"unlocked".
For each key (a band edge and a side s = +1 / -1):
  probes   s*0.06 V and s*0.12 V (about 20 and 45 deg at every corner), all keys in one batch.
           The locked-state equation makes sin(phase) nearly linear in Vd, so the line through
           the two probes in sin(phase) predicts the edge where it reaches 1 (with one locked
           probe, the sine law through it). On the pair the edge lay beyond the line's point
           at most band edges and corners (at ss_cold, 2483.5 MHz, well beyond: the judged run
           locked at 67.5 deg) and at one just short of it (ss_cold, 2400 MHz: the run
           slipped, 0.95 of it locked).
  judged   a run at s*f*Vd_e for f = 1.0, then 0.95, 0.85, 0.7 while it does not lock; all keys'
           runs of a round in one batch. The key's reach is the phase of its locked judged run:
           a lower bound of the true reach, never an extrapolation. A judged run that locks at a
           phase no larger than a locked probe's at smaller |Vd|, or beyond 180 deg, is another
           locked state, not this branch: it raises.
A key with no locked probe, a probe phase under 5 deg or of the wrong sign, probes whose phase
does not rise with |Vd|, or no locked judged run raises MeasureError.
"""
import math
from dataclasses import dataclass, field

from .wave import MeasureError

PROBES = (0.06, 0.12)
TRIES = (1.0, 0.95, 0.85, 0.7)
MIN_PROBE_DEG = 5.0


@dataclass
class Run:
    vd: float          # signed Vd of the run
    locked: bool
    phase_deg: float
    amp_v: float


@dataclass
class Reach:
    side: int          # +1 or -1
    vd_pred: float     # predicted |Vd| of the edge
    probes: list = field(default_factory=list)
    judged: list = field(default_factory=list)

    @property
    def best(self):
        """The locked judged run (the last judged run)."""
        return self.judged[-1]


def _run(vd, res):
    r = Run(vd, bool(res.locked), float(res.phase_deg), float(res.amp_min_v))
    if r.locked and not (math.isfinite(r.phase_deg) and math.isfinite(r.amp_v)):
        raise MeasureError(f"Vd = {vd:+.6g} V: locked run without phase/amplitude")
    return r


def predict_edge(probes, side):
    """|Vd| where sin(phase) reaches 1: the line through the locked probes (the sine law
    through one). probes: [Run] in rising |Vd|."""
    pts = []
    for r in probes:
        if not r.locked:
            break
        if side * r.phase_deg < MIN_PROBE_DEG:
            raise MeasureError(f"probe Vd = {r.vd:+.4g} V: phase {r.phase_deg:+.2f} deg, "
                               f"under {MIN_PROBE_DEG} deg or of the wrong sign")
        pts.append((abs(r.vd), math.sin(math.radians(side * r.phase_deg))))
    if not pts:
        raise MeasureError(f"side {side:+d}: the first probe (Vd = {probes[0].vd:+.4g} V) "
                           f"does not lock")
    if len(pts) == 1:
        v1, s1 = pts[0]
        return v1 / s1
    (v1, s1), (v2, s2) = pts[:2]
    if s2 <= s1:
        raise MeasureError(f"side {side:+d}: probe phases do not rise with |Vd|")
    return v1 + (1.0 - s1) * (v2 - v1) / (s2 - s1)


def reach_search(probe_many, judge_many, keys, probes=PROBES, tries=TRIES):
    """keys: {key: side}. Returns {key: Reach}."""
    order = list(keys)
    batch = [(k, keys[k] * v) for k in order for v in probes]
    res = list(probe_many(batch))
    vds = [vd for _k, vd in batch]
    if len(res) != len(vds):
        raise MeasureError(f"probe_many returned {len(res)} results for {len(vds)} runs")
    out = {}
    for i, k in enumerate(order):
        n = len(probes)
        runs = [_run(vd, r) for vd, r in zip(vds[i * n:(i + 1) * n], res[i * n:(i + 1) * n])]
        out[k] = Reach(keys[k], predict_edge(runs, keys[k]), runs)
    todo = list(order)
    for f in tries:
        if not todo:
            break
        batch = [(k, keys[k] * f * out[k].vd_pred) for k in todo]
        res = list(judge_many(batch))
        if len(res) != len(batch):
            raise MeasureError(f"judge_many returned {len(res)} results for {len(batch)} runs")
        for (k, vd), r in zip(batch, res):
            run = _run(vd, r)
            out[k].judged.append(run)
            if run.locked:
                side = keys[k]
                below = [side * p.phase_deg for p in out[k].probes
                         if p.locked and abs(p.vd) < abs(vd)]
                if side * run.phase_deg <= max(below, default=0.0) or abs(run.phase_deg) > 180:
                    raise MeasureError(f"{k}: judged run at Vd = {vd:+.4g} V locked at "
                                       f"{run.phase_deg:+.2f} deg, not beyond its probes")
                todo.remove(k)
    if todo:
        raise MeasureError(f"no judged run locked down to {tries[-1]} of the predicted edge: "
                           f"{', '.join(str(k) for k in todo)}")
    return out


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
