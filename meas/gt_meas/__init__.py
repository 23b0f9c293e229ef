"""Measurement of grip-tandem waveforms: reader, oscillator figures, edge
search and the per-bench figures printed by meas/post.py."""
from .wave import MeasureError, read_wrdata
from .report import fig
from . import osc, search, benches

__all__ = ["MeasureError", "read_wrdata", "fig", "osc", "search", "benches"]
