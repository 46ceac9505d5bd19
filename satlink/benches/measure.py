# Figures from simulated values
import math

from satlink import SatlinkError

# Bound a CML state at DC, where the off side's load carries only leakage and the on side drops a clear swing
HIGH_DROP_V = 0.05
LEAST_SPLIT_V = 0.10
LOWEST_OF_VDD = 0.5


class MeasureError(SatlinkError, ValueError):
    pass


def finite(name, value):
    if not isinstance(value, (int, float)) or not math.isfinite(value):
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


def fmax(grid, limit):
    """Highest frequency of a square wave whose output still swings at least limit.

    grid maps frequency to swing. The figure lies between the last passing point below the first failing one
    and that failing point, found by linear interpolation. The lowest point must pass and the highest must fail,
    or the search has not bracketed fmax and fails.
    """
    if len(grid) < 2:
        raise MeasureError("an fmax search needs at least two frequencies")
    points = sorted((finite("frequency", f), finite(f"swing at {f}", s)) for f, s in grid.items())
    if points[0][1] < limit:
        raise MeasureError(f"the swing is {points[0][1]:.1f} at the lowest frequency {points[0][0]:g}, under {limit}")
    if points[-1][1] >= limit:
        raise MeasureError(f"the swing is {points[-1][1]:.1f} at the highest frequency {points[-1][0]:g}, so fmax lies above the grid")
    for (f1, s1), (f2, s2) in zip(points, points[1:]):
        if s2 < limit:
            return f1 + (f2 - f1) * (s1 - limit) / (s1 - s2)
    raise MeasureError("no failing point follows a passing one")
