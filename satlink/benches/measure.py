# Figures from simulated values
import bisect
import math
from dataclasses import dataclass

from satlink import SatlinkError

# Bound a CML state at DC, where the off side's load carries only leakage and the on side drops a clear swing
HIGH_DROP_V = 0.05
LEAST_SPLIT_V = 0.10
LOWEST_OF_VDD = 0.5
# Take a chain as converged when its last two stages differ by less than this share
CONVERGED = 0.01
# Take a cell as settled once two successive periods swing within this of each other
SETTLED_V = 0.001
# Search fmax on a grid spaced by 2%, between bounds that no cell of the library comes near
GRID_RATIO = 1.02
LOWEST_GHZ = 0.5
HIGHEST_GHZ = 50


class MeasureError(SatlinkError, ValueError):
    pass


def finite(name, value):
    """The value as a float, which fails unless it is a finite int or float; a bool is no number here."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasureError(f"{name} = {value!r} is not a finite number")
    return float(value)


def cml_state(name, true, complement, vdd, true_high):
    """Fail unless a differential pair's DC levels are a CML state with the true side high or low as given.

    One side must lie within HIGH_DROP_V of VDD, the other at least LEAST_SPLIT_V lower and above half of VDD.
    A floating input, a cell without tail current or an output pulled to a rail fails here.
    """
    true, complement = finite(f"{name} true side", true), finite(f"{name} complement", complement)
    vdd = finite("vdd", vdd)
    high, low = max(true, complement), min(true, complement)
    if abs(high - vdd) > HIGH_DROP_V:
        raise MeasureError(f"operating point is no CML state: {name} high side at {high:.3f} V, not within {1000 * HIGH_DROP_V:.0f} mV of VDD {vdd:g} V")
    if high - low < LEAST_SPLIT_V:
        raise MeasureError(f"operating point is no CML state: {name} sides {1000 * (high - low):.1f} mV apart, under {1000 * LEAST_SPLIT_V:.0f} mV")
    if low < LOWEST_OF_VDD * vdd:
        raise MeasureError(f"operating point is no CML state: {name} low side at {low:.3f} V, under half of VDD")
    if (true > complement) != true_high:
        raise MeasureError(f"operating point is no CML state: {name} true side is {'low' if true_high else 'high'} where its drive makes it {'high' if true_high else 'low'}")


def least_swing(levels):
    """Single-ended swing of each output between two input states, and the least of them.

    levels maps each state to {output: volts}. Each output's swing is its highest level less its lowest.
    """
    if len(levels) < 2:
        raise MeasureError(f"a swing needs two input states, got {len(levels)}")
    outputs = set.intersection(*(set(values) for values in levels.values()))
    if not outputs or any(set(values) != outputs for values in levels.values()):
        raise MeasureError("every state must give the same outputs")
    swings = {}
    for output in sorted(outputs):
        volts = [finite(f"{state} {output}", values[output]) for state, values in levels.items()]
        swings[output] = max(volts) - min(volts)
    worst = min(swings, key=swings.get)
    return swings[worst], worst, swings


def delay(t_in, t_out, name):
    """Delay from one crossing to the next, which fails when it is negative or missing."""
    t_in, t_out = finite(f"{name} input crossing", t_in), finite(f"{name} output crossing", t_out)
    if t_out <= t_in:
        raise MeasureError(f"{name}: the output crosses {1e12 * (t_in - t_out):.1f} ps before the input")
    return t_out - t_in


def steering(vdd, true, complement):
    """Share of the tail current in the on device, from the two load drops, which share one resistance.

    The on side must drop at least LEAST_SPLIT_V, as in a CML state. The off side may lie up to LEAST_SPLIT_V
    above VDD, and then counts as no drop.
    """
    vdd = finite("vdd", vdd)
    low, high = sorted((finite("true side", true), finite("complement", complement)))
    on, off = vdd - low, vdd - high
    if on < LEAST_SPLIT_V:
        raise MeasureError(f"outputs at {low:.3f} and {high:.3f} V against VDD {vdd:g} V carry no load current: "
                           f"the on side drops {1000 * on:.1f} mV, under {1000 * LEAST_SPLIT_V:.0f} mV")
    if off < -LEAST_SPLIT_V:
        raise MeasureError(f"outputs at {low:.3f} and {high:.3f} V against VDD {vdd:g} V: the off side lies "
                           f"{-1000 * off:.1f} mV above VDD, past {1000 * LEAST_SPLIT_V:.0f} mV")
    return on / (on + max(off, 0.0))


def converged(name, before, last, tolerance=CONVERGED):
    """Fail unless a chain's last two stages differ by less than the tolerance, relative to the last."""
    before, last = finite(f"{name}, stage before last", before), finite(f"{name}, last stage", last)
    if last <= 0:
        raise MeasureError(f"{name}: the last stage swings {last:g}")
    change = abs(last - before) / last
    if change >= tolerance:
        raise MeasureError(f"{name}: the last two stages differ by {100 * change:.2f}% ({before:.1f} and {last:.1f}), "
                           f"not under {100 * tolerance:g}%, so the chain has not reached its fixed point")
    return change


def period_swings(time, values, start, period, count):
    """Highest less lowest value in each of count periods from start."""
    start, period = finite("start", start), finite("period", period)
    if isinstance(count, bool) or not isinstance(count, int) or period <= 0 or count < 1:
        raise MeasureError(f"{count!r} periods of {period:g} s is no window")
    if len(time) != len(values) or len(time) < 2:
        raise MeasureError(f"a waveform of {len(time)} times and {len(values)} values")
    end = start + count * period
    if time[-1] < end * (1 - 1e-9):
        raise MeasureError(f"the run ends at {1e9 * time[-1]:.4f} ns, before period {count} ends at {1e9 * end:.4f} ns")
    swings = []
    first = bisect.bisect_left(time, start)
    for k in range(count):
        stop = bisect.bisect_right(time, start + (k + 1) * period, lo=first)
        window = values[first:stop]
        if len(window) < 2:
            raise MeasureError(f"period {k + 1} from {1e9 * (start + k * period):.4f} ns holds {len(window)} points")

        # Take only finite numbers in the window
        window = [finite(f"period {k + 1} from {1e9 * (start + k * period):.4f} ns, value at {1e9 * time[first + i]:.4f} ns", value)
                  for i, value in enumerate(window)]
        swings.append(max(window) - min(window))
        first = stop
    return swings


def crossing(time, values, after, edge):
    """Time of the first zero crossing in the given sense after a time, by linear interpolation."""
    rising = {"rising": True, "falling": False}[edge]
    for i in range(1, len(time)):
        if time[i] <= after:
            continue
        a, b = values[i - 1], values[i]
        if (a < 0 <= b) if rising else (a > 0 >= b):
            found = time[i - 1] + (time[i] - time[i - 1]) * (0 - a) / (b - a)
            # Skip a crossing early in the step that straddles the given time
            if found > after:
                return found
    raise MeasureError(f"no {edge} crossing after {1e9 * after:.4f} ns")


@dataclass(frozen=True)
class Settled:
    """A chain's last cell in a square-wave run, judged period by period from its first output crossing.

    first is the time of that crossing, or None when the cell never moved. swings holds the least single-ended
    swing of each whole period after it, and judged the 1-based numbers of the periods that count: the two
    that agreed, then the counted ones.
    """
    first: float
    swings: list
    judged: range

    @property
    def least(self):
        return min(self.swings[k - 1] for k in self.judged) if self.first is not None else 0.0


def first_crossing(time, values):
    """Time of a waveform's first zero crossing either way, or None when it never crosses."""
    if len(time) != len(values) or len(time) < 2:
        raise MeasureError(f"a waveform of {len(time)} times and {len(values)} values")
    time = increasing(time)
    values = [finite(f"value at point {i}", value) for i, value in enumerate(values)]
    for i in range(1, len(time)):
        a, b = values[i - 1], values[i]
        if (a < 0 <= b) or (a > 0 >= b):
            return time[i - 1] + (time[i] - time[i - 1]) * (0 - a) / (b - a) if b != a else time[i]
    return None


def settled(time, true, complement, period, counted, most, settled_v=SETTLED_V):
    """Judge a differential output from its first crossing: it has settled once two successive periods swing
    within settled_v of each other, and the run must then hold counted more periods.

    A cell that never crosses has not moved and is judged with no swing, never as settled. A cell that moves but
    has not settled within most periods fails, and so does a run that ends before its counted periods.
    """
    # Check the input
    if len(time) != len(true) or len(time) != len(complement) or len(time) < 2:
        raise MeasureError(f"a waveform of {len(time)} times, {len(true)} true and {len(complement)} complement values")
    time = increasing(time)
    true = [finite(f"true output at point {i}", value) for i, value in enumerate(true)]
    complement = [finite(f"complement at point {i}", value) for i, value in enumerate(complement)]
    period = finite("period", period)
    if period <= 0 or isinstance(counted, bool) or isinstance(most, bool) or not (isinstance(counted, int) and isinstance(most, int)) or counted < 1 or most < 2:
        raise MeasureError(f"{counted!r} counted periods within {most!r} of {period:g} s is no window")

    # Find the first crossing
    first = first_crossing(time, [a - b for a, b in zip(true, complement)])
    if first is None:
        return Settled(None, [], range(0))

    # Swing each whole period after it
    whole = min(most + counted, int((time[-1] - first) / period * (1 + 1e-9)))
    if whole < 2:
        raise MeasureError(f"the run ends {1e9 * (time[-1] - first):.4f} ns after the first crossing, before two periods")
    sides = [period_swings(time, side, first, period, whole) for side in (true, complement)]
    swings = [min(a, b) for a, b in zip(*sides)]

    # Find two successive periods that agree
    agreed = next((k for k in range(2, min(most, whole) + 1) if abs(swings[k - 1] - swings[k - 2]) < settled_v), None)
    if agreed is None:
        if whole >= most:
            raise MeasureError(f"the output has not settled within {most} periods of its first crossing: "
                               f"the last two swing {1000 * swings[most - 2]:.1f} and {1000 * swings[most - 1]:.1f} mV")
        raise MeasureError(f"the run ends after {whole} periods of the first crossing, before the output has settled")
    if agreed + counted > whole:
        raise MeasureError(f"the run ends after {whole} periods of the first crossing, before the {counted} counted "
                           f"periods that follow period {agreed}, where the output settled")
    return Settled(first, swings, range(agreed - 1, agreed + counted + 1))


def increasing(time):
    """Time points as finite numbers that never go back; ngspice writes a breakpoint's time twice."""
    time = [finite(f"time at point {i}", value) for i, value in enumerate(time)]
    for i in range(1, len(time)):
        if time[i] < time[i - 1]:
            raise MeasureError(f"time goes back at point {i}: {time[i - 1]:g} s, then {time[i]:g} s")
    return time


def grid_frequency(index):
    """A frequency of the search grid, in GHz, spaced by GRID_RATIO from 1 GHz."""
    return round(GRID_RATIO ** index, 4)


def grid_index(frequency):
    """The grid index nearest a frequency in GHz."""
    frequency = finite("frequency", frequency)
    if frequency <= 0:
        raise MeasureError(f"a search cannot start from {frequency:g} GHz")
    return round(math.log(frequency) / math.log(GRID_RATIO))


def search(start, evaluate, cap):
    """The highest grid frequency that passes below the lowest that fails, searched from a bracket around start.

    evaluate takes a list of frequencies in GHz and returns whether each passes. The first pair of points brackets
    start; while the bracket does not hold, the next pair lies 2 and 4 grid steps beyond it, then 8 and 16, growing
    four times each time; once it holds, each pair splits it in three, until the last pass and the first failure
    are neighbours on the grid, 2% apart. Returns the frequency and every point tried. The search fails once it
    would simulate more than cap points, or when it has tried LOWEST_GHZ or HIGHEST_GHZ and still holds no bracket.
    """
    lowest, highest = grid_index(LOWEST_GHZ), grid_index(HIGHEST_GHZ)
    first = min(max(grid_index(start), lowest), highest - 1)
    tried = {}
    batch, reach = [first, first + 1], 2
    while True:
        # Run one batch within the cap
        if not batch:
            raise MeasureError(f"the fmax search from {start:g} GHz holds no bracket between {LOWEST_GHZ:g} and "
                               f"{HIGHEST_GHZ:g} GHz: {describe(tried)}")
        if len(tried) + len(batch) > cap:
            raise MeasureError(f"the fmax search from {start:g} GHz reached its cap of {cap} simulations "
                               f"with {describe(tried)}; the committed figure it started from may be stale")
        verdicts = list(evaluate([grid_frequency(index) for index in batch]))
        if len(verdicts) != len(batch):
            raise MeasureError(f"{len(verdicts)} verdicts for {len(batch)} frequencies")
        for index, passes in zip(batch, verdicts):
            if not isinstance(passes, bool):
                raise MeasureError(f"the verdict at {grid_frequency(index):g} GHz is {passes!r}, not a pass or a failure")
            tried[index] = passes

        # Bracket the last pass below the first failure
        failing = [index for index, passes in tried.items() if not passes]
        high = min(failing) if failing else None
        low = max((index for index, passes in tried.items() if passes and (high is None or index < high)), default=None)
        if low is not None and high is not None and high == low + 1:
            return grid_frequency(low), {grid_frequency(index): passes for index, passes in sorted(tried.items())}

        # Widen within the bounds, or split the bracket in three
        if high is None:
            edge = max(tried)
            batch, reach = sorted({min(edge + reach, highest), min(edge + 2 * reach, highest)} - set(tried)), 4 * reach
        elif low is None:
            edge = min(tried)
            batch, reach = sorted({max(edge - reach, lowest), max(edge - 2 * reach, lowest)} - set(tried)), 4 * reach
        else:
            gap = high - low
            batch = sorted({low + max(1, round(gap / 3)), low + max(1, round(2 * gap / 3))} - {high})


def describe(tried):
    """The points of a search in words."""
    if not tried:
        return "no point simulated"
    passes = sorted(grid_frequency(index) for index, passes in tried.items() if passes)
    fails = sorted(grid_frequency(index) for index, passes in tried.items() if not passes)
    return (f"passes at {', '.join(f'{f:g}' for f in passes) or 'none'} GHz and failures at "
            f"{', '.join(f'{f:g}' for f in fails) or 'none'} GHz")
