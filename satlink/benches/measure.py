# Figures from simulated values
import math


class MeasureError(ValueError):
    pass


def finite(name, value):
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasureError(f"{name} = {value!r} is not a finite number")
    return float(value)


def least_swing(levels):
    """Single-ended swing of each output between two input states, and the least of them.

    levels maps each state to {output: volts}; each output's swing is its highest level less its lowest.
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
    """Delay from one crossing to the next; a negative or missing one fails."""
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
