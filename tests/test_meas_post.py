"""meas/post.py end to end on small synthetic files written here."""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from test_meas_synth import AMP, F0, diff, pair_cols, time_grid, write_wrdata

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "meas" / "post.py"
CASES = Path(__file__).resolve().parent / "cases"
T = time_grid(60e-9, step=20e-12)       # 60 ns run: a 50 ns lock window, small file


def post(bench, d=None, env=None):
    args = [sys.executable, str(POST), bench] + ([str(d)] if d is not None else [])
    full_env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    full_env.update(env or {})
    p = subprocess.run(args, capture_output=True, text=True, env=full_env)
    figs = {}
    for line in p.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figs[name] = float(value)
    return p.returncode, figs, p.stderr


def write_pair(d, name, **kw):
    write_wrdata(Path(d) / name, pair_cols(T, **kw))


def test_pair_locked(tmp_path):
    write_pair(tmp_path, "pair.txt", phase_deg=30.0)
    rc, f, err = post("pair", tmp_path)
    assert rc == 0, err
    assert f["locked"] == 1
    assert f["phase_deg"] == pytest.approx(30.0, abs=0.2)
    assert f["f_lock_mhz"] == pytest.approx(F0 * 1e-6, rel=1e-4)
    assert f["period_diff_pct"] < 0.01 and abs(f["drift_deg"]) < 0.2


def test_pair_unlocked_has_no_lock_figures(tmp_path):
    write_pair(tmp_path, "pair.txt", f2=F0 * 1.002)
    rc, f, err = post("pair", tmp_path)
    assert rc == 0, err
    assert f["locked"] == 0 and f["period_diff_pct"] == pytest.approx(0.2, rel=0.05)
    assert "f_lock_mhz" not in f and "phase_deg" not in f


def test_dir_from_signoff_dir(tmp_path):
    write_pair(tmp_path, "pair.txt", phase_deg=-45.0)
    rc, f, err = post("pair", env={"SIGNOFF_DIR": str(tmp_path)})
    assert rc == 0, err
    assert f["phase_deg"] == pytest.approx(-45.0, abs=0.2)


def test_no_dir_fails():
    rc, f, err = post("pair")
    assert rc != 0 and not f and "SIGNOFF_DIR" in err


@pytest.mark.parametrize("f_lo, f_hi, margin", [(2390.0, 2500.0, 10.0),    # low edge worst
                                               (2380.0, 2490.0, 6.5)])    # high edge worst
def test_band_margin(tmp_path, f_lo, f_hi, margin):
    write_pair(tmp_path, "band_lo.txt", f1=f_lo * 1e6, f2=f_lo * 1e6)
    write_pair(tmp_path, "band_hi.txt", f1=f_hi * 1e6, f2=f_hi * 1e6)
    rc, f, err = post("band", tmp_path)
    assert rc == 0, err
    assert f["f_low_mhz"] == pytest.approx(f_lo, abs=0.3)
    assert f["f_high_mhz"] == pytest.approx(f_hi, abs=0.3)
    assert f["margin_mhz"] == pytest.approx(margin, abs=0.3)


def test_band_unlocked_fails(tmp_path):
    write_pair(tmp_path, "band_lo.txt", f1=2390e6, f2=2395e6)
    write_pair(tmp_path, "band_hi.txt", f1=2500e6, f2=2500e6)
    rc, f, err = post("band", tmp_path)
    assert rc != 0 and "margin_mhz" not in f and "band_lo.txt: not locked" in err


def write_fine(d, w_p, w_n, f_p, f_n, vd=None):
    for k, ph in (("w_p", w_p), ("w_n", w_n), ("f_p", f_p), ("f_n", f_n)):
        write_pair(d, f"fine_{k}.txt", phase_deg=ph)
    if vd is not None:
        (Path(d) / "fine_vd.txt").write_text(f"{vd}\n")


def test_fine_default_vd(tmp_path):
    write_fine(tmp_path, 10.0, -10.0, 3.0, -1.0)          # |Vd| = 5 mV by default
    rc, f, err = post("fine", tmp_path)
    assert rc == 0, err
    assert f["sens_wide_deg_per_mv"] == pytest.approx(2.0, abs=0.05)
    assert f["sens_fine_deg_per_mv"] == pytest.approx(0.4, abs=0.05)
    assert f["sens_ratio"] == pytest.approx(0.2, abs=0.01)
    assert f["phase0_deg"] == pytest.approx(1.0, abs=0.2)


def test_fine_vd_file(tmp_path):
    write_fine(tmp_path, 8.0, -8.0, 2.0, -2.0, vd=0.004)
    rc, f, err = post("fine", tmp_path)
    assert rc == 0, err
    assert f["sens_wide_deg_per_mv"] == pytest.approx(2.0, abs=0.05)
    assert f["sens_ratio"] == pytest.approx(0.25, abs=0.01)


def test_fine_sign_reversed_fails(tmp_path):
    write_fine(tmp_path, -10.0, 10.0, 3.0, -1.0)
    rc, f, err = post("fine", tmp_path)
    assert rc != 0 and not f and "detuning sign reversed" in err


@pytest.mark.parametrize("bad", ["", "abc", "0.005 0.004", "0"])
def test_fine_bad_vd_file_fails(tmp_path, bad):
    write_fine(tmp_path, 10.0, -10.0, 3.0, -1.0)
    (tmp_path / "fine_vd.txt").write_text(bad)
    rc, f, err = post("fine", tmp_path)
    assert rc != 0 and not f and "fine_vd.txt" in err


def test_fine_missing_run_fails(tmp_path):
    write_fine(tmp_path, 10.0, -10.0, 3.0, -1.0)
    (tmp_path / "fine_f_n.txt").unlink()
    rc, f, err = post("fine", tmp_path)
    assert rc != 0 and not f and "fine_f_n.txt" in err


def test_offset(tmp_path):
    write_pair(tmp_path, "offset.txt", phase_deg=0.7)
    rc, f, err = post("offset", tmp_path)
    assert rc == 0, err
    assert f == pytest.approx({"phase_deg": 0.7}, abs=0.2)


def write_startup(d, name, tau, t_en=2e-9):
    t = time_grid(80e-9, step=10e-12)
    env = AMP * (1 - np.exp(-np.clip(t - t_en, 0, None) / tau))
    p1, n1 = diff(t, F0, 0.0, env)
    p2, n2 = diff(t, F0, 30.0, env)
    write_wrdata(Path(d) / name, {"time": t, "v(out1p)": p1, "v(out1n)": n1,
                                  "v(out2p)": p2, "v(out2n)": n2})


K_AMP = np.log(1.0 / (1.0 - 10 ** (-1 / 20)))


@pytest.mark.parametrize("tau_a, tau_b", [(3e-9, 1e-9), (1e-9, 3e-9)])
def test_startup_worst(tmp_path, tau_a, tau_b):
    write_startup(tmp_path, "startup_a.txt", tau_a)
    write_startup(tmp_path, "startup_b.txt", tau_b)
    (tmp_path / "t_enable.txt").write_text("2e-9\n")
    rc, f, err = post("startup", tmp_path)
    assert rc == 0, err
    assert f["settle_ns_a"] == pytest.approx(K_AMP * tau_a * 1e9, abs=1.0)
    assert f["settle_ns_b"] == pytest.approx(K_AMP * tau_b * 1e9, abs=1.0)
    assert f["settle_ns"] == max(f["settle_ns_a"], f["settle_ns_b"])
    assert f["settle_ns"] == pytest.approx(K_AMP * max(tau_a, tau_b) * 1e9, abs=1.0)


def test_startup_missing_enable_fails(tmp_path):
    write_startup(tmp_path, "startup_a.txt", 1e-9)
    rc, f, err = post("startup", tmp_path)
    assert rc != 0 and not f and "t_enable.txt" in err


@pytest.mark.parametrize("case, msg", [("meas_bad_token", "non-numeric"),
                                       ("meas_missing_col", "missing column"),
                                       ("meas_truncated", "fields")])
def test_garbled_input_fails(case, msg):
    rc, f, err = post("pair", CASES / case)
    assert rc != 0 and not f and msg in err


@pytest.mark.parametrize("bench", ["pair", "band", "fine", "offset", "startup"])
def test_missing_files_fail(tmp_path, bench):
    rc, f, err = post(bench, tmp_path)
    assert rc != 0 and not f and err


def test_unknown_bench_fails(tmp_path):
    rc, f, err = post("supply", tmp_path)
    assert rc != 0 and "usage" in err
