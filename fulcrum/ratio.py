# ============================================================================
# ratio.py    output periods in input periods, steady and changing ratios
# ============================================================================

from dataclasses import dataclass

import numpy as np

from fulcrum import divider as dv

TOLERANCE = 0.2        # input periods, as divider.divides allows
LOW, HIGH = 0.2, 0.8   # swing each period must pass, as a share of VDD
BEFORE    = 2          # steady periods judged before an MC change
AFTER     = 3          # steady periods judged after the changing one


@dataclass
class Reading:
    """Rising VDD/2 edges of an output after start, and each period between them."""

    edges:   np.ndarray   # s
    periods: np.ndarray   # input periods
    highs:   np.ndarray   # s, from each rising edge to the fall after it
    lows:    np.ndarray   # s, from that fall to the next rising edge
    swung:   np.ndarray   # each period passes 20 % and 80 % of VDD
    period:  float        # input period, s
    start:   float
    end:     float


# ----------------------------------------------------------------------------
# Reading an output
# ----------------------------------------------------------------------------

def read(time, out, vdd, period, start):
    """Output periods and phases of out after time start, in a Reading."""
    if period <= 0:
        raise dv.JudgeError(f"input period {period:.4g} s is not positive")
    if len(time) < 2 or time[-1] <= start:
        raise dv.JudgeError(f"the run ends at {time[-1]:.4g} s, before the window at "
                            f"{start:.4g} s")
    if not np.all(np.isfinite(out)):
        raise dv.JudgeError("the output holds a value that is not a number")
    rises = dv.crossings(time, out, vdd / 2)
    falls = dv.crossings(time, out, vdd / 2, rising=False)
    edges = rises[rises >= start]
    highs, lows, swung = [], [], []
    for left, right in zip(edges, edges[1:]):
        fall = falls[(falls > left) & (falls < right)][0]
        highs.append(fall - left)
        lows.append(right - fall)
        span = (time >= left) & (time <= right)
        swung.append(out[span].max() >= HIGH * vdd and out[span].min() <= LOW * vdd)
    return Reading(edges=edges, periods=np.diff(edges) / period, highs=np.array(highs),
                   lows=np.array(lows), swung=np.array(swung, dtype=bool), period=period,
                   start=start, end=float(time[-1]))


def whole(value, tolerance=TOLERANCE):
    """Nearest whole number of input periods, or None when value is further off."""
    nearest = round(float(value))
    return nearest if abs(value - nearest) <= tolerance else None


def mean_ratio(reading, count):
    """Mean of the first count output periods, in input periods."""
    if count < 1:
        raise dv.JudgeError(f"a mean of {count} output periods")
    if len(reading.periods) < count:
        raise dv.JudgeError(f"{len(reading.periods)} output periods after "
                            f"{reading.start:.4g} s, {count} needed for the mean")
    return float(np.mean(reading.periods[:count]))


# ----------------------------------------------------------------------------
# Steady ratio
# ----------------------------------------------------------------------------

def steady_span(reading, first, count, ratio):
    """Check count periods from index first against ratio. Returns (ok, reason)."""
    if len(reading.periods) < first + count:
        return False, (f"{len(reading.periods)} output periods after {reading.start:.4g} s, "
                       f"{first + count} needed")
    for index in range(first, first + count):
        seen = reading.periods[index]
        if whole(seen) != ratio:
            return False, f"output period {index} is {seen:.3f} input periods, {ratio} expected"
        if not reading.swung[index]:
            return False, f"output period {index} does not swing from 20 % to 80 % of VDD"
    return True, "exact"


def steady(reading, ratio, count):
    """Check that the first count periods are exactly ratio input periods each."""
    return steady_span(reading, 0, count, ratio)


# ----------------------------------------------------------------------------
# Ratio across an MC change
# ----------------------------------------------------------------------------

@dataclass
class Change:
    """Verdict on one MC change, with the changing period when it passes."""

    ok:       bool
    reason:   str
    index:    int = -1       # the changing period
    periods:  float = 0.0    # its length, input periods
    shortest: float = 0.0    # its shorter phase, s


def containing(reading, at):
    """Index of the output period that holds time at, or None when no
    complete period does; a time outside the reading's window raises."""
    if not reading.start <= at <= reading.end:
        raise dv.JudgeError(f"the MC change at {at:.4g} s is outside the window "
                            f"{reading.start:.4g} s to {reading.end:.4g} s")
    inside = np.nonzero((reading.edges[:-1] <= at) & (at < reading.edges[1:]))[0]
    return int(inside[0]) if len(inside) else None


def changing_period(reading, index, old, new, shortest):
    """Judge period index as the one changing period. Returns (ok, reason)."""
    seen = reading.periods[index]
    count = whole(seen)
    if count is None:
        return False, f"the changing period is {seen:.3f} input periods, not a whole number"
    low, high = sorted((old, new))
    if not low <= count <= high:
        return False, f"the changing period is {count} input periods, outside {low} to {high}"
    if not reading.swung[index]:
        return False, "the changing period does not swing from 20 % to 80 % of VDD"
    phase = min(reading.highs[index], reading.lows[index])
    if phase <= shortest:
        return False, (f"a phase of the changing period is {phase * 1e12:.1f} ps, "
                       f"not longer than {shortest * 1e12:.1f} ps")
    return True, f"{count} input periods"


def across_change(reading, at, old, new, shortest, before=BEFORE, after=AFTER):
    """Judge the output across one MC change at time at.

    The period that holds the change is the changing one.  The periods
    before it must be old input periods and those after it new, and it must
    be a whole number of input periods from old to new, with both phases
    longer than shortest.
    """
    index = containing(reading, at)
    if index is None:
        return Change(False, f"no complete output period around the change at {at:.4g} s")
    if index < before:
        raise dv.JudgeError(f"{index} output periods before the change, {before} needed")
    ok, why = steady_span(reading, index - before, before, old)
    if ok:
        ok, why = changing_period(reading, index, old, new, shortest)
        found = why
    if ok:
        ok, why = steady_span(reading, index + 1, after, new)
    if not ok:
        return Change(False, why)
    return Change(True, f"period {index} changes, {found}", index, float(reading.periods[index]),
                  float(min(reading.highs[index], reading.lows[index])))
