# Tests of the CML bench
import math
import re
import tomllib
from pathlib import Path

import pytest

from satlink import corners, fixture
from satlink.benches import cml, measure
from satlink.char import ngspice

from common import CELL, ROOT
from decks import HEADER, NETLIST, STAGE_DELAY_PS, chain, check_square_chains, control, instance, replaced, write_waves

VDD = 1.2
ENVIRONMENT = {"SIGNOFF_HEADER": HEADER, "SIGNOFF_NETLIST": NETLIST, "SIGNOFF_VDD": "1.08"}
CHAINS = [("dc_lines", "1"), ("dc_lines", "0"), ("square_lines", "f0"), ("square_lines", "f1")]

# Read by hand from tests/cases/bench/buf_dc.out, where both states and both stages print the same levels
HIGH, LOW = 1.195880, 0.8366604
TAIL, REPLICA_TAIL = 2.473570e-04, 2.477183e-04

# The synthetic swing crosses 200 mV at 5.222 GHz, between grid points 4.578 and 5.722
GRID_FOLDERS = [f"grid{i + 1}" for i in range(len(cml.groups(cml.GRID_GHZ)))]
REFINED = [4.7869, 5.0052, 5.2336, 5.4723]
FMAX = 5.0052


@pytest.fixture
def dc_output(cases):
    return (cases / "bench" / "buf_dc.out").read_text()


@pytest.fixture
def signoff_environment(monkeypatch, tmp_path):
    for name, value in ENVIRONMENT.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "bench"))


def without(text, name):
    text, count = re.subn(rf"^{re.escape(name)}\s*=.*\n", "", text, flags=re.M)
    assert count == 1
    return text


def apart(text, share):
    """DC output whose stage before last swings by share more than the last, both its low sides moved."""
    for name in ("yn_1_23", "y_0_23"):
        text = replaced(text, name, f"{LOW - share * (HIGH - LOW):.7e}")
    return text


def falling(frequency):
    """Synthetic swing in mV: 360 mV up to 3 GHz, then falling linearly to 0 at 8 GHz."""
    return 360 * min(1, max(0, (8 - frequency) / 5))


def frequencies_of(deck):
    """Frequencies of a square-wave deck's chains, from their sources' periods."""
    return [1000 / float(period) for period in re.findall(r"^va_f\d+ \S+ 0 pulse\(.* (\S+)p\)$", deck, re.M)]


def near(frequency, other):
    return abs(frequency - other) < 1e-3


class Simulator:
    """Stand-in for ngspice.simulate: canned output at DC, synthetic waves in each square-wave run's folder."""

    def __init__(self, dc_output):
        self.dc_output = dc_output
        self.swing = falling
        # Frequency: share by which the stage before last swings more than the last
        self.before = {}
        # Frequency, period and swing in mV of one low period of a last stage
        self.dip = None
        self.replica_mv = None
        self.delays = {}
        self.silent = set()
        self.spoil = {}
        self.decks = {}
        self.frequencies = {}

    def __call__(self, label, deck, folder, stream=None):
        folder = Path(folder)
        self.decks[folder.name] = deck
        if folder.name == "dc":
            return self.dc_output
        frequencies = frequencies_of(deck)
        self.frequencies[folder.name] = frequencies
        if folder.name in self.silent:
            return ""
        swings = [(self.swing(f) * (1 + sum(share for at, share in self.before.items() if near(f, at))), self.swing(f))
                  for f in frequencies]
        dips = [(n, self.dip[1], self.dip[2]) for n, f in enumerate(frequencies) if self.dip and near(f, self.dip[0])]
        folder.mkdir(parents=True, exist_ok=True)
        path = write_waves(folder / "waves.txt", frequencies, swings, replica_mv=self.replica_mv, dip=dips[0] if dips else None,
                           delay_ps=self.delays.get(folder.name, STAGE_DELAY_PS))
        if folder.name in self.spoil:
            path.write_text(self.spoil[folder.name](path.read_text()))
        return ""


@pytest.fixture
def simulator(monkeypatch, dc_output):
    simulator = Simulator(dc_output)
    monkeypatch.setattr(ngspice, "simulate", simulator)
    return simulator


def fmax(folder):
    reported, _ = cml.fmax(CELL, HEADER, NETLIST, VDD, folder, "buf")
    return reported


@pytest.mark.parametrize("corner", corners.CORNERS.values(), ids=corners.CORNERS)
def test_levels_are_070_vdd_and_vdd(corner):
    low, high = cml.levels(corner.vdd)

    assert low == pytest.approx(0.70 * corner.vdd)
    assert high == corner.vdd
    assert low == corner.low


@pytest.mark.parametrize("deck", ["dc_lines", "square_lines"])
def test_deck_starts_with_title_and_includes(request, deck):
    lines = request.getfixturevalue(deck)

    assert lines[0].startswith("* ")
    assert lines[1:3] == [f".include {HEADER}", f".include {NETLIST}"]


@pytest.mark.parametrize("deck", ["dc_lines", "square_lines"])
def test_deck_holds_replica_loop_and_its_nodeset(request, deck):
    lines = request.getfixturevalue(deck)

    assert all(line in lines for line in fixture.LINES)
    assert fixture.nodeset(VDD) in lines


def test_configured_fixture_is_the_decks_replica_loop():
    # Read the fixture that signoff puts around each cell
    config = tomllib.loads((ROOT / "signoff" / "satlink.toml").read_text())
    lines = [line.strip() for line in config["library"]["fixture"].strip().splitlines()]

    assert lines == fixture.LINES


@pytest.mark.parametrize("deck", ["dc_lines", "square_lines"])
def test_deck_holds_two_chains_of_like_cells(request, deck):
    lines = request.getfixturevalue(deck)

    # Count both chains' cells
    assert len([line for line in lines if line.startswith("x") and line.endswith(f" {CELL}")]) == 2 * 26


@pytest.mark.parametrize("deck, tag", CHAINS)
def test_chain_feeds_each_stage_from_the_one_before(request, deck, tag):
    lines = request.getfixturevalue(deck)
    stages = chain(lines, tag)

    # Start from the source pair
    assert (stages[0]["A"], stages[0]["A_N"]) == (f"y{tag}_0", f"yn{tag}_0")
    assert any(line.startswith(f"va_{tag} y{tag}_0 0 ") for line in lines)
    assert any(line.startswith(f"van_{tag} yn{tag}_0 0 ") for line in lines)

    # Follow each stage onward
    for before, after in zip(stages, stages[1:]):
        assert (after["A"], after["A_N"]) == (before["Y"], before["Y_N"])

    # Find the device under test
    assert (stages[23]["Y"], stages[23]["Y_N"]) == (f"y{tag}_24", f"yn{tag}_24")


@pytest.mark.parametrize("deck, tag", CHAINS)
def test_chain_wires_every_net_up_to_the_load_output(request, deck, tag):
    lines = request.getfixturevalue(deck)
    wired = {line.split()[1] for line in lines if line.startswith("cw_")}

    # Match the chain's wired nets
    expected = {net for k in range(1, 26) for net in (f"y{tag}_{k}", f"yn{tag}_{k}")}
    assert {net for net in wired if re.fullmatch(rf"yn?{tag}_\d+", net)} == expected
    assert all(f"cw_{net} {net} 0 5f" in lines for net in expected)

    # Leave the end output bare
    end = instance(lines, f"xend_{tag}")
    assert (end["Y"], end["Y_N"]) == (f"y{tag}_26", f"yn{tag}_26")
    assert end["Y"] not in wired
    assert end["Y_N"] not in wired


@pytest.mark.parametrize("deck, tag, true_high", [("dc_lines", "1", True), ("dc_lines", "0", False),
                                                  ("square_lines", "f0", False), ("square_lines", "f1", False)])
def test_chain_guesses_state_of_every_stage(request, deck, tag, true_high):
    lines = request.getfixturevalue(deck)
    y, y_n = (1.2, 0.84) if true_high else (0.84, 1.2)

    for k in range(27):
        assert f".nodeset v(y{tag}_{k})={y} v(yn{tag}_{k})={y_n}" in lines


@pytest.mark.parametrize("state", ["1", "0"])
def test_dc_deck_measures_tail_of_device_under_test(dc_lines, state):
    stages = chain(dc_lines, state)

    # Find the tail's measuring source
    assert stages[23]["VSS"] == f"vssdut_{state}"
    assert f"vmeas_{state} vssdut_{state} 0 0" in dc_lines
    assert f"let tail_{state} = i(vmeas_{state})" in control(dc_lines)

    # Check every other cell's VSS
    assert [stage["VSS"] for k, stage in enumerate(stages) if k != 23] == ["VSS"] * 25


@pytest.mark.parametrize("corner", corners.CORNERS.values(), ids=corners.CORNERS)
def test_dc_deck_drives_each_state_between_cml_levels(corner):
    lines = cml.dc_deck(CELL, HEADER, NETLIST, corner.vdd).splitlines()

    for state, (a, a_n) in (("1", (corner.vdd, corner.low)), ("0", (corner.low, corner.vdd))):
        first = chain(lines, state)[0]
        assert f"va_{state} {first['A']} 0 {a}" in lines
        assert f"van_{state} {first['A_N']} 0 {a_n}" in lines


def test_dc_deck_prints_last_two_stages_tails_and_replica(dc_lines):
    lines = control(dc_lines)

    assert lines[1] == "op"
    for state in ("1", "0"):
        dut = instance(dc_lines, f"xdut_{state}")
        assert f"let y_{state}_23 = v({dut['A']})" in lines
        assert f"let yn_{state}_23 = v({dut['A_N']})" in lines
        assert f"let y_{state}_24 = v({dut['Y']})" in lines
        assert f"let yn_{state}_24 = v({dut['Y_N']})" in lines
        assert f"print y_{state}_23 yn_{state}_23 y_{state}_24 yn_{state}_24 tail_{state}" in lines
    assert f"let replica_difference = {fixture.DIFFERENCE}" in lines
    assert f"let replica_tail = {fixture.TAIL}" in lines
    assert "print replica_difference replica_tail" in lines


def test_square_deck_drives_one_chain_per_frequency(square_lines):
    check_square_chains(square_lines, [9.0, 11.0])


def test_square_wave_pair_is_complementary():
    a, a_n = cml.square(0.84, 1.2, 10)

    assert a == "pulse(0.84 1.2 0 10p 10p 40.000p 100.000p)"
    assert a_n == "pulse(1.2 0.84 0 10p 10p 40.000p 100.000p)"


@pytest.mark.parametrize("frequencies, cells_in_chain, settle_ns", [([9.0, 11.0], 24, 1.44), ([11.0, 9.0], 24, 1.44), ([9.0, 11.0], 32, 1.92)])
def test_square_deck_runs_twenty_periods_of_slowest_after_settling(frequencies, cells_in_chain, settle_ns):
    lines = cml.square_deck(CELL, HEADER, NETLIST, VDD, frequencies, cells_in_chain).splitlines()
    [line] = [line for line in control(lines) if line.startswith("tran ")]
    step, stop, start, largest = line.split()[1:]

    assert (step, start, largest) == ("2p", "0", "2p")
    assert float(stop.removesuffix("n")) == pytest.approx(settle_ns + 20 / 9.0 + 0.002, abs=1e-4)


def test_square_deck_writes_probes_of_last_two_stages_and_replica(square_lines):
    lines = control(square_lines)
    [line] = [line for line in lines if line.startswith("wrdata ")]

    assert line.split()[1:] == ["waves.txt"] + cml.probes([9.0, 11.0])
    assert "set wr_singlescale" in lines
    assert "set wr_vecnames" in lines

    # Probe each device under test
    for n in range(2):
        dut = instance(square_lines, f"xdut_f{n}")
        assert cml.probes([9.0, 11.0])[4 * n:4 * n + 4] == [f"v({dut[port]})" for port in ("A", "A_N", "Y", "Y_N")]
    assert cml.probes([9.0, 11.0])[-2:] == ["v(rep_y)", "v(rep_y_n)"]


@pytest.mark.parametrize("frequencies", [cml.GRID_GHZ[::-1], [5.0, 1.0, 3.0], [2.0]])
def test_groups_put_slowest_first_and_lose_no_frequency(frequencies):
    found = cml.groups(frequencies)

    assert [frequency for group in found for frequency in group] == sorted(frequencies)
    assert all(len(group) == cml.CHAINS_A_DECK for group in found[:-1])
    assert 1 <= len(found[-1]) <= cml.CHAINS_A_DECK


def test_dc_figures_of_buffer(dc_output):
    found = cml.dc_figures(CELL, dc_output, VDD)

    # Compute steering from load drops
    on, off = VDD - LOW, VDD - HIGH
    assert found.keys() == {"swing_mv", "tail_ua", "steering_pct", "tail_ratio", "replica_tail_ua"}
    assert found["swing_mv"] == pytest.approx([1000 * (HIGH - LOW)])
    assert found["tail_ua"] == pytest.approx([1e6 * TAIL, 1e6 * TAIL])
    assert found["steering_pct"] == pytest.approx([100 * on / (on + off)])
    assert found["tail_ratio"] == pytest.approx([TAIL / REPLICA_TAIL, TAIL / REPLICA_TAIL])
    assert found["replica_tail_ua"] == pytest.approx([1e6 * REPLICA_TAIL])


def test_dc_figures_read_names_of_any_case(dc_output):
    # Print two names in capitals
    text = dc_output.replace("yn_0_24 =", "YN_0_24 =").replace("replica_tail =", "REPLICA_TAIL =")

    assert cml.dc_figures(CELL, text, VDD) == cml.dc_figures(CELL, dc_output, VDD)


@pytest.mark.parametrize("side", ["y_0", "yn_1"], ids=["Y", "Y_N"])
def test_dc_figures_take_least_swing_of_either_output(dc_output, side):
    # Raise one output's low level
    text = replaced(replaced(dc_output, f"{side}_23", "8.500000e-01"), f"{side}_24", "8.500000e-01")

    assert cml.dc_figures(CELL, text, VDD)["swing_mv"] == pytest.approx([1000 * (HIGH - 0.85)])


@pytest.mark.parametrize("share, said", [(0.0101, r"\+1\.01%"), (-0.0101, r"-1\.01%")])
def test_dc_figures_with_replica_just_past_one_percent_fail(dc_output, share, said):
    # Move the replica's output
    text = replaced(dc_output, "replica_difference", f"{(1 + share) * 0.36:.7e}")

    with pytest.raises(fixture.FixtureError, match=f"replica output at DC is .* mV, {said} from its target 360.0 mV"):
        cml.dc_figures(CELL, text, VDD)


@pytest.mark.parametrize("share", [0.0099, -0.0099])
def test_dc_figures_with_replica_just_inside_one_percent_pass(dc_output, share):
    # Move the replica's output
    text = replaced(dc_output, "replica_difference", f"{(1 + share) * 0.36:.7e}")

    assert cml.dc_figures(CELL, text, VDD)["swing_mv"] == pytest.approx([1000 * (HIGH - LOW)])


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


@pytest.mark.parametrize("name", ["yn_0_23", "y_1_24", "tail_0", "replica_difference", "replica_tail"])
def test_dc_figures_without_value_fail(dc_output, name):
    with pytest.raises(ngspice.SimulationError, match=f"{name} printed 0 times"):
        cml.dc_figures(CELL, without(dc_output, name), VDD)


@pytest.mark.parametrize("value", ["2.47.3e-04", "failed"])
def test_dc_figures_with_garbled_value_fail(dc_output, value):
    # Garble one tail
    text = replaced(dc_output, "tail_1", value)

    with pytest.raises(ngspice.SimulationError, match="tail_1 = .* is not a number"):
        cml.dc_figures(CELL, text, VDD)


def test_read_waves_gives_least_period_swing_of_last_two_stages(tmp_path):
    write_waves(tmp_path / "waves.txt", [1.5, 1.875], [(300.0, 310.0), (250.0, 240.0)])

    _, swings = cml.read_waves(tmp_path, [1.5, 1.875], VDD)

    assert swings.keys() == {1.5, 1.875}
    assert swings[1.5] == pytest.approx([300.0, 310.0], abs=0.01)
    assert swings[1.875] == pytest.approx([250.0, 240.0], abs=0.01)


@pytest.mark.parametrize("period", [0, 19])
def test_read_waves_takes_least_of_every_period(tmp_path, period):
    # Spoil one period
    write_waves(tmp_path / "waves.txt", [1.5, 1.875], [(300.0, 300.0)] * 2, dip=(1, period, 199.9))

    _, swings = cml.read_waves(tmp_path, [1.5, 1.875], VDD)

    assert swings[1.5] == pytest.approx([300.0, 300.0], abs=0.01)
    assert swings[1.875] == pytest.approx([300.0, 199.9], abs=0.01)


def test_read_waves_of_run_ending_before_last_period_fails(tmp_path):
    # End one period early
    write_waves(tmp_path / "waves.txt", [1.5, 1.875], [(300.0, 300.0)] * 2, periods=19)

    with pytest.raises(measure.MeasureError, match="before period 20 ends"):
        cml.read_waves(tmp_path, [1.5, 1.875], VDD)


@pytest.mark.parametrize("delay_ps", [12.5, 31.3])
def test_edge_delays_give_shift_of_last_stage_for_both_edges(tmp_path, delay_ps):
    # Shift the last stage
    write_waves(tmp_path / "waves.txt", [1.5, 1.875], [(300.0, 300.0)] * 2, delay_ps=delay_ps)
    table, _ = cml.read_waves(tmp_path, [1.5, 1.875], VDD)

    for n in range(2):
        assert cml.edge_delays(table, n) == pytest.approx([delay_ps, delay_ps], abs=0.1)


def test_edge_delays_without_output_crossing_fail(tmp_path):
    write_waves(tmp_path / "waves.txt", [1.5, 1.875], [(300.0, 300.0)] * 2)
    table, _ = cml.read_waves(tmp_path, [1.5, 1.875], VDD)

    # Hold the last stage high
    table["v(yf0_24)"] = [VDD] * len(table["time"])
    table["v(ynf0_24)"] = [VDD - 0.3] * len(table["time"])

    with pytest.raises(measure.MeasureError, match="no rising crossing after"):
        cml.edge_delays(table, 0)


def test_fmax_brackets_on_grid_and_reports_last_passing_refined_point(simulator, tmp_path):
    assert fmax(tmp_path) == FMAX

    # Check each deck's chains
    assert sorted(simulator.frequencies) == GRID_FOLDERS + ["refine1", "refine2"]
    for name, group in zip(GRID_FOLDERS, cml.groups(cml.GRID_GHZ)):
        assert simulator.frequencies[name] == pytest.approx(group, abs=1e-4)
    assert simulator.frequencies["refine1"] == pytest.approx(REFINED[:2], abs=1e-4)
    assert simulator.frequencies["refine2"] == pytest.approx(REFINED[2:], abs=1e-4)


@pytest.mark.parametrize("period", [0, 7, 19])
def test_fmax_with_one_period_under_limit_at_result_moves_down(simulator, tmp_path, period):
    # Spoil one period
    simulator.dip = (FMAX, period, 199.9)

    assert fmax(tmp_path) == REFINED[0]


@pytest.mark.parametrize("share", [0.0101, -0.0101])
def test_fmax_with_last_two_stages_apart_at_result_fails(simulator, tmp_path, share):
    # Widen the stage before last
    simulator.before = {FMAX: share}

    with pytest.raises(measure.MeasureError, match=r"swing at 5\.0052 GHz: the last two stages differ by 1\.01%"):
        fmax(tmp_path)


@pytest.mark.parametrize("share", [0.0099, -0.0099])
def test_fmax_with_last_two_stages_just_under_one_percent_apart_passes(simulator, tmp_path, share):
    # Widen the stage before last
    simulator.before = {FMAX: share}

    assert fmax(tmp_path) == FMAX


def test_fmax_with_lowest_grid_point_failing_fails(simulator, tmp_path):
    simulator.swing = lambda frequency: 199.9

    with pytest.raises(measure.MeasureError, match=f"the swing is 199.9 at the lowest frequency {cml.GRID_GHZ[0]:g}, under 200"):
        fmax(tmp_path)
    assert "refine1" not in simulator.frequencies


def test_fmax_with_highest_grid_point_passing_fails(simulator, tmp_path):
    simulator.swing = lambda frequency: 200.1

    with pytest.raises(measure.MeasureError, match=f"the swing is 200.1 at the highest frequency {cml.GRID_GHZ[-1]:g}, so fmax lies above the grid"):
        fmax(tmp_path)


def test_fmax_without_waves_fails_over_earlier_waves(simulator, tmp_path):
    # Leave an earlier run's waves
    (tmp_path / "grid3").mkdir()
    write_waves(tmp_path / "grid3" / "waves.txt", [3.662, 4.578], [(300.0, 300.0)] * 2)
    simulator.silent = {"grid3"}

    with pytest.raises(ngspice.SimulationError, match=r"no waveform file .*grid3.waves\.txt"):
        fmax(tmp_path)


def garble(line):
    """Change line 100 of a text."""
    def spoil(text):
        lines = text.splitlines()
        lines[99] = line(lines[99])
        return "\n".join(lines) + "\n"
    return spoil


@pytest.mark.parametrize("spoil, said", [
    (garble(lambda line: "run aborted"), r"waves\.txt line 100 is not numbers: run aborted"),
    (garble(lambda line: line.rsplit(" ", 1)[0]), "line 100 holds 10 values, not 11 finite ones"),
    (garble(lambda line: line.replace(line.split()[3], "nan")), "line 100 holds 11 values, not 11 finite ones"),
    (lambda text: text.splitlines()[0] + "\n", "holds 0 rows of values"),
    (lambda text: text.replace("v(rep_y_n)", "v(rep_x_n)", 1), r"v\(rep_y_n\) heads 0 columns, not one")],
    ids=["word", "short_row", "nan", "header_only", "missing_column"])
def test_fmax_with_garbled_waves_fails(simulator, tmp_path, spoil, said):
    # Spoil the second deck's waves
    simulator.spoil = {"grid2": spoil}

    with pytest.raises(ngspice.SimulationError, match=said):
        fmax(tmp_path)


@pytest.mark.parametrize("replica_mv, said", [(363.64, r"363\.6 mV, \+1\.01%"), (356.36, r"356\.4 mV, -1\.01%")])
def test_fmax_with_replica_just_past_one_percent_at_end_of_run_fails(simulator, tmp_path, replica_mv, said):
    simulator.replica_mv = replica_mv

    with pytest.raises(fixture.FixtureError, match=f"replica output at the end of grid1 is {said} from its target 360.0 mV"):
        fmax(tmp_path)


@pytest.mark.parametrize("replica_mv", [363.56, 356.44])
def test_fmax_with_replica_just_inside_one_percent_passes(simulator, tmp_path, replica_mv):
    simulator.replica_mv = replica_mv

    assert fmax(tmp_path) == FMAX


def test_run_checks_dc_then_searches_fmax(simulator, tmp_path):
    # Delay the slowest deck less
    simulator.delays = {"grid1": 15.0}

    found = cml.run(CELL, HEADER, NETLIST, VDD, tmp_path)

    assert sorted(simulator.decks) == ["dc"] + GRID_FOLDERS + ["refine1", "refine2"]
    assert simulator.decks["dc"] == cml.dc_deck(CELL, HEADER, NETLIST, VDD)
    assert found.keys() == {"swing_mv", "tail_ua", "steering_pct", "tail_ratio", "replica_tail_ua", "delay_ps", "fmax_ghz"}
    assert found["swing_mv"] == pytest.approx([1000 * (HIGH - LOW)])
    assert found["delay_ps"] == pytest.approx([15.0, 15.0], abs=0.1)
    assert found["fmax_ghz"] == [FMAX]


def test_run_failing_at_dc_simulates_no_square_waves(simulator, tmp_path):
    # Widen the stage before last
    simulator.dc_output = apart(simulator.dc_output, 0.05)

    with pytest.raises(measure.MeasureError, match="DC swing: the last two stages differ by 5.00%"):
        cml.run(CELL, HEADER, NETLIST, VDD, tmp_path)
    assert list(simulator.decks) == ["dc"]


def test_run_mismatch_simulates_dc_only_without_convergence(simulator, tmp_path):
    # Widen the stage before last
    simulator.dc_output = apart(simulator.dc_output, 0.05)

    found = cml.run_mismatch(CELL, HEADER, NETLIST, VDD, tmp_path)

    assert list(simulator.decks) == ["dc"]
    assert found == cml.dc_figures(CELL, simulator.dc_output, VDD, converge=False)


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
