# Tests common to every deck that the project writes
import pytest

from satlink import corners, fixture
from satlink.char import ngspice, pincap
from satlink.benches import latch as latch_bench
from satlink.studies import latch, latch_review

from decks import HEADER, NETLIST, control, multiplied

DECKS = ["dc_lines", "chain_lines", "ring_lines", "replica_lines"]
PATHS = {"header": HEADER, "buffer": NETLIST, "latch": "/study/latch.spice"}


def every_deck(request):
    """Each deck writer's text: the benches, the crosscheck, the fixture, pin capacitance and the latch's studies."""
    yield from ("\n".join(request.getfixturevalue(name)) for name in DECKS)
    yield fixture.startup_deck(corners.corner("ss"))
    yield pincap.deck("satlink_buf_1", corners.corner("tt"), NETLIST)[0]
    yield latch.divider_deck(PATHS, 1.2, 3.0, True)[0]
    yield latch.dc_deck(PATHS, 1.08, True, 0.002)[0]
    yield latch.still_deck(PATHS, 1.2, True)[0]
    devices = {"tl": ["x1", "x2"], "tp": ["x3"]}
    yield latch_bench.dc_deck(HEADER, NETLIST, 1.08, True, 0.002, devices)
    yield latch_bench.transparent_deck(HEADER, NETLIST, 1.2, 1.5)[0]
    yield latch_bench.divider_deck(HEADER, NETLIST, 1.2, 3.0)[0]
    yield latch_review.transparent_deck(HEADER, NETLIST, "/study/latch.spice", 1.08, 1.5)[0]
    yield latch_review.divider_deck(HEADER, NETLIST, "/study/latch.spice", 1.08, 2.0, held=False, kick=(1e-15, 1.0))[0]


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

        # Follow the count since the last 'delete all': a tran's own, then the same for each resume of it
        count, spanned = None, None
        for line in (line.strip() for line in commands):
            if line.startswith("stop after "):
                count = int(line.split()[2])
            elif line == "delete all":
                count = None
            elif line.startswith("tran "):
                step, stop, *largest = line.split()[1:3] + line.split()[4:5]
                spanned = ngspice.points(step, stop, *largest)
                assert count == spanned, f"{lines[0]}: '{line}' runs under a count of {count}"
            elif line == "resume":
                assert count == spanned, f"{lines[0]}: 'resume' runs under a count of {count}"
