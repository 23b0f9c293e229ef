"""Model parameters from bench data, predictions, the transistors' sweep, mismatch
(model/params.py), on the synthetic tt corner in tests/cases/model_data_tt.json:
a = 25 mS, b = 8 mS/V^2, g_l = 4 mS (wide), 4.02 mS (fine), yc wide 1/1800 + j0.02 mS,
fine 2.3 + j0.3 mS, f(v) = 2444 MHz + 250 MHz/V (v - 0.9) - 60 MHz/V^2 (v - 0.9)^2."""
import dataclasses
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from conftest import mutate  # noqa: E402

from model import vdp  # noqa: E402
from model.params import (ModelError, Sweep, c_from_f, check_detuning_sign,  # noqa: E402
                          fit_cubic, l_matching_for, load_data, lock_edge_vd,
                          mismatch_spread, params_from_data, phase_error_deg, predict,
                          read_sweep, tank_loss, tuning_curve, vd_for_phase)

CASES = Path(__file__).resolve().parent / "cases"
HEADER = "vd_v,phase_deg,amp_v,f_hz,locked"


# fixtures data, p: tests/conftest.py (the synthetic tt corner)


# fit_cubic

V = np.linspace(-1.5, 1.5, 31)


def test_fit_cubic_exact():
    a, b = fit_cubic(V, -25e-3 * V + 8e-3 * V ** 3, 1.2)
    assert a == pytest.approx(25e-3, rel=1e-9) and b == pytest.approx(8e-3, rel=1e-9)


def test_fit_cubic_with_noise():
    i = -25e-3 * V + 8e-3 * V ** 3 + np.random.default_rng(3).normal(0.0, 20e-6, V.size)
    a, b = fit_cubic(V, i, 1.5)
    # 20 uA of noise over 31 points: a to about 0.3 %, b to about 0.8 % (one sigma)
    assert a == pytest.approx(25e-3, rel=0.015) and b == pytest.approx(8e-3, rel=0.04)


def test_fit_cubic_decreasing_v_and_range():
    i = -25e-3 * V + 8e-3 * V ** 3
    i[np.abs(V) > 1.0] += 1e-3              # outside the fit range: ignored
    a, b = fit_cubic(V[::-1], i[::-1], 1.0)
    assert a == pytest.approx(25e-3, rel=1e-9) and b == pytest.approx(8e-3, rel=1e-9)


@pytest.mark.parametrize("case", ["few", "nan", "nonmono", "a_neg", "b_neg"])
def test_fit_cubic_refuses(case):
    v, i, vmax = V.copy(), -25e-3 * V + 8e-3 * V ** 3, 1.2
    if case == "few":
        vmax = 0.25                          # -0.2..0.2: 5 points
    elif case == "nan":
        i[4] = np.nan
    elif case == "nonmono":
        v[[10, 11]] = v[[11, 10]]
    elif case == "a_neg":
        i = 25e-3 * V + 8e-3 * V ** 3
    else:
        i = -25e-3 * V - 8e-3 * V ** 3
    with pytest.raises(ModelError):
        fit_cubic(v, i, vmax)


# tuning, C, G_L

VP = np.array([0.5, 0.7, 0.9, 1.1, 1.3])
FP = 2444e6 + 250e6 * (VP - 0.9) - 60e6 * (VP - 0.9) ** 2


def test_tuning_curve():
    f, slope = tuning_curve(VP, FP)
    assert f(0.9) == pytest.approx(2444e6, rel=1e-12)
    assert slope(0.9) == pytest.approx(250e6, rel=1e-9)
    assert slope(1.3) == pytest.approx(250e6 - 2 * 60e6 * 0.4, rel=1e-9)    # 202 MHz/V


def test_tuning_curve_pchip_from_seven_points():
    # an S-shaped f(v) = 2444 MHz + 200 MHz tanh(2.5 (v - 0.9)): slope 500 MHz/V at 0.9 V;
    # nine points from 0.45 to 1.35 V; PCHIP passes through them and keeps the slope's sign
    v = np.array([0.45, 0.6, 0.75, 0.84, 0.9, 0.96, 1.05, 1.2, 1.35])
    fs = 2444e6 + 200e6 * np.tanh(2.5 * (v - 0.9))
    f, slope = tuning_curve(v, fs)
    assert np.allclose(f(v), fs, rtol=0, atol=1.0)
    assert slope(0.9) == pytest.approx(500e6, rel=0.03)
    x = np.linspace(0.45, 1.35, 181)
    assert np.all(slope(x) > 0)
    assert f(0.3) != f(0.3)                         # no extrapolation: NaN outside the data
    bad = fs.copy()
    bad[6] = bad[5] - 1e5
    with pytest.raises(ModelError, match="detuning sign"):
        tuning_curve(v, bad)


def test_tuning_curve_refuses_falling_f():
    with pytest.raises(ModelError, match="detuning sign"):
        tuning_curve(VP, FP[::-1])
    f = FP.copy()
    f[3] = f[2] - 1e6                        # one step down
    with pytest.raises(ModelError, match="detuning sign"):
        tuning_curve(VP, f)
    with pytest.raises(ModelError):
        tuning_curve(VP[:4], FP[:4])
    f, _slope = tuning_curve(VP[1:4], FP[1:4], min_points=3)      # a first, placing model
    assert f(0.9) == pytest.approx(2444e6, rel=1e-12)
    with pytest.raises(ModelError):
        tuning_curve(VP[1:3], FP[1:3], min_points=2)              # never fewer than 3


def test_c_from_f():
    # 1 / ((2 pi 2.444e9)^2 2e-9) = 1 / (2.35810e20 * 2e-9) = 2.12035 pF
    assert c_from_f(2.444e9, 2e-9) == pytest.approx(2.12035e-12, rel=1e-5)


def test_tank_loss():
    # core: Re(y11 - yc) = 0.5 mS flat; inductor: 2 r = 3.016 Ohm, w L = 30.7122 Ohm at
    # 2444 MHz: 3.016 / (9.0963 + 943.2398) = 3.16695 mS
    f = [2.3e9, 2.5e9]
    ac = {"f_hz": f, "y11_re": [1.2e-3, 1.2e-3], "yc_re": [0.7e-3, 0.7e-3]}
    assert tank_loss(ac, 2.444e9, 2e-9, 1.508) == pytest.approx(0.5e-3 + 3.16695e-3,
                                                                rel=1e-5)
    with pytest.raises(ModelError):
        tank_loss(ac, 2.6e9, 2e-9, 1.508)     # outside the data: no extrapolation


def test_params_from_data(p):
    assert p.corner == "tt"
    assert p.a == pytest.approx(25e-3, rel=1e-9) and p.b == pytest.approx(8e-3, rel=1e-9)
    assert p.f0 == pytest.approx(2444e6, rel=1e-12)
    assert p.c == pytest.approx(2.12035e-12, rel=1e-5)
    assert p.g_l["wide"] == pytest.approx(4.00e-3, rel=1e-6)
    assert p.g_l["fine"] == pytest.approx(4.02e-3, rel=1e-6)
    assert p.yc["wide"] == pytest.approx(complex(1 / 1800, 0.02e-3), rel=1e-6)
    assert p.yc["fine"] == pytest.approx(complex(2.3e-3, 0.3e-3), rel=1e-6)
    assert p.rc("wide") == pytest.approx(1800.0, rel=1e-6)
    # (1/1800) / (2 pi 2.12035e-12) = 41.700 MHz; 2.3e-3 / 1.33226e-11 = 172.64 MHz
    assert p.dfl["wide"] == pytest.approx(41.700e6, rel=1e-4)
    assert p.dfl["fine"] == pytest.approx(172.64e6, rel=1e-4)
    assert p.amp_vcm == pytest.approx(1.87)
    s = p.summary()
    assert s["rc_fine_ohm"] == pytest.approx(1 / 2.3e-3, rel=1e-6)
    assert s["a0_v"] == pytest.approx(1.870829, rel=1e-6)
    assert all(isinstance(v, float) for v in s.values())


_mutate = mutate


@pytest.mark.parametrize("path,value", [
    ("ac.fine.yc_im", KeyError),
    ("tuning", KeyError),
    ("corner", KeyError),
    ("vdd", "1.8"),
    ("l_diff_h", float("nan")),
    ("r_half_ohm", True),
    ("dc.i", lambda x: x[:-1]),
    ("dc.v", []),
    ("ac.wide.y11_re", lambda x: x[:3] + [float("nan")] + x[4:]),
    ("ac.wide.f_hz", lambda x: x[:2] + ["2.3e9"] + x[3:]),
    ("tuning.amp_v", lambda x: x[:4]),
    ("tuning.vcm_v", 1.5),
])
def test_garbled_data_fails_naming_the_key(data, path, value):
    with pytest.raises(ModelError, match=path.split(".")[-1]):
        params_from_data(_mutate(data, path, value))


def test_coupling_from_the_large_signal_run(data):
    # the large-signal fine coupling doubled: 4.6e-3 / (2 pi 2.12035e-12) = 345.28 MHz with
    # "ls"; the small-signal ac value (172.64 MHz) with "ac"; yc_ac is the ac one either way
    d = _mutate(data, "coupler_ls.fine.yc_re", 4.6e-3)
    ls, ac = params_from_data(d), params_from_data(d, coupling="ac")
    assert ls.dfl["fine"] == pytest.approx(345.28e6, rel=1e-4)
    assert ac.dfl["fine"] == pytest.approx(172.64e6, rel=1e-4)
    assert ls.yc_ac["fine"] == pytest.approx(complex(2.3e-3, 0.3e-3), rel=1e-6)
    assert ls.dfl["wide"] == pytest.approx(ac.dfl["wide"], rel=1e-9)
    with pytest.raises(ModelError, match="yc_re"):
        params_from_data(_mutate(data, "coupler_ls.fine.yc_re", KeyError))
    with pytest.raises(ModelError, match="coupler_ls"):
        params_from_data(_mutate(data, "coupler_ls", KeyError))
    with pytest.raises(ModelError, match="coupling"):
        params_from_data(data, coupling="dc")


def test_truncated_and_missing_data_files(tmp_path):
    with pytest.raises(ModelError, match="not JSON"):
        load_data(CASES / "model_data_truncated.json")
    with pytest.raises(ModelError, match="cannot read"):
        load_data(tmp_path / "model_data.json")


def test_falling_tuning_in_data_is_detuning_sign(data):
    d = _mutate(data, "tuning.f_hz", lambda x: x[::-1])
    with pytest.raises(ModelError, match="detuning sign"):
        params_from_data(d)


# predictions

def test_predict(p):
    # f02 - f01 = 250 MHz/V Vd (the quadratic terms cancel); 30 deg at dfl / 2:
    # Vd = 20.850 MHz / 250 MHz/V = 83.40 mV
    vd30 = 0.5 * p.dfl["wide"] / 250e6
    for sign in (+1, -1):
        pr = predict(p, sign * vd30, "wide")
        assert pr["phase_deg"] == pytest.approx(sign * 30.0, abs=1e-6)
        assert pr["amp_v"] == pytest.approx(vdp.amplitude(p.a, p.b, 4e-3, 1 / 1800, 30.0),
                                            rel=1e-6)
        assert pr["f_hz"] == pytest.approx(2444e6 - 60e6 * (vd30 / 2) ** 2, rel=1e-12)
        assert pr["locked"]
    out = predict(p, 1.05 * 2 * vd30, "wide")
    assert not out["locked"] and math.isnan(out["phase_deg"]) and math.isnan(out["amp_v"])
    assert predict(p, 2 * vd30, "fine")["phase_deg"] == pytest.approx(
        math.degrees(math.asin(p.dfl["wide"] / p.dfl["fine"])), abs=1e-6)
    with pytest.raises(ModelError):
        predict(p, 0.9, "fine")               # a pin beyond the tuning data
    with pytest.raises(ModelError):
        predict(p, 0.0, "coarse")


def test_vd_for_phase(p):
    # Vd = dfl sin 45 / 250 MHz/V = 41.700 * 0.70711 / 250 = 0.117945 V
    assert vd_for_phase(p, 45.0, "wide") == pytest.approx(0.117945, rel=1e-4)
    assert vd_for_phase(p, -45.0, "wide") == pytest.approx(-0.117945, rel=1e-4)
    assert lock_edge_vd(p, "fine") == pytest.approx(172.64 / 250, rel=1e-4)
    with pytest.raises(ModelError):
        vd_for_phase(p, 95.0, "wide")


@pytest.mark.parametrize("first,second", [(1 / 1.1, 1.1), (1.1, 1 / 1.1)])
def test_rc_10_percent_moves_the_45_deg_point(p, first, second):
    vd45 = vd_for_phase(p, 45.0, "wide")
    moved = []
    for k in (first, second):
        q = dataclasses.replace(p, dfl={**p.dfl, "wide": p.dfl["wide"] * k})
        moved.append(predict(q, vd45, "wide")["phase_deg"] - 45.0)
        assert abs(moved[-1]) >= 4.0
    # stronger coupling (g_c * 1.1, Rc / 1.1) lowers the phase: -5.0 deg; weaker: +6.06 deg
    assert sorted(moved) == pytest.approx([-4.997, 6.061], abs=2e-3)


# the transistors' sweep

def test_read_sweep():
    s = read_sweep(CASES / "model_sweep_tt.csv")
    assert len(s.vd_v) == 10 and np.all(np.diff(s.vd_v) > 0)
    assert s.locked.sum() == 9 and not s.locked[-1]
    assert s.phase_deg[4] == pytest.approx(0.05)


def _write(tmp_path, lines, name="s.csv"):
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


GOOD = ["-0.05,-10.0,0.8,2.444e9,1", "0.0,0.1,0.8,2.444e9,1", "0.05,10.0,0.8,2.444e9,1"]


@pytest.mark.parametrize("lines", [
    ["vd_v,phase_deg,amp_v,f_hz"] + [r.rsplit(",", 1)[0] for r in GOOD],    # missing column
    [HEADER + ",extra"] + [r + ",1" for r in GOOD],                          # extra column
    [HEADER] + GOOD[:2],                                                     # two rows
    [HEADER] + GOOD + ["0.1,nan,0.8,2.444e9,1"],                             # NaN
    [HEADER] + GOOD + ["0.1,20.0,0.8,2.444e9,2"],                            # locked = 2
    [HEADER] + [GOOD[0], "0.01,0.1,0.8,2.444e9,1", GOOD[2]],                # no Vd = 0
    [HEADER] + GOOD + [GOOD[2]],                                             # a repeated Vd
    [],                                                                      # empty
])
def test_read_sweep_refuses(tmp_path, lines):
    with pytest.raises(ModelError):
        read_sweep(_write(tmp_path, lines))


@pytest.mark.parametrize("name", ["model_sweep_garbled.csv", "model_sweep_truncated.csv",
                                  "model_sweep_missing.csv"])
def test_garbled_truncated_missing_sweep_fail(name):
    with pytest.raises(ModelError):
        read_sweep(CASES / name)


def test_good_sweep_passes_the_sign_check():
    check_detuning_sign(read_sweep(CASES / "model_sweep_tt.csv"))


def test_swapped_detuning_sign_is_refused(p):
    s = read_sweep(CASES / "model_sweep_swapped.csv")
    with pytest.raises(ModelError, match="detuning sign"):
        check_detuning_sign(s)
    with pytest.raises(ModelError, match="detuning sign"):
        phase_error_deg(p, s, "wide", log=lambda _m: None)
    # unchecked, the refused sweep's error is its figure: at Vd = +0.14 V the model gives
    # asin(f(0.97) - f(0.83) over 41.700 MHz) = +57.5 deg against the transistors' -57.9 deg
    err = phase_error_deg(p, s, "wide", log=lambda _m: None, check_sign=False)
    assert err == pytest.approx(57.5 + 57.87, abs=0.6)


def _sweep(vd, ph, locked=None):
    vd = np.array(vd, dtype=float)
    locked = np.ones(len(vd), bool) if locked is None else np.array(locked, dtype=bool)
    return Sweep(vd, np.array(ph, dtype=float), np.full(len(vd), 1.8), np.full(len(vd), 2.444e9),
                 locked)


def test_sign_check_refuses_a_falling_or_unjudgeable_sweep():
    with pytest.raises(ModelError, match="falls"):
        check_detuning_sign(_sweep([-0.1, 0.0, 0.05, 0.1], [-30, 0, 20, 15]))
    with pytest.raises(ModelError, match="detuning sign"):
        check_detuning_sign(_sweep([-0.1, 0.0, 0.1], [-30, 3.0, 30]))     # 3 deg at Vd = 0
    with pytest.raises(ModelError, match="no locked row"):
        check_detuning_sign(_sweep([-0.01, 0.0, 0.01], [-1.0, 0.0, 1.0]))


def test_phase_error_of_the_case(p):
    # the case file is the model's phase plus -0.4, 0.3, 0.2, -0.1, 0.05, 0.1, -0.3, -1.5,
    # 0.8 deg (Vd -0.14 .. 0.14 V), and an unlocked run at 0.20 V, beyond the model's edge
    lines = []
    err = phase_error_deg(p, read_sweep(CASES / "model_sweep_tt.csv"), "wide", log=lines.append)
    assert err == pytest.approx(1.5, abs=2e-4)
    assert any("both unlocked" in ln for ln in lines)


@pytest.mark.parametrize("devs", [[3.0, 0.5, 0.0, -0.2, 1.0], [1.0, -0.2, 0.0, 0.5, -3.0]])
def test_phase_error_picks_the_worst_in_either_order(p, devs):
    vd = [-0.1, -0.05, 0.0, 0.05, 0.1]
    ph = [predict(p, x, "wide")["phase_deg"] + d for x, d in zip(vd, devs)]
    assert phase_error_deg(p, _sweep(vd, ph), "wide", log=lambda _m: None) == \
        pytest.approx(3.0, abs=1e-9)


def test_unlocked_inside_the_model_lock_range_is_90_deg(p):
    vd = [-0.1, -0.05, 0.0, 0.05, 0.1]
    ph = [predict(p, x, "wide")["phase_deg"] for x in vd]
    lines = []
    err = phase_error_deg(p, _sweep(vd, ph, [1, 1, 1, 1, 0]), "wide", log=lines.append)
    assert err == 90.0
    assert any("transistors unlocked" in ln and "90" in ln for ln in lines)
    vd2 = vd + [0.2]                            # locked beyond the model's edge (0.167 V)
    ph2 = ph + [80.0]
    assert phase_error_deg(p, _sweep(vd2, ph2), "wide", log=lambda _m: None) == 90.0


# mismatch

def test_zero_sigma_zero_spread(p):
    for rng in ("wide", "fine"):
        ph, unlocked = mismatch_spread(p, rng, 0.0, 0.0, 20, 7)
        assert unlocked == 0 and len(ph) == 20
        assert np.max(np.abs(ph)) < 1e-9


def test_inductor_spread_fine_range(p):
    # dL = 1 % a core: f02 - f01 = f0 (1/sqrt(1 + dL2) - 1/sqrt(1 + dL1)) ~ f0 0.5 (dL1 - dL2);
    # sigma of the difference sqrt(2) 1 %: asin(2444 * 0.5 * 0.014142 / 172.64) = 5.745 deg
    n, seed, sl = 1000, 11, 0.01
    ph, unlocked = mismatch_spread(p, "fine", 0.0, sl, n, seed)
    assert unlocked == 0
    want = math.degrees(math.asin(p.f0 * 0.5 * math.sqrt(2) * sl / p.dfl["fine"]))
    assert want == pytest.approx(5.745, abs=1e-3)
    assert np.std(ph) == pytest.approx(want, rel=0.06)        # 1000 draws: 2.2 % one sigma
    # draw by draw, with the draws of the docstring (columns df1, df2, dL1, dL2)
    z = np.random.default_rng(seed).standard_normal((n, 4))
    df0 = p.f0 * (1 / np.sqrt(1 + sl * z[:, 3]) - 1 / np.sqrt(1 + sl * z[:, 2]))
    each = np.degrees(np.arcsin(df0 / p.dfl["fine"]))
    assert np.std(ph) == pytest.approx(np.std(each), rel=0.02)
    assert np.max(np.abs(ph - each)) < 0.05 * np.max(np.abs(each))


def test_l_matching_for(p):
    # device part 0: the largest sigma_l keeps max |asin(f0 0.5 sigma |z4 - z3| / dfl)| at 5 deg
    n, seed = 40, 5
    s = l_matching_for(p, "fine", 5.0, 0.0, n, seed)
    z = np.random.default_rng(seed).standard_normal((n, 4))
    approx = math.sin(math.radians(5.0)) * p.dfl["fine"] / (
        p.f0 * 0.5 * np.max(np.abs(z[:, 3] - z[:, 2])))
    assert s == pytest.approx(approx, rel=0.02)
    ph, _ = mismatch_spread(p, "fine", 0.0, s, n, seed)
    assert np.max(np.abs(ph)) <= 5.0
    ph, _ = mismatch_spread(p, "fine", 0.0, 1.001 * s, n, seed)
    assert np.max(np.abs(ph)) > 5.0
    with pytest.raises(ModelError, match="device part"):
        l_matching_for(p, "wide", 5.0, 10e6, n, seed)            # 10 MHz against 41.7 MHz
