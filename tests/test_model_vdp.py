"""Locked-state equations (model/vdp.py) against closed forms worked out here."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import vdp  # noqa: E402

A, B, GL = 25e-3, 8e-3, 4e-3          # S, S/V^2, S
GC = 1.0 / 1800.0                     # Rc = 1800 Ohm (Rw = 900 Ohm a path)
C = 2.127e-12                         # F
W0 = 2 * math.pi * 2.444e9


def test_lock_range():
    # (1/1800) / (2 pi 2.127e-12) = 5.5556e-4 / 1.33643e-11 = 41.570 MHz
    assert vdp.lock_range_hz(GC, C) == pytest.approx(41.570e6, rel=1e-4)


def test_phase_equation_2():
    dfl = vdp.lock_range_hz(GC, C)
    assert vdp.phase_deg(20.8e6, dfl) == pytest.approx(30.024, abs=1e-3)   # asin(20.8/41.570)
    assert vdp.phase_deg(dfl / 2, dfl) == pytest.approx(30.0, abs=1e-12)
    assert vdp.phase_deg(-dfl / 2, dfl) == pytest.approx(-30.0, abs=1e-12)
    assert math.isnan(vdp.phase_deg(1.001 * dfl, dfl))
    arr = vdp.phase_deg(np.array([0.0, dfl, -2 * dfl]), dfl)
    assert arr[0] == 0.0 and arr[1] == pytest.approx(90.0) and math.isnan(arr[2])


def test_df0_for_phase_inverts():
    dfl = 41.57e6
    assert vdp.df0_for_phase(30.0, dfl) == pytest.approx(dfl / 2, rel=1e-12)
    assert vdp.df0_for_phase(-45.0, dfl) == pytest.approx(-dfl * math.sqrt(0.5), rel=1e-12)
    assert vdp.phase_deg(vdp.df0_for_phase(63.0, dfl), dfl) == pytest.approx(63.0, abs=1e-9)


def test_amplitude_equation_15():
    # A0 = 2 sqrt((25 - 4) / (3 * 8)) = 2 sqrt(0.875) = 1.870829 V
    assert vdp.free_running_amplitude(A, B, GL) == pytest.approx(1.870829, rel=1e-6)
    assert vdp.amplitude(A, B, GL, GC, 0.0) == pytest.approx(1.870829, rel=1e-6)
    # 60 deg: 4/(3 * 8e-3) * (0.021 - 5.5556e-4 * (1 - 0.5)) = 166.667 * 0.0207222 = 3.45370
    assert vdp.amplitude(A, B, GL, GC, 60.0) == pytest.approx(1.858414, rel=1e-6)
    assert vdp.amplitude(A, B, GL, GC, -60.0) == pytest.approx(1.858414, rel=1e-6)
    # strong coupling: 0.021 - 0.02 (1 - cos 180) < 0: no oscillation
    assert math.isnan(vdp.amplitude(A, B, GL, 0.02, 180.0))
    assert math.isnan(vdp.free_running_amplitude(A, B, 0.03))


@pytest.mark.parametrize("first,second", [(1 / 1.1, 1.1), (1.1, 1 / 1.1)])
def test_rc_10_percent_moves_45_deg_point(first, second):
    dfl = vdp.lock_range_hz(GC, C)
    df45 = vdp.df0_for_phase(45.0, dfl)
    # g_c / 1.1: asin(0.70711 * 1.1) = 51.06 deg; g_c * 1.1: asin(0.70711 / 1.1) = 40.00 deg
    want = {1 / 1.1: 51.061, 1.1: 40.003}
    for k in (first, second):
        ph = vdp.phase_deg(df45, vdp.lock_range_hz(GC * k, C))
        assert ph == pytest.approx(want[k], abs=1e-3)
        assert abs(ph - 45.0) >= 4.0


@pytest.mark.parametrize("s", [0.3, -0.5, 0.9, -0.99])
def test_locked_state_real_coupling_gives_equations_2_and_15(s):
    dwl = GC / C                                  # Delta omega_L = 1 / (Rc C)
    w01, w02 = W0 - s * dwl / 2, W0 + s * dwl / 2
    a1, a2, ph, w = vdp.locked_state(w01, w02, A, B, GL, C, GC)
    want_ph = math.degrees(math.asin(s))
    assert ph == pytest.approx(want_ph, rel=1e-6)
    assert a1 == pytest.approx(vdp.amplitude(A, B, GL, GC, want_ph), rel=1e-6)
    assert a2 == pytest.approx(a1, rel=1e-9)
    assert w == pytest.approx(0.5 * (w01 + w02), rel=1e-12)


def test_locked_state_outside_lock_range_is_none():
    dwl = GC / C
    assert vdp.locked_state(W0 - 0.51 * dwl, W0 + 0.51 * dwl, A, B, GL, C, GC) is None


def test_beyond_90_deg_branch_is_unstable_and_refused():
    dwl = GC / C
    w01, w02 = W0 - 0.25 * dwl, W0 + 0.25 * dwl       # sin(phase) = 0.5: 30 or 150 deg
    args = (w01, w02, A, B, GL, GL, C, C, GC)
    for ph, stable in ((30.0, True), (150.0, False)):
        amp = vdp.amplitude(A, B, GL, GC, ph)
        x = (amp, amp, math.radians(ph))
        assert np.max(np.abs(vdp.slow_flow(x, *args))) < 1e-3     # a state (rates of 1e8/s)
        assert (np.max(vdp.slow_flow_eigenvalues(x, *args).real) < 0) == stable
    amp150 = vdp.amplitude(A, B, GL, GC, 150.0)
    assert vdp.locked_state(w01, w02, A, B, GL, C, GC,
                            start=(amp150, amp150, 150.0, 0.5 * (w01 + w02))) is None
    st = vdp.locked_state(w01, w02, A, B, GL, C, GC)
    assert st[2] == pytest.approx(30.0, abs=1e-9)


@pytest.mark.parametrize("s", [0.5, -0.5])
def test_complex_coupling_phase_of_g_alone_amplitudes_split(s):
    g, bs = 2.3e-3, 0.3e-3                        # the fine range's yc = g + i bs
    dwl = g / C
    w01, w02 = W0 - s * dwl / 2, W0 + s * dwl / 2
    a1, a2, ph, _w = vdp.locked_state(w01, w02, A, B, GL, C, complex(g, bs))
    ph_g = math.degrees(math.asin(s))                              # +-30 deg, g alone
    ph_mod = math.degrees(math.asin(s * g / abs(complex(g, bs))))   # +-29.71 deg, |yc|
    # The susceptance enters the phase only at second order:
    # 4 bs^2 cos / (g (3 b A^2 + 4 g cos)) = 3.6e-7 / 2.1e-4 = 0.17 % of 30 deg = 0.05 deg
    assert ph == pytest.approx(ph_g, abs=0.1)
    assert abs(ph - ph_g) < 0.3 * abs(ph_mod - ph_g)
    # First order, A1 - A2 = -4 bs sin / (3 b A + 4 g cos / A) = -0.0123 V at +30 deg
    amp = vdp.amplitude(A, B, GL, g, ph_g)
    rad = math.radians(ph_g)
    split = -4 * bs * math.sin(rad) / (3 * B * amp + 4 * g * math.cos(rad) / amp)
    assert abs(split) > 0.01
    assert a1 - a2 == pytest.approx(split, rel=0.03)


def test_unequal_tanks():
    # Equal tunings, core 2 lossier: phase stays 0 with real coupling, A2 < A1.
    a1, a2, ph, _w = vdp.locked_state(W0, W0, A, B, GL, C, GC, g_l2=1.05 * GL)
    assert ph == pytest.approx(0.0, abs=1e-9)
    assert a2 < a1
    assert a1 > vdp.free_running_amplitude(A, B, 1.05 * GL)
    assert a2 < vdp.free_running_amplitude(A, B, GL)
    # core 2 with 2 % more C: the same w0 pair locks at the same phase 0
    st = vdp.locked_state(W0, W0, A, B, GL, C, GC, c2=1.02 * C)
    assert st[2] == pytest.approx(0.0, abs=1e-9) and st[0] == pytest.approx(st[1], rel=1e-9)
