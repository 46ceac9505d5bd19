# Tests of the CML bench
import math
import re
import sys
import threading
import time
import tomllib
from pathlib import Path

import pytest

from satlink import cells, corners, fixture
from satlink.benches import cml, measure
from satlink.char import ngspice
from satlink.writers import liberty

from common import CELL, ROOT
from decks import (BIAS, BIAS_NETLIST, BIAS_SCHEMATIC, BUFFER_NETLIST, HEADER, NETLIST, STAGE_DELAY_PS, WARMUP_S, chain,
                   check_chain_deck, control, first_crossing_s, instance, joined, joined_nets, replaced, waves, write_columns,
                   write_waves)

VDD = 1.2
ENVIRONMENT = {"SIGNOFF_HEADER": HEADER, "SIGNOFF_NETLIST": NETLIST, "SIGNOFF_VDD": "1.08"}
CHAINS = [("dc_lines", "1", cml.DC_CELLS), ("dc_lines", "0", cml.DC_CELLS), ("chain_lines", "", cml.CHAIN_CELLS)]

# Read by hand from tests/cases/bench/buf_dc.out, where both states print the same levels
HIGH, LOW = 1.194900, 0.8232127
TAIL, REPLICA_TAIL = 2.615377e-04, 3.811537e-05
# Read by hand from buf_dc_vss2.out and buf_dc_vss5.out, the same chain with the gates' VSS raised 2 and 5 mV
HIGH_VSS2, LOW_VSS2, TAIL_VSS2 = 1.194214, 0.8319996, 2.559898e-04
HIGH_VSS5, LOW_VSS5, TAIL_VSS5 = 1.193034, 0.8451473, 2.477937e-04
REPLICA_TAIL_RISEN = 3.811538e-05
# The bias cell's replica just past and just inside its regulation and its recovery, in mV at 1.2 V
REGULATION_PAST = [(432.036, r"432\.0 mV, \+20\.01%"), (287.964, r"288\.0 mV, -20\.01%")]
REGULATION_INSIDE = [431.964, 288.036]
RECOVERY_PAST = [(361.836, r"361\.8 mV, \+0\.51%"), (358.164, r"358\.2 mV, -0\.51%")]
RECOVERY_INSIDE = [361.764, 358.236]

# The synthetic swing crosses 200 mV at 5.2222 GHz, between grid points 5.1739 and 5.2773
FMAX = 5.1739
# Search from the committed tt figure 5.4723: its pair of grid points, then 2 and 4 steps below, then the point between
SEARCHED = [5.4905, 5.6003, 5.2773, 5.0724, 5.1739]


@pytest.fixture
def dc_output(cases):
    return (cases / "bench" / "buf_dc.out").read_text()


@pytest.fixture
def dc_outputs(cases):
    """Canned output of each DC deck of the bench, by its folder."""
    return {name: (cases / "bench" / f"buf_{name}.out").read_text() for name in ("dc", "dc_vss2", "dc_vss5")}


@pytest.fixture
def netlist(tmp_path):
    """The bench's cells in one netlist, the buffer's schematic and the cut-down extracted bias cell."""
    return joined(tmp_path / "netlist" / "cells.spice", BUFFER_NETLIST, BIAS_NETLIST)


@pytest.fixture
def signoff_environment(monkeypatch, tmp_path):
    for name, value in ENVIRONMENT.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "bench"))


@pytest.fixture
def starts(monkeypatch, tmp_path):
    """Point the bench at a starting fmax file of the test's own, which the test writes."""
    path = tmp_path / "starts" / "fmax_start.toml"
    path.parent.mkdir()
    monkeypatch.setattr(cml, "STARTS", path)
    return path


def without(text, name):
    text, count = re.subn(rf"^{re.escape(name)}\s*=.*\n", "", text, flags=re.M)
    assert count == 1
    return text


def apart(text, share, high=HIGH, low=LOW):
    """DC output whose stage before last swings by share more than the last, both its low sides moved."""
    for name in ("yn_1_7", "y_0_7"):
        text = replaced(text, name, f"{low - share * (high - low):.7e}")
    return text


def falling(frequency):
    """Synthetic settled swing in mV: 360 mV up to 3 GHz, then falling linearly to 0 at 8 GHz."""
    return 360 * min(1, max(0, (8 - frequency) / 5))


def settling(swing):
    """Swings of a last stage's periods from its first crossing: two periods on the way, then the settled swing."""
    return [0.9 * swing, 0.97 * swing, swing] if swing > 0 else []


def near(frequency, other):
    return abs(frequency - other) < 1e-3


def at(mapping, frequency, default):
    """The value of a map keyed by frequency near a frequency, or the default."""
    return next((value for key, value in mapping.items() if near(key, frequency)), default)


def frequency_of(deck):
    """Frequency of a chain deck, from its title."""
    return float(re.match(r"\* square wave at (\S+) GHz ", deck).group(1))


def counted_of(deck):
    """Counted periods of a chain deck, from its settle loop's end."""
    return int(re.search(r"n >= agreed \+ (\d+)\)", deck).group(1)) - 1


class Simulator:
    """Stand-in for ngspice.simulate: canned output of each DC deck, synthetic waves in each chain run's folder."""

    def __init__(self, dc_outputs):
        self.outputs = dict(dc_outputs)
        self.swing = falling
        # Frequency: swings in mV of the last stage's periods from its first crossing
        self.periods = {}
        # Frequency: share by which the stage before last swings more than the last
        self.before = {}
        # Folder: delay of the last stage behind the stage before, in ps
        self.delays = {}
        self.replica_mv = None
        self.start_mv = None
        self.silent = set()
        self.spoil = {}
        self.decks = {}

    def __call__(self, label, deck, folder, stream=None):
        folder = Path(folder)
        self.decks[folder.name] = deck
        if folder.name in self.outputs:
            return self.outputs[folder.name]
        if folder.name in self.silent:
            return ""

        # Write the waves where the deck would stop
        frequency = frequency_of(deck)
        swings = at(self.periods, frequency, settling(self.swing(frequency)))
        share = at(self.before, frequency, 0.0)
        folder.mkdir(parents=True, exist_ok=True)
        path = write_waves(folder / "waves.txt", frequency, swings, counted=counted_of(deck), replica_mv=self.replica_mv,
                           start_mv=self.start_mv, delay_ps=self.delays.get(folder.name, STAGE_DELAY_PS),
                           before=lambda k, swing: (1 + share) * swing)
        if folder.name in self.spoil:
            path.write_text(self.spoil[folder.name](path.read_text()))
        return ""

    def chains(self):
        return sorted(name for name in self.decks if not name.startswith("dc"))


@pytest.fixture
def simulator(monkeypatch, dc_outputs):
    simulator = Simulator(dc_outputs)
    monkeypatch.setattr(ngspice, "simulate", simulator)
    return simulator


def fmax(folder, start=5.4723):
    reported, _ = cml.fmax(CELL, HEADER, NETLIST, VDD, folder, "buf", start, BIAS)
    return reported


def folders(frequencies):
    return sorted(f"fmax_{frequency:g}" for frequency in frequencies)


@pytest.mark.parametrize("corner", corners.CORNERS.values(), ids=corners.CORNERS)
def test_levels_are_070_vdd_and_vdd(corner):
    low, high = cml.levels(corner.vdd)

    assert low == pytest.approx(0.70 * corner.vdd)
    assert high == corner.vdd
    assert low == corner.low


@pytest.mark.parametrize("deck", ["dc_lines", "chain_lines"])
def test_deck_starts_with_title_and_includes(request, deck):
    lines = request.getfixturevalue(deck)

    assert lines[0].startswith("* ")
    assert lines[1:3] == [f".include {HEADER}", f".include {NETLIST}"]


@pytest.mark.parametrize("deck", ["dc_lines", "chain_lines"])
def test_deck_holds_bias_cell_and_its_nodeset(request, deck):
    lines = request.getfixturevalue(deck)
    print(f"checking {len(BIAS.lines)} bias lines")

    assert all(line in lines for line in BIAS.lines)
    assert BIAS.nodeset(VDD) in lines

    # Leave the ideal loop out
    assert not [line for line in lines if line in fixture.LINES]


@pytest.mark.parametrize("deck", ["dc_lines", "chain_lines"])
def test_configured_fixture_is_the_decks_bias_cell(request, deck):
    # Read the fixture that signoff puts around each cell
    config = tomllib.loads((ROOT / "signoff" / "satlink.toml").read_text())
    [configured] = [line.split() for line in config["library"]["fixture"].strip().splitlines()]
    lines = request.getfixturevalue(deck)
    [placed] = [line.split() for line in lines if line.split()[:1] == configured[:1]]
    print(f"signoff places '{' '.join(configured)}', the deck '{' '.join(placed)}'")

    # Match the cell and its supplies, and reach VBN from the deck's pin through the wire
    ports = cells.circuit(fixture.BIAS).ports
    assert placed[-1] == configured[-1] == fixture.BIAS
    nets, wanted = dict(zip(ports, placed[1:-1])), dict(zip(ports, configured[1:-1]))
    assert (nets["VDD"], nets["VSS"]) == (wanted["VDD"], wanted["VSS"]) == ("VDD", "VSS")
    assert wanted["VBN"] == "VBN"
    assert "VBN" in joined_nets("\n".join(lines), nets["VBN"])


@pytest.mark.parametrize("deck, count", [("dc_lines", 2 * (8 + 2)), ("chain_lines", 24 + 2)])
def test_deck_holds_its_chains_of_like_cells(request, deck, count):
    lines = request.getfixturevalue(deck)

    # Count every chain's cells, with the load and the end cell
    assert len([line for line in lines if line.startswith("x") and line.endswith(f" {CELL}")]) == count


@pytest.mark.parametrize("deck, tag, cells_in_chain", CHAINS)
def test_chain_feeds_each_stage_from_the_one_before(request, deck, tag, cells_in_chain):
    lines = request.getfixturevalue(deck)
    stages = chain(lines, tag, cells_in_chain)

    # Start from the source pair
    assert (stages[0]["A"], stages[0]["A_N"]) == (f"y{tag}_0", f"yn{tag}_0")
    assert any(line.startswith(f"va_{tag} y{tag}_0 0 ") for line in lines)
    assert any(line.startswith(f"van_{tag} yn{tag}_0 0 ") for line in lines)

    # Follow each stage onward
    for before, after in zip(stages, stages[1:]):
        assert (after["A"], after["A_N"]) == (before["Y"], before["Y_N"])

    # Find the device under test
    dut = stages[cells_in_chain - 1]
    assert dut == instance(lines, f"xdut_{tag}")
    assert (dut["Y"], dut["Y_N"]) == (f"y{tag}_{cells_in_chain}", f"yn{tag}_{cells_in_chain}")


@pytest.mark.parametrize("deck, tag, cells_in_chain", CHAINS)
def test_chain_wires_every_net_up_to_the_load_output(request, deck, tag, cells_in_chain):
    lines = request.getfixturevalue(deck)
    wired = {line.split()[1] for line in lines if line.startswith("cw_")}

    # Match the chain's wired nets
    expected = {net for k in range(1, cells_in_chain + 2) for net in (f"y{tag}_{k}", f"yn{tag}_{k}")}
    assert {net for net in wired if re.fullmatch(rf"yn?{tag}_\d+", net)} == expected
    assert all(f"cw_{net} {net} 0 5f" in lines for net in expected)

    # Leave the end output bare
    end = instance(lines, f"xend_{tag}")
    assert (end["Y"], end["Y_N"]) == (f"y{tag}_{cells_in_chain + 2}", f"yn{tag}_{cells_in_chain + 2}")
    assert end["Y"] not in wired
    assert end["Y_N"] not in wired


@pytest.mark.parametrize("deck, tag, cells_in_chain, true_high", [(*CHAINS[0], True), (*CHAINS[1], False), (*CHAINS[2], False)])
def test_chain_guesses_state_of_every_stage(request, deck, tag, cells_in_chain, true_high):
    lines = request.getfixturevalue(deck)
    y, y_n = (1.2, 0.84) if true_high else (0.84, 1.2)

    # Leave the source-driven pair to its sources
    assert not [line for line in lines if line.startswith(f".nodeset v(y{tag}_0)")]
    for k in range(1, cells_in_chain + 3):
        assert f".nodeset v(y{tag}_{k})={y} v(yn{tag}_{k})={y_n}" in lines


@pytest.mark.parametrize("state", ["1", "0"])
def test_dc_deck_measures_tail_of_device_under_test(dc_lines, state):
    stages = chain(dc_lines, state, cml.DC_CELLS)

    # Find the tail's measuring source
    assert stages[7]["VSS"] == f"vssdut_{state}"
    assert f"vmeas_{state} vssdut_{state} VSS 0" in dc_lines
    assert f"let tail_{state} = i(vmeas_{state})" in control(dc_lines)

    # Check every other cell's VSS
    assert [stage["VSS"] for k, stage in enumerate(stages) if k != 7] == ["VSS"] * 9


@pytest.mark.parametrize("corner", corners.CORNERS.values(), ids=corners.CORNERS)
def test_dc_deck_drives_each_state_between_cml_levels(corner):
    lines = cml.dc_deck(CELL, HEADER, NETLIST, corner.vdd, BIAS).splitlines()

    for state, (a, a_n) in (("1", (corner.vdd, corner.low)), ("0", (corner.low, corner.vdd))):
        first = chain(lines, state, cml.DC_CELLS)[0]
        assert f"va_{state} {first['A']} 0 {a}" in lines
        assert f"van_{state} {first['A_N']} 0 {a_n}" in lines


@pytest.mark.parametrize("cells_in_chain", [8, 14])
def test_dc_deck_prints_last_two_stages_tails_and_replica(cells_in_chain):
    deck = cml.dc_deck(CELL, HEADER, NETLIST, VDD, BIAS, cells_in_chain=cells_in_chain).splitlines()
    lines = control(deck)
    before, last = cells_in_chain - 1, cells_in_chain

    assert lines[:3] == ["set num_threads=1", "option klu", "op"]
    for state in ("1", "0"):
        dut = instance(deck, f"xdut_{state}")
        assert f"let y_{state}_{before} = v({dut['A']})" in lines
        assert f"let yn_{state}_{before} = v({dut['A_N']})" in lines
        assert f"let y_{state}_{last} = v({dut['Y']})" in lines
        assert f"let yn_{state}_{last} = v({dut['Y_N']})" in lines
        assert f"print y_{state}_{before} yn_{state}_{before} y_{state}_{last} yn_{state}_{last} tail_{state}" in lines
    assert "let replica_difference = v(xbias.rp) - v(xbias.rn)" in lines
    assert "let replica_tail = @n.xbias.x77.nsg13_lv_nmos[ids]" in lines
    assert "print replica_difference replica_tail" in lines


@pytest.mark.parametrize("rise", [0.002, 0.005])
def test_dc_deck_with_vss_raised_holds_the_bias_cell_on_its_own_vss(rise):
    lines = cml.dc_deck(CELL, HEADER, BUFFER_NETLIST, VDD, includes=[BIAS_NETLIST], rise=rise).splitlines()
    print(lines[0])

    # Raise the gates' VSS, and hold the bias cell's at 0 V
    assert lines[0] == f"* DC swing and tail current of {CELL} at a chain's fixed point, gates' VSS {1000 * rise:g} mV above the bias cell's"
    assert f"vss VSS 0 {rise:g}" in lines
    assert [line for line in lines if "VSSB" in line.split()] == [f"xbias VBN0 bias_ref VDD VSSB {fixture.BIAS}", "vvssb VSSB 0 0"]

    # Measure each tail into the gates' VSS, and keep every other cell on it
    for state in ("1", "0"):
        assert f"vmeas_{state} vssdut_{state} VSS 0" in lines
        stages = chain(lines, state, cml.DC_CELLS)
        assert [stage["VSS"] for stage in stages] == ["VSS"] * 7 + [f"vssdut_{state}"] + ["VSS"] * 2
    assert "let replica_tail = @n.xbias.x77.nsg13_lv_nmos[ids]" in control(lines)


def test_dc_deck_without_a_rise_keeps_the_bias_cell_on_vss():
    lines = cml.dc_deck(CELL, HEADER, BUFFER_NETLIST, VDD, includes=[BIAS_NETLIST], rise=0).splitlines()
    print(lines[0])

    assert lines[0] == f"* DC swing and tail current of {CELL} at a chain's fixed point"
    assert "vss VSS 0 0" in lines
    assert f"xbias VBN0 bias_ref VDD VSS {fixture.BIAS}" in lines
    assert not [line for line in lines if "VSSB" in line.split()]
    assert lines == cml.dc_deck(CELL, HEADER, BUFFER_NETLIST, VDD, includes=[BIAS_NETLIST]).splitlines()


def test_dc_deck_with_vss_raised_lowers_the_tail_in_ngspice(tmp_path):
    # Run the DC chain of the buffer's schematic on the bias cell's schematic at tt, with and without the rise
    corner = corners.corner("tt")
    header = tmp_path / "header.spice"
    header.write_text("\n".join(ngspice.header(corner)) + "\n")
    found = {}
    for rise in (0, 0.002):
        print(f"running the DC chain with the gates' VSS {1000 * rise:g} mV up")
        deck = cml.dc_deck(CELL, header, BUFFER_NETLIST, corner.vdd, includes=[BIAS_SCHEMATIC], rise=rise)
        output = ngspice.run(deck, tmp_path / f"dc_{rise:g}")
        found[rise] = {**ngspice.values(output, ["replica_difference", "replica_tail"]), **cml.dc_figures(CELL, output, corner.vdd)}
    print(f"tails {found[0]['tail_ua']} and {found[0.002]['tail_ua']} uA")

    # Hold the bias cell as it was, and let the raised tails carry less
    assert found[0.002]["replica_difference"] == pytest.approx(found[0]["replica_difference"], abs=1e-4)
    assert found[0.002]["replica_tail"] == pytest.approx(found[0]["replica_tail"], rel=1e-4)
    assert found[0.002]["tail_ua"][0] < found[0]["tail_ua"][0]
    assert found[0.002]["tail_ua"][1] < found[0]["tail_ua"][1]


@pytest.mark.parametrize("cells_in_chain, passes", [(14, True), (15, False)])
def test_dc_deck_holds_no_more_tails_than_its_bias_cell_is_rated_for(cells_in_chain, passes):
    # Count both chains' cells with their loads and end cells
    tails = 2 * (cells_in_chain + 2)
    print(f"writing two DC chains of {cells_in_chain} cells, {tails} tails on one bias cell")

    if passes:
        assert cml.dc_deck(CELL, HEADER, NETLIST, VDD, BIAS, cells_in_chain=cells_in_chain)
    else:
        with pytest.raises(fixture.FixtureError, match=f"1 satlink_bias_1 drive {tails} tails, more than 32 each"):
            cml.dc_deck(CELL, HEADER, NETLIST, VDD, BIAS, cells_in_chain=cells_in_chain)


def test_square_wave_pair_is_complementary():
    a, a_n = cml.square(0.84, 1.2, 10)

    assert a == "pulse(0.84 1.2 0 10p 10p 40.000p 100.000p)"
    assert a_n == "pulse(1.2 0.84 0 10p 10p 40.000p 100.000p)"


@pytest.mark.parametrize("frequency", [5.0, 1.5, 5.4905])
def test_chain_deck_drives_one_chain_by_square_wave_of_its_frequency(frequency):
    lines = cml.chain_deck(CELL, HEADER, NETLIST, VDD, frequency, bias=BIAS).splitlines()

    assert lines[0] == f"* square wave at {frequency:g} GHz through a chain of 24 {CELL}"
    check_chain_deck(lines, frequency)


def test_chain_deck_takes_difference_of_device_under_test_outputs(chain_lines):
    dut = instance(chain_lines, "xdut_")

    assert f"bdut_diff dut_diff 0 v=v({dut['Y']})-v({dut['Y_N']})" in chain_lines
    assert [line for line in chain_lines if line.startswith("b") and not line.startswith("brep_")] == [
        f"bdut_diff dut_diff 0 v=v({dut['Y']})-v({dut['Y_N']})"]


def test_chain_deck_solves_on_one_thread_with_klu(chain_lines):
    assert control(chain_lines)[:2] == ["set num_threads=1", "option klu"]


@pytest.mark.parametrize("frequency, cells_in_chain, counted, stop", [(5.0, 24, 4, 5.04), (1.5, 24, 1, 11.44), (5.0, 8, 4, 4.08)])
def test_stop_is_bound_on_first_crossing_then_every_period_and_one_more(frequency, cells_in_chain, counted, stop):
    assert cml.stop_ns(frequency, cells_in_chain, counted) == pytest.approx(stop, abs=1e-9)


def test_chain_deck_runs_through_the_warm_up_to_the_first_crossing_after_it(chain_lines):
    lines = control(chain_lines)
    print(f"the run starts {lines[2:5]}")

    # Run past the warm-up by a period and a half, and take the first crossing after it
    assert lines[2:5] == ["stop after 70080", "stop when time > 30.3000n", "tran 5p 35.0400n 0 5p"]
    assert ngspice.points("5p", "35.0400n", "5p") == 70080
    assert "meas tran probe_high max v(dut_diff) from=30n" in lines
    assert "meas tran probe_low min v(dut_diff) from=30n" in lines
    assert "  meas tran first when v(dut_diff)=0 cross=1 td=30n" in lines
    assert not [line for line in lines if line.startswith("stop when v(")]


def test_chain_deck_of_the_loop_runs_to_first_crossing_or_its_bound():
    lines = control(cml.chain_deck(CELL, HEADER, NETLIST, VDD, 5.0, bias=fixture.LOOP).splitlines())
    print(f"the run starts {lines[2:6]}")

    assert lines[2:6] == ["stop after 10080", "stop when v(dut_diff) > 0", "stop when time > 1.4400n", "tran 5p 5.0400n 0 5p"]
    assert ngspice.points("5p", "5.0400n", "5p") == 10080
    assert "  meas tran first when v(dut_diff)=0 cross=1" in lines
    assert not [line for line in lines if " td=" in line]


@pytest.mark.parametrize("counted, most, last", [(4, 17, 5), (1, 14, 2)])
def test_chain_deck_settle_loop_counts_periods_within_its_limits(counted, most, last):
    lines = control(cml.chain_deck(CELL, HEADER, NETLIST, VDD, 5.0, bias=BIAS, counted=counted).splitlines())

    assert "let period = 0.2n" in lines
    assert f"while (first > 0) and (n < {most})" in lines
    assert "  if (agreed = 0) and (n > 1) and (abs(swing - last) < 0.001)" in lines
    assert f"  if ((agreed > 0) and (n >= agreed + {last})) or ((agreed = 0) and (n >= 12))" in lines
    assert "print chain_first chain_periods chain_agreed" in lines


@pytest.mark.parametrize("function, cells_in_chain, sense, extreme", [("A", 24, ">", "vecmax"), ("!A", 23, "<", "vecmin"), ("!A", 24, ">", "vecmax")],
                         ids=["buffer", "inverter_odd", "inverter_even"])
def test_chain_deck_stops_on_crossing_away_from_its_first_state(monkeypatch, function, cells_in_chain, sense, extreme):
    # Make the cell's Y follow A or its complement
    monkeypatch.setitem(liberty.FUNCTIONS, CELL, {"Y": function, "Y_N": "!A" if function == "A" else "A"})

    # Run without a warm-up, where the deck stops on the sense of the first crossing
    lines = control(cml.chain_deck(CELL, HEADER, NETLIST, VDD, 5.0, cells_in_chain, fixture.LOOP).splitlines())

    assert f"stop when v(dut_diff) {sense} 0" in lines
    assert f"let moved = {extreme}(v(dut_diff))" in lines
    assert f"if moved {sense} 0" in lines


def test_chain_deck_limits_every_tran_and_resume_after_every_delete_all(chain_lines):
    lines = [line.strip() for line in control(chain_lines)]
    limit = f"stop after {ngspice.points('5p', '35.0400n', '5p')}"
    print(f"checking {len(lines)} control lines")

    # Follow the count limit through the lines
    limited, runs = False, []
    for line in lines:
        if line.startswith("stop after"):
            assert line == limit
            limited = True
        elif line == "delete all":
            limited = False
        elif line.startswith("tran ") or line == "resume":
            assert limited, f"'{line}' runs without a count limit"
            runs.append(line.split()[0])
    assert runs == ["tran", "resume"]
    assert lines.index("delete all") < lines.index("resume")
    ngspice.check_deck("\n".join(chain_lines))


def test_chain_deck_without_count_after_delete_all_is_refused(chain_lines):
    # Drop the count that follows 'delete all'
    lines = list(chain_lines)
    del lines[lines.index("  delete all") + 1]

    with pytest.raises(ngspice.SimulationError, match="the deck's 'resume' has no 'stop after' count before it"):
        ngspice.check_deck("\n".join(lines))


def test_chain_deck_writes_probes_of_last_two_stages_and_replica(chain_lines):
    lines = control(chain_lines)
    [line] = [line for line in lines if line.startswith("wrdata ")]
    dut = instance(chain_lines, "xdut_")

    assert line.split()[1:] == ["waves.txt", "v(y_23)", "v(yn_23)", "v(y_24)", "v(yn_24)", "v(xbias.rp)", "v(xbias.rn)"]
    assert line.split()[2:6] == [f"v({dut[port]})" for port in ("A", "A_N", "Y", "Y_N")]
    assert lines.index(line) > lines.index("print chain_first chain_periods chain_agreed")
    assert "set wr_singlescale" in lines
    assert "set wr_vecnames" in lines


def test_probes_name_last_two_stages_of_any_chain_and_replica():
    assert cml.probes() == cml.probes(24) == ["v(y_23)", "v(yn_23)", "v(y_24)", "v(yn_24)", "v(xbias.rp)", "v(xbias.rn)"]
    assert cml.probes(8) == ["v(y_7)", "v(yn_7)", "v(y_8)", "v(yn_8)", "v(xbias.rp)", "v(xbias.rn)"]
    assert cml.probes(8, BIAS) == cml.probes(8)
    assert cml.probes(8, fixture.LOOP) == ["v(y_7)", "v(yn_7)", "v(y_8)", "v(yn_8)", "v(rep_y)", "v(rep_y_n)"]


@pytest.mark.parametrize("rising, sense, extreme", [(True, ">", "vecmax"), (False, "<", "vecmin")])
def test_first_crossing_without_a_warm_up_stops_where_the_probe_leaves_its_sense(rising, sense, extreme):
    lines = cml.first_crossing_control(5.0, rising, 1.44, 0, 5.04)
    print(lines)

    assert lines == ["stop after 10080", f"stop when v(dut_diff) {sense} 0", "stop when time > 1.4400n", "tran 5p 5.0400n 0 5p",
                     "let first = -1", f"let moved = {extreme}(v(dut_diff))", f"if moved {sense} 0",
                     "  meas tran first when v(dut_diff)=0 cross=1", "end"]


@pytest.mark.parametrize("warmup, frequency", [(30, 5.0), (30, 1.5), (12.5, 3.0)])
def test_first_crossing_after_a_warm_up_runs_through_it_then_measures_from_it(warmup, frequency):
    stop = warmup + cml.stop_ns(frequency)
    lines = cml.first_crossing_control(frequency, True, 1.44, warmup, stop, "v(clock_diff)", "rise")
    print(lines)

    # Stop a period and a half past the warm-up, never on the probe or on the bound on its arrival
    assert lines[:3] == [f"stop after {ngspice.points('5p', f'{stop:.4f}n', '5p')}", f"stop when time > {warmup + 1.5 / frequency:.4f}n",
                         f"tran 5p {stop:.4f}n 0 5p"]
    assert not [line for line in lines if line.startswith("stop when v(") or "1.4400n" in line]

    # Take the first rise after the warm-up, where the probe swings both ways
    assert lines[3:] == ["let first = -1", f"meas tran probe_high max v(clock_diff) from={warmup:g}n",
                         f"meas tran probe_low min v(clock_diff) from={warmup:g}n", "if (probe_high > 0) and (probe_low < 0)",
                         f"  meas tran first when v(clock_diff)=0 rise=1 td={warmup:g}n", "end"]


def test_settle_control_after_a_warm_up_runs_each_period_from_the_first_crossing_after_it():
    lines = cml.settle_control(5.0, False, ("y_24", "yn_24"), 1.44, 4, warmup=30)
    without = cml.settle_control(5.0, False, ("y_24", "yn_24"), 1.44, 4)
    print(f"{len(lines)} lines with the warm-up, {len(without)} without")

    # Lengthen the run by the warm-up, in every count
    assert lines[:3] == ["stop after 70080", "stop when time > 30.3000n", "tran 5p 35.0400n 0 5p"]
    assert [line for line in lines if line.strip().startswith("stop after")] == ["stop after 70080", "  stop after 70080"]
    assert "  meas tran first when v(dut_diff)=0 cross=1 td=30n" in lines

    # Count the periods from the first crossing as without a warm-up
    loop = lines.index("let period = 0.2n")
    assert lines[loop:] == [line.replace("10080", "70080") for line in without[without.index("let period = 0.2n"):]]
    assert "let t = first + period" in lines


def test_settle_control_without_a_warm_up_is_the_first_crossings_old_run():
    print("writing the settle loop without a warm-up")
    lines = cml.settle_control(5.0, False, ("y_24", "yn_24"), 1.44, 4)

    assert lines[:9] == cml.first_crossing_control(5.0, True, 1.44, 0, 5.04)
    assert lines[:4] == ["stop after 10080", "stop when v(dut_diff) > 0", "stop when time > 1.4400n", "tran 5p 5.0400n 0 5p"]
    assert not [line for line in lines if " td=" in line or "probe_" in line]


def rows(times):
    return {"time": list(times), "v(a)": [float(k) for k in range(len(times))]}


@pytest.mark.parametrize("times, kept", [
    ([0.0, 1e-9, 29.99e-9, 30e-9, 30.005e-9, 31e-9], [30e-9, 30.005e-9, 31e-9]),
    ([0.0, 29.99e-9, 30.01e-9, 30.02e-9], [30.01e-9, 30.02e-9])], ids=["on_the_warm_up", "past_it"])
def test_after_keeps_the_rows_from_the_warm_up_on(times, kept):
    table = rows(times)
    print(f"keeping the rows of {times} from 30 ns on")

    found = cml.after(table, 30e-9)

    assert found["time"] == kept
    assert found["v(a)"] == [float(times.index(time)) for time in kept]
    assert cml.after(table, 0) is table


@pytest.mark.parametrize("times, said", [
    ([0.0, 10e-9, 29.99e-9], r"the run ends 29\.9900 ns in, before its warm-up of 30 ns is over"),
    ([0.0, 29.99e-9, 30e-9], r"the run ends 30\.0000 ns in, before its warm-up of 30 ns is over")], ids=["before", "one_row_after"])
def test_after_of_a_run_that_ends_before_the_warm_up_is_over_fails(times, said):
    print(f"cutting a run of {times} at 30 ns")
    with pytest.raises(measure.MeasureError, match=said):
        cml.after(rows(times), 30e-9)


def test_canned_dc_output_converges_within_a_tenth_of_a_millivolt(dc_output):
    values = ngspice.values(dc_output, ["y_1_7", "yn_1_7", "y_1_8", "yn_1_8"])

    assert abs((values["y_1_7"] - values["yn_1_7"]) - (values["y_1_8"] - values["yn_1_8"])) < 1e-4


def test_dc_figures_of_buffer(dc_output):
    found = cml.dc_figures(CELL, dc_output, VDD)

    # Compute steering from load drops
    on, off = VDD - LOW, VDD - HIGH
    assert found.keys() == {"swing_mv", "tail_ua", "steering_pct", "tail_ratio", "replica_tail_ua"}
    assert found["swing_mv"] == pytest.approx([1000 * (HIGH - LOW)])
    assert found["tail_ua"] == pytest.approx([1e6 * TAIL, 1e6 * TAIL])
    assert found["steering_pct"] == pytest.approx([100 * on / (on + off)])

    # Scale the replica's clock device to the full path that it copies
    replica = 6.5 * REPLICA_TAIL
    assert found["tail_ratio"] == pytest.approx([TAIL / replica, TAIL / replica])
    assert found["replica_tail_ua"] == pytest.approx([1e6 * replica])


def test_dc_figures_on_the_loop_take_its_replica_tail_as_it_is(dc_output):
    print("judging the canned output by the ideal loop, as the gate study does")
    found = cml.dc_figures(CELL, dc_output, VDD, bias=fixture.LOOP)

    assert found["tail_ratio"] == pytest.approx([TAIL / REPLICA_TAIL, TAIL / REPLICA_TAIL])
    assert found["replica_tail_ua"] == pytest.approx([1e6 * REPLICA_TAIL])
    assert found["swing_mv"] == cml.dc_figures(CELL, dc_output, VDD)["swing_mv"]


def test_dc_figures_read_names_of_any_case(dc_output):
    # Print two names in capitals
    text = dc_output.replace("yn_0_8 =", "YN_0_8 =").replace("replica_tail =", "REPLICA_TAIL =")

    assert cml.dc_figures(CELL, text, VDD) == cml.dc_figures(CELL, dc_output, VDD)


@pytest.mark.parametrize("side", ["y_0", "yn_1"], ids=["Y", "Y_N"])
def test_dc_figures_take_least_swing_of_either_output(dc_output, side):
    # Raise one output's low level
    text = replaced(replaced(dc_output, f"{side}_7", "8.500000e-01"), f"{side}_8", "8.500000e-01")

    assert cml.dc_figures(CELL, text, VDD)["swing_mv"] == pytest.approx([1000 * (HIGH - 0.85)])


@pytest.mark.parametrize("share, said", [(0.2001, r"\+20\.01%"), (-0.2001, r"-20\.01%")])
def test_dc_figures_with_replica_just_past_regulation_fail(dc_output, share, said):
    print(f"the bias cell's replica {100 * share:+.2f}% from its target")
    # Move the replica's output
    text = replaced(dc_output, "replica_difference", f"{(1 + share) * 0.36:.7e}")

    with pytest.raises(fixture.FixtureError, match=f"the bias cell's replica at DC is .* mV, {said} from its target 360.0 mV"):
        cml.dc_figures(CELL, text, VDD)


@pytest.mark.parametrize("share", [0.1999, -0.1999])
def test_dc_figures_with_replica_just_inside_regulation_pass(dc_output, share):
    print(f"the bias cell's replica {100 * share:+.2f}% from its target")
    # Move the replica's output
    text = replaced(dc_output, "replica_difference", f"{(1 + share) * 0.36:.7e}")

    assert cml.dc_figures(CELL, text, VDD)["swing_mv"] == pytest.approx([1000 * (HIGH - LOW)])


@pytest.mark.parametrize("share, said", [(0.0101, r"\+1\.01%"), (-0.0101, r"-1\.01%")])
def test_dc_figures_on_the_loop_with_replica_just_past_one_percent_fail(dc_output, share, said):
    print(f"the loop's replica {100 * share:+.2f}% from its target")
    # Move the replica's output
    text = replaced(dc_output, "replica_difference", f"{(1 + share) * 0.36:.7e}")

    with pytest.raises(fixture.FixtureError, match=f"replica output at DC is .* mV, {said} from its target 360.0 mV"):
        cml.dc_figures(CELL, text, VDD, bias=fixture.LOOP)


@pytest.mark.parametrize("share", [0.0099, -0.0099])
def test_dc_figures_on_the_loop_with_replica_just_inside_one_percent_pass(dc_output, share):
    print(f"the loop's replica {100 * share:+.2f}% from its target")
    # Move the replica's output
    text = replaced(dc_output, "replica_difference", f"{(1 + share) * 0.36:.7e}")

    assert cml.dc_figures(CELL, text, VDD, bias=fixture.LOOP)["swing_mv"] == pytest.approx([1000 * (HIGH - LOW)])


@pytest.mark.parametrize("share", [0.0101, -0.0101])
def test_dc_figures_with_last_two_stages_just_past_one_percent_apart_fail(dc_output, share):
    with pytest.raises(measure.MeasureError, match=r"DC swing: the last two stages differ by 1\.01% .* not under 1%"):
        cml.dc_figures(CELL, apart(dc_output, share), VDD)


@pytest.mark.parametrize("share", [0.0099, -0.0099])
def test_dc_figures_with_last_two_stages_just_under_one_percent_apart_pass(dc_output, share):
    assert cml.dc_figures(CELL, apart(dc_output, share), VDD)["swing_mv"] == pytest.approx([1000 * (HIGH - LOW)])


def test_dc_figures_without_convergence_pass_where_stages_differ(dc_output):
    # Widen the stage before last
    text = apart(dc_output, 0.05)

    assert cml.dc_figures(CELL, text, VDD, converge=False)["swing_mv"] == pytest.approx([1000 * (HIGH - LOW)])


def test_dc_figures_of_longer_chain_read_its_stages(dc_output):
    # Rename the printed stages as a chain of 24 prints them
    text = re.sub(r"^(yn?_[01])_7 ", r"\1_23 ", re.sub(r"^(yn?_[01])_8 ", r"\1_24 ", dc_output, flags=re.M), flags=re.M)

    assert cml.dc_figures(CELL, text, VDD, cells_in_chain=24) == cml.dc_figures(CELL, dc_output, VDD)
    with pytest.raises(ngspice.SimulationError, match="y_1_7 printed 0 times"):
        cml.dc_figures(CELL, text, VDD)


@pytest.mark.parametrize("name", ["yn_0_7", "y_1_8", "tail_0", "replica_difference", "replica_tail"])
def test_dc_figures_without_value_fail(dc_output, name):
    with pytest.raises(ngspice.SimulationError, match=f"{name} printed 0 times"):
        cml.dc_figures(CELL, without(dc_output, name), VDD)


@pytest.mark.parametrize("value", ["2.54.1e-04", "failed"])
def test_dc_figures_with_garbled_value_fail(dc_output, value):
    # Garble one tail
    text = replaced(dc_output, "tail_1", value)

    with pytest.raises(ngspice.SimulationError, match="tail_1 = .* is not a number"):
        cml.dc_figures(CELL, text, VDD)


def read(folder, frequency=5.0, swings=(270.0, 291.0, 300.0), cells_in_chain=cml.CHAIN_CELLS, counted=cml.COUNTED_PERIODS, **options):
    """Write synthetic waves into a folder and judge them as a chain run."""
    folder.mkdir(parents=True, exist_ok=True)
    write_waves(folder / "waves.txt", frequency, list(swings), cells_in_chain, counted=counted, **options)
    return cml.read_chain(folder, frequency, VDD, cells_in_chain, counted=counted)


def test_read_chain_judges_last_stage_and_stage_before(tmp_path):
    found = read(tmp_path / "fmax_5", before=lambda k, swing: swing + 10)

    assert found.frequency == 5.0
    assert found.last.first == pytest.approx(WARMUP_S + first_crossing_s(5.0, 480), rel=1e-6)
    assert WARMUP_S <= found.table["time"][0] <= WARMUP_S + 5e-12
    assert found.last.judged == range(3, 9)
    assert found.least_mv == pytest.approx(300.0, abs=0.01)
    assert found.before_mv == pytest.approx(310.0, abs=0.01)
    assert found.passes
    assert found.judged_start() == pytest.approx(found.last.first + 2 * 0.2e-9, rel=1e-9)


@pytest.mark.parametrize("swing, passes", [(200.1, True), (199.9, False)])
def test_read_chain_passes_just_over_limit_and_fails_just_under(tmp_path, swing, passes):
    found = read(tmp_path / "fmax_5", swings=[180.0, swing])

    assert found.least_mv == pytest.approx(swing, abs=0.001)
    assert found.passes == passes


@pytest.mark.parametrize("shares", [(1.0, 0.9), (0.9, 1.0)], ids=["complement_smaller", "true_smaller"])
def test_read_chain_takes_least_side_of_last_stage(tmp_path, shares):
    found = read(tmp_path / "fmax_5", swings=[300.0], shares=shares)

    assert found.least_mv == pytest.approx(270.0, abs=0.01)


def test_read_chain_of_still_chain_fails_the_point_without_swing(tmp_path):
    found = read(tmp_path / "fmax_5", swings=[])

    assert found.last.first is None
    assert found.least_mv == 0.0
    assert found.before_mv == 0.0
    assert not found.passes


def test_read_chain_of_chain_that_never_settles_fails_naming_frequency(tmp_path):
    # Alternate between 250 and 280 mV
    with pytest.raises(measure.MeasureError, match=r"at 5 GHz, the output has not settled within 12 periods of its first crossing"):
        read(tmp_path / "fmax_5", swings=[250.0, 280.0] * 8)


@pytest.mark.parametrize("periods", [8, 7])
def test_read_chain_of_run_ending_before_counted_periods_fails_naming_frequency(tmp_path, periods):
    print(f"reading a run that ends {periods} periods after its first crossing")
    if periods == 8:
        assert read(tmp_path / "fmax_5", periods=periods).last.judged == range(3, 9)
    else:
        with pytest.raises(measure.MeasureError, match="at 5 GHz, the run ends after 7 periods of the first crossing, before the 4 counted"):
            read(tmp_path / "fmax_5", periods=periods)


@pytest.mark.parametrize("period, before", [(2, 300.0), (3, 250.0), (8, 250.0), (9, 300.0)],
                         ids=["before_judged", "first_judged", "last_judged", "after_judged"])
def test_read_chain_swings_stage_before_over_judged_periods_only(tmp_path, period, before):
    # Dip the stage before in one period of the last stage
    found = read(tmp_path / "fmax_5", periods=9, before=lambda k, swing: 250.0 if k == period else swing)

    assert found.before_mv == pytest.approx(before, abs=0.01)
    assert found.least_mv == pytest.approx(300.0, abs=0.01)


def test_read_chain_of_chain_of_eight_reads_its_probes(tmp_path):
    found = read(tmp_path / "fmax_5", cells_in_chain=8)

    assert found.least_mv == pytest.approx(300.0, abs=0.01)
    assert found.last.first == pytest.approx(WARMUP_S + first_crossing_s(5.0, 160), rel=1e-6)


def test_read_chain_leaves_out_crossings_in_the_warm_up(tmp_path):
    # Toggle the last stage at every row of the warm-up
    folder = tmp_path / "fmax_5"
    folder.mkdir()
    columns = waves(5.0, [270.0, 291.0, 300.0])
    for k, time in enumerate(columns["time"]):
        if time < WARMUP_S:
            columns["v(y_24)"][k], columns["v(yn_24)"][k] = (VDD, VDD - 0.3) if k % 2 else (VDD - 0.3, VDD)
    write_columns(folder / "waves.txt", columns, ["time"] + cml.probes())
    print("reading a run whose last stage toggles through the warm-up")

    found = cml.read_chain(folder, 5.0, VDD)

    assert found.last.first == pytest.approx(WARMUP_S + first_crossing_s(5.0, 480), rel=1e-6)
    assert found.least_mv == pytest.approx(300.0, abs=0.01)


def test_read_chain_of_run_ending_in_the_warm_up_fails(tmp_path):
    # Cut the run's rows from the warm-up on
    folder = tmp_path / "fmax_5"
    folder.mkdir()
    columns = waves(5.0, [300.0])
    kept = [k for k, time in enumerate(columns["time"]) if time < WARMUP_S]
    write_columns(folder / "waves.txt", {name: [values[k] for k in kept] for name, values in columns.items()}, ["time"] + cml.probes())
    print(f"reading a run of {len(kept)} rows that ends at {1e9 * columns['time'][kept[-1]]:g} ns")

    with pytest.raises(measure.MeasureError, match=r"the run ends 29\.0000 ns in, before its warm-up of 30 ns is over"):
        cml.read_chain(folder, 5.0, VDD)


@pytest.mark.parametrize("replica_mv, said", REGULATION_PAST)
def test_read_chain_with_replica_just_past_regulation_at_end_of_run_fails(tmp_path, replica_mv, said):
    print(f"reading a run whose replica sits at {replica_mv} mV")
    with pytest.raises(fixture.FixtureError, match=f"the bias cell's replica at the end of fmax_5 is {said} from its target 360.0 mV"):
        read(tmp_path / "fmax_5", replica_mv=replica_mv)


@pytest.mark.parametrize("replica_mv", REGULATION_INSIDE)
def test_read_chain_with_replica_just_inside_regulation_passes(tmp_path, replica_mv):
    print(f"reading a run whose replica sits at {replica_mv} mV")
    assert read(tmp_path / "fmax_5", replica_mv=replica_mv).passes


@pytest.mark.parametrize("replica_mv, said", RECOVERY_PAST)
def test_read_chain_with_replica_ending_just_past_half_a_percent_from_its_operating_point_fails(tmp_path, replica_mv, said):
    print(f"reading a run whose replica starts at 360 mV and ends at {replica_mv} mV")
    with pytest.raises(fixture.FixtureError, match=f"the bias cell's replica, against its operating point, at the end of fmax_5 is "
                                                   f"{said} from its target 360.0 mV"):
        read(tmp_path / "fmax_5", replica_mv=replica_mv, start_mv=360.0)


@pytest.mark.parametrize("replica_mv", RECOVERY_INSIDE)
def test_read_chain_with_replica_ending_just_inside_half_a_percent_from_its_operating_point_passes(tmp_path, replica_mv):
    print(f"reading a run whose replica starts at 360 mV and ends at {replica_mv} mV")
    assert read(tmp_path / "fmax_5", replica_mv=replica_mv, start_mv=360.0).passes


@pytest.mark.parametrize("start_mv, said", [(358.164, r"360\.0 mV, \+0\.51% from its target 358\.2 mV"),
                                            (361.836, r"360\.0 mV, -0\.51% from its target 361\.8 mV")])
def test_read_chain_with_replica_starting_off_and_ending_on_target_fails(tmp_path, start_mv, said):
    print(f"reading a run whose replica starts at {start_mv} mV and ends at 360 mV")
    with pytest.raises(fixture.FixtureError, match=f"against its operating point, at the end of fmax_5 is {said}"):
        read(tmp_path / "fmax_5", replica_mv=360.0, start_mv=start_mv)


def read_on_the_loop(folder, **options):
    """Write synthetic waves of a chain on the ideal loop and judge them by it, as the latch review does."""
    folder.mkdir(parents=True, exist_ok=True)
    write_waves(folder / "waves.txt", 5.0, [270.0, 291.0, 300.0], bias=fixture.LOOP, **options)
    return cml.read_chain(folder, 5.0, VDD, bias=fixture.LOOP)


def test_read_chain_on_the_loop_judges_the_run_from_its_start(tmp_path):
    print("reading a chain run on the ideal loop, which has no warm-up")
    found = read_on_the_loop(tmp_path / "fmax_5")

    assert found.last.first == pytest.approx(first_crossing_s(5.0, 480), rel=1e-6)
    assert found.table["time"][0] == 0.0
    assert found.least_mv == pytest.approx(300.0, abs=0.01)


@pytest.mark.parametrize("replica_mv, said", [(363.64, r"363\.6 mV, \+1\.01%"), (356.36, r"356\.4 mV, -1\.01%")])
def test_read_chain_on_the_loop_with_replica_just_past_one_percent_at_end_of_run_fails(tmp_path, replica_mv, said):
    print(f"reading a run on the loop whose replica ends at {replica_mv} mV")
    with pytest.raises(fixture.FixtureError, match=f"replica output at the end of fmax_5 is {said} from its target 360.0 mV"):
        read_on_the_loop(tmp_path / "fmax_5", replica_mv=replica_mv)


@pytest.mark.parametrize("replica_mv", [363.56, 356.44])
def test_read_chain_on_the_loop_with_replica_just_inside_one_percent_passes(tmp_path, replica_mv):
    print(f"reading a run on the loop whose replica ends at {replica_mv} mV")
    assert read_on_the_loop(tmp_path / "fmax_5", replica_mv=replica_mv).passes


def test_read_chain_without_waves_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match=r"no waveform file .*fmax_5.waves\.txt"):
        cml.read_chain(tmp_path / "fmax_5", 5.0, VDD)


def garble(line):
    """Change line 100 of a text."""
    def spoil(text):
        lines = text.splitlines()
        lines[99] = line(lines[99])
        return "\n".join(lines) + "\n"
    return spoil


GARBLED = [
    (garble(lambda line: "run aborted"), r"waves\.txt line 100 is not numbers: run aborted"),
    (garble(lambda line: line.rsplit(" ", 1)[0]), "line 100 holds 6 values, not 7 finite ones"),
    (garble(lambda line: line.replace(line.split()[3], "nan")), "line 100 holds 7 values, not 7 finite ones"),
    (lambda text: text.splitlines()[0] + "\n", "holds 0 rows of values"),
    (lambda text: text.replace("v(xbias.rn)", "v(xbias.rx)", 1), r"v\(xbias\.rn\) heads 0 columns, not one"),
    (lambda text: text.replace("v(yn_24)", "v(yn_23)", 1), r"v\(yn_23\) heads 2 columns, not one")]
GARBLED_IDS = ["word", "short_row", "nan", "header_only", "missing_column", "doubled_column"]


@pytest.mark.parametrize("spoil, said", GARBLED, ids=GARBLED_IDS)
def test_read_chain_of_garbled_waves_fails(tmp_path, spoil, said):
    folder = tmp_path / "fmax_5"
    folder.mkdir()
    path = write_waves(folder / "waves.txt", 5.0, [300.0])
    path.write_text(spoil(path.read_text()))

    with pytest.raises(ngspice.SimulationError, match=said):
        cml.read_chain(folder, 5.0, VDD)


@pytest.mark.parametrize("delay_ps", [12.5, 31.3])
def test_edge_delays_give_shift_of_last_stage_for_both_edges(tmp_path, delay_ps):
    found = read(tmp_path / "delay_1.5", 1.5, counted=1, delay_ps=delay_ps)

    assert cml.edge_delays(found) == pytest.approx([delay_ps, delay_ps], abs=0.1)


def test_edge_delays_without_output_crossing_fail(tmp_path):
    found = read(tmp_path / "delay_1.5", 1.5, counted=1)

    # Hold the last stage high after its first crossing
    found.table["v(y_24)"] = [VDD] * len(found.table["time"])
    found.table["v(yn_24)"] = [VDD - 0.3] * len(found.table["time"])

    with pytest.raises(measure.MeasureError, match="no rising crossing after"):
        cml.edge_delays(found)


def test_edge_delays_of_still_chain_fail(tmp_path):
    found = read(tmp_path / "delay_1.5", 1.5, swings=[], counted=1)

    with pytest.raises(measure.MeasureError, match="at 1.5 GHz the device under test never crossed"):
        cml.edge_delays(found)


def test_fmax_searches_from_start_and_reports_last_pass_below_first_failure(simulator, tmp_path):
    reported, found = cml.fmax(CELL, HEADER, NETLIST, VDD, tmp_path, "buf", 5.4723, BIAS)

    assert reported == FMAX
    assert simulator.chains() == folders(SEARCHED)
    assert sorted(found) == sorted(SEARCHED)
    assert [frequency for frequency in sorted(found) if found[frequency].passes] == [5.0724, 5.1739]

    # Simulate each frequency's own chain deck
    for frequency in SEARCHED:
        assert simulator.decks[f"fmax_{frequency:g}"] == cml.chain_deck(CELL, HEADER, NETLIST, VDD, frequency, bias=BIAS)


@pytest.mark.parametrize("start", [2 * 5.2222, 5.2222 / 2, 5.1739], ids=["twice", "half", "exact"])
def test_fmax_is_the_same_from_any_start(simulator, tmp_path, start):
    assert fmax(tmp_path, start) == FMAX
    print(f"from {start:g} GHz: {simulator.chains()}")

    assert len(simulator.chains()) <= cml.MOST_SIMULATIONS


def test_fmax_counts_still_chains_as_failing(simulator, tmp_path):
    # Start twice too high, where no chain moves
    _, found = cml.fmax(CELL, HEADER, NETLIST, VDD, tmp_path, "buf", 2 * 5.2222, BIAS)

    assert found[10.3471].last.first is None
    assert not found[10.3471].passes


@pytest.mark.parametrize("period, reported", [(5, 5.0724), (8, 5.0724), (9, FMAX)], ids=["first_counted", "last_counted", "spare"])
def test_fmax_with_one_judged_period_under_limit_at_result_moves_down(simulator, tmp_path, period, reported):
    # Dip one period of the result's chain under the limit
    swings = settling(falling(FMAX)) + [falling(FMAX)] * 6
    swings[period - 1] = 199.9
    simulator.periods = {FMAX: swings}

    assert fmax(tmp_path) == reported


@pytest.mark.parametrize("share", [0.0101, -0.0101])
def test_fmax_with_last_two_stages_apart_at_result_fails(simulator, tmp_path, share):
    # Widen the stage before last
    simulator.before = {FMAX: share}

    with pytest.raises(measure.MeasureError, match=r"swing at 5\.1739 GHz: the last two stages differ by 1\.01%"):
        fmax(tmp_path)


@pytest.mark.parametrize("share", [0.0099, -0.0099])
def test_fmax_with_last_two_stages_just_under_one_percent_apart_passes(simulator, tmp_path, share):
    # Widen the stage before last
    simulator.before = {FMAX: share}

    assert fmax(tmp_path) == FMAX


def test_fmax_with_chain_that_never_settles_fails_naming_frequency(simulator, tmp_path):
    # Alternate one chain's swing
    simulator.periods = {5.2773: [180.0, 210.0] * 8}

    with pytest.raises(measure.MeasureError, match=r"at 5\.2773 GHz, the output has not settled within 12 periods"):
        fmax(tmp_path)


def test_fmax_where_no_chain_moves_fails_at_its_bound_naming_start(simulator, tmp_path):
    simulator.swing = lambda frequency: 0.0

    with pytest.raises(measure.MeasureError, match=r"the fmax search from 5\.4723 GHz holds no bracket between 0\.5 and "
                                                   r"50 GHz: passes at none GHz"):
        fmax(tmp_path)
    assert len(simulator.chains()) <= cml.MOST_SIMULATIONS


def test_fmax_without_waves_fails_over_earlier_waves(simulator, tmp_path):
    # Leave an earlier run's waves
    (tmp_path / "fmax_5.4905").mkdir()
    write_waves(tmp_path / "fmax_5.4905" / "waves.txt", 5.4905, [300.0])
    simulator.silent = {"fmax_5.4905"}

    with pytest.raises(ngspice.SimulationError, match=r"no waveform file .*fmax_5\.4905.waves\.txt"):
        fmax(tmp_path)


@pytest.mark.parametrize("spoil, said", GARBLED, ids=GARBLED_IDS)
def test_fmax_with_garbled_waves_fails(simulator, tmp_path, spoil, said):
    # Spoil the second run's waves
    simulator.spoil = {"fmax_5.6003": spoil}

    with pytest.raises(ngspice.SimulationError, match=said):
        fmax(tmp_path)


@pytest.mark.parametrize("replica_mv, said", REGULATION_PAST)
def test_fmax_with_replica_just_past_regulation_at_end_of_run_fails(simulator, tmp_path, replica_mv, said):
    print(f"searching fmax with the replica at {replica_mv} mV")
    simulator.replica_mv = replica_mv

    with pytest.raises(fixture.FixtureError, match=f"the bias cell's replica at the end of fmax_5.4905 is {said} from its target 360.0 mV"):
        fmax(tmp_path)


@pytest.mark.parametrize("replica_mv", REGULATION_INSIDE)
def test_fmax_with_replica_just_inside_regulation_passes(simulator, tmp_path, replica_mv):
    print(f"searching fmax with the replica at {replica_mv} mV")
    simulator.replica_mv = replica_mv

    assert fmax(tmp_path) == FMAX


@pytest.mark.parametrize("replica_mv, said", RECOVERY_PAST)
def test_fmax_with_replica_ending_just_past_half_a_percent_from_its_operating_point_fails(simulator, tmp_path, replica_mv, said):
    print(f"searching fmax with the replica from 360 to {replica_mv} mV")
    simulator.start_mv, simulator.replica_mv = 360.0, replica_mv

    with pytest.raises(fixture.FixtureError, match=f"the bias cell's replica, against its operating point, at the end of fmax_5.4905 is "
                                                   f"{said} from its target 360.0 mV"):
        fmax(tmp_path)


@pytest.mark.parametrize("replica_mv", RECOVERY_INSIDE)
def test_fmax_with_replica_ending_just_inside_half_a_percent_from_its_operating_point_passes(simulator, tmp_path, replica_mv):
    print(f"searching fmax with the replica from 360 to {replica_mv} mV")
    simulator.start_mv, simulator.replica_mv = 360.0, replica_mv

    assert fmax(tmp_path) == FMAX


@pytest.mark.parametrize("corner", corners.CORNERS)
def test_start_is_the_committed_figure_of_each_corner(corner):
    committed = tomllib.loads(cml.STARTS.read_text())

    assert cml.start_ghz(CELL, corner) == committed[CELL][corner]
    assert cml.start_ghz(CELL, corner) > 0


@pytest.mark.parametrize("text, said", [
    (None, r"fmax_start\.toml can't be read \(.*No such file"),
    ("[satlink_buf_1]\ntt = \n", r"fmax_start\.toml can't be read \("),
    ("[satlink_buf_1]\nss = 3.662\n", r"fmax_start\.toml holds no starting fmax of satlink_buf_1 at 'tt'"),
    ("[satlink_other_1]\ntt = 5.4723\n", r"fmax_start\.toml holds no starting fmax of satlink_buf_1 at 'tt'"),
    ("[satlink_buf_1]\ntt = '5.4723'\n", r"the starting fmax of satlink_buf_1 at tt = '5\.4723' is not a finite number"),
    ("[satlink_buf_1]\ntt = nan\n", r"the starting fmax of satlink_buf_1 at tt = nan is not a finite number"),
    ("[satlink_buf_1]\ntt = true\n", r"the starting fmax of satlink_buf_1 at tt = True is not a finite number"),
    ("satlink_buf_1 = 5.4723\n", r"fmax_start\.toml")],
    ids=["missing", "garbled", "corner_absent", "cell_absent", "string", "nan", "bool", "cell_not_a_table"])
def test_start_from_missing_or_garbled_file_fails(starts, text, said):
    if text is not None:
        starts.write_text(text)

    with pytest.raises(measure.MeasureError, match=said):
        cml.start_ghz(CELL, "tt")


def test_run_checks_dc_takes_delay_then_searches_fmax(simulator, starts, netlist, tmp_path):
    # Start from 5.4723 GHz, and delay the delay run's last stage less
    starts.write_text("[satlink_buf_1]\ntt = 5.4723\n")
    simulator.delays = {"delay_1.5": 15.0}

    found = cml.run(CELL, HEADER, netlist, VDD, tmp_path, corner="tt")

    # Simulate the DC chain at each VSS rise, then the chains
    assert sorted(simulator.decks) == ["dc", "dc_vss2", "dc_vss5", "delay_1.5"] + folders(SEARCHED)
    assert simulator.decks["dc"] == cml.dc_deck(CELL, HEADER, netlist, VDD)
    assert simulator.decks["dc_vss2"] == cml.dc_deck(CELL, HEADER, netlist, VDD, rise=0.002)
    assert simulator.decks["dc_vss5"] == cml.dc_deck(CELL, HEADER, netlist, VDD, rise=0.005)
    assert simulator.decks["delay_1.5"] == cml.chain_deck(CELL, HEADER, netlist, VDD, 1.5, counted=1)
    assert found.keys() == {"swing_mv", "tail_ua", "steering_pct", "tail_ratio", "replica_tail_ua", "delay_ps", "fmax_ghz",
                            "swing_vss5_mv", "tail_vss5_ua", "tail_ratio_vss5"}
    assert found["swing_mv"] == pytest.approx([1000 * (HIGH - LOW), 1000 * (HIGH_VSS2 - LOW_VSS2)])
    assert found["delay_ps"] == pytest.approx([15.0, 15.0], abs=0.1)
    assert found["fmax_ghz"] == [FMAX]


def test_run_biases_every_deck_from_the_bias_cell_of_its_netlist(simulator, netlist, tmp_path):
    cml.run(CELL, HEADER, netlist, VDD, tmp_path, corner="tt")
    print(f"checking {len(simulator.decks)} decks")

    # Place the bias cell in each deck, on its own VSS where the gates' VSS is raised
    for name, deck in simulator.decks.items():
        lines = deck.splitlines()
        vss = "VSSB" if name in ("dc_vss2", "dc_vss5") else "VSS"
        assert f"xbias VBN0 bias_ref VDD {vss} {fixture.BIAS}" in lines
        assert f"vss VSS 0 {dict(dc_vss2='0.002', dc_vss5='0.005').get(name, '0')}" in lines

    # Probe the replica device that the netlist names
    assert "let replica_tail = @n.xbias.x77.nsg13_lv_nmos[ids]" in simulator.decks["dc"]
    assert "v(xbias.rp) v(xbias.rn)" in simulator.decks["delay_1.5"]


def test_run_judges_the_2_mv_rise_with_the_nominal_case_and_prints_the_5_mv_one_apart(simulator, netlist, monkeypatch, capsys,
                                                                                      tmp_path):
    for name, value in {"SIGNOFF_HEADER": HEADER, "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_VDD": str(VDD),
                        "SIGNOFF_DIR": str(tmp_path / "bench"), "SIGNOFF_CORNER": "tt"}.items():
        monkeypatch.setenv(name, value)
    print("running the bench on the canned DC outputs of each VSS rise")

    found = cml.run(CELL, HEADER, netlist, VDD, tmp_path / "run", corner="tt")

    # Append the 2 mV case's figures to the judged ones
    scale = fixture.REPLICA_SCALE
    steering = [100 * (VDD - low) / (2 * VDD - low - high) for high, low in ((HIGH, LOW), (HIGH_VSS2, LOW_VSS2))]
    assert found["swing_mv"] == pytest.approx([1000 * (HIGH - LOW), 1000 * (HIGH_VSS2 - LOW_VSS2)])
    assert found["tail_ua"] == pytest.approx([1e6 * TAIL] * 2 + [1e6 * TAIL_VSS2] * 2)
    assert found["steering_pct"] == pytest.approx(steering)
    assert found["tail_ratio"] == pytest.approx([TAIL / (scale * REPLICA_TAIL)] * 2 + [TAIL_VSS2 / (scale * REPLICA_TAIL_RISEN)] * 2)
    assert found["replica_tail_ua"] == pytest.approx([1e6 * scale * REPLICA_TAIL])

    # Keep the 5 mV case under its own names
    assert found["swing_vss5_mv"] == pytest.approx([1000 * (HIGH_VSS5 - LOW_VSS5)])
    assert found["tail_vss5_ua"] == pytest.approx([1e6 * TAIL_VSS5] * 2)
    assert found["tail_ratio_vss5"] == pytest.approx([TAIL_VSS5 / (scale * REPLICA_TAIL_RISEN)] * 2)

    # Print each figure under its name through the command
    assert cml.main(CELL, []) == 0
    printed = capsys.readouterr().out.splitlines()
    names = [line.split(" = ")[0] for line in printed]
    assert names.count("swing_mv") == 2 and names.count("tail_ua") == 4 and names.count("tail_ratio") == 4
    assert f"swing_vss5_mv = {1000 * (HIGH_VSS5 - LOW_VSS5):.7g}" in printed
    assert names.count("tail_vss5_ua") == 2 and names.count("tail_ratio_vss5") == 2


@pytest.mark.parametrize("folder, high, low", [("dc", HIGH, LOW), ("dc_vss2", HIGH_VSS2, LOW_VSS2), ("dc_vss5", HIGH_VSS5, LOW_VSS5)])
def test_run_failing_in_any_dc_case_simulates_no_chain(simulator, netlist, tmp_path, folder, high, low):
    # Widen the stage before last in one case
    simulator.outputs[folder] = apart(simulator.outputs[folder], 0.05, high, low)
    print(f"running the bench with the chain of {folder} short of its fixed point")

    with pytest.raises(measure.MeasureError, match="DC swing: the last two stages differ by 5.00%"):
        cml.run(CELL, HEADER, netlist, VDD, tmp_path, corner="tt")

    # Stop before any chain; a DC case after the failing one may be left unsimulated
    assert folder in simulator.decks
    assert simulator.chains() == []


def test_run_ending_on_committed_start_simulates_its_pair_only(simulator, netlist, tmp_path):
    # Cross the limit between the committed start's grid point and the next
    start = cml.start_ghz(CELL, "tt")
    index = measure.grid_index(start)
    simulator.swing = lambda frequency: 200.1 if frequency <= measure.grid_frequency(index) else 199.9

    found = cml.run(CELL, HEADER, netlist, VDD, tmp_path, corner="tt")

    assert found["fmax_ghz"] == [measure.grid_frequency(index)]
    assert simulator.chains() == ["delay_1.5"] + folders([measure.grid_frequency(index), measure.grid_frequency(index + 1)])


@pytest.mark.parametrize("corner", corners.CORNERS)
def test_run_starts_from_corner_that_signoff_sets(simulator, netlist, monkeypatch, tmp_path, corner):
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    index = measure.grid_index(cml.start_ghz(CELL, corner))

    cml.run(CELL, HEADER, netlist, VDD, tmp_path)

    assert f"fmax_{measure.grid_frequency(index):g}" in simulator.decks
    assert f"fmax_{measure.grid_frequency(index + 1):g}" in simulator.decks


@pytest.mark.parametrize("corner", [None, "nokit"])
def test_run_without_starting_figure_of_its_corner_fails_before_simulating(simulator, monkeypatch, tmp_path, corner):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)

    with pytest.raises(measure.MeasureError, match=f"holds no starting fmax of satlink_buf_1 at {corner or ''!r}"):
        cml.run(CELL, HEADER, NETLIST, VDD, tmp_path, corner=corner)
    assert simulator.decks == {}


def test_run_with_start_file_missing_fails_before_simulating(simulator, starts, tmp_path):
    with pytest.raises(measure.MeasureError, match="fmax_start.toml can't be read"):
        cml.run(CELL, HEADER, NETLIST, VDD, tmp_path, corner="tt")
    assert simulator.decks == {}


def test_run_with_start_of_zero_fails(simulator, starts, netlist, tmp_path):
    starts.write_text("[satlink_buf_1]\ntt = 0.0\n")

    with pytest.raises(measure.MeasureError, match="a search cannot start from 0 GHz"):
        cml.run(CELL, HEADER, netlist, VDD, tmp_path, corner="tt")
    assert not any(name.startswith("fmax_") for name in simulator.decks)


def test_run_on_a_netlist_without_the_bias_cell_fails_before_simulating(simulator, tmp_path):
    netlist = joined(tmp_path / "netlist" / "cells.spice", BUFFER_NETLIST)
    print("running the bench on a netlist of the buffer alone")

    with pytest.raises(fixture.FixtureError, match="0 of the netlists hold satlink_bias_1, not one"):
        cml.run(CELL, HEADER, netlist, VDD, tmp_path, corner="tt")
    assert simulator.decks == {}


def test_run_with_replica_just_past_regulation_at_end_of_delay_run_fails(simulator, netlist, tmp_path):
    print("running the bench with the replica 20.01% high in every chain")
    simulator.replica_mv = 432.036

    with pytest.raises(fixture.FixtureError, match=r"the bias cell's replica at the end of delay_1\.5 is 432\.0 mV, \+20\.01%"):
        cml.run(CELL, HEADER, netlist, VDD, tmp_path, corner="tt")
    assert simulator.chains() == ["delay_1.5"]


def test_run_with_replica_off_its_operating_point_at_end_of_delay_run_fails(simulator, netlist, tmp_path):
    print("running the bench with the replica 0.51% under its operating point at the end of every chain")
    simulator.start_mv, simulator.replica_mv = 360.0, 358.164

    with pytest.raises(fixture.FixtureError, match=r"against its operating point, at the end of delay_1\.5 is 358\.2 mV, -0\.51%"):
        cml.run(CELL, HEADER, netlist, VDD, tmp_path, corner="tt")
    assert simulator.chains() == ["delay_1.5"]


def test_run_with_still_chain_at_delay_frequency_fails(simulator, netlist, tmp_path):
    simulator.periods = {cml.DELAY_GHZ: []}

    with pytest.raises(measure.MeasureError, match="at 1.5 GHz the device under test never crossed"):
        cml.run(CELL, HEADER, netlist, VDD, tmp_path, corner="tt")
    assert simulator.chains() == ["delay_1.5"]


@pytest.mark.parametrize("frequency", [1.5, 5.0724])
def test_run_with_chain_that_never_settles_fails_naming_frequency(simulator, netlist, tmp_path, frequency):
    # Alternate one chain's swing
    simulator.periods = {frequency: [230.0, 260.0] * 8}

    with pytest.raises(measure.MeasureError, match=f"at {frequency:g} GHz, the output has not settled within 12 periods"):
        cml.run(CELL, HEADER, netlist, VDD, tmp_path, corner="tt")


def test_run_mismatch_simulates_dc_only_without_convergence(simulator, netlist, tmp_path):
    # Widen the stage before last
    simulator.outputs["dc"] = apart(simulator.outputs["dc"], 0.05)

    found = cml.run_mismatch(CELL, HEADER, netlist, VDD, tmp_path)

    assert list(simulator.decks) == ["dc"]
    assert simulator.decks["dc"] == cml.dc_deck(CELL, HEADER, netlist, VDD)
    assert found == cml.dc_figures(CELL, simulator.outputs["dc"], VDD, converge=False)


class Slow:
    """A stream that keeps what it is given and pauses after each write that ends no line, as a busy terminal may."""

    def __init__(self):
        self.text = ""
        self.lock = threading.Lock()

    def write(self, text):
        with self.lock:
            self.text += text
        if not text.endswith("\n"):
            time.sleep(0.05)
        return len(text)

    def flush(self):
        pass


def test_run_prints_each_progress_line_of_its_dc_decks_whole(monkeypatch, dc_outputs, netlist, tmp_path):
    # Answer each DC deck from its canned output, the last short of its fixed point so that the bench stops after DC
    outputs = dict(dc_outputs, dc_vss5=apart(dc_outputs["dc_vss5"], 0.05, HIGH_VSS5, LOW_VSS5))
    monkeypatch.setattr(ngspice, "run", lambda deck, folder: outputs[Path(folder).name])
    monkeypatch.setattr(ngspice, "require_kit", lambda: None)
    monkeypatch.setattr(cml, "workers", lambda: 2)
    for name in ("SIGNOFF_CORNER", "SIGNOFF_SEED"):
        monkeypatch.delenv(name, raising=False)
    stream = Slow()
    monkeypatch.setattr(sys, "stderr", stream)

    with pytest.raises(measure.MeasureError, match="DC swing"):
        cml.run(CELL, HEADER, netlist, VDD, tmp_path, corner="tt")
    print(stream.text)

    # Print each deck's start and end on a line of its own
    lines = stream.text.splitlines()
    assert len(lines) == 6
    for line in lines:
        assert re.fullmatch(r"buf: fixed point at DC( with VSS [25] mV above the bias cell's)? (started|ended in \d+\.\d s)", line), line


# A deck without the bias cell

def without_bias_cell(lines):
    return [line for line in lines if not line.startswith(f"{fixture.INSTANCE} ")]


def never(*arguments, **options):
    pytest.fail("ngspice was started")


@pytest.mark.parametrize("dropped", ["instance", "every_bias_line"])
def test_deck_without_the_bias_cell_fails_at_its_text(dropped):
    deck = cml.Deck("chain without its bias", CELL, HEADER, NETLIST, VDD, BIAS)
    deck.chain("", cml.square(0.84, 1.2, 5.0), False)
    deck.lines = without_bias_cell(deck.lines) if dropped == "instance" else [line for line in deck.lines if line not in BIAS.lines]
    print(f"writing a chain deck of {len(deck.lines)} lines without the bias cell's {dropped}")

    with pytest.raises(fixture.FixtureError, match="nothing drives the VBN of 26 tails: the deck holds no satlink_bias_1 on that net"):
        deck.text(["op"])


def test_run_chains_without_the_bias_cell_never_starts_ngspice(monkeypatch, tmp_path):
    # Bias from a cell whose lines leave its instance out
    bias = fixture.BiasCell("x77")
    bias.lines = without_bias_cell(bias.lines)
    monkeypatch.setattr(ngspice, "simulate", never)
    monkeypatch.setattr(ngspice, "run", never)
    print("running chains on a bias without its cell")

    with pytest.raises(fixture.FixtureError, match="nothing drives the VBN of 26 tails"):
        cml.run_chains(CELL, HEADER, NETLIST, VDD, [1.5, 5.0], tmp_path, "buf", "fmax", bias, threads=1)
    assert not list(tmp_path.iterdir())


def test_bench_without_the_bias_cell_never_starts_ngspice(monkeypatch, netlist, tmp_path):
    # Leave the instance out of every bias cell that the bench builds
    built = fixture.BiasCell.__init__

    def without_instance(self, *arguments, **options):
        built(self, *arguments, **options)
        self.lines = without_bias_cell(self.lines)

    monkeypatch.setattr(fixture.BiasCell, "__init__", without_instance)
    monkeypatch.setattr(ngspice, "simulate", never)
    monkeypatch.setattr(ngspice, "run", never)
    print("running the bench on bias cells without their instance")

    with pytest.raises(fixture.FixtureError, match="nothing drives the VBN of 20 tails"):
        cml.run(CELL, HEADER, netlist, VDD, tmp_path / "bench", corner="tt")
    assert not (tmp_path / "bench").exists()


def test_chain_deck_stops_where_read_chain_judges_in_ngspice(tmp_path):
    # Run a short chain of the buffer's schematic on the bias cell's at tt
    corner = corners.corner("tt")
    header = tmp_path / "header.spice"
    header.write_text("\n".join(ngspice.header(corner)) + "\n")
    deck = cml.chain_deck(CELL, header, BUFFER_NETLIST, corner.vdd, 5.0, cells_in_chain=4, includes=[BIAS_SCHEMATIC])
    print("running a chain of 4 buffers at 5 GHz after the bias cell's warm-up")
    output = ngspice.run(deck, tmp_path / "fmax_5")

    found = cml.read_chain(tmp_path / "fmax_5", 5.0, corner.vdd, cells_in_chain=4)
    printed = ngspice.values(output, ["chain_first", "chain_periods", "chain_agreed"])
    print(f"the deck printed {printed}; read_chain judged periods {found.last.judged}")

    # Agree on the first crossing after the warm-up, where the output settled and where the run ended
    assert WARMUP_S < printed["chain_first"] < WARMUP_S + 1.5 / 5e9
    assert printed["chain_first"] == pytest.approx(found.last.first, abs=1e-12)
    assert printed["chain_agreed"] == found.last.judged.start + 1
    assert printed["chain_periods"] == printed["chain_agreed"] + cml.COUNTED_PERIODS + 1
    assert found.passes


def test_main_prints_each_figure_with_seven_digits(signoff_environment, monkeypatch, capsys, tmp_path):
    calls = []

    # Record arguments, return figures
    def run(*arguments):
        calls.append(arguments)
        return {"swing_mv": [359.21960000000007], "tail_ua": [247.357, 247.3571234], "steering_pct": [98.87878830761262],
                "tail_ratio": [0.998541488456848, 1.0], "delay_ps": [20.000001, 19.5], "fmax_ghz": [5.0052]}

    monkeypatch.setattr(cml, "run", run)

    assert cml.main(CELL, []) == 0
    assert calls == [(CELL, HEADER, NETLIST, 1.08, str(tmp_path / "bench"))]
    assert capsys.readouterr().out.splitlines() == [
        "swing_mv = 359.2196", "tail_ua = 247.357", "tail_ua = 247.3571", "steering_pct = 98.87879",
        "tail_ratio = 0.9985415", "tail_ratio = 1", "delay_ps = 20", "delay_ps = 19.5", "fmax_ghz = 5.0052"]


@pytest.mark.parametrize("argv, called", [([], "run"), (["mismatch"], "run_mismatch")])
def test_main_runs_mismatch_only_when_asked(signoff_environment, monkeypatch, argv, called):
    calls = []

    # Record which bench runs
    def bench(name):
        def run(*arguments):
            calls.append(name)
            return {"swing_mv": [300.0]}
        return run

    for name in ("run", "run_mismatch"):
        monkeypatch.setattr(cml, name, bench(name))

    assert cml.main(CELL, argv) == 0
    assert calls == [called]


@pytest.mark.parametrize("argv", [["fmax"], ["mismatch", "mismatch"], ["--mismatch"]])
def test_main_with_unknown_argument_exits_with_usage(signoff_environment, monkeypatch, capsys, argv):
    monkeypatch.setattr(cml, "run", lambda *arguments: pytest.fail("the bench ran"))

    assert cml.main(CELL, argv) == 2
    assert capsys.readouterr().err == "python3 -m satlink.benches.buf: usage: python3 -m satlink.benches.buf [mismatch]\n"


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_DIR"])
def test_main_without_variable_fails(signoff_environment, monkeypatch, capsys, name):
    monkeypatch.delenv(name)

    assert cml.main(CELL, []) == 2
    assert capsys.readouterr().err == f"python3 -m satlink.benches.buf: {name} is not set; signoff sets it\n"


def test_main_with_vdd_that_is_no_number_fails(signoff_environment, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1,08")

    assert cml.main(CELL, []) == 2
    assert capsys.readouterr().err == "python3 -m satlink.benches.buf: SIGNOFF_VDD = '1,08' is not a number\n"


def test_main_names_bench_module_by_its_cell(signoff_environment, capsys):
    assert cml.main("satlink_nosuch_1", ["fmax"]) == 2
    assert capsys.readouterr().err == "python3 -m satlink.benches.nosuch: usage: python3 -m satlink.benches.nosuch [mismatch]\n"


@pytest.mark.parametrize("vdd", ["nan", "inf", "0", "-1e-9"])
def test_main_with_vdd_that_is_no_finite_positive_number_fails(signoff_environment, monkeypatch, capsys, vdd):
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    monkeypatch.setattr(cml, "run", lambda *arguments: pytest.fail("the bench ran"))

    assert cml.main(CELL, []) == 2
    assert capsys.readouterr().err == f"python3 -m satlink.benches.buf: SIGNOFF_VDD = '{vdd}' is not a finite positive number\n"


def test_main_with_vdd_just_above_zero_runs(signoff_environment, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1e-9")
    calls = []
    monkeypatch.setattr(cml, "run", lambda *arguments: calls.append(arguments[3]) or {"swing_mv": [300.0]})

    assert cml.main(CELL, []) == 0
    assert calls == [1e-9]


@pytest.mark.parametrize("failure, said", [
    (ngspice.SimulationError("ngspice failed in dc: Error: unknown subckt\nError: more"), "ngspice failed in dc: Error: unknown subckt"),
    (PermissionError(13, "Permission denied", "bench/dc"), "Permission denied (bench/dc)"),
    (measure.MeasureError("the fmax search from 5.4723 GHz reached its cap of 20 simulations\nwith more"),
     "the fmax search from 5.4723 GHz reached its cap of 20 simulations"),
])
def test_main_prints_first_line_of_failure(signoff_environment, monkeypatch, capsys, failure, said):
    # Raise the failure from the bench
    def run(cell, header, netlist, vdd, folder):
        raise failure

    monkeypatch.setattr(cml, "run", run)

    assert cml.main(CELL, []) == 1
    printed = capsys.readouterr()
    assert printed.err == f"python3 -m satlink.benches.buf: {said}\n"
    assert printed.out == ""


def test_main_with_failed_simulation_fails(signoff_environment, monkeypatch, capsys):
    # Fail the simulation
    def run(cell, header, netlist, vdd, folder):
        raise ngspice.SimulationError("ngspice failed in dc: Error: unknown subckt")

    monkeypatch.setattr(cml, "run", run)

    assert cml.main(CELL, []) == 1
    assert capsys.readouterr().err == "python3 -m satlink.benches.buf: ngspice failed in dc: Error: unknown subckt\n"


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_main_with_figure_not_finite_fails(signoff_environment, monkeypatch, capsys, value):
    monkeypatch.setattr(cml, "run", lambda *arguments: {"swing_mv": [300.0], "tail_ua": [value]})

    assert cml.main(CELL, []) == 1
    # Print no figure of a failed bench
    printed = capsys.readouterr()
    assert printed.err == f"python3 -m satlink.benches.buf: tail_ua = [{value}] holds a value that is not a finite number\n"
    assert printed.out == ""


def test_main_with_bench_failing_at_its_start_prints_no_figure(signoff_environment, monkeypatch, capsys, simulator, starts):
    # Run the real bench without a starting fmax file
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")

    assert cml.main(CELL, []) == 1
    printed = capsys.readouterr()
    assert printed.err.startswith("python3 -m satlink.benches.buf: fmax_start.toml can't be read")
    assert printed.out == ""
