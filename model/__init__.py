"""grip-tandem's pair model: coupled van der Pol locked states, parameters from bench data,
phase noise."""
from .params import ModelError, Params, load_data, params_from_data
from . import vdp, params, noise

__all__ = ["ModelError", "Params", "load_data", "params_from_data", "vdp", "params", "noise"]
