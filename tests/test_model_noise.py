"""Phase noise (model/noise.py): Leeson and FM terms against values worked out here."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from conftest import mutate  # noqa: E402

from model import ModelError  # noqa: E402
from model.noise import fm_dbc, leeson_dbc, phase_noise, tank_figures  # noqa: E402



# fixtures data, p: tests/conftest.py (the synthetic tt corner)


def test_leeson_hand_value():
    # 2 F k T / Ps = 2 * 2 * 1.380649e-23 * 300 / 5e-3 = 3.31356e-18
    # (f0 / (2 Q f_off))^2 = (2.444e9 / 1.6e7)^2 = 152.75^2 = 23332.56
    # 10 log10(7.73138e-14) = -131.117; two cores: -3.010 -> -134.128 dBc/Hz
    assert leeson_dbc(2.444e9, 1e6, 8.0, 5e-3, 2.0, 300.0) == pytest.approx(-134.128,
                                                                            abs=1e-3)
    assert leeson_dbc(2.444e9, 1e6, 8.0, 5e-3, 2.0, 300.0, n_cores=1) == pytest.approx(
        -131.117, abs=1e-3)
    # 20 dB a decade of offset, 6 dB per doubling of Q
    assert leeson_dbc(2.444e9, 1e7, 8.0, 5e-3, 2.0, 300.0) == pytest.approx(-154.128,
                                                                            abs=1e-3)
    assert leeson_dbc(2.444e9, 1e6, 16.0, 5e-3, 2.0, 300.0) == pytest.approx(-140.149,
                                                                             abs=1e-3)


def test_fm_shared_and_per_core():
    # k^2 s_v / (2 f^2) = (40e6)^2 * 1e-16 / (2 * 1e12) = 8e-14: -130.969 dBc/Hz
    shared = fm_dbc(1e-16, 40e6, 1e6, True)
    own = fm_dbc(1e-16, 40e6, 1e6, False)
    assert shared == pytest.approx(-130.969, abs=1e-3)
    assert shared - own == pytest.approx(3.0103, abs=1e-4)


def test_phase_noise_of_the_case(p, data):
    pn = phase_noise(p, data["noise"])
    assert set(pn) == {"leeson", "fm_vbv", "fm_vbs", "fm_vtf", "total"}
    t = tank_figures(p, data["noise"])
    # Q = 1 / (4e-3 * 2 pi 2.444e9 * 2e-9) = 8.1401; Ps = 1.87^2 * 4e-3 / 2 = 6.9938 mW; F = 2.5
    assert t["q"] == pytest.approx(8.1401, rel=1e-4)
    assert t["ps_w"] == pytest.approx(6.9938e-3, rel=1e-4)
    assert t["f_noise"] == pytest.approx(2.5, rel=1e-5)
    assert t["temp_k"] == pytest.approx(300.15)
    # Leeson: 2 * 2.5 * k * 300.15 / 6.9938e-3 * (2.444e9 / (2 * 8.1401e6))^2 / 2 = 3.339e-14
    assert pn["leeson"] == pytest.approx(-134.765, abs=2e-3)
    assert pn["fm_vbv"] == pytest.approx(-130.969, abs=1e-3)      # 8e-14
    assert pn["fm_vbs"] == pytest.approx(-150.969, abs=1e-3)      # (2e6)^2 4e-16 / 2e12 = 8e-16
    assert pn["fm_vtf"] == pytest.approx(-126.021, abs=1e-3)      # 6.25e16 1.6e-17 / 2e12 / 2
    # 3.339e-14 + 8e-14 + 8e-16 + 2.5e-13 = 3.6419e-13: -124.387 dBc/Hz
    assert pn["total"] == pytest.approx(-124.387, abs=2e-3)
    assert phase_noise(p, data["noise"], f_off_hz=1e7)["total"] == pytest.approx(-144.387,
                                                                                 abs=2e-3)


_mutate = mutate


@pytest.mark.parametrize("ratio", [0.0, 0.5, 1.3])
def test_poly_noise_ratio_out_of_range_raises(p, data, ratio):
    with pytest.raises(ModelError, match="poly resistors make no noise"):
        phase_noise(p, _mutate(data["noise"], "poly_noise_ratio", ratio))


@pytest.mark.parametrize("path,value", [
    ("poly_noise_ratio", KeyError),
    ("tank.s_i_a2_hz", KeyError),
    ("tank.s_i_a2_hz", "1e-22"),
    ("tank.s_i_a2_hz", 1e-23),            # below 4kTG_L: F < 1
    ("amp_v", float("nan")),
    ("f0_hz", -2.444e9),
    ("nets.vtf", KeyError),
    ("nets.vbv.shared", "yes"),
    ("nets.vbs.k_hz_v", None),
    ("nets.vbv.s_v_v2_hz", 0.0),
])
def test_garbled_noise_data_raises(p, data, path, value):
    with pytest.raises(ModelError):
        phase_noise(p, _mutate(data["noise"], path, value))
