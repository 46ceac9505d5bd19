# Tests common to every deck that the project writes
import pytest

from satlink import cells, corners, fixture
from satlink.benches import bias as bias_bench
from satlink.benches import cml, crosscheck
from satlink.benches import latch as latch_bench
from satlink.benches import pincap as pincap_bench
from satlink.char import ngspice, pincap
from satlink.studies import latch, latch_review

from common import CELL
from decks import (BIAS, BIAS_NETLIST, BUFFER_NETLIST, HEADER, LATCH_NETLIST, NETLIST, bias_load, control, multiplied)

DECKS = ["dc_lines", "chain_lines", "ring_lines", "replica_lines"]
PATHS = {"header": HEADER, "buffer": NETLIST, "latch": "/study/latch.spice"}
DEVICES = {"tl": ["x1", "x2"], "tp": ["x3"]}
VDD = 1.2


def every_deck(request):
    """Each deck writer's text: the benches, the crosscheck, the fixture, pin capacitance and the latch's studies."""
    yield from ("\n".join(request.getfixturevalue(name)) for name in DECKS)
    yield fixture.startup_deck(corners.corner("ss"))
    yield pincap.deck("satlink_buf_1", corners.corner("tt"), NETLIST, pincap.Drive.about(0.47))[0]
    yield pincap.bias_deck(corners.corner("tt"), BIAS_NETLIST)[0]
    yield pincap_bench.deck("satlink_buf_1", corners.corner("ss"), HEADER, BIAS_NETLIST, 1.08)[0]
    yield latch.divider_deck(PATHS, 1.2, 3.0, True)[0]
    yield latch.dc_deck(PATHS, 1.08, True, 0.002)[0]
    yield latch.still_deck(PATHS, 1.2, True)[0]
    yield latch_bench.dc_deck(HEADER, LATCH_NETLIST, 1.08, True, 0.002, DEVICES, [BIAS_NETLIST])
    yield latch_bench.transparent_deck(HEADER, LATCH_NETLIST, 1.2, 1.5, [BIAS_NETLIST])[0]
    yield latch_bench.divider_deck(HEADER, NETLIST, 1.2, 3.0, bias=BIAS)[0]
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


# The bias of every bench deck

BENCH_DECKS = {
    "buffer_dc": lambda: cml.dc_deck(CELL, HEADER, NETLIST, VDD, BIAS),
    "chain": lambda: cml.chain_deck(CELL, HEADER, NETLIST, VDD, 5.0, bias=BIAS),
    "vss_rise_dc": lambda: cml.dc_deck(CELL, HEADER, BUFFER_NETLIST, VDD, includes=[BIAS_NETLIST], rise=0.002),
    "latch_dc": lambda: latch_bench.dc_deck(HEADER, LATCH_NETLIST, 1.08, True, 0.002, DEVICES, [BIAS_NETLIST]),
    "transparent": lambda: latch_bench.transparent_deck(HEADER, LATCH_NETLIST, VDD, 1.5, [BIAS_NETLIST])[0],
    "divider": lambda: latch_bench.divider_deck(HEADER, NETLIST, VDD, 3.0, bias=BIAS)[0],
    "bias_dc": lambda: bias_bench.dc_deck(HEADER, NETLIST, VDD, bias=fixture.BiasCell("x77", supply="VDDB")),
    "start_one": lambda: bias_bench.start_deck(HEADER, NETLIST, VDD, "one"),
    "start_rated": lambda: bias_bench.start_deck(HEADER, NETLIST, VDD, "rated"),
    "step_one": lambda: bias_bench.step_deck(HEADER, NETLIST, VDD, "one"),
    "step_rated": lambda: bias_bench.step_deck(HEADER, NETLIST, VDD, "rated"),
    "ac_one": lambda: bias_bench.ac_deck(HEADER, NETLIST, "/run/opened.spice", VDD, "one"),
    "ac_rated": lambda: bias_bench.ac_deck(HEADER, NETLIST, "/run/opened.spice", VDD, "rated"),
    "alone": lambda: crosscheck.alone_deck(CELL, HEADER, NETLIST, BIAS_NETLIST, VDD),
    "ring": lambda: crosscheck.ring_deck(CELL, HEADER, BUFFER_NETLIST, VDD, [BIAS_NETLIST]),
}
# Count the tails that each deck puts on VBN, a latch as two
BENCH_TAILS = {"buffer_dc": 20, "chain": 26, "vss_rise_dc": 20, "latch_dc": 20, "transparent": 28, "divider": 28, "bias_dc": 32,
               "start_one": 1, "start_rated": 32, "step_one": 1, "step_rated": 32, "ac_one": 1, "ac_rated": 32, "alone": 1, "ring": 5}


def ports():
    """Every cell's ports, the bias bench's opened bias cell's too."""
    return {**{cell: cells.circuit(cell).ports for cell in cells.CELLS}, bias_bench.OPEN: bias_bench.ports()[bias_bench.OPEN]}


@pytest.mark.parametrize("name", BENCH_DECKS)
def test_every_bench_deck_holds_a_bias_cell_for_every_32_tails(name):
    text = BENCH_DECKS[name]()
    tails, sources, driving = bias_load(text)
    print(f"{name}: {tails} tails on VBN, {driving} of {sources} bias cells driving it")

    # Count the tails by hand, and drive them within the bias cells' rating
    assert tails == BENCH_TAILS[name]
    assert driving >= 1
    assert tails <= fixture.RATED_TAILS * driving

    # Agree with the check that the deck writers run
    assert fixture.check_bias(text, ports(), (fixture.BIAS, bias_bench.OPEN)) == sources


@pytest.mark.parametrize("name", ["buffer_dc", "chain", "vss_rise_dc", "divider", "bias_dc", "ring"])
def test_bench_deck_without_its_bias_instance_fails_the_check(name):
    # Drop the bias cell's instance from the written deck
    text = "\n".join(line for line in BENCH_DECKS[name]().splitlines() if not line.startswith("xbias "))
    print(f"{name}: checking {bias_load(text)[0]} tails without a bias cell")

    with pytest.raises(fixture.FixtureError, match="nothing drives the VBN of .* tails: the deck holds no satlink_bias_1 on that net"):
        fixture.check_bias(text, ports(), (fixture.BIAS, bias_bench.OPEN))


def test_crosschecks_long_chain_holds_a_bias_cell_for_every_32_tails():
    # Write the chain deck as the crosscheck runs it around fmax
    print(f"writing a chain of {crosscheck.LONG_CHAIN} buffers, {crosscheck.LONG_CHAIN + 2} tails with its load and end cell")
    text = cml.chain_deck(CELL, HEADER, BUFFER_NETLIST, VDD, 5.0, crosscheck.LONG_CHAIN, includes=[BIAS_NETLIST])
    tails, _, driving = bias_load(text)

    assert tails <= fixture.RATED_TAILS * driving


def test_crosschecks_long_divider_holds_a_bias_cell_for_every_32_tails():
    # Write the divider deck as the latch's crosscheck runs it around fmax
    print(f"writing a divider clocked through {crosscheck.LONG_CLOCK_CHAIN} buffers")
    text = latch_bench.divider_deck(HEADER, BUFFER_NETLIST, VDD, 3.0, [LATCH_NETLIST, BIAS_NETLIST], crosscheck.LONG_CLOCK_CHAIN)[0]
    tails, _, driving = bias_load(text)

    assert tails <= fixture.RATED_TAILS * driving
