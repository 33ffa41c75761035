# ============================================================================
# test_lowest.py    lowest working frequency by halving
# ============================================================================

import math

import pytest

from fulcrum import lowest

F_FLOOR = 0.5e9


def recorder(passes):
    """passes, keeping every frequency asked for."""
    asked = []

    def run(frequency):
        asked.append(frequency)
        return passes(frequency)
    return run, asked


# ----------------------------------------------------------------------------
# Halving points
# ----------------------------------------------------------------------------

def test_points_halve_down_to_the_bottom():
    points = lowest.halving(F_FLOOR)
    assert points[0] == F_FLOOR
    assert all(later == earlier / 2 for earlier, later in zip(points, points[1:]))
    assert points[-1] >= lowest.BOTTOM > points[-1] / 2
    assert points[-1] == pytest.approx(15.625e6, rel=1e-12, abs=0)


def test_bottom_itself_is_a_point():
    # 640 MHz halves to exactly 10 MHz in six steps
    assert lowest.halving(640e6)[-1] == 10e6
    assert lowest.halving(639.99e6)[-1] == pytest.approx(19.9997e6, rel=1e-6, abs=0)


@pytest.mark.parametrize("f_floor", [math.nan, math.inf, -1e9, 0.0, 9.99e6])
def test_unusable_floor_raises(f_floor):
    with pytest.raises(ValueError):
        lowest.halving(f_floor)


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def test_static_divider_reaches_the_bottom():
    passes, asked = recorder(lambda f: True)
    assert lowest.lowest_working(passes, F_FLOOR) == lowest.halving(F_FLOOR)[-1]
    assert asked == lowest.halving(F_FLOOR)


def test_failure_at_a_quarter_of_the_floor_gives_half():
    passes, asked = recorder(lambda f: f != F_FLOOR / 4)
    assert lowest.lowest_working(passes, F_FLOOR) == F_FLOOR / 2
    assert asked == [F_FLOOR, F_FLOOR / 2, F_FLOOR / 4]


def test_search_stops_at_the_first_failure():
    # a divider that fails in one band and works again below it
    passes, asked = recorder(lambda f: not 60e6 < f < 200e6)
    assert lowest.lowest_working(passes, F_FLOOR) == 250e6
    assert min(asked) == 125e6


def test_failure_at_the_floor_raises():
    passes, asked = recorder(lambda f: f < F_FLOOR)
    with pytest.raises(lowest.NoWorkingFrequency, match="f_floor"):
        lowest.lowest_working(passes, F_FLOOR)
    assert asked == [F_FLOOR]


def test_last_point_just_above_and_below_the_bottom():
    assert lowest.lowest_working(lambda f: True, 640e6) == 10e6
    assert lowest.lowest_working(lambda f: f > 10.01e6, 640e6) == 20e6
