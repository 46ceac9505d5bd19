# Tests common to every deck that the project writes
import pytest

from satlink import corners, fixture
from satlink.char import ngspice, pincap
from satlink.studies import latch

from decks import HEADER, NETLIST, control, multiplied

DECKS = ["dc_lines", "square_lines", "ring_lines", "replica_lines"]
PATHS = {"header": HEADER, "buffer": NETLIST, "latch": "/study/latch.spice"}


def every_deck(request):
    """Each deck writer's text: the benches, the crosscheck, the fixture, pin capacitance and the latch study."""
    yield from ("\n".join(request.getfixturevalue(name)) for name in DECKS)
    yield fixture.startup_deck(corners.corner("ss"))
    yield pincap.deck("satlink_buf_1", corners.corner("tt"), NETLIST)[0]
    yield latch.divider_deck(PATHS, 1.2, [3.0, 3.6], True)[0]
    yield latch.dc_deck(PATHS, 1.08, True, 0.002)[0]
    yield latch.still_deck(PATHS, 1.2, True)[0]


@pytest.mark.parametrize("deck", DECKS)
def test_deck_instances_have_no_multiplier(request, deck):
    instances, with_multiplier = multiplied(request.getfixturevalue(deck))

    assert instances
    assert with_multiplier == []


def test_every_deck_runs_on_one_thread_and_limits_its_transients(request):
    decks = list(every_deck(request))
    print(f"checking {len(decks)} deck writers")

    for text in decks:
        lines = text.splitlines()
        commands = control(lines)
        assert commands[0] == "set num_threads=1"
        ngspice.check_deck(text)
        for number, line in enumerate(commands):
            if line.startswith("tran "):
                assert commands[number - 1].startswith("stop after ")
