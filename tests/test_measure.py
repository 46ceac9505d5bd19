# Tests of the bench measurements
import math
import re

import pytest

from satlink import fixture
from satlink.benches import cml, measure

from decks import first_crossing_s, shape, waves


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


# Judge a chain's last stage at 5 GHz, 4 counted periods within 12
FREQUENCY = 5.0
CHAIN_PERIOD = 0.2e-9
COUNTED = 4
MOST = 12


def output(swings_mv, **options):
    """Time, true and complement side of a synthetic chain's last stage from 0 s, without a bias cell's warm-up;
    swings_mv and options as in decks.waves."""
    columns = waves(FREQUENCY, swings_mv, counted=COUNTED, bias=fixture.LOOP, **options)
    _, _, y, y_n = cml.probes()[:4]
    return columns["time"], columns[y], columns[y_n]


def settled(time, true, complement, counted=COUNTED, most=MOST, period=CHAIN_PERIOD):
    return measure.settled(time, true, complement, period, counted, most)


def test_settled_judges_from_first_crossing_the_two_that_agree_and_the_counted():
    found = settled(*output([250, 280, 290, 290]))

    assert found.first == pytest.approx(first_crossing_s(FREQUENCY, 480), rel=1e-6)
    assert found.swings == pytest.approx([0.25, 0.28] + [0.29] * 7, abs=1e-9)
    assert found.judged == range(3, 9)
    assert found.least == pytest.approx(0.29, abs=1e-9)


@pytest.mark.parametrize("change, agreed, least", [(0.999, 4, 0.29), (1.001, 5, 0.291001), (-0.999, 4, 0.289001), (-1.001, 5, 0.288999)])
def test_settled_takes_periods_as_agreeing_just_inside_one_millivolt(change, agreed, least):
    print(f"judging swings that step by {change} mV after period 3")
    found = settled(*output([250, 280, 290, 290 + change]))

    assert found.judged == range(agreed - 1, agreed + COUNTED + 1)
    assert found.least == pytest.approx(least, abs=1e-9)


def test_settled_of_output_that_moves_late_counts_from_its_first_crossing():
    # Hold the last stage still for five periods
    found = settled(*output([250, 280, 290, 290], arrival_ps=1000))

    assert found.first == pytest.approx(first_crossing_s(FREQUENCY, 1000), rel=1e-6)
    assert found.swings[:3] == pytest.approx([0.25, 0.28, 0.29], abs=1e-9)
    assert found.judged == range(3, 9)


def test_settled_of_still_output_is_no_move_and_no_swing():
    found = settled(*output([]))

    assert found == measure.Settled(None, [], range(0))
    assert found.least == 0.0


def test_settled_of_output_that_wobbles_without_crossing_is_no_move():
    # Wobble the true side 100 mV under its complement's low level
    time, _, _ = output([300])
    true = [0.9 - 0.1 * shape(at, FREQUENCY) for at in time]
    complement = [1.2] * len(time)

    found = settled(time, true, complement)

    assert found.first is None
    assert found.least == 0.0


@pytest.mark.parametrize("true_share, complement_share", [(1.0, 0.9), (0.9, 1.0)])
def test_settled_takes_least_of_either_side(true_share, complement_share):
    found = settled(*output([300], shares=(true_share, complement_share)))

    assert found.least == pytest.approx(0.27, abs=1e-9)
    assert found.swings == pytest.approx([0.27] * 7, abs=1e-9)


@pytest.mark.parametrize("period, least", [(2, 0.29), (5, 0.2), (8, 0.2), (9, 0.29)],
                         ids=["before_judged", "first_counted", "last_counted", "after_judged"])
def test_settled_takes_least_of_judged_periods_only(period, least):
    # Dip one period to 200 mV, and run a period past the judged ones
    swings = [250, 280, 290, 290, 290, 290, 290, 290, 290]
    swings[period - 1] = 200

    found = settled(*output(swings, periods=9))

    assert found.judged == range(3, 9)
    assert found.least == pytest.approx(least, abs=1e-9)


def test_settled_judges_the_two_periods_that_agree():
    found = settled(*output([250, 280, 285, 285.5, 290]))

    assert found.judged == range(3, 9)
    assert found.least == pytest.approx(0.285, abs=1e-9)


def test_settled_of_output_that_never_settles_fails_naming_periods():
    # Alternate between 250 and 280 mV
    with pytest.raises(measure.MeasureError, match=r"has not settled within 12 periods of its first crossing: "
                                                   r"the last two swing 250\.0 and 280\.0 mV"):
        settled(*output([250, 280] * 8))


@pytest.mark.parametrize("agreed", [12, 13])
def test_settled_within_most_periods_passes_and_one_later_fails(agreed):
    print(f"judging an output that settles at period {agreed}")
    swings = [250 + 30 * (k % 2) for k in range(agreed - 1)] + [250 + 30 * ((agreed - 2) % 2)]
    time, true, complement = output(swings, periods=agreed + COUNTED + 1)

    if agreed <= MOST:
        assert settled(time, true, complement).judged == range(agreed - 1, agreed + COUNTED + 1)
    else:
        with pytest.raises(measure.MeasureError, match="has not settled within 12 periods"):
            settled(time, true, complement)


@pytest.mark.parametrize("periods", [8, 7])
def test_settled_of_run_ending_before_counted_periods_fails(periods):
    time, true, complement = output([250, 280, 290, 290], periods=periods)

    if periods == 8:
        assert settled(time, true, complement).judged == range(3, 9)
    else:
        with pytest.raises(measure.MeasureError, match="the run ends after 7 periods of the first crossing, before the 4 counted "
                                                       "periods that follow period 4, where the output settled"):
            settled(time, true, complement)


def test_settled_of_run_ending_before_output_settles_fails():
    with pytest.raises(measure.MeasureError, match="the run ends after 6 periods of the first crossing, before the output has settled"):
        settled(*output([250, 280] * 8, periods=6))


def test_settled_of_run_ending_within_two_periods_of_first_crossing_fails():
    with pytest.raises(measure.MeasureError, match="before two periods"):
        settled(*output([290], periods=1))


@pytest.mark.parametrize("column, said", [(0, "1002 times, 1001 true and 1001 complement"),
                                          (1, "1001 times, 1000 true and 1001 complement"),
                                          (2, "1001 times, 1001 true and 1000 complement")])
def test_settled_of_unequal_lengths_fails(column, said):
    # Cut or lengthen one column
    columns = [list(values) for values in output([290], periods=9, step_ps=2.0)]
    columns = [values[:1001] for values in columns]
    if column == 0:
        columns[0].append(columns[0][-1] + 2e-12)
    else:
        columns[column].pop()

    with pytest.raises(measure.MeasureError, match=f"a waveform of {said} values"):
        settled(*columns)


@pytest.mark.parametrize("column, value, said", [
    (0, math.nan, "time at point 300 = nan"), (1, math.nan, "true output at point 300 = nan"),
    (2, math.nan, "complement at point 300 = nan"), (1, True, "true output at point 300 = True"),
    (2, "1.2", "complement at point 300 = '1.2'")])
def test_settled_of_value_that_is_no_finite_number_fails(column, value, said):
    columns = [list(values) for values in output([290])]
    columns[column][300] = value

    with pytest.raises(measure.MeasureError, match=re.escape(said) + " is not a finite number"):
        settled(*columns)


@pytest.mark.parametrize("counted, most", [(2.5, MOST), (True, MOST), ("4", MOST), (0, MOST), (COUNTED, 12.0), (COUNTED, False), (COUNTED, 1)])
def test_settled_of_count_that_is_no_whole_number_fails(counted, most):
    with pytest.raises(measure.MeasureError, match=re.escape(f"{counted!r} counted periods within {most!r} of 2e-10 s is no window")):
        settled(*output([290]), counted=counted, most=most)


@pytest.mark.parametrize("period, said", [(0.0, "4 counted periods within 12 of 0 s is no window"),
                                          (-0.2e-9, "4 counted periods within 12 of -2e-10 s is no window"),
                                          (math.nan, "period = nan is not a finite number"),
                                          (True, "period = True is not a finite number")])
def test_settled_of_period_that_is_no_positive_number_fails(period, said):
    with pytest.raises(measure.MeasureError, match=said):
        settled(*output([290]), period=period)


def test_settled_of_single_point_fails():
    with pytest.raises(measure.MeasureError, match="a waveform of 1 times, 1 true and 1 complement values"):
        settled([0.0], [0.9], [1.2])


def test_settled_of_time_running_backward_fails():
    # Swap two rows inside the counted periods
    time, true, complement = (list(values) for values in output([290]))
    time[300], time[301] = time[301], time[300]

    with pytest.raises(measure.MeasureError, match="time"):
        settled(time, true, complement)


@pytest.mark.parametrize("values, found", [([-0.3, -0.1, 0.3, 0.3], 2.5e-12), ([0.3, 0.1, -0.3, -0.3], 2.5e-12),
                                           ([-0.3, -0.3, -0.1, 0.1], 5e-12), ([-0.3, 0.0, 0.3, -0.3], 2e-12)],
                         ids=["rising", "falling", "late", "through_zero"])
def test_first_crossing_interpolates_first_crossing_either_way(values, found):
    assert measure.first_crossing(TIME[:4], values) == pytest.approx(found, rel=1e-12)


def test_first_crossing_takes_the_first_of_several():
    assert measure.first_crossing(TIME, DIFFERENCE) == pytest.approx(2.5e-12, rel=1e-12)


@pytest.mark.parametrize("values", [[-0.3, -0.1, -0.2, -0.3], [0.3, 0.1, 0.2, 0.3]], ids=["below", "above"])
def test_first_crossing_of_wave_on_one_side_is_none(values):
    assert measure.first_crossing(TIME[:4], values) is None


@pytest.mark.parametrize("values", [[-0.3, -0.1], [-0.3, -0.1, 0.3, 0.3, 0.3]], ids=["short", "long"])
def test_first_crossing_of_unequal_lengths_fails(values):
    with pytest.raises(measure.MeasureError, match="a waveform of"):
        measure.first_crossing(TIME[:4], values)


def test_first_crossing_of_nan_fails():
    with pytest.raises(measure.MeasureError, match="not a finite number"):
        measure.first_crossing(TIME[:4], [-0.3, math.nan, 0.3, 0.3])


# Pass up to 5.2222 GHz, between grid points 5.1739 and 5.2773
CROSSING_GHZ = 5.2222
SEARCHED = 5.1739


class Canned:
    """Stand-in for a bench's evaluation of a batch of frequencies: records each batch and judges each point."""

    def __init__(self, passes=lambda frequency: frequency <= CROSSING_GHZ):
        self.passes = passes
        self.batches = []

    def __call__(self, frequencies):
        self.batches.append(list(frequencies))
        return [self.passes(frequency) for frequency in frequencies]

    @property
    def asked(self):
        return [frequency for batch in self.batches for frequency in batch]


@pytest.mark.parametrize("start, count", [(5.1739, 2), (2 * 5.2222, 14), (5.2222 / 2, 14), (5.4723, 5), (3.662, 9)],
                         ids=["exact", "twice", "half", "tt_figure", "ss_figure"])
def test_search_finds_the_same_fmax_from_any_start(start, count):
    canned = Canned()

    found, tried = measure.search(start, canned, cml.MOST_SIMULATIONS)
    print(f"from {start:g} GHz: {canned.batches}")

    assert found == SEARCHED
    assert len(canned.asked) == count
    assert tried == {frequency: frequency <= CROSSING_GHZ for frequency in canned.asked}
    assert tried[SEARCHED] and not tried[measure.grid_frequency(measure.grid_index(SEARCHED) + 1)]


def test_search_from_start_on_the_figure_simulates_it_and_its_neighbour():
    canned = Canned()

    measure.search(5.1739, canned, cml.MOST_SIMULATIONS)

    assert canned.batches == [[5.1739, 5.2773]]


def test_search_splits_a_bracket_in_three():
    canned = Canned()

    measure.search(5.2222 / 2, canned, cml.MOST_SIMULATIONS)

    # Widen by 2 and 4, 8 and 16, 32 and 64 steps, then split the bracket
    indices = [[measure.grid_index(frequency) for frequency in batch] for batch in canned.batches]
    assert indices[:4] == [[48, 49], [51, 53], [61, 69], [101, 133]]
    assert indices[4] == [80, 90]


@pytest.mark.parametrize("cap", [14, 13])
def test_search_within_its_cap_passes_and_one_under_fails_naming_start(cap):
    canned = Canned()

    if cap == 14:
        assert measure.search(2 * 5.2222, canned, cap)[0] == SEARCHED
    else:
        with pytest.raises(measure.MeasureError, match=r"the fmax search from 10\.4444 GHz reached its cap of 13 simulations "
                                                       r"with passes at .* GHz and failures at .* GHz; the committed figure "
                                                       r"it started from may be stale"):
            measure.search(2 * 5.2222, canned, cap)
    assert len(canned.asked) <= cap


def test_search_with_cap_under_a_pair_simulates_nothing():
    canned = Canned()

    with pytest.raises(measure.MeasureError, match="reached its cap of 1 simulations with no point simulated"):
        measure.search(5.4723, canned, 1)
    assert canned.batches == []


@pytest.mark.parametrize("verdict", [True, False], ids=["every_point_passes", "every_point_fails"])
def test_search_where_every_point_gives_one_verdict_fails_at_its_bound(verdict):
    canned = Canned(lambda frequency: verdict)

    with pytest.raises(measure.MeasureError, match=f"holds no bracket between 0.5 and 50 GHz: passes at "
                                                   f"{'.*' if verdict else 'none'} GHz and failures at {'none' if verdict else '.*'} GHz"):
        measure.search(5.4723, canned, cml.MOST_SIMULATIONS)
    print(f"asked {canned.asked}")
    assert len(canned.asked) <= cml.MOST_SIMULATIONS
    assert (max if verdict else min)(canned.asked) == (measure.grid_frequency(measure.grid_index(50)) if verdict else 0.5)


@pytest.mark.parametrize("verdict", [True, False], ids=["every_point_passes", "every_point_fails"])
def test_search_asks_only_distinct_finite_positive_frequencies(verdict):
    canned = Canned(lambda frequency: verdict)

    with pytest.raises(measure.MeasureError):
        measure.search(5.4723, canned, cml.MOST_SIMULATIONS)
    print(f"asked {canned.asked}")
    assert all(math.isfinite(frequency) and frequency > 0 for frequency in canned.asked)
    assert len(set(canned.asked)) == len(canned.asked)


@pytest.mark.parametrize("verdict", [1, 0, None, "pass"])
def test_search_with_verdict_that_is_no_bool_fails(verdict):
    with pytest.raises(measure.MeasureError, match=re.escape(f"the verdict at 5.4905 GHz is {verdict!r}, not a pass or a failure")):
        measure.search(5.4723, lambda frequencies: [verdict] * len(frequencies), cml.MOST_SIMULATIONS)


@pytest.mark.parametrize("count", [1, 3], ids=["missing", "extra"])
def test_search_with_verdicts_unlike_its_batch_fails(count):
    with pytest.raises(measure.MeasureError, match="verdict"):
        measure.search(5.4723, lambda frequencies: [False] * count, cml.MOST_SIMULATIONS)


@pytest.mark.parametrize("start", [0.0, -5.0, math.nan, math.inf, True, "5.4723"])
def test_search_from_start_that_is_no_positive_frequency_fails(start):
    canned = Canned()

    with pytest.raises(measure.MeasureError):
        measure.search(start, canned, cml.MOST_SIMULATIONS)
    assert canned.batches == []


def test_grid_steps_by_two_percent_from_one_gigahertz():
    assert measure.grid_frequency(0) == 1.0
    assert [measure.grid_frequency(index) for index in (1, 2, -1)] == [1.02, 1.0404, 0.9804]
    assert measure.grid_frequency(86) == 5.4905


@pytest.mark.parametrize("index", [-20, 0, 20, 66, 86, 150])
def test_grid_index_of_grid_frequency_is_its_index(index):
    assert measure.grid_index(measure.grid_frequency(index)) == index


@pytest.mark.parametrize("share, index", [(0.999, 86), (1.001, 87)])
def test_grid_index_rounds_to_nearest_point(share, index):
    # Move just below and just above the middle between points 86 and 87
    middle = 1.02 ** 86.5

    assert measure.grid_index(share * middle) == index


@pytest.mark.parametrize("frequency, said", [(0.0, "cannot start from 0 GHz"), (-1.5, "cannot start from -1.5 GHz"),
                                             (math.nan, "frequency = nan is not a finite number"),
                                             (True, "frequency = True is not a finite number")])
def test_grid_index_of_frequency_that_is_no_positive_number_fails(frequency, said):
    with pytest.raises(measure.MeasureError, match=said):
        measure.grid_index(frequency)


def test_describe_lists_passes_and_failures_in_order():
    assert measure.describe({}) == "no point simulated"
    assert measure.describe({87: False, 83: True, 84: False}) == "passes at 5.1739 GHz and failures at 5.2773, 5.6003 GHz"
    assert measure.describe({84: False}) == "passes at none GHz and failures at 5.2773 GHz"
