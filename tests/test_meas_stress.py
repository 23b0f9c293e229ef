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


NETLIST = """* a small block
.subckt blk a b vdd vss
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25
XN y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XR y b vss sky130_fd_pr__res_high_po w=1 l=5
.ends blk
"""


def test_mos_pairs_known(tmp_path):
    f = tmp_path / "blk.spice"
    f.write_text(NETLIST)
    pairs = benches.mos_pairs(f, "xdut.xb", {"a": "a", "b": "xdut.b", "vdd": "vdd"})
    # per MOSFET: gate-source, gate-drain, drain-source; the resistor adds none
    assert pairs == [("a", "vdd"), ("a", "xdut.xb.y"), ("xdut.xb.y", "vdd"),
                     ("a", "0"), ("a", "xdut.xb.y"), ("xdut.xb.y", "0")]


@pytest.mark.parametrize("text", [NETLIST.replace("XP ", "* XP ").replace("XN ", "* XN "),   # no MOSFET
                                  NETLIST.replace(".subckt blk a b vdd vss", ""),           # no subckt
                                  NETLIST.replace(" b vdd vss", " b c vdd vss")])          # port without probe
def test_mos_pairs_bad_fails(tmp_path, text):
    f = tmp_path / "blk.spice"
    f.write_text(text)
    with pytest.raises(MeasureError):
        benches.mos_pairs(f, "xdut.xb", {"a": "a", "b": "xdut.b", "vdd": "vdd"})


def test_mos_pairs_lvt(tmp_path):
    f = tmp_path / "blk.spice"
    f.write_text(NETLIST.replace("nfet_01v8 ", "nfet_01v8_lvt "))
    pairs = benches.mos_pairs(f, "xdut.xb", {"a": "a", "b": "xdut.b", "vdd": "vdd"})
    assert ("xdut.xb.y", "0") in pairs and len(pairs) == 6


def test_mos_pairs_unknown_fet_fails(tmp_path):
    # a MOSFET of another voltage class is not silently left out of the check
    f = tmp_path / "blk.spice"
    f.write_text(NETLIST.replace("nfet_01v8 ", "nfet_g5v0d10v5 "))
    with pytest.raises(MeasureError):
        benches.mos_pairs(f, "xdut.xb", {"a": "a", "b": "xdut.b", "vdd": "vdd"})


def test_mos_pairs_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        benches.mos_pairs(tmp_path / "none.spice", "x", {})
