"""Figures of each bench from its waveform files.

Every function returns a list of (name, value) and raises MeasureError when a
figure cannot be measured; a figure that does not exist is not returned.
"""
import re
from pathlib import Path

from . import osc
from .wave import MeasureError, read_wrdata

OUTS = ("v(out1p)", "v(out1n)", "v(out2p)", "v(out2n)")
F_BAND_LO_MHZ = 2400.0     # ISM band edges the tuning range must cover
F_BAND_HI_MHZ = 2483.5


def load_pair(path):
    """(t, core-1 differential, core-2 differential) of a pair waveform file."""
    w = read_wrdata(path, OUTS)
    return w["time"], w["v(out1p)"] - w["v(out1n)"], w["v(out2p)"] - w["v(out2n)"]


def lock_of(path):
    return osc.lock(*load_pair(path))


def locked_lock(path):
    lk = lock_of(path)
    if not lk.locked:
        raise MeasureError(f"{Path(path).name}: not locked (period difference "
                           f"{lk.period_diff_rel * 100:.4f} %, drift {lk.drift_deg:.2f} deg)")
    return lk


def read_number(path, default=None):
    """One number from a small text file; `default` if the file is absent."""
    path = Path(path)
    if not path.exists() and default is not None:
        return default
    try:
        toks = path.read_text().split()
    except OSError as exc:
        raise MeasureError(f"{path}: cannot read ({exc.strerror or exc})") from None
    if len(toks) != 1:
        raise MeasureError(f"{path}: expected one number, found {len(toks)} tokens")
    try:
        x = float(toks[0])
    except ValueError:
        raise MeasureError(f"{path}: non-numeric {toks[0]!r}") from None
    if x != x or abs(x) == float("inf"):
        raise MeasureError(f"{path}: not a finite number")
    return x


def pair(d):
    lk = lock_of(Path(d) / "pair.txt")
    figs = [("locked", int(lk.locked)),
            ("period_diff_pct", lk.period_diff_rel * 100.0),
            ("drift_deg", lk.drift_deg)]
    if lk.locked:   # phase and frequency of an unlocked pair are not figures
        figs += [("phase_deg", lk.phase_deg), ("f_lock_mhz", lk.freq1_hz * 1e-6)]
    return figs


def band(d):
    f_lo = locked_lock(Path(d) / "band_lo.txt").freq1_hz * 1e-6
    f_hi = locked_lock(Path(d) / "band_hi.txt").freq1_hz * 1e-6
    margin = min(F_BAND_LO_MHZ - f_lo, f_hi - F_BAND_HI_MHZ)
    return [("f_low_mhz", f_lo), ("f_high_mhz", f_hi), ("margin_mhz", margin)]


def fine(d):
    d = Path(d)
    vd = read_number(d / "fine_vd.txt", default=0.005)
    if vd == 0:
        raise MeasureError("fine_vd.txt: Vd is zero")
    vd_mv = abs(vd) * 1e3
    ph = {k: locked_lock(d / f"fine_{k}.txt").phase_deg
          for k in ("w_p", "w_n", "f_p", "f_n")}
    sens_w = osc.wrap_deg(ph["w_p"] - ph["w_n"]) / (2.0 * vd_mv)
    sens_f = osc.wrap_deg(ph["f_p"] - ph["f_n"]) / (2.0 * vd_mv)
    if sens_w <= 0:
        raise MeasureError(f"detuning sign reversed: wide sensitivity "
                           f"{sens_w:.4g} deg/mV")
    phase0 = osc.wrap_deg(ph["f_n"] + 0.5 * osc.wrap_deg(ph["f_p"] - ph["f_n"]))
    return [("sens_wide_deg_per_mv", sens_w), ("sens_fine_deg_per_mv", sens_f),
            ("sens_ratio", sens_f / sens_w), ("phase0_deg", phase0)]


def offset(d):
    return [("phase_deg", locked_lock(Path(d) / "offset.txt").phase_deg)]


def settle(files, t_enable):
    """Worst start-up settling time (ns) over `files`, and {file: ns}. Each run must end
    locked, and is judged against its own final state (osc.settle: its last 20 ns)."""
    files = list(files)
    if not files:
        raise MeasureError("no start-up waveform files")
    per = {}
    for f in files:
        t, v1, v2 = load_pair(f)
        lk = osc.lock(t, v1, v2)
        if not lk.locked:
            raise MeasureError(f"{Path(f).name}: run does not end locked")
        per[str(f)] = osc.settle(t, v1, v2, t_enable).settle_s * 1e9
    return max(per.values()), per


def stress_pairs(path):
    """Terminal pairs (a, b) from a pair list: one pair of node names a line, blank lines and
    '#' comments skipped; node 0 is ground."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as exc:
        raise MeasureError(f"{path}: cannot read ({exc.strerror or exc})") from None
    pairs = []
    for n, line in enumerate(text.splitlines(), 1):
        toks = line.split("#", 1)[0].split()
        if not toks:
            continue
        if len(toks) != 2:
            raise MeasureError(f"{path.name}:{n}: expected two node names, found {line!r}")
        pairs.append(tuple(toks))
    if not pairs:
        raise MeasureError(f"{path.name}: no terminal pairs")
    return pairs


# the 1.8 V MOSFETs, standard and low Vth
MOS_MODEL = re.compile(r"fet_01v8(_lvt)?$")


def mos_pairs(netlist, prefix, ports):
    """Gate-source, gate-drain and drain-source pairs of every MOSFET (an X line of a *fet_01v8 or
    *fet_01v8_lvt model; another *fet model raises) inside the one .subckt of `netlist`, as
    probed from the bench: an inner node n becomes PREFIX.n, a port p becomes ports[p], vss
    becomes 0. Raises on a missing file, no subcircuit, a port without a probe name, or no
    MOSFET."""
    netlist = Path(netlist)
    try:
        lines = netlist.read_text().splitlines()
    except OSError as exc:
        raise MeasureError(f"{netlist}: cannot read ({exc.strerror or exc})") from None
    head = [ln.split() for ln in lines if ln.lower().startswith(".subckt")]
    if len(head) != 1:
        raise MeasureError(f"{netlist.name}: expected one .subckt, found {len(head)}")
    sub_ports = head[0][2:]
    missing = [p for p in sub_ports if p not in ports and p != "vss"]
    if missing:
        raise MeasureError(f"{netlist.name}: no probe name for port(s) {' '.join(missing)}")

    def probe(n):
        if n == "vss":
            return "0"
        return ports[n] if n in sub_ports else f"{prefix}.{n}"

    pairs = []
    for ln in lines:
        tok = ln.split()
        if len(tok) > 5 and tok[0][0] in "Xx" and "fet" in tok[5].lower():
            if not MOS_MODEL.search(tok[5].lower()):
                raise MeasureError(f"{netlist.name}: {tok[0]}: MOSFET model {tok[5]} not known "
                                   f"to the stress check")
            d, g, s = (probe(n) for n in tok[1:4])
            pairs += [(g, s), (g, d), (d, s)]
    if not pairs:
        raise MeasureError(f"{netlist.name}: no MOSFET found")
    return pairs


def stress(d, pairs_file=None, files=None, pairs=None):
    """Largest |v(a) - v(b)| over every listed terminal pair and every run (V); the runs are
    `files` or every stress_*.txt in d, the pairs `pairs`, or else those of `pairs_file` or
    d/stress_pairs.txt.
    Returns ([("vox_max_v", V)], (run, a, b)) with the run and pair where it occurs."""
    d = Path(d)
    if pairs is None:
        pairs = stress_pairs(pairs_file or d / "stress_pairs.txt")
    if files is None:
        files = sorted(f for f in d.glob("stress_*.txt") if f.name != "stress_pairs.txt")
    if not files:
        raise MeasureError("no stress waveform files")
    names = sorted({f"v({n})" for p in pairs for n in p if n != "0"})
    worst, where = -1.0, None
    for f in files:
        w = read_wrdata(f, names)
        for a, b in pairs:
            va = 0.0 if a == "0" else w[f"v({a})"]
            vb = 0.0 if b == "0" else w[f"v({b})"]
            m = float(abs(va - vb).max()) if not (a == "0" and b == "0") else 0.0
            if m > worst:
                worst, where = m, (f.stem, a, b)
    return [("vox_max_v", worst)], where
