# Tests of the pin capacitance measurement
import json

import pytest

from satlink import cells, corners, tech
from satlink.char import ngspice, pincap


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
    text, _ = pincap.deck("satlink_latch_1", corners.corner("tt"), path)
    return text.splitlines()


@pytest.fixture
def deck_lines(netlist):
    text, _ = pincap.deck("satlink_buf_1", corners.corner("tt"), netlist)
    return text.splitlines()


def canned_run(cases, cap_a):
    """An ngspice stand-in that prints the buffer's output with cap_a as given."""
    text = (cases / "pincap_buf_tt.out").read_text().replace("cap_a_0 = 1.000215e+01", f"cap_a_0 = {cap_a}")

    def run(deck, folder):
        return text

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
    _, ports = pincap.deck("satlink_buf_1", corners.corner("tt"), netlist)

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
    monkeypatch.setattr(ngspice, "run", lambda deck, folder: (cases / "pincap_latch_tt.out").read_text())

    caps = pincap.measure("satlink_latch_1", "tt", path, tmp_path / "run")

    # Average the hold and pass states read from the output
    assert caps["D"] == pytest.approx((11.21808 + 16.22399) / 2, abs=1e-4)
    assert caps["D_N"] == pytest.approx((6.858625 + 13.58664) / 2, abs=1e-4)
    assert caps["VBN"] == pytest.approx(165.9517, abs=1e-4)


def test_deck_instance_has_no_multiplier(deck_lines):
    instance = [line for line in deck_lines if line.startswith("x1 ")]

    assert instance == ["x1 A A_N Y Y_N VBN VDD VSS satlink_buf_1"]


def test_measure_without_netlist_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="no extracted netlist"):
        pincap.measure("satlink_buf_1", "tt", tmp_path / "missing.spice", tmp_path / "run")


@pytest.mark.parametrize("cap_a", ["-1.0", "-1e-04", "0", "1000", "1.0000001e+03"])
def test_measure_fails_on_capacitance_out_of_range(cases, netlist, tmp_path, monkeypatch, cap_a):
    monkeypatch.setattr(ngspice, "run", canned_run(cases, cap_a))

    with pytest.raises(ngspice.SimulationError, match="out of range"):
        pincap.measure("satlink_buf_1", "tt", netlist, tmp_path / "run")


@pytest.mark.parametrize("cap_a", ["1e-04", "9.999999e+02"])
def test_measure_takes_capacitance_just_inside_range(cases, netlist, tmp_path, monkeypatch, cap_a):
    monkeypatch.setattr(ngspice, "run", canned_run(cases, cap_a))

    caps = pincap.measure("satlink_buf_1", "tt", netlist, tmp_path / "run")

    assert caps == {"A": float(cap_a), "A_N": 9.9391, "VBN": 101.6928}


def test_measure_fails_on_nan(cases, netlist, tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "run", canned_run(cases, "-nan"))

    with pytest.raises(ngspice.SimulationError):
        pincap.measure("satlink_buf_1", "tt", netlist, tmp_path / "run")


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
        pincap.measure("satlink_buf_1", "tt", netlist, tmp_path / "run")


def test_cell_without_inputs_has_no_capacitance_to_measure(tmp_path):
    netlist = tmp_path / "satlink_bias_1.spice"
    netlist.write_text(".subckt satlink_bias_1 VBN REF VDD VSS\n.ends\n")
    assert pincap.measure("satlink_bias_1", "tt", netlist, tmp_path / "run") == {}
    assert not (tmp_path / "run").exists()


def test_write_of_a_cell_without_inputs_makes_its_folder(tmp_path):
    # Write the termination's empty table first into a folder that no run has made
    netlist = tmp_path / "satlink_term_1.spice"
    netlist.write_text("* termination\n")
    out = tmp_path / "build" / "char"
    print(f"writing the termination's pin capacitances into {out}")

    path = pincap.write("satlink_term_1", "tt", netlist, out)
    assert path == out / "satlink_term_1.tt.json"
    assert json.loads(path.read_text()) == {"cell": "satlink_term_1", "corner": "tt", "capacitance_ff": {}}
