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


def test_failed_run_quotes_ngspice_complaint(cases, tmp_path):
    deck = (cases / "syntax_error.sp").read_text()

    with pytest.raises(ngspice.SimulationError) as failure:
        ngspice.run(deck, tmp_path / "run")

    complaint = ngspice.complaint((tmp_path / "run" / "run.log").read_text())
    assert complaint.startswith("Error")
    assert str(failure.value) == f"ngspice failed in {tmp_path / 'run'}: {complaint}"


@pytest.mark.parametrize("output, said", [("Note: x\n  Error: first\nError: second\n", "Error: first"),
                                          ("Note: x\nERROR:   fatal   error in ngspice\n", "ERROR: fatal error in ngspice"),
                                          ("Note: x\nlast words\n\n", "last words"),
                                          ("", "no output")])
def test_complaint_is_first_error_line_or_last_line(output, said):
    assert ngspice.complaint(output) == said


def test_run_without_kit_names_pdk_root(monkeypatch, tmp_path):
    monkeypatch.setattr(ngspice.tech, "KIT", tmp_path / "nokit" / "ihp-sg13g2")
    monkeypatch.setattr(ngspice.tech, "PDK_ROOT", tmp_path / "nokit")

    with pytest.raises(ngspice.SatlinkError, match=f"PDK_ROOT={tmp_path / 'nokit'} holds no IHP SG13G2 kit"):
        ngspice.run("* deck\n.end\n", tmp_path / "run")

    assert not (tmp_path / "run").exists()


def test_simulate_prints_start_and_end(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(ngspice, "run", lambda deck, folder: "output")

    assert ngspice.simulate("buf tt: transient 2 of 2", "* deck", tmp_path) == "output"

    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "buf tt: transient 2 of 2 started"
    assert lines[1].startswith("buf tt: transient 2 of 2 ended in ")
    assert len(lines) == 2


def test_simulate_prints_failure_and_raises(monkeypatch, capsys, tmp_path):
    def run(deck, folder):
        raise ngspice.SimulationError("ngspice failed in x: Error: y")

    monkeypatch.setattr(ngspice, "run", run)

    with pytest.raises(ngspice.SimulationError, match="Error: y"):
        ngspice.simulate("buf tt: operating point 1 of 2", "* deck", tmp_path)

    assert capsys.readouterr().out.splitlines()[-1].startswith("buf tt: operating point 1 of 2 failed after ")


HEADER = " time           v(a)           v(b)          \n"
ROW = " 0.0000000e+00  1.2000000e+00  8.4000000e-01 \n"


def written(tmp_path, text):
    """A waveform file of the given text."""
    path = tmp_path / "waves.txt"
    path.write_text(text)
    return path


def test_table_reads_named_columns(cases):
    table = ngspice.table(cases / "waves" / "rc.txt", ["time", "v(b)"])

    assert table == {"time": [0.0, 5e-15, 1e-14, 2e-14, 4e-14, 8e-14],
                     "v(b)": [0.0, 2.9985007e-07, 8.9940037e-07, 2.6976019e-06, 9.8850193e-06, 3.8588073e-05]}


def test_table_of_missing_file_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="no waveform file"):
        ngspice.table(tmp_path / "waves.txt", ["time"])


def test_table_of_empty_file_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="waves.txt is empty"):
        ngspice.table(written(tmp_path, ""), ["time"])


def test_table_of_name_missing_from_header_fails(tmp_path):
    path = written(tmp_path, HEADER + ROW + ROW)

    with pytest.raises(ngspice.SimulationError, match=r"v\(c\) heads 0 columns, not one"):
        ngspice.table(path, ["time", "v(c)"])


def test_table_of_name_heading_two_columns_fails(tmp_path):
    path = written(tmp_path, HEADER.replace("v(b)", "v(a)") + ROW + ROW)

    with pytest.raises(ngspice.SimulationError, match=r"v\(a\) heads 2 columns, not one"):
        ngspice.table(path, ["time", "v(a)"])


def test_table_of_garbled_row_names_its_line(tmp_path):
    path = written(tmp_path, HEADER + ROW + ROW.replace("1.2000000e+00", "garbage") + ROW)

    with pytest.raises(ngspice.SimulationError, match="waves.txt line 3 is not numbers: 0.0000000e"):
        ngspice.table(path, ["time", "v(a)"])


def test_table_of_short_row_fails(tmp_path):
    path = written(tmp_path, HEADER + ROW + " 1.0000000e-12  1.2000000e+00\n")

    with pytest.raises(ngspice.SimulationError, match="line 3 holds 2 values, not 3 finite ones"):
        ngspice.table(path, ["time", "v(a)"])


def test_table_of_nan_row_fails(tmp_path):
    path = written(tmp_path, HEADER + ROW + " 1.0000000e-12  nan  8.4000000e-01\n")

    with pytest.raises(ngspice.SimulationError, match="line 3 holds 3 values, not 3 finite ones"):
        ngspice.table(path, ["time", "v(a)"])


def test_table_of_one_row_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="holds 1 rows of values"):
        ngspice.table(written(tmp_path, HEADER + ROW), ["time", "v(a)"])
