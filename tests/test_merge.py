"""layout/merge.py: parallel fingers of Magic's extraction merged, with known answers."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import merge  # noqa: E402

CASE = ROOT / "tests" / "cases" / "merge_fingers.spice"


def devices(lines):
    return {tuple(ln.split()[1:6]): dict(t.split("=") for t in ln.split()[6:])
            for ln in lines if ln.startswith("XM")}


def test_known_merge():
    out = merge.merge(CASE.read_text().splitlines())
    devs = devices(out)
    assert len(devs) == 2
    # three 2-um fingers, one reversed: w = 6, nf = 3; junctions summed with the reversed one swapped
    # (a-side: 0.58 + 0.58 + 0.58 = 1.74; b-side: 0.29 * 3 = 0.87)
    p = devs[("a", "g", "b", "vss", "sky130_fd_pr__nfet_01v8")]
    assert float(p["w"]) == pytest.approx(6) and p["nf"] == "3" and float(p["l"]) == pytest.approx(0.15)
    assert float(p["ad"]) == pytest.approx(1.74) and float(p["as"]) == pytest.approx(0.87)
    assert float(p["pd"]) == pytest.approx(13.74) and float(p["ps"]) == pytest.approx(6.87)
    # hierarchical name X1/n becomes x1_n; the other pair (written vss first, its junctions
    # swapped with it): w = 10, nf = 2, the x1_n side 2 x 1, the vss side 2 x 3
    q = devs[("vss", "g", "x1_n", "vss", "sky130_fd_pr__nfet_01v8")]
    assert float(q["w"]) == pytest.approx(10) and q["nf"] == "2"
    assert float(q["as"]) == pytest.approx(2) and float(q["ad"]) == pytest.approx(6)
    # MIM and capacitor pass, renamed
    assert "X5 a x1_n sky130_fd_pr__cap_mim_m3_1 l=10 w=10" in out
    assert "C0 a x1_n 1.5f" in out


def test_unequal_fingers_stay_apart():
    text = CASE.read_text().replace("X2 a g b vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2",
                                    "X2 a g b vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=3")
    assert sum(ln.startswith("XM") for ln in merge.merge(text.splitlines())) == 3


@pytest.mark.parametrize("bad", [
    lambda t: t.replace("w=5 l=0.5", "w=5", 1),            # a size missing
    lambda t: t.replace("ad=1 pd=2", "ad=x1 pd=2", 1),     # garbled number
    lambda t: t.replace(".ends", ""),                       # truncated
    lambda t: "\n".join(ln for ln in t.splitlines() if "fet" not in ln),   # no MOSFET
])
def test_garbled_fails(bad):
    with pytest.raises(merge.MergeError):
        merge.merge(bad(CASE.read_text()).splitlines())


def test_cli_missing_file_fails(tmp_path):
    r = subprocess.run([sys.executable, str(ROOT / "layout" / "merge.py"), str(tmp_path / "none.spice"),
                        str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert r.returncode == 2 and not (tmp_path / "out.spice").exists()
