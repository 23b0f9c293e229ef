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


def pair_deck(title, params, body):
    """A whole deck: header, cells, gt_pair and its drive with `params` (.param lines), then
    `body` (sources and the control section)."""
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    return "\n".join([
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        *(f".param {k}={v}" for k, v in params.items()),
        inline(ROOT / "benches" / "pair_tb.inc"),
        body,
        ".end",
        ""])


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
