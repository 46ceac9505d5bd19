# Tests of the Liberty writer
import json
import re

import pytest

from satlink.writers import liberty

from common import CELL

INPUTS = ["A", "A_N", "VBN"]


def caps_file(path, cell=CELL, corner="tt", caps=None):
    caps = {"A": 5.579, "A_N": 5.5825, "VBN": 18.1717} if caps is None else caps
    path.write_text(json.dumps({"cell": cell, "corner": corner, "capacitance_ff": caps}))
    return path


def pin_group(text, port):
    """Text of one pin group of the buffer."""
    found = re.search(rf"^    pin \({port}\) \{{\n(.*?)^    \}}", text, re.M | re.S)
    assert found, f"no pin {port}"
    return found.group(1)


@pytest.fixture(params=["tt", "ss"])
def library(request, tmp_path, cases):
    path = liberty.write(request.param, [CELL], cases / "liberty", cases / "liberty", tmp_path)
    return request.param, path.read_text()


def test_read_caps_returns_capacitances(tmp_path):
    caps = liberty.read_caps(caps_file(tmp_path / "caps.json"), CELL, "tt", INPUTS)

    assert caps == {"A": 5.579, "A_N": 5.5825, "VBN": 18.1717}


def test_read_caps_of_missing_file_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="no pin capacitances"):
        liberty.read_caps(tmp_path / "missing.json", CELL, "tt", INPUTS)


def test_read_caps_of_garbled_json_fails(tmp_path):
    path = tmp_path / "caps.json"
    path.write_text('{"cell": "satlink_buf_1", "corner": ')

    with pytest.raises(liberty.LibertyError, match="is not a pin capacitance file"):
        liberty.read_caps(path, CELL, "tt", INPUTS)


def test_read_caps_of_list_of_capacitances_fails(tmp_path):
    path = caps_file(tmp_path / "caps.json", caps=[5.579, 5.5825, 18.1717])

    with pytest.raises(liberty.LibertyError):
        liberty.read_caps(path, CELL, "tt", INPUTS)


def test_read_caps_of_another_cell_fails(tmp_path):
    path = caps_file(tmp_path / "caps.json", cell="nokit")

    with pytest.raises(liberty.LibertyError, match="holds nokit at tt, not satlink_buf_1 at tt"):
        liberty.read_caps(path, CELL, "tt", INPUTS)


def test_read_caps_of_another_corner_fails(tmp_path):
    path = caps_file(tmp_path / "caps.json", corner="ss")

    with pytest.raises(liberty.LibertyError, match="holds satlink_buf_1 at ss, not satlink_buf_1 at tt"):
        liberty.read_caps(path, CELL, "tt", INPUTS)


def test_read_caps_of_missing_port_fails(tmp_path):
    path = caps_file(tmp_path / "caps.json", caps={"A": 5.579, "A_N": 5.5825})

    with pytest.raises(liberty.LibertyError, match=r"no capacitance for \['VBN'\]"):
        liberty.read_caps(path, CELL, "tt", INPUTS)


def test_area_of_lef_without_size_fails(cases):
    with pytest.raises(liberty.LibertyError, match="has no SIZE"):
        liberty.area_of(cases / "no_size.lef")


def test_area_of_lef_is_width_by_height(cases):
    assert liberty.area_of(cases / "liberty" / f"{CELL}.lef") == pytest.approx(6.72 * 7.56)


def test_pin_a_names_its_complement(library):
    _, text = library

    assert 'complementary_pin : "A_N" ;' in pin_group(text, "A")


def test_outputs_have_functions(library):
    _, text = library

    assert 'function : "A" ;' in pin_group(text, "Y")
    assert 'function : "!A" ;' in pin_group(text, "Y_N")


def test_vbn_has_capacitance(library):
    corner, text = library

    # Read values from the cases
    expected = {"tt": "18.1717", "ss": "17.435"}[corner]
    assert f"capacitance : {expected} ;" in pin_group(text, "VBN")


def test_nominal_voltage_follows_corner(library):
    corner, text = library

    expected = {"tt": "1.2", "ss": "1.08"}[corner]
    assert f"  nom_voltage : {expected} ;" in text.splitlines()
