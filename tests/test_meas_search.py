"""Searches on a synthetic pair: the wide range's reach (sin(phase) = a |Vd| + b while
|Vd| < edge, unlocked beyond), and the Vd for a given phase."""
import math
from collections import namedtuple

import pytest

import test_meas_synth  # noqa: F401  (puts meas/ on sys.path)
from gt_meas import MeasureError
from gt_meas.search import PROBES, TRIES, predict_edge, reach_search

Res = namedtuple("Res", "locked phase_deg amp_min_v")


class Pair:
    """Synthetic pair: sin(phase) = a |Vd| + b up to the lock edge (a run there or beyond is
    unlocked); amp falls toward the edge. Records each batch of (key, Vd)."""

    def __init__(self, a=5.7, b=0.037, edge=None, fail_at=None):
        self.a, self.b = a, b
        self.edge = edge if edge is not None else 1.03 * (1 - b) / a
        self.fail_at, self.batches, self.calls = fail_at, [], 0

    def one(self, vd):
        self.calls += 1
        if self.fail_at is not None and self.calls == self.fail_at:
            raise RuntimeError("ngspice: timestep too small")
        if abs(vd) >= self.edge:
            return Res(False, float("nan"), float("nan"))
        ph = math.degrees(math.asin(min(self.a * abs(vd) + self.b, 1.0)))
        return Res(True, math.copysign(ph, vd), 0.9 - 0.1 * abs(vd) / self.edge)

    def __call__(self, batch):
        self.batches.append(list(batch))
        return [self.one(vd) for _k, vd in batch]


KEYS = {("lo", +1): +1, ("lo", -1): -1, ("hi", +1): +1, ("hi", -1): -1}


def line_edge(a, b):
    return (1 - b) / a


def test_line_through_probes_predicts_the_edge():
    sim = Pair()
    found = reach_search(sim, sim, KEYS)
    for k, r in found.items():
        assert r.vd_pred == pytest.approx(line_edge(sim.a, sim.b))
        assert len(r.judged) == 1 and r.best.locked          # the first judged run locks
        assert r.best.vd == pytest.approx(KEYS[k] * r.vd_pred)
        assert KEYS[k] * r.best.phase_deg > 80.0
    assert len(sim.batches) == 2                              # probes, then one judged round
    assert len(sim.batches[0]) == 2 * len(KEYS) and len(sim.batches[1]) == len(KEYS)
    assert [abs(vd) for _k, vd in sim.batches[0][:2]] == list(PROBES)


def test_judged_runs_back_off_until_locked():
    sim = Pair(edge=0.9 * line_edge(5.7, 0.037))              # edge inside the prediction
    found = reach_search(sim, sim, KEYS)
    for r in found.values():
        assert [x.locked for x in r.judged] == [False, False, True]
        assert abs(r.best.vd) == pytest.approx(TRIES[2] * r.vd_pred)
    assert [len(b) for b in sim.batches] == [8, 4, 4, 4]


def test_one_side_backs_off_alone():
    plus, minus = Pair(), Pair(edge=0.97 * line_edge(5.7, 0.037))
    batches = []

    def sim(batch):
        batches.append(list(batch))
        return [(plus if vd > 0 else minus).one(vd) for _k, vd in batch]

    found = reach_search(sim, sim, KEYS)
    assert len(found[("lo", +1)].judged) == 1 and len(found[("lo", -1)].judged) == 2
    assert [len(b) for b in batches] == [8, 4, 2]
    assert all(vd < 0 for _k, vd in batches[2])


def test_sine_law_when_the_second_probe_does_not_lock():
    sim = Pair(a=9.0, b=0.0, edge=0.108)                      # 0.12 V is past the edge
    found = reach_search(sim, sim, KEYS)
    for r in found.values():
        assert r.vd_pred == pytest.approx(1 / 9.0)            # 0.06 / sin(phase)
        assert [x.locked for x in r.judged] == [False, True]  # 0.111 unlocked, 0.106 locks


def test_no_locked_probe_raises():
    sim = Pair(edge=0.05)
    with pytest.raises(MeasureError, match="first probe"):
        reach_search(sim, sim, KEYS)


def test_probe_of_the_wrong_sign_raises():
    def sim(batch):
        return [Res(True, -30.0 if vd > 0 else 30.0, 0.8) for _k, vd in batch]
    with pytest.raises(MeasureError, match="wrong sign"):
        reach_search(sim, sim, KEYS)


def test_probes_that_do_not_rise_raise():
    def sim(batch):
        return [Res(True, 30.0 * (1 if vd > 0 else -1), 0.8) for _k, vd in batch]
    with pytest.raises(MeasureError, match="do not rise"):
        reach_search(sim, sim, KEYS)


def test_judged_lock_on_another_state_raises():
    probe = Pair()

    def judge(batch):                                  # locks, but below the probes' phase
        return [Res(True, 10.0 if vd > 0 else -10.0, 0.8) for _k, vd in batch]
    with pytest.raises(MeasureError, match="not beyond its probes"):
        reach_search(probe, judge, KEYS)


def test_no_judged_lock_raises():
    probe = Pair()
    judge = Pair(edge=0.01)
    with pytest.raises(MeasureError, match="no judged run locked"):
        reach_search(probe, judge, KEYS)
    assert len(judge.batches) == len(TRIES)


@pytest.mark.parametrize("fail_at", [1, 10])
def test_failed_run_propagates(fail_at):
    sim = Pair(fail_at=fail_at)
    with pytest.raises(RuntimeError, match="timestep"):
        reach_search(sim, sim, KEYS)


def test_predict_edge_needs_a_locked_first_probe():
    from gt_meas.search import Run
    with pytest.raises(MeasureError, match="first probe"):
        predict_edge([Run(0.06, False, float("nan"), float("nan"))], +1)


# --- vd_for_phase: the Vd that steers the pair to a given phase --------------------------------
from types import SimpleNamespace  # noqa: E402

from gt_meas.search import vd_for_phase  # noqa: E402


def steer_pair(ve, bend=1.0):
    """Locked phase = asin((|Vd|/ve)^bend) with the sign of Vd, unlocked beyond ve; bend < 1
    makes the curve more linear than the sine law (as the transistors' is)."""
    def run(vd):
        x = abs(vd) / ve
        if x >= 1.0:
            return SimpleNamespace(locked=False, phase_deg=float("nan"))
        return SimpleNamespace(locked=True,
                               phase_deg=math.copysign(math.degrees(math.asin(x ** bend)), vd))
    return run


@pytest.mark.parametrize("bend", [1.0, 0.8, 1.2])
@pytest.mark.parametrize("target", [60.0, -60.0])
def test_vd_for_phase_lands_within_tolerance(bend, target):
    run = steer_pair(0.15, bend)
    vd, ph, runs = vd_for_phase(run, 0.06, target)
    assert abs(ph - target) <= 1.0
    assert math.copysign(1, vd) == math.copysign(1, target)
    exact = 0.15 * math.sin(math.radians(60.0)) ** (1.0 / bend)
    assert abs(abs(vd) - exact) < 0.01 * exact
    assert len(runs) <= 6


def test_vd_for_phase_recovers_from_an_unlocked_run():
    # a probe near the edge whose sine-law step overshoots past the edge
    vd, ph, runs = vd_for_phase(steer_pair(0.1, 0.7), 0.09, 60.0)
    assert abs(ph - 60.0) <= 1.0


def test_vd_for_phase_wrong_sign_fails():
    def run(vd):
        return SimpleNamespace(locked=True, phase_deg=-20.0 if vd > 0 else 20.0)
    with pytest.raises(MeasureError):
        vd_for_phase(run, 0.06, 60.0)


def test_vd_for_phase_failed_run_propagates():
    def run(vd):
        raise MeasureError("ngspice failed")
    with pytest.raises(MeasureError, match="ngspice failed"):
        vd_for_phase(run, 0.06, 60.0)
