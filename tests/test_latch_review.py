# Tests of the latch review runs
import math
import re

import pytest

from satlink import SatlinkError, cells, corners
from satlink.benches import measure
from satlink.char import ngspice
from satlink.studies import latch_review as review

from common import CASES
from decks import control, multiplied

HEADER = "/review/header.spice"
BUFFER = "/review/satlink_buf_1.spice"
LATCH = "/review/satlink_latch_1.spice"
# Sample synthetic waves every picosecond, with edges of 20 ps
STEP_PS = 1.0
RAMP_PS = 20.0
PERIOD_PS = 1000 / review.DELAY_GHZ


def latch_nets(lines, name):
    """Nets of a latch instance by the latch's port names."""
    [line] = [line for line in lines if line.split()[:1] == [name]]
    words = line.split()
    assert words[-1] == review.LATCH
    return dict(zip(cells.circuit(review.LATCH).ports, words[1:-1]))


def buffers_into(lines, net):
    """Buffer instances whose Y is a net, by their nets."""
    ports = cells.circuit(review.BUFFER).ports
    found = [dict(zip(ports, line.split()[1:-1])) for line in lines if line.split()[-1:] == [review.BUFFER]]
    return [nets for nets in found if nets["Y"] == net]


def times(end_ps):
    return [1e-12 * STEP_PS * k for k in range(int(end_ps / STEP_PS) + 1)]


def square(time, transitions, first=-1.0, amplitude=0.3):
    """A differential wave that starts at first * amplitude and flips sign at each transition, crossing zero there with
    a linear edge of RAMP_PS."""
    values, half = [], 1e-12 * RAMP_PS / 2
    for t in time:
        sign = first
        for moment in transitions:
            if t >= moment + half:
                sign = -sign
            elif t > moment - half:
                sign = sign * (moment - t) / half
                break
            else:
                break
        values.append(amplitude * sign)
    return values


def put(table, true, complement, wave, common=1.0):
    table[true] = [common + value / 2 for value in wave]
    table[complement] = [common - value / 2 for value in wave]


def chain_table(lags, end_ps=12 * PERIOD_PS):
    """Stages 22 to 24 of a data chain, each starting low and following the 1.5 GHz clock after its own rising and
    falling lags in ps."""
    time = times(end_ps)
    table = {"time": time}
    edges = [200 + k * PERIOD_PS / 2 for k in range(int(end_ps / (PERIOD_PS / 2)) + 1)]
    for k, (rise, fall) in lags.items():
        moments = [1e-12 * (edge + (rise if number % 2 == 0 else fall)) for number, edge in enumerate(edges)]
        put(table, f"v(bd_{k})", f"v(bnd_{k})", square(time, moments))
    return table


def divider_table(prestage, total, end_ps=13 * PERIOD_PS, first_ps=500.0):
    """Waves like those of the review's divider deck at 1.5 GHz, by its probe names.

    prestage and total map "rising" (latch A) and "falling" (latch B) to a function from the clock edge's number to
    the delay in ps from that edge to the latch's CK - CK_N crossing, and to its Q crossing.
    """
    time = times(end_ps)
    names = [f"v({net})" for net in ("bc_24", "bnc_24", "qb", "qbn", "qa", "qan", "rep_y", "rep_y_n")]
    names += [f"v(x{latch}.{net})" for latch in ("la", "lb") for net in review.INNER]
    edges = [first_ps + k * PERIOD_PS / 2 for k in range(int((end_ps - first_ps) / (PERIOD_PS / 2)) + 1)]
    table = {"time": time}
    put(table, names[0], names[1], square(time, [1e-12 * edge for edge in edges]))

    # Switch each latch's CK at every clock edge, and its Q at each edge that opens it
    for opening, parity, inner, output, first in (("rising", 0, names[8:10], names[4:6], -1.0), ("falling", 1, names[10:12], names[2:4], 1.0)):
        inner_moments = [1e-12 * (edge + prestage[opening](number)) for number, edge in enumerate(edges)]
        put(table, *inner, square(time, inner_moments, first, 0.6))
        output_moments = [1e-12 * (edge + total[opening](number)) for number, edge in enumerate(edges) if number % 2 == parity]
        put(table, *output, square(time, output_moments))
    table[names[6]] = [1.2] * len(time)
    table[names[7]] = [0.84] * len(time)
    return table, names


def constant(value):
    return lambda number: value


def alternating(first, second):
    """Delays that alternate from one opening edge of a latch to its next."""
    return lambda number: first if (number // 2) % 2 == 0 else second


# Decks
@pytest.mark.parametrize("drive", [1, 2])
def test_transparent_deck_drives_the_latch_from_its_parallel_buffers(drive):
    print(f"writing the transparent deck behind a drive-{drive} buffer")
    text, names = review.transparent_deck(HEADER, BUFFER, LATCH, 1.2, review.DELAY_GHZ, drive)
    lines = text.splitlines()

    # Include both netlists, and repeat the last buffer without m=
    assert lines[0].startswith("* ")
    assert f".include {BUFFER}" in lines and f".include {LATCH}" in lines
    drivers = buffers_into(lines, "bd_24")
    assert len(drivers) == drive
    assert all(nets["A"] == "bd_23" and nets["A_N"] == "bnd_23" and nets["Y_N"] == "bnd_24" for nets in drivers)
    assert len(buffers_into(lines, "bd_23")) == 1
    assert multiplied(lines)[1] == []

    # Hold the latch transparent, loaded by a like latch
    dut, load = latch_nets(lines, "xdut"), latch_nets(lines, "xload")
    assert (dut["D"], dut["D_N"], dut["CLK"], dut["CLK_N"]) == ("bd_24", "bnd_24", "clk", "clk_n")
    assert (load["D"], load["D_N"]) == (dut["Q"], dut["Q_N"])
    assert "vclk clk 0 1.2" in lines and "vclk_n clk_n 0 0.84" in lines

    # Solve without KLU, limit every transient, and write D first
    assert "option klu" not in control(lines)
    ngspice.check_deck(text)
    assert names[:2] == ["v(bd_24)", "v(bnd_24)"]
    assert f"wrdata waves.txt {' '.join(names)}" in control(lines)


@pytest.mark.parametrize("drive", [0, True, 1.0])
def test_transparent_deck_refuses_a_drive_that_is_no_count(drive):
    print(f"writing the transparent deck with a drive of {drive!r}")
    with pytest.raises(review.ReviewError, match="no driver"):
        review.transparent_deck(HEADER, BUFFER, LATCH, 1.2, review.DELAY_GHZ, drive)


def test_divider_deck_held_keeps_the_bench_state_and_balanced_drops_it():
    print("writing the divider deck from a held and from the balanced state")
    held, names = review.divider_deck(HEADER, BUFFER, LATCH, 1.08, 2.0)
    balanced, _ = review.divider_deck(HEADER, BUFFER, LATCH, 1.08, 2.0, held=False)

    assert len([line for line in held.splitlines() if line.startswith(".ic ")]) == 1
    assert [line for line in balanced.splitlines() if line.startswith(".ic ")] == []
    for text in (held, balanced):
        lines = text.splitlines()
        assert "option klu" not in control(lines)
        assert not any(line.startswith("ikick") for line in lines)
        ngspice.check_deck(text)
        assert f"wrdata waves.txt {' '.join(names)}" in control(lines)

    # Keep the bench's probe order, then the inner clock nets
    assert names[:8] == ["v(bc_24)", "v(bnc_24)", "v(qb)", "v(qbn)", "v(qa)", "v(qan)", "v(rep_y)", "v(rep_y_n)"]
    assert names[8:] == ["v(xla.ck)", "v(xla.ck_n)", "v(xlb.ck)", "v(xlb.ck_n)"]


def test_divider_deck_kicks_latch_a_with_its_charge_at_its_time():
    print("writing a divider deck with a 2.5 fC kick at 0.6 ns")
    text, _ = review.divider_deck(HEADER, BUFFER, LATCH, 1.08, 2.0, held=False, kick=(2.5, 0.6))
    [line] = [line for line in text.splitlines() if line.startswith("ikick")]
    assert line.split()[1:3] == ["0", "qa"]

    # Integrate the pulse
    values = re.fullmatch(r"pwl\((.*)\)", " ".join(line.split()[3:])).group(1).split()
    points = [(ngspice.seconds(values[k]), float(values[k + 1])) for k in range(0, len(values), 2)]
    charge = sum((t2 - t1) * (i1 + i2) / 2 for (t1, i1), (t2, i2) in zip(points, points[1:]))
    assert charge == pytest.approx(2.5e-15, rel=1e-6)
    assert points[1][0] == pytest.approx(0.6e-9)
    assert points[-1][0] - points[1][0] == pytest.approx(review.KICK_PS * 1e-12)


# Buffer delay
@pytest.mark.parametrize("lags", [(25.0, 30.0), (30.0, 25.0)])
def test_stage_delay_keeps_each_edge_in_either_order(lags):
    print(f"reading a stage that lags its input by {lags} ps, rising and falling")
    rise, fall = lags
    table = chain_table({22: (0.0, 0.0), 23: (20.0, 20.0), 24: (20.0 + rise, 20.0 + fall)})

    delays = review.stage_delays(table, review.DELAY_GHZ, 24)

    assert delays == pytest.approx([rise, fall], abs=0.01)
    assert review.stage_delays(table, review.DELAY_GHZ, 23) == pytest.approx([20.0, 20.0], abs=0.01)


def test_stage_delay_fails_on_a_stage_that_never_crosses():
    print("reading a stage held low")
    table = chain_table({23: (0.0, 0.0), 24: (20.0, 20.0)})
    table["v(bd_24)"], table["v(bnd_24)"] = [0.9] * len(table["time"]), [1.2] * len(table["time"])

    with pytest.raises(review.ReviewError, match="stage 24"):
        review.stage_delays(table, review.DELAY_GHZ, 24)


@pytest.mark.parametrize("order", [0, 1])
def test_load_in_buffer_inputs_takes_the_greater_delays_in_either_order(order):
    print(f"taking the latch's load from delays in order {order}")
    one, latch, two = [22.2, 22.3], [26.5, 26.6], [29.5, 29.6]
    if order:
        one, latch, two = one[::-1], latch[::-1], two[::-1]

    assert review.load_in_inputs(one, latch, two) == pytest.approx(1 + (26.6 - 22.3) / (29.6 - 22.3))


def test_load_in_buffer_inputs_needs_two_inputs_slower_than_one():
    print("taking the latch's load where two inputs are no slower than one")
    assert review.load_in_inputs([22.0], [26.0], [22.001]) == pytest.approx(4001)
    with pytest.raises(review.ReviewError, match="no more than into one"):
        review.load_in_inputs([22.0], [26.0], [22.0])
    with pytest.raises(measure.MeasureError):
        review.load_in_inputs([22.0], [math.nan], [29.0])


# Clock breakdown
@pytest.mark.parametrize("order", [0, 1])
def test_clock_breakdown_takes_each_part_greatest_over_the_edges_in_either_order(order):
    print(f"breaking down a divider whose edges alternate in order {order}")
    pair = (40.0, 50.0) if order == 0 else (50.0, 40.0)
    prestage = {"rising": alternating(*pair), "falling": constant(30.0)}
    total = {"rising": constant(150.0), "falling": alternating(pair[0] + 100, pair[1] + 100)}
    table, names = divider_table(prestage, total)

    found = review.clock_breakdown(table, names, review.DELAY_GHZ)

    assert found["rising"] == pytest.approx({"prestage": 50.0, "core": 110.0, "total": 150.0}, abs=0.01)
    assert found["falling"] == pytest.approx({"prestage": 30.0, "core": 120.0, "total": 150.0}, abs=0.01)


@pytest.mark.parametrize("name, prestage, total, passes", [
    ("Q just inside half a period", 40.0, PERIOD_PS / 2 - 1, True),
    ("Q just past half a period", 40.0, PERIOD_PS / 2 + 1, False),
    ("CK just past half a period", PERIOD_PS / 2 + 1, PERIOD_PS / 2 - 5, False),
])
def test_clock_breakdown_bounds_each_step_by_half_a_clock_period(name, prestage, total, passes):
    print(f"breaking down a divider with {name}")
    table, names = divider_table({"rising": constant(prestage), "falling": constant(40.0)},
                                 {"rising": constant(total), "falling": constant(150.0)})
    if passes:
        assert review.clock_breakdown(table, names, review.DELAY_GHZ)["rising"]["total"] == pytest.approx(total, abs=0.01)
    else:
        with pytest.raises(review.ReviewError, match="within half a clock period"):
            review.clock_breakdown(table, names, review.DELAY_GHZ)


def test_clock_breakdown_fails_where_q_crosses_before_ck():
    print("breaking down a divider whose Q crosses before its CK")
    table, names = divider_table({"rising": constant(120.0), "falling": constant(40.0)},
                                 {"rising": constant(100.0), "falling": constant(150.0)})

    with pytest.raises(measure.MeasureError, match="before the input"):
        review.clock_breakdown(table, names, review.DELAY_GHZ)


def test_clock_breakdown_fails_where_the_clock_never_reaches_the_divider():
    print("breaking down a divider whose clock never crosses")
    table, names = divider_table({"rising": constant(40.0), "falling": constant(40.0)},
                                 {"rising": constant(150.0), "falling": constant(150.0)})
    table[names[0]], table[names[1]] = [0.84] * len(table["time"]), [1.2] * len(table["time"])

    with pytest.raises(review.ReviewError, match="never reached"):
        review.clock_breakdown(table, names, review.DELAY_GHZ)


# Balanced start
@pytest.mark.parametrize("latch, split_mv, passes", [("A", 9.99, True), ("A", 10.01, False), ("B", 9.99, True), ("B", 10.01, False)])
def test_balanced_start_bounds_each_latch_split(latch, split_mv, passes):
    print(f"starting with latch {latch}'s outputs {split_mv} mV apart")
    table, names = divider_table({"rising": constant(40.0), "falling": constant(40.0)},
                                 {"rising": constant(150.0), "falling": constant(150.0)}, end_ps=20)
    outputs = {"A": names[4:6], "B": names[2:4]}
    for other, (true, complement) in outputs.items():
        table[true][0], table[complement][0] = 0.916, 0.916 - (split_mv / 1000 if other == latch else 0.0005)

    if passes:
        level, split = review.balanced(table, names)
        assert split == pytest.approx(split_mv)
        assert level == pytest.approx(916 - (split_mv + 0.5) / 4)
    else:
        with pytest.raises(review.ReviewError, match="no balanced start"):
            review.balanced(table, names)


def test_balanced_start_refuses_a_level_that_is_no_number():
    print("starting with latch B's Q at nan")
    table, names = divider_table({"rising": constant(40.0), "falling": constant(40.0)},
                                 {"rising": constant(150.0), "falling": constant(150.0)}, end_ps=20)
    table[names[2]][0] = math.nan

    with pytest.raises(measure.MeasureError, match="v\\(qb\\) at the operating point"):
        review.balanced(table, names)


def test_early_splits_read_each_latch_at_the_clock_rising_crossings():
    print("reading both latches' splits at the clock's first rising crossings")
    table, names = divider_table({"rising": constant(40.0), "falling": constant(40.0)},
                                 {"rising": constant(150.0), "falling": constant(150.0)}, end_ps=4 * PERIOD_PS)
    for scale, (true, complement) in ((1.0, names[4:6]), (-2.0, names[2:4])):
        put(table, true, complement, [scale * 1e6 * t for t in table["time"]])

    found = review.early_splits(table, names)

    edges = [500 + k * PERIOD_PS for k in range(review.GROWTH_EDGES)]
    assert found["A"] == pytest.approx([1e-3 * edge for edge in edges], abs=1e-6)
    assert found["B"] == pytest.approx([-2e-3 * edge for edge in edges], abs=1e-6)
    with pytest.raises(review.ReviewError, match="rises 4 times"):
        review.early_splits(table, names, count=5)


# Least kick
def threshold(level, calls=None):
    def evaluate(charges):
        if calls is not None:
            calls.append(list(charges))
        return [charge >= level for charge in charges]
    return evaluate


@pytest.mark.parametrize("level", [0.37, 0.3163, 0.3162, 9.9, 0.0101])
def test_least_kick_brackets_the_threshold_in_its_fixed_count(level):
    print(f"bisecting a divider that starts from {level} fC")
    calls = []
    search = review.least_kick(threshold(level, calls))

    assert search.fails_fc < level <= search.starts_fc
    ratio = (review.MOST_KICK_FC / review.LEAST_KICK_FC) ** (1 / 2 ** review.KICK_STEPS)
    assert search.starts_fc / search.fails_fc == pytest.approx(ratio)
    assert calls[0] == [review.LEAST_KICK_FC, review.MOST_KICK_FC]
    assert len(calls) == 1 + review.KICK_STEPS
    assert len(search.tried) == 2 + review.KICK_STEPS


def test_least_kick_stops_where_an_end_already_decides():
    print("searching a divider that no kick starts, and one that the least kick starts")
    assert review.least_kick(threshold(20.0)) == review.Start(review.MOST_KICK_FC, None, {0.01: False, 10.0: False})
    assert review.least_kick(threshold(0.001)) == review.Start(None, review.LEAST_KICK_FC, {0.01: True, 10.0: True})


@pytest.mark.parametrize("evaluate, complaint", [
    (lambda charges: [1 for _ in charges], "not a start or a failure"),
    (lambda charges: [None for _ in charges], "not a start or a failure"),
    (lambda charges: [True], "1 verdicts for 2 kicks"),
])
def test_least_kick_fails_on_a_garbled_verdict(evaluate, complaint):
    print(f"searching with verdicts that fail with '{complaint}'")
    with pytest.raises(review.ReviewError, match=complaint):
        review.least_kick(evaluate)


@pytest.mark.parametrize("least, most, steps", [(0.0, 10.0, 8), (10.0, 10.0, 8), (0.01, 10.0, 0), (0.01, 10.0, True), (0.01, math.inf, 8)])
def test_least_kick_refuses_a_range_or_count_that_is_no_search(least, most, steps):
    print(f"searching from {least} to {most} fC in {steps!r} steps")
    with pytest.raises(SatlinkError):
        review.least_kick(threshold(1.0), least, most, steps)


# Printed figures and failures
def test_figure_prints_what_it_is_and_refuses_a_value_that_is_no_number():
    print("printing a figure and one holding nan")
    assert review.Figure("V3", "a buffer", (22.2, 22.25), "ps").line("tt") == "tt V3: a buffer: 22.20, 22.25 ps"
    assert review.Figure("V4", "a kick", (0.2996, 0.30781), "fC", ".4g").line("ss") == "ss V4: a kick: 0.2996, 0.3078 fC"
    with pytest.raises(measure.MeasureError):
        review.Figure("V3", "a buffer", (math.nan,), "ps").line("tt")


def test_reading_a_garbled_or_missing_waveform_fails(tmp_path):
    print("reading a canned waveform with a garbled line, one without a column and a missing one")
    _, names = review.transparent_deck(HEADER, BUFFER, LATCH, 1.2, review.DELAY_GHZ)
    (tmp_path / "waves.txt").write_text((CASES / "latch_review" / "garbled_waves.txt").read_text())
    with pytest.raises(ngspice.SimulationError, match="line 3 is not numbers"):
        review.read_transparent(tmp_path, review.DELAY_GHZ, names, 1.2)

    (tmp_path / "waves.txt").write_text((CASES / "latch_review" / "short_waves.txt").read_text())
    with pytest.raises(ngspice.SimulationError, match="v\\(bd_22\\) heads 0 columns"):
        review.read_transparent(tmp_path, review.DELAY_GHZ, names, 1.2)

    (tmp_path / "waves.txt").unlink()
    with pytest.raises(ngspice.SimulationError, match="no waveform file"):
        review.read_transparent(tmp_path, review.DELAY_GHZ, names, 1.2)


def netlists(folder, cells_present):
    folder.mkdir(parents=True, exist_ok=True)
    for cell in cells_present:
        (folder / f"{cell}.spice").write_text(f"* {cell}\n")
    return folder


@pytest.mark.parametrize("present", [[], [review.BUFFER], [review.LATCH]])
def test_a_missing_netlist_fails_in_one_line_under_the_command(tmp_path, capsys, present):
    print(f"running the review with only {present or 'no'} netlists")
    extracted = netlists(tmp_path / "extracted", present)

    assert review.main(["--corner", "tt", "--extracted", str(extracted), "--folder", str(tmp_path / "runs")]) == 1
    err = capsys.readouterr().err.splitlines()
    assert len(err) == 1
    assert err[0].startswith(f"{review.PROG}: no extracted netlist ")
    assert err[0].endswith(".spice; signoff extract writes it")


def test_a_failed_run_fails_in_one_line_under_the_command(tmp_path, capsys, monkeypatch):
    print("running the review with ngspice failing on every deck")
    extracted = netlists(tmp_path / "extracted", [review.BUFFER, review.LATCH])

    def failing(label, deck, folder, stream=None):
        ngspice.check_deck(deck)
        raise ngspice.SimulationError(f"ngspice failed in {folder}: no convergence")

    monkeypatch.setattr(ngspice, "simulate", failing)
    capsys.readouterr()
    assert review.main(["--corner", "ss", "--extracted", str(extracted), "--folder", str(tmp_path / "runs")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    [line] = captured.err.splitlines()
    assert re.fullmatch(rf"{re.escape(review.PROG)}: ngspice failed in .*: no convergence", line)


def test_a_corner_that_is_not_the_library_s_fails_in_one_line(capsys):
    print("running the review at corner nokit")
    with pytest.raises(SystemExit) as stopped:
        review.main(["--corner", "nokit"])
    assert stopped.value.code == 2
    [line] = capsys.readouterr().err.splitlines()
    assert line.startswith(f"{review.PROG}: argument --corner")


def test_the_start_up_frequencies_cover_every_corner():
    print("checking a start-up frequency for each corner")
    assert set(review.START_UP_GHZ) == set(corners.CORNERS)
