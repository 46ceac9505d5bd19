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


def test_fmax_interpolates_between_last_pass_and_first_fail():
    assert measure.fmax({2: 300, 4: 250, 6: 150}, LIMIT_MV) == 5.0


def test_fmax_with_lowest_point_under_limit_fails():
    with pytest.raises(measure.MeasureError, match="at the lowest frequency 2"):
        measure.fmax({2: 199.9, 4: 150, 6: 100}, LIMIT_MV)


def test_fmax_with_highest_point_at_limit_fails():
    with pytest.raises(measure.MeasureError, match="above the grid"):
        measure.fmax({2: 300, 4: 250, 6: 200.0}, LIMIT_MV)


def test_fmax_with_highest_point_just_under_limit_passes():
    assert measure.fmax({2: 300, 4: 250, 6: 199.99}, LIMIT_MV) == pytest.approx(4 + 2 * 50 / 50.01)


def test_fmax_of_descending_grid_matches_ascending():
    # Reverse the key order
    ascending = {2: 300, 4: 250, 6: 150}
    descending = dict(reversed(list(ascending.items())))

    assert measure.fmax(descending, LIMIT_MV) == measure.fmax(ascending, LIMIT_MV) == 5.0


def test_fmax_of_non_monotonic_grid_takes_first_failing_crossing():
    assert measure.fmax({2: 300, 4: 150, 6: 250, 8: 100}, LIMIT_MV) == pytest.approx(2 + 2 * 100 / 150)


def test_fmax_counts_swing_at_limit_as_passing():
    assert measure.fmax({2: 200, 4: 100}, LIMIT_MV) == 2.0
    assert measure.fmax({2: 300, 4: 200, 6: 250, 8: 100}, LIMIT_MV) == pytest.approx(6 + 2 * 50 / 150)


@pytest.mark.parametrize("grid", [{}, {2: 300}])
def test_fmax_of_fewer_than_two_points_fails(grid):
    with pytest.raises(measure.MeasureError, match="at least two frequencies"):
        measure.fmax(grid, LIMIT_MV)


def test_fmax_of_nan_swing_fails():
    with pytest.raises(measure.MeasureError, match="swing at 4 = nan is not a finite number"):
        measure.fmax({2: 300, 4: math.nan, 6: 150}, LIMIT_MV)
