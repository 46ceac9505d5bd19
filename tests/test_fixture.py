# Tests of the replica loop and the bias cell
import math
import tomllib

import pytest

from common import CELL, ROOT
from decks import (BIAS, BIAS_NETLIST, BIAS_SCHEMATIC, BUFFER_NETLIST, HEADER, LATCH_NETLIST, NETLIST, bias_load, joined,
                   joined_nets)
from satlink import cells, fixture
from satlink.benches import cml, latch
from satlink.cells import buf
from satlink.circuit import MOS_MODELS, Mos
from satlink.corners import CORNERS

# Map each buffer device to its replica's nets: drain, gate, source, body for a MOS and a, b, body for an rppd
NETS = {
    "M1": ["rep_y_n", "VDD", "rep_t", "VSS"],
    "M2": ["rep_y", "rep_a_n", "rep_t", "VSS"],
    "M3": ["rep_t", "VBN", "rep_s", "VSS"],
    "R1": ["VDD", "rep_y_n", "VSS"],
    "R2": ["VDD", "rep_y", "VSS"],
}


def line(start):
    """The one fixture line that begins with the given words."""
    found = [text for text in fixture.LINES if text.startswith(start + " ")]
    assert len(found) == 1, found
    return found[0]


def micrometres(word):
    """A size such as 4.6u in um."""
    return float(word.removesuffix("u"))


@pytest.mark.parametrize("name", NETS)
def test_lines_hold_buffer_device_with_circuit_sizes(name):
    device = buf.CIRCUIT.device(name)
    words = line(f"Xrep_{name}").split()
    sizes = dict(word.split("=") for word in words if "=" in word)
    count = len(NETS[name])

    assert words[1:1 + count] == NETS[name]
    assert micrometres(sizes["w"]) == device.w
    assert micrometres(sizes["l"]) == device.l

    # Check model and fingers
    if isinstance(device, Mos):
        assert words[1 + count] == MOS_MODELS[device.kind]
        assert int(sizes["ng"]) == device.ng
    else:
        assert words[1 + count] == "rppd"


def test_lines_hold_other_gate_at_low_level():
    assert line("vrep_a_n") == "vrep_a_n rep_a_n 0 {0.70*vdd}"


def test_lines_clamp_amplifier_by_tanh_between_zero_and_vdd():
    words = line("brep_amp").split()

    assert words[1:3] == ["rep_amp", "0"]
    assert words[3].startswith("v={vdd}*(0.5+0.5*tanh(")
    assert "(0.30*{vdd}-v(rep_y)+v(rep_y_n))/{vdd}" in words[3]


def test_lines_put_resistor_and_capacitor_pole_on_vbn():
    assert line("rrep_pole").split()[1:3] == ["rep_amp", "VBN"]
    assert line("crep_pole").split()[1:3] == ["VBN", "0"]


def test_lines_measure_tail_current_in_replica_source():
    assert line("vrep_tail") == "vrep_tail rep_s VSS 0"


def test_signoff_fixture_and_bench_decks_name_the_same_bias_cell():
    config = tomllib.loads((ROOT / "signoff" / "satlink.toml").read_text())
    [configured] = [text.split() for text in config["library"]["fixture"].strip().splitlines()]
    placed = fixture.CELL.lines[0].split()
    print(f"signoff places '{' '.join(configured)}', the decks '{' '.join(placed)}'")

    # Name the same instance of the same cell
    ports = cells.circuit(fixture.BIAS).ports
    assert configured[0] == placed[0] == fixture.INSTANCE
    assert configured[-1] == placed[-1] == fixture.BIAS
    assert len(configured) == len(placed) == len(ports) + 2

    # Put VDD and VSS on the same nets, and VBN on VBN, the decks' through their wire
    wanted, nets = dict(zip(ports, configured[1:-1])), dict(zip(ports, placed[1:-1]))
    assert (wanted["VBN"], wanted["VDD"], wanted["VSS"]) == ("VBN", "VDD", "VSS")
    assert (nets["VDD"], nets["VSS"]) == (wanted["VDD"], wanted["VSS"])
    assert "VBN" in joined_nets("\n".join(fixture.CELL.lines), nets["VBN"])


def test_every_bench_on_the_bias_cell_gives_it_in_its_netlist():
    # Read the cells that signoff joins into the netlist of each bench whose decks the bias cell biases
    config = tomllib.loads((ROOT / "signoff" / "satlink.toml").read_text())
    benches = [entry for entry in config["bench"] if entry.get("command", "").split()[2:3] in (
        ["satlink.benches.buf"], ["satlink.benches.latch"], ["satlink.benches.bias"])]
    assert {entry["name"] for entry in benches} >= {"buf", "buf_mismatch", "latch", "bias", "bias_loop"}

    for entry in benches:
        print(f"bench {entry['name']} joins {entry['cell']}")
        assert fixture.BIAS in entry["cell"]


@pytest.mark.parametrize("share", [0.9901, 1.0099])
def test_check_passes_just_inside_one_percent(share):
    assert fixture.check(0.36 * share, 1.2, "at DC") == 0.36 * share


@pytest.mark.parametrize("share, percent", [(0.9899, "-1.01"), (1.0101, "+1.01")])
def test_check_fails_just_past_one_percent(share, percent):
    with pytest.raises(fixture.FixtureError, match=rf"replica output at DC is .* mV, \{percent}% from its target 360\.0 mV"):
        fixture.check(0.36 * share, 1.2, "at DC")


@pytest.mark.parametrize("difference", [math.nan, "0.36"])
def test_check_of_value_that_is_no_number_fails(difference):
    with pytest.raises(fixture.FixtureError, match="replica output at DC is .*, not a number"):
        fixture.check(difference, 1.2, "at DC")


@pytest.mark.parametrize("vdd", [math.nan, math.inf, 0, 0.0, -1e-9, -1.2, "1.2", True, None])
def test_check_at_vdd_that_is_no_finite_positive_number_fails(vdd):
    print(f"checking the replica at VDD {vdd!r}")
    with pytest.raises(fixture.FixtureError, match=r"replica output at DC: VDD .* is not a finite positive number"):
        fixture.check(0.36, vdd, "at DC")


def test_check_at_vdd_just_above_zero_passes():
    print("checking the replica at VDD 1 nV")
    assert fixture.check(0.3e-9, 1e-9, "at DC") == 0.3e-9


def test_nodeset_names_vbn():
    assert "v(VBN)=0.84" in fixture.nodeset(1.2).split()


def test_startup_deck_starts_vbn_at_zero_with_fixture_lines():
    lines = fixture.startup_deck(CORNERS["tt"]).splitlines()
    first = lines.index(fixture.LINES[0])

    assert ".ic v(VBN)=0" in lines
    assert lines[first:first + len(fixture.LINES)] == fixture.LINES


# VBN that the loop sets at each corner, as the Satlink design notes and the README give it
VBN_V = {"tt": 0.467, "ss": 0.475}


@pytest.mark.parametrize("name", CORNERS)
def test_startup_from_zero_reaches_target_and_the_stated_vbn(name, tmp_path):
    corner = CORNERS[name]

    found = fixture.startup(corner, tmp_path / name)
    print(f"{name}: VBN {found['vbn_end']:.4f} V, replica output {1000 * found['difference_end']:.1f} mV")

    assert found["vbn_start"] == pytest.approx(0, abs=1e-12)
    assert found["difference_end"] == pytest.approx(0.30 * corner.vdd, rel=0.01)
    assert found["vbn_end"] == pytest.approx(VBN_V[name], abs=0.001)


def test_startup_of_amplifier_stuck_at_zero_fails(monkeypatch, tmp_path):
    # Hold the amplifier at 0 V
    lines = [text if not text.startswith("brep_amp ") else "brep_amp rep_amp 0 v=0" for text in fixture.LINES]
    monkeypatch.setattr(fixture.LOOP, "lines", lines)

    with pytest.raises(fixture.FixtureError, match=r"replica output 2000 ns after starting from VBN = 0 V is .* from its target 360\.0 mV"):
        fixture.startup(CORNERS["tt"], tmp_path / "tt")


def test_loop_at_another_swing_drives_its_low_gate_and_targets_that_swing():
    print("writing a loop at 0.33 VDD")
    loop = fixture.Loop(fixture.buf.CIRCUIT, 0.33)

    assert loop.lines[0] == "vrep_a_n rep_a_n 0 {0.67*vdd}"
    assert "(0.33*{vdd}-v(rep_y)+v(rep_y_n))" in loop.lines[-3]
    assert loop.target(1.2) == pytest.approx(0.396)
    assert loop.low(1.08) == pytest.approx(0.7236)


@pytest.mark.parametrize("fraction", [0, 1, -0.3, 1.3])
def test_loop_at_a_swing_that_is_no_share_of_vdd_fails(fraction):
    print(f"writing a loop at {fraction} VDD")
    with pytest.raises(fixture.FixtureError):
        fixture.Loop(fixture.buf.CIRCUIT, fraction)


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_loop_at_028_vdd_settles_from_zero_within_one_percent(corner, tmp_path):
    loop = fixture.Loop(fixture.buf.CIRCUIT, 0.28)
    found = fixture.startup(CORNERS[corner], tmp_path / corner, loop)

    assert found["difference_end"] == pytest.approx(0.28 * CORNERS[corner].vdd, rel=0.01)


# The ideal loop's attributes for the benches

def test_loop_reads_its_replica_from_the_start_of_a_run():
    print("reading the loop's attributes")
    assert fixture.LOOP.outputs == ("v(rep_y)", "v(rep_y_n)")
    assert fixture.LOOP.difference == fixture.DIFFERENCE
    assert fixture.LOOP.tail == fixture.TAIL
    assert (fixture.LOOP.warmup_ns, fixture.LOOP.saves) == (0, [])
    assert fixture.LOOP.replica_tail(-2.5e-4) == 2.5e-4


@pytest.mark.parametrize("start", [0.30, 0.36, 0.42])
@pytest.mark.parametrize("end, passes", [(0.36 * 1.0099, True), (0.36 * 1.0101, False), (0.36 * 0.9901, True), (0.36 * 0.9899, False)])
def test_loop_judges_a_run_by_its_end_alone(start, end, passes):
    table = {"v(rep_y)": [1.2, 1.2], "v(rep_y_n)": [1.2 - start, 1.2 - end]}
    print(f"a loop's run from {start} V to {end:.5f} V")

    if passes:
        assert fixture.LOOP.check_run(table, 1.2, "at the end") == pytest.approx(end)
    else:
        with pytest.raises(fixture.FixtureError, match=r"replica output at the end is .* mV, [+-]1\.01% from its target 360\.0 mV"):
            fixture.LOOP.check_run(table, 1.2, "at the end")


# The bias cell as a deck's source of VBN

def test_bias_cell_drives_vbn_through_200_um_of_metal3():
    lines = fixture.BiasCell().lines
    print("\n".join(lines))

    assert lines[0] == "xbias VBN0 bias_ref VDD VSS satlink_bias_1"
    assert lines[1:] == fixture.wire("VBN0", "VBN", "b")
    ohms = sum(float(line.split()[3]) for line in lines if line.startswith("r"))
    assert ohms == pytest.approx(0.103 * 200 / 0.2)
    assert fixture.BiasCell().nodeset(1.2) == ".nodeset v(VBN0)=0.468 v(VBN)=0.468"


@pytest.mark.parametrize("options, instance, sources", [
    ({"vss": "VSSB"}, "xbias VBN0 bias_ref VDD VSSB satlink_bias_1", ["vvssb VSSB 0 0"]),
    ({"supply": "VDDB"}, "xbias VBN0 bias_ref VDDB VSS satlink_bias_1", ["vvddb VDDB 0 {vdd}"]),
    ({"vss": "VSSB", "supply": "VDDB"}, "xbias VBN0 bias_ref VDDB VSSB satlink_bias_1", ["vvddb VDDB 0 {vdd}", "vvssb VSSB 0 0"])],
    ids=["own_vss", "own_supply", "both"])
def test_bias_cell_on_its_own_supplies_holds_them_with_sources(options, instance, sources):
    lines = fixture.BiasCell("x77", **options).lines
    print(f"{options}: {lines[0]}")

    assert lines[0] == instance
    assert lines[1:] == fixture.wire("VBN0", "VBN", "b") + sources


def test_bias_cell_probes_its_replica_and_its_named_clock_device():
    print("reading the probes of a bias cell whose clock device is x77")
    assert BIAS.outputs == ("v(xbias.rp)", "v(xbias.rn)")
    assert BIAS.difference == "v(xbias.rp) - v(xbias.rn)"
    assert BIAS.tail == "@n.xbias.x77.nsg13_lv_nmos[ids]"
    assert BIAS.saves == [BIAS.tail]
    assert BIAS.warmup_ns == fixture.WARMUP_NS == 30


def test_bias_cell_without_a_named_device_has_no_tail_probe():
    print("probing the tail of a bias cell without a device")
    with pytest.raises(fixture.FixtureError, match="no replica device of satlink_bias_1 is named"):
        fixture.CELL.tail


@pytest.mark.parametrize("value", [3.811537e-05, -3.811537e-05])
def test_bias_cell_scales_its_clock_devices_current_to_the_full_path(value):
    print(f"scaling {value} A by 13/2")
    assert fixture.REPLICA_SCALE == pytest.approx(13 / 2)
    assert fixture.CELL.replica_tail(value) == pytest.approx(6.5 * 3.811537e-05)


@pytest.mark.parametrize("share", [0.8001, 1.1999])
def test_bias_cell_check_passes_just_inside_regulation(share):
    print(f"checking the bias cell's replica at {share} of its target")
    assert fixture.CELL.check(0.36 * share, 1.2, "at DC") == 0.36 * share


@pytest.mark.parametrize("share, percent", [(0.7999, "-20.01"), (1.2001, "+20.01")])
def test_bias_cell_check_fails_just_past_regulation(share, percent):
    print(f"checking the bias cell's replica at {share} of its target")
    with pytest.raises(fixture.FixtureError, match=rf"the bias cell's replica at DC is .* mV, \{percent}% from its target 360\.0 mV"):
        fixture.CELL.check(0.36 * share, 1.2, "at DC")


@pytest.mark.parametrize("difference", [math.nan, "0.36", None, True])
def test_bias_cell_check_of_value_that_is_no_number_fails(difference):
    print(f"checking the bias cell's replica at {difference!r}")
    with pytest.raises(fixture.FixtureError, match="the bias cell's replica at DC is .*, not a number"):
        fixture.CELL.check(difference, 1.2, "at DC")


@pytest.mark.parametrize("vdd", [math.nan, math.inf, 0, -1.2, "1.2", True, None])
def test_bias_cell_check_at_vdd_that_is_no_finite_positive_number_fails(vdd):
    print(f"checking the bias cell's replica at VDD {vdd!r}")
    with pytest.raises(fixture.FixtureError, match=r"the bias cell's replica at DC: VDD .* is not a finite positive number"):
        fixture.CELL.check(0.36, vdd, "at DC")


def run_table(start, end, vdd=1.2):
    """The bias cell's outputs over a run, their difference start at its operating point and end at its end."""
    high, low = fixture.CELL.outputs
    return {"time": [0.0, 15e-9, 31e-9], high: [vdd] * 3, low: [vdd - start, vdd - 0.9 * end, vdd - end]}


@pytest.mark.parametrize("start, end", [(0.36, 0.36 * 1.0049), (0.36, 0.36 * 0.9951), (0.36 * 1.0049, 0.36), (0.36 * 0.9951, 0.36),
                                        (0.35, 0.35 * 1.0049)])
def test_bias_cell_run_ending_just_inside_half_a_percent_of_its_operating_point_passes(start, end):
    print(f"a run of the bias cell from {start:.5f} V to {end:.5f} V")
    assert fixture.CELL.check_run(run_table(start, end), 1.2, "at the end of fmax_5") == pytest.approx(end)


@pytest.mark.parametrize("start, end, said", [
    (0.36, 0.36 * 1.0051, r"361\.8 mV, \+0\.51% from its target 360\.0 mV"),
    (0.36, 0.36 * 0.9949, r"358\.2 mV, -0\.51% from its target 360\.0 mV"),
    (0.36 * 1.0051, 0.36, r"360\.0 mV, -0\.51% from its target 361\.8 mV"),
    (0.36 * 0.9949, 0.36, r"360\.0 mV, \+0\.51% from its target 358\.2 mV")],
    ids=["ends_high", "ends_low", "starts_high", "starts_low"])
def test_bias_cell_run_ending_just_past_half_a_percent_of_its_operating_point_fails(start, end, said):
    print(f"a run of the bias cell from {start:.5f} V to {end:.5f} V")
    with pytest.raises(fixture.FixtureError, match=f"the bias cell's replica, against its operating point, at the end of fmax_5 is {said}"):
        fixture.CELL.check_run(run_table(start, end), 1.2, "at the end of fmax_5")


@pytest.mark.parametrize("end, said", [(0.36 * 1.2001, r"432\.0 mV, \+20\.01%"), (0.36 * 0.7999, r"288\.0 mV, -20\.01%")])
def test_bias_cell_run_ending_just_past_regulation_fails_before_its_recovery(end, said):
    print(f"a run of the bias cell that stays at {end:.5f} V")
    with pytest.raises(fixture.FixtureError, match=f"the bias cell's replica at the end of fmax_5 is {said} from its target 360.0 mV"):
        fixture.CELL.check_run(run_table(end, end), 1.2, "at the end of fmax_5")


def test_bias_cell_run_from_a_balanced_operating_point_fails_as_no_recovery():
    # Start from rp equal to rn, where the loop sat balanced at the operating point
    print("a run of the bias cell from 0 V to 0.36 V")
    with pytest.raises(fixture.FixtureError, match="the bias cell's replica, against its operating point, at the end of fmax_5"):
        fixture.CELL.check_run(run_table(0.0, 0.36), 1.2, "at the end of fmax_5")


# The bias cell of a bench's netlists

@pytest.fixture
def bias_text():
    return BIAS_NETLIST.read_text()


def written(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def test_replica_device_of_the_extracted_case_is_its_clock_device(bias_text):
    print("finding the clock device of the cut-down extracted bias cell")
    assert fixture.replica_device(bias_text) == "x77"


@pytest.mark.parametrize("path", [BIAS_SCHEMATIC, ROOT / "spice" / "satlink_bias_1.spice"], ids=["case", "committed"])
def test_replica_device_of_the_schematic_is_mrc(path):
    print(f"finding the clock device of {path.name}")
    assert fixture.replica_device(path.read_text()) == "xmrc"


def test_replica_device_reads_only_the_bias_cells_subcircuit(bias_text):
    # Put a device of the same nets in another subcircuit beside it
    other = ".subckt satlink_other_1 VDD VSS\nX1 rt VDD rl VSS sg13_lv_nmos w=1u l=0.13u\n.ends satlink_other_1\n"
    print("finding the clock device beside another subcircuit with one like it")

    assert fixture.replica_device(other + bias_text) == "x77"
    assert fixture.replica_device(bias_text + other) == "x77"


@pytest.mark.parametrize("change, count", [
    (lambda text: text.replace("X77 rt VDD rl", "X77 rt REF rl"), 0),
    (lambda text: text.replace("X77 rt VDD rl VSS sg13_lv_nmos", "X77 rt VDD rl VSS rppd"), 0),
    (lambda text: text.replace("X89 rl VBN VSS", "X89 rl VDD rt"), 2),
    (lambda text: text.replace(".ends satlink_bias_1", "X78 rl VDD rt VSS sg13_lv_nmos w=1.845u l=0.13u\n.ends satlink_bias_1"), 2)],
    ids=["gate_on_ref", "resistor", "second_device", "second_device_source_first"])
def test_replica_device_fails_unless_one_mos_joins_rt_and_rl_under_vdd(bias_text, change, count):
    print(f"finding the clock device where {count} devices qualify")
    with pytest.raises(fixture.FixtureError, match=f"satlink_bias_1: {count} MOS devices join RT and RL under VDD"):
        fixture.replica_device(change(bias_text))


@pytest.mark.parametrize("change", [
    lambda text: "",
    lambda text: text.replace("satlink_bias_1", "satlink_bias_10"),
    lambda text: text.replace(".ends satlink_bias_1", "")], ids=["empty", "longer_name", "no_ends"])
def test_replica_device_of_netlist_without_the_subcircuit_fails(bias_text, change):
    print("finding the clock device of a netlist without the bias cell")
    with pytest.raises(fixture.FixtureError, match="the netlist holds no subcircuit satlink_bias_1"):
        fixture.replica_device(change(bias_text))


@pytest.mark.parametrize("form", ["path", "text_path", "list"])
def test_from_netlist_reads_the_one_netlist_holding_the_bias_cell(tmp_path, form):
    paths = {"path": BIAS_NETLIST, "text_path": str(BIAS_NETLIST), "list": [BUFFER_NETLIST, BIAS_NETLIST]}[form]
    print(f"reading the bias cell from {paths}")

    found = fixture.BiasCell.from_netlist(paths)

    assert found.device == "x77"
    assert found.tail == "@n.xbias.x77.nsg13_lv_nmos[ids]"
    assert found.lines == fixture.BiasCell("x77").lines


def test_from_netlist_of_a_joined_netlist_places_the_cell_on_the_asked_supplies(tmp_path):
    netlist = joined(tmp_path / "cells.spice", BUFFER_NETLIST, BIAS_NETLIST)
    print("reading the bias cell from a bench's joined netlist")

    found = fixture.BiasCell.from_netlist(netlist, vss="VSSB", supply="VDDB")

    assert found.device == "x77"
    assert found.lines == fixture.BiasCell("x77", "VSSB", "VDDB").lines


@pytest.mark.parametrize("netlists, count", [([BUFFER_NETLIST], 0), ([BUFFER_NETLIST, LATCH_NETLIST], 0), ([BIAS_NETLIST, BIAS_SCHEMATIC], 2)],
                         ids=["none", "none_of_two", "two"])
def test_from_netlist_fails_unless_one_netlist_holds_the_bias_cell(netlists, count):
    print(f"reading the bias cell from {[path.name for path in netlists]}")

    with pytest.raises(fixture.FixtureError, match=f"{count} of the netlists hold satlink_bias_1, not one"):
        fixture.BiasCell.from_netlist(netlists)


@pytest.mark.parametrize("where", ["missing", "folder"])
def test_from_netlist_of_an_unreadable_path_fails(tmp_path, where):
    path = tmp_path / "missing.spice" if where == "missing" else tmp_path
    print(f"reading the bias cell from {path}")

    with pytest.raises(fixture.FixtureError, match=rf"the netlist {path} can't be read \("):
        fixture.BiasCell.from_netlist([BIAS_NETLIST, path])


def test_from_netlist_of_a_bias_cell_without_its_clock_device_fails(tmp_path, bias_text):
    path = written(tmp_path, "satlink_bias_1.spice", bias_text.replace("X77 rt VDD rl", "X77 rt VBN rl"))
    print("reading a bias cell whose clock device is gone")

    with pytest.raises(fixture.FixtureError, match="satlink_bias_1: 0 MOS devices join RT and RL under VDD"):
        fixture.BiasCell.from_netlist(path)


# The check of a deck's bias

def ports():
    return {cell: cells.circuit(cell).ports for cell in cells.CELLS}


def chain_text(cells_in_chain, bias=BIAS):
    """The lines of a deck of one chain on a bias, unchecked."""
    deck = cml.Deck("chain on one bias cell", CELL, HEADER, NETLIST, 1.2, bias)
    deck.chain("", cml.square(0.84, 1.2, 5.0), False, cells_in_chain)
    return "\n".join(deck.lines)


def latches_text(count, buffers=0):
    """The lines of a deck of latches, and buffers beside them, on one bias cell, unchecked."""
    deck = latch.LatchDeck("latches on one bias cell", HEADER, NETLIST, 1.2, bias=BIAS)
    for k in range(count):
        deck.latch(f"l{k}", {"D": f"d{k}", "D_N": f"dn{k}", "CLK": "clk", "CLK_N": "clk_n", "Q": f"q{k}", "Q_N": f"qn{k}"})
    for k in range(buffers):
        deck.instance(f"b{k}", {"A": "a", "A_N": "a_n", "Y": f"y{k}", "Y_N": f"yn{k}"})
    return "\n".join(deck.lines)


@pytest.mark.parametrize("cells_in_chain, tails, passes", [(30, 32, True), (31, 33, False)])
def test_check_bias_holds_one_bias_cell_to_32_buffers(cells_in_chain, tails, passes):
    text = chain_text(cells_in_chain)
    print(f"checking a chain of {tails} tails on one bias cell")
    assert bias_load(text) == (tails, 1, 1)

    if passes:
        assert fixture.check_bias(text, ports()) == 1
    else:
        with pytest.raises(fixture.FixtureError, match=f"1 satlink_bias_1 drive {tails} tails, more than 32 each"):
            fixture.check_bias(text, ports())


@pytest.mark.parametrize("buffers, passes", [(0, True), (1, False)])
def test_check_bias_counts_a_latch_as_two_tails(buffers, passes):
    text = latches_text(16, buffers)
    print(f"checking 16 latches and {buffers} buffers on one bias cell")
    assert bias_load(text) == (32 + buffers, 1, 1)

    if passes:
        assert fixture.check_bias(text, ports()) == 1
    else:
        with pytest.raises(fixture.FixtureError, match="1 satlink_bias_1 drive 33 tails, more than 32 each"):
            fixture.check_bias(text, ports())


@pytest.mark.parametrize("cells_in_chain, passes", [(62, True), (63, False)])
def test_check_bias_shares_the_tails_of_one_vbn_among_its_bias_cells(cells_in_chain, passes):
    # Drive VBN from a second bias cell at the same wire
    text = chain_text(cells_in_chain).replace("\nxbias ", "\nxbias2 VBN0 bias_ref2 VDD VSS satlink_bias_1\nxbias ", 1)
    print(f"checking {cells_in_chain + 2} tails on two bias cells")
    assert bias_load(text) == (cells_in_chain + 2, 2, 2)

    if passes:
        assert fixture.check_bias(text, ports()) == 2
    else:
        with pytest.raises(fixture.FixtureError, match=f"2 satlink_bias_1 drive {cells_in_chain + 2} tails, more than 32 each"):
            fixture.check_bias(text, ports())


@pytest.mark.parametrize("change", [
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("xbias ")),
    lambda text: text.replace("xbias VBN0 ", "xbias VBNX "),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("rwb_2 ")),
    lambda text: text.replace("xbias VBN0 bias_ref VDD VSS satlink_bias_1", "xbias VBN0 bias_ref VDD VSS satlink_bias_2")],
    ids=["no_instance", "other_net", "wire_cut", "other_cell"])
def test_check_bias_fails_where_no_bias_cell_reaches_the_tails_vbn(change):
    text = change(chain_text(24))
    print(f"checking a chain whose bias cell reaches VBN {bias_load(text)[2]} times")
    assert bias_load(text)[2] == 0

    with pytest.raises(fixture.FixtureError, match="nothing drives the VBN of 26 tails: the deck holds no satlink_bias_1 on that net"):
        fixture.check_bias(text, ports())


def test_check_bias_fails_on_a_tail_instance_with_a_missing_net():
    # Drop the device under test's VSS
    lines = chain_text(24).splitlines()
    [number] = [k for k, line in enumerate(lines) if line.startswith("xdut_ ")]
    words = lines[number].split()
    lines[number] = " ".join(words[:-2] + words[-1:])
    print(lines[number])

    with pytest.raises(fixture.FixtureError, match="xdut_ gives satlink_buf_1 6 nets, not its 7 ports"):
        fixture.check_bias("\n".join(lines), ports())


def test_check_bias_fails_on_a_bias_instance_with_a_missing_net():
    text = chain_text(24).replace("xbias VBN0 bias_ref VDD VSS", "xbias VBN0 VDD VSS")
    print("checking a bias cell with three nets")

    with pytest.raises(fixture.FixtureError, match="xbias gives satlink_bias_1 3 nets, not its 4 ports"):
        fixture.check_bias(text, ports())


def test_check_bias_fails_on_a_deck_without_a_tail():
    text = "\n".join(["* bias cell alone", *BIAS.lines])
    print("checking a deck that holds the bias cell alone")

    with pytest.raises(fixture.FixtureError, match="the deck holds no tail on VBN"):
        fixture.check_bias(text, ports())


def test_check_bias_judges_each_vbn_by_its_own_bias_cells():
    # Bias a second chain on a VBN of its own, from a second bias cell
    second = [line.replace("VBN", "VBM").replace("xc_", "xm_").replace("xdut_", "xdutm_").replace("xload_", "xloadm_")
              .replace("xend_", "xendm_").replace("xbias", "xbiasm").replace("wb_", "wm_")
              for line in chain_text(30).splitlines() if line.startswith(("x", "rwb_"))]
    text = chain_text(30) + "\n" + "\n".join(second)
    print(f"checking two chains of 32 tails, each on its own bias cell: {len(second)} more lines")

    assert fixture.check_bias(text, ports()) == 2
    with pytest.raises(fixture.FixtureError, match="nothing drives the VBN of 32 tails"):
        fixture.check_bias(text.replace("xbiasm VBM0", "xbiasm VBN0"), ports())


def test_check_bias_fails_on_a_cell_on_vbn_whose_tails_it_does_not_count(monkeypatch):
    # Leave the multiplexer out of the tail counts
    monkeypatch.delitem(fixture.TAILS, "satlink_mux2_1")
    text = "\n".join([*BIAS.lines, "xm A A_N B B_N S S_N Y Y_N VBN VDD VSS satlink_mux2_1"])
    print("checking a multiplexer on VBN with no count of its tails")

    with pytest.raises(fixture.FixtureError, match="xm is a satlink_mux2_1, whose VBN feeds a count of tails that the fixture does not know"):
        fixture.check_bias(text, ports())


@pytest.mark.parametrize("muxes, passes", [(16, True), (17, False)])
def test_check_bias_counts_a_multiplexer_as_two_tails(muxes, passes):
    text = "\n".join([*BIAS.lines] + [f"xm{k} a an b bn s sn y{k} yn{k} VBN VDD VSS satlink_mux2_1" for k in range(muxes)])
    print(f"checking {muxes} multiplexers on one bias cell")

    if passes:
        assert fixture.check_bias(text, ports()) == 1
    else:
        with pytest.raises(fixture.FixtureError, match="1 satlink_bias_1 drive 34 tails, more than 32 each"):
            fixture.check_bias(text, ports())


@pytest.mark.parametrize("options, ground", [({}, "VSS"), ({"vss": "VSSB"}, "VSSB")])
def test_another_bias_cell_drives_its_own_vbn_on_the_first_ones_supplies(options, ground):
    first = fixture.BiasCell("x77", **options)
    second = first.another(2)
    print("\n".join(second.lines[:2]))

    assert second.lines[0] == f"xbias2 VBN20 bias2_ref VDD {ground} satlink_bias_1"
    assert second.lines[1:] == fixture.wire("VBN20", "VBN2", "b2")
    assert (second.net, second.outputs, second.tail) == ("VBN2", ("v(xbias2.rp)", "v(xbias2.rn)"), "@n.xbias2.x77.nsg13_lv_nmos[ids]")
    assert second.nodeset(1.2) == ".nodeset v(VBN20)=0.468 v(VBN2)=0.468"
    assert first.lines[0].startswith("xbias VBN0 bias_ref ")


def test_two_bias_cells_each_within_their_rating_pass_and_one_past_it_fails():
    # Put 16 multiplexers on VBN and 16 or 17 on VBN2
    second = BIAS.another(2)
    for count, passes in ((16, True), (17, False)):
        text = "\n".join([*BIAS.lines, *second.lines]
                         + [f"xm{k} a an b bn s sn y{k} yn{k} VBN VDD VSS satlink_mux2_1" for k in range(16)]
                         + [f"xn{k} a an b bn s sn z{k} zn{k} VBN2 VDD VSS satlink_mux2_1" for k in range(count)])
        print(f"checking 16 multiplexers on xbias and {count} on xbias2")
        if passes:
            assert fixture.check_bias(text, ports()) == 2
        else:
            with pytest.raises(fixture.FixtureError, match="1 satlink_bias_1 drive 34 tails, more than 32 each"):
                fixture.check_bias(text, ports())
