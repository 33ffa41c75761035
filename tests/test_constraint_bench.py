# ============================================================================
# test_constraint_bench.py    constraint bench: tables, rules, judges, driver
# ============================================================================

import dataclasses
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from fulcrum import cell as cell_description, corners as cn, divider as dv, liberty, runs, spice
from fulcrum import constraint_bench as c

ROOT    = spice.ROOT
CASES   = ROOT / "tests" / "cases"
TABLES  = CASES / "constraint_tables.lib"
VDD     = 1.2
PS      = 1e-12
NS      = 1e-9
TYPICAL = cn.corner("typ_1p20V_25C")


@pytest.fixture(scope="module")
def library():
    return liberty.read(TABLES)


def value(library, kind, edge, related, constrained, cell="DIV_T", pin="MC"):
    return c.constraint_value(library, cell, pin, "CLK", kind, edge, related, constrained)


def reference(related, constrained):
    """The function that both 2x2 tables of constraint_tables.lib hold, in
    seconds, for slews in seconds."""
    r = (related / NS - 0.01) / 0.09
    k = (constrained / NS - 0.01) / 0.04
    corners = {(0, 0): 0.010, (0, 1): 0.020, (1, 0): 0.040, (1, 1): 0.080}
    return NS * sum(entry * (r if i else 1 - r) * (k if j else 1 - k)
                    for (i, j), entry in corners.items())


# ----------------------------------------------------------------------------
# Liberty tables
# ----------------------------------------------------------------------------

def test_scalar_table_holds_at_every_slew(library):
    for related, constrained in ((10 * PS, 10 * PS), (500 * PS, 5 * PS)):
        found = value(library, "setup_falling", "rise", related, constrained)
        assert found == pytest.approx(-40.4609 * PS)


# the four corners of the index, then points in between
@pytest.mark.parametrize("kind, edge", [("setup_falling", "fall"), ("hold_falling", "rise")])
@pytest.mark.parametrize("related, constrained", [
    (10 * PS, 10 * PS), (10 * PS, 50 * PS), (100 * PS, 10 * PS), (100 * PS, 50 * PS),
    (55 * PS, 30 * PS), (32.5 * PS, 40 * PS), (10 * PS, 20 * PS), (91 * PS, 50 * PS)])
def test_two_by_two_table_at_its_corners_and_in_between(library, kind, edge, related,
                                                        constrained):
    assert value(library, kind, edge, related, constrained) == \
        pytest.approx(reference(related, constrained), rel=1e-9)


def test_both_variable_orders_read_the_same_function(library):
    setup = value(library, "setup_falling", "fall", 10 * PS, 50 * PS)
    hold = value(library, "hold_falling", "rise", 10 * PS, 50 * PS)
    assert setup == hold == pytest.approx(20 * PS)
    assert value(library, "hold_falling", "rise", 100 * PS, 10 * PS) == pytest.approx(40 * PS)


def test_one_variable_table(library):
    found = value(library, "recovery_rising", "rise", 55 * PS, 500 * PS, "FLOP_T", "RN")
    assert found == pytest.approx(45 * PS)


@pytest.mark.parametrize("related, constrained", [
    (100.01 * PS, 30 * PS), (9.99 * PS, 30 * PS), (50 * PS, 50.01 * PS), (50 * PS, 9.9 * PS)])
def test_slew_just_outside_the_index_fails(library, related, constrained):
    with pytest.raises(liberty.LibertyError, match="outside the index"):
        value(library, "setup_falling", "fall", related, constrained)


def test_unknown_template_variable_fails(library):
    with pytest.raises(liberty.LibertyError, match="total_output_net_capacitance"):
        value(library, "hold_falling", "fall", 50 * PS, 30 * PS)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="no such Liberty file"):
        liberty.read(tmp_path / "fulcrum_rh_none.lib")


def test_missing_timing_group_fails(library):
    with pytest.raises(liberty.LibertyError, match="no timing group"):
        value(library, "removal_rising", "rise", 50 * PS, 30 * PS, "FLOP_T", "RN")


def test_missing_table_fails(library):
    with pytest.raises(liberty.LibertyError, match="no fall_constraint"):
        value(library, "recovery_rising", "fall", 50 * PS, 30 * PS, "FLOP_T", "RN")


def test_missing_cell_and_pin_fail(library):
    with pytest.raises(liberty.LibertyError, match="no cell DIV23"):
        value(library, "setup_falling", "rise", 50 * PS, 30 * PS, "DIV23")
    with pytest.raises(liberty.LibertyError, match="no pin RN"):
        value(library, "setup_falling", "rise", 50 * PS, 30 * PS, "DIV_T", "RN")


def test_garbled_table_fails():
    library = liberty.read(CASES / "constraint_garbled.lib")
    with pytest.raises(liberty.LibertyError, match="rows of values"):
        value(library, "setup_falling", "rise", 50 * PS, 30 * PS)


def test_max_transition_in_seconds(library):
    assert c.max_transition(library, "DIV_T", "CLK") == pytest.approx(100 * PS)
    with pytest.raises(liberty.LibertyError, match="max_transition"):
        c.max_transition(library, "FLOP_T", "RN")


def test_time_unit():
    text = 'library (unit) {{ time_unit : "{}"; }}'
    assert c.time_unit(liberty.parse(text.format("1ps"))) == pytest.approx(PS)
    assert c.time_unit(liberty.parse(text.format("1ns"))) == pytest.approx(NS)
    with pytest.raises(liberty.LibertyError, match="time_unit"):
        c.time_unit(liberty.parse(text.format("1 fortnight")))


# ----------------------------------------------------------------------------
# Tolerance and arrival
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("published, expected", [
    (0.0, 2 * PS), (39.9 * PS, 2 * PS), (-39.9 * PS, 2 * PS),
    (40.1 * PS, 2.005 * PS), (-40.1 * PS, 2.005 * PS), (100 * PS, 5 * PS)])
def test_tolerance_switches_at_forty_picoseconds(published, expected):
    assert c.tolerance(published) == pytest.approx(expected)


@pytest.mark.parametrize("kind, published, expected, taken", [
    ("setup_falling",   -40.0 * PS,  38.0 * PS, True),
    ("setup_falling",    30.0 * PS, -32.0 * PS, True),
    ("hold_falling",     56.0 * PS,  58.8 * PS, False),
    ("recovery_rising",  35.0 * PS, -37.0 * PS, True),
    ("removal_rising",  -22.0 * PS, -20.0 * PS, False)])
def test_arrival_of_each_kind(kind, published, expected, taken):
    assert c.arrival(kind, published) == pytest.approx(expected)
    assert c.must_take(kind) is taken
    assert c.verdict(kind, "taken") is taken
    assert c.verdict(kind, "not taken") is not taken


def test_unknown_kind_fails():
    with pytest.raises(ValueError, match="nochange_high"):
        c.arrival("nochange_high", 10 * PS)


# ----------------------------------------------------------------------------
# Edge timing
# ----------------------------------------------------------------------------

def test_clock_edges():
    ramp = 20 * PS
    assert c.edge_middle(1, ramp) == pytest.approx(c.CLOCK_START + 10 * PS)
    assert c.edge_middle(10, ramp) - c.edge_middle(9, ramp) == pytest.approx(c.PERIOD / 2)
    assert [c.edge_rises(k) for k in (1, 2, 9, 10)] == [True, False, True, False]
    with pytest.raises(ValueError, match="count from 1"):
        c.edge_middle(0, ramp)


def test_clock_pulse_places_the_falling_edge_half_a_period_later():
    params = c.clock_params(50 * PS)
    falling = params["clk_delay"] + params["clk_ramp"] + params["clk_width"]
    assert falling == pytest.approx(c.CLOCK_START + c.PERIOD / 2)
    with pytest.raises(ValueError, match="does not fit"):
        c.clock_params(c.PERIOD / 2)


@pytest.mark.parametrize("clock_ramp, pin_ramp, at", [
    (16.7 * PS, 16.7 * PS, -37 * PS), (833 * PS, 16.7 * PS, -20 * PS),
    (16.7 * PS, 833 * PS, 58 * PS), (833 * PS, 833 * PS, -37 * PS)])
def test_flop_ramps_start_at_the_lead_and_read_one_nanosecond_later(clock_ramp, pin_ramp, at):
    times = c.flop_times(clock_ramp, pin_ramp, at)
    assert min(times.clock_start, times.pin_start) == pytest.approx(c.LEAD)
    assert (times.pin_start + pin_ramp / 2) - (times.clock_start + clock_ramp / 2) == \
        pytest.approx(at)
    later = max(times.clock_start + clock_ramp, times.pin_start + pin_ramp)
    assert times.read - later == pytest.approx(c.READ_AFTER)


# ----------------------------------------------------------------------------
# TFF_R judge
# ----------------------------------------------------------------------------

def flop_wave(*points, stop=3 * NS):
    """Q as straight lines through (time, share of VDD) points, from 0 V at 0 s."""
    time = np.linspace(0, stop, 3001)
    at, share = zip((0.0, 0.0), *points, (stop, points[-1][1] if points else 0.0))
    return time, VDD * np.interp(time, at, share)


READ = 2.5 * NS


def test_flop_taken():
    time, q = flop_wave((0.5 * NS, 0.0), (0.6 * NS, 1.0))
    assert c.judge_flop(time, q, VDD, READ)[0] == "taken"


def test_flop_not_taken():
    time, q = flop_wave((0.5 * NS, 0.0), (0.6 * NS, 0.1), (0.8 * NS, 0.0))
    assert c.judge_flop(time, q, VDD, READ)[0] == "not taken"


def test_flop_glitch_through_half_counts_as_taken_for_removal():
    time, q = flop_wave((0.5 * NS, 0.0), (0.6 * NS, 0.7), (0.8 * NS, 0.0))
    outcome, level = c.judge_flop(time, q, VDD, READ)
    assert outcome == "glitch" and level < c.CLEAR_LEVEL
    assert not c.verdict("removal_rising", outcome)
    assert not c.verdict("recovery_rising", outcome)


def test_flop_undecided_at_the_read():
    time, q = flop_wave((0.5 * NS, 0.0), (0.6 * NS, 0.5))
    outcome, level = c.judge_flop(time, q, VDD, READ)
    assert outcome == "undecided" and level == pytest.approx(0.5)


def test_flop_read_past_the_run_fails():
    time, q = flop_wave((0.5 * NS, 0.0), (0.6 * NS, 1.0), stop=2 * NS)
    with pytest.raises(dv.JudgeError, match="ends"):
        c.judge_flop(time, q, VDD, READ)


# ----------------------------------------------------------------------------
# DIV23 judge
# ----------------------------------------------------------------------------

EDGE = 4.0 * NS


def y_wave(rises, stop=EDGE + 4 * NS, high=0.4 * NS, edge=10 * PS):
    """Y pulses of high width (at VDD/2) with their 50 % rises at rises."""
    at, level = [0.0], [0.0]
    for rise in rises:
        at += [rise - edge / 2, rise + edge / 2, rise + high - edge / 2, rise + high + edge / 2]
        level += [0.0, VDD, VDD, 0.0]
    at.append(stop)
    level.append(0.0)
    time = np.arange(0.0, stop + PS / 2, PS)
    return time, np.interp(time, at, level)


def judge_y(rises, old=3, new=2, **wave):
    time, y = y_wave(rises, **wave)
    return c.judge_divider(time, y, VDD, EDGE, c.PERIOD, old, new)


def test_divider_taken_and_not_taken():
    first = EDGE + 0.3 * NS
    outcome, periods = judge_y([first, first + 2 * NS])
    assert outcome == "taken" and periods == pytest.approx(2.0, abs=1e-3)
    outcome, periods = judge_y([first, first + 3 * NS])
    assert outcome == "not taken" and periods == pytest.approx(3.0, abs=1e-3)


def test_divider_falling_mc_leaves_ratio_two():
    first = EDGE + 0.3 * NS
    assert judge_y([first, first + 3 * NS], old=2, new=3)[0] == "taken"
    assert judge_y([first, first + 2 * NS], old=2, new=3)[0] == "not taken"


@pytest.mark.parametrize("later", [2.4, 2.6, 1.7, 3.3])
def test_divider_period_between_ratios_is_a_miss_for_both(later):
    first = EDGE + 0.3 * NS
    outcome, periods = judge_y([first, first + later * NS])
    assert outcome == "neither" and periods == pytest.approx(later, abs=1e-3)
    assert not c.verdict("setup_falling", outcome)
    assert not c.verdict("hold_falling", outcome)


def test_divider_without_a_second_rise_is_neither():
    assert judge_y([EDGE + 0.3 * NS]) == ("neither", None)


def test_divider_rise_late_past_half_a_period_fails():
    with pytest.raises(dv.JudgeError, match="half a period"):
        judge_y([EDGE + 0.55 * NS, EDGE + 2.55 * NS])


def test_divider_rise_before_the_edge_is_not_counted():
    with pytest.raises(dv.JudgeError, match="half a period"):
        judge_y([EDGE - 0.2 * NS, EDGE + 1.8 * NS])


def test_divider_run_too_short_for_the_longest_period_fails():
    first = EDGE + 0.3 * NS
    with pytest.raises(dv.JudgeError, match="longest Y period"):
        judge_y([first, first + 2 * NS], stop=first + 3 * NS)


@pytest.mark.parametrize("damage", ["nan", "shape", "backwards", "one point"])
def test_garbled_waveform_fails(damage):
    time, y = y_wave([EDGE + 0.3 * NS, EDGE + 2.3 * NS])
    if damage == "nan":
        y[1000] = np.nan
    elif damage == "shape":
        y = y[:-1]
    elif damage == "backwards":
        time[1000], time[1001] = time[1001], time[1000]
    else:
        time, y = time[:1], y[:1]
    with pytest.raises(dv.JudgeError):
        c.judge_divider(time, y, VDD, EDGE, c.PERIOD, 3, 2)
    with pytest.raises(dv.JudgeError):
        c.judge_flop(time, y, VDD, 1 * NS)


# ----------------------------------------------------------------------------
# Cases and run settings
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def cells_library():
    return liberty.read(CASES / "constraint_cells.lib")


@pytest.fixture(scope="module")
def descriptions():
    return {cell: cell_description.load(path) for cell, path in c.CELLS.items()}


def test_cases_cover_both_ends_of_every_slew(cells_library, descriptions):
    div23 = c.cases_of(cells_library, "DIV23", c.div23_constraint(descriptions["DIV23"]),
                       ("rise", "fall"))
    tff_r = c.cases_of(cells_library, "TFF_R", c.tff_r_constraint(descriptions["TFF_R"]),
                       ("rise",), (c.FLOP_CLOCK_SLEW,))
    assert len(div23) == 16 and len(tff_r) == 12
    assert sorted({case.clock_slew for case in div23}) == pytest.approx([10 * PS, 128 * PS])
    assert sorted({case.pin_slew for case in div23}) == pytest.approx([10 * PS, 30 * PS])
    assert sorted({case.clock_slew for case in tff_r}) == \
        pytest.approx([10 * PS, 100 * PS, 500 * PS])
    assert len({case.name for case in div23 + tff_r}) == 28
    setup = next(case for case in div23 if case.kind == "setup_falling" and case.edge == "rise")
    assert setup.arrival == pytest.approx(40.4609 * PS - 2.0230 * PS, abs=1e-3 * PS)


def test_slew_above_max_transition_fails(cells_library, descriptions):
    with pytest.raises(liberty.LibertyError, match="below a slew"):
        c.cases_of(cells_library, "DIV23", c.div23_constraint(descriptions["DIV23"]),
                   ("rise",), (200 * PS,))


def template_names(cell):
    body = Path(c.TEMPLATES[cell]).read_text()
    return {name for braces in re.findall(r"\{([^}]*)\}", body)
            for name in re.findall(r"[A-Za-z_]\w*", braces)}


def make_case(cell, pin, edge, kind, clock_slew, pin_slew, published):
    return c.Case(cell, pin, "CLK", edge, kind, clock_slew, pin_slew, published,
                  c.arrival(kind, published))


@pytest.mark.parametrize("edge, old, new, sampled", [("rise", 3, 2, 10), ("fall", 2, 3, 8)])
def test_div23_setting(descriptions, edge, old, new, sampled):
    case = make_case("DIV23", "MC", edge, "setup_falling", 128 * PS, 30 * PS, -40 * PS)
    run = c.div23_setting(case, descriptions["DIV23"], VDD)
    assert set(run.params) == template_names("DIV23")
    assert (run.old, run.new) == (old, new)
    clock_ramp, pin_ramp = 128 * PS / 0.6, 30 * PS / 0.6
    assert run.previous == pytest.approx(c.edge_middle(sampled - 1, clock_ramp))
    middle = run.params["mc_start"] + pin_ramp / 2
    assert middle - c.edge_middle(sampled, clock_ramp) == pytest.approx(case.arrival)
    assert run.params["mc_v0"] == (VDD if edge == "fall" else 0.0)
    assert run.stop >= run.previous + (max(old, new) + 0.5) * c.PERIOD


def test_tff_r_setting():
    case = make_case("TFF_R", "RN", "rise", "removal_rising", 500 * PS, 10 * PS, -22 * PS)
    params, times = c.tff_r_setting(case, VDD)
    assert set(params) == template_names("TFF_R")
    assert params["clk_ramp"] == pytest.approx(500 * PS / 0.6)
    assert params["rn_start"] + params["rn_ramp"] / 2 - times.edge == pytest.approx(-20 * PS)


def test_start_state_sets_inner_nodes_only(descriptions):
    description = descriptions["DIV23"]
    nodes = c.start_nodes(description, {"Q1B": "vdd", "X1": "0", "CLK": "0"}, VDD)
    assert nodes == {"xdut.q1b": VDD, "xdut.x1": 0.0}
    with pytest.raises(ValueError, match="clock low"):
        c.start_nodes(description, {"Q1B": "vdd", "CLK": "vdd"}, VDD)


# ----------------------------------------------------------------------------
# Pulse widths
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("pin, level, slew, expected", [
    ("CLK", "high", 10 * PS, 100 * PS), ("CLK", "high", 300 * PS, 250 * PS),
    ("CLK", "low", 100 * PS, 180 * PS), ("CLK", "low", 500 * PS, 400 * PS),
    ("RN", "low", 10 * PS, 213.6 * PS), ("RN", "low", 500 * PS, 213.6 * PS)])
def test_pulse_value_at_the_pins_slew(cells_library, pin, level, slew, expected):
    assert c.pulse_value(cells_library, "TFF_R", pin, level, slew) == \
        pytest.approx(expected, rel=1e-9)


def test_pulse_value_that_is_not_published_fails(cells_library):
    with pytest.raises(liberty.LibertyError, match="no rise_constraint"):
        c.pulse_value(cells_library, "TFF_R", "RN", "high", 10 * PS)
    with pytest.raises(liberty.LibertyError, match="no timing group"):
        c.pulse_value(cells_library, "DIV23", "CLK", "high", 10 * PS)
    with pytest.raises(ValueError, match="high or low"):
        c.pulse_value(cells_library, "TFF_R", "CLK", "middle", 10 * PS)
    with pytest.raises(liberty.LibertyError, match="outside the index"):
        c.pulse_value(cells_library, "TFF_R", "CLK", "high", 501 * PS)


def test_pulse_cases_of_tff_r(cells_library, descriptions):
    cases = c.pulse_cases(cells_library, descriptions["TFF_R"])
    assert [(case.pin, case.level, case.clock_level) for case in cases[:8:3]] == \
        [("CLK", "high", None), ("CLK", "low", None), ("RN", "low", 1)]
    assert len(cases) == 12
    assert sorted({case.slew for case in cases}) == pytest.approx([10 * PS, 100 * PS, 500 * PS])
    clear = [case for case in cases if case.pin == "RN"]
    assert sorted(case.clock_level for case in clear) == [0, 0, 0, 1, 1, 1]
    assert len({case.name for case in cases}) == 12
    high = cases[1]
    assert (high.slew, high.value) == (pytest.approx(100 * PS), pytest.approx(150 * PS))
    assert high.width == pytest.approx(157.5 * PS)


def test_pulse_the_bench_cannot_apply_fails(cells_library, descriptions):
    description = descriptions["TFF_R"]
    odd = dataclasses.replace(description, pulses=[cell_description.Pulse("RN", ("high",))])
    with pytest.raises(ValueError, match="no high pulse on RN"):
        c.pulse_cases(cells_library, odd)
    with pytest.raises(ValueError, match="no \\[ff\\]"):
        c.pulse_cases(cells_library, dataclasses.replace(description, ff=None))


def crossings_of(points, level):
    """Times, in order, at which the straight lines through points cross level."""
    at, volts = zip(*points)
    time = np.linspace(at[0], at[-1], 200001)
    value = np.interp(time, at, volts)
    return sorted(np.concatenate([dv.crossings(time, value, level, rising)
                                  for rising in (True, False)]))


@pytest.mark.parametrize("width, ramp, reached", [
    (200 * PS, 100 * PS, VDD), (100 * PS, 100 * PS, VDD), (200 * PS, 800 * PS, 0.625 * VDD)],
    ids=["wider-than-ramp", "equal-to-ramp", "turned-back"])
def test_pulse_points_cross_halfway_width_apart(width, ramp, reached):
    points = c.pulse_points(1 * NS, width, ramp, 0.0, VDD)
    assert len(points) == 4 and points[0] == (1 * NS, 0.0)
    assert max(volts for _, volts in points) == pytest.approx(reached)
    assert points[-1] == pytest.approx((1 * NS + width + ramp, 0.0))
    first, second = crossings_of(points, VDD / 2)
    assert second - first == pytest.approx(width)
    assert first == pytest.approx(1 * NS + ramp / 2)


def test_low_pulse_points_turn_back_from_vdd():
    points = c.pulse_points(1 * NS, 200 * PS, 800 * PS, VDD, 0.0)
    assert min(volts for _, volts in points) == pytest.approx(0.375 * VDD)
    first, second = crossings_of(points, VDD / 2)
    assert second - first == pytest.approx(200 * PS)


@pytest.mark.parametrize("width, ramp", [(0.0, 100 * PS), (-5 * PS, 100 * PS), (100 * PS, 0.0)])
def test_pulse_points_need_a_width_and_a_ramp(width, ramp):
    with pytest.raises(ValueError, match="pulse of"):
        c.pulse_points(1 * NS, width, ramp, 0.0, VDD)


def test_padded_holds_the_last_level_past_the_end():
    points = c.padded([(0.0, 0.0), (1 * NS, VDD)], 4, 2 * NS)
    assert points[2:] == [(2 * NS + 1 * PS, VDD), (2 * NS + 2 * PS, VDD)]
    with pytest.raises(ValueError, match="holds 1"):
        c.padded([(0.0, 0.0), (1 * NS, VDD)], 1, 2 * NS)
    with pytest.raises(ValueError, match="back in time"):
        c.padded([(0.0, 0.0), (1 * NS, VDD), (0.5 * NS, 0.0)], 4, 2 * NS)
    with pytest.raises(ValueError, match="past the run's end"):
        c.padded([(0.0, 0.0), (3 * NS, VDD)], 4, 2 * NS)


def pulse_case(pin="CLK", level="high", clock_level=None, slew=500 * PS, value=300 * PS):
    return c.PulseCase("TFF_R", pin, level, clock_level, slew, value)


PULSE_KINDS = [("CLK", "high", None), ("CLK", "low", None), ("RN", "low", 1), ("RN", "low", 0)]


@pytest.mark.parametrize("pin, level, clock_level", PULSE_KINDS,
                         ids=["clk-high", "clk-low", "rn-clk-high", "rn-clk-low"])
@pytest.mark.parametrize("slew", [10 * PS, 500 * PS], ids=["10ps", "500ps"])
def test_pulse_run_applies_the_width_and_reads_between_edges(pin, level, clock_level, slew):
    case = pulse_case(pin, level, clock_level, slew)
    run = c.pulse_run(case, VDD)
    pulsed = run.clock if pin == "CLK" else run.clear
    count = c.CLOCK_PULSES if pin == "CLK" else 1
    middles = crossings_of(list(pulsed), VDD / 2)
    first = 1 if (pin, level) == ("CLK", "low") or pin == "RN" else 0
    widths = np.diff(middles[first:])[::2]
    assert len(widths) == count
    assert widths == pytest.approx([case.width] * count)
    assert list(run.reads) == sorted(run.reads) and run.stop > run.reads[-1]
    edges = [t for points in (run.clock, run.clear) for t, _ in points[1:]]
    for read in run.reads:
        assert min(abs(read - t) for t in edges) >= c.STOP_AFTER_READ - 1e-15
    assert len(run.clock) <= c.POINTS["c"] and len(run.clear) <= c.POINTS["r"]
    if pin == "CLK":
        toggles = c.CLOCK_PULSES + (level == "low")
        assert run.changes == toggles
        assert run.levels[-1] == toggles % 2
    else:
        assert run.levels[-2:] == (0, 1) and run.changes == 3


def test_pulse_params_fill_the_deck():
    body = Path(c.PULSE_DECK).read_text()
    names = {name for braces in re.findall(r"\{([^}]*)\}", body)
             for name in re.findall(r"[A-Za-z_]\w*", braces)}
    for kind in PULSE_KINDS:
        run = c.pulse_run(pulse_case(*kind), VDD)
        assert set(c.pulse_params(run, VDD)) == names


def q_wave(levels, reads, stop=None, glitch=None):
    """Q that moves between reads to each level, with a glitch at glitch."""
    stop = stop or reads[-1] + 50 * PS
    at, share = [0.0], [0.0]
    previous = 0.0
    for read, level in zip(reads, levels):
        at += [read - 0.6 * NS, read - 0.5 * NS]
        share += [previous, level]
        previous = level
    at.append(stop)
    share.append(previous)
    time = np.arange(0.0, stop, PS)
    q = VDD * np.interp(time, at, share)
    if glitch is not None:
        q[(time > glitch) & (time < glitch + 50 * PS)] = VDD - q[time > glitch][0]
    return time, q


READS = (1 * NS, 2 * NS, 3 * NS, 4 * NS)


def test_pulse_judge_passes_every_change():
    time, q = q_wave((0, 1, 0, 1), READS)
    ok, happened = c.judge_pulses(time, q, VDD, READS, (0, 1, 0, 1), 3)
    assert ok and "4 of 4 at their rail, 3 of 3 changes" in happened


def test_pulse_judge_misses_a_toggle():
    time, q = q_wave((0, 1, 1, 0), READS)
    ok, happened = c.judge_pulses(time, q, VDD, READS, (0, 1, 0, 1), 3)
    assert not ok and "2 of 4 at their rail" in happened


def test_pulse_judge_misses_a_glitch_between_reads():
    time, q = q_wave((0, 1, 0, 1), READS, glitch=3.2 * NS)
    ok, happened = c.judge_pulses(time, q, VDD, READS, (0, 1, 0, 1), 3)
    assert not ok and "4 of 4 at their rail, 5 of 3 changes" in happened


@pytest.mark.parametrize("last, want, ok", [(0.89, 1, False), (0.91, 1, True),
                                             (0.11, 0, False), (0.09, 0, True)],
                         ids=["high-short", "high-at-rail", "low-short", "low-at-rail"])
def test_pulse_judge_needs_each_level_within_a_tenth_of_its_rail(last, want, ok):
    levels = (0, 1, 1 - want, last)
    time, q = q_wave(levels, READS)
    changes = sum(1 for a, b in zip((0,) + levels, levels) if (a > 0.5) != (b > 0.5))
    assert c.judge_pulses(time, q, VDD, READS, (0, 1, 1 - want, want), changes)[0] is ok


def test_pulse_judge_of_garbled_input_fails():
    time, q = q_wave((0, 1, 0, 1), READS)
    with pytest.raises(dv.JudgeError, match="ends"):
        c.judge_pulses(time[:2000], q[:2000], VDD, READS, (0, 1, 0, 1), 3)
    with pytest.raises(dv.JudgeError, match="wanted levels"):
        c.judge_pulses(time, q, VDD, READS, (0, 1, 0), 3)
    with pytest.raises(dv.JudgeError, match="wanted levels"):
        c.judge_pulses(time, q, VDD, (), (), 0)
    q[100] = np.nan
    with pytest.raises(dv.JudgeError, match="not a number"):
        c.judge_pulses(time, q, VDD, READS, (0, 1, 0, 1), 3)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def environment(monkeypatch, tmp_path, corner="typ_1p20V_25C",
                liberty_path=str(CASES / "constraint_cells.lib")):
    header = cn.write_header(TYPICAL, tmp_path)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    values = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
              "SIGNOFF_VDD": "1.2", "SIGNOFF_F_RATED": "3e9", "SIGNOFF_F_FLOOR": "5e8",
              "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_CORNER": corner}
    for name, setting in values.items():
        monkeypatch.setenv(name, setting)
    monkeypatch.setattr(c, "LIBERTY", liberty_path)


def test_missing_corner_fails(monkeypatch, tmp_path):
    environment(monkeypatch, tmp_path)
    monkeypatch.delenv("SIGNOFF_CORNER")
    with pytest.raises(SystemExit, match="SIGNOFF_CORNER"):
        c.main([])


def test_missing_liberty_of_the_corner_fails(monkeypatch, tmp_path, capsys):
    environment(monkeypatch, tmp_path, corner="none_1p00V_0C",
                liberty_path=str(tmp_path / "fulcrum_rh_{corner}.lib"))
    assert c.main([]) == 1
    assert "fulcrum_rh_none_1p00V_0C.lib: no such Liberty file" in capsys.readouterr().err


def test_committed_liberty_path_names_the_corner():
    assert c.LIBERTY.format(corner="slow_1p08V_125C") == \
        "views/lib/fulcrum_rh_slow_1p08V_125C.lib"


@pytest.mark.parametrize("wave", ["div23_garbled_wave.txt", "short"])
def test_garbled_or_short_output_fails(monkeypatch, tmp_path, capsys, wave):
    environment(monkeypatch, tmp_path)

    def run(folder, deck):
        Path(folder).mkdir(parents=True, exist_ok=True)
        target = Path(folder) / "wave.txt"
        if wave == "short":
            target.write_text("time v(clk) v(mc) v(y) v(rn) v(q)\n"
                              "0 0 0 0 0 0\n1e-10 0 0 0 0 0\n")
        else:
            shutil.copy(CASES / wave, target)
        return ""
    monkeypatch.setattr(spice, "run", run)
    assert c.main([]) == 1
    captured = capsys.readouterr()
    assert "constraint_bench:" in captured.err
    assert "_misses" not in captured.out


def test_every_run_has_a_folder_of_its_own(cells_library, descriptions):
    assert runs.WORKERS == 2
    names = [case.name for case in
             c.cases_of(cells_library, "DIV23", c.div23_constraint(descriptions["DIV23"]),
                        ("rise", "fall"))]
    assert len(names) == len(set(names))
