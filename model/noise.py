"""Phase noise of the locked pair: Leeson and FM terms (design review R12).

Leeson's tank term for N coupled identical cores (1/N inside the lock range), and the FM of
each bias or tuning net through its frequency sensitivity. All densities are one-sided, at the
offset f_off; every term falls as 1/f_off^2 (white sources, no flicker corner).
"""
import math

from .params import ModelError, _key, _number

K_B = 1.380649e-23           # J/K
POLY_RATIO = (0.8, 1.25)     # .noise of a lone res_high_po over 4kTR
NETS = ("vbv", "vbs", "vtf")  # varactor bias, switch bias, tuning filter


def db(x):
    return 10.0 * math.log10(x)


def leeson_dbc(f0, f_off, q, ps_w, f_noise, temp_k, n_cores=2):
    """L = 10 log10(2 F k T / Ps (f0 / (2 Q f_off))^2) - 10 log10(n_cores), dBc/Hz."""
    return db(2.0 * f_noise * K_B * temp_k / ps_w * (f0 / (2.0 * q * f_off)) ** 2) - db(n_cores)


def fm_dbc(s_v, k_hz_v, f_off, shared):
    """L = 10 log10(k^2 s_v / (2 f_off^2)) of a net moving a core by k_hz_v (Hz/V), dBc/Hz.

    A shared net moves both cores, so the pair, by k v. A per-core net (shared false) is two
    independent sources, each moving the locked pair by half its core's shift: -3 dB.
    """
    pair = 1.0 if shared else 0.5
    return db(pair * k_hz_v ** 2 * s_v / (2.0 * f_off ** 2))


def power_sum_db(terms):
    return db(sum(10.0 ** (t / 10.0) for t in terms))


def tank_figures(params, noise_data, rng="wide", f_off_hz=None):
    """Leeson's inputs from the bench's noise data: {"q", "ps_w", "f_noise", "f0_hz",
    "temp_k", "f_off_hz"}.

    Q = 1 / (g_l w0 L), Ps = A^2 g_l / 2, F = s_i / (4 k T g_l) with s_i every source at the
    tank (the loss included, so F >= 1); T from the corner. f_off_hz defaults to the data's.
    """
    nd = {"noise": noise_data}
    ratio = _number(nd, "noise.poly_noise_ratio")
    if not POLY_RATIO[0] <= ratio <= POLY_RATIO[1]:
        raise ModelError(f"noise: poly_noise_ratio {ratio:.3g} outside {POLY_RATIO[0]}.."
                         f"{POLY_RATIO[1]}: poly resistors make no noise (or the wrong noise) "
                         "in this simulation")
    f_off = _number(nd, "noise.f_off_hz", positive=True) if f_off_hz is None else f_off_hz
    if not f_off > 0:
        raise ModelError(f"noise: offset {f_off!r} Hz is not positive")
    if rng not in params.g_l:
        raise ModelError(f"noise: no range {rng!r}")
    f0 = _number(nd, "noise.f0_hz", positive=True)
    amp = _number(nd, "noise.amp_v", positive=True)
    s_i = _number(nd, "noise.tank.s_i_a2_hz", positive=True)
    g_l = params.g_l[rng]
    temp_k = params.temp_c + 273.15
    f_noise = s_i / (4.0 * K_B * temp_k * g_l)
    if f_noise < 1.0:
        raise ModelError(f"noise: F = {f_noise:.3g} < 1: tank.s_i_a2_hz lies below the "
                         "loss's own 4kTG_L")
    return {"q": 1.0 / (g_l * 2.0 * math.pi * f0 * params.l_diff), "ps_w": amp ** 2 * g_l / 2.0,
            "f_noise": f_noise, "f0_hz": f0, "temp_k": temp_k, "f_off_hz": f_off}


def phase_noise(params, noise_data, rng="wide", f_off_hz=None):
    """Every term of the pair's phase noise and their power sum, dBc/Hz:
    {"leeson", "fm_<net>" for each net, "total"}.

    Leeson's term from tank_figures; each net's FM from fm_dbc. The net densities are taken
    flat in offset: f_off_hz (default the data's) moves every term by 20 dB a decade.
    """
    t = tank_figures(params, noise_data, rng, f_off_hz)
    f_off = t["f_off_hz"]
    terms = {"leeson": leeson_dbc(t["f0_hz"], f_off, t["q"], t["ps_w"], t["f_noise"],
                                  t["temp_k"])}
    nd = {"noise": noise_data}
    nets = _key(nd, "noise.nets")
    if not isinstance(nets, dict):
        raise ModelError("model data: noise.nets is not a dict")
    for name in NETS:
        _key(nd, f"noise.nets.{name}")
    for name in nets:
        s_v = _number(nd, f"noise.nets.{name}.s_v_v2_hz")
        k = _number(nd, f"noise.nets.{name}.k_hz_v")
        shared = _key(nd, f"noise.nets.{name}.shared")
        if s_v <= 0 or not isinstance(shared, bool):
            raise ModelError(f"model data: noise.nets.{name}: s_v_v2_hz > 0 and shared "
                             "true/false")
        if k == 0:
            raise ModelError(f"model data: noise.nets.{name}.k_hz_v is 0")
        terms[f"fm_{name}"] = fm_dbc(s_v, k, f_off, shared)
    terms["total"] = power_sum_db(terms.values())
    return terms
