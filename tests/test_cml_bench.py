# Tests of the CML bench
import math
import re
import tomllib
from pathlib import Path

import pytest

from satlink import corners, fixture
from satlink.benches import cml, measure
from satlink.char import ngspice
from satlink.writers import liberty

from common import CASES, CELL, ROOT
from decks import (HEADER, NETLIST, STAGE_DELAY_PS, chain, check_chain_deck, control, first_crossing_s, instance, replaced,
                   write_waves)

VDD = 1.2
ENVIRONMENT = {"SIGNOFF_HEADER": HEADER, "SIGNOFF_NETLIST": NETLIST, "SIGNOFF_VDD": "1.08"}
CHAINS = [("dc_lines", "1", cml.DC_CELLS), ("dc_lines", "0", cml.DC_CELLS), ("chain_lines", "", cml.CHAIN_CELLS)]

# Read by hand from tests/cases/bench/buf_dc.out, where both states print the same levels
HIGH, LOW, LOW_BEFORE = 1.193962, 0.8349321, 0.8349317
TAIL, REPLICA_TAIL = 2.541541e-04, 2.548792e-04

# The synthetic swing crosses 200 mV at 5.2222 GHz, between grid points 5.1739 and 5.2773
FMAX = 5.1739
# Search from the committed tt figure 5.4723: its pair of grid points, then 2 and 4 steps below, then the point between
SEARCHED = [5.4905, 5.6003, 5.2773, 5.0724, 5.1739]


@pytest.fixture
def dc_output(cases):
    return (cases / "bench" / "buf_dc.out").read_text()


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


def apart(text, share):
    """DC output whose stage before last swings by share more than the last, both its low sides moved."""
    for name in ("yn_1_7", "y_0_7"):
        text = replaced(text, name, f"{LOW - share * (HIGH - LOW):.7e}")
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
    """Stand-in for ngspice.simulate: canned output at DC, synthetic waves in each chain run's folder."""

    def __init__(self, dc_output):
        self.dc_output = dc_output
        self.swing = falling
        # Frequency: swings in mV of the last stage's periods from its first crossing
        self.periods = {}
        # Frequency: share by which the stage before last swings more than the last
        self.before = {}
        # Folder: delay of the last stage behind the stage before, in ps
        self.delays = {}
        self.replica_mv = None
        self.silent = set()
        self.spoil = {}
        self.decks = {}

    def __call__(self, label, deck, folder, stream=None):
        folder = Path(folder)
        self.decks[folder.name] = deck
        if folder.name == "dc":
            return self.dc_output
        if folder.name in self.silent:
            return ""

        # Write the waves where the deck would stop
        frequency = frequency_of(deck)
        swings = at(self.periods, frequency, settling(self.swing(frequency)))
        share = at(self.before, frequency, 0.0)
        folder.mkdir(parents=True, exist_ok=True)
        path = write_waves(folder / "waves.txt", frequency, swings, counted=counted_of(deck), replica_mv=self.replica_mv,
                           delay_ps=self.delays.get(folder.name, STAGE_DELAY_PS), before=lambda k, swing: (1 + share) * swing)
        if folder.name in self.spoil:
            path.write_text(self.spoil[folder.name](path.read_text()))
        return ""

    def chains(self):
        return sorted(name for name in self.decks if name != "dc")


@pytest.fixture
def simulator(monkeypatch, dc_output):
    simulator = Simulator(dc_output)
    monkeypatch.setattr(ngspice, "simulate", simulator)
    return simulator


def fmax(folder, start=5.4723):
    reported, _ = cml.fmax(CELL, HEADER, NETLIST, VDD, folder, "buf", start)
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
def test_deck_holds_replica_loop_and_its_nodeset(request, deck):
    lines = request.getfixturevalue(deck)

    assert all(line in lines for line in fixture.LINES)
    assert fixture.nodeset(VDD) in lines


def test_configured_fixture_is_the_decks_replica_loop():
    # Read the fixture that signoff puts around each cell
    config = tomllib.loads((ROOT / "signoff" / "satlink.toml").read_text())
    lines = [line.strip() for line in config["library"]["fixture"].strip().splitlines()]

    assert lines == fixture.LINES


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
    assert f"vmeas_{state} vssdut_{state} 0 0" in dc_lines
    assert f"let tail_{state} = i(vmeas_{state})" in control(dc_lines)

    # Check every other cell's VSS
    assert [stage["VSS"] for k, stage in enumerate(stages) if k != 7] == ["VSS"] * 9


@pytest.mark.parametrize("corner", corners.CORNERS.values(), ids=corners.CORNERS)
def test_dc_deck_drives_each_state_between_cml_levels(corner):
    lines = cml.dc_deck(CELL, HEADER, NETLIST, corner.vdd).splitlines()

    for state, (a, a_n) in (("1", (corner.vdd, corner.low)), ("0", (corner.low, corner.vdd))):
        first = chain(lines, state, cml.DC_CELLS)[0]
        assert f"va_{state} {first['A']} 0 {a}" in lines
        assert f"van_{state} {first['A_N']} 0 {a_n}" in lines


@pytest.mark.parametrize("cells_in_chain", [8, 24])
def test_dc_deck_prints_last_two_stages_tails_and_replica(cells_in_chain):
    deck = cml.dc_deck(CELL, HEADER, NETLIST, VDD, cells_in_chain=cells_in_chain).splitlines()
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
    assert f"let replica_difference = {fixture.DIFFERENCE}" in lines
    assert f"let replica_tail = {fixture.TAIL}" in lines
    assert "print replica_difference replica_tail" in lines


def test_square_wave_pair_is_complementary():
    a, a_n = cml.square(0.84, 1.2, 10)

    assert a == "pulse(0.84 1.2 0 10p 10p 40.000p 100.000p)"
    assert a_n == "pulse(1.2 0.84 0 10p 10p 40.000p 100.000p)"


@pytest.mark.parametrize("frequency", [5.0, 1.5, 5.4905])
def test_chain_deck_drives_one_chain_by_square_wave_of_its_frequency(frequency):
    lines = cml.chain_deck(CELL, HEADER, NETLIST, VDD, frequency).splitlines()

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


def test_chain_deck_runs_to_first_crossing_or_its_bound(chain_lines):
    lines = control(chain_lines)

    assert lines[2:6] == ["stop after 10080", "stop when v(dut_diff) > 0", "stop when time > 1.4400n", "tran 5p 5.0400n 0 5p"]
    assert ngspice.points("5p", "5.0400n", "5p") == 10080
    assert "  meas tran first when v(dut_diff)=0 cross=1" in lines


@pytest.mark.parametrize("counted, most, last", [(4, 17, 5), (1, 14, 2)])
def test_chain_deck_settle_loop_counts_periods_within_its_limits(counted, most, last):
    lines = control(cml.chain_deck(CELL, HEADER, NETLIST, VDD, 5.0, counted=counted).splitlines())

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

    lines = control(cml.chain_deck(CELL, HEADER, NETLIST, VDD, 5.0, cells_in_chain).splitlines())

    assert f"stop when v(dut_diff) {sense} 0" in lines
    assert f"let moved = {extreme}(v(dut_diff))" in lines
    assert f"if moved {sense} 0" in lines


def test_chain_deck_limits_every_tran_and_resume_after_every_delete_all(chain_lines):
    lines = [line.strip() for line in control(chain_lines)]
    limit = f"stop after {ngspice.points('5p', '5.0400n', '5p')}"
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

    assert line.split()[1:] == ["waves.txt", "v(y_23)", "v(yn_23)", "v(y_24)", "v(yn_24)", "v(rep_y)", "v(rep_y_n)"]
    assert line.split()[2:6] == [f"v({dut[port]})" for port in ("A", "A_N", "Y", "Y_N")]
    assert lines.index(line) > lines.index("print chain_first chain_periods chain_agreed")
    assert "set wr_singlescale" in lines
    assert "set wr_vecnames" in lines


def test_probes_name_last_two_stages_of_any_chain_and_replica():
    assert cml.probes() == cml.probes(24) == ["v(y_23)", "v(yn_23)", "v(y_24)", "v(yn_24)", "v(rep_y)", "v(rep_y_n)"]
    assert cml.probes(8) == ["v(y_7)", "v(yn_7)", "v(y_8)", "v(yn_8)", "v(rep_y)", "v(rep_y_n)"]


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
    assert found["tail_ratio"] == pytest.approx([TAIL / REPLICA_TAIL, TAIL / REPLICA_TAIL])
    assert found["replica_tail_ua"] == pytest.approx([1e6 * REPLICA_TAIL])


def test_dc_figures_read_names_of_any_case(dc_output):
    # Print two names in capitals
    text = dc_output.replace("yn_0_8 =", "YN_0_8 =").replace("replica_tail =", "REPLICA_TAIL =")

    assert cml.dc_figures(CELL, text, VDD) == cml.dc_figures(CELL, dc_output, VDD)


@pytest.mark.parametrize("side", ["y_0", "yn_1"], ids=["Y", "Y_N"])
def test_dc_figures_take_least_swing_of_either_output(dc_output, side):
    # Raise one output's low level
    text = replaced(replaced(dc_output, f"{side}_7", "8.500000e-01"), f"{side}_8", "8.500000e-01")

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
    assert found.last.first == pytest.approx(first_crossing_s(5.0, 480), rel=1e-6)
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
    assert found.last.first == pytest.approx(first_crossing_s(5.0, 160), rel=1e-6)


@pytest.mark.parametrize("replica_mv, said", [(363.64, r"363\.6 mV, \+1\.01%"), (356.36, r"356\.4 mV, -1\.01%")])
def test_read_chain_with_replica_just_past_one_percent_at_end_of_run_fails(tmp_path, replica_mv, said):
    with pytest.raises(fixture.FixtureError, match=f"replica output at the end of fmax_5 is {said} from its target 360.0 mV"):
        read(tmp_path / "fmax_5", replica_mv=replica_mv)


@pytest.mark.parametrize("replica_mv", [363.56, 356.44])
def test_read_chain_with_replica_just_inside_one_percent_passes(tmp_path, replica_mv):
    assert read(tmp_path / "fmax_5", replica_mv=replica_mv).passes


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
    (lambda text: text.replace("v(rep_y_n)", "v(rep_x_n)", 1), r"v\(rep_y_n\) heads 0 columns, not one"),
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
    reported, found = cml.fmax(CELL, HEADER, NETLIST, VDD, tmp_path, "buf", 5.4723)

    assert reported == FMAX
    assert simulator.chains() == folders(SEARCHED)
    assert sorted(found) == sorted(SEARCHED)
    assert [frequency for frequency in sorted(found) if found[frequency].passes] == [5.0724, 5.1739]

    # Simulate each frequency's own chain deck
    for frequency in SEARCHED:
        assert simulator.decks[f"fmax_{frequency:g}"] == cml.chain_deck(CELL, HEADER, NETLIST, VDD, frequency)


@pytest.mark.parametrize("start", [2 * 5.2222, 5.2222 / 2, 5.1739], ids=["twice", "half", "exact"])
def test_fmax_is_the_same_from_any_start(simulator, tmp_path, start):
    assert fmax(tmp_path, start) == FMAX
    print(f"from {start:g} GHz: {simulator.chains()}")

    assert len(simulator.chains()) <= cml.MOST_SIMULATIONS


def test_fmax_counts_still_chains_as_failing(simulator, tmp_path):
    # Start twice too high, where no chain moves
    _, found = cml.fmax(CELL, HEADER, NETLIST, VDD, tmp_path, "buf", 2 * 5.2222)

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


@pytest.mark.parametrize("replica_mv, said", [(363.64, r"363\.6 mV, \+1\.01%"), (356.36, r"356\.4 mV, -1\.01%")])
def test_fmax_with_replica_just_past_one_percent_at_end_of_run_fails(simulator, tmp_path, replica_mv, said):
    simulator.replica_mv = replica_mv

    with pytest.raises(fixture.FixtureError, match=f"replica output at the end of fmax_5.4905 is {said} from its target 360.0 mV"):
        fmax(tmp_path)


@pytest.mark.parametrize("replica_mv", [363.56, 356.44])
def test_fmax_with_replica_just_inside_one_percent_passes(simulator, tmp_path, replica_mv):
    simulator.replica_mv = replica_mv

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


def test_run_checks_dc_takes_delay_then_searches_fmax(simulator, tmp_path):
    # Delay the delay run's last stage less
    simulator.delays = {"delay_1.5": 15.0}

    found = cml.run(CELL, HEADER, NETLIST, VDD, tmp_path, corner="tt")

    assert sorted(simulator.decks) == ["dc", "delay_1.5"] + folders(SEARCHED)
    assert simulator.decks["dc"] == cml.dc_deck(CELL, HEADER, NETLIST, VDD)
    assert simulator.decks["delay_1.5"] == cml.chain_deck(CELL, HEADER, NETLIST, VDD, 1.5, counted=1)
    assert found.keys() == {"swing_mv", "tail_ua", "steering_pct", "tail_ratio", "replica_tail_ua", "delay_ps", "fmax_ghz"}
    assert found["swing_mv"] == pytest.approx([1000 * (HIGH - LOW)])
    assert found["delay_ps"] == pytest.approx([15.0, 15.0], abs=0.1)
    assert found["fmax_ghz"] == [FMAX]


def test_run_ending_on_committed_start_simulates_its_pair_only(simulator, tmp_path):
    # Cross the limit between the committed start's grid point and the next
    start = cml.start_ghz(CELL, "tt")
    index = measure.grid_index(start)
    simulator.swing = lambda frequency: 200.1 if frequency <= measure.grid_frequency(index) else 199.9

    found = cml.run(CELL, HEADER, NETLIST, VDD, tmp_path, corner="tt")

    assert found["fmax_ghz"] == [measure.grid_frequency(index)]
    assert simulator.chains() == ["delay_1.5"] + folders([measure.grid_frequency(index), measure.grid_frequency(index + 1)])


@pytest.mark.parametrize("corner", corners.CORNERS)
def test_run_starts_from_corner_that_signoff_sets(simulator, monkeypatch, tmp_path, corner):
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    index = measure.grid_index(cml.start_ghz(CELL, corner))

    cml.run(CELL, HEADER, NETLIST, VDD, tmp_path)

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


def test_run_with_start_of_zero_fails(simulator, starts, tmp_path):
    starts.write_text("[satlink_buf_1]\ntt = 0.0\n")

    with pytest.raises(measure.MeasureError, match="a search cannot start from 0 GHz"):
        cml.run(CELL, HEADER, NETLIST, VDD, tmp_path, corner="tt")
    assert not any(name.startswith("fmax_") for name in simulator.decks)


def test_run_with_replica_just_past_one_percent_at_end_of_delay_run_fails(simulator, tmp_path):
    simulator.replica_mv = 363.64

    with pytest.raises(fixture.FixtureError, match=r"replica output at the end of delay_1\.5 is 363\.6 mV, \+1\.01%"):
        cml.run(CELL, HEADER, NETLIST, VDD, tmp_path, corner="tt")
    assert simulator.chains() == ["delay_1.5"]


def test_run_failing_at_dc_simulates_no_chain(simulator, tmp_path):
    # Widen the stage before last
    simulator.dc_output = apart(simulator.dc_output, 0.05)

    with pytest.raises(measure.MeasureError, match="DC swing: the last two stages differ by 5.00%"):
        cml.run(CELL, HEADER, NETLIST, VDD, tmp_path, corner="tt")
    assert list(simulator.decks) == ["dc"]


def test_run_with_still_chain_at_delay_frequency_fails(simulator, tmp_path):
    simulator.periods = {cml.DELAY_GHZ: []}

    with pytest.raises(measure.MeasureError, match="at 1.5 GHz the device under test never crossed"):
        cml.run(CELL, HEADER, NETLIST, VDD, tmp_path, corner="tt")
    assert simulator.chains() == ["delay_1.5"]


@pytest.mark.parametrize("frequency", [1.5, 5.0724])
def test_run_with_chain_that_never_settles_fails_naming_frequency(simulator, tmp_path, frequency):
    # Alternate one chain's swing
    simulator.periods = {frequency: [230.0, 260.0] * 8}

    with pytest.raises(measure.MeasureError, match=f"at {frequency:g} GHz, the output has not settled within 12 periods"):
        cml.run(CELL, HEADER, NETLIST, VDD, tmp_path, corner="tt")


def test_run_mismatch_simulates_dc_only_without_convergence(simulator, tmp_path):
    # Widen the stage before last
    simulator.dc_output = apart(simulator.dc_output, 0.05)

    found = cml.run_mismatch(CELL, HEADER, NETLIST, VDD, tmp_path)

    assert list(simulator.decks) == ["dc"]
    assert found == cml.dc_figures(CELL, simulator.dc_output, VDD, converge=False)


def test_chain_deck_stops_where_read_chain_judges_in_ngspice(tmp_path):
    # Run a short chain of the buffer's schematic at tt
    corner = corners.corner("tt")
    header = tmp_path / "header.spice"
    header.write_text("\n".join(ngspice.header(corner)) + "\n")
    deck = cml.chain_deck(CELL, header, CASES / "netlists" / "buffer.spice", corner.vdd, 5.0, cells_in_chain=4)
    print("running a chain of 4 buffers at 5 GHz")
    output = ngspice.run(deck, tmp_path / "fmax_5")

    found = cml.read_chain(tmp_path / "fmax_5", 5.0, corner.vdd, cells_in_chain=4)
    printed = ngspice.values(output, ["chain_first", "chain_periods", "chain_agreed"])
    print(f"the deck printed {printed}; read_chain judged periods {found.last.judged}")

    # Agree on the first crossing, where the output settled and where the run ended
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
