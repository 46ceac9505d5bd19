# Tests of the CML state check at the DC step
import pytest

from satlink import corners
from satlink.benches import cml, measure
from satlink.char import ngspice

from common import CASES, CELL
from decks import BIAS_SCHEMATIC, dc_values, replaced

VDD = 1.2


@pytest.mark.parametrize("true, complement, true_high", [(1.19, 0.90, True), (0.90, 1.19, False)])
def test_cml_state_takes_either_side_high(true, complement, true_high):
    measure.cml_state("pair", true, complement, VDD, true_high)


@pytest.mark.parametrize("high", [VDD - 0.0501, VDD + 0.0501])
def test_cml_state_fails_with_high_side_just_past_its_band(high):
    with pytest.raises(measure.MeasureError, match="high side at .* not within 50 mV of VDD"):
        measure.cml_state("pair", high, 0.9, VDD, True)


@pytest.mark.parametrize("high", [VDD - 0.0499, VDD + 0.0499])
def test_cml_state_takes_high_side_just_inside_its_band(high):
    measure.cml_state("pair", high, 0.9, VDD, True)


@pytest.mark.parametrize("true, complement", [(1.19, 1.0901), (1.0901, 1.19)])
def test_cml_state_fails_with_sides_just_under_least_split(true, complement):
    with pytest.raises(measure.MeasureError, match=r"sides 99\.9 mV apart, under 100 mV"):
        measure.cml_state("pair", true, complement, VDD, true > complement)


def test_cml_state_takes_sides_just_over_least_split():
    measure.cml_state("pair", 1.19, 1.0899, VDD, True)


@pytest.mark.parametrize("true, complement", [(1.19, 0.5999), (0.5999, 1.19)])
def test_cml_state_fails_with_low_side_just_under_half_vdd(true, complement):
    with pytest.raises(measure.MeasureError, match="low side at 0.600 V, under half of VDD"):
        measure.cml_state("pair", true, complement, VDD, true > complement)


def test_cml_state_takes_low_side_just_over_half_vdd():
    measure.cml_state("pair", 1.19, 0.6001, VDD, True)


@pytest.mark.parametrize("true, complement, true_high, said", [(0.9, 1.19, True, "true side is low where its drive makes it high"),
                                                                (1.19, 0.9, False, "true side is high where its drive makes it low")])
def test_cml_state_fails_with_wrong_sense(true, complement, true_high, said):
    with pytest.raises(measure.MeasureError, match=said):
        measure.cml_state("pair", true, complement, VDD, true_high)


@pytest.mark.parametrize("value", [float("nan"), None, "1.2"])
def test_cml_state_fails_on_garbled_level(value):
    with pytest.raises(measure.MeasureError, match="is not a finite number"):
        measure.cml_state("pair", value, 0.9, VDD, True)


@pytest.fixture
def dc_output(cases):
    return (cases / "bench" / "buf_dc.out").read_text()


def test_operating_point_of_canned_buffer_passes(dc_output):
    cml.operating_point(CELL, dc_values(dc_output), VDD)


# Read by hand from tests/cases/bench/buf_dc.out: the high side of every pair lies at 1.1949 V
@pytest.mark.parametrize("changes, said", [({"y_0_8": "1.188"}, r"state 0, outputs Y/Y_N sides 6\.9 mV apart"),
                                           ({"yn_1_7": "1.186"}, r"state 1, inputs A/A_N sides 8\.9 mV apart"),
                                           ({"y_0_7": "1.193", "yn_0_7": "0.925"}, "state 0, inputs A/A_N true side is high"),
                                           ({"y_1_8": "0.925", "yn_1_8": "1.193"}, "state 1, outputs Y/Y_N true side is low")])
def test_operating_point_names_the_pair_and_state(dc_output, changes, said):
    for name, value in changes.items():
        dc_output = replaced(dc_output, name, value)

    with pytest.raises(measure.MeasureError, match=said):
        cml.operating_point(CELL, dc_values(dc_output), VDD)


def test_dc_figures_check_operating_point(dc_output):
    # Pull one output to a rail
    text = replaced(dc_output, "yn_1_8", "1.000000e-03")

    with pytest.raises(measure.MeasureError, match="state 1, outputs Y/Y_N low side at 0.001 V, under half of VDD"):
        cml.dc_figures(CELL, text, VDD)


def dc_output_of(netlist, folder):
    """Simulate the bench's DC deck on a netlist of tests/cases/netlists at ss, biased by the bias cell's schematic."""
    corner = corners.corner("ss")
    header = folder / "header.spice"
    folder.mkdir(parents=True, exist_ok=True)
    header.write_text("\n".join(ngspice.header(corner)) + "\n")
    deck = cml.dc_deck(CELL, header, CASES / "netlists" / netlist, corner.vdd, includes=[BIAS_SCHEMATIC])
    return ngspice.run(deck, folder / "dc"), corner.vdd


def test_operating_point_of_simulated_buffer_passes(tmp_path):
    output, vdd = dc_output_of("buffer.spice", tmp_path)

    cml.operating_point(CELL, dc_values(output), vdd)


@pytest.mark.parametrize("netlist, said", [
    ("floating_input.spice", "state 1, inputs A/A_N true side is low where its drive makes it high"),
    ("pinned_output.spice", "state 1, inputs A/A_N low side at 0.001 V, under half of VDD")])
def test_operating_point_of_broken_buffer_fails(tmp_path, netlist, said):
    output, vdd = dc_output_of(netlist, tmp_path)

    with pytest.raises(measure.MeasureError, match=said):
        cml.operating_point(CELL, dc_values(output), vdd)
