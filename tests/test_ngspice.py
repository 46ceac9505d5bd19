# Tests of the ngspice runner
import pytest

from satlink.char import ngspice

NAMES = ["cap_A", "cap_A_N", "cap_VBN"]


@pytest.fixture
def output(cases):
    return (cases / "pincap_tt.out").read_text()


def test_values_read_names_of_any_case(output):
    assert ngspice.values(output, NAMES) == {"cap_A": 5.578964, "cap_A_N": 5.582503, "cap_VBN": 18.1717}


def test_values_fail_on_missing_name(output):
    text = output.replace("cap_vbn = 1.817170e+01\n", "")

    with pytest.raises(ngspice.SimulationError, match="cap_VBN printed 0 times, not once"):
        ngspice.values(text, NAMES)


def test_values_fail_on_name_printed_twice(output):
    text = output + "cap_a = 5.578964e+00\n"

    with pytest.raises(ngspice.SimulationError, match="cap_A printed 2 times, not once"):
        ngspice.values(text, NAMES)


@pytest.mark.parametrize("value", ["nan(ind)", "garbage"])
def test_values_fail_on_value_that_is_no_number(output, value):
    text = output.replace("cap_a = 5.578964e+00", f"cap_a = {value}")

    with pytest.raises(ngspice.SimulationError, match=r"is not a number"):
        ngspice.values(text, NAMES)


def test_values_fail_on_nan_printed_by_ngspice(cases):
    text = (cases / "ngspice_nan.out").read_text()

    with pytest.raises(ngspice.SimulationError, match=r"is not a finite number"):
        ngspice.values(text, ["cap_A"])


def test_run_of_deck_with_syntax_error_fails(cases, tmp_path):
    deck = (cases / "syntax_error.sp").read_text()

    with pytest.raises(ngspice.SimulationError, match="ngspice failed"):
        ngspice.run(deck, tmp_path / "run")

    # Check the saved log
    assert "Error" in (tmp_path / "run" / "run.log").read_text()
