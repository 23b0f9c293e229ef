"""Probe names inside gt_core: schematic (hierarchical) against extracted (flat)."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "meas"))
from gt_meas import MeasureError  # noqa: E402
from gt_meas.deck import core_probes  # noqa: E402

SCHEMATIC = """* cells
.subckt gt_core t1p t1n vbs vss
X1 t1p t1n vtune1 vbn vbv vbs vbs vss gt_osc
XC t1p t1n t2p t2n rangei rangeb vbs vdd vss gt_coupler
.ends gt_core
"""
EXTRACTED = """* cells
.subckt gt_core t1p t1n vbs vss
XM0 xc_xn xc_gnn xc_yn vss sky130_fd_pr__nfet_01v8 w=40 l=0.15
+ nf=20
XM1 x1_vtf x1_gb1 x1_vtf vss sky130_fd_pr__nfet_01v8 w=430 l=0.5 nf=86
C3 x1_ga1 t1p 0.1f
.ends
"""


def test_schematic_names_unchanged():
    m = core_probes(["xdut.xcore.x1.ga1", "xdut.vbs", "out1p"], SCHEMATIC)
    assert m == {"xdut.xcore.x1.ga1": "xdut.xcore.x1.ga1", "xdut.vbs": "xdut.vbs", "out1p": "out1p"}


def test_extracted_names_flattened():
    m = core_probes(["xdut.xcore.x1.ga1", "xdut.xcore.xc.gnn", "xdut.xcore.x1.vtf", "0"], EXTRACTED)
    assert m["xdut.xcore.x1.ga1"] == "xdut.xcore.x1_ga1"
    assert m["xdut.xcore.xc.gnn"] == "xdut.xcore.xc_gnn"
    assert m["0"] == "0"


def test_missing_net_fails():
    with pytest.raises(MeasureError):
        core_probes(["xdut.xcore.x2.ga1"], EXTRACTED)


def test_no_core_fails():
    with pytest.raises(MeasureError):
        core_probes(["xdut.xcore.x1.ga1"], "* nothing\n.subckt gt_buf a b\n.ends\n")
