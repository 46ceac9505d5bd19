# Tests of the CML bench decks and figures
import re
import tomllib

import pytest

from satlink import corners
from satlink.benches import cml, measure
from satlink.char import ngspice

from common import CELL, ROOT
from decks import HEADER, NETLIST, check_square_chains, control, instance, replaced

# Expect fmax between 10 GHz, Y least, and 11 GHz, Y_N least
FIGURES = {"swing_mv": [265.0], "tail_ua": [110.0, 112.0], "delay_ps": [15.0, 18.0], "fmax_ghz": [10.5]}
ENVIRONMENT = {"SIGNOFF_HEADER": HEADER, "SIGNOFF_NETLIST": NETLIST, "SIGNOFF_VDD": "1.08"}


@pytest.fixture
def dc_output(cases):
    return (cases / "bench" / "buf_dc.out").read_text()


@pytest.fixture
def tran_output(cases):
    return (cases / "bench" / "buf_tran.out").read_text()


@pytest.fixture
def signoff_environment(monkeypatch, tmp_path):
    for name, value in ENVIRONMENT.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "bench"))


def without(text, name):
    text, count = re.subn(rf"^{re.escape(name)}\s*=.*\n", "", text, flags=re.M)
    assert count == 1
    return text


@pytest.mark.parametrize("vdd, expected", [(1.2, (0.864, 1.2)), (1.08, (0.7776, 1.08))])
def test_levels_are_swing_of_028_vdd_under_vdd(vdd, expected):
    assert cml.levels(vdd) == expected


@pytest.mark.parametrize("deck", ["dc_lines", "tran_lines"])
def test_deck_starts_with_title_and_includes(request, deck):
    lines = request.getfixturevalue(deck)

    assert lines[0].startswith("* ")
    assert lines[1:3] == [f".include {HEADER}", f".include {NETLIST}"]


@pytest.mark.parametrize("deck", ["dc_lines", "tran_lines"])
def test_deck_holds_bias_fixture(request, deck):
    lines = request.getfixturevalue(deck)

    assert all(line in lines for line in corners.FIXTURE)


@pytest.mark.parametrize("state", ["1", "0"])
def test_dc_deck_measures_tail_of_device_under_test(dc_lines, state):
    dut = instance(dc_lines, f"xdut_{state}")

    # Find the tail's measuring source
    assert f"vmeas_{state} {dut['VSS']} 0 0" in dc_lines
    assert f"let tail_{state}_a = i(vmeas_{state})" in control(dc_lines)

    # Check driver and load VSS
    assert instance(dc_lines, f"xdrv_{state}")["VSS"] == "VSS"
    assert instance(dc_lines, f"xload_{state}")["VSS"] == "VSS"


@pytest.mark.parametrize("corner", corners.CORNERS.values(), ids=corners.CORNERS)
def test_dc_deck_drives_each_state_between_cml_levels(corner):
    lines = cml.dc_deck(CELL, HEADER, NETLIST, corner.vdd).splitlines()

    # Check state 1 drive
    driver = instance(lines, "xdrv_1")
    assert f"va_1 {driver['A']} 0 {corner.vdd}" in lines
    assert f"van_1 {driver['A_N']} 0 {corner.low}" in lines

    # Check state 0 drive
    driver = instance(lines, "xdrv_0")
    assert f"va_0 {driver['A']} 0 {corner.low}" in lines
    assert f"van_0 {driver['A_N']} 0 {corner.vdd}" in lines


def test_dc_deck_chains_driver_device_and_load(dc_lines):
    driver, dut, load = (instance(dc_lines, f"x{role}_1") for role in ("drv", "dut", "load"))

    assert (dut["A"], dut["A_N"]) == (driver["Y"], driver["Y_N"])
    assert (load["A"], load["A_N"]) == (dut["Y"], dut["Y_N"])


def test_tran_deck_holds_one_chain_per_frequency(tran_lines):
    check_square_chains(tran_lines, "f", cml.FMAX_GRID_GHZ)


def test_square_wave_pair_is_complementary():
    a, a_n = cml.square(0.864, 1.2, 10)

    assert a == "pulse(0.864 1.2 0p 10p 10p 40.000p 100.000p)"
    assert a_n == "pulse(1.2 0.864 0p 10p 10p 40.000p 100.000p)"


def test_figures_of_buffer(dc_output, tran_output):
    found = cml.figures(dc_output, tran_output)

    assert found.keys() == FIGURES.keys()
    for name, values in FIGURES.items():
        assert found[name] == pytest.approx(values), name


def test_figures_read_names_of_any_case(dc_output, tran_output):
    # Print two names in capitals
    text = tran_output.replace("in_rise ", "IN_RISE ").replace("f9yn_pp", "F9YN_PP")

    assert cml.figures(dc_output, text) == cml.figures(dc_output, tran_output)


def test_figures_take_least_swing_of_either_output(dc_output, tran_output):
    # Swap Y and Y_N
    text = dc_output.replace("yn_", "swap_").replace("y_", "yn_").replace("swap_", "y_")

    assert cml.figures(text, tran_output)["swing_mv"] == pytest.approx([265.0])


@pytest.mark.parametrize("output, name", [("dc", "tail_0_a"), ("dc", "yn_1_v"), ("tran", "out_fall"), ("tran", "f18yn_pp")])
def test_figures_without_measurement_fail(dc_output, tran_output, output, name):
    # Drop one measurement
    texts = {"dc": dc_output, "tran": tran_output}
    texts[output] = without(texts[output], name)

    with pytest.raises(ngspice.SimulationError, match=f"{name} printed 0 times"):
        cml.figures(texts["dc"], texts["tran"])


@pytest.mark.parametrize("value", ["1.25.4e-10", "failed"])
def test_figures_with_garbled_value_fail(dc_output, tran_output, value):
    # Garble the output crossing
    text = replaced(tran_output, "out_rise", value)

    with pytest.raises(ngspice.SimulationError, match="out_rise .* is not a number"):
        cml.figures(dc_output, text)


def test_figures_with_output_crossing_before_input_fail(dc_output, tran_output):
    # Move the output crossing earlier
    text = replaced(tran_output, "out_rise", "1.004000e-10")

    with pytest.raises(measure.MeasureError, match="rising: the output crosses 10.0 ps before the input"):
        cml.figures(dc_output, text)


def test_run_simulates_each_deck_in_own_folder(dc_output, tran_output, tmp_path, monkeypatch):
    runs = []

    # Answer with canned output
    def run(deck, folder):
        runs.append((deck.splitlines()[0], folder))
        return dc_output if folder.name == "dc" else tran_output

    monkeypatch.setattr(ngspice, "run", run)

    found = cml.run(CELL, HEADER, NETLIST, 1.2, tmp_path)

    assert runs == [(f"* DC swing and tail current of {CELL}", tmp_path / "dc"),
                    (f"* delay and toggle rate of {CELL}", tmp_path / "tran")]
    assert found["fmax_ghz"] == pytest.approx([10.5])


def test_main_without_header_fails(signoff_environment, monkeypatch, capsys):
    # Unset the header only
    monkeypatch.delenv("SIGNOFF_HEADER")

    assert cml.main(CELL) == 2
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_main_with_failed_simulation_fails(signoff_environment, monkeypatch, capsys):
    # Fail the simulation
    def run(cell, header, netlist, vdd, folder):
        raise ngspice.SimulationError("ngspice failed in dc (see run.log)")

    monkeypatch.setattr(cml, "run", run)

    assert cml.main(CELL) == 1
    assert "ngspice failed in dc" in capsys.readouterr().err


def test_main_prints_each_figure(signoff_environment, monkeypatch, capsys, tmp_path):
    calls = []

    # Record arguments, return figures
    def run(*arguments):
        calls.append(arguments)
        return {"swing_mv": [265.4], "tail_ua": [110.2, 112.0], "delay_ps": [15.25, 18.0], "fmax_ghz": [10.5]}

    monkeypatch.setattr(cml, "run", run)

    assert cml.main(CELL) == 0
    assert calls == [(CELL, HEADER, NETLIST, 1.08, str(tmp_path / "bench"))]
    assert capsys.readouterr().out.splitlines() == [
        "swing_mv = 265.4", "tail_ua = 110.2", "tail_ua = 112", "delay_ps = 15.25", "delay_ps = 18", "fmax_ghz = 10.5"]


def test_configured_fixture_is_the_benches_fixture():
    # Read the fixture that signoff puts around each cell
    config = tomllib.loads((ROOT / "signoff" / "satlink.toml").read_text())
    lines = [line.strip() for line in config["library"]["fixture"].strip().splitlines()]

    assert lines == corners.FIXTURE
