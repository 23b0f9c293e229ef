"""Band-edge common-mode search: known answers on synthetic tuning curves."""
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "meas"))
from gt_meas import MeasureError  # noqa: E402
from gt_meas.bandcm import TOL_MHZ, find_band_cms  # noqa: E402


def curve(f_mid, span, vdd=1.8):
    """A smooth S-shaped tuning curve, f rising with vcm."""
    return lambda v: f_mid + span * math.tanh(2.0 * (v - vdd / 2) / vdd)


def runner(f, log):
    def run_f(vs):
        log.append(list(vs))
        return [f(v) for v in vs]
    return run_f


def inverse(f, target, vdd=1.8):
    lo, hi = 0.0, vdd
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        lo, hi = (mid, hi) if f(mid) < target else (lo, mid)
    return lo


@pytest.mark.parametrize("f_mid", [2330.0, 2442.0, 2560.0])   # slow, typical, fast corners
def test_finds_both_edges(f_mid):
    f, log = curve(f_mid, 260.0), []
    found, points = find_band_cms(runner(f, log), 1.8)
    for tgt in (2400.0, 2483.5):
        v, fv = found[tgt]
        assert abs(fv - tgt) <= TOL_MHZ
        assert v == pytest.approx(inverse(f, tgt), abs=0.02)
    assert len(log) <= 3 and len(log[0]) == 3 and all(len(r) <= 2 for r in log[1:])
    # the lower edge needs the lower common mode (a swapped result would fail here)
    assert found[2400.0][0] < found[2483.5][0]


def test_band_outside_range_fails():
    f = curve(2700.0, 150.0)           # f(0) is above 2483.5 MHz
    with pytest.raises(MeasureError):
        find_band_cms(runner(f, []), 1.8)


def test_failed_run_propagates():
    def run_f(vs):
        raise MeasureError("ngspice failed")
    with pytest.raises(MeasureError, match="ngspice failed"):
        find_band_cms(run_f, 1.8)
