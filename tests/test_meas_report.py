"""Printed figures: full precision, finite values only (design review R19)."""
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "meas"))
from gt_meas import MeasureError, fig  # noqa: E402


def value_of(line):
    name, sep, num = line.partition(" = ")
    assert sep and name and num
    return name, float(num)


def test_near_limit_parses_back_above():
    name, x = value_of(fig("vox_core_v", 1.98004))
    assert name == "vox_core_v"
    assert x > 1.98
    assert x == 1.98004


@pytest.mark.parametrize("v", [1.9800000123, 2.400123456789e3, -61.23456789, 3.3e-12])
def test_ten_significant_digits(v):
    _, x = value_of(fig("x", v))
    assert x == pytest.approx(v, rel=1e-9)


def test_integers_and_numpy():
    np = pytest.importorskip("numpy")
    assert fig("runs", 12) == "runs = 12"
    assert value_of(fig("t_ns", np.float64(190.123456789)))[1] == pytest.approx(190.123456789,
                                                                              rel=1e-10)


@pytest.mark.parametrize("v", [math.nan, math.inf, -math.inf, None, "1.98"])
def test_refuses_non_finite(v):
    with pytest.raises(MeasureError):
        fig("vox_core_v", v)


def test_refuses_bad_name():
    with pytest.raises(MeasureError):
        fig("vox core", 1.0)
