"""Range switch figures on synthetic two-tone runs with known phase steps and settling."""
import sys
from pathlib import Path

import numpy as np
import pytest

from test_meas_synth import AMP, F0, OUTS, diff, time_grid, write_wrdata
from gt_meas import MeasureError, osc

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "meas"))
import stress  # noqa: E402

T0 = 1.0 / F0
E1, E2, END = 70.13e-9, 160.37e-9, 250e-9      # edge midpoints, end of the run
T = time_grid(END)
PH_W, PH_F = 60.0, 17.0
N_PH = np.log((PH_W - PH_F) / 5.0)               # 5-deg band reached after N_PH tau
A_FIN = 0.45
N_AMP = np.log((AMP - A_FIN) / (A_FIN * (10 ** (1 / 20) - 1)))   # 1-dB band, falling to A_FIN


def phase_case(edge, delay):
    """(tau, relock time): the phase enters its band mid-cycle about `delay` after the edge, so
    the time is the next core-1 crossing's, half a period either side of the band's edge."""
    k = np.floor((edge + delay) / T0)
    return ((k + 0.5) * T0 - edge) / N_PH, (k + 1) * T0 - edge


def amp_case(edge, delay):
    """(tau, relock time): core 1's envelope enters its band at a crossing about `delay` after
    the edge; a cycle reads its centre's envelope, so the time is that crossing's."""
    k = np.round((edge + delay) / T0)
    return (k * T0 - edge) / N_AMP, k * T0 - edge


def after(t, edge):
    return np.clip(t - edge, 0.0, None)


def two_tone(t=T, tau1=3e-9, tau2=3e-9, sign=1.0, amp_tau=None, df2=0.0, ph_fine=PH_F):
    """Core 1: phase 0; core 2 leads by sign*60 deg, steps towards sign*ph_fine after E1
    (tau1) and back after E2 (tau2). amp_tau = (edge, tau): core 1's envelope falls from AMP
    to A_FIN after that edge. df2: core 2's relative frequency offset from E1 on."""
    x1, x2 = after(t, E1), after(t, E2)
    ph = PH_W + (ph_fine - PH_W) * (1 - np.exp(-x1 / tau1))
    ph_e2 = PH_W + (ph_fine - PH_W) * (1 - np.exp(-(E2 - E1) / tau1))
    ph = np.where(t < E2, ph, PH_W + (ph_e2 - PH_W) * np.exp(-x2 / tau2))
    ph = sign * ph + 360.0 * df2 * F0 * x1
    a1 = np.full_like(t, AMP)
    if amp_tau:
        e, tau = amp_tau
        a1 = A_FIN + (AMP - A_FIN) * np.exp(-after(t, e) / tau)
    p1, n1 = diff(t, F0, 0.0, a1)
    p2, n2 = diff(t, F0, ph, AMP)
    return p1 - n1, p2 - n2


def cols(v1, v2, t=T):
    from test_meas_synth import CM
    return {"time": t, OUTS[0]: CM + v1 / 2, OUTS[1]: CM - v1 / 2,
            OUTS[2]: CM + v2 / 2, OUTS[3]: CM - v2 / 2}


def test_relock_phase_step():
    tau, want = phase_case(E1, 8e-9)
    v1, v2 = two_tone(tau1=tau)
    r = osc.relock(T, v1, v2, E1, E2)
    assert r.relock_s == pytest.approx(want, abs=0.1e-9)
    assert 7.5e-9 < want < 8.5e-9
    assert r.settle.phase_s == r.relock_s
    assert r.settle.amp1_s < T0 and r.settle.amp2_s < T0
    assert r.phase_deg == pytest.approx(PH_F, abs=0.2)
    assert r.lock.locked


def test_relock_amplitude_last():
    tau_a, want_a = amp_case(E1, 5e-9)
    tau_p, want_p = phase_case(E1, 3e-9)
    v1, v2 = two_tone(tau1=tau_p, amp_tau=(E1, tau_a))
    r = osc.relock(T, v1, v2, E1, E2)
    assert r.settle.amp1_s == pytest.approx(want_a, abs=0.1e-9)
    assert r.settle.phase_s == pytest.approx(want_p, abs=0.1e-9)
    assert r.relock_s == r.settle.amp1_s


@pytest.mark.parametrize("shift", [2e-9, -3e-9])
def test_relock_is_from_the_given_edge(shift):
    # a later (earlier) edge shortens (lengthens) the time by as much: catches a wrong reference
    tau, want = phase_case(E1, 8e-9)
    v1, v2 = two_tone(tau1=tau)
    r = osc.relock(T, v1, v2, E1 + shift, E2)
    assert r.relock_s == pytest.approx(want - shift, abs=0.1e-9)


def test_final_phase_sign_follows_the_cores():
    # -60 to -17: both phases negative; swapping the cores gives the same numbers
    v1, v2 = two_tone(sign=-1.0)
    assert osc.relock(T, v1, v2, E1, E2).phase_deg == pytest.approx(-PH_F, abs=0.2)
    v1, v2 = two_tone()
    assert osc.relock(T, v2, v1, E1, E2).phase_deg == pytest.approx(-PH_F, abs=0.2)


def test_unlocked_segment_raises():
    v1, v2 = two_tone(df2=0.002)                      # core 2 0.2 % fast from E1 on
    with pytest.raises(MeasureError, match="does not end locked"):
        osc.relock(T, v1, v2, E1, E2)


def test_drifting_segment_raises():
    # locked periods (to 1e-5) but 2 deg of drift in the last 50 ns of the segment
    v1, v2 = two_tone()
    ramp = np.where((T > E1) & (T < E2), 2.0 * (T - E1) / 50e-9, 0.0)
    p2, n2 = diff(T, F0, PH_W + (PH_F - PH_W) * (1 - np.exp(-after(T, E1) / 3e-9)) + ramp)
    with pytest.raises(MeasureError, match="does not end locked"):
        osc.relock(T, v1, p2 - n2, E1, E2)


def test_truncated_segment_raises():
    v1, v2 = two_tone()
    short = T < 220e-9
    with pytest.raises(MeasureError, match="covers only"):       # the run stops short
        osc.relock(T[short], v1[short], v2[short], E2, END)
    with pytest.raises(MeasureError, match="shorter"):           # under the lock window
        osc.relock(T, v1, v2, E1, E1 + 40e-9)
    with pytest.raises(MeasureError, match="empty"):
        osc.relock(T, v1, v2, E2, E1)


def test_not_settled_in_segment_raises():
    v1, v2 = two_tone(tau1=20e-9)                     # 5 deg of drift in the last 50 ns
    with pytest.raises(MeasureError, match="does not end locked"):
        osc.relock(T, v1, v2, E1, E2)


@pytest.mark.parametrize("d1, d2", [(8e-9, 4e-9), (4e-9, 8e-9)])
def test_switch_figures_in_both_orders(tmp_path, d1, d2):
    (tau1, want1), (tau2, want2) = phase_case(E1, d1), phase_case(E2, d2)
    v1, v2 = two_tone(tau1=tau1, tau2=tau2)
    write_wrdata(tmp_path / "switch.txt", cols(v1, v2))
    figs, (lk0, wf, fw) = stress.switch(tmp_path / "switch.txt", E1, E2, END)
    wf_ns, fw_ns = want1 * 1e9, want2 * 1e9
    assert figs["relock_wf_ns"] == pytest.approx(wf_ns, abs=0.1)
    assert figs["relock_fw_ns"] == pytest.approx(fw_ns, abs=0.1)
    assert figs["relock_ns"] == pytest.approx(max(wf_ns, fw_ns), abs=0.1)
    assert figs["phase_fine_sw_deg"] == pytest.approx(PH_F, abs=0.2)
    assert figs["phase_wide_sw_deg"] == pytest.approx(PH_W, abs=0.2)
    assert lk0.locked and lk0.phase_deg == pytest.approx(PH_W, abs=0.2)


@pytest.mark.parametrize("ph_fine", [-17.0, 80.0])
def test_switch_wrong_way_raises(tmp_path, ph_fine):
    # the fine phase of the other sign, or larger than the wide one: the pin ran the wrong way
    v1, v2 = two_tone(ph_fine=ph_fine)
    write_wrdata(tmp_path / "switch.txt", cols(v1, v2))
    with pytest.raises(MeasureError, match="smaller phase of the same sign"):
        stress.switch(tmp_path / "switch.txt", E1, E2, END)


def test_switch_unlocked_first_segment_raises(tmp_path):
    v1, v2 = two_tone()
    p2, n2 = diff(T, F0 * 1.002, PH_W)                # core 2 never locks before E1
    v2 = np.where(T < E1, p2 - n2, v2)
    write_wrdata(tmp_path / "switch.txt", cols(v1, v2))
    with pytest.raises(MeasureError, match="does not end locked"):
        stress.switch(tmp_path / "switch.txt", E1, E2, END)


def test_switch_missing_or_garbled_file_raises(tmp_path):
    with pytest.raises(MeasureError):
        stress.switch(tmp_path / "none.txt", E1, E2, END)
    (tmp_path / "bad.txt").write_text("time v(out1p)\n0 1\n1e-12 x\n")
    with pytest.raises(MeasureError):
        stress.switch(tmp_path / "bad.txt", E1, E2, END)


def test_range_pwl_on_the_bench_drive():
    deck = (Path(__file__).resolve().parents[1] / "benches" / "pair_tb.inc").read_text()
    new = stress.range_pwl(deck, 150e-9, 250e-9, 100e-12)
    line = [ln for ln in new.splitlines() if ln.startswith("vrng ")]
    assert line == ["vrng rng_src 0 pwl(0 0 149.95n 0 150.05n {vdd} 249.95n {vdd} 250.05n 0)"]
    assert "{rng*vdd}" not in new
    assert new.replace(line[0], "vrng rng_src 0 {rng*vdd}") == deck


def test_range_pwl_needs_one_line():
    with pytest.raises(MeasureError, match="0 lines"):
        stress.range_pwl("vrng rng_src 0 {vdd}\nrrng rng_src range 1k\n")
    two = "vrng rng_src 0 {rng*vdd}\nvrng rng_src 0 {rng*vdd}\n"
    with pytest.raises(MeasureError, match="2 lines"):
        stress.range_pwl(two)
