# Tests of the pin capacitance measurement
import pytest

from satlink import corners, tech
from satlink.char import ngspice, pincap


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "satlink_buf_1.spice"
    path.write_text(".subckt satlink_buf_1 A A_N Y Y_N VBN VDD VSS\n.ends satlink_buf_1\n")
    return path


@pytest.fixture
def deck_lines(netlist):
    text, _ = pincap.deck("satlink_buf_1", corners.corner("tt"), netlist)
    return text.splitlines()


def canned_run(cases, cap_a):
    """An ngspice stand-in that prints cap_a as given."""
    text = (cases / "pincap_tt.out").read_text().replace("cap_a = 5.578964e+00", f"cap_a = {cap_a}")

    def run(deck, folder):
        return text

    return run


def test_pairs_of_buffer(buffer):
    assert pincap.pairs(buffer) == ([("A", "A_N")], ["VBN"])


def test_deck_has_one_source_per_input(deck_lines):
    sources = [line.split()[0] for line in deck_lines if line.startswith("v")]

    assert sources == ["vdd", "vss", "vA", "vA_N", "vVBN"]


def test_deck_has_one_measure_per_input(deck_lines):
    measures = [line.split()[2] for line in deck_lines if line.startswith("meas ")]

    assert measures == ["q_A", "q_A_N", "q_VBN"]


def test_deck_returns_measured_ports(netlist):
    _, ports = pincap.deck("satlink_buf_1", corners.corner("tt"), netlist)

    assert ports == ["A", "A_N", "VBN"]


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

    assert caps == {"A": float(cap_a), "A_N": 5.5825, "VBN": 18.1717}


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
