"""Synthetic oscillator waveforms with known answers, used by the
test_meas_* files, and checks of the generator itself."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "meas"))

from gt_meas import read_wrdata  # noqa: E402

F0 = 2.44e9
AMP = 0.6          # peak differential amplitude of each tank (V)
CM = 0.9           # common mode, removed by the differential measurement
OUTS = ("v(out1p)", "v(out1n)", "v(out2p)", "v(out2n)")


def time_grid(t_stop, step=5e-12, seed=1):
    """Non-uniform grid, steps uniform in 0.5..1.5 x step, like ngspice's."""
    rng = np.random.default_rng(seed)
    n = int(1.2 * t_stop / step) + 10
    t = np.concatenate([[0.0], np.cumsum(step * rng.uniform(0.5, 1.5, n))])
    return t[t <= t_stop]


def diff(t, f, phase_deg=0.0, amp=AMP):
    """(p, n) with p - n = amp * sin(2 pi f t + phase); amp, phase may be arrays."""
    x = 0.5 * amp * np.sin(2 * np.pi * f * t + np.radians(phase_deg))
    return CM + x, CM - x


def pair_cols(t, f1=F0, f2=F0, phase_deg=0.0, amp1=AMP, amp2=AMP):
    """Columns of a pair file; core 2 leads core 1 by phase_deg."""
    p1, n1 = diff(t, f1, 0.0, amp1)
    p2, n2 = diff(t, f2, phase_deg, amp2)
    return {"time": t, OUTS[0]: p1, OUTS[1]: n1, OUTS[2]: p2, OUTS[3]: n2}


def write_wrdata(path, cols):
    """Write columns the way ngspice wrdata does with wr_singlescale/wr_vecnames."""
    names = list(cols)
    data = np.column_stack([cols[n] for n in names])
    with open(path, "w") as fh:
        fh.write(" " + " ".join(f"{n:<15s}" for n in names) + "\n")
        np.savetxt(fh, data, fmt="% .7e", delimiter="  ")


def test_grid_is_nonuniform_and_increasing():
    t = time_grid(10e-9)
    dt = np.diff(t)
    assert (dt > 0).all() and dt.max() > 1.3 * dt.min()


def test_write_read_round_trip(tmp_path):
    t = time_grid(2e-9)
    cols = pair_cols(t, phase_deg=30.0)
    write_wrdata(tmp_path / "w.txt", cols)
    w = read_wrdata(tmp_path / "w.txt", OUTS)
    assert set(w) == {"time", *OUTS}
    assert np.allclose(w["v(out2p)"], cols["v(out2p)"], rtol=1e-6)
    assert np.allclose(w["time"], t, rtol=1e-6, atol=1e-20)
