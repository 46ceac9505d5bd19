# Divider judge
import bisect
import math
import statistics
from dataclasses import dataclass

from satlink.benches.measure import MeasureError, crossing, finite, period_swings

# Judge 20 output periods after 2 that let the divider settle from its own clock's arrival
PERIODS = 20
SETTLING_PERIODS = 2
LEAST_MV = 200


@dataclass(frozen=True)
class Verdict:
    """Whether a divide-by-2 divides, why not, its least single-ended swing and its output's phase spread.

    phase_spread is the greatest less the least phase of the output transitions, as a share of a clock period,
    and nan when the output never crosses. A spread past its limit names the transition furthest from the median
    phase.
    """
    divides: bool
    reason: str
    least_swing_mv: float
    phase_spread: float


def judge(time, clock, true, complement, start, periods=PERIODS, least_mv=LEAST_MV, phase_spread=0.25, clock_period=None):
    """Judge a divide-by-2 over periods output periods from start, from its differential clock and its two outputs.

    Every clock period between the clock's first 2 * periods + 1 rising crossings after start must hold exactly one
    zero crossing of true - complement, the phases of those crossings within a clock period must lie within
    phase_spread of each other, and each output must swing least_mv or more in every output period of two clock
    periods. Missing or garbled input raises MeasureError; a divider that fails to divide does not. Given the source's
    clock_period, a run long enough for the window whose clock stops crossing, as a clock that dies in a chain of
    buffers does, fails to divide instead of raising.
    """
    # Check the input
    time, clock, true, complement = checked(time, clock, true, complement)
    start = finite("start", start)
    least_mv, phase_spread = finite("least swing", least_mv), finite("phase spread", phase_spread)
    if isinstance(periods, bool) or not isinstance(periods, int) or periods < 1:
        raise MeasureError(f"{periods!r} output periods is no window")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"start {1e9 * start:.4f} ns lies outside the run from {1e9 * time[0]:.4f} to {1e9 * time[-1]:.4f} ns")

    # Find the judged clock periods
    try:
        edges = rising_edges(time, clock, start, 2 * periods + 1)
    except MeasureError as error:
        if clock_period is None or time[-1] < start + 2 * periods * finite("clock period", clock_period):
            raise
        return Verdict(False, str(error), 0.0, math.nan)
    output = [a - b for a, b in zip(true, complement)]

    # Walk the clock periods in time order
    reasons, phases, swings = [], [], []
    for k in range(2 * periods):
        begin, end = edges[k], edges[k + 1]
        crossings = output_crossings(time, output, begin, end)

        # Require one transition a period
        if len(crossings) != 1:
            reasons.append((k, 0, f"clock period {k + 1} of {2 * periods}, from {1e9 * begin:.4f} ns, holds "
                                  f"{len(crossings) or 'no'} output transition{'' if len(crossings) == 1 else 's'}, not one"))

        # Keep each transition's phase with its clock period
        phases += [((found - begin) / (end - begin), k) for found in crossings]

        # Close an output period after its second clock period
        if k % 2 == 1:
            first = edges[k - 1]
            for name, side in (("true output", true), ("complement", complement)):
                swing = 1000 * period_swings(time, side, first, end - first, 1)[0]
                swings.append(swing)
                if swing < least_mv:
                    reasons.append((k, 2, f"output period {k // 2 + 1} of {periods}, from {1e9 * first:.4f} ns: the {name} "
                                          f"swings {swing:.1f} mV, under {least_mv:g} mV"))

    # Name the transition furthest from the median phase when the phases spread too far
    values = [phase for phase, _ in phases]
    spread = max(values) - min(values) if phases else math.nan
    if spread > phase_spread:
        middle = statistics.median(values)
        phase, k = max(phases, key=lambda found: abs(found[0] - middle))
        reasons.append((k, 1, f"clock period {k + 1} of {2 * periods} has its output transition at phase {phase:.4f}, "
                              f"which spreads the phases over {spread:.4f} of a period, past {phase_spread:g}"))

    # Report the earliest failure, by clock period and then by its rank within one
    first = min(reasons, key=lambda reason: reason[:2], default=None)
    return Verdict(not reasons, first[2] if first else "", min(swings), spread)


def judged_start(time, clock, clock_period, bound, periods=PERIODS, settling=SETTLING_PERIODS):
    """Start of a run's judged periods: the first rising crossing of CLK - CLK_N at the divider, then settling output periods.

    bound is the latest time at which the clock may first cross. Returns None when the clock has not crossed in a run
    that reaches bound, as when it dies in a chain of buffers. A run that ends before bound without a crossing fails,
    and so does one that ends before the judged periods and one clock period more.
    """
    # Check the input
    time, clock = checked(time, clock)
    clock_period, bound = finite("clock period", clock_period), finite("bound on the clock's arrival", bound)
    if clock_period <= 0:
        raise MeasureError(f"a clock period of {clock_period:g} s")
    for name, count, least in (("judged", periods, 1), ("settling", settling, 0)):
        if isinstance(count, bool) or not isinstance(count, int) or count < least:
            raise MeasureError(f"{count!r} {name} output periods is no window")

    # Find the clock's arrival
    try:
        first = crossing(time, clock, -math.inf, "rising")
    except MeasureError:
        if time[-1] >= bound:
            return None
        raise MeasureError(f"the clock never rises through 0 V, and the run ends at {1e9 * time[-1]:.4f} ns, "
                           f"before the bound on its arrival at {1e9 * bound:.4f} ns") from None

    # Require the judged periods and one clock period more, within a thousandth of a period, because the deck
    # stops from its own reading of the same crossing
    start = first + 2 * settling * clock_period
    end = start + (2 * periods + 1) * clock_period
    if time[-1] < end - clock_period / 1000:
        raise MeasureError(f"the run ends at {1e9 * time[-1]:.4f} ns, before its {periods} judged output periods and one "
                           f"clock period more end at {1e9 * end:.4f} ns, from the clock's arrival at {1e9 * first:.4f} ns")
    return start


def judge_run(time, clock, true, complement, clock_period, bound, periods=PERIODS, least_mv=LEAST_MV, settling=SETTLING_PERIODS):
    """Judge a divider run from its own clock's arrival, clock being CLK - CLK_N at the divider.

    A clock that has not crossed by bound fails to divide. The judge counts clock periods from the falling edge of CLK,
    on which the second latch opens, so that the output's phase stays inside the period up to a delay of a whole period.
    """
    start = judged_start(time, clock, clock_period, bound, periods, settling)
    if start is None:
        return Verdict(False, f"the clock never crosses at the divider by {1e9 * bound:.4f} ns, "
                              f"the bound on its arrival", 0.0, math.nan)
    return judge(time, [-value for value in clock], true, complement, start, periods, least_mv, clock_period=clock_period)


def checked(time, *waves):
    """The time and waveforms as lists of finite numbers, after checking that time increases and lengths agree."""
    # Match the lengths
    names = ("clock", "true output", "complement")
    if any(len(wave) != len(time) for wave in waves):
        raise MeasureError(f"a waveform of {len(time)} times and {', '.join(f'{len(w)} {n} values' for n, w in zip(names, waves))}")
    if len(time) < 2:
        raise MeasureError(f"a waveform of {len(time)} points")

    # Take only finite numbers
    time = [finite(f"time at point {i}", value) for i, value in enumerate(time)]
    lists = [[finite(f"{name} at point {i}", value) for i, value in enumerate(wave)] for name, wave in zip(names, waves)]

    # Refuse time that goes back; ngspice writes a breakpoint's time twice
    for i in range(1, len(time)):
        if time[i] < time[i - 1]:
            raise MeasureError(f"time goes back at point {i}: {time[i - 1]:g} s, then {time[i]:g} s")
    return (time, *lists)


def rising_edges(time, clock, start, count):
    """The clock's first count rising zero crossings after start."""
    edges, after = [], start
    while len(edges) < count:
        try:
            after = crossing(time, clock, after, "rising")
        except MeasureError as error:
            raise MeasureError(f"the clock rises through 0 V {len(edges)} times after {1e9 * start:.4f} ns, "
                               f"fewer than the {count} that bound {count - 1} clock periods") from error
        edges.append(after)
    return edges


def output_crossings(time, output, begin, end):
    """Times of the output's zero crossings, either way, after begin and up to end."""
    # Search only the samples of this period and the step into it
    low = max(bisect.bisect_left(time, begin) - 1, 0)
    high = bisect.bisect_right(time, end) + 1
    time, output = time[low:high], output[low:high]

    # Gather each sense's crossings in turn
    found = []
    for edge in ("rising", "falling"):
        after = begin
        while True:
            try:
                after = crossing(time, output, after, edge)
            except MeasureError:
                break
            if after > end:
                break
            found.append(after)
    return sorted(found)
