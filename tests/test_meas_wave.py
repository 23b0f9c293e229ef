"""read_wrdata: good files read, every kind of bad file raises MeasureError."""
import pytest

from test_meas_synth import OUTS  # also puts meas/ on sys.path
from gt_meas import MeasureError, read_wrdata

HEAD = " time            v(out1p)        v(out1n)\n"
GOOD = (HEAD + " 0.0000000e+00  1.0000000e-01  2.0000000e-01\n"
        " 1.0000000e-12  1.5000000e-01  2.5000000e-01\n"
        " 2.5000000e-12 -1.0000000e-01  3.0000000e-01\n")


def write(tmp_path, text):
    p = tmp_path / "w.txt"
    p.write_text(text)
    return p


def test_good_file(tmp_path):
    w = read_wrdata(write(tmp_path, GOOD), ["V(OUT1N)"])
    assert list(w) == ["time", "v(out1n)"]
    assert w["time"][2] == pytest.approx(2.5e-12)
    assert w["v(out1n)"][1] == pytest.approx(0.25)


@pytest.mark.parametrize("text, msg", [
    ("", "empty"),
    ("\n  \n", "empty"),
    (HEAD, "fewer than two"),
    (GOOD.replace("1.5000000e-01", "1.5000000e-0x"), "non-numeric"),
    (GOOD.replace("2.5000000e-01", "abc"), "non-numeric"),
    (GOOD.rstrip("\n")[:-20] + "\n", "fields"),                 # truncated last row
    (GOOD.rstrip("\n")[:-3], "non-numeric"),                    # cut inside a number
    (GOOD + " 3.0000000e-12  1.0000000e-01\n", "fields"),        # ragged row
    (GOOD.replace("2.5000000e-12", "1.0000000e-12"), "does not increase"),
    (GOOD.replace("2.5000000e-12", "5.0000000e-13"), "does not increase"),
    (GOOD.replace("2.0000000e-01", "nan"), "NaN"),
    (GOOD.replace("2.0000000e-01", "-nan"), "NaN"),
    (GOOD.replace(" time ", " v(x) "), "not 'time'"),
    (GOOD.replace("v(out1n)", "v(out1p)"), "repeated"),
])
def test_bad_file_raises(tmp_path, text, msg):
    with pytest.raises(MeasureError, match=msg):
        read_wrdata(write(tmp_path, text), ["v(out1p)", "v(out1n)"])


def test_missing_column(tmp_path):
    with pytest.raises(MeasureError, match="missing column.*v\\(out2p\\)"):
        read_wrdata(write(tmp_path, GOOD), OUTS)


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_wrdata(tmp_path / "none.txt", OUTS)
