import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import importlib.util

import pytest

DOC = Path(__file__).resolve().parents[1] / "doc"


def load_script(name):
    """A script of doc/ as a module, for its functions."""
    spec = importlib.util.spec_from_file_location(name, DOC / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def plots():
    return load_script("plots")


@pytest.fixture(scope="module")
def rows():
    return load_script("datasheet_rows")


@pytest.fixture(scope="module")
def run_times():
    return load_script("run_times")
