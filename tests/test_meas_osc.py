"""Oscillator figures on synthetic sines with known phase, frequency,
amplitude, lock state and settling time."""
import numpy as np
import pytest

from test_meas_synth import AMP, F0, diff, time_grid
from gt_meas import MeasureError, osc

T_RUN = 150e-9
T = time_grid(T_RUN)
W0, W1 = T_RUN - 50e-9, T_RUN


def sig(f=F0, phase_deg=0.0, amp=AMP, t=T):
    p, n = diff(t, f, phase_deg, amp)
    return p - n


def test_wrap():
    assert osc.wrap_deg(180.0) == 180.0
    assert osc.wrap_deg(-180.0) == 180.0
    assert osc.wrap_deg(540.0) == 180.0
    assert osc.wrap_deg(190.0) == pytest.approx(-170.0)
    assert osc.wrap_deg(-190.0) == pytest.approx(170.0)


@pytest.mark.parametrize("lead, expect", [(30.0, 30.0), (-30.0, -30.0),
                                          (179.5, 179.5), (180.5, -179.5),
                                          (-179.5, -179.5), (180.0, 180.0)])
def test_phase_sign_and_wrap(lead, expect):
    ph, drift = osc.phase(T, sig(), sig(phase_deg=lead), W0, W1)
    assert osc.wrap_deg(ph - expect) == pytest.approx(0.0, abs=0.2)
    assert abs(drift) < 0.1


def test_phase_is_core2_minus_core1():
    # swapping the cores flips the sign: catches a swapped convention
    ph, _ = osc.phase(T, sig(phase_deg=30.0), sig(), W0, W1)
    assert ph == pytest.approx(-30.0, abs=0.2)


def test_frequency():
    f = osc.frequency(T, sig(), W0, W1)
    assert f == pytest.approx(F0, rel=1e-4)


def test_amplitude():
    a = osc.amplitude(T, sig(), W0, W1)
    assert a == pytest.approx(AMP, rel=0.005)        # peak, not peak-to-peak
    assert osc.amplitude(T, sig(amp=0.3), W0, W1) == pytest.approx(0.3, rel=0.005)


def test_no_signal_raises():
    quiet = 0.004 * np.sin(2 * np.pi * F0 * T)        # inside the +-10 mV band
    assert len(osc.rising_crossings(T, quiet)) == 0
    for fn in (lambda: osc.frequency(T, quiet, W0, W1),
               lambda: osc.amplitude(T, quiet, W0, W1),
               lambda: osc.phase(T, sig(), quiet, W0, W1),
               lambda: osc.lock(T, quiet, sig())):
        with pytest.raises(MeasureError):
            fn()


def test_hysteresis_ignores_noise_near_zero():
    rng = np.random.default_rng(3)
    v = 0.008 * rng.uniform(-1, 1, len(T))           # noise inside the band
    v[T > 100e-9] += sig()[T > 100e-9]
    tc = osc.rising_crossings(T, v)
    assert tc.min() > 100e-9
    assert np.diff(tc) == pytest.approx(1 / F0, rel=0.02)


def test_lock_equal_frequency():
    lk = osc.lock(T, sig(), sig(phase_deg=20.0))
    assert lk.locked
    assert lk.phase_deg == pytest.approx(20.0, abs=0.2)
    assert lk.period_diff_rel < 1e-5 and abs(lk.drift_deg) < 0.1


def test_unlocked_by_frequency():
    lk = osc.lock(T, sig(), sig(f=F0 * 1.001))
    assert not lk.locked
    assert lk.period_diff_rel == pytest.approx(1e-3, rel=0.02)


@pytest.mark.parametrize("drift, locked", [(2.0, False), (-2.0, False), (0.5, True)])
def test_lock_by_drift(drift, locked):
    # phase ramps `drift` deg over the last 50 ns: periods agree to ~1e-5
    ph = 30.0 + drift * (T - W0) / 50e-9
    lk = osc.lock(T, sig(), sig(phase_deg=ph))
    assert lk.period_diff_rel < osc.LOCK_PERIOD_REL
    assert lk.drift_deg == pytest.approx(drift, abs=0.1)
    assert lk.locked is locked



def test_lock_short_run_raises():
    t = time_grid(40e-9)
    with pytest.raises(MeasureError, match="shorter"):
        osc.lock(t, sig(t=t), sig(t=t))


T_EN = 5e-9
K_AMP = np.log(1.0 / (1.0 - 10 ** (-1 / 20)))   # envelope within 1 dB after K_AMP tau


@pytest.mark.parametrize("tau1, tau2, tau_p, last", [
    (5e-9, 2e-9, 2e-9, "amp1"),      # core 1 envelope last
    (2e-9, 5e-9, 2e-9, "amp2"),      # core 2 envelope last
    (2e-9, 2e-9, 8e-9, "phase"),     # phase last
])
def test_settle(tau1, tau2, tau_p, last):
    x = np.clip(T - T_EN, 0.0, None)
    env1 = AMP * (1 - np.exp(-x / tau1))
    env2 = AMP * (1 - np.exp(-x / tau2))
    ph = 30.0 + 60.0 * np.exp(-x / tau_p)            # within 5 deg after ln(12) tau_p
    s = osc.settle(T, sig(amp=env1), sig(phase_deg=ph, amp=env2), T_EN)
    want = {"amp1": K_AMP * tau1, "amp2": K_AMP * tau2, "phase": np.log(12) * tau_p}
    assert s.amp1_s == pytest.approx(want["amp1"], abs=1e-9)
    assert s.amp2_s == pytest.approx(want["amp2"], abs=1e-9)
    assert s.phase_s == pytest.approx(want["phase"], abs=1e-9)
    assert s.settle_s == pytest.approx(want[last], abs=1e-9)
    assert s.settle_s == max(s.amp1_s, s.amp2_s, s.phase_s)


def test_settle_not_settled_raises():
    ph = 30.0 + 200.0 * T / T_RUN                     # 27 deg in the last 20 ns
    with pytest.raises(MeasureError, match="end of the run"):
        osc.settle(T, sig(), sig(phase_deg=ph), T_EN)


def test_settle_against_a_reference_steady_state():
    # the run settles to 30 deg by its own end, but the steady state (from a separate run) is
    # 38 deg: against that reference the run never comes within 5 deg, which must fail
    x = np.clip(T - T_EN, 0.0, None)
    ph = 30.0 + 60.0 * np.exp(-x / 2e-9)
    own = osc.settle(T, sig(), sig(phase_deg=ph), T_EN)
    assert own.phase_s == pytest.approx(np.log(12) * 2e-9, abs=1e-9)
    with pytest.raises(MeasureError, match="end of the run"):
        osc.settle(T, sig(), sig(phase_deg=ph), T_EN, ref=(None, None, 38.0))
    # a reference 3 deg below still passes, later: within 5 deg of 27 needs 60 e^-x/tau < 2
    near = osc.settle(T, sig(), sig(phase_deg=ph), T_EN, ref=(None, None, 27.0))
    assert near.phase_s == pytest.approx(np.log(30) * 2e-9, abs=1e-9)
    # an amplitude reference twice the run's amplitude is 6 dB off: fails
    with pytest.raises(MeasureError, match="end of the run"):
        osc.settle(T, sig(), sig(), T_EN, ref=(2 * AMP, None, None))
