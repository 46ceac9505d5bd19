# Tests of the multiplexer's cross-check
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from satlink import cells, fixture
from satlink.benches import cml, crosscheck, measure, mux2

from common import CASES
from decks import BIAS_NETLIST, BUFFER_NETLIST, HEADER, control

MUX = "satlink_mux2_1"
BUFFER = "satlink_buf_1"
VDD = 1.2
LOW, HIGH = 0.84, 1.2
OHMS = cells.circuit(MUX).device("R1").ohms
PORTS = {name: cells.circuit(name).ports for name in cells.CELLS}

# Give two DC vectors like the bench's, each with its core tail and then its pre-stage's
STEERINGS = [99.5, 99.4]
TAILS = [248.0, 189.3, 247.6, 189.1]
DELAY_PS = 40.0
FMAX = 5.1739
FREQUENCIES = [round(0.95 * FMAX, 4), round(1.05 * FMAX, 4)]

# Ramp synthetic edges over 20 ps, sampled every picosecond, the first input edge 0.1 ns in
EDGE_S, STEP_S, FIRST_EDGE_S = 20e-12, 1e-12, 0.1e-9


def hand(k, tails=TAILS, steerings=STEERINGS):
    """(2s - 1) I R of vector k in mV, with its core tail."""
    return (2 * steerings[k] / 100 - 1) * tails[2 * k] * 1e-6 * OHMS * 1e3


def log_text(**changes):
    """A bench log of two vectors whose swings lie near their hand values, with figures changed or left out (None)."""
    figures = {"swing_mv": [0.99 * hand(0), 1.01 * hand(1)], "steer_pct": STEERINGS, "tail_ua": TAILS, "tail_ratio": [0.99, 0.99],
               "delay_ps": [DELAY_PS], "delay_each_ps": [31.0, DELAY_PS], "select_delay_ps": [80.0], "fmax_ghz": [FMAX]}
    figures.update(changes)
    lines = ["mux2 tt: DC, A toggled, B = 0, S = 0 started"]
    lines += [f"{name} = {value:.7g}" for name, values in figures.items() if values is not None for value in values]
    return "\n".join(lines) + "\n"


def written(tmp_path, text):
    path = tmp_path / "command.log"
    path.write_text(text)
    return path


def placed(text):
    """Every subcircuit instance of a deck by name, as its cell and its nets by port."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("x"):
            found[words[0]] = (words[-1], dict(zip(cells.circuit(words[-1]).ports, words[1:-1])))
    return found


def held_through(found, lines, pair):
    """Walk a held pair back through its buffers; returns the count of buffers and the sources' levels."""
    buffers = 0
    while driving := [nets for cell, nets in found.values() if cell == BUFFER and (nets["Y"], nets["Y_N"]) == pair]:
        pair, buffers = (driving[0]["A"], driving[0]["A_N"]), buffers + 1
    sources = {line.split()[1]: float(line.split()[3]) for line in lines if line[:1] == "v" and line.split()[1] in pair}
    return buffers, (sources[pair[0]], sources[pair[1]])


def ramps(time, crossings):
    """A level from 0 that passes 0.5 at each crossing in turn, up and down, on ramps of EDGE_S."""
    found = []
    for t in time:
        level = 0.0
        for n, crossing in enumerate(crossings):
            share = min(max((t - crossing) / EDGE_S + 0.5, 0.0), 1.0)
            level += -share if n % 2 else share
        found.append(level)
    return found


def buffer_chain(delay_ps, frequency=mux2.DELAY_GHZ):
    """A judged chain whose last buffer follows each edge of the stage before by delay_ps."""
    period = 1e-9 / frequency
    inputs = [FIRST_EDGE_S + n * period / 2 for n in range(6)]
    outputs = [edge + 1e-12 * delay_ps for edge in inputs]
    time = [k * STEP_S for k in range(round((inputs[-1] + period) / STEP_S))]

    # Write each stage's true and complement side
    table, k = {"time": time}, mux2.DELAY_CELLS
    for stage, level in ((k - 1, ramps(time, inputs)), (k, ramps(time, outputs))):
        table[f"v(y_{stage})"] = [HIGH - 0.36 * (1 - value) for value in level]
        table[f"v(yn_{stage})"] = [HIGH - 0.36 * value for value in level]
    return cml.Chain(frequency, table, measure.Settled(outputs[0], [0.36] * 4, range(1, 3)), 360.0)


def synthetic(frequency, least_mv, before_mv):
    """A judged chain whose last cell swings least_mv in every period and the stage before before_mv."""
    return cml.Chain(frequency, {}, measure.Settled(1e-9, [least_mv / 1000] * 6, range(1, 6)), before_mv)


@pytest.fixture
def netlist(tmp_path):
    """The multiplexer's netlist with the buffer's and the bias cell's beside it, as build/extracted holds them."""
    folder = tmp_path / "extracted"
    folder.mkdir()
    shutil.copy(BIAS_NETLIST, folder / f"{fixture.BIAS}.spice")
    shutil.copy(BUFFER_NETLIST, folder / f"{BUFFER}.spice")
    return Path(shutil.copy(CASES / "mux2" / "extracted.spice", folder / f"{MUX}.spice"))


@pytest.fixture
def includes(netlist):
    return [netlist.with_name(f"{BUFFER}.spice"), netlist.with_name(f"{fixture.BIAS}.spice")]


@pytest.fixture
def bench(monkeypatch):
    """Stand-ins for ngspice, the reading of the buffers' run and the multiplexer's chains; the answers can be changed."""
    answers = SimpleNamespace(period_ps=10 * DELAY_PS, buffer_ps=30.0, below=(260.0, 260.0), above=(150.0, 150.0),
                              decks={}, read=[], runs=[])

    def simulate(label, deck, folder, stream=None):
        answers.decks[Path(folder).name] = deck
        return f"ring_t1 = 1.000000e-09\nring_t2 = {1e-9 + 1e-12 * answers.period_ps:.6e}\n" if Path(folder).name == "ring" else ""

    def read_chain(folder, frequency, vdd, cells_in_chain, bias, counted):
        answers.read.append((Path(folder).name, frequency, vdd, cells_in_chain, bias, counted))
        return buffer_chain(answers.buffer_ps)

    def run_chains(header, netlist, vdd, runs, folder, title, stage, **options):
        answers.runs.append(list(runs))
        return {run: synthetic(run[1], *swings) for run, swings in zip(runs, (answers.below, answers.above))}

    monkeypatch.setattr(crosscheck.ngspice, "simulate", simulate)
    monkeypatch.setattr(cml, "read_chain", read_chain)
    monkeypatch.setattr(mux2, "run_chains", run_chains)
    return answers


def failing(results):
    return [figure for figure, _, _, _, ok in results if not ok]


def checked(tmp_path, netlist, text=None):
    return crosscheck.check_mux2("tt", written(tmp_path, text or log_text()), netlist, tmp_path / "run")


# The decks

def test_mux_ring_deck_rings_five_multiplexers_through_a(netlist, includes):
    print(f"writing the ring of {crosscheck.RING_STAGES} {MUX}")
    text = crosscheck.mux_ring_deck(HEADER, netlist, VDD, includes)
    lines = text.splitlines()
    found = placed(text)

    # Follow each stage's outputs into the next one's A pins
    names = [f"xring{n}" for n in range(5)]
    assert [name for name, (cell, _) in found.items() if cell == MUX] == names
    for n in range(4):
        this, following = found[names[n]][1], found[names[n + 1]][1]
        assert (this["Y"], this["Y_N"]) == (following["A"], following["A_N"])

    # Cross the last stage's outputs into the first stage
    first, last = found["xring0"][1], found["xring4"][1]
    assert (first["A"], first["A_N"]) == ("r0", "rn0")
    assert (last["Y"], last["Y_N"]) == ("rn0", "r0")

    # Hold S and B low through buffers
    for held in ("S", "B"):
        pairs = {(nets[held], nets[f"{held}_N"]) for _, nets in (found[name] for name in names)}
        assert len(pairs) == 1
        assert held_through(found, lines, pairs.pop()) == (mux2.HELD_CELLS, (LOW, HIGH))

    # Start the ring and measure one period
    assert f".ic v(r0)={HIGH} v(rn0)={LOW}" in lines
    commands = control(lines)
    assert "meas tran ring_t1 when ring=0 rise=3" in commands
    assert "meas tran ring_t2 when ring=0 rise=4" in commands
    assert fixture.check_bias(text, PORTS) == 1


def test_buffer_into_mux_deck_loads_the_last_buffer_with_a_multiplexers_a_pins(netlist, includes):
    print(f"writing {mux2.DELAY_CELLS} buffers at {mux2.DELAY_GHZ:g} GHz into {MUX}")
    text = crosscheck.buffer_into_mux_deck(HEADER, netlist, VDD, includes)
    lines = text.splitlines()
    found = placed(text)
    count = mux2.DELAY_CELLS

    # Drive the chain from the square wave at the delay's frequency
    a, a_n = cml.square(LOW, HIGH, mux2.DELAY_GHZ)
    assert f"va y_0 0 {a}" in lines and f"van yn_0 0 {a_n}" in lines
    for k in range(1, count + 1):
        cell, nets = found[f"xb{k}"]
        assert cell == BUFFER
        assert (nets["A"], nets["A_N"], nets["Y"], nets["Y_N"]) == (f"y_{k - 1}", f"yn_{k - 1}", f"y_{k}", f"yn_{k}")

    # Load the last buffer with xload, which drives xend
    load, end = found["xload"], found["xend"]
    assert (load[0], end[0]) == (MUX, MUX)
    assert (load[1]["A"], load[1]["A_N"]) == (f"y_{count}", f"yn_{count}")
    assert (end[1]["A"], end[1]["A_N"]) == (load[1]["Y"], load[1]["Y_N"])
    assert [name for name, (_, nets) in found.items() if f"y_{count}" in nets.values()] == ["xload", f"xb{count}"]

    # Hold S and B low through buffers
    for held in ("S", "B"):
        pairs = {(nets[held], nets[f"{held}_N"]) for _, nets in (load, end)}
        assert len(pairs) == 1
        assert held_through(found, lines, pairs.pop()) == (mux2.HELD_CELLS, (LOW, HIGH))

    # Warm up as the bench does, and write the waves that the check reads
    commands = control(lines)
    assert f"meas tran probe_high max v(dut_diff) from={mux2.WARMUP_NS}n" in commands
    assert f"wrdata waves.txt {' '.join(cml.probes(count, mux2.BIAS))}" in commands
    assert fixture.check_bias(text, PORTS) == 1


# The check

def test_check_mux2_of_a_good_set_passes(bench, netlist, includes, tmp_path):
    print("checking a good bench log")
    results = checked(tmp_path, netlist)

    assert [figure for figure, *_ in results] == ["swing_mv", "delay_ps", "delay_ps", "fmax_ghz"]
    assert failing(results) == []
    assert [value for _, value, *_ in results] == pytest.approx([1.01 * hand(1), DELAY_PS, DELAY_PS, FMAX])
    assert [ratio for *_, ratio, _ in results] == pytest.approx([1.01, 1.0, DELAY_PS / 30.0, 260.0 / 200], rel=1e-4)

    # Simulate the ring and the buffers, and run the select's chains around fmax
    header = (tmp_path / "run" / "header.spice").resolve()
    assert bench.decks["ring"] == crosscheck.mux_ring_deck(header, netlist, VDD, includes)
    assert bench.decks["buffer_into_mux"] == crosscheck.buffer_into_mux_deck(header, netlist, VDD, includes)
    assert bench.read == [("buffer_into_mux", mux2.DELAY_GHZ, VDD, mux2.DELAY_CELLS, mux2.BIAS, 1)]
    assert bench.runs == [[(mux2.FMAX_DRIVES["S"], frequency) for frequency in FREQUENCIES]]


def test_check_mux2_with_swing_twice_the_hand_value_fails(bench, netlist, tmp_path):
    print("swings twice (2s - 1) I R")
    results = checked(tmp_path, netlist, log_text(swing_mv=[2 * hand(0), 2 * hand(1)]))

    assert failing(results) == ["swing_mv"]
    assert results[0][3] == pytest.approx(2.0, rel=1e-4)


@pytest.mark.parametrize("ratios, furthest", [((1.1, 0.8), 1), ((0.9, 1.2), 1), ((0.8, 1.1), 0), ((1.2, 0.9), 0)])
def test_check_mux2_reports_the_furthest_swing_in_either_order(bench, netlist, tmp_path, ratios, furthest):
    print(f"swings {ratios} of their hand values")
    results = checked(tmp_path, netlist, log_text(swing_mv=[ratio * hand(k) for k, ratio in enumerate(ratios)]))

    assert failing(results) == ["swing_mv"]
    assert results[0][1] == pytest.approx(ratios[furthest] * hand(furthest), rel=1e-6)
    assert results[0][3] == pytest.approx(ratios[furthest], rel=1e-6)


@pytest.mark.parametrize("delays", [[DELAY_PS, 30.0], [30.0, DELAY_PS]])
def test_check_mux2_takes_the_greatest_delay_in_either_order(bench, netlist, tmp_path, delays):
    print(f"delays {delays} ps")
    results = checked(tmp_path, netlist, log_text(delay_ps=delays))

    assert failing(results) == []
    assert results[1][1] == results[2][1] == DELAY_PS


def test_check_mux2_with_ring_stage_half_the_bench_delay_gives_ratio_two(bench, netlist, tmp_path):
    print(f"a ring period of {5 * DELAY_PS} ps")
    bench.period_ps = 5 * DELAY_PS
    results = checked(tmp_path, netlist)

    assert failing(results) == ["delay_ps"]
    assert (results[1][3], results[1][4]) == (pytest.approx(2.0, rel=1e-4), False)
    assert results[2][4]


@pytest.mark.parametrize("buffer_ps", [45.0, 41.0])
def test_check_mux2_with_buffer_slower_than_the_multiplexer_fails(bench, netlist, tmp_path, buffer_ps):
    print(f"a buffer of {buffer_ps} ps into the multiplexer, against {DELAY_PS} ps")
    bench.buffer_ps = buffer_ps
    results = checked(tmp_path, netlist)

    assert failing(results) == ["delay_ps"]
    assert results[1][4] and not results[2][4]
    assert results[2][3] == pytest.approx(DELAY_PS / buffer_ps, rel=1e-3)


@pytest.mark.parametrize("below, above", [((199.0, 199.0), (150.0, 150.0)), ((260.0, 260.0), (210.0, 210.0))],
                         ids=["failing_below", "passing_above"])
def test_check_mux2_needs_a_pass_below_and_a_failure_above_fmax(bench, netlist, tmp_path, below, above):
    print(f"the select's chains swinging {below[0]} mV at 0.95 fmax and {above[0]} mV at 1.05 fmax")
    bench.below, bench.above = below, above
    results = checked(tmp_path, netlist)

    assert failing(results) == ["fmax_ghz"]


def test_check_mux2_judges_the_chains_as_the_bench_search_does(bench, netlist, tmp_path):
    # Swing 212.2 mV above fmax against 268.1 mV in the stage before, the case that mux2.holds describes
    print("the select's chain at 1.05 fmax swinging 212.2 mV, the stage before 268.1 mV")
    bench.above = (212.2, 268.1)
    assert not mux2.holds(synthetic(FREQUENCIES[1], *bench.above))

    assert failing(checked(tmp_path, netlist)) == []


@pytest.mark.parametrize("name", ["swing_mv", "steer_pct", "tail_ua", "delay_ps", "fmax_ghz"])
def test_check_mux2_of_a_log_without_a_figure_fails(bench, netlist, tmp_path, name):
    print(f"a log without {name}")
    with pytest.raises(crosscheck.CrossCheckError, match=f"command.log prints no {name}$"):
        checked(tmp_path, netlist, log_text(**{name: None}))
    assert bench.decks == {} and bench.runs == []


@pytest.mark.parametrize("changes", [{"tail_ua": TAILS[:3]}, {"tail_ua": TAILS + TAILS[:2]}, {"steer_pct": STEERINGS[:1]}],
                         ids=["three_tails", "six_tails", "one_steering"])
def test_check_mux2_of_a_log_with_counts_that_do_not_pair_fails(bench, netlist, tmp_path, changes):
    print(f"a log with {changes}")
    with pytest.raises(crosscheck.CrossCheckError, match="not one of each and two tails a vector"):
        checked(tmp_path, netlist, log_text(**changes))
    assert bench.decks == {}


def test_check_mux2_of_a_garbled_line_fails(bench, netlist, tmp_path):
    print("a log with swing_mv = abc")
    with pytest.raises(crosscheck.CrossCheckError, match="swing_mv = abc is no figure"):
        checked(tmp_path, netlist, log_text() + "swing_mv = abc\n")


def test_check_mux2_without_its_log_fails(bench, netlist, tmp_path):
    print("checking without a bench log")
    with pytest.raises(crosscheck.CrossCheckError, match="no bench log .*run signoff first"):
        crosscheck.check_mux2("tt", tmp_path / "command.log", netlist, tmp_path / "run")


def test_check_mux2_at_ss_fails(bench, netlist, tmp_path):
    print("checking at ss")
    with pytest.raises(crosscheck.CrossCheckError, match="hand values hold at tt"):
        crosscheck.check_mux2("ss", written(tmp_path, log_text()), netlist, tmp_path / "run")
    assert bench.decks == {}


# The command

def test_main_with_a_disagreeing_swing_prints_disagrees_and_exits_1(bench, netlist, tmp_path, capsys):
    print("running the command on a log whose swings are twice their hand values")
    log = written(tmp_path, log_text(swing_mv=[2 * hand(0), 2 * hand(1)]))

    assert crosscheck.main([MUX, "--values", str(log), "--netlist", str(netlist), "--folder", str(tmp_path / "run")]) == 1
    printed = capsys.readouterr()
    lines = printed.out.splitlines()
    [swing] = [line for line in lines if line.startswith(f"crosscheck: {MUX} tt swing_mv = ")]
    assert swing.endswith(", DISAGREES")
    assert lines[-1] == "crosscheck: 3 passed, 1 failed"
    assert printed.err.splitlines()[-1] == f"python -m satlink.benches.crosscheck: {MUX}: 1 of 4 figures disagree at tt: swing_mv"
