# ============================================================================
# test_ratio.py    output periods, steady ratios and MC changes
# ============================================================================

import numpy as np
import pytest

from fulcrum import divider as dv, ratio

VDD    = 1.2
PERIOD = 1e-9
STEP   = 1e-12
LIMIT  = 150e-12


# ----------------------------------------------------------------------------
# Synthetic outputs
# ----------------------------------------------------------------------------

def output(phases, level=VDD, lead=0.5):
    """Output high then low for each (high, low) pair, in input periods, after
    lead input periods low; ends with one more rising edge and a short high."""
    bounds, at = [], lead * PERIOD
    for high, low in phases:
        bounds.append((at, at + high * PERIOD))
        at += (high + low) * PERIOD
    bounds.append((at, at + 0.5 * PERIOD))
    time = np.arange(0, at + PERIOD, STEP)
    out = np.zeros_like(time)
    for begin, end in bounds:
        out[(time >= begin) & (time < end)] = level
    return time, out


def periods(lengths):
    """(high, low) pairs for periods of the given lengths, high for half of each."""
    return [(length / 2, length / 2) for length in lengths]


def reading(lengths, level=VDD):
    time, out = output(periods(lengths), level)
    return ratio.read(time, out, VDD, PERIOD, 0.0)


def middle_of(lengths, index, lead=0.5):
    """A time inside period index of a reading built by reading()."""
    return (lead + sum(lengths[:index]) + 0.3 * lengths[index]) * PERIOD


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def test_periods_and_phases_are_read():
    seen = reading([12, 12, 8])
    assert seen.periods == pytest.approx([12, 12, 8], abs=0.01)
    assert seen.highs == pytest.approx([6e-9, 6e-9, 4e-9], rel=0, abs=2e-12)
    assert seen.lows == pytest.approx([6e-9, 6e-9, 4e-9], rel=0, abs=2e-12)


def test_run_ending_before_the_window_fails():
    time, out = output(periods([12, 12]))
    with pytest.raises(dv.JudgeError, match="before the window"):
        ratio.read(time, out, VDD, PERIOD, time[-1] + PERIOD)


def test_garbled_output_fails():
    time, out = output(periods([12, 12]))
    out[100] = np.nan
    with pytest.raises(dv.JudgeError, match="not a number"):
        ratio.read(time, out, VDD, PERIOD, 0.0)


def test_period_that_is_not_positive_fails():
    time, out = output(periods([12, 12]))
    with pytest.raises(dv.JudgeError, match="not positive"):
        ratio.read(time, out, VDD, 0.0, 0.0)


def test_whole_numbers():
    assert ratio.whole(10.19) == 10
    assert ratio.whole(9.81) == 10
    assert ratio.whole(10.21) is None
    assert ratio.whole(10.3) is None


def test_mean_of_unequal_periods():
    assert ratio.mean_ratio(reading([12, 11, 13]), 3) == pytest.approx(12, abs=0.01)
    with pytest.raises(dv.JudgeError, match="needed for the mean"):
        ratio.mean_ratio(reading([12, 12]), 3)


# ----------------------------------------------------------------------------
# Steady ratio
# ----------------------------------------------------------------------------

def test_steady_twelve():
    assert ratio.steady(reading([12] * 5), 12, 5) == (True, "exact")


def test_period_just_inside_and_past_the_tolerance():
    assert ratio.steady(reading([12, 12.19, 12]), 12, 3)[0]
    ok, why = ratio.steady(reading([12, 12.21, 12]), 12, 3)
    assert not ok and "output period 1 is 12.2" in why
    ok, why = ratio.steady(reading([12, 11.79, 12]), 12, 3)
    assert not ok and "output period 1 is 11.7" in why


def test_wrong_ratio_fails():
    ok, why = ratio.steady(reading([8] * 5), 12, 5)
    assert not ok and "12 expected" in why


def test_too_few_periods_fail():
    ok, why = ratio.steady(reading([12] * 3), 12, 5)
    assert not ok and "5 needed" in why


def test_short_swing_fails():
    ok, why = ratio.steady(reading([12] * 4, level=0.79 * VDD), 12, 4)
    assert not ok and "swing" in why
    assert ratio.steady(reading([12] * 4, level=0.81 * VDD), 12, 4)[0]


# ----------------------------------------------------------------------------
# Ratio across an MC change
# ----------------------------------------------------------------------------

def change(lengths, index, old=12, new=8):
    return ratio.across_change(reading(lengths), middle_of(lengths, index), old, new, LIMIT)


def test_ten_across_a_change_passes():
    result = change([12, 12, 10, 8, 8, 8], 2)
    assert result.ok and result.index == 2 and result.periods == pytest.approx(10, abs=0.01)


@pytest.mark.parametrize("changing", [7, 13])
def test_changing_period_outside_eight_to_twelve_fails(changing):
    result = change([12, 12, changing, 8, 8, 8], 2)
    assert not result.ok and "outside 8 to 12" in result.reason


def test_changing_period_that_is_not_whole_fails():
    result = change([12, 12, 10.3, 8, 8, 8], 2)
    assert not result.ok and "not a whole number" in result.reason


def test_phase_just_under_and_over_the_limit():
    lengths = [12, 12, 10, 8, 8, 8]
    shape = periods(lengths)
    for high, passes in ((0.147, False), (0.153, True)):
        shape[2] = (high, 10 - high)
        time, out = output(shape)
        seen = ratio.read(time, out, VDD, PERIOD, 0.0)
        result = ratio.across_change(seen, middle_of(lengths, 2), 12, 8, LIMIT)
        assert result.ok is passes, result.reason


def test_short_phase_found_high_or_low():
    lengths = [12, 12, 10, 8, 8, 8]
    for short in ("high", "low"):
        shape = periods(lengths)
        shape[2] = (0.14, 9.86) if short == "high" else (9.86, 0.14)
        time, out = output(shape)
        seen = ratio.read(time, out, VDD, PERIOD, 0.0)
        result = ratio.across_change(seen, middle_of(lengths, 2), 12, 8, LIMIT)
        assert not result.ok and "140.0 ps" in result.reason


def test_shortest_phase_is_the_lesser_in_both_orders():
    lengths = [8, 8, 10, 12, 12, 12]
    for pair in ((3.0, 7.0), (7.0, 3.0)):
        shape = periods(lengths)
        shape[2] = pair
        time, out = output(shape)
        seen = ratio.read(time, out, VDD, PERIOD, 0.0)
        result = ratio.across_change(seen, middle_of(lengths, 2), 8, 12, LIMIT)
        assert result.ok
        assert result.shortest == pytest.approx(3e-9, rel=0, abs=2e-12)


def test_change_that_shows_only_in_the_next_period_fails():
    result = change([12, 12, 12, 9, 8, 8, 8], 2)
    assert not result.ok and "8 expected" in result.reason


def test_two_changing_periods_fail():
    result = change([12, 12, 10, 9, 8, 8, 8], 2)
    assert not result.ok


def test_unsteady_period_before_the_change_fails():
    result = change([12, 11, 12, 10, 8, 8, 8], 3)
    assert not result.ok and "12 expected" in result.reason


def test_clean_switch_at_a_period_boundary_passes():
    assert change([12, 12, 12, 8, 8, 8], 2).ok
    assert change([8, 8, 8, 12, 12, 12], 2, old=8, new=12).ok


def test_low_to_high_and_high_to_low():
    assert change([8, 8, 11, 12, 12, 12], 2, old=8, new=12).ok
    assert not change([8, 8, 11, 12, 8, 12], 2, old=8, new=12).ok


def test_too_few_periods_after_the_change_fail():
    result = change([12, 12, 10, 8, 8], 2)
    assert not result.ok and "needed" in result.reason


def test_change_outside_the_run_fails():
    seen = reading([12, 12, 10, 8, 8, 8])
    with pytest.raises(dv.JudgeError, match="outside the window"):
        ratio.across_change(seen, seen.end + PERIOD, 12, 8, LIMIT)


def test_too_few_steady_periods_before_the_change_fail():
    lengths = [12, 10, 8, 8, 8]
    with pytest.raises(dv.JudgeError, match="before the change"):
        ratio.across_change(reading(lengths), middle_of(lengths, 1), 12, 8, LIMIT)


def test_output_that_stops_fails():
    time = np.arange(0, 100 * PERIOD, STEP)
    seen = ratio.read(time, np.zeros_like(time), VDD, PERIOD, 0.0)
    result = ratio.across_change(seen, 50 * PERIOD, 12, 8, LIMIT)
    assert not result.ok and "no complete output period" in result.reason
