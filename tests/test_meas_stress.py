"""The stress figure: largest terminal-pair voltage over runs, with known answers."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "meas"))
from gt_meas import MeasureError, benches  # noqa: E402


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


def test_no_runs_fails(tmp_path):
    (tmp_path / "stress_pairs.txt").write_text("a b\n")
    with pytest.raises(MeasureError):
        benches.stress(tmp_path)


def test_pair_list_comments_and_explicit_files(tmp_path):
    two_runs(tmp_path, 0.2, 0.4)
    lst = tmp_path / "list.txt"
    lst.write_text("# a comment\na b  # trailing comment\n")
    figs, where = benches.stress(tmp_path, lst, [tmp_path / "stress_one.txt"])
    # only run "one" is read: |a - b| peaks at 0.9 + 0.2
    assert figs[0][1] == pytest.approx(1.1, abs=2e-3) and where[0] == "stress_one"


def test_project_pair_list_parses():
    pairs = benches.stress_pairs(Path(__file__).resolve().parents[1] / "benches" / "stress_pairs.txt")
    assert len(pairs) >= 40 and ("xdut.t1p", "xdut.t1n") in pairs
