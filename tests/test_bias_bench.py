# Tests of the bias bench's decks and judges
import cmath
import math
import os
import subprocess
import sys

import pytest

from satlink import cells, fixture
from satlink.benches import bias, cml, measure
from satlink.char import ngspice

from common import CASES, ROOT
from decks import BIAS_NETLIST, control, joined

HEADER = "/signoff/run/tt/header.sp"
NETLIST = "/signoff/run/tt/cells.spice"
VDD = 1.2
PROG = "python3 -m satlink.benches.bias"


def ramp(tau_ns, final=0.47, stop_ns=bias.START_NS, step_ns=0.1):
    """A first-order rise from 0 V with a time constant, sampled every step."""
    times = [k * step_ns * 1e-9 for k in range(int(round(stop_ns / step_ns)) + 1)]
    return times, [final * (1 - math.exp(-t / (tau_ns * 1e-9))) for t in times]


# Settling

def test_settle_time_of_first_order_rise_is_its_hand_figure():
    # A first-order rise enters 2% of its end at tau ln 50
    times, values = ramp(10.0)
    assert bias.settle_ns(times, values) == pytest.approx(10.0 * math.log(50), abs=0.05)


@pytest.mark.parametrize("excursion, counted", [(0.0201, True), (0.0199, False)])
def test_settle_time_counts_an_excursion_just_past_the_band(excursion, counted):
    times, values = ramp(10.0)
    # Kick VBN at 300 ns by a share of its final value for 1 ns
    values = [value * (1 + excursion) if 300e-9 <= t <= 301e-9 else value for t, value in zip(times, values)]
    settled = bias.settle_ns(times, values)
    assert (settled > 300) == counted


@pytest.mark.parametrize("ripple, fails", [(0.0021, True), (0.0019, False)])
def test_settle_fails_where_the_end_moves_just_past_its_quiet_share(ripple, fails):
    times, values = ramp(10.0)
    end = times[-1]
    values = [value * (1 + ripple * math.sin(2 * math.pi * t / 50e-9)) if t >= end - 150e-9 else value
              for t, value in zip(times, values)]
    if fails:
        with pytest.raises(bias.BiasError, match="never settles"):
            bias.settle_ns(times, values)
    else:
        assert bias.settle_ns(times, values) < 100


def test_settle_fails_on_a_loop_that_rings_to_the_end():
    times = [k * 1e-10 for k in range(6001)]
    values = [0.47 + 0.05 * math.sin(2 * math.pi * t / 20e-9) for t in times]
    with pytest.raises(bias.BiasError, match="never settles"):
        bias.settle_ns(times, values)


@pytest.mark.parametrize("times, values, message", [
    ([0.0, 1e-9, 2e-9], [0.0, 0.4], "settling waveform"),
    ([], [], "settling waveform"),
    ([0.0, 2e-9, 1e-9], [0.0, 0.4, 0.4], "goes back"),
    ([0.0, 1e-9, 2e-9], [0.0, 0.0, 0.0], "ends at"),
    ([0.0, 1e-9, 2e-9], [0.47, 0.47, 0.47], "no start"),
])
def test_settle_fails_on_garbled_waveforms(times, values, message):
    with pytest.raises(measure.MeasureError, match=message):
        bias.settle_ns(times, values)


# Overshoot

def second_order(zeta, move=-0.01, start_ns=20.0, stop_ns=320.0, frequency_mhz=30.0, initial=0.47, step_ns=0.1):
    """A second-order step response of a damping and a natural frequency, from initial by move at start."""
    omega = 2 * math.pi * frequency_mhz * 1e6
    times, values = [], []
    for k in range(int(round(stop_ns / step_ns)) + 1):
        t = k * step_ns * 1e-9
        u = t - start_ns * 1e-9
        if u <= 0:
            response = 0.0
        else:
            root = math.sqrt(1 - zeta ** 2)
            response = 1 - math.exp(-zeta * omega * u) * (math.cos(omega * root * u) + zeta / root * math.sin(omega * root * u))
        times.append(t)
        values.append(initial + move * response)
    return times, values


def test_overshoot_of_second_order_step_is_its_hand_figure():
    # A damping of 0.5 overshoots by exp(-pi zeta / sqrt(1 - zeta^2)), 16.3%
    times, values = second_order(0.5)
    expected = 100 * math.exp(-math.pi * 0.5 / math.sqrt(0.75))
    assert bias.overshoot_pct(times, values, 20e-9, 320e-9, 100e-9) == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("move", [0.01, -0.01])
def test_overshoot_is_taken_in_the_sense_of_the_move(move):
    times, values = second_order(0.5, move=move)
    assert bias.overshoot_pct(times, values, 20e-9, 320e-9, 100e-9) == pytest.approx(16.3, abs=0.1)


def test_damped_step_has_no_overshoot_and_never_a_negative_one():
    # A first-order fall never passes its final value
    times = [k * 1e-10 for k in range(3201)]
    values = [0.47 - 0.01 * (1 - math.exp(-(t - 20e-9) / 10e-9)) if t > 20e-9 else 0.47 for t in times]
    assert bias.overshoot_pct(times, values, 20e-9, 320e-9, 100e-9) == 0.0


@pytest.mark.parametrize("order", [("up", "down"), ("down", "up")])
def test_worst_of_both_steps_is_reported_in_either_order(order):
    # The step with the lesser damping overshoots more, whichever comes first
    damping = {"up": 0.4, "down": 0.7}
    first, second = order
    times, values = second_order(damping[first], move=0.01 if first == "up" else -0.01, stop_ns=320.0)
    later_times, later = second_order(damping[second], move=-0.01 if first == "up" else 0.01, start_ns=20.0,
                                      initial=values[-1], stop_ns=300.0)
    times += [times[-1] + t for t in later_times[1:]]
    values += later[1:]
    worst = bias.worst_overshoot(times, values, [(20e-9, 320e-9), (340e-9, 620e-9)], 100e-9)
    assert worst == pytest.approx(100 * math.exp(-math.pi * 0.4 / math.sqrt(1 - 0.16)), rel=0.01)


@pytest.mark.parametrize("move, fails", [(0.00099, True), (0.00101, False)])
def test_overshoot_fails_on_a_move_just_under_the_least(move, fails):
    times, values = second_order(0.9, move=move)
    if fails:
        with pytest.raises(bias.BiasError, match="under"):
            bias.overshoot_pct(times, values, 20e-9, 320e-9, 100e-9)
    else:
        assert bias.overshoot_pct(times, values, 20e-9, 320e-9, 100e-9) >= 0


@pytest.mark.parametrize("spread, fails", [(0.0102, True), (0.0098, False)])
def test_overshoot_fails_where_the_end_is_not_settled_just_past_its_share(spread, fails):
    times, values = second_order(0.9, move=-0.01)
    values = [value + 0.01 * spread * math.sin(2 * math.pi * t / 20e-9) if t > 240e-9 else value
              for t, value in zip(times, values)]
    if fails:
        with pytest.raises(bias.BiasError, match="not settled at the end"):
            bias.overshoot_pct(times, values, 20e-9, 320e-9, 100e-9)
    else:
        bias.overshoot_pct(times, values, 20e-9, 320e-9, 100e-9)


def test_overshoot_fails_where_the_start_is_not_settled():
    times, values = second_order(0.9, move=-0.01)
    values = [value + 0.001 * math.sin(2 * math.pi * t / 5e-9) if t < 20e-9 else value for t, value in zip(times, values)]
    with pytest.raises(bias.BiasError, match="not settled before"):
        bias.overshoot_pct(times, values, 20e-9, 320e-9, 100e-9)


def test_overshoot_fails_without_its_window():
    times, values = second_order(0.9)
    with pytest.raises(bias.BiasError, match="no step"):
        bias.overshoot_pct(times, values, 400e-9, 700e-9, 100e-9)


# Phase margin

def two_pole(gain, p1_hz, p2_hz, sign=1, points=400):
    frequencies = [10 ** (4 + 6 * k / (points - 1)) for k in range(points)]
    response = [sign * gain / ((1 + 1j * f / p1_hz) * (1 + 1j * f / p2_hz)) for f in frequencies]
    return frequencies, [value.real for value in response], [value.imag for value in response]


def hand_margin(gain, p1_hz, p2_hz):
    """The two-pole loop's crossover and phase margin, solved by bisection on its magnitude."""
    low, high = p1_hz, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        magnitude = gain / (math.hypot(1, middle / p1_hz) * math.hypot(1, middle / p2_hz))
        low, high = (middle, high) if magnitude > 1 else (low, middle)
    return 180 - math.degrees(math.atan(low / p1_hz) + math.atan(low / p2_hz)), low


def test_phase_margin_of_two_pole_loop_is_its_hand_figure():
    margin, crossover = hand_margin(66.0, 1e6, 200e6)
    found, found_crossover, gain = bias.phase_margin(*two_pole(66.0, 1e6, 200e6))
    assert found == pytest.approx(margin, abs=0.2)
    assert found_crossover == pytest.approx(crossover, rel=0.01)
    assert gain == pytest.approx(66.0, rel=0.01)


def test_phase_margin_falls_as_the_second_pole_nears():
    wide = bias.phase_margin(*two_pole(66.0, 1e6, 500e6))[0]
    near = bias.phase_margin(*two_pole(66.0, 1e6, 20e6))[0]
    assert near < 45 < wide


def test_phase_margin_fails_on_positive_feedback():
    with pytest.raises(bias.BiasError, match="no negative feedback"):
        bias.phase_margin(*two_pole(66.0, 1e6, 200e6, sign=-1))


@pytest.mark.parametrize("degrees, fails", [(20.5, True), (19.5, False)])
def test_phase_margin_fails_on_a_phase_at_dc_just_past_its_bound(degrees, fails):
    frequencies, real, imaginary = two_pole(66.0, 1e6, 200e6)
    # Turn the response so that its phase at the lowest frequency is the given one
    turn = cmath.exp(1j * (math.radians(degrees) - math.atan2(imaginary[0], real[0])))
    turned = [complex(a, b) * turn for a, b in zip(real, imaginary)]
    args = (frequencies, [v.real for v in turned], [v.imag for v in turned])
    if fails:
        with pytest.raises(bias.BiasError, match="no negative feedback"):
            bias.phase_margin(*args)
    else:
        bias.phase_margin(*args)


@pytest.mark.parametrize("gain, message", [(0.9, "never crosses"), (1e9, "stays above unity")])
def test_phase_margin_fails_without_a_crossover(gain, message):
    frequencies, real, imaginary = two_pole(gain, 1e12, 2e12)
    with pytest.raises(bias.BiasError, match=message):
        bias.phase_margin(frequencies, real, imaginary)


@pytest.mark.parametrize("columns", [([1e4], [1.0], [0.0]), ([1e4, 1e5], [1.0], [0.0, 0.0]), ([1e5, 1e4], [9.0, 0.5], [0.0, 0.0])])
def test_phase_margin_fails_on_garbled_response(columns):
    with pytest.raises(measure.MeasureError):
        bias.phase_margin(*columns)


# Decks

EXTRACTED = """.subckt satlink_bias_1 VBN REF VDD VSS
X0 rp VDD VSS rppd l=18.4u w=0.5u
X7 VDD REF fr VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u
X47 VDD rn fn VSS sg13_lv_nmos ad=0.34p pd=2.68u
+ as=0.34p ps=2.68u w=1u l=1u
C1 rn VSS 1f
.ends
"""


def test_opened_copy_cuts_the_one_gate_on_rn_and_makes_it_a_port():
    lines = bias.opened(EXTRACTED).splitlines()
    assert lines[0] == f".subckt {bias.OPEN} VBN REF VDD VSS {bias.BROKEN_PORT}"
    assert lines[-1] == f".ends {bias.OPEN}"
    assert f"X47 VDD {bias.BROKEN_PORT} fn VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u" in lines
    # The replica's own rn keeps its wiring
    assert "C1 rn VSS 1f" in lines


@pytest.mark.parametrize("text, count", [
    (EXTRACTED.replace("X47 VDD rn fn", "X47 VDD fn rn"), 0),
    (EXTRACTED.replace("X7 VDD REF fr", "X7 VDD rn fr"), 2),
])
def test_opened_copy_fails_unless_one_gate_sits_on_rn(text, count):
    with pytest.raises(bias.BiasError, match=f"{count} MOS gates"):
        bias.opened(text)


def test_opened_copy_fails_without_the_cell():
    with pytest.raises(bias.BiasError, match="no subcircuit"):
        bias.opened(EXTRACTED.replace("satlink_bias_1", "satlink_buf_1"))


def tails(lines):
    """Tails on the load's VBN: two a latch, one a buffer."""
    count = 0
    for line in lines:
        words = line.split()
        if words and words[0].lower().startswith("x") and "VBN" in words[1:-1]:
            count += {"satlink_latch_1": 2, "satlink_buf_1": 1}.get(words[-1], 0)
    return count


def test_rated_load_holds_32_tails_in_every_deck():
    assert tails(bias.load("rated")) == bias.RATED_TAILS
    assert tails(bias.dc_deck(HEADER, NETLIST, VDD, bias=fixture.BiasCell("x77", supply="VDDB")).splitlines()) == bias.RATED_TAILS
    for make in (bias.start_deck, bias.step_deck):
        assert tails(make(HEADER, NETLIST, VDD, "rated").splitlines()) == bias.RATED_TAILS
        assert tails(make(HEADER, NETLIST, VDD, "one").splitlines()) == 1


@pytest.mark.parametrize("other, fails", [(22, False), (23, True), (34, True)])
def test_latch_count_fails_without_a_whole_count(other, fails):
    if fails:
        with pytest.raises(bias.BiasError):
            bias.latch_count(other)
    else:
        assert bias.latch_count(other) == 5


def test_load_fails_on_an_unknown_end():
    with pytest.raises(bias.BiasError, match="no load end"):
        bias.load("heavy")


def test_rated_wiring_is_200_um_of_metal3_by_the_tech_lef():
    lines = fixture.wire("a", "b", "t")
    ohms = sum(float(line.split()[3]) for line in lines if line.startswith("r"))
    farads = sum(float(line.split()[3]) for line in lines if line.startswith("c"))
    # 1000 squares of 0.103 ohm, and 200 um of 0.2 um wide Metal3 at 1.2e-5 pF/um2 with two edges of 4.48e-5 pF/um
    assert ohms == pytest.approx(103.0)
    assert farads == pytest.approx(200 * (0.2 * 1.2e-5 + 2 * 4.48e-5) * 1e-12)


def test_rated_end_and_bench_decks_share_the_rating_of_the_fixture():
    print(f"rating {bias.RATED_TAILS} tails, a latch as {bias.LATCH_TAILS}")
    assert (bias.RATED_TAILS, bias.LATCH_TAILS) == (fixture.RATED_TAILS, fixture.TAILS[bias.LATCH]) == (32, 2)
    assert bias.reach("rated", "VBN0", "VBN", "l") == fixture.wire("VBN0", "VBN", "l")


def test_ports_give_the_opened_cell_the_bias_cells_ports_and_the_cut_gate():
    found = bias.ports()
    print(f"{bias.OPEN}: {found[bias.OPEN]}")

    assert found[bias.OPEN] == cells.circuit(bias.BIAS).ports + [bias.BROKEN_PORT]
    assert found[bias.BUFFER] == cells.circuit(bias.BUFFER).ports


def test_dc_deck_powers_the_bias_cell_from_its_own_vddb(tmp_path):
    # Read the bias cell from the bench's joined netlist
    netlist = joined(tmp_path / "cells.spice", BIAS_NETLIST)
    lines = bias.dc_deck(HEADER, netlist, VDD).splitlines()
    print(f"{len(lines)} lines, the bias cell: {[line for line in lines if line.startswith('xbias ')]}")

    assert f"xbias VBN0 bias_ref VDDB VSS {bias.BIAS}" in lines
    assert "vvddb VDDB 0 {vdd}" in lines
    assert lines == bias.dc_deck(HEADER, netlist, VDD, bias=fixture.BiasCell("x77", supply="VDDB")).splitlines()

    # Measure its own supply and its replica's outputs
    commands = control(lines)
    assert commands[-5:] == ["let supply = -i(vvddb)", "let vbn = v(VBN)", "let replica_high = v(xbias.rp)",
                             "let replica_low = v(xbias.rn)", "print supply vbn replica_high replica_low"]


def test_dc_deck_without_the_bias_cell_in_its_netlist_fails(tmp_path):
    netlist = joined(tmp_path / "cells.spice", CASES / "netlists" / "buffer.spice")
    print("writing the bias bench's DC deck on a netlist without the bias cell")

    with pytest.raises(fixture.FixtureError, match="0 of the netlists hold satlink_bias_1, not one"):
        bias.dc_deck(HEADER, netlist, VDD)


def test_step_deck_steps_ref_by_50_mv_from_070_vdd_and_back():
    [line] = [line for line in bias.step_deck(HEADER, NETLIST, VDD, "one").splitlines() if line.startswith("vref")]
    levels = [float(word) for word in line.split("(")[1].rstrip(")").split()[1::2]]
    assert levels == pytest.approx([0.84, 0.84, 0.89, 0.89, 0.84])


def test_start_deck_ramps_vdd_from_0_v_over_10_ns():
    lines = bias.start_deck(HEADER, NETLIST, VDD, "rated").splitlines()
    assert f"vdd VDD 0 pwl(0 0 {bias.RAMP_NS}n {VDD})" in lines


@pytest.mark.parametrize("end", bias.ENDS)
def test_every_transient_is_limited_and_runs_on_one_thread(end):
    for make in (bias.start_deck, bias.step_deck):
        ngspice.check_deck(make(HEADER, NETLIST, VDD, end))
    ngspice.check_deck(bias.ac_deck(HEADER, NETLIST, "/run/opened.spice", VDD, end))


def test_judge_fails_on_missing_waveforms(tmp_path):
    outputs = {"dc": (CASES / "bias" / "dc_tt.out").read_text()}
    with pytest.raises(ngspice.SimulationError, match="no waveform file"):
        bias.judge(tmp_path, outputs, VDD)


def test_dc_figures_read_a_run_of_the_extracted_cell():
    # tests/cases/bias/dc_tt.out is the output of the DC deck on the extracted cells at tt
    found = bias.dc_figures((CASES / "bias" / "dc_tt.out").read_text(), VDD)
    assert found["swing_mv"] == pytest.approx(371.69, abs=0.01)
    assert found["supply_ua"] == pytest.approx(164.16, abs=0.01)


@pytest.mark.parametrize("replica_mv, vdd, percent", [(317.6, 1.08, 98.02), (324.0, 1.08, 100.0), (360.0, 1.2, 100.0),
                                                     (363.6, 1.2, 101.0), (356.4, 1.2, 99.0)])
def test_replica_pct_is_rp_less_rn_over_030_vdd(replica_mv, vdd, percent):
    print(f"{replica_mv} mV at {vdd} V")
    assert bias.replica_pct(replica_mv, vdd) == pytest.approx(percent, abs=0.005)


def test_dc_figures_take_the_replica_of_a_run_of_the_extracted_cell():
    # tests/cases/bias/dc_tt.out prints the replica's outputs at 1.198947 and 0.8396864 V
    found = bias.dc_figures((CASES / "bias" / "dc_tt.out").read_text(), VDD)
    print(f"replica {found['replica_mv']:.2f} mV, {bias.replica_pct(found['replica_mv'], VDD):.3f}%")

    assert found["replica_mv"] == pytest.approx(1000 * (1.198947 - 0.8396864))
    assert bias.replica_pct(found["replica_mv"], VDD) == pytest.approx(100 * 0.3592606 / 0.36, abs=1e-4)


@pytest.mark.parametrize("name", ["replica_high", "replica_low"])
def test_dc_figures_without_a_replica_output_fail(name):
    text = "".join(line for line in (CASES / "bias" / "dc_tt.out").read_text().splitlines(keepends=True) if not line.startswith(f"{name} "))
    print(f"reading the DC output without {name}")

    with pytest.raises(ngspice.SimulationError, match=f"{name} printed 0 times"):
        bias.dc_figures(text, VDD)


def test_judge_gives_the_replica_with_the_dc_start_and_step_figures(tmp_path):
    # Write a first-order start at each end, and a step up and back down
    up, down, stop = bias.step_times()
    start_times, start_values = ramp(10.0)
    step_times, step_values = second_order(0.6, move=0.01, start_ns=up, stop_ns=down)
    later_times, later = second_order(0.6, move=-0.01, start_ns=0.0, stop_ns=stop - down, initial=step_values[-1])
    step_times += [1e-9 * down + t for t in later_times[1:]]
    step_values += later[1:]
    for end in bias.ENDS:
        for name, (times, values) in (("start", (start_times, start_values)), ("step", (step_times, step_values))):
            (tmp_path / f"{name}_{end}").mkdir()
            rows = ["time v(vbn0)"] + [f"{t:.9e} {v:.9e}" for t, v in zip(times, values)]
            (tmp_path / f"{name}_{end}" / "waves.txt").write_text("\n".join(rows) + "\n")
    print(f"judging {len(start_times)} start and {len(step_times)} step points at each end")

    found = bias.judge(tmp_path, {"dc": (CASES / "bias" / "dc_tt.out").read_text()}, VDD)

    assert list(found) == ["swing_mv", "supply_ua", "replica_pct", "settle_ns", "overshoot_pct", "overshoot_light_pct"]
    assert found["replica_pct"] == pytest.approx([100 * 0.3592606 / 0.36], abs=1e-4)
    assert found["settle_ns"] == pytest.approx([10.0 * math.log(50)] * 2, abs=0.05)
    assert len(found["overshoot_pct"]) == len(found["overshoot_light_pct"]) == 1


def test_dc_figures_fail_on_a_garbled_output():
    text = (CASES / "bias" / "dc_tt.out").read_text().replace("supply = ", "supply = nan # ")
    with pytest.raises(ngspice.SimulationError):
        bias.dc_figures(text, VDD)


def test_bench_fails_without_signoff_environment():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "satlink.benches.bias"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 2
    assert "is not set; signoff sets it" in done.stderr
