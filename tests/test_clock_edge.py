# ============================================================================
# test_clock_edge.py    buffered clock edges and the slowest-edge search
# ============================================================================

import threading
import time

import numpy as np
import pytest

from fulcrum import clock_edge, divider as dv, runs

VDD    = 1.2
PERIOD = 1 / 3e9
fF, ps = 1e-15, 1e-12


# ----------------------------------------------------------------------------
# Synthetic steps
# ----------------------------------------------------------------------------

def stepped(passing_up_to, edge_per_fF=2 * ps, base=30 * ps):
    """A trial that divides up to a load and whose edge grows with the load."""
    made = []

    def trial(load):
        made.append(load)
        return load <= passing_up_to, base + edge_per_fF * load / fF
    return trial, made


# ----------------------------------------------------------------------------
# Slowest-edge search
# ----------------------------------------------------------------------------

def test_last_passing_step_is_picked():
    trial, made = stepped(20 * fF)
    load, edge = clock_edge.slowest_edge(trial, (0, 5 * fF, 10 * fF, 20 * fF, 40 * fF, 80 * fF))
    assert load == 20 * fF
    assert edge == pytest.approx(70 * ps, rel=0, abs=1e-15)
    assert made == [0, 5 * fF, 10 * fF, 20 * fF, 40 * fF]


def test_steps_in_either_order_give_the_same_edge():
    loads = (0, 3 * fF, 7 * fF, 19 * fF, 50 * fF)
    rising, _ = stepped(19 * fF)
    falling, made = stepped(19 * fF)
    assert (clock_edge.slowest_edge(rising, loads)
            == clock_edge.slowest_edge(falling, tuple(reversed(loads))))
    assert made == sorted(made)


def test_unequal_steps_stop_at_the_first_failure():
    trial, made = stepped(30 * fF)
    load, _ = clock_edge.slowest_edge(trial, (0, 1 * fF, 25 * fF, 26 * fF, 90 * fF, 100 * fF))
    assert load == 26 * fF and made[-1] == 90 * fF


def test_first_step_that_fails_raises():
    trial, made = stepped(-1.0)
    with pytest.raises(clock_edge.ClockEdgeError, match="first step"):
        clock_edge.slowest_edge(trial, (0, 5 * fF, 10 * fF))
    assert made == [0]


def test_search_that_never_fails_raises():
    trial, _ = stepped(1.0)
    with pytest.raises(clock_edge.ClockEdgeError, match="never reached"):
        clock_edge.slowest_edge(trial, (0, 5 * fF, 10 * fF))


def test_edge_that_does_not_slow_raises():
    def trial(load):
        return True, {0: 30 * ps, 5 * fF: 45 * ps, 10 * fF: 44 * ps}[load]
    with pytest.raises(clock_edge.ClockEdgeError, match="no slower"):
        clock_edge.slowest_edge(trial, (0, 5 * fF, 10 * fF))


@pytest.mark.parametrize("loads", [(0,), (0, 5 * fF, 5 * fF)])
def test_too_few_or_repeated_steps_raise(loads):
    trial, _ = stepped(1.0)
    with pytest.raises(clock_edge.ClockEdgeError, match="distinct"):
        clock_edge.slowest_edge(trial, loads)


# ----------------------------------------------------------------------------
# One step over both MC modes
# ----------------------------------------------------------------------------

def test_slower_edge_of_two_runs_in_both_orders():
    assert clock_edge.worst([(True, 50 * ps), (True, 70 * ps)]) == (True, 70 * ps)
    assert clock_edge.worst([(True, 70 * ps), (True, 50 * ps)]) == (True, 70 * ps)


def test_failing_run_fails_the_step_and_ends_it():
    made = []

    def runs():
        for result in ((True, 50 * ps), (False, None), (True, 60 * ps)):
            made.append(result)
            yield result
    assert clock_edge.worst(runs()) == (False, None)
    assert len(made) == 2
    assert clock_edge.worst([(True, 50 * ps), (False, 90 * ps)]) == (False, 90 * ps)
    assert clock_edge.worst([(False, 40 * ps), (True, 90 * ps)]) == (False, 40 * ps)


def test_step_without_runs_raises():
    with pytest.raises(clock_edge.ClockEdgeError, match="no run"):
        clock_edge.worst([])


# ----------------------------------------------------------------------------
# Clock transitions
# ----------------------------------------------------------------------------

def trapezoid(rise, fall, cycles=8, top=VDD):
    """Clock of straight ramps; rise and fall are 0-100 % ramp times."""
    points = [(0.0, 0.0)]
    for k in range(cycles):
        at = (k + 0.1) * PERIOD
        points += [(at, 0.0), (at + rise, top),
                   (at + PERIOD / 2, top), (at + PERIOD / 2 + fall, 0.0)]
    times, values = zip(*points)
    time = np.arange(0, cycles * PERIOD, 0.1 * ps)
    return time, np.interp(time, times, values)


@pytest.mark.parametrize("rise, fall", [(50 * ps, 100 * ps), (100 * ps, 50 * ps)])
def test_slowest_transition_of_either_sense(rise, fall):
    time, clock = trapezoid(rise, fall)
    seen = clock_edge.slowest_transition(time, clock, VDD, 0.0)
    assert seen == pytest.approx(0.6 * 100 * ps, rel=0, abs=0.2 * ps)


def test_edge_short_of_eighty_percent_fails():
    time, clock = trapezoid(50 * ps, 50 * ps, top=0.79 * VDD)
    with pytest.raises(clock_edge.NoSwing, match="does not reach 80 %"):
        clock_edge.slowest_transition(time, clock, VDD, 0.0)


def test_edge_just_past_eighty_percent_is_read():
    time, clock = trapezoid(50 * ps, 50 * ps, top=0.81 * VDD)
    assert clock_edge.slowest_transition(time, clock, VDD, 0.0) > 0


def test_edge_cut_short_by_the_end_of_the_run_is_left_out():
    time, clock = trapezoid(50 * ps, 90 * ps)
    cut = time < 7.1 * PERIOD + 20 * ps
    seen = clock_edge.slowest_transition(time[cut], clock[cut], VDD, 0.0)
    assert seen == pytest.approx(54 * ps, rel=0, abs=0.2 * ps)


def test_too_few_clock_edges_fail():
    time, clock = trapezoid(50 * ps, 50 * ps, cycles=3)
    with pytest.raises(dv.JudgeError, match="clock edges"):
        clock_edge.slowest_transition(time, clock, VDD, 0.0)


def test_garbled_clock_fails():
    time, clock = trapezoid(50 * ps, 50 * ps)
    clock[500] = np.nan
    with pytest.raises(dv.JudgeError, match="not a number"):
        clock_edge.slowest_transition(time, clock, VDD, 0.0)


@pytest.mark.parametrize("divides", [True, False])
def test_clock_without_a_full_swing_fails_the_step(divides):
    time, clock = trapezoid(50 * ps, 50 * ps, top=0.79 * VDD)
    assert clock_edge.judged(divides, time, clock, VDD, 0.0, "case") == (False, None)


def test_full_swing_keeps_the_division_verdict():
    time, clock = trapezoid(50 * ps, 80 * ps)
    for divides in (True, False):
        ok, edge = clock_edge.judged(divides, time, clock, VDD, 0.0, "case")
        assert ok is divides
        assert edge == pytest.approx(48 * ps, rel=0, abs=0.2 * ps)


def test_garbled_clock_is_an_error_not_a_failing_step():
    time, clock = trapezoid(50 * ps, 50 * ps)
    clock[500] = np.inf
    with pytest.raises(dv.JudgeError, match="not a number"):
        clock_edge.judged(True, time, clock, VDD, 0.0, "case")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_HEADER"):
        clock_edge.main([])


def test_missing_netlist_fails(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", tmp_path / "none.spice"),
                        ("SIGNOFF_VDD", "1.2"), ("SIGNOFF_F_RATED", "3e9"),
                        ("SIGNOFF_F_FLOOR", "5e8"), ("SIGNOFF_DIR", tmp_path / "run")):
        monkeypatch.setenv(name, str(value))
    with pytest.raises(SystemExit, match="missing"):
        clock_edge.main([])


# ----------------------------------------------------------------------------
# Shared runs asked for side by side
# ----------------------------------------------------------------------------

def test_a_shared_run_is_made_once_however_many_ask():
    buffered = clock_edge.Runs(setup=None)
    made = []
    lock = threading.Lock()

    def make():
        with lock:
            made.append(1)
        time.sleep(0.05)
        return {"div3_wn": (True, 50 * ps), "div23": (True, 50 * ps)}
    results = runs.side_by_side(*[lambda: buffered.once(("dividers", "high", 0.0), make)] * 4)
    assert len(made) == 1 and all(result is results[0] for result in results)


@pytest.mark.parametrize("first, second, expected", [
    ((False, None), (True, 60 * ps), (False, None)),
    ((True, 60 * ps), (False, None), (False, None)),
    ((True, 50 * ps), (True, 70 * ps), (True, 70 * ps)),
    ((True, 70 * ps), (True, 50 * ps), (True, 70 * ps)),
])
def test_divider_step_over_both_modes_side_by_side(first, second, expected):
    class Buffered:
        def dividers(self, level, load):
            result = first if level == "high" else second
            return {"div3_wn": result, "div23": result}

        def toggle(self, load):
            return True, 10 * ps
    assert clock_edge.trials(Buffered())["div3_wn"](0.0) == expected
