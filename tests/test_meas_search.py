"""Edge search on a synthetic pair: phase = asin(Vd / Ve) while |Vd| < Ve,
unlocked beyond."""
import math
from collections import namedtuple

import pytest

import test_meas_synth  # noqa: F401  (puts meas/ on sys.path)
from gt_meas import MeasureError
from gt_meas.search import find_edge, find_edges_both

Res = namedtuple("Res", "locked phase_deg amp_min_v")
VE = 0.040


class Pair:
    """Synthetic simulation.  ve_lock: true edge; ve_phase: the Vd at which
    the asin phase law would reach 90 deg (equal to ve_lock for a true law)."""

    def __init__(self, ve_lock=VE, ve_phase=None, amp=lambda x: 0.6, fail_at=None):
        self.ve_lock, self.ve_phase = ve_lock, ve_phase or ve_lock
        self.amp, self.fail_at, self.calls = amp, fail_at, []

    def __call__(self, vd):
        self.calls.append(vd)
        if self.fail_at is not None and len(self.calls) == self.fail_at:
            raise RuntimeError("ngspice: timestep too small")
        if abs(vd) >= self.ve_lock:
            return Res(False, float("nan"), float("nan"))
        ph = math.degrees(math.asin(min(abs(vd) / self.ve_phase, 1.0)))
        return Res(True, math.copysign(ph, vd), self.amp(abs(vd) / self.ve_lock))


def vd_at(deg, ve=VE):
    return ve * math.sin(math.radians(deg))


@pytest.mark.parametrize("probe_deg", [15.0, 30.0, 50.0])
@pytest.mark.parametrize("side", [+1, -1])
@pytest.mark.parametrize("law", [1.0, 0.8, 1.2])   # prediction exact / 20 % off
def test_edge_bracketed(probe_deg, side, law):
    sim = Pair(ve_phase=law * VE)
    e = find_edge(sim, vd_at(probe_deg), side)
    assert e.vd_pred == pytest.approx(law * VE)
    assert e.lo < VE <= e.hi and e.hi - e.lo <= 0.02 * e.vd_pred   # 2 % of the prediction
    assert all(math.copysign(1, vd) == side for vd in sim.calls)
    assert len(e.runs) == len(sim.calls) <= 8
    assert abs(e.reach_deg) == pytest.approx(
        math.degrees(math.asin(min(e.lo / (law * VE), 1.0))))
    assert math.copysign(1, e.reach_deg) == side


def test_amp_min_at_edge_run():
    sim = Pair(amp=lambda x: 0.7 - 0.2 * x)           # falls toward the edge
    e = find_edge(sim, vd_at(30.0))
    assert e.amp_min_v == pytest.approx(0.7 - 0.2 * e.lo / VE)


def test_amp_min_at_probe():
    sim = Pair(amp=lambda x: 0.5 + 0.2 * x)           # rises toward the edge
    e = find_edge(sim, vd_at(30.0))
    assert e.amp_min_v == pytest.approx(0.5 + 0.2 * 0.5)


def test_probe_halved_when_unlocked():
    sim = Pair()
    e = find_edge(sim, 1.2 * VE)                      # first probe beyond the edge
    assert sim.calls[:2] == [1.2 * VE, 0.6 * VE]
    assert e.lo < VE <= e.hi


def test_probe_never_locks_raises():
    sim = Pair()
    with pytest.raises(MeasureError, match="no lock"):
        find_edge(sim, 20 * VE)                       # 20, 10, 5, 2.5 Ve all unlocked
    assert len(sim.calls) == 4


def test_probe_without_slope_raises():
    with pytest.raises(MeasureError, match="no usable slope"):
        find_edge(Pair(), vd_at(3.0))


@pytest.mark.parametrize("ve_lock", [0.5 * VE, 1.5 * VE])
def test_prediction_far_off_raises(ve_lock):
    with pytest.raises(MeasureError, match="edge not inside 0.7-1.3"):
        find_edge(Pair(ve_lock=ve_lock, ve_phase=VE), vd_at(20.0))


@pytest.mark.parametrize("fail_at", [1, 3])
def test_failed_run_propagates(fail_at):
    with pytest.raises(RuntimeError, match="timestep"):
        find_edge(Pair(fail_at=fail_at), vd_at(30.0))


class Asym:
    """Edge at +VE on the plus side, at -VE/1.5 on the minus side."""

    def __init__(self):
        self.plus, self.minus = Pair(VE), Pair(VE / 1.5)
        self.batches = []

    def __call__(self, vds):
        self.batches.append(list(vds))
        return [(self.plus if vd > 0 else self.minus)(vd) for vd in vds]


def test_both_sides_interleaved():
    sim = Asym()
    ep, en = find_edges_both(sim, 0.8 * VE)           # minus probe must halve once
    single_p = find_edge(Pair(VE), 0.8 * VE, +1)
    single_n = find_edge(Pair(VE / 1.5), 0.8 * VE, -1)
    assert (ep.lo, ep.hi, len(ep.runs)) == (single_p.lo, single_p.hi, len(single_p.runs))
    assert (en.lo, en.hi, len(en.runs)) == (single_n.lo, single_n.hi, len(single_n.runs))
    assert ep.lo < VE <= ep.hi and en.lo < VE / 1.5 <= en.hi
    n_both = min(len(ep.runs), len(en.runs))
    assert all(len(b) == 2 and b[0] > 0 > b[1] for b in sim.batches[:n_both])
    assert all(len(b) == 1 and b[0] < 0 for b in sim.batches[n_both:])
    assert len(sim.batches) == max(len(ep.runs), len(en.runs))


def test_both_sides_failure_propagates():
    sim = Asym()
    sim.minus.fail_at = 2
    with pytest.raises(RuntimeError):
        find_edges_both(sim, 0.8 * VE)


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
