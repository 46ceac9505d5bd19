# Tests of the termination bench's deck and judge
import os
import subprocess
import sys
import tomllib

import pytest

from satlink.benches import term
from satlink.char import ngspice

from common import CASES, ROOT

HEADER = "/signoff/run/tt/header.sp"
NETLIST = "/signoff/run/tt/cells.spice"
VDD = 1.2
TERM_CASES = CASES / "term"
PROG = "python3 -m satlink.benches.term"


def limits():
    """The locked row term_resistance's bounds, as signoff judges every printed r_ohm."""
    rows = tomllib.loads((ROOT / "signoff" / "satlink.limits.toml").read_text())["spec"]
    [row] = [row for row in rows if row["name"] == "term_resistance"]
    assert row["figure"] == "term.r_ohm"
    return row["min"], row["max"]


def printed(stdout):
    """The values that the bench printed as 'r_ohm = number', in order."""
    lines = [line.split() for line in stdout.splitlines()]
    assert all(len(words) == 3 and words[:2] == ["r_ohm", "="] for words in lines), stdout
    return [float(words[2]) for words in lines]


def run_bench(monkeypatch, capsys, tmp_path, case):
    """Run the bench's main on a canned ngspice output, with what signoff sets; returns its status and printed values."""
    monkeypatch.setenv("SIGNOFF_HEADER", HEADER)
    monkeypatch.setenv("SIGNOFF_NETLIST", NETLIST)
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    decks = []

    def simulate(label, deck, folder, stream=None):
        decks.append(deck)
        return (TERM_CASES / f"{case}.out").read_text()

    monkeypatch.setattr(ngspice, "simulate", simulate)
    status = term.main([])
    out = capsys.readouterr()
    print(f"ran the bench on tests/cases/term/{case}.out: status {status}")
    return status, out, decks


# Deck

def test_deck_holds_both_sides_300_mv_under_vdd():
    lines = term.deck(HEADER, NETLIST, VDD).splitlines()
    print(f"checking {len(lines)} deck lines")
    assert lines[0] == "* satlink_term_1 with P and N held 300 mV under VDD"
    assert lines[1:3] == [f".include {HEADER}", f".include {NETLIST}"]
    assert "vp P 0 0.9" in lines and "vn N 0 0.9" in lines
    assert "vdd VDD 0 1.2" in lines and "vss VSS 0 0" in lines
    assert "xterm P N VDD VSS satlink_term_1" in lines


def test_deck_follows_the_corners_vdd():
    lines = term.deck(HEADER, NETLIST, 1.08).splitlines()
    assert "vp P 0 0.78" in lines and "vn N 0 0.78" in lines


def test_deck_runs_on_one_thread_and_prints_each_side():
    text = term.deck(HEADER, NETLIST, VDD)
    ngspice.check_deck(text)
    assert "let current_p = i(vp)" in text and "let current_n = i(vn)" in text
    assert "print drop_p current_p drop_n current_n supply" in text


# Judge

@pytest.mark.parametrize("case, expected", [("op_tt", 49.97858), ("op_ss", 54.59544)])
def test_judge_reads_a_run_of_the_extracted_cell(case, expected):
    # tests/cases/term/op_tt.out and op_ss.out are the bench's ngspice output on the extracted cell at tt and ss
    found = term.judge((TERM_CASES / f"{case}.out").read_text())
    print(f"{case}: {found}")
    assert found["r_ohm"] == [pytest.approx(expected, abs=1e-4)] * 2


@pytest.mark.parametrize("case, bad, value", [
    ("p_under", 0, 39.99), ("n_under", 1, 39.99), ("p_over", 0, 60.01), ("n_over", 1, 60.01)])
def test_bench_prints_a_side_just_outside_its_limit_and_signoff_fails_it(monkeypatch, capsys, tmp_path, case, bad, value):
    status, out, _ = run_bench(monkeypatch, capsys, tmp_path, case)
    values = printed(out.out)
    low, high = limits()
    print(f"{case}: printed {values} against {low} to {high}")

    # Print P first, then N, each exactly enough to stay off the limit
    assert status == 0
    assert len(values) == 2
    assert values[bad] == pytest.approx(value, abs=1e-6)
    assert values[1 - bad] == pytest.approx(50.0, abs=1e-3)
    outside = [side for side, each in zip(term.SIDES, values) if not low <= each <= high]
    assert outside == [term.SIDES[bad]]


def test_bench_prints_both_sides_of_a_good_run_within_the_limits(monkeypatch, capsys, tmp_path):
    status, out, decks = run_bench(monkeypatch, capsys, tmp_path, "op_tt")
    values = printed(out.out)
    low, high = limits()
    print(f"printed {values}")
    assert status == 0
    assert values == [49.97858, 49.97858]
    assert all(low <= each <= high for each in values)
    assert decks == [term.deck(HEADER, NETLIST, VDD)]


@pytest.mark.parametrize("case, says", [("missing", "current_n printed 0 times"), ("garbled", "current_p = 6.0025.71e-03 is not a number")])
def test_bench_fails_on_a_missing_or_garbled_value_and_prints_no_figure(monkeypatch, capsys, tmp_path, case, says):
    status, out, _ = run_bench(monkeypatch, capsys, tmp_path, case)
    print(f"{case}: status {status}, stderr {out.err.strip()}")
    assert status == 1
    assert out.out == ""
    lines = [line for line in out.err.splitlines() if line.startswith(f"{PROG}: ")]
    assert len(lines) == 1 and says in lines[0]


def replaced(text, name, value):
    """A canned output with one printed value changed."""
    lines = [f"{name} = {value}" if line.startswith(f"{name} = ") else line for line in text.splitlines()]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("name, value, message", [
    ("current_p", "0.000000e+00", "P draws 0 mA"), ("current_n", "-6.002571e-03", "N draws -6.003 mA"),
    ("drop_p", "-3.000000e-01", "P sits -300 mV under VDD"), ("drop_n", "0.000000e+00", "N sits 0 mV under VDD"),
    ("supply", "nan", "supply = nan is not a finite number")])
def test_judge_fails_on_a_current_or_drop_of_the_wrong_sign(name, value, message):
    text = replaced((TERM_CASES / "op_tt.out").read_text(), name, value)
    print(f"judging {name} = {value}")
    with pytest.raises((term.TermError, ngspice.SimulationError), match=message):
        term.judge(text)


@pytest.mark.parametrize("share, fails", [(1.0011, True), (1.0009, False), (0.9989, True), (0.9991, False)])
def test_judge_fails_where_vdd_feeds_more_or_less_than_both_sides(share, fails):
    # Both sides draw 12.005142 mA
    text = replaced((TERM_CASES / "op_tt.out").read_text(), "supply", f"{share * 1.2005142e-02:.7e}")
    print(f"judging a supply of {share} times both sides")
    if fails:
        with pytest.raises(term.TermError, match="VDD gives"):
            term.judge(text)
    else:
        assert len(term.judge(text)["r_ohm"]) == 2


def test_bench_refuses_arguments(capsys):
    assert term.main(["loop"]) == 2
    assert capsys.readouterr().err == f"{PROG}: usage: {PROG}\n"


def test_bench_fails_without_signoff_environment():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    print("running the bench without SIGNOFF_ variables")
    done = subprocess.run([sys.executable, "-m", "satlink.benches.term"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 2
    assert done.stdout == ""
    assert "is not set; signoff sets it" in done.stderr
