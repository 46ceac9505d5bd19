# Tests of the ngspice runner
import pytest

from satlink import corners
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


# Thread and count limits

DECK = "* rc\nv1 a 0 pulse(0 1 0 10p 10p 1n 2n)\nr1 a b 1k\nc1 b 0 1p\n"


@pytest.mark.parametrize("step, stop, max_step, said", [
    ("2p", "14.7753n", "2p", ["stop after 73877", "tran 2p 14.7753n 0 2p"]),
    ("0.5p", "650p", None, ["stop after 13000", "tran 0.5p 650p"]),
    ("1n", "2000n", None, ["stop after 20000", "tran 1n 2000n"]),
    ("1n", "20n", None, ["stop after 500", "tran 1n 20n"]),
])
def test_transient_counts_ten_points_a_largest_step(step, stop, max_step, said):
    assert ngspice.transient(step, stop, max_step) == said


@pytest.mark.parametrize("step, stop, max_step", [("2p", "abc", "2p"), ("2p", "1n", "0p"), ("2p", "1n", "2n"), ("x", "1n", None)])
def test_transient_of_garbled_times_fails(step, stop, max_step):
    with pytest.raises(ngspice.SimulationError):
        ngspice.transient(step, stop, max_step)


@pytest.mark.parametrize("commands, said", [
    (["op"], "lacks 'set num_threads=1'"),
    (["set num_threads=1", "tran 1p 1n"], "'tran 1p 1n' has no 'stop after' count before it"),
    (["set num_threads=1", "stop after 10", "delete all", "tran 1p 1n"], "'tran 1p 1n' has no 'stop after' count"),
    (["set num_threads=1", "stop after 10", "tran 1p 1n", "delete all", "stop when time > 1n", "resume"],
     "'resume' has no 'stop after' count"),
])
def test_deck_without_thread_or_count_fails_before_ngspice(tmp_path, commands, said):
    deck = DECK + "\n".join([".control", *commands, ".endc", ".end", ""])

    with pytest.raises(ngspice.SimulationError, match=said):
        ngspice.run(deck, tmp_path / "run")

    assert not (tmp_path / "run").exists()


def test_deck_without_control_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="no .control section"):
        ngspice.run(DECK + ".end\n", tmp_path / "run")


def test_run_within_its_count_passes_and_one_cut_short_fails(tmp_path, monkeypatch):
    commands = ngspice.transient("10p", "4n", "10p") + ["let tend = time[length(time) - 1]", "print tend"]
    print("running an RC transient within its count")
    output = ngspice.run(DECK + "\n".join(ngspice.control(commands)), tmp_path / "within")
    assert ngspice.values(output, ["tend"])["tend"] == pytest.approx(4e-9)

    # Shrink the count below the points the run needs
    monkeypatch.setattr(ngspice, "POINTS_A_STEP", 0.5)
    commands = ngspice.transient("10p", "4n", "10p") + ["print v(b)"]
    print("running the same transient past a count of 200 points")
    with pytest.raises(ngspice.SimulationError, match="stopped a transient at its limit of 200 time points"):
        ngspice.run(DECK + "\n".join(ngspice.control(commands)), tmp_path / "past")


# Kit files

def partial_kit(root, count):
    """A kit tree under root that holds empty stand-ins of the first count files that a run loads."""
    folder = root / "ihp-sg13g2" / "libs.tech" / "ngspice"
    folder.mkdir(parents=True)
    for name in ngspice.KIT_FILES[:count]:
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        (folder / name).write_text("")
    return root


@pytest.mark.parametrize("count", range(len(ngspice.KIT_FILES) + 1))
def test_require_kit_names_the_first_absent_file(monkeypatch, tmp_path, count):
    root = partial_kit(tmp_path / "nokit", count)
    monkeypatch.setattr(ngspice.tech, "PDK_ROOT", root)
    monkeypatch.setattr(ngspice.tech, "KIT", root / "ihp-sg13g2")
    print(f"checking a kit that holds {count} of its files")

    if count == len(ngspice.KIT_FILES):
        ngspice.require_kit()
        return
    absent = f"ihp-sg13g2/libs.tech/ngspice/{ngspice.KIT_FILES[count]}"
    with pytest.raises(ngspice.SatlinkError, match=rf"PDK_ROOT={root} holds no IHP SG13G2 kit \(no {absent}\)"):
        ngspice.require_kit()


def test_kit_files_are_those_that_the_kit_setup_loads():
    setup = ngspice.SPICEINIT.read_text()
    loaded = [line.split("/")[-1].strip("'") for line in setup.splitlines() if line.startswith("osdi")]

    assert [name.removeprefix("osdi/") for name in ngspice.KIT_FILES if name.startswith("osdi/")] == loaded
    for line in ngspice.header(corners.corner("ss")):
        if line.startswith(".lib "):
            assert f"models/{line.split()[1]}" in ngspice.KIT_FILES


def test_simulate_on_partial_kit_fails_before_it_starts(monkeypatch, capsys, tmp_path):
    root = partial_kit(tmp_path / "nokit", 5)
    monkeypatch.setattr(ngspice.tech, "PDK_ROOT", root)
    monkeypatch.setattr(ngspice.tech, "KIT", root / "ihp-sg13g2")

    with pytest.raises(ngspice.SatlinkError, match="no ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"):
        ngspice.simulate("pincap tt: transient 1 of 1", "* deck", tmp_path / "run")

    assert "started" not in capsys.readouterr().out
