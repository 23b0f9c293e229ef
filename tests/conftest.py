"""Shared fixtures of the model's tests: the synthetic tt corner (tests/cases/model_data_tt.json)."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import load_data, params_from_data  # noqa: E402

MODEL_DATA = Path(__file__).resolve().parent / "cases" / "model_data_tt.json"


@pytest.fixture(scope="module")
def data():
    return load_data(MODEL_DATA)


@pytest.fixture(scope="module")
def p(data):
    return params_from_data(data)


def mutate(data, path, value):
    """A deep copy of the dict with the key at dotted `path` deleted (value KeyError), replaced
    by value(old) (a callable), or set to value."""
    import copy
    d = copy.deepcopy(data)
    node = d
    parts = path.split(".")
    for k in parts[:-1]:
        node = node[k]
    if value is KeyError:
        del node[parts[-1]]
    elif callable(value):
        node[parts[-1]] = value(node[parts[-1]])
    else:
        node[parts[-1]] = value
    return d
