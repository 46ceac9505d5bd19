# Tests of the multiplexer bench
import bisect
import math
import re

import pytest

from satlink import cells, fixture
from satlink.benches import cml, latch, measure, mux2
from satlink.char import ngspice

from common import CASES
from decks import BIAS_NETLIST, BUFFER_NETLIST, HEADER, control, joined, joined_nets, multiplied, replaced, write_waves

MUX = "satlink_mux2_1"
BUFFER = "satlink_buf_1"
EXTRACTED = CASES / "mux2" / "extracted.spice"
DEVICES = latch.tails(EXTRACTED.read_text(), MUX)
PROG = "python3 -m satlink.benches.mux2"
VDD = 1.2
LOW, HIGH = 0.84, 1.2
TAILS = {MUX: 2, BUFFER: 1}

# Write Y of every vector (A, B, S) by hand
TRUTH = {(0, 0, 0): 0, (1, 0, 0): 1, (0, 1, 0): 0, (1, 1, 0): 1, (0, 0, 1): 0, (1, 0, 1): 0, (0, 1, 1): 1, (1, 1, 1): 1}
EVERY_DRIVE = mux2.DATA_DRIVES + mux2.SELECT_DRIVES + list(mux2.FMAX_DRIVES.values()) + mux2.DC_DRIVES

# Read by hand from tests/cases/mux2/dc_a_b0_s0_tt.out, where every finger of a tail prints alike
STAGES = {"1": (1.198969, 0.8390593), "0": (0.8390247, 1.199001)}
TL_IDS = {"1": 1.906911e-05, "0": 1.906927e-05}
TL_VDS = {"1": 4.244587e-01, "0": 4.244727e-01}
TL_VDSS = 1.721852e-01
TP_IDS, TP_VDS, TP_VDSS = 1.892804e-05, 4.119624e-01, 1.721851e-01
# Scale the bias cell's clock device to the full path, 13/2 times its current
REPLICA = 6.5 * 3.811532e-05

# Pass the synthetic select up to 5.2222 GHz, between grid points 5.1739 and 5.2773, searched from the tt start 5.4723
START, SELECT_PASSES, FMAX = 5.4723, 5.2222, 5.1739

# Ramp synthetic edges over 20 ps, sampled every 2 ps, the first input edge 0.1 ns in
EDGE_S, STEP_S, FIRST_EDGE_S = 20e-12, 2e-12, 0.1e-9


def name(drive):
    """A drive as the bench names its folders, such as a_b0_s0."""
    return drive.toggled.lower() + "".join(f"_{held.lower()}{value}" for held, value in drive.held)


def never(*arguments, **options):
    pytest.fail("the bench simulated")


@pytest.fixture
def netlist(tmp_path):
    """The bench's cells in one netlist: the extracted multiplexer case, the cut-down bias cell and the buffer."""
    return str(joined(tmp_path / "netlist" / "cells.spice", EXTRACTED, BIAS_NETLIST, BUFFER_NETLIST))


@pytest.fixture
def dc_output():
    return (CASES / "mux2" / "dc_a_b0_s0_tt.out").read_text()


# The drives

def test_output_is_the_truth_table():
    print(f"checking {len(TRUTH)} vectors of Y")
    for (a, b, s), y in TRUTH.items():
        assert mux2.output(a, b, s) == y


@pytest.mark.parametrize("drive", EVERY_DRIVE, ids=name)
def test_drive_inverts_and_follows_as_the_truth_table_gives(drive):
    # Take Y with the toggled input low and high
    held = dict(drive.held)
    low, high = ({**held, drive.toggled: level} for level in (0, 1))
    y_low, y_high = (TRUTH[vector["A"], vector["B"], vector["S"]] for vector in (low, high))
    inverts = y_high < y_low
    print(f"{drive.describe()}: Y goes {y_low} to {y_high}")

    assert y_low != y_high
    assert drive.inverts == inverts
    for true_high in (True, False):
        for stages in range(6):
            assert drive.follows(true_high, stages) == (true_high != (inverts and stages % 2 == 1))


@pytest.mark.parametrize("level", [0, 1])
def test_drive_of_select_with_equal_data_fails(level):
    print(f"driving S with A = B = {level}")
    with pytest.raises(mux2.MuxError, match=f"S toggled, A = {level}, B = {level}: the held values stop the edge of S"):
        mux2.drive("S", A=level, B=level)


# The decks

def placed(text):
    """Every subcircuit instance of a deck by name, as its cell and its nets by port."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("x"):
            found[words[0]] = (words[-1], dict(zip(cells.circuit(words[-1]).ports, words[1:-1])))
    return found


def dc_text(netlist, rise=0.0, drive=mux2.DC_DRIVES[0]):
    return mux2.dc_deck(HEADER, netlist, VDD, drive, rise, DEVICES)


def chain_text(netlist, drive=mux2.FMAX_DRIVES["S"], cells_in_chain=mux2.CHAIN_CELLS, frequency=5.0):
    return mux2.chain_deck(HEADER, netlist, VDD, drive, frequency, cells_in_chain)


@pytest.mark.parametrize("deck, tails", [("dc", 44), ("dc_raised", 44), ("chain", 54), ("chain_of_40", 86)])
def test_decks_load_each_bias_cell_with_at_most_its_rated_tails(netlist, deck, tails):
    text = {"dc": lambda: dc_text(netlist), "dc_raised": lambda: dc_text(netlist, mux2.VSS_RISE_V),
            "chain": lambda: chain_text(netlist), "chain_of_40": lambda: chain_text(netlist, cells_in_chain=40)}[deck]()
    found = placed(text)
    print(f"{deck}: {len(found)} instances")

    # Count the tails on each VBN net
    loads = {}
    for cell, nets in found.values():
        if cell in TAILS:
            loads[nets["VBN"]] = loads.get(nets["VBN"], 0) + TAILS[cell]
    assert sum(loads.values()) == tails

    # Number the bias cells from xbias on VBN, each reaching its net through the wire
    count = math.ceil(tails / fixture.RATED_TAILS)
    sources = {instance: nets["VBN"] for instance, (cell, nets) in found.items() if cell == fixture.BIAS}
    assert sorted(sources) == sorted(["xbias"] + [f"xbias{number}" for number in range(2, count + 1)])
    assert sorted(loads) == sorted(["VBN"] + [f"VBN{number}" for number in range(2, count + 1)])
    for instance, net in sources.items():
        driven = [load for load in loads if load in joined_nets(text, net)]
        assert driven == [f"VBN{instance.removeprefix('xbias')}"]
    assert max(loads.values()) <= fixture.RATED_TAILS
    assert fixture.check_bias(text, {cell: cells.circuit(cell).ports for cell in cells.CELLS}) == count
    assert multiplied(text.splitlines())[1] == []


def test_dc_deck_holds_two_chains_and_each_held_input_through_buffers(netlist):
    drive = mux2.DC_DRIVES[1]
    found = placed(dc_text(netlist, drive=drive))
    print(f"{drive.describe()}: {sorted(found)}")

    # Name each chain's cells, then each held input's buffers
    muxes = {instance for instance, (cell, _) in found.items() if cell == MUX}
    buffers = {instance for instance, (cell, _) in found.items() if cell == BUFFER}
    chains = {f"x{role}_{state}" for state in "10" for role in ("dut", "load", "end")}
    chains |= {f"xc{state}_{k}" for state in "10" for k in range(1, mux2.DC_CELLS)}
    assert len(muxes) == 2 * (mux2.DC_CELLS + 2)
    assert muxes == chains
    assert buffers == {f"xh{state}{held.lower()}_{k}" for state in "10" for held, _ in drive.held for k in range(1, mux2.HELD_CELLS + 1)}


def test_dc_deck_puts_the_devices_under_test_on_the_first_bias_cell_whose_replica_it_probes(netlist):
    text = dc_text(netlist)
    lines = text.splitlines()
    found = placed(text)
    print("checking the VBN of every device under test, load and end")

    for instance in (f"x{role}_{state}" for state in "10" for role in ("dut", "load", "end")):
        assert found[instance][1]["VBN"] == "VBN"
    assert "VBN" in joined_nets(text, found["xbias"][1]["VBN"])
    assert "let replica_difference = v(xbias.rp) - v(xbias.rn)" in lines
    assert [line for line in lines if line.startswith("let replica_tail = @n.xbias.")]
    assert "let dut_0_tp_9_vdss = @n.xdut_0.x54.nsg13_lv_nmos[vdss]" in lines


@pytest.mark.parametrize("drive", [mux2.DATA_DRIVES[1], mux2.DATA_DRIVES[2], mux2.SELECT_DRIVES[1]], ids=name)
def test_chain_deck_feeds_toggled_pins_from_the_stage_before_and_held_pins_from_buffers(netlist, drive):
    text = chain_text(netlist, drive, mux2.DELAY_CELLS)
    lines = text.splitlines()
    found = placed(text)
    count = mux2.DELAY_CELLS
    names = [f"xc_{k}" for k in range(1, count)] + ["xdut_", "xload_", "xend_"]
    print(f"{drive.describe()}: following {len(names)} cells")

    # Check each cell's toggled pins and output
    toggled = drive.toggled
    for k, instance in enumerate(names, 1):
        cell, nets = found[instance]
        assert cell == MUX
        assert (nets[toggled], nets[f"{toggled}_N"], nets["Y"], nets["Y_N"]) == (f"y_{k - 1}", f"yn_{k - 1}", f"y_{k}", f"yn_{k}")

    # Walk each held pair back through its buffers to a source at its level
    for held, value in drive.held:
        pairs = {(nets[held], nets[f"{held}_N"]) for _, nets in (found[instance] for instance in names)}
        assert len(pairs) == 1
        net, buffers = pairs.pop(), 0
        while driving := [nets for cell, nets in found.values() if cell == BUFFER and (nets["Y"], nets["Y_N"]) == net]:
            net, buffers = (driving[0]["A"], driving[0]["A_N"]), buffers + 1
        sources = {line.split()[1]: float(line.split()[3]) for line in lines if line[:1] == "v" and line.split()[1] in net}
        assert buffers == mux2.HELD_CELLS
        assert (sources[net[0]], sources[net[1]]) == ((HIGH, LOW) if value else (LOW, HIGH))


def test_raised_dc_deck_holds_the_bias_cells_on_vssb(netlist):
    text = dc_text(netlist, mux2.VSS_RISE_V)
    lines = text.splitlines()
    found = placed(text)
    print(f"cells' VSS at {mux2.VSS_RISE_V} V")

    assert "vss VSS 0 0.002" in lines
    assert "vvssb VSSB 0 0" in lines
    assert {nets["VSS"] for cell, nets in found.values() if cell == fixture.BIAS} == {"VSSB"}
    assert {nets["VSS"] for cell, nets in found.values() if cell != fixture.BIAS} == {"VSS"}
    assert {nets["VSS"] for cell, nets in placed(dc_text(netlist)).values()} == {"VSS"}


def test_chain_deck_warms_up_for_20_ns(netlist):
    commands = control(chain_text(netlist).splitlines())
    print(f"warm-up of {mux2.WARMUP_NS} ns against the fixture's {fixture.WARMUP_NS} ns")

    assert (mux2.WARMUP_NS, fixture.WARMUP_NS) == (20, 30)
    assert f"stop when time > {20 + cml.LOOK_PERIODS / 5.0:.4f}n" in commands
    assert "meas tran probe_high max v(dut_diff) from=20n" in commands
    assert not [line for line in commands if "from=30n" in line]


# The DC figures

def without(text, value_name):
    text, count = re.subn(rf"^{re.escape(value_name)}\s*=.*\n", "", text, flags=re.M)
    assert count == 1
    return text


def figures(text, drive=mux2.DC_DRIVES[0]):
    return mux2.dc_figures(text, drive, DEVICES, VDD, "tt")


def test_dc_figures_of_canned_output(dc_output):
    found = figures(dc_output)
    print(found)

    # Take swing, steering, the sum and least margin of each tail's fingers by hand
    swings, steering, tails, margins, ratios = [], [], [], [], []
    for state in "10":
        y, y_n = STAGES[state]
        on, off = VDD - min(y, y_n), max(VDD - max(y, y_n), 0)
        swings.append(1000 * abs(y - y_n))
        steering.append(100 * on / (on + off))
        tails += [1e6 * 13 * TL_IDS[state], 1e6 * 10 * TP_IDS]
        margins += [1000 * (TL_VDS[state] - TL_VDSS), 1000 * (TP_VDS - TP_VDSS)]
        ratios.append(13 * TL_IDS[state] / REPLICA)
    assert found.keys() == {"swing_mv", "steer_pct", "tail_ua", "tail_margin_mv", "tail_ratio"}
    assert found["swing_mv"] == pytest.approx(swings)
    assert found["steer_pct"] == pytest.approx(steering)
    assert found["tail_ua"] == pytest.approx(tails)
    assert found["tail_margin_mv"] == pytest.approx(margins)
    assert found["tail_ratio"] == pytest.approx(ratios)


def test_dc_figures_sum_unequal_fingers_and_take_the_least_margin(dc_output):
    text = replaced(replaced(dc_output, "dut_1_tl_5_ids", "3.0e-05"), "dut_0_tp_3_vds", "3.0e-01")
    print("one finger of each tail off the others")

    found = figures(text)
    assert found["tail_ua"][0] == pytest.approx(1e6 * (12 * TL_IDS["1"] + 3.0e-05))
    assert found["tail_margin_mv"][3] == pytest.approx(1000 * (0.3 - TP_VDSS))
    assert found["tail_margin_mv"][1] == pytest.approx(1000 * (TP_VDS - TP_VDSS))


@pytest.mark.parametrize("value_name", ["y_1_7", "yn_0_8", "dut_1_tl_0_ids", "dut_0_tp_9_vdss", "replica_difference", "replica_tail"])
def test_dc_figures_without_value_fail(dc_output, value_name):
    print(f"reading the output without {value_name}")
    with pytest.raises(ngspice.SimulationError, match=f"{value_name} printed 0 times"):
        figures(without(dc_output, value_name))


def test_dc_figures_with_garbled_value_fail(dc_output):
    print("reading a finger's current with a letter in it")
    with pytest.raises(ngspice.SimulationError, match="dut_0_tl_3_ids = 1.9O6927e-05 is not a number"):
        figures(replaced(dc_output, "dut_0_tl_3_ids", "1.9O6927e-05"))


def test_dc_figures_with_value_printed_twice_fail(dc_output):
    print("reading replica_tail printed twice")
    with pytest.raises(ngspice.SimulationError, match="replica_tail printed 2 times"):
        figures(dc_output + "replica_tail = 3.811532e-05\n")


@pytest.mark.parametrize("share, said", [(0.2001, r"\+20\.01%"), (-0.2001, r"-20\.01%"), (0.1999, None), (-0.1999, None)])
def test_dc_figures_judge_the_replica_by_the_fixtures_regulation(dc_output, share, said):
    text = replaced(dc_output, "replica_difference", f"{(1 + share) * 0.3 * VDD:.7e}")
    print(f"replica {100 * share:+.2f}% from its target")

    if said is None:
        assert figures(text)["swing_mv"]
    else:
        with pytest.raises(fixture.FixtureError, match=f"the bias cell's replica at DC, tt is .* mV, {said} from its target 360.0 mV"):
            figures(text)


@pytest.mark.parametrize("state", ["1", "0"])
@pytest.mark.parametrize("share, passes", [(0.0101, False), (-0.0101, False), (0.0099, True), (-0.0099, True)])
def test_dc_figures_judge_the_last_two_stages_within_one_percent(dc_output, state, share, passes):
    # Move the low side of stage 7 so that its swing is the share off stage 8's
    y, y_n = STAGES[state]
    swing = abs(y - y_n) * (1 + share)
    side = f"yn_{state}_7" if state == "1" else f"y_{state}_7"
    text = replaced(dc_output, side, f"{max(y, y_n) - swing:.7e}")
    print(f"state {state}: stage 7 swings {1000 * swing:.2f} mV")

    if passes:
        assert figures(text)["swing_mv"]
    else:
        with pytest.raises(measure.MeasureError, match=rf"tt, state {state}, DC swing: the last two stages differ by 1\.01%"):
            figures(text)


def test_dc_figures_of_output_in_the_wrong_state_fail(dc_output):
    y, y_n = STAGES["1"]
    text = replaced(replaced(dc_output, "y_1_8", f"{y_n:.7e}"), "yn_1_8", f"{y:.7e}")
    print("state 1 with Y and Y_N exchanged")

    with pytest.raises(measure.MeasureError, match="tt, state 1, output Y true side is low where its drive makes it high"):
        figures(text)


# The delays

def synthetic(frequency, least_mv, before_mv=None, first=1e-9):
    """A judged chain whose last cell swings least_mv in every period, or never crosses where first is None."""
    last = measure.Settled(first, [least_mv / 1000] * 6, range(1, 6)) if first is not None else measure.Settled(None, [], range(0))
    return cml.Chain(frequency, {}, last, least_mv if before_mv is None else before_mv)


def test_greatest_takes_the_greater_delay_in_either_order():
    drive = mux2.SELECT_DRIVES[1]
    print("30 and 45 ps, both orders")
    assert mux2.greatest({(drive, "rising"): 30.0, (drive, "falling"): 45.0}) == (45.0, (drive, "falling"))
    assert mux2.greatest({(drive, "rising"): 45.0, (drive, "falling"): 30.0}) == (45.0, (drive, "rising"))


def test_greatest_of_an_empty_table_fails():
    print("taking the greatest of no delay")
    with pytest.raises(mux2.MuxError, match="no delay to take the greatest of"):
        mux2.greatest({})


@pytest.mark.parametrize("value, said", [(-3.0, "a delay of -3 ps"), (math.nan, "nan is not a finite number"),
                                         (math.inf, "inf is not a finite number")], ids=["negative", "nan", "inf"])
def test_greatest_with_a_delay_that_is_no_positive_finite_number_fails(value, said):
    drive = mux2.DATA_DRIVES[0]
    print(f"a delay of {value} ps beside 30 ps")
    with pytest.raises(measure.MeasureError, match=said):
        mux2.greatest({(drive, "rising"): 30.0, (drive, "falling"): value})


def test_delays_report_data_and_select_delays_apart(monkeypatch):
    # Put the worst delay on a select edge
    given = dict(zip(mux2.DATA_DRIVES + mux2.SELECT_DRIVES, [(31.0, 35.0), (33.0, 30.0), (40.0, 38.0), (37.0, 36.0), (60.0, 65.0), (80.0, 70.0)]))

    def edge_delays(chain, drive, cells_in_chain):
        assert cells_in_chain == mux2.DELAY_CELLS
        return list(given[drive])

    monkeypatch.setattr(mux2, "edge_delays", edge_delays)
    chains = {(drive, 1.5 if drive.toggled != "S" else 0.5): synthetic(1.5, 300.0) for drive in given}
    print(f"{len(chains)} delay chains")

    found = mux2.delays(chains)
    assert found == {"delay_ps": [40.0], "delay_each_ps": [31.0, 35.0, 33.0, 30.0, 40.0, 38.0, 37.0, 36.0],
                     "select_delay_ps": [80.0], "select_delay_each_ps": [60.0, 65.0, 80.0, 70.0]}


def ramps(time, crossings, width=EDGE_S):
    """A level that starts at 0 and passes 0.5 at each crossing in turn, up and down, on a ramp of the given width."""
    starts = [crossing - width / 2 for crossing in crossings]
    found = []
    for t in time:
        n = bisect.bisect_right(starts, t)
        if n == 0:
            found.append(0.0)
            continue
        share = min(1.0, (t - starts[n - 1]) / width)
        before, after = (n - 1) % 2, n % 2
        found.append(before + (after - before) * share)
    return found


def delay_chain(drive, rising_ps, falling_ps, frequency, moves=True):
    """A delay chain whose device under test follows each rising and falling input edge by its own delay, inverted
    where the drive inverts; its first output crossing starts the judged periods."""
    period = 1e-9 / frequency
    inputs = [FIRST_EDGE_S + n * period / 2 for n in range(8)]
    outputs = [edge + 1e-12 * (falling_ps if n % 2 else rising_ps) for n, edge in enumerate(inputs)]
    time = [k * STEP_S for k in range(round((inputs[-1] + period) / STEP_S))]

    # Write each stage's true and complement side
    table, k = {"time": time}, mux2.DELAY_CELLS
    for stage, level in ((k - 1, ramps(time, inputs)), (k, ramps(time, outputs) if moves else [0.0] * len(time))):
        level = [1 - value for value in level] if drive.inverts and stage == k and moves else level
        table[f"v(y_{stage})"] = [HIGH - 0.36 * (1 - value) for value in level]
        table[f"v(yn_{stage})"] = [HIGH - 0.36 * value for value in level]
    return cml.Chain(frequency, table, measure.Settled(outputs[0], [0.36] * 4, range(1, 3)), 360.0)


@pytest.mark.parametrize("drive, frequency", [(mux2.DATA_DRIVES[0], mux2.DELAY_GHZ), (mux2.SELECT_DRIVES[1], mux2.SELECT_DELAY_GHZ)],
                         ids=["following", "inverting"])
@pytest.mark.parametrize("rising_ps, falling_ps", [(30.0, 45.0), (45.0, 30.0)])
def test_edge_delays_take_each_input_edge_to_the_output_edge_it_gives(drive, frequency, rising_ps, falling_ps):
    chain = delay_chain(drive, rising_ps, falling_ps, frequency)
    print(f"{drive.describe()}: {rising_ps} ps after a rising {drive.toggled}, {falling_ps} ps after a falling one")

    assert drive.inverts == (drive.toggled == "S")
    assert mux2.edge_delays(chain, drive, mux2.DELAY_CELLS) == pytest.approx([rising_ps, falling_ps], abs=0.01)


def test_edge_delays_of_output_that_never_crosses_fail():
    drive = mux2.DATA_DRIVES[0]
    print("holding the output low after its judged start")

    with pytest.raises(measure.MeasureError, match="no rising crossing after"):
        mux2.edge_delays(delay_chain(drive, 30.0, 45.0, mux2.DELAY_GHZ, moves=False), drive, mux2.DELAY_CELLS)
    with pytest.raises(mux2.MuxError, match="A toggled, B = 0, S = 0: at 1.5 GHz the device under test never crossed"):
        mux2.edge_delays(synthetic(1.5, 0.0, first=None), drive, mux2.DELAY_CELLS)


# fmax and its confirmation

def test_confirm_returns_each_inputs_least_swing():
    print("confirming A and B at the search's result")
    found = mux2.confirm(FMAX, synthetic(FMAX, 300.0), {"A": synthetic(FMAX, 310.0), "B": synthetic(FMAX, 320.0)})

    assert list(found) == ["S", "A", "B"]
    assert found == pytest.approx({"S": 300.0, "A": 310.0, "B": 320.0})


@pytest.mark.parametrize("failing", ["A", "B"])
@pytest.mark.parametrize("chain, said", [(synthetic(FMAX, 150.0), r"swings 150\.0 mV at least"), (synthetic(FMAX, 0.0, first=None), "never crosses")],
                         ids=["low_swing", "still"])
def test_confirm_with_an_input_failing_at_the_result_fails(failing, chain, said):
    chains = {name: chain if name == failing else synthetic(FMAX, 310.0) for name in mux2.CONFIRMED}
    print(f"input {failing} failing at {FMAX} GHz")

    with pytest.raises(mux2.MuxError, match=rf"input {failing} fails at 5\.1739 GHz, where the search on S, taken as the "
                                            rf"slowest input, passed: its last cell {said}, under 200 mV"):
        mux2.confirm(FMAX, synthetic(FMAX, 300.0), chains)


@pytest.mark.parametrize("before_mv, passes", [(303.0, False), (297.0, False), (302.9, True), (297.1, True)])
def test_confirm_judges_the_last_two_stages_within_one_percent(before_mv, passes):
    chains = {"A": synthetic(FMAX, 310.0), "B": synthetic(FMAX, 300.0, before_mv)}
    print(f"B's last two stages at {before_mv} and 300 mV")

    if passes:
        assert mux2.confirm(FMAX, synthetic(FMAX, 300.0), chains)["B"] == pytest.approx(300.0)
    else:
        with pytest.raises(measure.MeasureError, match=r"B toggled, A = 0, S = 1, swing at 5\.1739 GHz: the last two stages differ by 1\.00%"):
            mux2.confirm(FMAX, synthetic(FMAX, 300.0), chains)


@pytest.mark.parametrize("last_mv, before_mv, holds", [(212.2, 268.1, False), (300.0, 303.0, False), (300.0, 297.0, False),
                                                        (300.0, 302.9, True), (300.0, 297.1, True), (199.9, 199.9, False), (200.0, 200.0, True)])
def test_holds_needs_the_swing_and_the_last_two_stages_within_one_percent(last_mv, before_mv, holds):
    print(f"last cell {last_mv} mV, the stage before {before_mv} mV")
    assert mux2.holds(synthetic(FMAX, last_mv, before_mv)) is holds


def test_fmax_search_passes_no_frequency_whose_chain_has_no_fixed_point(monkeypatch, tmp_path):
    runs = []

    # Swing 210 mV at the last cell above 5.0 GHz, where the stage before still swings 260 mV
    def run_chains(header, netlist, vdd, runs_given, folder, title, stage, **options):
        runs.append((stage, list(runs_given)))
        return {run: synthetic(run[1], 300.0) if run[1] <= 5.0 else synthetic(run[1], 210.0, 260.0) for run in runs_given}

    monkeypatch.setattr(mux2, "run_chains", run_chains)
    print("S swinging 210 mV above 5.0 GHz with the stage before at 260 mV")

    assert mux2.fmax(HEADER, "cells.spice", VDD, tmp_path, "mux2 tt", START)[0] <= 5.0


def chains_passing_up_to(limits, runs_seen):
    """Stand-in for run_chains: each input's chain swings 300, 310 or 320 mV up to its limit in GHz, 150 mV above."""
    swings = {"S": 300.0, "A": 310.0, "B": 320.0}

    def run_chains(header, netlist, vdd, runs, folder, title, stage, **options):
        runs_seen.append((stage, list(runs)))
        return {run: synthetic(run[1], swings[run[0].toggled] if run[1] <= limits[run[0].toggled] else 150.0) for run in runs}

    return run_chains


@pytest.mark.parametrize("data_passes", [math.inf, 6.0], ids=["everywhere", "above_the_select"])
def test_fmax_returns_the_selects_result_and_every_swing(monkeypatch, tmp_path, data_passes):
    runs = []
    monkeypatch.setattr(mux2, "run_chains", chains_passing_up_to({"S": SELECT_PASSES, "A": data_passes, "B": data_passes}, runs))
    print(f"S passing up to {SELECT_PASSES} GHz, A and B up to {data_passes} GHz")

    found = mux2.fmax(HEADER, "cells.spice", VDD, tmp_path, "mux2 tt", START)
    assert found[0] == FMAX
    assert found[1] == pytest.approx({"S": 300.0, "A": 310.0, "B": 320.0})
    assert {run[0] for stage, batch in runs if stage == "fmax" for run in batch} == {mux2.FMAX_DRIVES["S"]}
    assert runs[-1] == ("confirm", [(mux2.FMAX_DRIVES["A"], FMAX), (mux2.FMAX_DRIVES["B"], FMAX)])


def test_fmax_with_a_data_input_failing_at_the_result_fails(monkeypatch, tmp_path):
    runs = []
    monkeypatch.setattr(mux2, "run_chains", chains_passing_up_to({"S": SELECT_PASSES, "A": 5.0, "B": math.inf}, runs))
    print("A passing up to 5.0 GHz only, under the select's result")

    with pytest.raises(mux2.MuxError, match=r"input A fails at 5\.1739 GHz, where the search on S, taken as the slowest input, passed"):
        mux2.fmax(HEADER, "cells.spice", VDD, tmp_path, "mux2 tt", START)


# The chain runs

def test_run_chains_without_waves_fails_over_earlier_waves(monkeypatch, netlist, tmp_path):
    # Leave a passing earlier run in the folder
    drive = mux2.FMAX_DRIVES["A"]
    folder = tmp_path / f"fmax_{name(drive)}_5"
    folder.mkdir()
    write_waves(folder / "waves.txt", 5.0, [270.0, 291.0, 300.0], bias=mux2.BIAS)
    assert cml.read_chain(folder, 5.0, VDD, bias=mux2.BIAS).passes
    started = []
    monkeypatch.setattr(ngspice, "simulate", lambda label, deck, where, stream=None: started.append(where) or "")
    print(f"running {folder.name} without writing waves")

    with pytest.raises(ngspice.SimulationError, match=rf"no waveform file .*{folder.name}.waves\.txt"):
        mux2.run_chains(HEADER, netlist, VDD, [(drive, 5.0)], tmp_path, "mux2 tt", "fmax", threads=1)
    assert started == [folder]


def test_run_chains_with_garbled_waves_fails(monkeypatch, netlist, tmp_path):
    # Write waves with a line that is no numbers
    def simulate(label, deck, where, stream=None):
        path = write_waves(where / "waves.txt", 5.0, [300.0], bias=mux2.BIAS)
        lines = path.read_text().splitlines()
        lines[100] = "run aborted"
        path.write_text("\n".join(lines) + "\n")
        return ""

    (tmp_path / "fmax_s_a0_b1_5").mkdir()
    monkeypatch.setattr(ngspice, "simulate", simulate)
    print("running a chain whose waves hold a word")

    with pytest.raises(ngspice.SimulationError, match="line 101 is not numbers: run aborted"):
        mux2.run_chains(HEADER, netlist, VDD, [(mux2.FMAX_DRIVES["S"], 5.0)], tmp_path, "mux2 tt", "fmax", threads=1)


# The command

@pytest.fixture
def signoff_environment(monkeypatch, tmp_path):
    for variable, value in {"SIGNOFF_HEADER": HEADER, "SIGNOFF_NETLIST": str(EXTRACTED), "SIGNOFF_VDD": "1.2",
                            "SIGNOFF_DIR": str(tmp_path / "bench"), "SIGNOFF_CORNER": "tt"}.items():
        monkeypatch.setenv(variable, value)
    monkeypatch.setattr(mux2, "run", never)


@pytest.mark.parametrize("argv", [["mismatch"], ["--help"], ["fmax", "extra"]])
def test_main_with_an_argument_exits_with_usage(signoff_environment, capsys, argv):
    print(f"running the command with {argv}")
    assert mux2.main(argv) == 2
    assert capsys.readouterr().err == f"{PROG}: usage: {PROG}\n"


def test_main_without_header_exits(signoff_environment, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER")
    print("running the command without SIGNOFF_HEADER")

    assert mux2.main([]) == 2
    assert capsys.readouterr().err == f"{PROG}: SIGNOFF_HEADER is not set; signoff sets it\n"
