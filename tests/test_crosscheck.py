# Tests of the bench cross-checks
import math
from pathlib import Path

import pytest

from satlink import cells, corners
from satlink.benches import cml, crosscheck, measure
from satlink.char import ngspice

from common import CELL
from decks import HEADER, NETLIST, check_square_chains, control, instance, replaced

FIGURES = ["swing_mv", "tail_ua", "delay_ps", "fmax_ghz"]


@pytest.fixture
def crosscheck_cases(cases):
    return cases / "crosscheck"


# Load a copy of build/signoff/satlink/spec/values.csv from a sign-off run
@pytest.fixture
def values_path(crosscheck_cases):
    return crosscheck_cases / "values_signoff_run.csv"


@pytest.fixture
def outputs(crosscheck_cases):
    return {name: (crosscheck_cases / f"{name}.out").read_text() for name in ("ring", "square")}


@pytest.fixture
def simulations(monkeypatch, outputs):
    """Answer each ngspice run with the canned output named by its folder; record the decks."""
    decks = {}

    def run(deck, folder):
        decks[Path(folder).name] = deck
        return outputs[Path(folder).name]

    monkeypatch.setattr(ngspice, "run", run)
    return decks


def stop_ns(lines):
    [line] = [line for line in control(lines) if line.startswith("tran ")]
    return float(line.split()[2].removesuffix("n"))


def written(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def failing(results):
    return [figure for figure, _, _, _, ok in results if not ok]


def test_read_values_returns_rows_of_asked_corner(values_path):
    assert crosscheck.read_values(values_path, "tt") == {
        "buf_swing": [294.6], "buf_tail": [209.0], "buf_delay": [25.98, 25.95], "buf_fmax": [7.338]}
    assert crosscheck.read_values(values_path, "ss") == {
        "buf_swing": [264.9], "buf_tail": [182.2], "buf_delay": [29.13], "buf_fmax": [5.729]}


def test_read_values_of_missing_file_fails(tmp_path):
    with pytest.raises(crosscheck.CrossCheckError, match="run signoff first"):
        crosscheck.read_values(tmp_path / "values.csv", "tt")


@pytest.mark.parametrize("text", ["", "row,corner,value\nbuf_swing,tt,294.6\n", "name,where,number\nbuf_swing,tt,294.6\n"],
                         ids=["empty", "no_where", "no_row_no_value"])
def test_read_values_without_columns_fails(tmp_path, text):
    with pytest.raises(crosscheck.CrossCheckError, match="has no row, where and value columns"):
        crosscheck.read_values(written(tmp_path, text), "tt")


@pytest.mark.parametrize("line", ["buf_swing,tt,n/a,mV,layout", "buf_swing,tt,,mV,layout", 'buf_swing,tt,"294,6",mV,layout', "buf_swing,tt"],
                         ids=["word", "empty", "decimal_comma", "cut_short"])
def test_read_values_with_value_that_is_no_number_fails(values_path, tmp_path, line):
    # Garble the swing at tt
    text = values_path.read_text().replace("buf_swing,tt,294.6,mV,layout", line)

    with pytest.raises(crosscheck.CrossCheckError, match="buf_swing = .* is not a number"):
        crosscheck.read_values(written(tmp_path, text), "tt")


@pytest.mark.parametrize("values", [[25.98, 25.95], [25.95, 25.98]])
def test_worst_picks_highest_and_lowest(values):
    rows = {"buf_delay": values}

    assert crosscheck.worst(rows, "buf_delay", max) == 25.98
    assert crosscheck.worst(rows, "buf_delay", min) == 25.95


def test_worst_of_missing_row_fails():
    with pytest.raises(crosscheck.CrossCheckError, match="no buf_fmax figure"):
        crosscheck.worst({"buf_delay": [25.98]}, "buf_fmax", min)


@pytest.mark.parametrize("measured, expected, ok", [
    (100.0, 100.0, True), (115.0, 100.0, True), (115.01, 100.0, False), (84.99, 100.0, False),
    (200.0, 100.0, False), (50.0, 100.0, False)])
def test_agree_within_fifteen_percent(measured, expected, ok):
    assert crosscheck.agree(measured, expected) == (ok, pytest.approx(measured / expected))


@pytest.mark.parametrize("measured", [125.0, 75.0])
def test_agree_takes_limit_of_exact_tolerance_as_agreeing(measured):
    assert crosscheck.agree(measured, 100.0, tolerance=0.25) == (True, measured / 100.0)


def test_agree_takes_lower_limit_as_agreeing():
    assert crosscheck.agree(85.0, 100.0) == (True, pytest.approx(0.85))


@pytest.mark.parametrize("expected", [0.0, -100.0])
def test_agree_with_expected_value_not_positive_fails(expected):
    with pytest.raises(crosscheck.CrossCheckError, match="is not positive"):
        crosscheck.agree(100.0, expected)


@pytest.mark.parametrize("measured, expected", [(math.nan, 100.0), (100.0, math.nan)])
def test_agree_with_nan_fails(measured, expected):
    with pytest.raises(measure.MeasureError, match="is not a finite number"):
        crosscheck.agree(measured, expected)


def test_ring_deck_starts_with_title_and_includes(ring_lines):
    assert ring_lines[0] == f"* ring of 5 {CELL}"
    assert ring_lines[1:3] == [f".include {HEADER}", f".include {NETLIST}"]
    assert all(line in ring_lines for line in corners.FIXTURE)


def test_ring_deck_chains_five_stages_and_crosses_last(ring_lines):
    stages = [line.split()[0] for line in ring_lines if line.startswith("xring")]
    assert stages == [f"xring{n}" for n in range(5)]

    # Follow each stage into the next
    for n in range(4):
        this, following = instance(ring_lines, f"xring{n}"), instance(ring_lines, f"xring{n + 1}")
        assert (this["Y"], this["Y_N"]) == (following["A"], following["A_N"])

    # Check the single inversion
    first, last = instance(ring_lines, "xring0"), instance(ring_lines, "xring4")
    assert (first["A"], first["A_N"]) == ("r0", "rn0")
    assert (last["Y"], last["Y_N"]) == ("rn0", "r0")
    assert "xring4 r4 rn4 rn0 r0 VBN VDD VSS satlink_buf_1" in ring_lines


def test_ring_deck_loads_each_net_with_wiring(ring_lines):
    for n in range(5):
        assert f"cw_r{n} r{n} 0 {cml.WIRING_FF}f" in ring_lines
        assert f"cw_rn{n} rn{n} 0 {cml.WIRING_FF}f" in ring_lines


def test_ring_deck_starts_ring_from_cml_levels(ring_lines):
    assert ".ic v(r0)=1.2 v(rn0)=0.864" in ring_lines


def test_ring_deck_measures_one_period(ring_lines):
    lines = control(ring_lines)

    assert "let ring = v(r0) - v(rn0)" in lines
    assert "meas tran ring_t1 when ring=0 rise=3" in lines
    assert "meas tran ring_t2 when ring=0 rise=4" in lines


def test_square_deck_drives_one_chain_per_frequency(square_lines):
    check_square_chains(square_lines, "s", [9.0, 11.0])


@pytest.mark.parametrize("frequencies", [[9.0, 11.0], [11.0, 9.0]])
def test_square_deck_runs_twenty_periods_of_slowest_after_settling(frequencies):
    lines = crosscheck.square_deck(CELL, HEADER, NETLIST, 1.2, frequencies).splitlines()

    assert stop_ns(lines) == pytest.approx(cml.SETTLE_NS + 20 / 9.0, abs=1e-4)

    # Measure from settling to the stop
    window = [line for line in control(lines) if line.startswith("meas tran ")]
    assert len(window) == 8
    assert all(line.endswith(f"from={cml.SETTLE_NS}n to={stop_ns(lines):.4f}n") for line in window)


def test_check_of_good_set_passes(simulations, values_path, tmp_path):
    results = crosscheck.check(CELL, "tt", values_path, NETLIST, tmp_path)

    assert [figure for figure, *_ in results] == FIGURES
    assert failing(results) == []

    # Compare with each row's worst
    assert [value for _, value, *_ in results] == [294.6, 209.0, 25.98, 7.338]
    ohms = cells.circuit(CELL).device("R1").ohms
    assert [ratio for _, _, _, ratio, _ in results] == pytest.approx(
        [294.6 / (209 * ohms / 1000), 209 / 224, 25.98 / 25.0, 265 / 200])


def test_check_simulates_ring_and_square_waves_around_fmax(simulations, values_path, tmp_path):
    crosscheck.check(CELL, "tt", values_path, NETLIST, tmp_path)

    assert simulations.keys() == {"ring", "square"}
    assert simulations["ring"].startswith("* ring of 5 ")

    # Find both square-wave sources
    low, high = cml.levels(1.2)
    lines = simulations["square"].splitlines()
    for n, frequency in enumerate([0.9 * 7.338, 1.1 * 7.338]):
        assert f"va_s{n} a_s{n} 0 {cml.square(low, high, frequency)[0]}" in lines

    # Check the corner header
    header = tmp_path / "header.spice"
    assert f".include {header.resolve()}" in lines
    assert header.read_text().splitlines() == ngspice.header(corners.corner("tt"))


@pytest.mark.parametrize("output, changes, figure", [
    ("ring", {"ring_t2": "7.420000e-10"}, "delay_ps"),
    ("square", {"s1y_pp": "2.000000e-01", "s1yn_pp": "2.100000e-01"}, "fmax_ghz"),
    ("square", {"s0yn_pp": "1.999000e-01"}, "fmax_ghz")],
    ids=["stage_delay_half_bench_delay", "swing_at_1.1_fmax_reaches_limit", "swing_at_0.9_fmax_under_limit"])
def test_check_with_simulation_disagreeing_fails_its_figure(simulations, outputs, values_path, tmp_path, output, changes, figure):
    for name, value in changes.items():
        outputs[output] = replaced(outputs[output], name, value)

    results = crosscheck.check(CELL, "tt", values_path, NETLIST, tmp_path)

    assert failing(results) == [figure]


def test_check_with_swing_at_limit_below_fmax_passes(simulations, outputs, values_path, tmp_path):
    outputs["square"] = replaced(outputs["square"], "s0yn_pp", "2.000000e-01")

    results = crosscheck.check(CELL, "tt", values_path, NETLIST, tmp_path)

    assert failing(results) == []


def test_check_with_stage_delay_half_bench_delay_gives_ratio_two(simulations, outputs, values_path, tmp_path):
    # Shorten the ring period
    outputs["ring"] = replaced(outputs["ring"], "ring_t2", "7.420000e-10")

    results = crosscheck.check(CELL, "tt", values_path, NETLIST, tmp_path)

    assert results[2][3] == pytest.approx(2.0, rel=0.01)


def test_check_with_swing_twice_tail_times_load_fails(simulations, values_path, tmp_path):
    swing = 2 * 209e-6 * cells.circuit(CELL).device("R1").ohms * 1e3
    text = replaced(values_path.read_text(), "buf_swing,tt", f"{swing:.1f}")

    results = crosscheck.check(CELL, "tt", written(tmp_path, text), NETLIST, tmp_path)

    assert failing(results) == ["swing_mv"]
    assert results[0][3] == pytest.approx(2.0, rel=0.001)


def test_check_with_tail_half_reference_fails(simulations, values_path, tmp_path):
    # Halve tail and swing together
    text = replaced(values_path.read_text(), "buf_tail,tt", "112")
    text = replaced(text, "buf_swing,tt", "147.3")

    results = crosscheck.check(CELL, "tt", written(tmp_path, text), NETLIST, tmp_path)

    assert failing(results) == ["tail_ua"]


def test_check_at_ss_fails(simulations, values_path, tmp_path):
    with pytest.raises(crosscheck.CrossCheckError, match="hold at tt"):
        crosscheck.check(CELL, "ss", values_path, NETLIST, tmp_path)

    assert simulations == {}


def test_check_at_unknown_corner_fails(simulations, values_path, tmp_path):
    with pytest.raises(KeyError, match="nokit"):
        crosscheck.check(CELL, "nokit", values_path, NETLIST, tmp_path)

    assert simulations == {}


def test_main_prints_each_figure_and_passes(simulations, values_path, tmp_path, capsys):
    arguments = [CELL, "--values", str(values_path), "--netlist", NETLIST, "--folder", str(tmp_path)]

    assert crosscheck.main(arguments) == 0

    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 5
    for line, figure in zip(lines, FIGURES):
        assert line.startswith(f"crosscheck: {CELL} tt {figure} = ")
        assert line.endswith(", agrees")
    assert lines[-1] == "crosscheck: 4 passed, 0 failed"


def test_main_with_one_figure_disagreeing_fails(simulations, outputs, values_path, tmp_path, capsys):
    outputs["ring"] = replaced(outputs["ring"], "ring_t2", "7.420000e-10")

    assert crosscheck.main([CELL, "--values", str(values_path), "--folder", str(tmp_path)]) == 1

    lines = capsys.readouterr().out.splitlines()
    assert lines[2].startswith(f"crosscheck: {CELL} tt delay_ps = 25.98 against ring period / 10 (13.0 ps): ratio 1.998")
    assert lines[2].endswith(", DISAGREES")
    assert lines[-1] == "crosscheck: 3 passed, 1 failed"


def test_main_without_values_file_fails_with_message(simulations, tmp_path, capsys):
    values = tmp_path / "values.csv"

    assert crosscheck.main([CELL, "--values", str(values), "--folder", str(tmp_path)]) == 1
    assert capsys.readouterr().out == f"crosscheck: {CELL}: no {values}; run signoff first\n"
    assert simulations == {}
