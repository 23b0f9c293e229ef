"""Command benches' decks: a corner's params win over the bench drive's defaults (R17)."""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "meas"))
from gt_meas.deck import corner_params, pair_deck  # noqa: E402


def last_value(deck, name):
    vals = re.findall(rf"^\.param\s+{name}\s*=\s*(\S+)", deck, re.M | re.I)
    return vals[-1] if vals else None


def setup(tmp_path, monkeypatch, header):
    (tmp_path / "h.spice").write_text(header)
    (tmp_path / "c.spice").write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "h.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "c.spice"))


def test_corner_rtune_wins(tmp_path, monkeypatch):
    setup(tmp_path, monkeypatch, "* c\n.include m.spice\n.temp 27\n.param vdd=1.8\n.param rtune=1000\n")
    deck = pair_deck("t", {"vt1": 0.9, "vt2": 0.9, "rng": 0}, "* body")
    assert ".param rtune=250" in deck                 # the drive's default is there
    assert last_value(deck, "rtune") == "1000"
    assert deck.rstrip().endswith(".end")


def test_default_rtune_without_corner_param(tmp_path, monkeypatch):
    setup(tmp_path, monkeypatch, "* c\n.param vdd=1.8\n")
    deck = pair_deck("t", {"vt1": 0.9, "vt2": 0.9, "rng": 0}, "* body")
    assert last_value(deck, "rtune") == "250"


def test_corner_params_header_lines_only(tmp_path):
    (tmp_path / "h.spice").write_text(
        "* c\n.include p.spice\n.param a=1\n+ b=2\n.option seed=1\n+ x=3\n.PARAM rtune=1000\n")
    assert corner_params(tmp_path / "h.spice") == [".param a=1", "+ b=2", ".PARAM rtune=1000"]
