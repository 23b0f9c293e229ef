#!/usr/bin/env python3
"""Figures of a bench from its ngspice waveform files.

usage: post.py BENCH [DIR]     (DIR defaults to $SIGNOFF_DIR)
BENCH: pair | band | fine | offset | startup
Prints one `name = number` line per figure; on any measurement error prints
the reason on stderr and exits 2 (usage errors exit 1).
startup reads every startup_*.txt in DIR and the enable-edge time (s) from
t_enable.txt.
"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from gt_meas import MeasureError, benches, fig  # noqa: E402


def startup(d):
    d = Path(d)
    files = sorted(d.glob("startup_*.txt"))
    t_en = benches.read_number(d / "t_enable.txt")
    worst, per = benches.settle(files, t_en)
    figs = [("settle_ns", worst)]
    figs += [(f"settle_ns_{Path(f).stem[len('startup_'):]}", v) for f, v in per.items()]
    return figs


BENCHES = {"pair": benches.pair, "band": benches.band, "fine": benches.fine,
           "offset": benches.offset, "startup": startup}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: post.py {{{'|'.join(BENCHES)}}} [DIR]", file=sys.stderr)
        return 1
    d = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR")
    if not d:
        print("post.py: no DIR given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        lines = [fig(name, value) for name, value in BENCHES[argv[1]](d)]
    except MeasureError as exc:
        print(f"post.py {argv[1]}: {exc}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
