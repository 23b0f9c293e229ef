"""Reader for ngspice `wrdata` files written with wr_singlescale and wr_vecnames.

Layout: one header line of vector names (first is `time`), then one row of
numbers per time point.  Anything else is an error, never a silent zero.
"""
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A figure cannot be measured: bad input, too few cycles, no signal."""


def read_wrdata(path, required_names, scale="time"):
    """Read `path`; return {name: array} for the scale ('time', or e.g. 'frequency',
    'v-sweep') and each required name.

    Names are matched in lower case.  Raises MeasureError on a missing or
    empty file, a missing or repeated column, a non-numeric token, a ragged
    row, a non-finite value, or time that does not strictly increase.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as exc:
        raise MeasureError(f"{path}: cannot read ({exc.strerror or exc})") from None
    lines = [ln for ln in text.splitlines() if ln.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")
    header = lines[0].lower().split()
    if not header or header[0] != scale:
        raise MeasureError(f"{path}: first column is not '{scale}' (header {lines[0]!r})")
    if len(set(header)) != len(header):
        raise MeasureError(f"{path}: repeated column name in header")
    wanted = [scale] + [n.lower() for n in required_names if n.lower() != scale]
    missing = [n for n in wanted if n not in header]
    if missing:
        raise MeasureError(f"{path}: missing column(s) {', '.join(missing)}")
    rows = [ln.split() for ln in lines[1:]]
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two data rows")
    for k, row in enumerate(rows):
        if len(row) != len(header):
            raise MeasureError(f"{path}: line {k + 2} has {len(row)} fields, "
                               f"header has {len(header)}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        for k, row in enumerate(rows):
            for tok in row:
                try:
                    float(tok)
                except ValueError:
                    raise MeasureError(f"{path}: line {k + 2}: non-numeric "
                                       f"token {tok!r}") from None
        raise
    bad = ~np.isfinite(data)
    if bad.any():
        k = int(np.argwhere(bad)[0][0])
        raise MeasureError(f"{path}: line {k + 2}: NaN or infinite value")
    t = data[:, 0]
    steps = np.diff(t)
    if (steps <= 0).any():
        k = int(np.argmax(steps <= 0))
        raise MeasureError(f"{path}: {scale} does not increase at line {k + 3}")
    return {n: data[:, header.index(n)].copy() for n in wanted}
