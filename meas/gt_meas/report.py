"""Printed figures.

A figure is printed at 10 significant digits, so that a value near its limit is judged as
measured (design review R19: 1.98004 V printed as 1.98 passed a max of 1.98).
"""
import math
import numbers
import re

from .wave import MeasureError

DIGITS = 10
NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


def fig(name, value):
    """The line 'name = value' of a figure; a NaN, infinite or non-numeric value raises."""
    if not NAME.match(name):
        raise MeasureError(f"figure name {name!r} is not a plain identifier")
    if not isinstance(value, numbers.Real):
        raise MeasureError(f"{name}: not a number ({value!r})")
    x = float(value)
    if not math.isfinite(x):
        raise MeasureError(f"{name}: not a finite number ({x})")
    return f"{name} = {x:.{DIGITS}g}"
