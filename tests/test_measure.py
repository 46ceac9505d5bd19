# Tests of the bench measurements
import math

import pytest

from satlink.benches import measure

LIMIT_MV = 200


def states(y_swing, y_n_swing):
    """Two input states whose outputs swing down from 1.2 V by the given amounts."""
    return {"1": {"Y": 1.2, "Y_N": 1.2 - y_n_swing}, "0": {"Y": 1.2 - y_swing, "Y_N": 1.2}}


@pytest.mark.parametrize("y_swing, y_n_swing, worst", [(0.30, 0.25, "Y_N"), (0.25, 0.30, "Y")])
def test_least_swing_picks_smaller_output_in_either_order(y_swing, y_n_swing, worst):
    swing, name, swings = measure.least_swing(states(y_swing, y_n_swing))

    assert swing == pytest.approx(0.25)
    assert name == worst
    assert swings == pytest.approx({"Y": y_swing, "Y_N": y_n_swing})


def test_least_swing_of_one_state_fails():
    with pytest.raises(measure.MeasureError, match="two input states, got 1"):
        measure.least_swing({"1": {"Y": 1.2, "Y_N": 0.9}})


def test_least_swing_of_state_missing_output_fails():
    # Drop Y_N of state 0
    levels = states(0.30, 0.25)
    del levels["0"]["Y_N"]

    with pytest.raises(measure.MeasureError, match="same outputs"):
        measure.least_swing(levels)


@pytest.mark.parametrize("value", [math.nan, "0.9"])
def test_least_swing_of_value_that_is_no_finite_number_fails(value):
    # Spoil one level
    levels = states(0.30, 0.25)
    levels["0"]["Y"] = value

    with pytest.raises(measure.MeasureError, match="not a finite number"):
        measure.least_swing(levels)


@pytest.mark.parametrize("value", [True, False])
def test_finite_refuses_bool(value):
    with pytest.raises(measure.MeasureError, match=f"flag = {value} is not a finite number"):
        measure.finite("flag", value)


def test_finite_takes_int_as_float():
    found = measure.finite("count", 3)

    assert found == 3.0
    assert isinstance(found, float)


def test_delay_is_output_crossing_less_input_crossing():
    assert measure.delay(100e-12, 110e-12, "rising") == pytest.approx(10e-12)


def test_delay_of_equal_crossings_fails():
    with pytest.raises(measure.MeasureError, match="rising"):
        measure.delay(100e-12, 100e-12, "rising")


def test_delay_of_output_before_input_fails():
    with pytest.raises(measure.MeasureError, match=r"falling: the output crosses 10\.0 ps before the input"):
        measure.delay(110e-12, 100e-12, "falling")


@pytest.mark.parametrize("t_in, t_out", [(math.nan, 110e-12), (100e-12, math.nan)])
def test_delay_of_nan_crossing_fails(t_in, t_out):
    with pytest.raises(measure.MeasureError, match="not a finite number"):
        measure.delay(t_in, t_out, "rising")


@pytest.mark.parametrize("before", [297.01, 302.99])
def test_converged_passes_just_under_one_percent(before):
    assert measure.converged("DC swing", before, 300.0) == pytest.approx(2.99 / 300)


@pytest.mark.parametrize("before", [297.0, 303.0])
def test_converged_fails_at_exactly_one_percent(before):
    with pytest.raises(measure.MeasureError, match=r"DC swing: the last two stages differ by 1\.00% .*not under 1%, so the chain has not reached its fixed point"):
        measure.converged("DC swing", before, 300.0)


@pytest.mark.parametrize("before", [296.99, 303.01])
def test_converged_fails_just_past_one_percent(before):
    with pytest.raises(measure.MeasureError, match=r"differ by 1\.00% .*has not reached its fixed point"):
        measure.converged("DC swing", before, 300.0)


@pytest.mark.parametrize("before, last", [(302.0, 300.0), (300.0, 302.0)])
def test_converged_takes_change_relative_to_last_in_either_order(before, last):
    assert measure.converged("DC swing", before, last) == pytest.approx(2.0 / last)


@pytest.mark.parametrize("last", [0.0, -300.0])
def test_converged_of_last_stage_not_above_zero_fails(last):
    with pytest.raises(measure.MeasureError, match="DC swing: the last stage swings"):
        measure.converged("DC swing", 300.0, last)


@pytest.mark.parametrize("before, last", [(math.nan, 300.0), (300.0, math.nan), ("300", 300.0), (300.0, "300")])
def test_converged_of_value_that_is_no_finite_number_fails(before, last):
    with pytest.raises(measure.MeasureError, match="not a finite number"):
        measure.converged("DC swing", before, last)


# Sample a square wave every 2 ps, 50 points a period, high for the first half
STEP = 2e-12
PERIOD = 100e-12
POINTS = 50
PERIODS = 20
HIGH = 0.5
LOW = 0.2


def square(points=PERIODS * POINTS + 1, lows=None):
    """Times and values of a square wave from HIGH to LOW, with some periods' low level given by lows."""
    lows = lows or {}
    time = [k * STEP for k in range(points)]
    values = [HIGH if k % POINTS < POINTS // 2 else lows.get(k // POINTS, LOW) for k in range(points)]
    return time, values


def test_period_swings_of_square_wave_gives_each_period_its_swing():
    time, values = square()

    assert measure.period_swings(time, values, 0.0, PERIOD, PERIODS) == [0.3] * PERIODS


def test_period_swings_shows_one_period_just_under_limit():
    # Spoil one period
    time, values = square(lows={7: 0.3001})

    swings = measure.period_swings(time, values, 0.0, PERIOD, PERIODS)

    assert swings[7] == pytest.approx(0.1999)
    assert min(swings) < 0.2
    assert swings[:7] + swings[8:] == [0.3] * (PERIODS - 1)


def test_period_swings_keeps_one_period_at_limit_not_under_it():
    # Set one period at 200 mV
    time, values = square(lows={7: 0.3})

    swings = measure.period_swings(time, values, 0.0, PERIOD, PERIODS)

    assert swings[7] == 0.2
    assert not min(swings) < 0.2


def test_period_swings_of_run_ending_before_last_period_fails():
    time, values = square(points=PERIODS * POINTS - 4)

    with pytest.raises(measure.MeasureError, match=r"the run ends at 1\.9900 ns, before period 20 ends at 2\.0000 ns"):
        measure.period_swings(time, values, 0.0, PERIOD, PERIODS)


def test_period_swings_of_window_under_two_points_fails():
    # Drop the samples of period 6
    time, values = square()
    kept = [k for k in range(len(time)) if not 5 * POINTS < k <= 6 * POINTS]
    time, values = [time[k] for k in kept], [values[k] for k in kept]

    with pytest.raises(measure.MeasureError, match=r"period 6 from 0\.5000 ns holds [01] points"):
        measure.period_swings(time, values, 0.0, PERIOD, PERIODS)


def test_period_swings_of_unequal_lengths_fails():
    time, values = square()

    with pytest.raises(measure.MeasureError, match="a waveform of 1001 times and 1000 values"):
        measure.period_swings(time, values[:-1], 0.0, PERIOD, PERIODS)


def test_period_swings_of_zero_period_fails():
    time, values = square()

    with pytest.raises(measure.MeasureError, match="20 periods of 0 s is no window"):
        measure.period_swings(time, values, 0.0, 0.0, PERIODS)


@pytest.mark.parametrize("count", [True, 2.5, 0])
def test_period_swings_of_count_that_is_no_whole_number_fails(count):
    time, values = square()

    with pytest.raises(measure.MeasureError, match=f"{count!r} periods of 1e-10 s is no window"):
        measure.period_swings(time, values, 0.0, PERIOD, count)


@pytest.mark.parametrize("index, said", [
    (0, r"period 1 from 0\.0000 ns, value at 0\.0000 ns = nan"),
    (375, r"period 8 from 0\.7000 ns, value at 0\.7500 ns = nan"),
    (1000, r"period 20 from 1\.9000 ns, value at 2\.0000 ns = nan"),
])
def test_period_swings_of_nan_inside_window_fails_naming_period(index, said):
    print(f"reading a square wave with nan at point {index}")
    time, values = square()
    values[index] = math.nan

    with pytest.raises(measure.MeasureError, match=said + " is not a finite number"):
        measure.period_swings(time, values, 0.0, PERIOD, PERIODS)


def test_period_swings_of_string_inside_window_fails():
    time, values = square()
    values[375] = "0.2"

    with pytest.raises(measure.MeasureError, match=r"period 8 from 0\.7000 ns, value at 0\.7500 ns = '0\.2' is not a finite number"):
        measure.period_swings(time, values, 0.0, PERIOD, PERIODS)


def test_period_swings_of_nan_at_window_start_fails():
    # Start the window one period late
    time, values = square()
    values[POINTS] = math.nan

    with pytest.raises(measure.MeasureError, match=r"period 1 from 0\.1000 ns, value at 0\.1000 ns = nan"):
        measure.period_swings(time, values, PERIOD, PERIOD, PERIODS - 1)


@pytest.mark.parametrize("index, start, count", [(POINTS - 1, PERIOD, PERIODS - 1), (PERIODS * POINTS + 1, 0.0, PERIODS)])
def test_period_swings_passes_over_nan_just_outside_window(index, start, count):
    print(f"reading a square wave with nan at point {index}, outside the window")
    time, values = square(points=PERIODS * POINTS + 2)
    values[index] = math.nan

    assert measure.period_swings(time, values, start, PERIOD, count) == [0.3] * count


# Rise through zero at 2.5 ps, fall at 8.5 ps and rise again at 13 ps
TIME = [k * 2e-12 for k in range(8)]
DIFFERENCE = [-0.3, -0.1, 0.3, 0.3, 0.1, -0.3, -0.3, 0.3]


@pytest.mark.parametrize("after, edge, found", [(0.0, "rising", 2.5e-12), (6e-12, "rising", 13e-12), (0.0, "falling", 8.5e-12)])
def test_crossing_interpolates_first_crossing_after_time(after, edge, found):
    assert measure.crossing(TIME, DIFFERENCE, after, edge) == pytest.approx(found, rel=1e-12)



def test_crossing_skips_crossing_before_time_in_same_step():
    assert measure.crossing(TIME, DIFFERENCE, 3e-12, "rising") == pytest.approx(13e-12, rel=1e-12)


def test_crossing_without_crossing_after_time_fails():
    with pytest.raises(measure.MeasureError, match=r"no falling crossing after 0\.0100 ns"):
        measure.crossing(TIME, DIFFERENCE, 10e-12, "falling")


def test_crossing_of_unknown_edge_fails():
    with pytest.raises(KeyError, match="up"):
        measure.crossing(TIME, DIFFERENCE, 0.0, "up")


def test_bracket_gives_last_pass_and_first_fail():
    assert measure.bracket({2: 300, 4: 250, 6: 150}, LIMIT_MV) == (4, 6)


def test_bracket_of_descending_grid_matches_ascending():
    # Reverse the key order
    ascending = {2: 300, 4: 250, 6: 150}
    descending = dict(reversed(list(ascending.items())))

    assert measure.bracket(descending, LIMIT_MV) == measure.bracket(ascending, LIMIT_MV) == (4, 6)


def test_bracket_with_lowest_point_under_limit_fails():
    with pytest.raises(measure.MeasureError, match="at the lowest frequency 2, under 200"):
        measure.bracket({2: 199.9, 4: 150, 6: 100}, LIMIT_MV)


def test_bracket_with_highest_point_at_limit_fails():
    with pytest.raises(measure.MeasureError, match="at the highest frequency 6, so fmax lies above the grid"):
        measure.bracket({2: 300, 4: 250, 6: 200.0}, LIMIT_MV)


def test_bracket_counts_swing_at_limit_as_passing():
    assert measure.bracket({2: 300, 4: 200.0, 6: 150}, LIMIT_MV) == (4, 6)


def test_bracket_of_non_monotonic_grid_takes_first_failing_point():
    assert measure.bracket({2: 300, 4: 150, 6: 250, 8: 100}, LIMIT_MV) == (2, 4)


@pytest.mark.parametrize("grid", [{}, {2: 300}])
def test_bracket_of_fewer_than_two_points_fails(grid):
    with pytest.raises(measure.MeasureError, match="at least two frequencies"):
        measure.bracket(grid, LIMIT_MV)


def test_bracket_of_nan_swing_fails():
    with pytest.raises(measure.MeasureError, match="swing at 4 = nan is not a finite number"):
        measure.bracket({2: 300, 4: math.nan, 6: 150}, LIMIT_MV)


def test_between_gives_points_strictly_inside():
    points = measure.between(1.0, 10.0, 4)

    assert len(points) == 4
    assert all(1.0 < point < 10.0 for point in points)


def test_between_spaces_points_by_equal_ratios():
    points = [1.0] + measure.between(1.0, 10.0, 4) + [10.0]
    ratios = [b / a for a, b in zip(points, points[1:])]

    # Allow for rounding to 4 decimals
    assert ratios == pytest.approx([10 ** 0.2] * 5, rel=1e-4)
    assert measure.between(2.0, 16.0, 2) == [4.0, 8.0]


@pytest.mark.parametrize("low, high", [(10.0, 10.0), (10.0, 2.0)])
def test_between_of_low_not_under_high_fails(low, high):
    with pytest.raises(measure.MeasureError, match=f"no 3 points lie between {low:g} and {high:g}"):
        measure.between(low, high, 3)


def test_between_of_no_points_fails():
    with pytest.raises(measure.MeasureError, match="no 0 points lie between 2 and 16"):
        measure.between(2.0, 16.0, 0)


def test_steering_of_equal_drops_is_half():
    assert measure.steering(1.2, 0.9, 0.9) == 0.5


@pytest.mark.parametrize("true, complement", [(0.84, 1.196), (1.196, 0.84)])
def test_steering_is_on_drop_over_both_drops_in_either_order(true, complement):
    assert measure.steering(1.2, true, complement) == pytest.approx(0.36 / 0.364)


def test_steering_of_outputs_at_vdd_fails():
    with pytest.raises(measure.MeasureError, match="outputs at 1.200 and 1.200 V against VDD 1.2 V carry no load current"):
        measure.steering(1.2, 1.2, 1.2)


@pytest.mark.parametrize("vdd, true, complement", [(math.nan, 0.84, 1.196), (1.2, math.nan, 1.196), (1.2, 0.84, math.nan)])
def test_steering_of_nan_fails(vdd, true, complement):
    with pytest.raises(measure.MeasureError, match="not a finite number"):
        measure.steering(vdd, true, complement)


@pytest.mark.parametrize("high", [1.2999, 1.2])
@pytest.mark.parametrize("order", ["true low", "true high"])
def test_steering_takes_off_side_up_to_100_mv_above_vdd_as_no_drop(high, order):
    true, complement = (0.84, high) if order == "true low" else (high, 0.84)

    assert measure.steering(1.2, true, complement) == 1.0


@pytest.mark.parametrize("order", ["true low", "true high"])
def test_steering_of_off_side_just_past_100_mv_above_vdd_fails(order):
    true, complement = (0.84, 1.3001) if order == "true low" else (1.3001, 0.84)

    with pytest.raises(measure.MeasureError, match=r"the off side lies 100\.1 mV above VDD, past 100 mV"):
        measure.steering(1.2, true, complement)


@pytest.mark.parametrize("order", ["true low", "true high"])
def test_steering_of_on_drop_just_over_least_split_passes(order):
    true, complement = (1.0999, 1.19) if order == "true low" else (1.19, 1.0999)

    assert measure.steering(1.2, true, complement) == pytest.approx(0.1001 / 0.1101)


@pytest.mark.parametrize("order", ["true low", "true high"])
def test_steering_of_on_drop_just_under_least_split_fails(order):
    true, complement = (1.1001, 1.2) if order == "true low" else (1.2, 1.1001)

    with pytest.raises(measure.MeasureError, match=r"carry no load current: the on side drops 99\.9 mV, under 100 mV"):
        measure.steering(1.2, true, complement)
