# Tests of the latch bench
import bisect
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from satlink import fixture
from satlink.benches import cml, divider, latch, measure
from satlink.char import ngspice

from common import CASES, ROOT
from decks import BIAS, BIAS_NETLIST, BUFFER_NETLIST, HEADER, WARMUP_S, control, joined, replaced

LATCH = "satlink_latch_1"
BUFFER = "satlink_buf_1"
EXTRACTED = CASES / "latch" / "extracted.spice"
SCHEMATIC = ROOT / "spice" / f"{LATCH}.spice"
BUFFER_SCHEMATIC = ROOT / "spice" / f"{BUFFER}.spice"
NETLIST = str(EXTRACTED)
ENVIRONMENT = {"SIGNOFF_HEADER": HEADER, "SIGNOFF_NETLIST": NETLIST, "SIGNOFF_VDD": "1.08"}
PROG = "python3 -m satlink.benches.latch"

# Name the tail fingers of the extracted case in the order that Magic wrote them
TL = ["x10", "x15", "x16", "x18", "x33", "x34", "x38", "x39", "x56", "x60", "x61", "x62", "x63"]
TP = ["x20", "x21", "x41", "x42", "x44", "x45", "x46", "x51", "x52", "x54"]
DEVICES = {"tl": TL, "tp": TP}

# Read by hand from tests/cases/latch/dc_hold_ss.out, a hold state at ss, where every finger of a tail prints alike
VDD = 1.08
LOW, HIGH = 0.756, 1.08
Q, QN, Q_BEFORE, QN_BEFORE = 7.681250e-01, 1.073448e+00, 7.681599e-01, 1.073389e+00
SUPPLY, REPLICA_TAIL = 3.491292e-04, 3.055759e-05
TL_IDS, TL_VDS, TL_VDSS = 1.520465e-05, 3.170358e-01, 2.058694e-01
TP_IDS, TP_VDS, TP_VDSS = 1.513349e-05, 3.105894e-01, 2.058693e-01
# Scale the bias cell's clock device to the full path
REPLICA = 6.5 * REPLICA_TAIL
# The bias cell's replica just past and just inside its regulation and its recovery, in mV at 1.08 V
REGULATION_PAST = [(388.8324, r"388\.8 mV, \+20\.01%"), (259.1676, r"259\.2 mV, -20\.01%")]
REGULATION_INSIDE = [388.7676, 259.2324]
RECOVERY_PAST = [(325.6524, r"325\.7 mV, \+0\.51%"), (322.3476, r"322\.3 mV, -0\.51%")]
RECOVERY_INSIDE = [325.5876, 322.4124]

# Ramp synthetic edges over 20 ps, sampled every 2 ps, so that each crossing lies between two samples of one ramp
EDGE_S = 20e-12
STEP_S = 2e-12
# Start the synthetic D 0.2 ns, and the synthetic divider's clock 1 ns, after the bias cell's warm-up, inside the bound on its arrival
DATA_START_S = 0.2e-9
ARRIVAL_S = 1.0e-9

# The synthetic dividers divide up to 2.9 GHz; from a start of 3.0 GHz at ss the search tries its pair, then 2 and
# 4 grid steps below, then the point between, and ends on 2.8563 GHz
START = "[satlink_latch_1]\nss = 3.0\n"
DIVIDES_TO = 2.9
FMAX = 2.8563
SEARCHED = [2.9717, 3.0312, 2.8563, 2.7454, 2.9135]


@pytest.fixture
def dc_output(cases):
    return (cases / "latch" / "dc_hold_ss.out").read_text()


@pytest.fixture
def extracted():
    return EXTRACTED.read_text()


@pytest.fixture
def netlist(tmp_path):
    """The bench's cells in one netlist: the extracted latch case and the cut-down extracted bias cell."""
    return joined(tmp_path / "netlist" / "cells.spice", EXTRACTED, BIAS_NETLIST)


def without(text, name):
    """Output with one 'name = value' line left out."""
    text, count = re.subn(rf"^{re.escape(name)}\s*=.*\n", "", text, flags=re.M)
    assert count == 1
    return text


def values(text, **changes):
    """Output with values changed, given by name."""
    for name, value in changes.items():
        text = replaced(text, name, f"{value:.7e}" if isinstance(value, float) else value)
    return text


def swapped(text):
    """A hold state's output turned into a passing one, its outputs exchanged."""
    return values(text, q=QN, qn=Q, q_before=QN_BEFORE, qn_before=Q_BEFORE)


# The tails of a netlist

def test_tails_of_committed_schematic_are_its_two_tails():
    print(f"reading the tails of {SCHEMATIC.name}")
    assert latch.tails(SCHEMATIC.read_text()) == {"tl": ["xmt"], "tp": ["xmpt"]}


def test_tails_of_extracted_netlist_are_every_finger_in_order(extracted):
    print("reading the tails of the extracted case")
    assert latch.tails(extracted) == DEVICES


def test_extracted_case_writes_fingers_drain_first_and_source_first(extracted):
    print("finding both orientations in the extracted case")
    for net in ("tl", "tp"):
        assert re.search(rf"^X\d+ {net} VBN VSS VSS sg13_lv_nmos ", extracted, re.M)
        assert re.search(rf"^X\d+ VSS VBN {net} VSS sg13_lv_nmos ", extracted, re.M)


def test_tails_read_only_the_latch_beside_the_buffer(extracted):
    print("reading the tails of a netlist that holds the buffer first")
    text = BUFFER_SCHEMATIC.read_text() + extracted

    assert latch.tails(text) == DEVICES


def test_tails_read_a_subcircuit_in_capitals(extracted):
    print("reading the tails of a netlist in capitals")
    text = extracted.replace(".subckt", ".SUBCKT").replace(".ends", ".ENDS")

    assert latch.tails(text) == DEVICES


@pytest.mark.parametrize("text", [
    BUFFER_SCHEMATIC.read_text(),
    EXTRACTED.read_text().replace(f".subckt {LATCH} ", f".subckt {LATCH}0 "),
    EXTRACTED.read_text().replace(f".ends {LATCH}", ""),
    ""], ids=["buffer_only", "longer_name", "no_ends", "empty"])
def test_tails_of_netlist_without_the_latch_fail(text):
    print("reading the tails of a netlist without the latch")
    with pytest.raises(latch.LatchError, match=f"the netlist holds no subcircuit {LATCH}"):
        latch.tails(text)


@pytest.mark.parametrize("net", ["tl", "tp"])
def test_tails_without_a_vbn_device_on_one_tail_fail(extracted, net):
    # Drop the tail's fingers, both orientations
    text = re.sub(rf"^X\d+ ({net} VBN VSS|VSS VBN {net}) .*\n", "", extracted, flags=re.M)
    print(f"reading the tails without {net.upper()}'s fingers")

    with pytest.raises(latch.LatchError, match=f"{LATCH}: no device on VBN has its channel between {net.upper()} and VSS"):
        latch.tails(text)


@pytest.mark.parametrize("channel, said", [("nt VBN VSS", "nt and vss"), ("VSS VBN nh", "vss and nh"), ("tl VBN tp", "tl and tp"),
                                           ("VSS VBN VSS", "vss and vss")], ids=["nt", "nh", "tl_to_tp", "vss_to_vss"])
def test_tails_with_a_vbn_device_on_another_net_fail(extracted, channel, said):
    text = extracted.replace(f".ends {LATCH}", f"X99 {channel} VSS sg13_lv_nmos w=1.715u l=0.3u\n.ends {LATCH}")
    print(f"reading the tails with a device X99 {channel}")

    with pytest.raises(latch.LatchError, match=f"{LATCH}: a device on VBN joins {said}, not a tail's drain and VSS"):
        latch.tails(text)


# The DC deck

def dc_lines(hold=True, vss_rise=0.0, includes=(BIAS_NETLIST,), vdd=VDD):
    return latch.dc_deck(HEADER, NETLIST, vdd, hold, vss_rise, DEVICES, includes).splitlines()


def nets(lines, name):
    """Nets of a subcircuit instance, by its cell's port names."""
    [line] = [line for line in lines if line.split()[:1] == [name]]
    words = line.split()
    ports = {BUFFER: ["A", "A_N", "Y", "Y_N", "VBN", "VDD", "VSS"], LATCH: latch.PORTS}[words[-1]]
    return dict(zip(ports, words[1:-1]))


def pwl_times(lines, name):
    """The times of a source's pwl, in ns."""
    [line] = [line for line in lines if line.split()[:1] == [name]]
    words = re.search(r"pwl\((.*)\)", line).group(1).split()
    return [float(word.rstrip("n")) for word in words[0::2]]


@pytest.mark.parametrize("hold, title", [(True, "* latch at DC, holding against an opposite D"), (False, "* latch at DC, transparent")])
def test_dc_deck_starts_with_title_and_includes(hold, title):
    lines = dc_lines(hold, includes=[BUFFER_NETLIST, BIAS_NETLIST])
    print(lines[0])

    assert lines[:5] == [title, f".include {HEADER}", f".include {NETLIST}", f".include {BUFFER_NETLIST}", f".include {BIAS_NETLIST}"]
    assert dc_lines(hold)[:5] == [title, f".include {HEADER}", f".include {NETLIST}", f".include {BIAS_NETLIST}", f"vdd VDD 0 {VDD}"]


def test_dc_deck_holds_the_bias_cell_of_its_netlists_and_its_nodeset():
    lines = dc_lines()
    print(f"checking {len(BIAS.lines)} bias lines")

    assert all(line in lines for line in BIAS.lines)
    assert BIAS.nodeset(VDD) in lines
    assert not [line for line in lines if line in fixture.LINES]


def test_dc_deck_without_the_bias_cell_in_its_netlists_fails():
    print("writing the DC deck on the latch's netlist alone")
    with pytest.raises(fixture.FixtureError, match="0 of the netlists hold satlink_bias_1, not one"):
        dc_lines(includes=())


@pytest.mark.parametrize("tag", ["d", "c"], ids=["data", "clock"])
def test_dc_deck_drives_each_pin_pair_through_a_chain_of_dc_cells_buffers(tag):
    lines = dc_lines()
    stages = [nets(lines, f"xb{tag}_{k}") for k in range(1, cml.DC_CELLS + 1)]
    print(f"chain {tag}: {len(stages)} buffers")

    # Start from the sources, and follow each stage onward
    assert (stages[0]["A"], stages[0]["A_N"]) == (f"b{tag}_0", f"bn{tag}_0")
    assert [line.split()[:3] for line in lines if line.startswith((f"vb_{tag} ", f"vbn_{tag} "))] == [
        [f"vb_{tag}", f"b{tag}_0", "0"], [f"vbn_{tag}", f"bn{tag}_0", "0"]]
    for before, after in zip(stages, stages[1:]):
        assert (after["A"], after["A_N"]) == (before["Y"], before["Y_N"])

    # Wire every stage's outputs, and keep every buffer on the bias's supplies
    for stage in stages:
        assert (stage["VBN"], stage["VDD"], stage["VSS"]) == ("VBN", "VDD", "VSS")
        assert f"cw_{stage['Y']} {stage['Y']} 0 5f" in lines
        assert f"cw_{stage['Y_N']} {stage['Y_N']} 0 5f" in lines
    assert not [line for line in lines if line.startswith(f"xb{tag}_{cml.DC_CELLS + 1} ")]


def test_dc_deck_holds_two_chains_and_two_latches_only():
    lines = dc_lines()

    assert len([line for line in lines if line.startswith("x") and line.endswith(f" {BUFFER}")]) == 2 * cml.DC_CELLS
    assert [line.split()[0] for line in lines if line.endswith(f" {LATCH}")] == ["xdut", "xload"]


@pytest.mark.parametrize("rise, written", [(0.0, "0.0"), (latch.VSS_RISE_V, "0.002")])
def test_dc_deck_raises_vss_of_the_device_under_test_only(rise, written):
    lines = dc_lines(vss_rise=rise)
    dut, load = nets(lines, "xdut"), nets(lines, "xload")
    print(f"device under test {dut}")

    # Feed the device under test from both chains' last stages, and load it with a like latch
    assert dut == {"D": f"bd_{cml.DC_CELLS}", "D_N": f"bnd_{cml.DC_CELLS}", "CLK": f"bc_{cml.DC_CELLS}", "CLK_N": f"bnc_{cml.DC_CELLS}",
                   "Q": "q", "Q_N": "qn", "VBN": "VBN", "VDD": "vddl", "VSS": "vssl"}
    assert load == {"D": "q", "D_N": "qn", "CLK": f"bc_{cml.DC_CELLS}", "CLK_N": f"bnc_{cml.DC_CELLS}", "Q": "q2", "Q_N": "qn2",
                    "VBN": "VBN", "VDD": "VDD", "VSS": "VSS"}
    assert f"vddl vddl 0 {VDD}" in lines
    assert f"vssl vssl 0 {written}" in lines
    assert "cw_q q 0 5f" in lines and "cw_qn qn 0 5f" in lines

    # Leave every other instance on VSS
    others = [line for line in lines if line.startswith("x") and line.split()[0] != "xdut"]
    assert others and all(" vssl " not in f" {line} " for line in others)


@pytest.mark.parametrize("hold, clock, complement", [(True, (HIGH, LOW), (LOW, HIGH)), (False, (HIGH, HIGH), (LOW, LOW))],
                         ids=["hold", "track"])
def test_dc_deck_closes_the_latch_then_raises_d(hold, clock, complement):
    lines = dc_lines(hold)
    print(f"{'hold' if hold else 'track'}: clock from {clock[0]} to {clock[1]}")

    # Step the clock at CLOCK_NS, closing the latch or leaving it open, then D from low to high at DATA_NS
    assert f"vb_c bc_0 0 pwl(0 {clock[0]} 0.1n {clock[0]} 0.11n {clock[1]})" in lines
    assert f"vbn_c bnc_0 0 pwl(0 {complement[0]} 0.1n {complement[0]} 0.11n {complement[1]})" in lines
    assert f"vb_d bd_0 0 pwl(0 {LOW} 0.6n {LOW} 0.61n {HIGH})" in lines
    assert f"vbn_d bnd_0 0 pwl(0 {HIGH} 0.6n {HIGH} 0.61n {LOW})" in lines

    # Close before D rises, and read the state after both
    closing, rising = pwl_times(lines, "vb_c"), pwl_times(lines, "vb_d")
    assert closing == pytest.approx([0, latch.CLOCK_NS, latch.CLOCK_NS + 0.01])
    assert rising == pytest.approx([0, latch.DATA_NS, latch.DATA_NS + 0.01])
    assert closing[-1] < rising[1] < rising[-1] < latch.SETTLED_NS - latch.SETTLE_CHECK_NS


def probes():
    """Every finger's probes, in the deck's order."""
    return [(f"{net}_{number}_{parameter}", f"@n.xdut.{device}.nsg13_lv_nmos[{parameter}]")
            for net, names in DEVICES.items() for number, device in enumerate(names) for parameter in ("ids", "vds", "vdss")]


def test_dc_deck_saves_every_fingers_current_and_voltages():
    lines = control(dc_lines())
    [save] = [line for line in lines if line.startswith("save ")]
    print(f"saving {len(save.split()) - 2} probes")

    assert save.split() == ["save", "all", "@n.xbias.x77.nsg13_lv_nmos[ids]"] + [probe for _, probe in probes()]
    assert len(probes()) == 3 * (13 + 10)


def test_dc_deck_measures_every_finger_and_the_state_at_the_settled_time():
    lines = control(dc_lines())
    vectors = [("q", "v(q)"), ("qn", "v(qn)"), ("supply", "-i(vddl)"), ("replica_difference", "v(xbias.rp) - v(xbias.rn)"),
               ("replica_tail", "@n.xbias.x77.nsg13_lv_nmos[ids]"), ("rep_high", "v(xbias.rp)"), ("rep_low", "v(xbias.rn)")] + probes()
    print(f"checking {len(vectors)} measures")

    for name, expression in vectors:
        assert f"let {name}_wave = {expression}" in lines
        assert f"meas tran {name} find {name}_wave at=2.5n" in lines
    assert "meas tran q_before find q_wave at=2.4n" in lines
    assert "meas tran qn_before find qn_wave at=2.4n" in lines

    # Measure nothing else
    measured = [line.split()[2] for line in lines if line.startswith("meas ")]
    assert sorted(measured) == sorted([name for name, _ in vectors] + ["q_before", "qn_before"])


def test_dc_deck_runs_on_one_thread_with_its_count_limit_before_tran():
    lines = control(dc_lines())
    print(f"control starts {lines[:4]}")

    assert lines[:2] == ["set num_threads=1", "option klu"]
    assert lines[3:5] == [f"stop after {ngspice.points('5p', '2.51n', '5p')}", "tran 5p 2.51n 0 5p"]
    assert ngspice.points("5p", "2.51n", "5p") == 5020
    assert [line for line in lines if line.startswith(("tran", "resume"))] == ["tran 5p 2.51n 0 5p"]
    ngspice.check_deck("\n".join(dc_lines()))


def test_dc_deck_without_its_count_limit_is_refused():
    lines = dc_lines()
    lines.remove(f"stop after {ngspice.points('5p', '2.51n', '5p')}")

    with pytest.raises(ngspice.SimulationError, match="the deck's 'tran 5p 2.51n 0 5p' has no 'stop after' count before it"):
        ngspice.check_deck("\n".join(lines))


# One DC state's figures

def test_dc_state_of_canned_hold_state(dc_output):
    found = latch.dc_state(dc_output, DEVICES, VDD, True, "hold")
    print(found)

    # Compute steering from the load drops, and sum and judge each tail's fingers by hand
    on, off = VDD - Q, VDD - QN
    assert found.keys() == {"swing_mv", "steer_pct", "tail_ua", "tail_margin_mv", "tail_ratio", "supply_ua"}
    assert found["swing_mv"] == pytest.approx(1000 * (QN - Q))
    assert found["steer_pct"] == pytest.approx(100 * on / (on + off))
    assert found["tail_ua"] == pytest.approx([1e6 * 13 * TL_IDS, 1e6 * 10 * TP_IDS])
    assert found["tail_margin_mv"] == pytest.approx([1000 * (TL_VDS - TL_VDSS), 1000 * (TP_VDS - TP_VDSS)])
    assert found["tail_ratio"] == pytest.approx(13 * TL_IDS / REPLICA)
    assert found["supply_ua"] == pytest.approx(1e6 * SUPPLY)


def test_dc_state_of_passing_state(dc_output):
    print("judging the canned state with its outputs exchanged as a passing one")
    assert latch.dc_state(swapped(dc_output), DEVICES, VDD, False, "track") == latch.dc_state(dc_output, DEVICES, VDD, True, "hold")


@pytest.mark.parametrize("name, base", [("q_before", Q), ("qn_before", QN)])
@pytest.mark.parametrize("sign", [1, -1])
def test_dc_state_moving_just_past_a_tenth_of_a_millivolt_fails(dc_output, name, base, sign):
    text = values(dc_output, **{name: base + sign * 0.0001001})
    print(f"{name} {sign * 0.1001} mV from the last point")

    with pytest.raises(latch.LatchError, match=rf"hold: {name[:-7]} still moves 0\.100 mV over the last 0\.1 ns, not under 0\.1 mV"):
        latch.dc_state(text, DEVICES, VDD, True, "hold")


@pytest.mark.parametrize("name, base", [("q_before", Q), ("qn_before", QN)])
@pytest.mark.parametrize("sign", [1, -1])
def test_dc_state_moving_just_under_a_tenth_of_a_millivolt_passes(dc_output, name, base, sign):
    text = values(dc_output, **{name: base + sign * 0.0000999})
    print(f"{name} {sign * 0.0999} mV from the last point")

    assert latch.dc_state(text, DEVICES, VDD, True, "hold")["swing_mv"] == pytest.approx(1000 * (QN - Q))


@pytest.mark.parametrize("share, said", [(0.2001, r"\+20\.01%"), (-0.2001, r"-20\.01%")])
def test_dc_state_with_replica_just_past_regulation_fails(dc_output, share, said):
    text = values(dc_output, replica_difference=(1 + share) * 0.3 * VDD)
    print(f"replica {100 * share:+.2f}% from its target")

    with pytest.raises(fixture.FixtureError, match=f"the bias cell's replica at DC hold is .* mV, {said} from its target 324.0 mV"):
        latch.dc_state(text, DEVICES, VDD, True, "hold")


@pytest.mark.parametrize("share", [0.1999, -0.1999])
def test_dc_state_with_replica_just_inside_regulation_passes(dc_output, share):
    text = values(dc_output, replica_difference=(1 + share) * 0.3 * VDD)
    print(f"replica {100 * share:+.2f}% from its target")

    assert latch.dc_state(text, DEVICES, VDD, True, "hold")["swing_mv"] == pytest.approx(1000 * (QN - Q))


def settled_at(text, q, qn):
    """Output whose outputs sit at given levels at both reading times."""
    return values(text, q=q, qn=qn, q_before=q, qn_before=qn)


@pytest.mark.parametrize("q, qn, said", [
    (Q, VDD - 0.0501, r"high side at 1\.030 V, not within 50 mV of VDD 1\.08 V"),
    (QN - 0.0999, QN, r"sides 99\.9 mV apart, under 100 mV"),
    (0.5399, QN, r"low side at 0\.540 V, under half of VDD"),
    (QN, Q, "true side is high where its drive makes it low")],
    ids=["high_side_low", "sides_close", "low_side_low", "wrong_sense"])
def test_dc_state_just_past_a_cml_state_fails(dc_output, q, qn, said):
    print(f"Q at {q} V, Q_N at {qn} V")
    with pytest.raises(measure.MeasureError, match=f"operating point is no CML state: hold, outputs Q/Q_N {said}"):
        latch.dc_state(settled_at(dc_output, q, qn), DEVICES, VDD, True, "hold")


@pytest.mark.parametrize("q, qn", [(Q, VDD - 0.0499), (QN - 0.1001, QN), (0.5401, QN)], ids=["high_side_low", "sides_close", "low_side_low"])
def test_dc_state_just_inside_a_cml_state_passes(dc_output, q, qn):
    print(f"Q at {q} V, Q_N at {qn} V")
    found = latch.dc_state(settled_at(dc_output, q, qn), DEVICES, VDD, True, "hold")

    assert found["swing_mv"] == pytest.approx(1000 * (qn - q))


def test_dc_state_of_hold_output_judged_as_passing_fails(dc_output):
    print("judging the canned hold state as a passing one")
    with pytest.raises(measure.MeasureError, match="track, outputs Q/Q_N true side is low where its drive makes it high"):
        latch.dc_state(dc_output, DEVICES, VDD, False, "track")


@pytest.mark.parametrize("name", ["q", "qn", "q_before", "qn_before", "supply", "replica_difference", "replica_tail",
                                  "tl_0_ids", "tl_12_vdss", "tp_0_vds", "tp_9_ids"])
def test_dc_state_without_value_fails(dc_output, name):
    print(f"reading the output without {name}")
    with pytest.raises(ngspice.SimulationError, match=f"{name} printed 0 times"):
        latch.dc_state(without(dc_output, name), DEVICES, VDD, True, "hold")


def test_dc_state_of_more_fingers_than_printed_fails(dc_output):
    print("reading 14 fingers of TL from an output of 13")
    with pytest.raises(ngspice.SimulationError, match="tl_13_ids printed 0 times"):
        latch.dc_state(dc_output, {"tl": TL + ["x99"], "tp": TP}, VDD, True, "hold")


@pytest.mark.parametrize("name, value, said", [("q", "7.46.4914e-01", "is not a number"), ("tl_5_ids", "failed", "is not a number"),
                                               ("tp_3_vdss", "nan", "is not a finite number"), ("supply", "inf", "is not a finite number")])
def test_dc_state_with_garbled_value_fails(dc_output, name, value, said):
    print(f"reading {name} = {value}")
    with pytest.raises(ngspice.SimulationError, match=f"{name} = {value} {said}"):
        latch.dc_state(values(dc_output, **{name: value}), DEVICES, VDD, True, "hold")


def test_dc_state_with_value_printed_twice_fails(dc_output):
    text = dc_output + "tl_4_vds            =  3.110954e-01\n"

    with pytest.raises(ngspice.SimulationError, match="tl_4_vds printed 2 times, not once"):
        latch.dc_state(text, DEVICES, VDD, True, "hold")


@pytest.mark.parametrize("net, count", [("tl", 13), ("tp", 10)])
@pytest.mark.parametrize("order", [0, 1])
def test_dc_state_sums_unequal_fingers_in_either_order(dc_output, net, count, order):
    # Give the first and the last finger unequal currents
    first, last = (3e-05, 1e-05) if order == 0 else (1e-05, 3e-05)
    text = values(dc_output, **{f"{net}_0_ids": first, f"{net}_{count - 1}_ids": last})
    each = {"tl": TL_IDS, "tp": TP_IDS}[net]
    print(f"{net}: first finger {first} A, last {last} A")

    found = latch.dc_state(text, DEVICES, VDD, True, "hold")
    index = ["tl", "tp"].index(net)
    assert found["tail_ua"][index] == pytest.approx(1e6 * (4e-05 + (count - 2) * each))


@pytest.mark.parametrize("net, count", [("tl", 13), ("tp", 10)])
@pytest.mark.parametrize("order", [0, 1])
def test_dc_state_takes_least_margin_of_unequal_fingers_in_either_order(dc_output, net, count, order):
    # Lower one finger's drain voltage more than another's
    vdss = {"tl": TL_VDSS, "tp": TP_VDSS}[net]
    low, lower = (0.28, 0.27) if order == 0 else (0.27, 0.28)
    text = values(dc_output, **{f"{net}_1_vds": low, f"{net}_{count - 2}_vds": lower})
    print(f"{net}: finger 1 at {low} V, finger {count - 2} at {lower} V")

    found = latch.dc_state(text, DEVICES, VDD, True, "hold")
    index = ["tl", "tp"].index(net)
    assert found["tail_margin_mv"][index] == pytest.approx(1000 * (0.27 - vdss))


@pytest.mark.parametrize("order", [0, 1])
def test_dc_state_takes_each_tails_own_least_margin_in_either_order(dc_output, order):
    # Lower TL's margin under TP's, or TP's under TL's
    tl_vds, tp_vds = (0.25, 0.29) if order == 0 else (0.29, 0.25)
    text = values(dc_output, tl_3_vds=tl_vds, tp_3_vds=tp_vds)
    print(f"TL finger at {tl_vds} V, TP finger at {tp_vds} V")

    found = latch.dc_state(text, DEVICES, VDD, True, "hold")
    assert found["tail_margin_mv"] == pytest.approx([1000 * (tl_vds - TL_VDSS), 1000 * (tp_vds - TP_VDSS)])


def test_dc_state_counts_a_finger_read_source_first_by_its_size(dc_output):
    # Print one finger of each tail with its current and drain voltage negative
    text = values(dc_output, tl_2_ids=-TL_IDS, tl_2_vds=-TL_VDS, tp_0_ids=-TP_IDS, tp_0_vds=-TP_VDS)
    print("reading two fingers with negative current and drain voltage")

    assert latch.dc_state(text, DEVICES, VDD, True, "hold") == latch.dc_state(dc_output, DEVICES, VDD, True, "hold")


def test_dc_state_with_no_replica_tail_current_fails(dc_output):
    print("reading a replica without tail current")
    with pytest.raises(latch.LatchError, match="the replica carries no tail current"):
        latch.dc_state(values(dc_output, replica_tail=0.0), DEVICES, VDD, True, "hold")


def test_dc_state_takes_tail_ratio_of_the_main_tail_only(dc_output):
    # Double the pre-stage's current, which the ratio leaves alone
    text = dc_output
    for number in range(10):
        text = values(text, **{f"tp_{number}_ids": 2 * TP_IDS})
    print("reading a pre-stage of twice the current")

    found = latch.dc_state(text, DEVICES, VDD, True, "hold")
    assert found["tail_ratio"] == pytest.approx(13 * TL_IDS / REPLICA)
    assert found["tail_ua"][1] == pytest.approx(1e6 * 20 * TP_IDS)


# Synthetic waveforms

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


def pair(level, swing=0.3, vdd=VDD):
    """True and complement sides of a CML pair whose true side is high where the level is 1."""
    return [vdd - swing * (1 - value) for value in level], [vdd - swing * value for value in level]


def warmed(table, written=False, replica_mv=None, start_mv=None, vdd=VDD):
    """A table of times from 0 moved past the bias cell's warm-up, with the bias cell's outputs, as read_divider passes
    it on; written, it holds the warm-up's rows too, one a nanosecond with each level at its first value, as ngspice
    writes them. The outputs differ by replica_mv, 0.30 VDD by default, and in the first row by start_mv."""
    moved = {name: list(values) for name, values in table.items()}
    moved["time"] = [WARMUP_S + time for time in table["time"]]
    if written:
        rows = [1e-9 * k for k in range(math.ceil(fixture.WARMUP_NS))]
        moved = {name: (rows if name == "time" else [values[0]] * len(rows)) + moved[name] for name, values in table.items()}

    # Hold the replica at its difference, its operating point apart
    difference = 1000 * fixture.CELL.target(vdd) if replica_mv is None else replica_mv
    start = difference if start_mv is None else start_mv
    high, low = BIAS.outputs
    length = len(moved["time"])
    moved[high] = [vdd] * length
    moved[low] = [vdd - start / 1000] + [vdd - difference / 1000] * (length - 1)
    return moved


def write_table(path, table, names):
    """Write a wrdata file with wr_singlescale and wr_vecnames."""
    path.parent.mkdir(parents=True, exist_ok=True)
    columns = ["time"] + names
    rows = [" ".join(f"{table[name][k]:.12e}" for name in columns) for k in range(len(table["time"]))]
    path.write_text("\n".join([" ".join(columns)] + rows) + "\n")
    return path


def transparent_names():
    return latch.transparent_deck(HEADER, NETLIST, VDD, latch.DELAY_GHZ, [BIAS_NETLIST])[1]


def transparent_table(frequency=latch.DELAY_GHZ, rise_ps=30.0, fall_ps=45.0, moves=True, periods=6, replica_mv=None, start_mv=None):
    """Columns of a transparent run as ngspice writes them: D from a chain, starting low after the warm-up, and Q
    following each edge after its delay."""
    names = transparent_names()
    period = 1e-9 / frequency
    end = DATA_START_S + periods * period
    time = [k * STEP_S for k in range(int(end / STEP_S) + 2)]
    data = [DATA_START_S + k * period / 2 for k in range(2 * periods + 1)]
    output = [edge + 1e-12 * (rise_ps if k % 2 == 0 else fall_ps) for k, edge in enumerate(data)]
    table = {"time": time}
    table[names[0]], table[names[1]] = pair(ramps(time, data))
    table["v(q)"], table["v(qn)"] = pair(ramps(time, output if moves else []))
    return warmed(table, True, replica_mv, start_mv)


def write_transparent(folder, **options):
    return write_table(Path(folder) / "waves.txt", transparent_table(**options), transparent_names())


def divider_names():
    return latch.divider_deck(HEADER, NETLIST, VDD, latch.DELAY_GHZ, bias=BIAS)[1]


def divider_table(frequency=latch.DELAY_GHZ, periods=latch.CLOCK_TO_Q_PERIODS, a_ps=(40.0, 40.0), b_ps=(55.0, 55.0),
                  clock=True, moves=(True, True), end=None, replica_mv=None, start_mv=None, written=False):
    """Columns of a divider run whose clock first rises ARRIVAL_S after the warm-up, and which ends as the deck stops
    it, or end after the warm-up. They start where the warm-up ends, as read_divider passes them on, or, written, with
    the warm-up's rows, as ngspice writes them.

    Latch A's Q crosses after each rising clock edge and latch B's after each falling one, their first crossings
    rising; a_ps and b_ps give each latch's delay to a rising and to a falling Q.
    """
    names = divider_names()
    period = 1e-9 / frequency
    end = ARRIVAL_S + 1e-9 * latch.span_ns(frequency, periods) + 2 * STEP_S if end is None else end
    time = [k * STEP_S for k in range(int(end / STEP_S) + 2)]
    edges = [ARRIVAL_S + k * period / 2 for k in range(int(2 * (end - ARRIVAL_S) / period) + 2)]
    width = min(EDGE_S, period / 10)
    table = {"time": time}
    table[names[0]], table[names[1]] = pair(ramps(time, edges if clock else [], width))

    # Cross each latch's Q after its opening edges
    for (true, complement), opening, delays, moving in ((names[4:6], edges[0::2], a_ps, moves[0]), (names[2:4], edges[1::2], b_ps, moves[1])):
        crossings = [edge + 1e-12 * delays[k % 2] for k, edge in enumerate(opening)] if moving else []
        table[true], table[complement] = pair(ramps(time, crossings, width))
    return warmed(table, written, replica_mv, start_mv)


def period_ps(frequency=latch.DELAY_GHZ):
    return 1000 / frequency


# D to Q while transparent

@pytest.mark.parametrize("rise_ps, fall_ps", [(30.0, 45.0), (45.0, 30.0)], ids=["falling_slower", "rising_slower"])
def test_d_to_q_gives_both_edges_and_the_greater_in_either_order(tmp_path, rise_ps, fall_ps):
    write_transparent(tmp_path / "transparent", rise_ps=rise_ps, fall_ps=fall_ps)
    print(f"D to Q of {rise_ps} ps rising and {fall_ps} ps falling")

    found = latch.d_to_q(tmp_path / "transparent", latch.DELAY_GHZ, transparent_names(), VDD)

    assert found == pytest.approx([rise_ps, fall_ps], abs=0.01)
    assert max(found) == pytest.approx(45.0, abs=0.01)


def test_d_to_q_of_q_that_never_crosses_fails(tmp_path):
    write_transparent(tmp_path / "transparent", moves=False)
    print("D to Q of a Q that never moves")

    with pytest.raises(latch.LatchError, match="D to Q at 1.5 GHz: Q never crossed"):
        latch.d_to_q(tmp_path / "transparent", latch.DELAY_GHZ, transparent_names(), VDD)


def test_d_to_q_of_run_ending_before_its_counted_period_fails(tmp_path):
    # End the run two whole periods after Q's first crossing, before the counted period that follows the two that agree
    write_transparent(tmp_path / "transparent", periods=3)
    print("D to Q of a run of three periods of D")

    with pytest.raises(latch.LatchError, match="D to Q at 1.5 GHz: the run ends after 2 periods of the first crossing, before the 1 counted"):
        latch.d_to_q(tmp_path / "transparent", latch.DELAY_GHZ, transparent_names(), VDD)


@pytest.mark.parametrize("replica_mv, said", REGULATION_PAST)
def test_d_to_q_with_replica_just_past_regulation_at_end_of_run_fails(tmp_path, replica_mv, said):
    write_transparent(tmp_path / "transparent", replica_mv=replica_mv)
    print(f"D to Q with the replica at {replica_mv} mV")

    with pytest.raises(fixture.FixtureError, match=f"the bias cell's replica at the end of transparent is {said} from its target 324.0 mV"):
        latch.d_to_q(tmp_path / "transparent", latch.DELAY_GHZ, transparent_names(), VDD)


@pytest.mark.parametrize("replica_mv", REGULATION_INSIDE)
def test_d_to_q_with_replica_just_inside_regulation_at_end_of_run_passes(tmp_path, replica_mv):
    write_transparent(tmp_path / "transparent", replica_mv=replica_mv)
    print(f"D to Q with the replica at {replica_mv} mV")

    assert latch.d_to_q(tmp_path / "transparent", latch.DELAY_GHZ, transparent_names(), VDD) == pytest.approx([30.0, 45.0], abs=0.01)


@pytest.mark.parametrize("replica_mv, said", RECOVERY_PAST)
def test_d_to_q_with_replica_ending_just_past_half_a_percent_from_its_operating_point_fails(tmp_path, replica_mv, said):
    write_transparent(tmp_path / "transparent", replica_mv=replica_mv, start_mv=324.0)
    print(f"D to Q with the replica from 324 to {replica_mv} mV")

    with pytest.raises(fixture.FixtureError, match=f"the bias cell's replica, against its operating point, at the end of transparent is "
                                                   f"{said} from its target 324.0 mV"):
        latch.d_to_q(tmp_path / "transparent", latch.DELAY_GHZ, transparent_names(), VDD)


@pytest.mark.parametrize("replica_mv", RECOVERY_INSIDE)
def test_d_to_q_with_replica_ending_just_inside_half_a_percent_from_its_operating_point_passes(tmp_path, replica_mv):
    write_transparent(tmp_path / "transparent", replica_mv=replica_mv, start_mv=324.0)
    print(f"D to Q with the replica from 324 to {replica_mv} mV")

    assert latch.d_to_q(tmp_path / "transparent", latch.DELAY_GHZ, transparent_names(), VDD) == pytest.approx([30.0, 45.0], abs=0.01)


def test_d_to_q_of_run_ending_in_the_warm_up_fails(tmp_path):
    # Keep the warm-up's rows alone
    table = transparent_table()
    kept = [k for k, time in enumerate(table["time"]) if time < WARMUP_S]
    write_table(tmp_path / "transparent" / "waves.txt", {name: [values[k] for k in kept] for name, values in table.items()},
                transparent_names())
    print(f"D to Q of a run of {len(kept)} rows in the warm-up")

    with pytest.raises(measure.MeasureError, match=r"the run ends 29\.0000 ns in, before its warm-up of 30 ns is over"):
        latch.d_to_q(tmp_path / "transparent", latch.DELAY_GHZ, transparent_names(), VDD)


def test_d_to_q_without_waves_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match=r"no waveform file .*transparent.waves\.txt"):
        latch.d_to_q(tmp_path / "transparent", latch.DELAY_GHZ, transparent_names(), VDD)


def test_d_to_q_of_garbled_waves_fails(tmp_path):
    path = write_transparent(tmp_path / "transparent")
    lines = path.read_text().splitlines()
    lines[100] = "run aborted"
    path.write_text("\n".join(lines) + "\n")

    with pytest.raises(ngspice.SimulationError, match="line 101 is not numbers: run aborted"):
        latch.d_to_q(tmp_path / "transparent", latch.DELAY_GHZ, transparent_names(), VDD)


# The clock to Q in a divider

def test_divider_table_divides_by_two():
    # Check the synthetic divider against the bench's own judge
    table = divider_table()
    names = divider_names()
    clock = [p - q for p, q in zip(table[names[0]], table[names[1]])]
    print(f"judging a synthetic divider of {len(clock)} points")

    verdict = divider.judge_run(table["time"], clock, table[names[2]], table[names[3]], 1e-9 / latch.DELAY_GHZ,
                                table["time"][0] + 1e-9 * latch.bound_ns(latch.DELAY_GHZ), latch.CLOCK_TO_Q_PERIODS)
    assert verdict.divides, verdict.reason
    assert table["time"][0] == WARMUP_S


@pytest.mark.parametrize("a_ps, b_ps", [((40.0, 40.0), (55.0, 55.0)), ((55.0, 55.0), (40.0, 40.0))], ids=["b_slower", "a_slower"])
def test_clock_to_q_takes_both_latches_and_the_greater_in_either_order(a_ps, b_ps):
    print(f"clock to Q of {a_ps[0]} ps in latch A and {b_ps[0]} ps in latch B")
    found = latch.clock_to_q(divider_table(a_ps=a_ps, b_ps=b_ps), divider_names(), latch.DELAY_GHZ)

    # Take each latch's opening edges in the judged periods, latch A's first
    count = 2 * latch.CLOCK_TO_Q_PERIODS - 1
    assert found == pytest.approx([a_ps[0]] * count + [b_ps[0]] * count, abs=0.01)
    assert max(found) == pytest.approx(55.0, abs=0.01)


@pytest.mark.parametrize("a_ps", [(40.0, 50.0), (50.0, 40.0)], ids=["falling_slower", "rising_slower"])
def test_clock_to_q_takes_both_senses_of_q_in_either_order(a_ps):
    print(f"clock to Q of {a_ps[0]} ps to a rising and {a_ps[1]} ps to a falling Q of latch A")
    found = latch.clock_to_q(divider_table(a_ps=a_ps, b_ps=(30.0, 30.0)), divider_names(), latch.DELAY_GHZ)

    assert sorted(set(round(value, 2) for value in found[:5])) == [40.0, 50.0]
    assert found[5:] == pytest.approx([30.0] * 5, abs=0.01)
    assert max(found) == pytest.approx(50.0, abs=0.01)


@pytest.mark.parametrize("latch_index", [0, 1], ids=["a", "b"])
def test_clock_to_q_of_q_just_past_half_a_period_fails(latch_index):
    late = (period_ps() / 2 + 2, period_ps() / 2 + 2)
    delays = {"a_ps": late, "b_ps": (40.0, 40.0)} if latch_index == 0 else {"a_ps": (40.0, 40.0), "b_ps": late}
    print(f"clock to Q of {late[0]:.2f} ps in latch {'AB'[latch_index]}, past half of {period_ps():.2f} ps")

    with pytest.raises(latch.LatchError, match="clock to Q at 1.5 GHz: Q does not cross within half a clock period of the edge at"):
        latch.clock_to_q(divider_table(**delays), divider_names(), latch.DELAY_GHZ)


def test_clock_to_q_of_q_just_inside_half_a_period_passes():
    early = (period_ps() / 2 - 2, period_ps() / 2 - 2)
    print(f"clock to Q of {early[0]:.2f} ps in latch B, inside half of {period_ps():.2f} ps")

    found = latch.clock_to_q(divider_table(b_ps=early), divider_names(), latch.DELAY_GHZ)
    assert max(found) == pytest.approx(early[0], abs=0.01)


@pytest.mark.parametrize("moves", [(False, True), (True, False)], ids=["a", "b"])
def test_clock_to_q_of_q_that_never_crosses_fails(moves):
    print(f"clock to Q of a latch {'AB'[moves.index(False)]} that never moves")
    with pytest.raises(measure.MeasureError, match="no (rising|falling) crossing after"):
        latch.clock_to_q(divider_table(moves=moves), divider_names(), latch.DELAY_GHZ)


def test_clock_to_q_of_clock_that_never_arrives_fails():
    # Run past the bound on the clock's arrival without a clock
    end = 1e-9 * (latch.bound_ns(latch.DELAY_GHZ) + latch.span_ns(latch.DELAY_GHZ, latch.CLOCK_TO_Q_PERIODS))
    print("clock to Q of a divider whose clock never arrives")

    with pytest.raises(latch.LatchError, match="clock to Q at 1.5 GHz: the clock never reached the divider"):
        latch.clock_to_q(divider_table(clock=False, moves=(False, False), end=end), divider_names(), latch.DELAY_GHZ)


def test_clock_to_q_of_run_ending_before_the_bound_without_a_clock_fails():
    end = 1e-9 * latch.bound_ns(latch.DELAY_GHZ) - 10 * STEP_S
    print("clock to Q of a run that ends before the bound on the clock's arrival")

    with pytest.raises(measure.MeasureError, match="the clock never rises through 0 V, and the run ends at"):
        latch.clock_to_q(divider_table(clock=False, moves=(False, False), end=end), divider_names(), latch.DELAY_GHZ)


def test_clock_to_q_of_run_ending_before_its_judged_periods_fails():
    end = ARRIVAL_S + 1e-9 * latch.span_ns(latch.DELAY_GHZ, latch.CLOCK_TO_Q_PERIODS) - 1e-12 * period_ps()
    print("clock to Q of a run that ends a clock period early")

    with pytest.raises(measure.MeasureError, match="before its 3 judged output periods and one clock period more end"):
        latch.clock_to_q(divider_table(end=end), divider_names(), latch.DELAY_GHZ)


# A divider run read from its waves

def write_divider(folder, **options):
    """Write a divider run as ngspice writes it, with the warm-up's rows; options are those of divider_table."""
    return write_table(Path(folder) / "waves.txt", divider_table(written=True, **options), divider_names())


def read_divider(folder):
    return latch.read_divider(folder, latch.DELAY_GHZ, divider_names(), VDD, latch.bound_ns(latch.DELAY_GHZ), latch.CLOCK_TO_Q_PERIODS)


def test_read_divider_judges_the_run_after_the_warm_up(tmp_path):
    write_divider(tmp_path / "clock_to_q_1.5")
    print("reading a divider run that divides after the warm-up")

    table, verdict = read_divider(tmp_path / "clock_to_q_1.5")

    assert verdict.divides, verdict.reason
    assert min(table["time"]) >= WARMUP_S
    assert latch.clock_to_q(table, divider_names(), latch.DELAY_GHZ) == pytest.approx([40.0] * 5 + [55.0] * 5, abs=0.01)


@pytest.mark.parametrize("replica_mv, said", REGULATION_PAST)
def test_read_divider_with_replica_just_past_regulation_at_end_of_run_fails(tmp_path, replica_mv, said):
    write_divider(tmp_path / "clock_to_q_1.5", replica_mv=replica_mv)
    print(f"reading a divider run with the replica at {replica_mv} mV")

    with pytest.raises(fixture.FixtureError, match=f"the bias cell's replica at the end of clock_to_q_1.5 is {said} from its target 324.0 mV"):
        read_divider(tmp_path / "clock_to_q_1.5")


@pytest.mark.parametrize("replica_mv", REGULATION_INSIDE)
def test_read_divider_with_replica_just_inside_regulation_at_end_of_run_passes(tmp_path, replica_mv):
    write_divider(tmp_path / "clock_to_q_1.5", replica_mv=replica_mv)
    print(f"reading a divider run with the replica at {replica_mv} mV")

    assert read_divider(tmp_path / "clock_to_q_1.5")[1].divides


@pytest.mark.parametrize("replica_mv, said", RECOVERY_PAST)
def test_read_divider_with_replica_ending_just_past_half_a_percent_from_its_operating_point_fails(tmp_path, replica_mv, said):
    write_divider(tmp_path / "clock_to_q_1.5", replica_mv=replica_mv, start_mv=324.0)
    print(f"reading a divider run with the replica from 324 to {replica_mv} mV")

    with pytest.raises(fixture.FixtureError, match=f"the bias cell's replica, against its operating point, at the end of clock_to_q_1.5 "
                                                   f"is {said} from its target 324.0 mV"):
        read_divider(tmp_path / "clock_to_q_1.5")


@pytest.mark.parametrize("replica_mv", RECOVERY_INSIDE)
def test_read_divider_with_replica_ending_just_inside_half_a_percent_from_its_operating_point_passes(tmp_path, replica_mv):
    write_divider(tmp_path / "clock_to_q_1.5", replica_mv=replica_mv, start_mv=324.0)
    print(f"reading a divider run with the replica from 324 to {replica_mv} mV")

    assert read_divider(tmp_path / "clock_to_q_1.5")[1].divides


def test_read_divider_counts_the_bound_on_the_clock_from_the_end_of_the_warm_up(tmp_path):
    # Run without a clock past the bound: the deck's look of a period and a half past the warm-up
    bound = cml.LOOK_PERIODS / latch.DELAY_GHZ
    write_divider(tmp_path / "clock_to_q_1.5", clock=False, moves=(False, False), end=1e-9 * bound + 10 * STEP_S)
    print(f"reading a divider run without a clock that ends {bound:.4f} ns after the warm-up")

    _, verdict = read_divider(tmp_path / "clock_to_q_1.5")

    assert not verdict.divides
    assert verdict.reason.startswith("the clock never crosses at the divider by ")
    assert float(re.search(r"by (\S+) ns", verdict.reason).group(1)) == pytest.approx(1e9 * WARMUP_S + bound, abs=0.01)


def test_read_divider_of_run_without_a_clock_ending_before_the_bound_fails(tmp_path):
    # End the run before the deck's look past the warm-up is over
    bound = cml.LOOK_PERIODS / latch.DELAY_GHZ
    write_divider(tmp_path / "clock_to_q_1.5", clock=False, moves=(False, False), end=1e-9 * bound - 10 * STEP_S)
    print("reading a divider run without a clock that ends before its bound")

    with pytest.raises(latch.LatchError, match="clock_to_q_1.5: the clock never rises through 0 V, and the run ends at"):
        read_divider(tmp_path / "clock_to_q_1.5")


def test_read_divider_of_run_stopped_where_the_deck_gives_up_on_its_clock_does_not_divide(tmp_path):
    # End the run as the deck stops it without a crossing: a period and a half after the warm-up
    end = 1.5e-9 / latch.DELAY_GHZ + STEP_S
    write_divider(tmp_path / "clock_to_q_1.5", clock=False, moves=(False, False), end=end)
    print(f"reading a divider run without a clock that ends {1e9 * end:.4f} ns after the warm-up, as the deck stops it")

    _, verdict = read_divider(tmp_path / "clock_to_q_1.5")

    assert not verdict.divides
    assert "the clock never crosses at the divider" in verdict.reason


# The divider deck's run

def test_divider_deck_runs_through_the_warm_up_to_the_clocks_first_rise_after_it():
    deck, names = latch.divider_deck(HEADER, NETLIST, VDD, 3.0, bias=BIAS)
    lines = control(deck.splitlines())
    stop = fixture.WARMUP_NS + latch.bound_ns(3.0) + latch.span_ns(3.0) + 1 / 3.0
    print(f"the run starts {lines[:3]}")

    assert lines[:3] == ["set num_threads=1", f"stop after {ngspice.points('5p', f'{stop:.4f}n', '5p')}", "stop when time > 30.5000n"]
    assert "  meas tran first when v(clock_diff)=0 rise=1 td=30n" in lines
    assert not [line for line in lines if line.startswith("stop when v(")]
    assert names[-2:] == ["v(xbias.rp)", "v(xbias.rn)"]
    ngspice.check_deck(deck)


def test_divider_deck_on_the_loop_runs_to_the_clocks_arrival_or_its_bound():
    deck, names = latch.divider_deck(HEADER, NETLIST, VDD, 3.0, bias=fixture.LOOP)
    lines = control(deck.splitlines())
    print(f"the run starts {lines[:4]}")

    assert lines[2:4] == ["stop when v(clock_diff) > 0", f"stop when time > {latch.bound_ns(3.0):.4f}n"]
    assert "  meas tran first when v(clock_diff)=0 rise=1" in lines
    assert names[-2:] == ["v(rep_y)", "v(rep_y_n)"]


@pytest.mark.parametrize("warmup", [0, 30])
def test_divider_control_runs_the_same_span_from_the_first_rise(warmup):
    lines = latch.divider_control(3.0, ["v(a)"], warmup=warmup)
    print(f"{len(lines)} control lines with a warm-up of {warmup} ns")

    assert f"  let finish = first + {latch.span_ns(3.0):.6g}n" in lines
    assert lines[-1] == "wrdata waves.txt v(a)"


# The whole bench with a stand-in for ngspice

def frequency_of(deck):
    return float(re.match(r"\* divide-by-2 of two latches at (\S+) GHz, ", deck).group(1))


class Simulator:
    """Stand-in for ngspice.simulate that answers each deck by its folder: canned DC output, synthetic waves."""

    def __init__(self, dc_output):
        self.outputs = {"dc_hold": dc_output, "dc_hold_vss": dc_output, "dc_track": swapped(dc_output), "dc_track_vss": swapped(dc_output)}
        self.divides_to = DIVIDES_TO
        self.transparent = {}
        self.clock_to_q = {}
        self.decks = {}

    def __call__(self, label, deck, folder, stream=None):
        ngspice.check_deck(deck)
        folder = Path(folder)
        self.decks[folder.name] = deck
        if folder.name.startswith("dc_"):
            return self.outputs[folder.name]

        # Write the waves under the names that the deck writes
        names = re.search(r"^wrdata waves.txt (.*)$", deck, re.M).group(1).split()
        if folder.name == "transparent":
            write_table(folder / "waves.txt", transparent_table(**self.transparent), names)
            return ""
        frequency = frequency_of(deck)
        if folder.name.startswith("clock_to_q_"):
            table = divider_table(frequency, latch.CLOCK_TO_Q_PERIODS, written=True, **self.clock_to_q)
        else:
            moves = frequency <= self.divides_to
            table = divider_table(frequency, divider.PERIODS, moves=(moves, moves), written=True)
        write_table(folder / "waves.txt", table, names)
        return ""

    def dividers(self):
        return sorted(name for name in self.decks if name.startswith("fmax_"))


@pytest.fixture
def simulator(monkeypatch, dc_output):
    simulator = Simulator(dc_output)
    monkeypatch.setattr(ngspice, "simulate", simulator)
    return simulator


@pytest.fixture
def start(monkeypatch, tmp_path):
    """Point the bench at a starting fmax file of the test's own, at 3.0 GHz at ss."""
    path = tmp_path / "starts" / "fmax_start.toml"
    path.parent.mkdir()
    path.write_text(START)
    monkeypatch.setattr(cml, "STARTS", path)
    return path


def run(folder, netlist, corner="ss"):
    return latch.run(HEADER, netlist, VDD, folder, "latch", corner)


def test_run_takes_every_figure_from_its_decks(simulator, start, netlist, tmp_path):
    simulator.transparent = {"rise_ps": 31.0, "fall_ps": 33.0}
    simulator.clock_to_q = {"a_ps": (41.0, 42.0), "b_ps": (43.0, 44.0)}
    print("running the bench on canned and synthetic results")

    found = run(tmp_path, netlist)

    # Take four DC states, each with both tails
    hold = latch.dc_state(simulator.outputs["dc_hold"], DEVICES, VDD, True, "hold")
    assert list(found) == ["swing_mv", "steer_pct", "tail_ua", "tail_margin_mv", "tail_ratio", "supply_ua", "delay_ps", "clk_q_ps", "fmax_ghz"]
    for name in ("swing_mv", "steer_pct", "tail_ratio", "supply_ua"):
        assert found[name] == pytest.approx([hold[name]] * 4)
    assert found["tail_ua"] == pytest.approx(hold["tail_ua"] * 4)
    assert found["tail_margin_mv"] == pytest.approx(hold["tail_margin_mv"] * 4)

    # Take D to Q, the clock to Q and fmax
    assert found["delay_ps"] == pytest.approx([31.0, 33.0], abs=0.01)
    assert len(found["clk_q_ps"]) == 10
    assert set(round(value, 2) for value in found["clk_q_ps"][:5]) == {41.0, 42.0}
    assert set(round(value, 2) for value in found["clk_q_ps"][5:]) == {43.0, 44.0}
    assert found["fmax_ghz"] == [FMAX]


def test_run_simulates_each_deck_in_its_own_folder(simulator, start, netlist, tmp_path):
    print("running the bench and recording its decks")
    run(tmp_path, netlist)

    assert sorted(simulator.decks) == sorted(["dc_hold", "dc_hold_vss", "dc_track", "dc_track_vss", "transparent", "clock_to_q_1.5"]
                                             + [f"fmax_{frequency:g}" for frequency in SEARCHED])
    for hold in (True, False):
        for rise, suffix in ((0.0, ""), (latch.VSS_RISE_V, "_vss")):
            name = f"dc_{'hold' if hold else 'track'}{suffix}"
            assert simulator.decks[name] == latch.dc_deck(HEADER, netlist, VDD, hold, rise, DEVICES)
    assert simulator.decks["transparent"] == latch.transparent_deck(HEADER, netlist, VDD, 1.5)[0]
    assert simulator.decks["clock_to_q_1.5"] == latch.divider_deck(HEADER, netlist, VDD, 1.5, periods=latch.CLOCK_TO_Q_PERIODS)[0]
    for frequency in SEARCHED:
        assert simulator.decks[f"fmax_{frequency:g}"] == latch.divider_deck(HEADER, netlist, VDD, frequency)[0]

    # Bias every deck from the netlist's bias cell, and probe its clock device where a deck reads the replica's tail
    for name, deck in simulator.decks.items():
        assert f"xbias VBN0 bias_ref VDD VSS {fixture.BIAS}" in deck.splitlines()
        assert ("@n.xbias.x77.nsg13_lv_nmos[ids]" in deck) == name.startswith("dc_")


def test_run_on_a_netlist_without_the_bias_cell_fails_before_simulating(simulator, start, tmp_path):
    print("running the bench on the latch's netlist alone")
    with pytest.raises(fixture.FixtureError, match="0 of the netlists hold satlink_bias_1, not one"):
        run(tmp_path, EXTRACTED)
    assert simulator.decks == {}


def test_run_failing_at_dc_simulates_no_transient(simulator, netlist, tmp_path):
    simulator.outputs["dc_hold"] = without(simulator.outputs["dc_hold"], "tl_0_ids")
    print("running the bench on a DC output without a finger's current")

    with pytest.raises(ngspice.SimulationError, match="tl_0_ids printed 0 times"):
        run(tmp_path, netlist)
    assert list(simulator.decks) == ["dc_hold"]


def test_run_failing_in_a_later_dc_state_names_it(simulator, netlist, tmp_path):
    simulator.outputs["dc_track_vss"] = simulator.outputs["dc_hold"]
    print("running the bench on a raised passing state that holds")

    with pytest.raises(measure.MeasureError, match="track with VSS raised, outputs Q/Q_N true side is low"):
        run(tmp_path, netlist)
    assert list(simulator.decks) == ["dc_hold", "dc_hold_vss", "dc_track", "dc_track_vss"]


def test_run_with_q_that_never_crosses_while_transparent_fails(simulator, netlist, tmp_path):
    simulator.transparent = {"moves": False}

    with pytest.raises(latch.LatchError, match="D to Q at 1.5 GHz: Q never crossed"):
        run(tmp_path, netlist)
    assert not simulator.dividers()


def test_run_with_divider_that_does_not_divide_at_the_delay_frequency_fails(simulator, netlist, tmp_path):
    simulator.clock_to_q = {"moves": (True, False)}
    print("running the bench with a still latch B")

    with pytest.raises(latch.LatchError, match="the divider does not divide at 1.5 GHz: clock period 1 of 6"):
        run(tmp_path, netlist)
    assert not simulator.dividers()


def test_run_with_missing_netlist_fails_before_simulating(simulator, tmp_path):
    with pytest.raises(latch.LatchError, match=r"the netlist .*missing\.spice can't be read"):
        latch.run(HEADER, tmp_path / "missing.spice", VDD, tmp_path, "latch", "ss")
    assert simulator.decks == {}


def test_run_with_netlist_without_the_latch_fails_before_simulating(simulator, tmp_path):
    with pytest.raises(latch.LatchError, match=f"the netlist holds no subcircuit {LATCH}"):
        latch.run(HEADER, BUFFER_SCHEMATIC, VDD, tmp_path, "latch", "ss")
    assert simulator.decks == {}


@pytest.mark.parametrize("corner", ["", "nokit"])
def test_run_without_starting_figure_of_its_corner_fails_before_simulating(simulator, netlist, tmp_path, corner):
    with pytest.raises(measure.MeasureError, match=f"holds no starting fmax of {LATCH} at {corner!r}"):
        run(tmp_path, netlist, corner)
    assert simulator.decks == {}


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_run_searches_from_the_committed_start_of_its_corner(simulator, netlist, tmp_path, corner):
    start = measure.grid_index(cml.start_ghz(LATCH, corner))
    simulator.divides_to = measure.grid_frequency(start)
    print(f"running the bench at {corner}, dividing up to the start's grid point {simulator.divides_to} GHz")

    found = run(tmp_path, netlist, corner)

    assert simulator.dividers() == sorted(f"fmax_{measure.grid_frequency(index):g}" for index in (start, start + 1))
    assert found["fmax_ghz"] == [measure.grid_frequency(start)]


# The command

@pytest.fixture
def signoff_environment(monkeypatch, tmp_path):
    for name, value in ENVIRONMENT.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "bench"))
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)


def test_main_prints_each_figure_with_seven_digits(signoff_environment, monkeypatch, capsys, tmp_path):
    calls = []

    # Record arguments, return figures
    def bench(*arguments):
        calls.append(arguments)
        return {"swing_mv": [328.59759999999994], "tail_ua": [210.03333, 160.4426], "fmax_ghz": [2.8563]}

    monkeypatch.setattr(latch, "run", bench)

    assert latch.main([]) == 0
    assert calls == [(HEADER, NETLIST, 1.08, str(tmp_path / "bench"), "latch ss", "ss")]
    assert capsys.readouterr().out.splitlines() == ["swing_mv = 328.5976", "tail_ua = 210.0333", "tail_ua = 160.4426", "fmax_ghz = 2.8563"]


@pytest.mark.parametrize("argv", [["fmax"], ["--help"], ["mismatch", "extra"]])
def test_main_with_an_argument_exits_with_usage(signoff_environment, monkeypatch, capsys, argv):
    monkeypatch.setattr(latch, "run", lambda *arguments: pytest.fail("the bench ran"))
    monkeypatch.setattr(latch, "run_mismatch", lambda *arguments: pytest.fail("the bench ran"))

    assert latch.main(argv) == 2
    assert capsys.readouterr().err == f"{PROG}: usage: {PROG} [mismatch]\n"


def test_main_with_mismatch_runs_the_hold_state_alone(signoff_environment, monkeypatch, capsys, tmp_path):
    calls = []

    # Record arguments, return figures
    def bench(*arguments):
        calls.append(arguments)
        return {"swing_mv": [305.3], "steer_pct": [97.7]}

    monkeypatch.setattr(latch, "run", lambda *arguments: pytest.fail("the whole bench ran"))
    monkeypatch.setattr(latch, "run_mismatch", bench)
    print("running the latch bench's mismatch part")

    assert latch.main(["mismatch"]) == 0
    assert calls == [(HEADER, NETLIST, 1.08, str(tmp_path / "bench"), "latch ss")]
    assert capsys.readouterr().out.splitlines()[-2:] == ["swing_mv = 305.3", "steer_pct = 97.7"]


def test_run_mismatch_takes_the_hold_state_figures(monkeypatch, tmp_path, dc_output, cases):
    decks = []

    # Join the latch and the bias cell as signoff does, and answer the one DC deck with the canned hold state
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED.read_text() + "\n" + (cases / "bias" / "satlink_bias_1.spice").read_text())

    def simulate(label, deck, folder, stream=None):
        decks.append((label, deck))
        return dc_output

    monkeypatch.setattr(latch.ngspice, "simulate", simulate)
    print("running the mismatch part on a canned hold state")

    found = latch.run_mismatch(HEADER, str(netlist), VDD, tmp_path, "latch ss")

    assert [label for label, _ in decks] == ["latch ss: DC hold"]
    assert "holding against an opposite D" in decks[0][1].splitlines()[0]
    assert "vssl vssl 0 0.0" in decks[0][1].splitlines()
    assert found["swing_mv"] == [pytest.approx(1000 * (QN - Q))]
    assert found["tail_ratio"] == [pytest.approx(13 * TL_IDS / REPLICA)]
    assert found["tail_ua"] == pytest.approx([1e6 * 13 * TL_IDS, 1e6 * 10 * TP_IDS])
    assert set(found) == {"swing_mv", "steer_pct", "tail_ua", "tail_margin_mv", "tail_ratio"}


def test_run_mismatch_of_unreadable_netlist_fails(tmp_path):
    with pytest.raises(latch.LatchError, match="can't be read"):
        latch.run_mismatch(HEADER, str(tmp_path / "none.spice"), VDD, tmp_path, "latch ss")


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_DIR"])
def test_main_without_variable_fails(signoff_environment, monkeypatch, capsys, name):
    monkeypatch.delenv(name)
    monkeypatch.setattr(latch, "run", lambda *arguments: pytest.fail("the bench ran"))

    assert latch.main([]) == 2
    assert capsys.readouterr().err == f"{PROG}: {name} is not set; signoff sets it\n"


def test_main_with_vdd_that_is_no_number_fails(signoff_environment, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1,08")

    assert latch.main([]) == 2
    assert capsys.readouterr().err == f"{PROG}: SIGNOFF_VDD = '1,08' is not a number\n"


@pytest.mark.parametrize("vdd", ["nan", "inf", "-inf", "0", "-1e-9"])
def test_main_with_vdd_that_is_no_finite_positive_number_fails(signoff_environment, monkeypatch, capsys, vdd):
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    monkeypatch.setattr(latch, "run", lambda *arguments: pytest.fail("the bench ran"))

    assert latch.main([]) == 2
    assert capsys.readouterr().err == f"{PROG}: SIGNOFF_VDD = '{vdd}' is not a finite positive number\n"


@pytest.mark.parametrize("failure, said", [
    (latch.LatchError("clock to Q at 1.5 GHz: the clock never reached the divider\nmore"),
     "clock to Q at 1.5 GHz: the clock never reached the divider"),
    (ngspice.SimulationError("ngspice failed in dc_hold: Error: unknown subckt"), "ngspice failed in dc_hold: Error: unknown subckt"),
    (PermissionError(13, "Permission denied", "bench/dc_hold"), "Permission denied (bench/dc_hold)")])
def test_main_prints_first_line_of_failure(signoff_environment, monkeypatch, capsys, failure, said):
    def bench(*arguments):
        raise failure

    monkeypatch.setattr(latch, "run", bench)

    assert latch.main([]) == 1
    printed = capsys.readouterr()
    assert printed.err == f"{PROG}: {said}\n"
    assert printed.out == ""


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_main_with_figure_not_finite_prints_none(signoff_environment, monkeypatch, capsys, value):
    monkeypatch.setattr(latch, "run", lambda *arguments: {"swing_mv": [328.6], "clk_q_ps": [41.0, value]})

    assert latch.main([]) == 1
    printed = capsys.readouterr()
    assert printed.err == f"{PROG}: clk_q_ps = [41.0, {value}] holds a value that is not a finite number\n"
    assert printed.out == ""


def test_main_with_bench_failing_on_its_netlist_prints_one_line(signoff_environment, monkeypatch, simulator, capsys, tmp_path):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(BUFFER_SCHEMATIC))

    assert latch.main([]) == 1
    printed = capsys.readouterr()
    assert printed.err == f"{PROG}: the netlist holds no subcircuit {LATCH}\n"
    assert printed.out == ""


@pytest.mark.parametrize("argv, environment, said", [
    (["extra"], ENVIRONMENT, f"{PROG}: usage: {PROG} [mismatch]"),
    ([], {"SIGNOFF_NETLIST": NETLIST, "SIGNOFF_VDD": "1.08"}, f"{PROG}: SIGNOFF_HEADER is not set; signoff sets it")],
    ids=["extra_argument", "missing_variable"])
def test_module_fails_in_one_line(tmp_path, argv, environment, said):
    env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    env.update(environment, SIGNOFF_DIR=str(tmp_path))
    print(f"running {PROG} {' '.join(argv)}")
    done = subprocess.run([sys.executable, "-m", "satlink.benches.latch", *argv], cwd=ROOT, env=env, capture_output=True, text=True)

    assert done.returncode == 2
    assert done.stderr.splitlines() == [said]
    assert done.stdout == ""
