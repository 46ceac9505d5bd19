# Tests of the divider judge
import bisect
import math

import pytest

from satlink.benches import divider
from satlink.benches.measure import MeasureError

# Sample a 5 GHz clock every 1 ps, with tanh edges of about 10 ps
STEP = 1e-12
CLOCK = 200e-12
EDGE = 5e-12
CLOCK_SWING = 0.3
VDD = 1.2
SWING = 0.3
PHASE = 0.3
# Judge from clock period 6, which starts at 1.2 ns, and run 48 clock periods
START = 1.05e-9
FIRST = 6
RUN = 48


def smooth(time, edges, plateaus):
    """A waveform that steps from plateaus[i] to plateaus[i + 1] at edges[i], with a tanh edge."""
    values = []
    for t in time:
        # Take the nearest edge
        i = bisect.bisect_left(edges, t)
        if i == len(edges) or (i > 0 and t - edges[i - 1] < edges[i] - t):
            i -= 1
        if i < 0:
            values.append(plateaus[0])
            continue
        share = 0.5 * (1 + math.tanh((t - edges[i]) / EDGE))
        values.append(plateaus[i] + (plateaus[i + 1] - plateaus[i]) * share)
    return values


def transitions(changes=None, phase=PHASE, periods=RUN):
    """One output transition at the given phase in each clock period from 1, or the phases changes gives a period."""
    changes = changes or {}
    return [(n + p) * CLOCK for n in range(1, periods) for p in changes.get(n, [phase])]


def waves(edges, shallow=None, periods=RUN):
    """Time, differential clock and the two outputs of a divider whose output toggles at edges.

    The true output starts low. shallow maps (side, output period from 0) to a swing in V, which that side's
    low levels in that output period take.
    """
    shallow = shallow or {}
    time = [k * STEP for k in range(round(periods * CLOCK / STEP) + 1)]

    # Start each clock period rising
    clock_edges = [n * CLOCK / 2 for n in range(2, 2 * periods)]
    clock = smooth(time, clock_edges, [CLOCK_SWING if i % 2 else -CLOCK_SWING for i in range(len(clock_edges) + 1)])

    # Lower each side's low levels by their swing
    bounds = [-math.inf] + edges + [math.inf]
    sides = {}
    for side, low_first in (("true", True), ("complement", False)):
        plateaus = []
        for i in range(len(edges) + 1):
            if (i % 2 == 0) != low_first:
                plateaus.append(VDD)
                continue
            swing = SWING
            for (name, period), value in shallow.items():
                begin, end = (FIRST + 2 * period) * CLOCK, (FIRST + 2 * period + 2) * CLOCK
                if name == side and bounds[i] < end and bounds[i + 1] > begin:
                    swing = value
            plateaus.append(VDD - swing)
        sides[side] = smooth(time, edges, plateaus)
    return time, clock, sides["true"], sides["complement"]


def test_clean_divider_divides():
    print("judging a divider at a fixed phase")
    verdict = divider.judge(*waves(transitions()), START)

    assert verdict.divides
    assert verdict.reason == ""
    assert verdict.least_swing_mv == pytest.approx(1000 * SWING, abs=0.01)
    assert verdict.phase_spread < 0.001


def test_output_that_slips_a_cycle_fails():
    print("judging an output that slips a cycle")
    # Drop the transition of judged clock period 8 and shift the next one
    edges = transitions({FIRST + 7: [], FIRST + 8: [PHASE + 0.1]})

    verdict = divider.judge(*waves(edges), START)

    assert not verdict.divides
    assert verdict.reason.startswith("clock period 8 of 40")
    assert "no output transitions" in verdict.reason


def test_output_running_freely_near_half_the_clock_fails():
    print("judging a 2.4 GHz output against a 5 GHz clock")
    half = 1 / (2 * 2.4e9)
    edges = [(k + 0.5) * half for k in range(round(RUN * CLOCK / half))]

    verdict = divider.judge(*waves(edges), START)

    assert not verdict.divides
    assert verdict.reason
    assert verdict.phase_spread > 0.25


@pytest.mark.parametrize("side, name", [("true", "true output"), ("complement", "complement")])
@pytest.mark.parametrize("swing_mv, divides", [(199, False), (201, True)])
def test_one_output_period_near_swing_limit(side, name, swing_mv, divides):
    print(f"judging the {name} swinging {swing_mv} mV in output period 10")
    verdict = divider.judge(*waves(transitions(), {(side, 9): swing_mv / 1000}), START)

    assert verdict.divides == divides
    assert verdict.least_swing_mv == pytest.approx(swing_mv, abs=0.01)
    if not divides:
        assert verdict.reason.startswith(f"output period 10 of 20, from 4.8000 ns: the {name} swings 199.0 mV")


@pytest.mark.parametrize("shift, divides", [(0.255, False), (0.245, True)])
def test_phase_spread_near_limit(shift, divides):
    print(f"judging one transition shifted by {shift} of a clock period")
    # Shift the transition of judged clock period 13
    edges = transitions({FIRST + 12: [PHASE + shift]})

    verdict = divider.judge(*waves(edges), START)

    assert verdict.divides == divides
    assert verdict.phase_spread == pytest.approx(shift, abs=0.001)
    if not divides:
        assert verdict.reason.startswith("clock period 13 of 40 has its output transition at phase 0.5550, which spreads the phases over 0.2550")


@pytest.mark.parametrize("period", [1, 40])
@pytest.mark.parametrize("shift", [0.255, -0.255])
def test_phase_outlier_is_named_by_its_own_clock_period(period, shift):
    print(f"judging the transition of clock period {period} shifted by {shift} of a clock period")
    edges = transitions({FIRST + period - 1: [PHASE + shift]})

    verdict = divider.judge(*waves(edges), START)

    assert not verdict.divides
    assert verdict.phase_spread == pytest.approx(abs(shift), abs=0.001)
    assert verdict.reason.startswith(f"clock period {period} of 40 has its output transition at phase {PHASE + shift:.4f}, "
                                     f"which spreads the phases over 0.2550")


def test_two_transitions_in_one_clock_period_fail():
    print("judging two transitions in one clock period")
    # Add a transition to judged clock period 16
    edges = transitions({FIRST + 15: [PHASE, PHASE + 0.4]})

    verdict = divider.judge(*waves(edges), START)

    assert not verdict.divides
    assert verdict.reason.startswith("clock period 16 of 40, from 4.2000 ns, holds 2 output transitions")


def run_ending_early(time, clock, true, complement):
    keep = round((FIRST + 38) * CLOCK / STEP)
    return time[:keep], clock[:keep], true[:keep], complement[:keep], START


def still_clock(time, clock, true, complement):
    return time, [-CLOCK_SWING] * len(clock), true, complement, START


def short_complement(time, clock, true, complement):
    return time, clock, true, complement[:-1], START


def nan_output(time, clock, true, complement):
    return time, clock, true[:100] + [math.nan] + true[101:], complement, START


def string_clock(time, clock, true, complement):
    return time, clock[:100] + ["0.1"] + clock[101:], true, complement, START


def time_going_back(time, clock, true, complement):
    return time[:500] + [time[501], time[500]] + time[502:], clock, true, complement, START


def start_after_run(time, clock, true, complement):
    return time, clock, true, complement, time[-1] + 1e-9


@pytest.mark.parametrize("spoil, said", [
    (run_ending_early, "fewer than the 41 that bound 40 clock periods"),
    (still_clock, "rises through 0 V 0 times"),
    (short_complement, "9600 complement values"),
    (nan_output, r"true output at point 100 = nan is not a finite number"),
    (string_clock, r"clock at point 100 = '0.1' is not a finite number"),
    (time_going_back, "time goes back at point 501"),
    (start_after_run, "lies outside the run"),
])
def test_missing_or_garbled_input_fails(spoil, said):
    print(f"judging input spoiled by {spoil.__name__}")
    with pytest.raises(MeasureError, match=said):
        divider.judge(*spoil(*waves(transitions())))


@pytest.mark.parametrize("periods", [True, False, 2.0])
def test_count_of_periods_that_is_no_whole_number_fails(periods):
    print(f"judging {periods!r} output periods")
    with pytest.raises(MeasureError, match=f"{periods!r} output periods is no window"):
        divider.judge(*waves(transitions()), START, periods=periods)


def test_time_written_twice_at_a_breakpoint_is_read():
    print("judging waves with one time point written twice")
    time, clock, true, complement = (wave[:500] + [wave[500]] + wave[500:] for wave in waves(transitions()))

    assert divider.judge(time, clock, true, complement, START).divides


def test_clock_that_dies_in_a_long_enough_run_fails_to_divide():
    # Flatten the clock from 3 ns, as a chain of buffers does at a frequency it cannot pass
    print("judging a divider whose clock dies")
    time, clock, true, complement = waves(transitions())
    clock = [value if t < 3e-9 else 0.01 for t, value in zip(time, clock)]
    verdict = divider.judge(time, clock, true, complement, START, clock_period=CLOCK)

    assert not verdict.divides
    assert "fewer than the 41" in verdict.reason


def test_clock_that_dies_in_a_run_too_short_for_the_window_fails_as_input():
    print("judging a run that ends before the window, given the clock period")
    time, clock, true, complement = (wave[:2000] for wave in waves(transitions()))

    with pytest.raises(MeasureError, match="fewer than the 41"):
        divider.judge(time, clock, true, complement, START, clock_period=CLOCK)
