# Tests of the bench cross-checks
import math
import shutil
from pathlib import Path

import pytest

from satlink import cells, corners, fixture
from satlink.benches import cml, crosscheck, measure
from satlink.char import ngspice

from common import CASES, CELL
from decks import BIAS_NETLIST, BUFFER_NETLIST, HEADER, NETLIST, bias_load, check_chain_deck, control, instance, replaced, write_waves

FIGURES = ["swing_mv", "tail_ua", "delay_ps", "fmax_ghz"]
FMAX = 5.2336
FREQUENCIES = [round((1 - crosscheck.FMAX_MARGIN) * FMAX, 4), round((1 + crosscheck.FMAX_MARGIN) * FMAX, 4)]
# Swing of the long chain's last two stages at 0.95 and 1.05 fmax, in mV
PASSING = [(231.0, 230.0), (178.0, 176.0)]
# Read by hand from tests/cases/bench/buf_dc.out, the bench's DC run on the bias cell: swing, tail and steering at tt
SWING, TAIL, STEERING = 371.6873, 261.5377, 98.66453
# Read by hand from tests/cases/crosscheck/alone.out: one buffer's tail alone on the bias cell
ALONE = 262.2682


@pytest.fixture
def crosscheck_cases(cases):
    return cases / "crosscheck"


# Load a copy of build/signoff/satlink/spec/values.csv from a sign-off run
@pytest.fixture
def signoff_values(crosscheck_cases):
    return crosscheck_cases / "values_signoff_run.csv"


@pytest.fixture
def values_path(signoff_values, tmp_path):
    """The sign-off values with the swing, tail and steering at tt of the bench's DC run on the bias cell, since the
    sign-off run biased the buffer from the ideal loop."""
    text = signoff_values.read_text()
    for row, value in (("buf_swing,tt", SWING), ("buf_tail,tt", TAIL), ("buf_steering,tt", STEERING)):
        text = replaced(text, row, f"{value}")
    path = tmp_path / "values" / "values.csv"
    path.parent.mkdir()
    path.write_text(text)
    return path


@pytest.fixture
def netlist(tmp_path):
    """The buffer's netlist with the bias cell's beside it, as build/extracted holds them."""
    folder = tmp_path / "extracted"
    folder.mkdir()
    shutil.copy(BIAS_NETLIST, folder / f"{fixture.BIAS}.spice")
    return Path(shutil.copy(BUFFER_NETLIST, folder / f"{CELL}.spice"))


@pytest.fixture
def outputs(crosscheck_cases):
    return {name: (crosscheck_cases / f"{name}.out").read_text() for name in ("ring", "alone")}


@pytest.fixture
def chain_swings():
    return list(PASSING)


@pytest.fixture
def simulations(monkeypatch, outputs, chain_swings):
    """Answer each ngspice run with the canned output named by its folder, or write the chains' waves; record the decks."""
    decks = {}

    def run(deck, folder):
        folder = Path(folder)
        decks[folder.name] = deck
        if folder.parent.name == "chains":
            folder.mkdir(parents=True, exist_ok=True)
            frequency = float(folder.name.removeprefix("chain_"))
            before, last = chain_swings[FREQUENCIES.index(frequency)]
            write_waves(folder / "waves.txt", frequency, [last], crosscheck.LONG_CHAIN, before=lambda k, swing: before)
            return ""
        return outputs[folder.name]

    monkeypatch.setattr(ngspice, "run", run)
    return decks


def written(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def failing(results):
    return [figure for figure, _, _, _, ok in results if not ok]


def test_read_values_returns_rows_of_asked_corner(signoff_values):
    tt = crosscheck.read_values(signoff_values, "tt")
    assert tt["buf_swing"] == [359.2196]
    assert tt["buf_delay"] == [24.28335, 24.27599]
    assert tt["buf_steering"] == [98.87879]

    # Leave out the mismatch samples, whose where is not the corner alone
    assert "buf_swing_mismatch" not in tt
    assert crosscheck.read_values(signoff_values, "ss")["buf_fmax"] == [3.2034]


def test_read_values_of_missing_file_fails(tmp_path):
    with pytest.raises(crosscheck.CrossCheckError, match="run signoff first"):
        crosscheck.read_values(tmp_path / "values.csv", "tt")


@pytest.mark.parametrize("text", ["", "row,corner,value\nbuf_swing,tt,294.6\n", "name,where,number\nbuf_swing,tt,294.6\n"],
                         ids=["empty", "no_where", "no_row_no_value"])
def test_read_values_without_columns_fails(tmp_path, text):
    with pytest.raises(crosscheck.CrossCheckError, match="has no row, where and value columns"):
        crosscheck.read_values(written(tmp_path, text), "tt")


@pytest.mark.parametrize("line", ["buf_swing,tt,n/a,mV,layout", "buf_swing,tt,,mV,layout", 'buf_swing,tt,"359,2",mV,layout', "buf_swing,tt"],
                         ids=["word", "empty", "decimal_comma", "cut_short"])
def test_read_values_with_value_that_is_no_number_fails(signoff_values, tmp_path, line):
    # Garble the swing at tt
    text = signoff_values.read_text().replace("buf_swing,tt,359.2196,mV,layout", line)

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
    assert ring_lines[1:4] == [f".include {HEADER}", f".include {BUFFER_NETLIST}", f".include {BIAS_NETLIST}"]
    assert all(line in ring_lines for line in fixture.BiasCell("x77").lines)
    assert not [line for line in ring_lines if line in fixture.LINES]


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


def test_ring_deck_loads_each_net_with_wiring(ring_lines):
    for n in range(5):
        assert f"cw_r{n} r{n} 0 {cml.WIRING_FF}f" in ring_lines
        assert f"cw_rn{n} rn{n} 0 {cml.WIRING_FF}f" in ring_lines


def test_ring_deck_starts_ring_from_cml_levels(ring_lines):
    assert ".ic v(r0)=1.2 v(rn0)=0.84" in ring_lines


def test_ring_deck_measures_one_period(ring_lines):
    lines = control(ring_lines)

    assert "let ring = v(r0) - v(rn0)" in lines
    assert "meas tran ring_t1 when ring=0 rise=3" in lines
    assert "meas tran ring_t2 when ring=0 rise=4" in lines


def test_replica_deck_holds_loop_alone(replica_lines):
    assert replica_lines[0] == "* replica loop alone"
    assert f".include {HEADER}" in replica_lines
    assert all(line in replica_lines for line in fixture.LINES)
    assert not [line for line in replica_lines if line.endswith(CELL)]
    assert "print replica_difference replica_tail vbn" in control(replica_lines)


def alone_lines():
    return crosscheck.alone_deck(CELL, HEADER, NETLIST, BIAS_NETLIST, 1.2).splitlines()


def test_alone_deck_holds_one_cell_at_the_replicas_levels_on_the_bias_cell():
    lines = alone_lines()
    [cell] = [line for line in lines if line.endswith(f" {CELL}")]
    nets = dict(zip(cells.circuit(CELL).ports, cell.split()[1:-1]))
    print(cell)

    # Hold A at VDD and A_N at 0.70 VDD, and take the tail at the cell's own VSS
    assert lines[:4] == [f"* one {CELL} alone on {fixture.BIAS}", f".include {HEADER}", f".include {NETLIST}", f".include {BIAS_NETLIST}"]
    assert (nets["A"], nets["A_N"], nets["VBN"], nets["VDD"]) == ("VDD", "a_n", "VBN", "VDD")
    assert "va_n a_n 0 0.84" in lines
    assert f"vtail {nets['VSS']} VSS 0" in lines
    assert f"cw_y {nets['Y']} 0 5f" in lines and f"cw_yn {nets['Y_N']} 0 5f" in lines

    # Bias it from the bias cell of its netlist, through the wire
    assert all(line in lines for line in fixture.BiasCell("x77").lines)
    assert bias_load("\n".join(lines)) == (1, 1, 1)
    assert control(lines)[-4:] == ["op", "let tail = i(vtail)", "let replica_difference = v(xbias.rp) - v(xbias.rn)",
                                   "print tail replica_difference"]


def test_alone_deck_reads_the_bias_cell_from_its_own_netlist_alone():
    # Name a buffer's netlist that is never read
    print("writing the alone deck on a made-up buffer netlist and on a bias netlist without the bias cell")
    assert crosscheck.alone_deck(CELL, HEADER, "/nowhere/satlink_buf_1.spice", BIAS_NETLIST, 1.2)
    with pytest.raises(fixture.FixtureError, match="0 of the netlists hold satlink_bias_1"):
        crosscheck.alone_deck(CELL, HEADER, BIAS_NETLIST, BUFFER_NETLIST, 1.2)


def test_check_of_good_set_passes(simulations, values_path, netlist, tmp_path):
    results = crosscheck.check(CELL, "tt", values_path, netlist, tmp_path)

    assert [figure for figure, *_ in results] == FIGURES
    assert failing(results) == []

    # Compare with each row's worst and its second value
    assert [value for _, value, *_ in results] == [SWING, TAIL, 24.28335, FMAX]
    ohms = cells.circuit(CELL).device("R1").ohms
    swing = (2 * STEERING / 100 - 1) * TAIL * 1e-3 * ohms
    assert [ratio for _, _, _, ratio, _ in results] == pytest.approx([SWING / swing, TAIL / ALONE, 24.28335 / 25.0, 230 / 200])


def test_check_simulates_alone_ring_and_long_chains_around_fmax(simulations, values_path, netlist, tmp_path):
    print("running the crosscheck and recording its decks")
    crosscheck.check(CELL, "tt", values_path, netlist, tmp_path)

    chains = [f"chain_{frequency:g}" for frequency in FREQUENCIES]
    assert sorted(simulations) == sorted(["alone", "ring"] + chains)
    assert simulations["ring"].startswith("* ring of 5 ")

    # Bias each deck from the bias cell beside the buffer's netlist
    header = (tmp_path / "header.spice").resolve()
    beside = netlist.with_name(f"{fixture.BIAS}.spice")
    assert simulations["alone"] == crosscheck.alone_deck(CELL, header, netlist, beside, 1.2)
    assert simulations["ring"] == crosscheck.ring_deck(CELL, header, netlist, 1.2, [beside])
    for name in ["ring"] + chains:
        assert f".include {beside}" in simulations[name].splitlines()

    # Find both long chains at 0.95 and 1.05 fmax
    header = tmp_path / "header.spice"
    for name, frequency in zip(chains, FREQUENCIES):
        lines = simulations[name].splitlines()
        check_chain_deck(lines, frequency, crosscheck.LONG_CHAIN)

        # Check the corner header
        assert f".include {header.resolve()}" in lines
    assert header.read_text().splitlines() == ngspice.header(corners.corner("tt"))


@pytest.mark.parametrize("swings, ok", [
    ([(201.0, 200.1), (199.9, 199.8)], True),
    ([(200.5, 199.9), (150.0, 149.0)], False),
    ([(231.0, 230.0), (201.0, 200.1)], False),
    ([(200.5, 199.9), (201.0, 200.1)], False)],
    ids=["limit_met_below_missed_above", "just_under_below", "limit_reached_above", "both_wrong"])
def test_check_of_long_chain_needs_limit_below_and_not_above(simulations, chain_swings, values_path, netlist, tmp_path, swings, ok):
    chain_swings[:] = swings

    results = crosscheck.check(CELL, "tt", values_path, netlist, tmp_path)

    assert failing(results) == ([] if ok else ["fmax_ghz"])


@pytest.mark.parametrize("replica_mv, start_mv, said", [
    (1.2001 * 360, None, r"the bias cell's replica at the end of chain_4\.9719 is 432\.0 mV, \+20\.01%"),
    (0.9949 * 360, 360.0, r"the bias cell's replica, against its operating point, at the end of chain_4\.9719 is 358\.2 mV, -0\.51%")],
    ids=["regulation", "recovery"])
def test_check_of_long_chain_with_replica_off_fails(simulations, values_path, netlist, tmp_path, monkeypatch, replica_mv, start_mv, said):
    # Shift the replica's output in the written waves
    original = crosscheck.cml.read_chain

    def read_chain(folder, frequency, vdd, cells_in_chain, *arguments):
        write_waves(Path(folder) / "waves.txt", frequency, [230.0], cells_in_chain, replica_mv=replica_mv, start_mv=start_mv)
        return original(folder, frequency, vdd, cells_in_chain, *arguments)

    monkeypatch.setattr(crosscheck.cml, "read_chain", read_chain)

    with pytest.raises(fixture.FixtureError, match=said):
        crosscheck.check(CELL, "tt", values_path, netlist, tmp_path)


def test_check_with_stage_delay_half_bench_delay_gives_ratio_two(simulations, outputs, values_path, netlist, tmp_path):
    # Halve the ring period
    times = ngspice.values(outputs["ring"], ["ring_t1", "ring_t2"])
    half = times["ring_t1"] + (times["ring_t2"] - times["ring_t1"]) / 2
    outputs["ring"] = replaced(outputs["ring"], "ring_t2", f"{half:.6e}")

    results = crosscheck.check(CELL, "tt", values_path, netlist, tmp_path)

    assert failing(results) == ["delay_ps"]
    assert results[2][3] == pytest.approx(2 * 24.28335 / 25.0, rel=0.001)


def test_check_with_swing_twice_hand_value_fails(simulations, values_path, netlist, tmp_path):
    ohms = cells.circuit(CELL).device("R1").ohms
    swing = 2 * (2 * STEERING / 100 - 1) * TAIL * 1e-3 * ohms
    text = replaced(values_path.read_text(), "buf_swing,tt", f"{swing:.1f}")

    results = crosscheck.check(CELL, "tt", written(tmp_path, text), netlist, tmp_path)

    assert failing(results) == ["swing_mv"]
    assert results[0][3] == pytest.approx(2.0, rel=0.001)


def test_check_with_steering_that_halves_hand_value_fails(simulations, values_path, netlist, tmp_path):
    # Halve 2s - 1
    halved = 50 * (1 + (2 * STEERING / 100 - 1) / 2)
    text = replaced(values_path.read_text(), "buf_steering,tt", f"{halved:.4f}")
    ohms = cells.circuit(CELL).device("R1").ohms
    print(f"steering {halved:.4f}% against {STEERING}%")

    results = crosscheck.check(CELL, "tt", written(tmp_path, text), netlist, tmp_path)

    assert failing(results) == ["swing_mv"]
    assert results[0][3] == pytest.approx(2 * SWING / ((2 * STEERING / 100 - 1) * TAIL * 1e-3 * ohms), rel=0.001)


def test_check_with_steering_of_one_half_fails(simulations, values_path, netlist, tmp_path):
    text = replaced(values_path.read_text(), "buf_steering,tt", "50")

    with pytest.raises(crosscheck.CrossCheckError, match="expected value 0.0 is not positive"):
        crosscheck.check(CELL, "tt", written(tmp_path, text), netlist, tmp_path)


@pytest.mark.parametrize("tail, ok", [(1.0499 * ALONE, True), (1.0501 * ALONE, False), (0.9501 * ALONE, True), (0.9499 * ALONE, False)])
def test_check_holds_tail_within_five_percent_of_one_cell_alone(simulations, values_path, netlist, tmp_path, tail, ok):
    # Move the swing with the tail, so that only the tail disagrees
    text = replaced(values_path.read_text(), "buf_tail,tt", f"{tail:.4f}")
    text = replaced(text, "buf_swing,tt", f"{SWING * tail / TAIL:.4f}")
    print(f"tail {tail:.4f} uA against {ALONE} uA alone")

    results = crosscheck.check(CELL, "tt", written(tmp_path, text), netlist, tmp_path)

    assert failing(results) == ([] if ok else ["tail_ua"])


@pytest.mark.parametrize("difference, said", [("2.879640e-01", r"288\.0 mV, -20\.01%"), ("4.320360e-01", r"432\.0 mV, \+20\.01%")])
def test_check_with_bias_cell_off_target_with_one_cell_fails(simulations, outputs, values_path, netlist, tmp_path, difference, said):
    print(f"the bias cell's replica at {difference} V with one cell")
    outputs["alone"] = replaced(outputs["alone"], "replica_difference", difference)

    with pytest.raises(fixture.FixtureError, match=f"the bias cell's replica with one cell is {said} from its target 360.0 mV"):
        crosscheck.check(CELL, "tt", values_path, netlist, tmp_path)
    assert list(simulations) == ["alone"]


@pytest.mark.parametrize("difference", ["3.420360e-01", "3.779640e-01"])
def test_check_with_bias_cell_just_inside_its_target_with_one_cell_passes(simulations, outputs, values_path, netlist, tmp_path, difference):
    print(f"the bias cell's replica at {difference} V with one cell")
    outputs["alone"] = replaced(outputs["alone"], "replica_difference", difference)

    assert failing(crosscheck.check(CELL, "tt", values_path, netlist, tmp_path)) == []


def test_check_without_steering_row_fails(simulations, values_path, netlist, tmp_path):
    text = "\n".join(line for line in values_path.read_text().splitlines() if not line.startswith("buf_steering,")) + "\n"

    with pytest.raises(crosscheck.CrossCheckError, match="no buf_steering figure"):
        crosscheck.check(CELL, "tt", written(tmp_path, text), netlist, tmp_path)

    assert simulations == {}


def test_check_at_ss_fails(simulations, values_path, netlist, tmp_path):
    with pytest.raises(crosscheck.CrossCheckError, match="hold at tt"):
        crosscheck.check(CELL, "ss", values_path, netlist, tmp_path)

    assert simulations == {}


def test_check_at_unknown_corner_fails(simulations, values_path, netlist, tmp_path):
    with pytest.raises(KeyError, match="nokit"):
        crosscheck.check(CELL, "nokit", values_path, netlist, tmp_path)

    assert simulations == {}


def test_main_prints_each_figure_and_passes(simulations, values_path, netlist, tmp_path, capsys):
    arguments = [CELL, "--values", str(values_path), "--netlist", str(netlist), "--folder", str(tmp_path)]

    assert crosscheck.main(arguments) == 0

    printed = capsys.readouterr()
    lines = printed.out.splitlines()
    assert len(lines) == 6

    # Name the run that the figures come from
    assert lines.pop(0) == f"crosscheck: {CELL} tt, the figures of the sign-off run in {values_path} on {netlist}"
    for line, figure in zip(lines, FIGURES):
        assert line.startswith(f"crosscheck: {CELL} tt {figure} = ")
        assert line.endswith(", agrees")
    assert lines[-1] == "crosscheck: 4 passed, 0 failed"
    assert "python -m satlink.benches.crosscheck" not in printed.err


def test_main_with_one_figure_disagreeing_fails(simulations, chain_swings, values_path, netlist, tmp_path, capsys):
    chain_swings[:] = [(231.0, 230.0), (201.0, 200.1)]

    assert crosscheck.main([CELL, "--values", str(values_path), "--netlist", str(netlist), "--folder", str(tmp_path)]) == 1

    printed = capsys.readouterr()
    lines = printed.out.splitlines()
    assert lines[4].startswith(f"crosscheck: {CELL} tt fmax_ghz = 5.2336 against 230 mV at 4.9719 GHz, 200 mV at 5.4953 GHz, {crosscheck.LONG_CHAIN} cells")
    assert lines[4].endswith(", DISAGREES")
    assert lines[-1] == "crosscheck: 3 passed, 1 failed"
    assert printed.err.splitlines()[-1] == f"python -m satlink.benches.crosscheck: {CELL}: 1 of 4 figures disagree at tt: fmax_ghz"


def test_main_without_values_file_fails_with_message(simulations, tmp_path, capsys):
    values = tmp_path / "values.csv"

    assert crosscheck.main([CELL, "--values", str(values), "--folder", str(tmp_path)]) == 1
    printed = capsys.readouterr()
    assert printed.err == f"python -m satlink.benches.crosscheck: {CELL}: no {values}; run signoff first\n"
    assert printed.out == ""
    assert simulations == {}


# The bias cell's hand checks

BIAS_CASES = CASES / "bias"


@pytest.mark.parametrize("zeta", [0.4, 0.5, 0.7])
def test_second_order_overshoot_of_a_margin_is_that_of_its_damping(zeta):
    margin = math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))
    assert crosscheck.second_order_overshoot(margin) == pytest.approx(100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2)), rel=1e-6)


def test_second_order_overshoot_falls_as_the_margin_grows():
    assert crosscheck.second_order_overshoot(45) > crosscheck.second_order_overshoot(65) > crosscheck.second_order_overshoot(80)


@pytest.mark.parametrize("margin", [0, -4.0, 90, float("nan")])
def test_second_order_overshoot_of_a_margin_out_of_range_fails(margin):
    with pytest.raises((measure.MeasureError, crosscheck.CrossCheckError)):
        crosscheck.second_order_overshoot(margin)


@pytest.mark.parametrize("overshoot, ok", [(0.64 * 4.34, False), (0.66 * 4.34, True), (1.34 * 4.34, True), (1.36 * 4.34, False)])
def test_overshoot_agrees_within_its_tolerance_only(overshoot, ok):
    assert crosscheck.agree(overshoot, 4.34, crosscheck.OVERSHOOT_TOLERANCE)[0] == ok


def test_bias_schematic_feeds_each_branch_through_its_own_source():
    lines = crosscheck.bias_schematic()
    for name in crosscheck.BIAS_BRANCHES:
        assert f"v{name.lower()} VDD vdd_{name.lower()} 0" in lines
    devices = [line for line in lines if line.startswith("X")]
    # Only gates and bodies stay on VDD itself, and no tap is left
    assert not [line for line in devices if "tap1" in line or " sub! " in line or " well " in line]


def test_bias_schematic_without_a_branch_fails(monkeypatch):
    monkeypatch.setattr(crosscheck, "BIAS_BRANCHES", crosscheck.BIAS_BRANCHES + ["MNOSUCH"])
    with pytest.raises(crosscheck.CrossCheckError, match="no device MNOSUCH"):
        crosscheck.bias_schematic()


def test_check_bias_fails_on_a_log_without_phase_margins(tmp_path):
    (tmp_path / "bias" / "tt").mkdir(parents=True)
    (tmp_path / "bias_loop" / "tt").mkdir(parents=True)
    # tests/cases/bias/bias_tt.out is the bias bench's log at tt
    (tmp_path / "bias" / "tt" / "command.log").write_text((BIAS_CASES / "bias_tt.out").read_text())
    (tmp_path / "bias_loop" / "tt" / "command.log").write_text("phase_margin_deg = 65.5\n")
    with pytest.raises(crosscheck.CrossCheckError, match="1 phase margins, not one a load end"):
        crosscheck.check_bias(tmp_path, tmp_path / "run")


def test_check_bias_fails_without_its_logs(tmp_path):
    with pytest.raises(crosscheck.CrossCheckError, match="no bench log"):
        crosscheck.check_bias(tmp_path, tmp_path / "run")


def test_check_bias_reads_the_benches_logs_of_a_run(tmp_path, monkeypatch):
    # tests/cases/bias holds the two bias benches' logs at tt; the simulations are replaced by fixed outputs
    for bench in ("bias", "bias_loop"):
        (tmp_path / bench / "tt").mkdir(parents=True)
        (tmp_path / bench / "tt" / "command.log").write_text((BIAS_CASES / f"{bench}_tt.out").read_text())
    branches = "\n".join(f"branch_{name.lower()} = {value}" for name, value in zip(crosscheck.BIAS_BRANCHES, [20e-6, 18e-6, 60e-6, 11e-6, 33e-6, 11e-6, 11.16e-6]))

    def simulate(label, deck, folder, stream=None):
        return f"vbn = 0.470\nsupply = 164.16e-6\n{branches}\n" if "schematic" in label else "replica_difference = 0.36\nreplica_tail = 1e-4\nvbn = 0.4672\n"

    monkeypatch.setattr(ngspice, "simulate", simulate)
    results = crosscheck.check_bias(tmp_path, tmp_path / "run")
    assert [name for name, *_ in results] == ["vbn_mv tt", "supply_ua tt", "overshoot_light_pct tt", "vbn_mv ss"]
    assert all(ok for *_, ok in results)


# The termination's hand check

TERM_CASES = CASES / "term"


@pytest.fixture
def term_spec(tmp_path):
    """A spec folder with the term bench's logs of a sign-off run at tt and ss."""
    for corner in ("tt", "ss"):
        (tmp_path / "term" / corner).mkdir(parents=True)
        # tests/cases/term/bench_tt.out and bench_ss.out are the term bench's logs on the extracted cell
        (tmp_path / "term" / corner / "command.log").write_text((TERM_CASES / f"bench_{corner}.out").read_text())
    return tmp_path


def test_rppd_figures_are_the_kits_at_each_corner():
    tt, ss = (crosscheck.rppd_figures(corners.corner(name)) for name in ("tt", "ss"))
    print(f"tt {tt}, ss {ss}")
    assert (tt["sheet"], ss["sheet"]) == (260.0, 286.0)
    assert tt["head"] == pytest.approx(35.0) and tt["gain"] == pytest.approx(0.012)
    assert (tt["tc1"], tt["tc2"], tt["tc1rc"]) == (170e-6, 0.4e-6, -950e-6)


@pytest.mark.parametrize("corner, ohms", [("tt", 49.97858), ("ss", 54.59544)])
def test_rppd_ohms_of_ten_um_by_1655_is_the_models_within_a_tenth_of_a_percent(corner, ohms):
    # The bench's figures at each corner, from tests/cases/term/op_tt.out and op_ss.out
    found = crosscheck.rppd_ohms(10.0, 1.655, crosscheck.rppd_figures(corners.corner(corner)), corners.corner(corner).temp)
    print(f"{corner}: hand {found:.4f} ohm against the model's {ohms}")
    assert found == pytest.approx(ohms, rel=1e-3)


def test_rppd_ohms_of_the_buffers_load_is_the_models():
    # ngspice gives 1460.318 ohm for w = 0.5 um, l = 2.6 um at tt and 27 C, with the width gain counted twice
    found = crosscheck.rppd_ohms(0.5, 2.6, crosscheck.rppd_figures(corners.corner("tt")), crosscheck.NOMINAL_C)
    print(f"hand {found:.3f} ohm")
    assert found == pytest.approx(1460.318, rel=1e-4)


def test_check_term_passes_both_sides_at_both_corners(term_spec):
    results = crosscheck.check_term(term_spec)
    print("\n".join(f"{name} = {value}: {ratio:.4f}" for name, value, _, ratio, _ in results))
    assert [name for name, *_ in results] == ["r_ohm P tt", "r_ohm N tt", "r_ohm P ss", "r_ohm N ss"]
    assert all(ok for *_, ok in results)
    assert all(ratio == pytest.approx(1.0, abs=1e-3) for _, _, _, ratio, _ in results)


@pytest.mark.parametrize("order", [(2.0, 1.0), (1.0, 2.0)])
def test_check_term_fails_the_side_that_is_twice_its_hand_value(term_spec, order):
    path = term_spec / "term" / "tt" / "command.log"
    path.write_text("".join(f"r_ohm = {scale * 49.97858}\n" for scale in order))
    results = crosscheck.check_term(term_spec)
    failed = [name for name, *_, ok in results if not ok]
    print(f"scales {order}: failed {failed}")
    assert failed == ["r_ohm P tt" if order[0] == 2.0 else "r_ohm N tt"]


@pytest.mark.parametrize("share, ok", [(1.0201, False), (1.0199, True), (0.9799, False), (0.9801, True)])
def test_check_term_holds_each_side_within_two_percent(term_spec, share, ok):
    expected = crosscheck.rppd_ohms(10.0, 1.655, crosscheck.rppd_figures(corners.corner("ss")), 125)
    (term_spec / "term" / "ss" / "command.log").write_text(f"r_ohm = {expected}\nr_ohm = {share * expected}\n")
    results = crosscheck.check_term(term_spec)
    print(f"N at ss {share} of its hand value: {results[-1][4]}")
    assert results[-1][0] == "r_ohm N ss" and results[-1][4] == ok
    assert all(each[4] for each in results[:-1])


@pytest.mark.parametrize("text, says", [("r_ohm = 49.98\n", "prints 1 r_ohm figures"), ("", "prints 0 r_ohm figures"),
                                        ("r_ohm = 49.98\nr_ohm = 4e.1\n", "is no figure")])
def test_check_term_fails_on_a_log_without_both_sides(term_spec, text, says):
    (term_spec / "term" / "ss" / "command.log").write_text(text)
    print(f"reading a log of {text!r}")
    with pytest.raises(crosscheck.CrossCheckError, match=says):
        crosscheck.check_term(term_spec)


def test_check_term_fails_without_its_logs(tmp_path):
    with pytest.raises(crosscheck.CrossCheckError, match="no bench log"):
        crosscheck.check_term(tmp_path)


def test_rppd_figures_fail_without_the_kits_model(tmp_path, monkeypatch):
    monkeypatch.setattr(crosscheck, "RES_MODELS", tmp_path)
    with pytest.raises(crosscheck.CrossCheckError, match="no kit model file"):
        crosscheck.rppd_figures(corners.corner("tt"))


def test_rppd_figures_fail_on_a_model_without_its_sheet(tmp_path, monkeypatch):
    (tmp_path / "cornerRES.lib").write_text(".LIB res_typ\n.param rsh_rhigh = 1360\n.ENDL res_typ\n")
    (tmp_path / "resistors_mod.lib").write_text((crosscheck.RES_MODELS / "resistors_mod.lib").read_text())
    monkeypatch.setattr(crosscheck, "RES_MODELS", tmp_path)
    with pytest.raises(crosscheck.CrossCheckError, match="gives rsh_rppd 0 times"):
        crosscheck.rppd_figures(corners.corner("tt"))


def test_main_of_the_termination_prints_four_comparisons(term_spec, capsys):
    assert crosscheck.main(["satlink_term_1", "--values", str(term_spec)]) == 0
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    assert lines[0] == f"crosscheck: satlink_term_1 tt and ss, the figures of the sign-off run in {term_spec} against the kit's rppd model"
    assert lines[1].startswith("crosscheck: satlink_term_1 r_ohm P tt = 49.9786 against 260 ohm/sq over 1.655 by 10 um")
    assert lines[-1] == "crosscheck: 4 passed, 0 failed"
