"""Measurement of grip-tandem waveforms: reader, oscillator figures, edge
search and the per-bench figures printed by meas/post.py."""
from .wave import MeasureError, read_wrdata
from . import osc, search, benches

__all__ = ["MeasureError", "read_wrdata", "osc", "search", "benches"]
