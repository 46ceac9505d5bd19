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


# Let the clock reach the divider late, through a chain, and bound its arrival at 1.6 ns
ARRIVAL = 1.3e-9
BOUND = 1.6e-9
# Run from the arrival through 2 settling and 20 judged output periods, and one clock period more
SPAN = (2 * (divider.SETTLING_PERIODS + divider.PERIODS) + 1) * CLOCK


def late_waves(arrival=ARRIVAL, end=None, start_high=False):
    """Time, CLK - CLK_N and the two outputs of a divider whose clock is flat until it rises at arrival.

    The output toggles at PHASE of a clock period after each falling edge of CLK, and the run ends at end, by
    default at arrival + SPAN and one step more. start_high starts the clock high, falling half a period before arrival.
    """
    end = arrival + SPAN + STEP if end is None else end
    time = [k * STEP for k in range(round(end / STEP) + 1)]

    # Rise at arrival and every clock period after it, and fall half a period later
    rises = [arrival + k * CLOCK for k in range(round(end / CLOCK) + 1)]
    edges = sorted(rises + [rise + CLOCK / 2 for rise in rises])
    plateaus = [-CLOCK_SWING if i % 2 == 0 else CLOCK_SWING for i in range(len(edges) + 1)]
    if start_high:
        edges, plateaus = [arrival - CLOCK / 2] + edges, [CLOCK_SWING] + plateaus
    clock = smooth(time, edges, plateaus)

    # Toggle the output after each falling edge of CLK
    toggles = [rise + CLOCK / 2 + PHASE * CLOCK for rise in rises]
    true = smooth(time, toggles, [VDD - SWING if i % 2 == 0 else VDD for i in range(len(toggles) + 1)])
    complement = smooth(time, toggles, [VDD if i % 2 == 0 else VDD - SWING for i in range(len(toggles) + 1)])
    return time, clock, true, complement


def test_clock_that_starts_flat_and_crosses_late_starts_the_count_at_its_arrival():
    print("finding the start of a run whose clock arrives at 1.3 ns")
    time, clock, true, complement = late_waves()

    assert divider.judged_start(time, clock, CLOCK, BOUND) == pytest.approx(ARRIVAL + 4 * CLOCK, abs=1e-15)
    assert divider.judge_run(time, clock, true, complement, CLOCK, BOUND).divides


@pytest.mark.parametrize("arrival", [0.3e-9, 1.5e-9])
def test_start_follows_the_clocks_own_arrival_early_or_late(arrival):
    print(f"finding the start of a run whose clock arrives at {1e9 * arrival:g} ns")
    time, clock, true, complement = late_waves(arrival)

    assert divider.judged_start(time, clock, CLOCK, BOUND) == pytest.approx(arrival + 4 * CLOCK, abs=1e-15)


def test_start_takes_the_first_rising_crossing_after_a_falling_one():
    print("finding the start of a run whose clock starts high and falls first")
    time, clock, true, complement = late_waves(start_high=True)

    assert clock[0] > 0
    assert divider.judged_start(time, clock, CLOCK, BOUND) == pytest.approx(ARRIVAL + 4 * CLOCK, abs=1e-15)


@pytest.mark.parametrize("end", [BOUND - 2 * STEP, 0.5e-9])
def test_clock_that_never_crosses_in_a_run_short_of_its_bound_fails(end):
    print(f"finding the start of a run that ends at {1e9 * end:g} ns without a clock crossing")
    time, clock, true, complement = late_waves(end=end)
    clock = [-CLOCK_SWING] * len(time)

    with pytest.raises(MeasureError, match="the clock never rises through 0 V, and the run ends at .* before the bound on its arrival at 1.6000 ns"):
        divider.judged_start(time, clock, CLOCK, BOUND)


def test_clock_that_never_crosses_by_its_bound_fails_to_divide():
    # Stop the run at the bound, as the deck does when the clock dies in the chain
    print("judging a run whose clock never reaches the divider")
    time, clock, true, complement = late_waves(end=BOUND + STEP)
    clock = [-CLOCK_SWING] * len(time)

    assert divider.judged_start(time, clock, CLOCK, BOUND) is None
    verdict = divider.judge_run(time, clock, true, complement, CLOCK, BOUND)
    assert not verdict.divides
    assert verdict.reason == "the clock never crosses at the divider by 1.6000 ns, the bound on its arrival"
    assert verdict.least_swing_mv == 0.0


@pytest.mark.parametrize("short, fails", [(CLOCK / 500, True), (0.0, False)])
def test_run_that_ends_before_its_judged_periods_fails(short, fails):
    end = ARRIVAL + SPAN - short
    print(f"finding the start of a run that ends {1e12 * short:g} ps before its judged periods and spare period end")
    time, clock, true, complement = late_waves(end=end)
    time[-1] = end

    if fails:
        with pytest.raises(MeasureError, match="before its 20 judged output periods and one clock period more end at 10.3000 ns, "
                                               "from the clock's arrival at 1.3000 ns"):
            divider.judged_start(time, clock, CLOCK, BOUND)
    else:
        assert divider.judged_start(time, clock, CLOCK, BOUND) == pytest.approx(ARRIVAL + 4 * CLOCK, abs=1e-15)


def test_run_that_ends_after_two_periods_of_its_window_fails():
    print("finding the start of a run that ends 2 output periods after its start")
    time, clock, true, complement = late_waves(end=ARRIVAL + 8 * CLOCK)

    with pytest.raises(MeasureError, match="before its 20 judged output periods"):
        divider.judge_run(time, clock, true, complement, CLOCK, BOUND)


def nan_clock(time, clock):
    return time, clock[:100] + [math.nan] + clock[101:], CLOCK, BOUND


def short_clock(time, clock):
    return time, clock[:-1], CLOCK, BOUND


def no_clock_period(time, clock):
    return time, clock, 0.0, BOUND


def string_bound(time, clock):
    return time, clock, CLOCK, "1.6n"


@pytest.mark.parametrize("spoil, said", [
    (nan_clock, "clock at point 100 = nan is not a finite number"),
    (short_clock, "a waveform of 10302 times and 10301 clock values"),
    (no_clock_period, "a clock period of 0 s"),
    (string_bound, "bound on the clock's arrival = '1.6n' is not a finite number"),
])
def test_missing_or_garbled_input_to_the_start_fails(spoil, said):
    print(f"finding the start of a run spoiled by {spoil.__name__}")
    time, clock, _, _ = late_waves()

    with pytest.raises(MeasureError, match=said):
        divider.judged_start(*spoil(time, clock))


@pytest.mark.parametrize("periods, settling", [(True, 2), (20, 2.0), (0, 2), (20, -1)])
def test_counts_of_periods_that_are_no_window_fail(periods, settling):
    print(f"finding the start with {periods!r} judged and {settling!r} settling periods")
    time, clock, _, _ = late_waves()

    with pytest.raises(MeasureError, match="output periods is no window"):
        divider.judged_start(time, clock, CLOCK, BOUND, periods, settling)
