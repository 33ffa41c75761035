# ============================================================================
# lowest.py    lowest working input frequency, by halving
# ============================================================================

import math

from fulcrum import spice

BOTTOM = 10e6

# Below f_floor the largest time step grows with the period, because 5 ps
# steps over a 64 ns period cost a minute a run.  It stops at 200 ps: at
# 15.6 MHz, steps of 430 ps and 640 ps made the DIV23 schematic skip a state
# in a CLK-high phase, while every step from 100 ps to 320 ps divided as
# 40 ps steps did.  ngspice still breaks the step at every PULSE corner.
LOW_POINTS = 200                # points a period
LOW_STEP   = 200e-12            # largest step at any frequency


class NoWorkingFrequency(ValueError):
    """The search has nothing to report: the divider fails at its first point."""


def halving(f_floor, bottom=BOTTOM):
    """The points of the search: f_floor, f_floor / 2, ... while not below bottom."""
    if not (math.isfinite(f_floor) and math.isfinite(bottom) and bottom > 0):
        raise ValueError(f"the halving needs finite positive frequencies, "
                         f"not f_floor = {f_floor!r} and bottom = {bottom!r}")
    if f_floor < bottom:
        raise ValueError(f"f_floor {f_floor:.4g} Hz is below the bottom of the search "
                         f"({bottom:.4g} Hz)")
    points = []
    frequency = f_floor
    while frequency >= bottom:
        points.append(frequency)
        frequency /= 2
    return points


def lowest_working(passes, f_floor, bottom=BOTTOM):
    """Last point of the halving at which passes(frequency) holds.

    The search stops at the first failure, so a divider that fails at one
    point and works again further down reports the point above the failure.
    A failure at f_floor itself raises NoWorkingFrequency, because there is
    then no working frequency to report.
    """
    working = None
    for frequency in halving(f_floor, bottom):
        if not passes(frequency):
            break
        working = frequency
    if working is None:
        raise NoWorkingFrequency(f"no exact division at f_floor ({f_floor / 1e6:.4g} MHz), "
                                 f"where the lowest-frequency search starts")
    return working


def largest_step(frequency, f_floor):
    """The simulator's largest time step for a run at frequency."""
    if frequency < f_floor:
        return max(spice.MAX_STEP, min(1.0 / (frequency * LOW_POINTS), LOW_STEP))
    return spice.MAX_STEP
