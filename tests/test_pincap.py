# Tests of the pin capacitance measurement
import json

import pytest

from satlink import cells, corners, fixture, tech
from satlink.char import ngspice, pincap

from common import CASES

# Read the bias cell from its extracted form cut down to a test case
BIAS_NETLIST = CASES / "bias" / "satlink_bias_1.spice"
# VBN at the extracted bias cell's operating point at tt, as tests/cases/pincap/bias_op_tt.out prints it
LEVEL = 0.4699934
DRIVE = pincap.Drive.about(LEVEL)


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "satlink_buf_1.spice"
    path.write_text(".subckt satlink_buf_1 A A_N Y Y_N VBN VDD VSS\n.ends satlink_buf_1\n")
    return path


@pytest.fixture
def latch():
    return cells.circuit("satlink_latch_1")


@pytest.fixture
def latch_deck_lines(tmp_path):
    path = tmp_path / "satlink_latch_1.spice"
    path.write_text(".subckt satlink_latch_1 D D_N CLK CLK_N Q Q_N VBN VDD VSS\n.ends satlink_latch_1\n")
    text, _ = pincap.deck("satlink_latch_1", corners.corner("tt"), path, DRIVE)
    return text.splitlines()


@pytest.fixture
def deck_lines(netlist):
    text, _ = pincap.deck("satlink_buf_1", corners.corner("tt"), netlist, DRIVE)
    return text.splitlines()


def canned_run(cases, cap_a="1.000215e+01", replica="3.592625e-01", transient="pincap_buf_tt.out", decks=None):
    """An ngspice stand-in that prints the bias cell's operating point and the buffer's output, as given."""
    bias = (cases / "pincap" / "bias_op_tt.out").read_text().replace("replica = 3.592625e-01", f"replica = {replica}")
    text = (cases / transient).read_text().replace("cap_a_0 = 1.000215e+01", f"cap_a_0 = {cap_a}")

    def run(deck, folder):
        if decks is not None:
            decks.append(deck)
        return bias if deck.startswith(f"* operating point of {fixture.BIAS}") else text

    return run


def test_pairs_of_buffer(buffer):
    assert pincap.pairs(buffer) == ([("A", "A_N")], ["VBN"])


def test_deck_has_one_source_per_input(deck_lines):
    sources = [line.split()[0] for line in deck_lines if line.startswith("v")]

    assert sources == ["vdd", "vss", "vA", "vA_N", "vVBN"]


def test_deck_has_one_charge_per_input_and_reads_vbn_at_its_pin(deck_lines):
    measures = [line.split()[2] for line in deck_lines if line.startswith("meas ")]

    assert measures == ["q_A_0", "q_A_N_0", "q_VBN_1", "from_VBN_1", "to_VBN_1"]
    assert "let cap_VBN_1 = -1e15 * q_VBN_1 / (to_VBN_1 - from_VBN_1)" in deck_lines


def test_deck_returns_measured_ports(netlist):
    _, ports = pincap.deck("satlink_buf_1", corners.corner("tt"), netlist, DRIVE)

    assert ports == [("A", 0), ("A_N", 0), ("VBN", 1)]


def test_windows_measure_each_pair_in_every_state_of_the_others(latch):
    paired, singles = pincap.pairs(latch)

    assert pincap.windows(paired, singles) == [
        ("D", {"CLK": False, "D": False}), ("D", {"CLK": True, "D": False}),
        ("CLK", {"D": False, "CLK": False}), ("CLK", {"D": True, "CLK": False}),
        ("VBN", {"D": False, "CLK": False}),
    ]


def test_latch_deck_holds_the_clock_high_while_d_toggles_in_the_second_window(latch_deck_lines):
    # Read the clock's level at the second window's toggle
    clock = [line for line in latch_deck_lines if line.startswith("vCLK ")][0]
    words = clock.split("pwl(")[1].rstrip(")").split()
    points = [(float(words[k].removesuffix("p")), float(words[k + 1])) for k in range(0, len(words), 2)]
    toggle = pincap.WINDOW_PS + pincap.SETTLE_PS
    level = [value for time, value in points if time <= toggle][-1]

    assert level == corners.corner("tt").vdd


def test_measure_takes_each_pins_mean_over_its_states(cases, tmp_path, monkeypatch):
    path = tmp_path / "satlink_latch_1.spice"
    path.write_text(".subckt satlink_latch_1 D D_N CLK CLK_N Q Q_N VBN VDD VSS\n.ends satlink_latch_1\n")
    monkeypatch.setattr(ngspice, "run", canned_run(cases, transient="pincap_latch_tt.out"))

    caps, level = pincap.measure("satlink_latch_1", "tt", path, BIAS_NETLIST, tmp_path / "run")

    # Average the hold and pass states read from the output
    assert caps["D"] == pytest.approx((11.21808 + 16.22399) / 2, abs=1e-4)
    assert caps["D_N"] == pytest.approx((6.858625 + 13.58664) / 2, abs=1e-4)
    assert caps["VBN"] == pytest.approx(165.9517, abs=1e-4)
    assert level == LEVEL


def test_deck_instance_has_no_multiplier(deck_lines):
    instance = [line for line in deck_lines if line.startswith("x1 ")]

    assert instance == ["x1 A A_N Y Y_N VBN VDD VSS satlink_buf_1"]


def test_measure_without_netlist_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="no extracted netlist"):
        pincap.measure("satlink_buf_1", "tt", tmp_path / "missing.spice", BIAS_NETLIST, tmp_path / "run")


@pytest.mark.parametrize("cap_a", ["-1.0", "-1e-04", "0", "1000", "1.0000001e+03"])
def test_measure_fails_on_capacitance_out_of_range(cases, netlist, tmp_path, monkeypatch, cap_a):
    monkeypatch.setattr(ngspice, "run", canned_run(cases, cap_a))

    with pytest.raises(ngspice.SimulationError, match="out of range"):
        pincap.measure("satlink_buf_1", "tt", netlist, BIAS_NETLIST, tmp_path / "run")


@pytest.mark.parametrize("cap_a", ["1e-04", "9.999999e+02"])
def test_measure_takes_capacitance_just_inside_range(cases, netlist, tmp_path, monkeypatch, cap_a):
    monkeypatch.setattr(ngspice, "run", canned_run(cases, cap_a))

    caps, _ = pincap.measure("satlink_buf_1", "tt", netlist, BIAS_NETLIST, tmp_path / "run")

    assert caps == {"A": float(cap_a), "A_N": 9.9391, "VBN": 101.6928}


def test_measure_fails_on_nan(cases, netlist, tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "run", canned_run(cases, "-nan"))

    with pytest.raises(ngspice.SimulationError):
        pincap.measure("satlink_buf_1", "tt", netlist, BIAS_NETLIST, tmp_path / "run")


def test_measure_on_partial_kit_fails_before_simulating(netlist, tmp_path, monkeypatch):
    # Point PDK_ROOT at a kit without its corner libraries
    root = tmp_path / "nokit"
    for name in ngspice.KIT_FILES[:5]:
        (root / "ihp-sg13g2" / "libs.tech" / "ngspice" / name).parent.mkdir(parents=True, exist_ok=True)
        (root / "ihp-sg13g2" / "libs.tech" / "ngspice" / name).write_text("")
    monkeypatch.setattr(tech, "PDK_ROOT", root)
    monkeypatch.setattr(tech, "KIT", root / "ihp-sg13g2")
    monkeypatch.setattr(ngspice, "run", lambda *arguments: pytest.fail("ngspice started"))

    with pytest.raises(ngspice.SimulationError, match=rf"PDK_ROOT={root} holds no IHP SG13G2 kit \(no ihp-sg13g2/libs\.tech/ngspice/models/cornerMOSlv\.lib\)"):
        pincap.measure("satlink_buf_1", "tt", netlist, BIAS_NETLIST, tmp_path / "run")


def test_cell_without_inputs_has_no_capacitance_to_measure(tmp_path):
    netlist = tmp_path / "satlink_bias_1.spice"
    netlist.write_text(".subckt satlink_bias_1 VBN REF VDD VSS\n.ends\n")
    assert pincap.measure("satlink_bias_1", "tt", netlist, tmp_path / "missing.spice", tmp_path / "run") == ({}, None)
    assert not (tmp_path / "run").exists()


def test_write_of_a_cell_without_inputs_makes_its_folder(tmp_path):
    # Write the termination's empty table first into a folder that no run has made
    netlist = tmp_path / "satlink_term_1.spice"
    netlist.write_text("* termination\n")
    out = tmp_path / "build" / "char"
    print(f"writing the termination's pin capacitances into {out}")

    path = pincap.write("satlink_term_1", "tt", netlist, tmp_path / "missing.spice", out)
    assert path == out / "satlink_term_1.tt.json"
    assert json.loads(path.read_text()) == {"cell": "satlink_term_1", "corner": "tt", "vbn_v": None, "capacitance_ff": {}}


# VBN at the bias cell's operating point

def pwl_points(line):
    """The (time in ps, value) points of a source's pwl."""
    words = line.split("pwl(")[1].rstrip(")").split()
    return [(float(words[k].removesuffix("p")), float(words[k + 1])) for k in range(0, len(words), 2)]


def test_deck_holds_vbn_at_its_level_and_steps_it_about_that_level(deck_lines):
    [source] = [line for line in deck_lines if line.startswith("vVBN ")]
    points = pwl_points(source)
    print(f"VBN's wave: {points}")

    # Hold VBN at the level while A toggles, then step it 25 mV below to 25 mV above the level
    assert source.split()[:3] == ["vVBN", "VBN", "0"]
    assert points[0] == (0, pytest.approx(LEVEL))
    begin, toggle = pincap.WINDOW_PS, pincap.WINDOW_PS + pincap.SETTLE_PS
    assert [value for time, value in points if time == begin + pincap.EDGE_PS] == [pytest.approx(LEVEL - 0.025, abs=1e-6)]
    assert points[-1] == (toggle + pincap.EDGE_PS, pytest.approx(LEVEL + 0.025, abs=1e-6))


def test_bias_deck_prints_vbn_and_the_replica_at_the_operating_point():
    text, bias = pincap.bias_deck(corners.corner("ss"), BIAS_NETLIST)
    lines = text.splitlines()
    ngspice.check_deck(text)
    print(f"checking {len(lines)} deck lines")
    assert lines[0] == "* operating point of satlink_bias_1 at ss"
    assert f".include {BIAS_NETLIST.resolve()}" in lines
    assert "xbias VBN0 bias_ref VDD VSS satlink_bias_1" in lines
    assert "vdd VDD 0 1.08" in lines
    assert ngspice.control(["op", "let vbn = v(VBN)", f"let replica = {bias.difference}", "print vbn replica"])[:-1] == lines[-9:]


def test_measure_holds_vbn_where_the_bias_cell_sets_it(cases, netlist, tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(ngspice, "run", canned_run(cases, decks=decks))

    caps, level = pincap.measure("satlink_buf_1", "tt", netlist, BIAS_NETLIST, tmp_path / "run")

    # Run the bias cell's operating point first, then the windows with VBN at its level
    assert len(decks) == 2
    assert decks[0].startswith("* operating point of satlink_bias_1 at tt")
    [source] = [line for line in decks[1].splitlines() if line.startswith("vVBN ")]
    assert pwl_points(source)[0] == (0, pytest.approx(level))
    assert level == LEVEL


@pytest.mark.parametrize("replica, fails", [("0.000000e+00", True), ("2.87e-01", True), ("2.89e-01", False),
                                            ("4.31e-01", False), ("4.33e-01", True)])
def test_measure_fails_where_the_bias_cell_does_not_regulate(cases, netlist, tmp_path, monkeypatch, replica, fails):
    # Hold the replica within 20% of 0.30 VDD, 288 to 432 mV at tt
    monkeypatch.setattr(ngspice, "run", canned_run(cases, replica=replica))
    print(f"replica at {replica} V")
    if fails:
        with pytest.raises(fixture.FixtureError, match="the bias cell's replica at tt"):
            pincap.measure("satlink_buf_1", "tt", netlist, BIAS_NETLIST, tmp_path / "run")
    else:
        assert pincap.measure("satlink_buf_1", "tt", netlist, BIAS_NETLIST, tmp_path / "run")[1] == LEVEL


def test_measure_without_the_bias_cells_netlist_fails(netlist, tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "run", lambda *arguments: pytest.fail("ngspice started"))
    with pytest.raises(ngspice.SimulationError, match="no extracted netlist .*missing.spice of satlink_bias_1"):
        pincap.measure("satlink_buf_1", "tt", netlist, tmp_path / "missing.spice", tmp_path / "run")


def test_measure_with_a_netlist_without_the_bias_cell_fails(netlist, tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "run", lambda *arguments: pytest.fail("ngspice started"))
    with pytest.raises(fixture.FixtureError, match="0 of the netlists hold satlink_bias_1"):
        pincap.measure("satlink_buf_1", "tt", netlist, netlist, tmp_path / "run")


def test_write_records_the_level_of_vbn(cases, netlist, tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "run", canned_run(cases))
    path = pincap.write("satlink_buf_1", "tt", netlist, BIAS_NETLIST, tmp_path / "char")
    table = json.loads(path.read_text())
    print(f"wrote {table}")
    assert table == {"cell": "satlink_buf_1", "corner": "tt", "vbn_v": 0.469993,
                     "capacitance_ff": {"A": 10.0022, "A_N": 9.9391, "VBN": 101.6928}}
