# Shared fixtures of the Satlink tests
import sys

import pytest

from common import CASES, CELL, ROOT

# Import satlink from this tree
sys.path.insert(0, str(ROOT))

from satlink import cells  # noqa: E402
from satlink.benches import cml, crosscheck  # noqa: E402

# Rewrite the helpers' asserts, so that a failure shows its values
pytest.register_assert_rewrite("decks")

from decks import BIAS, BIAS_NETLIST, BUFFER_NETLIST, HEADER, NETLIST  # noqa: E402


@pytest.fixture
def buffer():
    return cells.circuit(CELL)


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def dc_lines():
    return cml.dc_deck(CELL, HEADER, NETLIST, 1.2, BIAS).splitlines()


@pytest.fixture
def chain_lines():
    return cml.chain_deck(CELL, HEADER, NETLIST, 1.2, 5.0, bias=BIAS).splitlines()


@pytest.fixture
def ring_lines():
    # Read the bias cell from the netlists, since the ring takes no other bias
    return crosscheck.ring_deck(CELL, HEADER, BUFFER_NETLIST, 1.2, [BIAS_NETLIST]).splitlines()


@pytest.fixture
def replica_lines():
    return crosscheck.replica_deck(1.2, HEADER).splitlines()
