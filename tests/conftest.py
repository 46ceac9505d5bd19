# Shared fixtures of the Satlink tests
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

# Import satlink from this tree
sys.path.insert(0, str(ROOT))

from satlink import cells  # noqa: E402


@pytest.fixture
def buffer():
    return cells.circuit("satlink_buf_1")


@pytest.fixture
def cases():
    return CASES
