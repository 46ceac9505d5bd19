# Figures from simulated values
import bisect
import math

from satlink import SatlinkError

# Bound a CML state at DC, where the off side's load carries only leakage and the on side drops a clear swing
HIGH_DROP_V = 0.05
LEAST_SPLIT_V = 0.10
LOWEST_OF_VDD = 0.5
# Take a chain as converged when its last two stages differ by less than this share
CONVERGED = 0.01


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


def bracket(grid, limit):
    """The last frequency that still swings at least limit below the first that does not, and that first one.

    grid maps frequency to swing. The lowest point must pass and the highest must fail, or the grid has not
    bracketed fmax and the search fails.
    """
    if len(grid) < 2:
        raise MeasureError("an fmax search needs at least two frequencies")
    points = sorted((finite("frequency", f), finite(f"swing at {f}", s)) for f, s in grid.items())
    if points[0][1] < limit:
        raise MeasureError(f"the swing is {points[0][1]:.1f} at the lowest frequency {points[0][0]:g}, under {limit}")
    if points[-1][1] >= limit:
        raise MeasureError(f"the swing is {points[-1][1]:.1f} at the highest frequency {points[-1][0]:g}, so fmax lies above the grid")
    for (f1, _), (f2, s2) in zip(points, points[1:]):
        if s2 < limit:
            return f1, f2
    raise MeasureError("no failing point follows a passing one")


def between(low, high, count):
    """count frequencies spaced evenly by ratio strictly between low and high."""
    low, high = finite("low frequency", low), finite("high frequency", high)
    if not 0 < low < high or count < 1:
        raise MeasureError(f"no {count} points lie between {low:g} and {high:g}")
    ratio = (high / low) ** (1 / (count + 1))
    points = [round(low * ratio ** k, 4) for k in range(1, count + 1)]
    if not (low < points[0] and points[-1] < high) or len(set(points)) < count:
        raise MeasureError(f"{count} points between {low:g} and {high:g} do not stay apart at 4 decimals")
    return points
