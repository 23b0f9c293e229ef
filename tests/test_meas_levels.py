"""Settling of bias levels: synthetic nodes with known answers (R29)."""
import sys
from pathlib import Path

import numpy as np
import pytest

from test_meas_synth import F0, time_grid, write_wrdata

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "meas"))
from gt_meas import MeasureError  # noqa: E402
from gt_meas.levels import nodes_settle, settle_time  # noqa: E402

T_EN = 0.15e-9
TAU = 20e-9
V_END = 0.88
T = time_grid(400e-9)
# 0.88 V (1 - exp(-t / tau)) is within 10 mV of 0.88 V from tau ln(88)
T_KNOWN = TAU * np.log(V_END / 0.01)


def rise(t, tau=TAU):
    return V_END * (1.0 - np.exp(-np.clip(t - T_EN, 0, None) / tau))


def test_exponential():
    assert settle_time(T, rise(T), T_EN) == pytest.approx(T_KNOWN, abs=10e-12)


def test_exponential_under_the_carrier():
    # the tanks' swing on the node, 2 % off the averaging period: only the level counts
    v = rise(T) + 0.65 * np.sin(2 * np.pi * 1.02 * F0 * T)
    assert settle_time(T, v, T_EN, period=1 / F0) == pytest.approx(T_KNOWN, abs=0.5e-9)


def test_carrier_unaveraged_never_settles():
    v = rise(T) + 0.65 * np.sin(2 * np.pi * F0 * T)
    with pytest.raises(MeasureError):
        settle_time(T, v, T_EN)


def test_ramp_never_settles():
    with pytest.raises(MeasureError):
        settle_time(T, 2e6 * T, T_EN)     # 2 V/us: 40 mV over the final 20 ns


def test_ringing_never_settles():
    v = V_END + 0.05 * np.sin(2 * np.pi * 10e6 * T)
    with pytest.raises(MeasureError):
        settle_time(T, v, T_EN, period=1 / F0)


def test_late_kick_shows():
    # settled, then a 30 mV step at 300 ns decaying with 5 ns: the time moves past the kick
    v = rise(T) + 0.03 * np.where(T > 300e-9, np.exp(-(T - 300e-9) / 5e-9), 0.0)
    t = settle_time(T, v, T_EN)
    assert t == pytest.approx(300e-9 + 5e-9 * np.log(3.0) - T_EN, abs=10e-12)


def test_file_worst_node(tmp_path):
    cols = {"time": T, "v(xdut.vbs)": rise(T), "v(xdut.xcore.xc.xp)": rise(T, 2 * TAU)}
    write_wrdata(tmp_path / "vbs.txt", cols)
    s = nodes_settle(tmp_path / "vbs.txt", ["v(xdut.vbs)", "v(xdut.xcore.xc.xp)"], T_EN)
    assert s["v(xdut.vbs)"] == pytest.approx(T_KNOWN, abs=10e-12)
    # tau = 40 ns: its final level is 53 uV short of 0.88 V, 0.2 ns earlier
    assert s["v(xdut.xcore.xc.xp)"] == pytest.approx(2 * T_KNOWN - 0.2e-9, abs=20e-12)


def test_missing_column_fails(tmp_path):
    write_wrdata(tmp_path / "vbs.txt", {"time": T, "v(xdut.vbs)": rise(T)})
    with pytest.raises(MeasureError, match="missing column"):
        nodes_settle(tmp_path / "vbs.txt", ["v(xdut.vbs)", "v(xdut.xcore.x1.gb1)"], T_EN)


def test_no_nodes_fails(tmp_path):
    write_wrdata(tmp_path / "vbs.txt", {"time": T, "v(xdut.vbs)": rise(T)})
    with pytest.raises(MeasureError):
        nodes_settle(tmp_path / "vbs.txt", [], T_EN)
