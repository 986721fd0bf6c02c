# ----------------------------------------------------------------------------
# conftest.py      Shared fixtures for the lompar tests
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

from layout.tech import Tech

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def load_script(relative):
    """Import a script that lives outside any package."""
    path = ROOT / relative
    name = path.stem + "_under_test"
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="session")
def tech():
    return Tech()
