# Tests of the Liberty writer
import itertools
import json
import re

import pytest

from satlink.writers import liberty

from common import CELL, ROOT, logic_level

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


# The latch's group

LATCH = "satlink_latch_1"
LATCH_INPUTS = ["D", "D_N", "CLK", "CLK_N", "VBN"]
# Read the latch's capacitances from the cases
LATCH_CAPS = {"tt": {"D": "11.2345", "D_N": "11.3456", "CLK": "9.4567", "CLK_N": "9.5678", "VBN": "187.6789"},
              "ss": {"D": "10.1234", "D_N": "10.2345", "CLK": "8.3456", "CLK_N": "8.4567", "VBN": "158.9012"}}


def cell_text(text, cell):
    """Text of one cell group of a library."""
    found = re.search(rf"^  cell \({cell}\) \{{\n(.*?)^  \}}", text, re.M | re.S)
    assert found, f"no cell {cell}"
    return found.group(1)


def copy_cases(cases, folder):
    """Copy the Liberty cases into a folder, for a test that spoils one of them."""
    folder.mkdir()
    for path in (cases / "liberty").iterdir():
        (folder / path.name).write_text(path.read_text())
    return folder


@pytest.fixture(params=["tt", "ss"])
def latch_library(request, tmp_path, cases):
    print(f"writing the library of both cells at {request.param}")
    path = liberty.write(request.param, ["satlink_buf_1", LATCH], cases / "liberty", cases / "liberty", tmp_path)
    return request.param, cell_text(path.read_text(), LATCH)


def test_library_holds_both_cells_in_order(tmp_path, cases):
    print("writing the library of both cells at tt")
    text = liberty.write("tt", ["satlink_buf_1", LATCH], cases / "liberty", cases / "liberty", tmp_path).read_text()

    assert re.findall(r"^  cell \((\S+)\) \{$", text, re.M) == ["satlink_buf_1", LATCH]
    assert "latch (" not in cell_text(text, "satlink_buf_1")


def test_latch_group_names_its_enable_and_data(latch_library):
    _, text = latch_library

    assert '    latch (IQ, IQN) {\n      enable : "CLK" ;\n      data_in : "D" ;\n    }\n' in text
    assert text.count("latch (") == 1


def test_latch_group_stands_before_the_pins(latch_library):
    _, text = latch_library

    assert text.index("pg_pin (VSS)") < text.index("latch (IQ, IQN)") < text.index("pin (D)")


def test_latch_pins_in_port_order(latch_library):
    _, text = latch_library

    assert re.findall(r"^    pin \((\S+)\) \{$", text, re.M) == ["D", "D_N", "CLK", "CLK_N", "Q", "Q_N", "VBN"]


def test_latch_outputs_are_its_state(latch_library):
    _, text = latch_library

    assert 'function : "IQ" ;' in pin_group(text, "Q")
    assert 'function : "IQN" ;' in pin_group(text, "Q_N")
    assert "direction : output ;" in pin_group(text, "Q")
    assert "direction : output ;" in pin_group(text, "Q_N")
    assert "capacitance" not in pin_group(text, "Q") + pin_group(text, "Q_N")


@pytest.mark.parametrize("port, complement", [("D", "D_N"), ("CLK", "CLK_N")])
def test_latch_true_inputs_name_their_complements(latch_library, port, complement):
    _, text = latch_library

    assert f'      complementary_pin : "{complement}" ;' in pin_group(text, port)


@pytest.mark.parametrize("port", ["D_N", "CLK_N", "VBN"])
def test_latch_other_inputs_name_no_complement(latch_library, port):
    _, text = latch_library

    assert "complementary_pin" not in pin_group(text, port)
    assert "direction : input ;" in pin_group(text, port)


@pytest.mark.parametrize("port", LATCH_INPUTS)
def test_latch_input_capacitance_is_the_files(latch_library, port):
    corner, text = latch_library

    assert f"      capacitance : {LATCH_CAPS[corner][port]} ;" in pin_group(text, port)


def test_latch_area_is_its_lef_size(latch_library):
    _, text = latch_library

    assert f"    area : {liberty.fmt(44.16 * 7.56)} ;" in text
    assert liberty.fmt(44.16 * 7.56) == "333.8496"


def test_latch_without_capacitance_file_fails(tmp_path, cases):
    folder = copy_cases(cases, tmp_path / "cases")
    (folder / f"{LATCH}.tt.json").unlink()
    print("writing the library without the latch's capacitances")

    with pytest.raises(liberty.LibertyError, match=rf"no pin capacitances .*{LATCH}\.tt\.json"):
        liberty.write("tt", ["satlink_buf_1", LATCH], folder, folder, tmp_path / "lib")


@pytest.mark.parametrize("port", LATCH_INPUTS)
def test_latch_capacitance_file_without_an_input_fails(tmp_path, port):
    caps = {name: 1.0 + number for number, name in enumerate(LATCH_INPUTS) if name != port}
    path = caps_file(tmp_path / "caps.json", cell=LATCH, caps=caps)
    print(f"reading capacitances without {port}")

    with pytest.raises(liberty.LibertyError, match=rf"no capacitance for \['{port}'\]"):
        liberty.read_caps(path, LATCH, "tt", LATCH_INPUTS)


@pytest.mark.parametrize("value", ['"9.4567"', "null", "NaN", "Infinity", "true"])
def test_latch_capacitance_that_is_no_finite_number_fails(tmp_path, value):
    path = tmp_path / "caps.json"
    caps = ", ".join(f'"{name}": {value if name == "CLK" else "9.5"}' for name in LATCH_INPUTS)
    path.write_text(f'{{"cell": "{LATCH}", "corner": "tt", "capacitance_ff": {{{caps}}}}}')
    print(f"reading a capacitance of {value}")

    with pytest.raises(liberty.LibertyError, match="CLK"):
        liberty.read_caps(path, LATCH, "tt", LATCH_INPUTS)


def test_latch_capacitance_file_of_the_buffer_fails(tmp_path, cases):
    folder = copy_cases(cases, tmp_path / "cases")
    (folder / f"{LATCH}.tt.json").write_text((cases / "liberty" / f"{CELL}.tt.json").read_text())
    print("writing the library with the buffer's capacitances in the latch's file")

    with pytest.raises(liberty.LibertyError, match=f"holds {CELL} at tt, not {LATCH} at tt"):
        liberty.write("tt", [LATCH], folder, folder, tmp_path / "lib")


def test_latch_without_lef_fails(tmp_path, cases):
    folder = copy_cases(cases, tmp_path / "cases")
    (folder / f"{LATCH}.lef").unlink()
    print("writing the library without the latch's LEF")

    with pytest.raises(OSError):
        liberty.write("tt", [LATCH], folder, folder, tmp_path / "lib")


@pytest.mark.parametrize("size", ["SIZE 44.16 BY ;", "SIZE 44,16 BY 7.56 ;", "SIZE BY 7.56 ;"], ids=["no_height", "comma", "no_width"])
def test_latch_lef_with_garbled_size_fails(tmp_path, cases, size):
    folder = copy_cases(cases, tmp_path / "cases")
    path = folder / f"{LATCH}.lef"
    path.write_text(path.read_text().replace("SIZE 44.16 BY 7.56 ;", size))
    print(f"writing the library from a LEF with '{size}'")

    with pytest.raises(liberty.LibertyError, match="SIZE"):
        liberty.write("tt", [LATCH], folder, folder, tmp_path / "lib")


# The bias cell has no logic: its outputs are analog and carry no function
@pytest.fixture
def bias_library(tmp_path):
    caps_file(tmp_path / "satlink_bias_1.tt.json", "satlink_bias_1", "tt", {})
    return liberty.write("tt", ["satlink_bias_1"], ROOT / "lef", tmp_path, tmp_path / "lib").read_text()


@pytest.mark.parametrize("port", ["VBN", "REF"])
def test_bias_outputs_carry_no_function(bias_library, port):
    group = pin_group(bias_library, port)
    assert "direction : output ;" in group
    assert "function" not in group


def test_bias_output_with_a_function_fails(tmp_path, monkeypatch):
    caps_file(tmp_path / "satlink_bias_1.tt.json", "satlink_bias_1", "tt", {})
    monkeypatch.setitem(liberty.FUNCTIONS, "satlink_bias_1", {"VBN": "1"})
    with pytest.raises(liberty.LibertyError, match="cell with no logic has a function"):
        liberty.write("tt", ["satlink_bias_1"], ROOT / "lef", tmp_path, tmp_path / "lib")


def test_logic_output_without_a_function_still_fails(tmp_path, cases, monkeypatch):
    monkeypatch.setitem(liberty.FUNCTIONS, CELL, {"Y": "A"})
    with pytest.raises(liberty.LibertyError, match="output Y_N has no function"):
        liberty.write("tt", [CELL], cases / "liberty", cases / "liberty", tmp_path)


# The termination has no logic and no input: its line ends carry a direction only
@pytest.fixture
def term_library(tmp_path):
    caps_file(tmp_path / "satlink_term_1.tt.json", "satlink_term_1", "tt", {})
    return liberty.write("tt", ["satlink_term_1"], ROOT / "lef", tmp_path, tmp_path / "lib").read_text()


@pytest.mark.parametrize("port", ["P", "N"])
def test_termination_pins_carry_a_direction_only(term_library, port):
    group = pin_group(term_library, port)
    print(f"{port}: {group.strip()}")
    assert "direction : inout ;" in group
    assert "function" not in group and "capacitance" not in group


def test_termination_area_is_its_block_size(term_library):
    assert "    area : 368.6592 ;" in term_library


# The multiplexer's group

MUX = "satlink_mux2_1"
MUX_INPUTS = ["A", "A_N", "B", "B_N", "S", "S_N", "VBN"]


@pytest.fixture
def mux_library(tmp_path):
    print(f"writing the library of {MUX} at tt")
    caps_file(tmp_path / f"{MUX}.tt.json", MUX, "tt", {port: 10.0 for port in MUX_INPUTS})
    return cell_text(liberty.write("tt", [MUX], ROOT / "lef", tmp_path, tmp_path / "lib").read_text(), MUX)


def test_mux_outputs_carry_its_function(mux_library):
    print("reading the functions of Y and Y_N")
    assert '      function : "(A & !S) | (B & S)" ;' in pin_group(mux_library, "Y")
    assert '      function : "!((A & !S) | (B & S))" ;' in pin_group(mux_library, "Y_N")


@pytest.mark.parametrize("port, complement", [("A", "A_N"), ("B", "B_N"), ("S", "S_N")])
def test_mux_true_inputs_name_their_complements(mux_library, port, complement):
    print(f"reading the complement of {port}")
    assert f'      complementary_pin : "{complement}" ;' in pin_group(mux_library, port)


@pytest.mark.parametrize("port", ["A_N", "B_N", "S_N", "VBN"])
def test_mux_other_inputs_name_no_complement(mux_library, port):
    print(f"reading {port}")
    assert "complementary_pin" not in pin_group(mux_library, port)
    assert "direction : input ;" in pin_group(mux_library, port)


def test_mux_functions_pass_b_while_s_is_high_and_a_otherwise(mux_library):
    functions = {port: re.search(r'function : "(.*)" ;', pin_group(mux_library, port)).group(1) for port in ("Y", "Y_N")}

    # Try every input vector
    for a, b, s in itertools.product((0, 1), repeat=3):
        expected = b if s else a
        levels = {"A": a, "B": b, "S": s}
        print(f"A={a} B={b} S={s}: Y should be {expected}")
        assert (logic_level(functions["Y"], levels), logic_level(functions["Y_N"], levels)) == (expected, 1 - expected)
