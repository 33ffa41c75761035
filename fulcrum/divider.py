# ============================================================================
# divider.py    judging divider waveforms: period, states, hold, start
# ============================================================================

import math
from dataclasses import dataclass

import numpy as np


class JudgeError(ValueError):
    """A waveform that can't be judged: too short, or missing the events asked for."""


@dataclass
class Clock:
    """An ideal trapezoid clock: rising edges start at first + k * period."""

    period: float
    edge:   float
    first:  float

    def rising(self, count):
        """Start times of the first count rising edges."""
        return self.first + self.period * np.arange(count)


# ----------------------------------------------------------------------------
# Waveform primitives
# ----------------------------------------------------------------------------

def crossings(time, value, level, rising=True):
    """Times at which value crosses level in one sense, linearly interpolated."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def bit(value, vdd):
    """Logic value of a node voltage against VDD/2."""
    return "1" if value > vdd / 2 else "0"


def state_pairs(time, high, low, clock, count, vdd, delay=0.4):
    """State pairs read delay input periods after each of count rising edges.

    high is the left bit of each pair and low the right one; for DIV3_WN the
    pair is (Q2b, Q1b).
    """
    times = clock.rising(count) + delay * clock.period
    if times[-1] > time[-1]:
        raise JudgeError(f"state read at {times[-1]:.4g} s is past the end of the run "
                         f"({time[-1]:.4g} s)")
    left = np.interp(times, time, high)
    right = np.interp(times, time, low)
    return [bit(x, vdd) + bit(y, vdd) for x, y in zip(left, right)]


# ----------------------------------------------------------------------------
# Division and state sequence
# ----------------------------------------------------------------------------

def follows_cycle(states, cycle):
    """True when every state is in cycle and each is followed by its successor."""
    if not states or any(state not in cycle for state in states):
        return False
    for now, after in zip(states, states[1:]):
        if cycle[(cycle.index(now) + 1) % len(cycle)] != after:
            return False
    return True


def divides(time, out, clock, ratio, start, cycles, vdd, tolerance=0.2):
    """Check that out divides the clock by exactly ratio over cycles output
    periods after time start.

    Every period between rising VDD/2 crossings must be ratio input periods
    within tolerance of one input period, and out must swing past 20% and 80%
    of VDD in each.  Returns (ok, reason).
    """
    if time[-1] < start:
        raise JudgeError(f"the run ends at {time[-1]:.4g} s, before the window at {start:.4g} s")
    edges = crossings(time, out, vdd / 2)
    edges = edges[edges >= start]
    if len(edges) < cycles + 1:
        return False, f"{len(edges)} rising output edges after {start:.4g} s, {cycles + 1} needed"
    edges = edges[:cycles + 1]
    periods = np.diff(edges) / clock.period
    worst = periods[np.argmax(np.abs(periods - ratio))]
    if abs(worst - ratio) > tolerance:
        return False, f"an output period of {worst:.3f} input periods, {ratio} expected"
    for left, right in zip(edges, edges[1:]):
        span = (time >= left) & (time <= right)
        if out[span].max() < 0.8 * vdd or out[span].min() > 0.2 * vdd:
            return False, f"the output swing between {left:.4g} s and {right:.4g} s is short"
    return True, "exact"


def shortest_high(time, out, vdd, start, cycles):
    """Shortest high pulse of out (VDD/2 to VDD/2) among the first cycles
    pulses that begin after time start."""
    rises = crossings(time, out, vdd / 2)
    falls = crossings(time, out, vdd / 2, rising=False)
    rises = rises[rises >= start][:cycles]
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later) == 0:
            break
        widths.append(later[0] - rise)
    if len(widths) < cycles:
        raise JudgeError(f"{len(widths)} complete output pulses after {start:.4g} s, "
                         f"{cycles} needed")
    return min(widths)


def sequence(states, cycle, settle):
    """Check the states after the first settle reads against cycle. Returns (ok, reason)."""
    judged = states[settle:]
    if len(judged) < len(cycle) + 1:
        raise JudgeError(f"{len(judged)} state reads after settling, too few to judge")
    if not follows_cycle(judged, cycle):
        return False, f"states {' '.join(judged)} leave the cycle {' '.join(cycle)}"
    return True, "legal"


def start_cycles(states, cycle, ratio):
    """Output cycles until the states enter the legal cycle and stay in it.

    Returns None when the run never settles into the cycle; the caller reports
    that as a failure, never as a figure.
    """
    for index in range(len(states) - len(cycle)):
        if follows_cycle(states[index:], cycle):
            return math.ceil(index / ratio)
    return None


# ----------------------------------------------------------------------------
# Hold and energy
# ----------------------------------------------------------------------------

def hold_fraction(time, node, marker, clock, count, vdd, skip=0, marker_state="0",
                  span=1.0):
    """Lowest level of node, as a fraction of VDD, over every clock period
    that follows one in which marker reads marker_state, after the first
    skip reads.  span below 1 ends each window that share of a period after
    its rising edge (0.5 keeps the CLK-high phase alone).

    For DIV3_WN the marker is Q2b, low only in state 00, so the period after
    it is state 11 whatever Q1b itself reads.  The window runs from the end of
    the rising edge that enters the state to the start of the next one.
    """
    edges = clock.rising(count + 1)
    reads = np.interp(edges[:-1] + 0.4 * clock.period, time, marker)
    lowest = None
    for k in range(skip, count - 1):
        if bit(reads[k], vdd) != marker_state:
            continue
        begin = edges[k + 1] + clock.edge
        end = edges[k + 2] if span >= 1.0 else edges[k + 1] + span * clock.period
        if end > time[-1]:
            break
        inside = (time >= begin) & (time <= end)
        level = min(node[inside].min(initial=np.inf),
                    float(np.interp(begin, time, node)), float(np.interp(end, time, node)))
        lowest = level if lowest is None else min(lowest, level)
    if lowest is None:
        raise JudgeError("no clock period with the marker state in the run")
    return lowest / vdd


def energy_per_cycle(time, supply_current, vdd, start, cycles, period):
    """Energy drawn from a supply over cycles input periods from start, per
    input period.  supply_current is the source's branch current, negative
    when it delivers charge (ngspice's sense)."""
    stop = start + cycles * period
    if stop > time[-1] * (1 + 1e-9) or start < time[0]:
        raise JudgeError(f"energy window {start:.4g} s to {stop:.4g} s is outside the run")
    inner = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inner], [stop]])
    values = np.interp(points, time, supply_current)
    charge = -np.trapezoid(values, points)
    return vdd * charge / cycles


# ----------------------------------------------------------------------------
# Ratio across steps of the modulus
# ----------------------------------------------------------------------------

def whole_periods(periods, allowed, tolerance):
    """Index and length of the first period that is not a whole number of
    input periods from allowed, within tolerance; None when all are."""
    for index, length in enumerate(periods):
        nearest = round(float(length))
        if abs(length - nearest) > tolerance or nearest not in allowed:
            return index, float(length)
    return None


def changing_ratio(edges, period, changes, first, allowed=(2, 3), tolerance=0.05, lag=2,
                   steady=3):
    """Judge output periods across steps of the division ratio.

    edges are the rising output crossings and changes a list of (time, ratio)
    steps in time order.  A period that ends before the first step must be
    first input periods long.  The period in which a step falls and the next
    lag - 1 periods may be any whole number from allowed; from the lag-th
    period after it on, the new ratio holds.  Returns (ok, reason).

    A step outside the edges, steps out of order, or fewer than steady
    periods judged at one of the ratios is a fault of the run, not of the
    divider, and raises JudgeError.
    """
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 2:
        raise JudgeError(f"{len(edges)} output edges, too few to judge a ratio")
    times = [time for time, _ in changes]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise JudgeError("the steps of the ratio are not in time order")
    homes = []
    for time in times:
        if not edges[0] <= time < edges[-1]:
            raise JudgeError(f"the step at {time:.4g} s lies outside the output edges "
                             f"({edges[0]:.4g} s to {edges[-1]:.4g} s)")
        homes.append(int(np.searchsorted(edges, time, side="right")) - 1)

    periods = np.diff(edges) / period
    judged = [0] * (len(changes) + 1)
    for k, length in enumerate(periods):
        step = sum(1 for time in times if time < edges[k + 1])
        if step and k - homes[step - 1] < lag:
            if whole_periods([length], allowed, tolerance) is not None:
                return False, (f"output period {k}, at a step of the ratio, is {length:.3f} "
                               f"input periods, not a whole {' or '.join(map(str, allowed))}")
            continue
        required = changes[step - 1][1] if step else first
        if abs(length - required) > tolerance:
            return False, (f"output period {k} is {length:.3f} input periods, "
                           f"{required} expected")
        judged[step] += 1

    for step, count in enumerate(judged):
        if count < steady:
            name = "before the first step" if step == 0 else f"after step {step}"
            raise JudgeError(f"{count} output periods judged {name}, {steady} needed")
    return True, "exact"


def divides_across_changes(time, out, clock, start, stop, changes, first, vdd,
                           allowed=(2, 3), tolerance=0.05, lag=2, steady=3):
    """changing_ratio on the rising VDD/2 crossings of out between start and
    stop, once the output is seen to toggle over the whole window and to swing
    past 20% and 80% of VDD in every period.  Returns (ok, reason)."""
    if time[-1] < stop:
        raise JudgeError(f"the run ends at {time[-1]:.4g} s, before the window ends "
                         f"at {stop:.4g} s")
    edges = crossings(time, out, vdd / 2)
    edges = edges[(edges >= start) & (edges <= stop)]
    gap = (max(allowed) + tolerance) * clock.period
    if len(edges) < 2 or edges[0] - start > gap or stop - edges[-1] > gap:
        return False, f"the output stops toggling between {start:.4g} s and {stop:.4g} s"
    for left, right in zip(edges, edges[1:]):
        span = (time >= left) & (time <= right)
        if out[span].max() < 0.8 * vdd or out[span].min() > 0.2 * vdd:
            return False, f"the output swing between {left:.4g} s and {right:.4g} s is short"
    return changing_ratio(edges, clock.period, changes, first, allowed, tolerance, lag, steady)


# ----------------------------------------------------------------------------
# Toggling
# ----------------------------------------------------------------------------

def alternates(time, out, reads, vdd, first="0"):
    """Check that out, read at each of the times reads, starts at first and
    changes at every read after.  A read between 20% and 80% of VDD is
    undecided and fails.  Returns (ok, reason)."""
    reads = np.asarray(reads, dtype=float)
    if len(reads) < 2:
        raise JudgeError(f"{len(reads)} reads, too few to see a toggle")
    if reads[-1] > time[-1] or reads[0] < time[0]:
        raise JudgeError(f"reads from {reads[0]:.4g} s to {reads[-1]:.4g} s fall outside "
                         f"the run ({time[0]:.4g} s to {time[-1]:.4g} s)")
    expected = first
    for when, level in zip(reads, np.interp(reads, time, out)):
        if 0.2 * vdd < level < 0.8 * vdd:
            return False, f"the output reads {level / vdd:.2f} VDD at {when:.4g} s, undecided"
        if bit(level, vdd) != expected:
            return False, (f"the output reads {bit(level, vdd)} at {when:.4g} s, "
                           f"{expected} expected")
        expected = "1" if expected == "0" else "0"
    return True, "toggles"
