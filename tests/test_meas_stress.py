"""The stress figure: largest terminal-pair voltage over runs, with known answers."""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "meas"))
from gt_meas import MeasureError, benches  # noqa: E402

POST = Path(__file__).resolve().parents[1] / "meas" / "post.py"


def write(path, cols):
    names = list(cols)
    rows = np.column_stack([cols[n] for n in names])
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        for r in rows:
            f.write(" ".join(f"{x:.7e}" for x in r) + "\n")


def two_runs(d, peak_a, peak_b):
    t = np.linspace(0, 10e-9, 401)
    s = np.sin(2 * np.pi * 2.44e9 * t)
    # run "one": a swings about 1.8 V by peak_a; run "two" by peak_b; b is held at 0.9 V
    write(d / "stress_one.txt", {"time": t, "v(a)": 1.8 + peak_a * s, "v(b)": 0.9 + 0 * t})
    write(d / "stress_two.txt", {"time": t, "v(a)": 1.8 + peak_b * s, "v(b)": 0.9 + 0 * t})
    (d / "stress_pairs.txt").write_text("\na b\na 0\n")


@pytest.mark.parametrize("pa,pb", [(0.6, 0.3), (0.3, 0.6)])
def test_worst_in_either_order(tmp_path, pa, pb):
    two_runs(tmp_path, pa, pb)
    figs, where = benches.stress(tmp_path)
    # a - 0 peaks at 1.8 + max(pa, pb)
    assert figs[0][0] == "vox_max_v"
    assert figs[0][1] == pytest.approx(1.8 + max(pa, pb), abs=2e-3)
    assert where[1:] == ("a", "0")
    assert where[0] == ("stress_one" if pa > pb else "stress_two")


def test_difference_not_sum(tmp_path):
    t = np.linspace(0, 10e-9, 401)
    s = np.sin(2 * np.pi * 2.44e9 * t)
    # a and b in antiphase, 0.5 V each about 1.8 V: |a - b| peaks at 1.0 V
    write(tmp_path / "stress_x.txt", {"time": t, "v(a)": 1.8 + 0.5 * s, "v(b)": 1.8 - 0.5 * s})
    (tmp_path / "stress_pairs.txt").write_text("a b\n")
    assert benches.stress(tmp_path)[0][0][1] == pytest.approx(1.0, abs=2e-3)


def test_missing_node_fails(tmp_path):
    two_runs(tmp_path, 0.5, 0.5)
    (tmp_path / "stress_pairs.txt").write_text("a c\n")
    with pytest.raises(MeasureError):
        benches.stress(tmp_path)


def test_garbled_pair_list_fails(tmp_path):
    two_runs(tmp_path, 0.5, 0.5)
    (tmp_path / "stress_pairs.txt").write_text("a b c\n")
    with pytest.raises(MeasureError):
        benches.stress(tmp_path)


def test_no_runs_fails_in_post(tmp_path):
    (tmp_path / "stress_pairs.txt").write_text("a b\n")
    r = subprocess.run([sys.executable, str(POST), "stress", str(tmp_path)],
                       capture_output=True, text=True)
    assert r.returncode == 2 and "vox_max_v" not in r.stdout
