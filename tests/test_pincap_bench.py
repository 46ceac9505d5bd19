# Tests of the bench of the Liberty pin capacitances
import tomllib

import pytest

from satlink import corners, fixture
from satlink.benches import pincap as bench
from satlink.char import ngspice, pincap
from satlink.writers import liberty

from common import CASES, ROOT

HEADER = "/signoff/run/ss/header.spice"
# Read the bias cell from its extracted form cut down to a test case; no run reads the buffer from it
NETLIST = CASES / "bias" / "satlink_bias_1.spice"
SS = corners.corner("ss")
# The buffer's figures at ss in tests/cases/pincap/buf_bias_ss.out, ngspice's output of the bench's deck
SIMULATED = {"A": 7.233222, "A_N": 7.191611, "VBN": 75.73857}
PROG = "python3 -m satlink.benches.pincap"


def library(path, caps, cell="satlink_buf_1"):
    """A Liberty file as the project's writer writes it, with one cell of the given capacitances."""
    lines = liberty.header("satlink_ss", SS) + liberty.cell_group(cell, 100.0, caps) + ["}", ""]
    path.write_text("\n".join(lines))
    return path


def limits():
    """The row pincap_liberty's bounds, as signoff judges every printed error_pct."""
    rows = tomllib.loads((ROOT / "signoff" / "satlink.toml").read_text())["spec"]
    [row] = [row for row in rows if row["name"] == "pincap_liberty"]
    assert row["figure"] == "pincap.error_pct"
    return row["min"], row["max"]


def canned(monkeypatch, replica=None):
    """Let ngspice print the buffer's run at ss, with the replica's output changed where given."""
    text = (CASES / "pincap" / "buf_bias_ss.out").read_text()
    if replica is not None:
        text = text.replace("replica             =  3.184833e-01", f"replica             =  {replica}")
    decks = []

    def run(deck, folder):
        decks.append(deck)
        return text

    monkeypatch.setattr(ngspice, "run", run)
    return decks


# Reading the Liberty file

def test_capacitances_reads_each_input_as_the_writer_wrote_it(tmp_path):
    path = library(tmp_path / "satlink_ss.lib", {"A": 7.5, "A_N": 7.25, "VBN": 80.125})
    print(f"reading {path}")
    assert bench.capacitances(path, "satlink_buf_1", ["A", "A_N", "VBN"]) == {"A": 7.5, "A_N": 7.25, "VBN": 80.125}


def test_capacitances_reads_the_named_cell_among_others(tmp_path):
    path = tmp_path / "satlink_ss.lib"
    lines = liberty.header("satlink_ss", SS)
    lines += liberty.cell_group("satlink_latch_1", 300.0, {"D": 11, "D_N": 12, "CLK": 7, "CLK_N": 8, "VBN": 140})
    lines += liberty.cell_group("satlink_buf_1", 100.0, {"A": 7.5, "A_N": 7.25, "VBN": 80})
    path.write_text("\n".join(lines + ["}", ""]))
    assert bench.capacitances(path, "satlink_buf_1", ["A", "VBN"]) == {"A": 7.5, "VBN": 80}
    assert bench.capacitances(path, "satlink_latch_1", ["D_N", "CLK"]) == {"D_N": 12, "CLK": 7}


def test_capacitances_of_a_missing_file_fails(tmp_path):
    with pytest.raises(bench.PincapError, match="no Liberty file"):
        bench.capacitances(tmp_path / "satlink_ss.lib", "satlink_buf_1", ["A"])


@pytest.mark.parametrize("old, new, says", [
    ("capacitive_load_unit (1, ff) ;", "capacitive_load_unit (1, pf) ;", r"gives no capacitive_load_unit \(1, ff\)"),
    ("cell (satlink_buf_1) {", "cell (satlink_inv_1) {", "holds 0 groups of satlink_buf_1, not one"),
    ("pin (A_N) {", "pin (B_N) {", "has no pin A_N"),
    ("capacitance : 7.25 ;", "", "pin A_N gives 0 capacitances, not one"),
    ("capacitance : 7.25 ;", "capacitance : 7.25 ;\n      capacitance : 7.25 ;", "pin A_N gives 2 capacitances, not one"),
    ("capacitance : 7.25 ;", "capacitance : 7.2.5 ;", "pin A_N capacitance '7.2.5' is not a number"),
    ("capacitance : 7.25 ;", "capacitance : -7.25 ;", "pin A_N capacitance -7.25 is no positive number"),
    ("capacitance : 7.25 ;", "capacitance : nan ;", "pin A_N capacitance nan is no positive number"),
])
def test_capacitances_of_a_garbled_file_fails(tmp_path, old, new, says):
    path = library(tmp_path / "satlink_ss.lib", {"A": 7.5, "A_N": 7.25, "VBN": 80})
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    print(f"reading the library with '{old}' made '{new}'")
    with pytest.raises(bench.PincapError, match=says):
        bench.capacitances(path, "satlink_buf_1", ["A", "A_N", "VBN"])


def test_capacitances_of_a_cell_given_twice_fails(tmp_path):
    path = tmp_path / "satlink_ss.lib"
    group = liberty.cell_group("satlink_buf_1", 100.0, {"A": 7.5, "A_N": 7.25, "VBN": 80})
    path.write_text("\n".join(liberty.header("satlink_ss", SS) + group + group + ["}", ""]))
    with pytest.raises(bench.PincapError, match="holds 2 groups of satlink_buf_1"):
        bench.capacitances(path, "satlink_buf_1", ["A"])


def test_capacitances_of_a_cut_off_file_fails(tmp_path):
    path = library(tmp_path / "satlink_ss.lib", {"A": 7.5, "A_N": 7.25, "VBN": 80})
    text = path.read_text()
    path.write_text(text[:text.index("pin (VBN)")])
    with pytest.raises(bench.PincapError, match="no closing brace"):
        bench.capacitances(path, "satlink_buf_1", ["A"])


# Judging

@pytest.mark.parametrize("written, simulated, expected", [(10.0, 7.6, 31.578947), (7.6, 10.0, -24.0), (8.0, 8.0, 0.0)])
def test_error_is_the_liberty_figure_over_the_simulated_one_in_both_orders(written, simulated, expected):
    assert bench.error_pct(written, simulated) == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("share, outside", [(1.0501, True), (1.0499, False), (0.9499, True), (0.9501, False)])
def test_judge_prints_an_error_just_past_either_limit_that_signoff_fails(tmp_path, share, outside):
    caps = {port: round(share * value, 6) for port, value in SIMULATED.items()}
    path = library(tmp_path / "satlink_ss.lib", caps)
    found, lines = bench.judge(path, {"satlink_buf_1": SIMULATED})
    low, high = limits()
    print("\n".join(lines))
    assert len(found["error_pct"]) == 3
    assert all((not low <= each <= high) == outside for each in found["error_pct"])


def test_judge_reports_each_cell_and_pin_with_its_sense(tmp_path):
    path = tmp_path / "satlink_ss.lib"
    lines = liberty.header("satlink_ss", SS)
    lines += liberty.cell_group("satlink_buf_1", 100.0, {"A": 11, "A_N": 9, "VBN": 100})
    lines += liberty.cell_group("satlink_latch_1", 300.0, {"D": 9, "D_N": 11, "CLK": 10, "CLK_N": 10, "VBN": 150})
    path.write_text("\n".join(lines + ["}", ""]))
    simulated = {"satlink_buf_1": {"A": 10, "A_N": 10, "VBN": 100},
                 "satlink_latch_1": {"D": 10, "D_N": 10, "CLK": 10, "CLK_N": 10, "VBN": 100}}

    found, report = bench.judge(path, simulated)
    print("\n".join(report))
    assert found["error_pct"] == [pytest.approx(value) for value in (10, -10, 0, -10, 10, 0, 0, 50)]
    assert report[0] == "satlink_buf_1 A: Liberty 11 fF, simulated 10 fF, +10.00%"
    assert report[4] == "satlink_latch_1 D_N: Liberty 11 fF, simulated 10 fF, +10.00%"


def test_judge_fails_on_a_cell_that_the_liberty_file_lacks(tmp_path):
    path = library(tmp_path / "satlink_ss.lib", {"A": 7.5, "A_N": 7.25, "VBN": 80})
    with pytest.raises(bench.PincapError, match="holds 0 groups of satlink_mux2_1"):
        bench.judge(path, {"satlink_buf_1": SIMULATED, "satlink_mux2_1": {"S": 7.0}})


# Deck and run

def test_deck_drives_vbn_from_the_bias_cell_and_steps_it_in_series():
    text, measured, bias = bench.deck("satlink_buf_1", SS, HEADER, NETLIST, SS.vdd)
    lines = text.splitlines()
    print(f"checking {len(lines)} deck lines")
    ngspice.check_deck(text)

    # Load the signoff header, the bias cell through its wire, and no held VBN
    assert lines[1:3] == [f".include {HEADER}", f".include {NETLIST.resolve()}"]
    assert f"xbias1 VBN10 bias1_ref VDD VSS satlink_bias_1" in lines
    assert bias.net == "VBN1"
    [source] = [line for line in lines if line.startswith("vVBN ")]
    assert source == f"vVBN VBN VBN1 pwl(0 0 {pincap.WINDOW_PS}p 0 {pincap.WINDOW_PS + pincap.EDGE_PS}p -0.025 " \
                     f"{pincap.WINDOW_PS + pincap.SETTLE_PS}p -0.025 {pincap.WINDOW_PS + pincap.SETTLE_PS + pincap.EDGE_PS}p 0.025)"
    assert "x1 A A_N Y Y_N VBN VDD VSS satlink_buf_1" in lines
    assert measured == [("A", 0), ("A_N", 0), ("VBN", 1)]
    assert "meas tran replica find replica_wave at=750p" in lines


def test_simulate_reads_the_buffers_run_and_checks_the_bias_cell(monkeypatch, tmp_path):
    decks = canned(monkeypatch)
    caps = bench.simulate("satlink_buf_1", SS, HEADER, NETLIST, SS.vdd, tmp_path / "run")
    print(f"simulated {caps}")
    assert caps == {port: pytest.approx(value, abs=1e-4) for port, value in SIMULATED.items()}
    assert len(decks) == 1


@pytest.mark.parametrize("replica", ["0.000000e+00", "4.000000e-01"])
def test_simulate_fails_where_the_bias_cell_does_not_regulate(monkeypatch, tmp_path, replica):
    canned(monkeypatch, replica)
    with pytest.raises(fixture.FixtureError, match="the bias cell's replica at the end of satlink_buf_1's run"):
        bench.simulate("satlink_buf_1", SS, HEADER, NETLIST, SS.vdd, tmp_path / "run")


def test_simulate_fails_without_a_bias_cell_in_the_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt satlink_buf_1 A A_N Y Y_N VBN VDD VSS\n.ends\n")
    with pytest.raises(fixture.FixtureError, match="0 of the netlists hold satlink_bias_1"):
        bench.simulate("satlink_buf_1", SS, HEADER, netlist, SS.vdd, tmp_path / "run")


def test_run_judges_every_cell_with_inputs_against_the_corners_file(monkeypatch, tmp_path, capsys):
    # Stand in for each cell's run with a capacitance of 10 fF on every input
    runs = []

    def simulate(cell, corner, header, netlist, vdd, folder):
        runs.append(cell)
        return {port: 10.0 for port in bench.inputs(cell)}

    monkeypatch.setattr(bench, "simulate", simulate)
    path = tmp_path / "satlink_ss.lib"
    lines = liberty.header("satlink_ss", SS)
    for cell in ("satlink_buf_1", "satlink_latch_1", "satlink_mux2_1"):
        lines += liberty.cell_group(cell, 100.0, {port: 10.4 for port in bench.inputs(cell)})
    path.write_text("\n".join(lines + ["}", ""]))

    found = bench.run(HEADER, NETLIST, SS.vdd, tmp_path, "ss", str(tmp_path / "satlink_{corner}.lib"), threads=1)
    print(capsys.readouterr().err)
    assert runs == ["satlink_buf_1", "satlink_latch_1", "satlink_mux2_1"]
    assert found["error_pct"] == [pytest.approx(4.0)] * (3 + 5 + 7)


def test_run_fails_where_vdd_is_not_the_corners(tmp_path):
    with pytest.raises(bench.PincapError, match="SIGNOFF_VDD = 1.2 V, while the corner ss runs at 1.08 V"):
        bench.run(HEADER, NETLIST, 1.2, tmp_path, "ss")


def test_bench_without_a_corner_fails(monkeypatch, capsys, tmp_path):
    for name, value in (("SIGNOFF_HEADER", HEADER), ("SIGNOFF_NETLIST", str(NETLIST)), ("SIGNOFF_VDD", "1.08"),
                        ("SIGNOFF_DIR", str(tmp_path))):
        monkeypatch.setenv(name, value)
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert bench.main([]) == 2
    assert capsys.readouterr().err == f"{PROG}: SIGNOFF_CORNER is not set; signoff sets it\n"


def test_bench_refuses_arguments(capsys):
    assert bench.main(["tt"]) == 2
    assert capsys.readouterr().err == f"{PROG}: usage: {PROG}\n"
