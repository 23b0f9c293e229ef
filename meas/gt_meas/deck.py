"""Decks of the command benches (wide, startup) and their ngspice runs.

A command bench builds its own decks from what signoff hands it: $SIGNOFF_HEADER (the corner's
models, temperature, seed and vdd) and $SIGNOFF_NETLIST (the listed cells: gt_core, gt_bias,
gt_buf, as schematics or extracted). Around them go the levels that signoff does not list, read
from the project's own files: gt_ind and gt_pair (design/), and the bench drive (benches/pair_tb.inc)
-- each with its .include lines of listed cells dropped, so the cells come only from the netlist.
Every run has its own sub-folder of $SIGNOFF_DIR; a run whose ngspice exits non-zero, prints an
error or leaves no waveform raises MeasureError.
"""
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .wave import MeasureError

ROOT = Path(__file__).resolve().parents[2]
LISTED = ("gt_core", "gt_bias", "gt_buf")
INCLUDE = re.compile(r"^\s*\.include\s+\"?([^\s\"]+)\"?\s*$", re.I)


def env(name):
    v = os.environ.get(name)
    if not v:
        raise MeasureError(f"${name} is not set: run this bench through signoff")
    return v


def inline(path, seen=None):
    """Text of a project SPICE file with its .include lines resolved, except those of listed
    cells (which the signoff netlist provides)."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path in seen:
        return ""
    seen.add(path)
    if not path.exists():
        raise MeasureError(f"missing file {path}")
    out = []
    for line in path.read_text().splitlines():
        m = INCLUDE.match(line)
        if not m:
            out.append(line)
            continue
        inc = (path.parent / m.group(1)).resolve()
        if inc.stem in LISTED:
            out.append(f"* ({inc.name}: from the signoff netlist)")
            continue
        out.append(inline(inc, seen))
    return "\n".join(out)


def corner_params(header):
    """The .param lines of the header itself (continuations kept), not of its includes."""
    out, keep = [], False
    for ln in Path(header).read_text().splitlines():
        if not ln.startswith("+"):
            keep = ln.lstrip().lower().startswith(".param")
        if keep:
            out.append(ln)
    return out


def pair_deck(title, params, body):
    """A whole deck: header, cells, gt_pair and its drive with `params` (.param lines), then
    `body` (sources and the control section), then the header's .params again: the last
    definition wins in ngspice, so a corner's params (rtune) override the drive's defaults, as
    in signoff's own decks."""
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    return "\n".join([
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        *(f".param {k}={v}" for k, v in params.items()),
        inline(ROOT / "benches" / "pair_tb.inc"),
        body,
        "* the corner's params, last",
        *corner_params(header),
        ".end",
        ""])


def subckt_body(text, name):
    """The element lines of .subckt NAME in a netlist's text (continuations joined)."""
    lines, body, inside = [], [], False
    for ln in text.splitlines():
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:]
        else:
            lines.append(ln)
    for ln in lines:
        tok = ln.split()
        if not tok:
            continue
        if tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1].lower() == name:
            inside = True
        elif inside and tok[0].lower() == ".ends":
            return body
        elif inside and not tok[0].startswith("*"):
            body.append(tok)
    raise MeasureError(f"no .subckt {name} in the netlist")


def core_probes(names, netlist_text, path="xdut.xcore."):
    """Probe names inside gt_core as the netlist has them. A schematic gt_core keeps its instances
    (xdut.xcore.x1.ga1); an extracted one is flat, its inner nets named instance_net
    (xdut.xcore.x1_ga1). Names outside `path` pass unchanged; an inner net the netlist lacks
    raises MeasureError."""
    body = subckt_body(netlist_text, "gt_core")
    insts = {t[0].lower() for t in body if t[0][0] in "Xx" and t[-1].lower() in ("gt_osc", "gt_coupler")}
    nets = {n.lower() for t in body for n in t[1:] if "=" not in n}
    out = {}
    for name in names:
        if not name.lower().startswith(path):
            out[name] = name
            continue
        inner = name[len(path):].lower().split(".")
        if len(inner) == 2 and inner[0] in insts:
            out[name] = name
        elif len(inner) == 2 and "_".join(inner) in nets:
            out[name] = path + "_".join(inner)
        else:
            raise MeasureError(f"probe {name}: no such net in gt_core")
    return out


def run_one(folder, deck, products):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    # ngspice finds signoff's .spiceinit (one thread, the kit's compatibility mode) through
    # $SPICE_USERINIT_DIR, which the child inherits
    with open(folder / "run.log", "w") as log:
        rc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                            stderr=subprocess.STDOUT).returncode
    text = (folder / "run.log").read_text(errors="replace")
    bad = [ln for ln in text.splitlines() if re.search(r"\berror\b", ln, re.I)
           and "no error" not in ln.lower()]
    if rc != 0 or bad:
        raise MeasureError(f"{folder.name}: ngspice failed (exit {rc}): "
                           f"{bad[0] if bad else 'see run.log'}")
    for p in products:
        if not (folder / p).exists():
            raise MeasureError(f"{folder.name}: no {p} written")
    return folder


def run_many(jobs, parallel=2):
    """jobs: list of (folder, deck, products). Runs `parallel` ngspice at a time; any failure
    raises."""
    with ThreadPoolExecutor(max_workers=parallel) as ex:
        return list(ex.map(lambda j: run_one(*j), jobs))


# 100 ns: at ss_cold the frequency over 50-100 ns is within 0.3 MHz of that over 100-150 ns
# numdgt=12 in every wrdata of a judged figure: a waveform must not round it (R19)
FREQ_BODY = """ven en_src 0 {vdd}
.ic v(xdut.t1p)={vdd+0.5m} v(xdut.t1n)={vdd-0.5m} v(xdut.t2p)={vdd+0.5m} v(xdut.t2n)={vdd-0.5m}
.control
save out1p out1n out2p out2n
tran 5p 100n 40n 5p
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata freq.txt v(out1p) v(out1n) v(out2p) v(out2n)
.endc"""


def band_cms(out):
    """The common modes that put the locked pair (Vd = 0, wide range) at the band's edges, found
    with 100-ns runs in out/cm_NN (gt_meas.bandcm). Returns ({target_mhz: (vcm, f_mhz)}, runs)."""
    from . import benches
    from .bandcm import find_band_cms
    vdd = float(env("SIGNOFF_VDD"))
    count = [0]

    def run_f(vcms):
        jobs = []
        for v in vcms:
            count[0] += 1
            p = {"vt1": f"{v:.6g}", "vt2": f"{v:.6g}", "rng": 0}
            jobs.append((Path(out) / f"cm_{count[0]:02d}",
                         pair_deck(f"common mode {v:.4f} V", p, FREQ_BODY), ["freq.txt"]))
        fs = [benches.locked_lock(f / "freq.txt").freq1_hz * 1e-6
              for f in run_many(jobs, parallel=3)]
        for v, fm in zip(vcms, fs):
            print(f"# common mode {v:.4f} V: {fm:.1f} MHz", flush=True)
        return fs

    return find_band_cms(run_f, vdd)


def plain_setup(out, temp=27, vdd=1.8, extracted=False):
    """Outside signoff (make demo, make plots): a typical-corner header with the kit's combined
    models, the cells (schematics, or with extracted the drawn gt_core as make layout writes
    it: build/layout/gt_core.spice) and a .spiceinit in `out`, exported as signoff would."""
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "header.spice").write_text(f".lib {pdk}/libs.tech/combined/sky130.lib.spice tt\n"
                                      f".temp {temp}\n.param vdd={vdd}\n")
    cells = {c: ROOT / "design" / f"{c}.spice" for c in LISTED}
    if extracted:
        cells["gt_core"] = ROOT / "build" / "layout" / "gt_core.spice"
        if not cells["gt_core"].exists():
            raise MeasureError(f"{cells['gt_core']}: no extracted gt_core (run make layout)")
    (out / "cells.spice").write_text("".join(f".include {f}\n" for f in cells.values()))
    (out / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    os.environ.update(SIGNOFF_HEADER=str(out / "header.spice"), SIGNOFF_VDD=str(vdd),
                      SIGNOFF_NETLIST=str(out / "cells.spice"), SPICE_USERINIT_DIR=str(out),
                      SIGNOFF_DIR=str(out))
    return out


# 150 ns: at 45 and 72 deg (tt, extracted core) the phase over 100-150 ns is within 0.15 deg of
# that over 250-300 ns
STEER_BODY = FREQ_BODY.replace("tran 5p 100n 40n 5p", "tran 5p 150n 80n 5p")
STEER_VD0 = {0: 0.06, 1: 0.15}    # first run of a search, per range (about 25 deg at tt)


def steer_body(tag, nodes):
    """STEER_BODY; with `nodes`, the run also writes their waveforms from t = 0 to
    stress_TAG.txt, so that the search's last run serves as the stress bench's run there."""
    if not nodes:
        return STEER_BODY
    cols = " ".join(f"v({n})" for n in nodes)
    extra = [n for n in nodes if n not in ("out1p", "out1n", "out2p", "out2n")]
    return (STEER_BODY.replace("save out1p out1n out2p out2n",
                               "save out1p out1n out2p out2n " + " ".join(extra))
            .replace("tran 5p 150n 80n 5p", "tran 5p 150n 0 5p")
            .replace(".endc", f"wrdata stress_{tag}.txt {cols}\n.endc"))


def steer(out, specs, parallel=2, nodes=None):
    """For each (tag, vcm, rng, target_deg): the Vd that steers the pair, enabled from the start,
    to target_deg within 1 deg (gt_meas.search.vd_for_phase), with 150-ns runs in
    out/TAG_NN; the searches run `parallel` at a time. With `nodes`, every run also writes
    those nodes (steer_body). Returns {tag: (vd, phase_deg, runs, folder of the last run)}."""
    from . import benches
    from .search import vd_for_phase

    def one(spec):
        tag, vcm, rng, target = spec
        n = [0]
        last = [None]
        body = steer_body(tag, nodes)
        products = ["freq.txt"] + ([f"stress_{tag}.txt"] if nodes else [])

        def run(vd):
            n[0] += 1
            p = {"vd": f"{vd:.6g}", "vt1": f"{{{vcm:.6g}-vd/2}}", "vt2": f"{{{vcm:.6g}+vd/2}}",
                 "rng": rng}
            (f,) = run_many([(Path(out) / f"{tag}_{n[0]:02d}",
                              pair_deck(f"steer {tag}: Vd = {vd:+.6g} V", p, body),
                              products)], parallel=1)
            last[0] = f
            return benches.lock_of(f / "freq.txt")

        return tag, (*vd_for_phase(run, STEER_VD0[rng], target), last[0])

    with ThreadPoolExecutor(max_workers=parallel) as ex:
        return dict(ex.map(one, specs))


def run_cli(main, name):
    """Entry point of a command bench or script: exit 2 with the reason on any MeasureError."""
    import sys
    try:
        sys.exit(main())
    except MeasureError as exc:
        print(f"{name}: {exc}", file=sys.stderr)
        sys.exit(2)
