# ============================================================================
# test_characterise.py    measurements, inputs and ngspice session of Liberty
# ============================================================================

import re
from pathlib import Path

import numpy as np
import pytest

from fulcrum import characterise as ch, liberty, spice

VDD   = 1.2
STEP  = 1e-12
TYP   = "typ_1p20V_25C"
CASES = Path(__file__).resolve().parent / "cases"

DIVIDER_DECK = """* resistive divider for the session test
v1 top 0 1.2
r1 top mid 1k
r2 mid 0 3k
.end
"""


# ----------------------------------------------------------------------------
# Synthetic waveforms
# ----------------------------------------------------------------------------

def ramp(time, start, duration, rising=True, top=VDD):
    """Straight ramp between 0 and top, flat on either side."""
    share = np.clip((time - start) / duration, 0.0, 1.0)
    return top * share if rising else top * (1.0 - share)


def edge_pair(stop, out_rising=True):
    """Input rising from 100 ps in 100 ps; output switching from 300 ps in 200 ps."""
    time = np.arange(0.0, stop + STEP / 2, STEP)
    related = ramp(time, 100e-12, 100e-12)
    out = ramp(time, 300e-12, 200e-12, rising=out_rising)
    return time, related, out


# ----------------------------------------------------------------------------
# Delay and slew
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("out_rising", [True, False], ids=["rise", "fall"])
def test_transition_cut_off_by_the_run_end_fails(out_rising):
    # the run ends at 400 ps, with the output half way through its ramp
    time, related, out = edge_pair(400e-12, out_rising)
    far = ch.HIGH * VDD if out_rising else ch.LOW * VDD
    with pytest.raises(ch.CharacteriseError, match="simulation ends"):
        ch.crossing(time, out, far, out_rising, 0.0)
    with pytest.raises(ch.CharacteriseError):
        ch.delay_and_slew(time, related, out, VDD, True, out_rising, 0.0)


def test_output_stalled_below_80_percent_fails():
    time, related, _ = edge_pair(1e-9)
    out = ramp(time, 300e-12, 200e-12, top=0.7 * VDD)
    with pytest.raises(ch.CharacteriseError, match="rise through 0.96"):
        ch.delay_and_slew(time, related, out, VDD, True, True, 0.0)


@pytest.mark.parametrize("out_rising", [True, False], ids=["rise", "fall"])
def test_completed_ramp_gives_hand_delay_and_slew(out_rising):
    # 50 % points at 150 ps and 400 ps; 20 % and 80 % at 340 ps and 460 ps
    time, related, out = edge_pair(1e-9, out_rising)
    delay, slew = ch.delay_and_slew(time, related, out, VDD, True, out_rising, 0.0)
    assert delay == pytest.approx(250e-12, abs=0.1e-12)
    assert slew == pytest.approx(120e-12, abs=0.1e-12)


def test_crossing_ignores_edges_before_the_start():
    time = np.arange(0.0, 1e-9 + STEP / 2, STEP)
    pulse = ramp(time, 100e-12, 100e-12) - ramp(time, 300e-12, 100e-12)
    second = pulse + ramp(time, 600e-12, 100e-12)
    first = ch.crossing(time, second, VDD / 2, True, 0.0)
    later = ch.crossing(time, second, VDD / 2, True, 400e-12)
    assert first == pytest.approx(150e-12, abs=0.1e-12)
    assert later == pytest.approx(650e-12, abs=0.1e-12)


# ----------------------------------------------------------------------------
# Charge
# ----------------------------------------------------------------------------

def test_charge_of_a_constant_current():
    # a source delivering 2 uA reads -2 uA in ngspice
    time = np.linspace(0.0, 5e-9, 501)
    current = np.full_like(time, -2e-6)
    # set abs=0, because approx otherwise accepts anything within 1e-12 of 4e-15
    whole = ch.charge(time, current, 1e-9, 3e-9)
    between_samples = ch.charge(time, current, 1.0005e-9, 2.0005e-9)
    assert whole == pytest.approx(4e-15, rel=1e-9, abs=0)
    assert between_samples == pytest.approx(2e-15, rel=1e-9, abs=0)


@pytest.mark.parametrize("start, stop", [(-1e-12, 3e-9), (1e-9, 5.1e-9), (6e-9, 7e-9)],
                         ids=["before", "past-the-end", "after"])
def test_charge_outside_the_run_fails(start, stop):
    time = np.linspace(0.0, 5e-9, 501)
    current = np.full_like(time, -2e-6)
    with pytest.raises(ch.CharacteriseError, match="outside the run"):
        ch.charge(time, current, start, stop)


# ----------------------------------------------------------------------------
# Constraint search
# ----------------------------------------------------------------------------

def test_search_without_a_passing_point_fails():
    with pytest.raises(ch.CharacteriseError, match="no passing point"):
        ch.bisect_constraint(lambda t: False, 100e-12, 0.0)


def test_search_whose_failing_end_passes_fails():
    with pytest.raises(ch.CharacteriseError, match="never failed"):
        ch.bisect_constraint(lambda t: True, 100e-12, 0.0)


# Both limits are reached within 1 ps only at the seventh step, so a shorter
# search fails the test.
@pytest.mark.parametrize("passing, failing, limit, passes", [
    (100e-12, 0.0,     36.1e-12, lambda t: t >= 36.1e-12),
    (0.0,     100e-12, 62.3e-12, lambda t: t <= 62.3e-12),
], ids=["passing-above", "passing-below"])
def test_search_finds_the_limit_within_1_ps(passing, failing, limit, passes):
    calls = []

    def counted(t):
        calls.append(t)
        return passes(t)

    found = ch.bisect_constraint(counted, passing, failing)
    assert passes(found)
    assert abs(found - limit) <= 1e-12
    # two end checks, then the steps
    assert len(calls) - 2 <= 7


# ----------------------------------------------------------------------------
# Side states
# ----------------------------------------------------------------------------

def test_slowest_in_both_orders():
    low, high = (("B", 0),), (("B", 1),)
    assert ch.slowest({low: 30e-12, high: 45e-12}) == high
    assert ch.slowest({high: 45e-12, low: 30e-12}) == high


def test_slowest_of_nothing_fails():
    with pytest.raises(ch.CharacteriseError, match="no side state"):
        ch.slowest({})


def truth(function, names):
    rows = []
    for number in range(2 ** len(names)):
        values = {name: (number >> k) & 1 for k, name in enumerate(names)}
        rows.append(ch.evaluate(function, values))
    return rows


def test_liberty_functions():
    # rows count up with the first name as the lowest bit
    assert truth("!A", ["A"]) == [1, 0]
    assert truth("A & B", ["A", "B"]) == [0, 0, 0, 1]
    assert truth("!(A | B)", ["A", "B"]) == [1, 0, 0, 0]
    assert truth("N1 & (CLK | !N2)", ["N1", "CLK", "N2"]) == [0, 1, 0, 1, 0, 0, 0, 1]
    assert truth("A | B & C", ["A", "B", "C"]) == [0, 1, 0, 1, 0, 1, 1, 1]


@pytest.mark.parametrize("function, message", [
    ("A & ",      "ends early"),
    ("(A | B",    "open parenthesis"),
    ("A B",       "extra text"),
    ("A + B",     "can't read"),
    ("A & C",     "names C"),
], ids=["dangling", "unclosed", "juxtaposed", "plus", "unknown-name"])
def test_garbled_functions_fail(function, message):
    with pytest.raises(ch.CharacteriseError, match=message):
        ch.evaluate(function, {"A": 1, "B": 0})


def test_side_states():
    assert ch.side_states("!(A & B)", "A", ["A", "B"]) == [{"B": 1}]
    assert ch.side_states("!(A | B)", "B", ["A", "B"]) == [{"A": 0}]
    assert ch.side_states("!A", "A", ["A"]) == [{}]


# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------

def test_missing_netlist_is_named(tmp_path):
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    message = re.escape(f"missing extracted netlist {extracted / 'INV_X1.spice'}")
    with pytest.raises(ch.CharacteriseError, match=message):
        ch.characterise_corner(TYP, ["INV_X1"], extracted, tmp_path / "views",
                               tmp_path / "work")
    assert not (tmp_path / "work").exists()


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(ch.CharacteriseError, match=f"unknown corner 'nokit'; known: {TYP}"):
        ch.characterise_corner("nokit", ["INV_X1"], tmp_path, tmp_path, tmp_path)


def test_unknown_corner_on_the_command_line(capsys):
    assert ch.main(["--corners", "nokit"]) != 0
    assert "unknown corner 'nokit'" in capsys.readouterr().err


def test_printed_values_read_the_session_text():
    text = ("ngspice 12 -> print i(vsup_inv_x1)\n"
            "i(vsup_inv_x1) = -1.234500000e-09\n"
            "ngspice 13 -> print i(VIN_INV_X1_A)\n"
            "i(vin_inv_x1_a) = 2.0e-12\n")
    values = ch.printed_values(text, ["i(vsup_inv_x1)", "i(VIN_INV_X1_A)"])
    assert values == {"i(vsup_inv_x1)": -1.2345e-9, "i(VIN_INV_X1_A)": 2.0e-12}


def test_garbled_print_fails():
    with pytest.raises(ch.CharacteriseError, match="not a number"):
        ch.printed_values("i(vsup_inv_x1) = 1.2e-9x\n", ["i(vsup_inv_x1)"])


def test_missing_print_fails():
    with pytest.raises(ch.CharacteriseError, match=r"did not print i\(vin_inv_x1_a\)"):
        ch.printed_values("i(vsup_inv_x1) = 1.2e-9\n", ["i(vsup_inv_x1)", "i(vin_inv_x1_a)"])


def test_check_log():
    ch.check_log("No. of Data Rows : 1\nv(mid) = 9.0e-01\n", "clean")
    with pytest.raises(spice.SpiceError, match="no such device"):
        ch.check_log("ngspice 4 -> alter r9 = 1k\nError: no such device or model name r9\n",
                     "broken")


def test_lef_area(tmp_path):
    lef = tmp_path / "INV_X1.lef"
    lef.write_text("MACRO INV_X1\n  CLASS CORE ;\n  SIZE 1.44 BY 5.04 ;\nEND INV_X1\n")
    assert ch.lef_area(lef) == pytest.approx(1.44 * 5.04)


def test_lef_area_missing_file(tmp_path):
    with pytest.raises(ch.CharacteriseError, match="missing LEF view"):
        ch.lef_area(tmp_path / "INV_X1.lef")


def test_lef_area_without_size(tmp_path):
    lef = tmp_path / "INV_X1.lef"
    lef.write_text("MACRO INV_X1\n  CLASS CORE ;\nEND INV_X1\n")
    with pytest.raises(ch.CharacteriseError, match="no SIZE line"):
        ch.lef_area(lef)


def test_start_levels():
    assert ch.level("vdd", VDD) == VDD
    assert ch.level("0", VDD) == 0.0
    with pytest.raises(ch.CharacteriseError, match="neither vdd nor a number"):
        ch.level("high", VDD)


# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

def test_clock_edges_and_ramps():
    slew, phase = 30e-12, 200e-12
    points, starts = ch.clock_points(0.0, 4, slew, phase, VDD)
    assert starts == pytest.approx([50e-12, 250e-12, 450e-12, 650e-12], abs=1e-15)
    assert points[0] == (0.0, 0.0)
    for n, at in enumerate(starts, start=1):
        (t0, before), (t1, after) = points[2 * n - 1], points[2 * n]
        assert t0 == pytest.approx(at, abs=1e-15)
        assert t1 - t0 == pytest.approx(slew / 0.6, abs=1e-15)
        assert (before, after) == ((0.0, VDD) if n % 2 else (VDD, 0.0))


def test_clock_starting_high_falls_first():
    points, _ = ch.clock_points(VDD, 2, 30e-12, 200e-12, VDD)
    assert [value for _, value in points] == [VDD, VDD, 0.0, 0.0, VDD]


def test_clock_ramp_filling_the_phase_fits():
    points, _ = ch.clock_points(0.0, 2, 0.6 * 200e-12, 200e-12, VDD)
    assert points[2][0] == pytest.approx(points[3][0], abs=1e-15)


def test_clock_ramp_longer_than_the_phase_fails():
    with pytest.raises(ch.CharacteriseError, match="does not fit"):
        ch.clock_points(0.0, 4, 0.2e-9, 0.3e-9, VDD)


def test_clock_axis():
    axis = ch.clock_axis(100e-12)
    assert len(axis) == 5
    assert axis[0] == pytest.approx(10e-12, abs=1e-15)
    assert axis[-1] == pytest.approx(100e-12, abs=1e-15)
    assert all(later > earlier for earlier, later in zip(axis, axis[1:]))


def test_clock_axis_near_its_first_point_still_increases():
    axis = ch.clock_axis(12e-12)
    assert all(later > earlier for earlier, later in zip(axis, axis[1:]))


@pytest.mark.parametrize("limit", [10e-12, 5e-12], ids=["at-10ps", "below-10ps"])
def test_clock_axis_without_room_fails(limit):
    with pytest.raises(ch.CharacteriseError, match="not above the axis"):
        ch.clock_axis(limit)


@pytest.mark.parametrize("edges", [(200e-12, 160e-12), (160e-12, 200e-12)],
                         ids=["slower-mode-first", "slower-mode-last"])
def test_divider_slews_end_at_the_clock_limit(edges):
    limit, axis = ch.divider_slews(list(edges))
    assert limit == pytest.approx(128e-12, rel=1e-12, abs=0)
    assert axis[-1] == limit
    assert max(axis) <= limit
    assert axis[-2] < 0.8 * 128e-12


def test_divider_slews_without_a_proven_edge_fail():
    with pytest.raises(ch.CharacteriseError, match="no mode proved a clock edge"):
        ch.divider_slews([])


# ----------------------------------------------------------------------------
# ngspice session
# ----------------------------------------------------------------------------

def test_session_reads_an_operating_point(tmp_path):
    session = ch.Session(tmp_path / "divider", DIVIDER_DECK)
    try:
        printed = session.command("op", "print v(mid)", "print i(v1)")
        values = ch.printed_values(printed, ["v(mid)", "i(v1)"])
        assert values["v(mid)"] == pytest.approx(0.9, rel=1e-6)
        assert values["i(v1)"] == pytest.approx(-0.3e-3, rel=1e-6)
        with pytest.raises(spice.SpiceError, match="no such device"):
            session.command("alter r9 = 1k")
    finally:
        session.close()
    assert session.process.returncode == 0


def test_session_selects_each_circuit(tmp_path):
    decks = {"quarter": DIVIDER_DECK.replace("* resistive", "* quarter resistive"),
             "half": DIVIDER_DECK.replace("* resistive", "* half resistive").replace("3k", "1k")}
    session = ch.Session(tmp_path / "two", decks)
    try:
        for name, expected in (("quarter", 0.9), ("half", 0.6), ("quarter", 0.9)):
            session.select(name)
            printed = session.command("op", "print v(mid)", "destroy all")
            assert ch.printed_values(printed, ["v(mid)"])["v(mid)"] == \
                pytest.approx(expected, rel=1e-6)
        with pytest.raises(spice.SpiceError, match="no circuit third"):
            session.select("third")
    finally:
        session.close()


def test_session_reports_an_interrupting_error_at_once(tmp_path, monkeypatch):
    monkeypatch.setattr(ch, "COMMAND_WAIT", 5)
    session = ch.Session(tmp_path / "divider", DIVIDER_DECK)
    try:
        with pytest.raises(spice.SpiceError, match="missing.sp|interrupted"):
            session.command("source missing.sp")
    finally:
        session.close()


# ----------------------------------------------------------------------------
# Pin limits in Liberty
# ----------------------------------------------------------------------------

def test_pin_limits_are_the_table_ends():
    """An input may not be driven slower, nor an output loaded more, than its
    tables reach."""
    description = ch.cell_description.load(ch.ROOT / "cells" / "INV_X1" / "INV_X1.toml")
    loads = tuple(step * 3.2e-15 for step in ch.LOAD_STEPS)
    result = {"vdd": VDD, "loads": loads, "arcs": [], "leakage": {(("A", 0),): 1e-11},
              "capacitance": {"A": {"rise": 3.2e-15, "fall": 3.3e-15}},
              "max_transition": {"A": ch.SLEWS[-1]}}
    text = "\n".join(ch.cell_group(description, result, 7.2576))
    assert "max_transition : 0.5;" in text
    assert "max_capacitance : 0.0512;" in text


# ----------------------------------------------------------------------------
# Clock limit of a divider
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("edges", [(100e-12, 60e-12), (60e-12, 100e-12)],
                         ids=["slower-mode-first", "slower-mode-last"])
def test_clock_limit_takes_the_margin_of_the_least_edge(edges):
    assert ch.clock_limit(list(edges)) == pytest.approx(0.8 * 60e-12, rel=1e-12, abs=0)


def test_clock_limit_without_a_proven_edge_fails():
    with pytest.raises(ch.CharacteriseError, match="no mode proved a clock edge"):
        ch.clock_limit([])


# ----------------------------------------------------------------------------
# Constraint values
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("limit, value", [(17e-12, 20e-12), (-23e-12, -20e-12)],
                         ids=["positive", "negative"])
def test_centred_value_puts_the_limit_midway(limit, value):
    assert ch.centred(limit) == pytest.approx(value, rel=1e-9, abs=0)
    assert ch.short_of(value) < limit < value
    assert value - limit == pytest.approx(limit - ch.short_of(value), rel=1e-9, abs=0)


def test_zero_limit_fails():
    with pytest.raises(ch.CharacteriseError, match="no room to fail"):
        ch.centred(0.0)


@pytest.mark.parametrize("limit", [36.1e-12, -21.4e-12, 150.3e-12, -140.6e-12],
                         ids=["inside", "negative-inside", "walk-up", "walk-down"])
def test_search_finds_the_limit_and_checks_30_percent_short(limit):
    calls = []

    def passes(value):
        calls.append(value)
        return value >= limit

    notes = []
    value = ch.search_constraint(passes, 0.0, note=notes.append)
    assert value == pytest.approx(ch.centred(limit), abs=1.2e-12)
    assert value in calls and ch.short_of(value) in calls
    assert len(notes) == 1 and "limit" in notes[0]


def test_search_that_never_brackets_fails():
    with pytest.raises(ch.CharacteriseError, match="setup.*no passing point"):
        ch.search_constraint(lambda value: value >= 1e-9, 0.0, what="setup")


def test_search_that_still_works_30_percent_short_fails():
    # a cell that fails only in a narrow band just below its limit
    def passes(value):
        return value >= 40e-12 or value < 38e-12

    # the bracket starts with its failing end inside the band
    with pytest.raises(ch.CharacteriseError, match="still works at"):
        ch.search_constraint(passes, 39e-12 + ch.SEARCH_WIDTH / 2, what="hold")


def test_search_that_fails_at_its_value_fails():
    # the limit is near 58.4 ps, and the value above it falls into a band
    # in which the cell fails again
    def passes(value):
        return value >= 58e-12 and not 66e-12 <= value < 72e-12

    with pytest.raises(ch.CharacteriseError, match="fails at"):
        ch.search_constraint(passes, 0.0, what="recovery")


# The bisection ends up to one stop above the true limit, which the cases allow.
@pytest.mark.parametrize("limit, near", [(-5.6e-12, True), (-7.7e-12, False),
                                         (5.6e-12, True), (6.7e-12, False)],
                         ids=["negative-inside", "negative-past", "positive-inside",
                              "positive-past"])
def test_search_near_zero_writes_one_stop_past_the_limit(limit, near):
    notes = []
    value = ch.search_constraint(lambda value: value >= limit, 0.0, note=notes.append)
    if near:
        assert limit + ch.BISECT_STOP <= value <= limit + 2 * ch.BISECT_STOP
        assert "of 0 s" in notes[0]
    else:
        assert value == pytest.approx(ch.centred(limit), abs=1.2e-12)
        assert "of 0 s" not in notes[0]


def test_search_near_zero_reports_a_cell_that_still_works_30_percent_short():
    notes = []
    value = ch.search_constraint(lambda value: value >= -3e-12, 0.0, note=notes.append)
    assert value > -3e-12 and ch.short_of(value) >= -3e-12
    assert "still works" in notes[0]


@pytest.mark.parametrize("width", [0.0, ch.SEARCH_WIDTH * 1.01], ids=["none", "too-wide"])
def test_search_with_a_bracket_outside_its_range_fails(width):
    with pytest.raises(ch.CharacteriseError, match="outside the search's range"):
        ch.search_constraint(lambda value: value >= 0, 0.0, width=width)


def test_guided_search_walks_to_a_limit_outside_its_bracket():
    calls = []

    def passes(value):
        calls.append(value)
        return value >= 70e-12

    value = ch.search_constraint(passes, 30e-12, width=ch.GUIDED_WIDTH)
    assert value == pytest.approx(ch.centred(70e-12), abs=1.2e-12)
    assert len(set(calls)) < 13


def test_search_stops_at_its_floor():
    with pytest.raises(ch.CharacteriseError, match="never failed"):
        ch.search_constraint(lambda width: width > 0.5e-12, 30e-12, floor=2e-12, what="pulse")


# ----------------------------------------------------------------------------
# Constraint tables
# ----------------------------------------------------------------------------

def test_arrival_runs_run_each_arrival_once():
    calls = []
    cached = ch.arrival_runs(lambda arrival: calls.append(arrival) or arrival * 2)
    assert cached(12.5e-12) == 25e-12
    assert cached(12.5e-12 + 1e-19) == 25e-12
    assert cached(-12.5e-12) == -25e-12
    assert calls == [12.5e-12, -12.5e-12]


@pytest.mark.parametrize("found", [{"setup_falling": -30e-12, "hold_falling": 50e-12},
                                   {"hold_falling": 50e-12, "setup_falling": -30e-12}],
                         ids=["setup-first", "hold-first"])
def test_flip_arrival_is_the_mean_of_both_arrivals(found):
    assert ch.flip_arrival(found) == pytest.approx(40e-12, rel=1e-12, abs=0)


def test_flip_arrival_of_recovery_and_removal():
    found = {"recovery_rising": 20e-12, "removal_rising": -10e-12}
    assert ch.flip_arrival(found) == pytest.approx(-15e-12, rel=1e-12, abs=0)


def test_flip_arrival_of_nothing_fails():
    with pytest.raises(ch.CharacteriseError, match="no constraint"):
        ch.flip_arrival({})


def test_constraint_tables_fill_every_point_and_guide_each_search():
    related, constrained = (10e-12, 40e-12, 128e-12), (10e-12, 30e-12)
    calls = []

    def find(clock_slew, pin_slew, guess, width):
        calls.append((clock_slew, pin_slew, guess, width))
        flip = 50e-12 - 0.3 * clock_slew + 0.5 * pin_slew
        return {"setup_falling": -flip + 3e-12, "hold_falling": flip + 5e-12}

    tables = ch.constraint_tables(related, constrained, find)
    assert set(tables) == {"setup_falling", "hold_falling"}
    setup = tables["setup_falling"]
    assert setup.shape == (3, 2) and setup.related == related and setup.constrained == constrained
    for row, clock_slew in enumerate(related):
        for column, pin_slew in enumerate(constrained):
            flip = 50e-12 - 0.3 * clock_slew + 0.5 * pin_slew
            assert setup.at(row, column) == pytest.approx(-flip + 3e-12, rel=1e-12, abs=0)
    assert calls[0][2:] == (0.0, ch.SEARCH_WIDTH)
    assert all(width == ch.GUIDED_WIDTH for *_, width in calls[1:])

    # each guess is the flip of the point above, or of the top of the column before
    def flip_of(clock_slew, pin_slew):
        return 50e-12 - 0.3 * clock_slew + 0.5 * pin_slew + 1e-12
    assert calls[1][2] == pytest.approx(flip_of(10e-12, 10e-12), rel=1e-9, abs=0)
    assert calls[3][2] == pytest.approx(flip_of(10e-12, 10e-12), rel=1e-9, abs=0)
    assert calls[4][2] == pytest.approx(flip_of(10e-12, 30e-12), rel=1e-9, abs=0)


def written_library(tmp_path, shapes, pin, lines):
    """A library of the templates of shapes and one cell C whose input pin
    holds lines, written and read back."""
    text = ("library (case) {\n" + "\n".join(ch.constraint_templates(shapes)) +
            f'\n  cell (C) {{\n    pin ({pin}) {{\n      direction : input;\n' +
            "\n".join(lines) + "\n    }\n  }\n}\n")
    path = tmp_path / "case.lib"
    path.write_text(text)
    return liberty.read(path)


def test_pulse_width_table_is_written_over_the_pins_transition(tmp_path):
    description = ch.cell_description.load(CASES / "cell_flop.toml")
    high = ch.WidthTable(ch.SLEWS, {k: (100 + 40 * k) * 1e-12 for k in range(5)})
    low = ch.WidthTable(ch.SLEWS, {k: (120 + 50 * k) * 1e-12 for k in range(5)})
    result = {"pulses": {("CLK", "high"): high, ("CLK", "low"): low}}
    lines = ch.constraint_groups(description, result, "CLK")
    shapes = ch.constraint_shapes([{"constraints": {("RN", "recovery_rising"): {
        "rise": ch.ConstraintTable((1e-11, 2e-11), (1e-11, 2e-11))}}}, result])
    assert shapes == [(2, 2), (5,)]
    library = written_library(tmp_path, shapes, "CLK", lines)
    template = library.template("width_5")
    assert template.attr("variable_1") == "related_pin_transition"
    assert not template.has("variable_2")
    group, = liberty.timing(liberty.pin(library.cell("C"), "CLK"), "CLK")
    assert group.attr("timing_type") == "min_pulse_width"
    tables = {table.type: library.table(table) for table in group.groups}
    assert tables["rise_constraint"].index_1 == pytest.approx([0.01, 0.03, 0.08, 0.2, 0.5],
                                                              rel=1e-9, abs=0)
    assert tables["rise_constraint"].values[0] == pytest.approx([0.1, 0.14, 0.18, 0.22, 0.26],
                                                                rel=1e-9, abs=0)
    assert tables["fall_constraint"].interpolate(0.35) == pytest.approx(0.295, rel=1e-9, abs=0)


def test_pulse_width_table_without_an_entry_fails():
    table = ch.WidthTable((10e-12, 30e-12), {0: 100e-12})
    assert table.at(0) == 100e-12
    with pytest.raises(ch.CharacteriseError, match="no entry 2"):
        table.at(1)


def test_constraint_table_without_an_entry_fails():
    table = ch.ConstraintTable((10e-12, 48e-12), (10e-12, 30e-12), {(0, 0): 1e-12})
    with pytest.raises(ch.CharacteriseError, match="no entry \\(2, 1\\)"):
        table.at(1, 0)


@pytest.mark.parametrize("limit, ok", [(ch.SLEWS[0], False), (ch.SLEWS[0] * 1.001, True),
                                       (float("nan"), False)],
                         ids=["at-first-point", "just-above", "garbled"])
def test_pin_axis_needs_room_above_the_first_point(limit, ok):
    if ok:
        assert ch.pin_axis(limit) == (ch.SLEWS[0], limit)
    else:
        with pytest.raises(ch.CharacteriseError, match="not above the first axis point"):
            ch.pin_axis(limit)


@pytest.mark.parametrize("limit, axis", [(30e-12, (10e-12, 30e-12)),
                                         (31e-12, (10e-12, 30e-12, 31e-12)),
                                         (500e-12, ch.SLEWS)],
                         ids=["at-a-slew", "just-past-a-slew", "library-end"])
def test_pin_axis_takes_the_library_slews_below_the_limit(limit, axis):
    assert ch.pin_axis(limit) == pytest.approx(axis, rel=1e-12, abs=0)


def test_constraint_table_is_written_over_both_transitions(tmp_path):
    description = ch.cell_description.load(CASES / "cell_modes.toml")
    related, constrained = (10e-12, 20e-12, 48e-12), (10e-12, 30e-12)
    setup = ch.ConstraintTable(related, constrained,
                               {(row, column): -(40 - 10 * row - 3 * column) * 1e-12
                                for row in range(3) for column in range(2)})
    hold = ch.ConstraintTable(related, constrained,
                              {(row, column): (50 - 10 * row + 7 * column) * 1e-12
                               for row in range(3) for column in range(2)})
    result = {"constraints": {("MC", "setup_falling"): {"rise": setup, "fall": setup},
                              ("MC", "hold_falling"): {"rise": hold, "fall": hold}}}
    lines = ch.constraint_groups(description, result, "MC")
    shapes = ch.constraint_shapes([result, {"constraints": {}}])
    assert shapes == [(3, 2)]
    library = written_library(tmp_path, shapes, "MC", lines)
    template = library.template("constraint_3x2")
    assert template.attr("variable_1") == "related_pin_transition"
    assert template.attr("variable_2") == "constrained_pin_transition"
    groups = {group.attr("timing_type"): group
              for group in liberty.timing(liberty.pin(library.cell("C"), "MC"), "CLK")}
    table = library.table(groups["setup_falling"].groups[0])
    assert table.index_1 == pytest.approx([0.01, 0.02, 0.048], rel=1e-9, abs=0)
    assert table.index_2 == pytest.approx([0.01, 0.03], rel=1e-9, abs=0)
    assert table.at(2, 0) == pytest.approx(-0.02, rel=1e-9, abs=0)
    assert table.at(0, 1) == pytest.approx(-0.037, rel=1e-9, abs=0)
    table = library.table(groups["hold_falling"].groups[1])
    assert table.at(1, 1) == pytest.approx(0.047, rel=1e-9, abs=0)


@pytest.mark.parametrize("values", [{0: 150e-12, 1: 110e-12}, {0: 110e-12, 1: 150e-12}],
                         ids=["clock-low-worse", "clock-high-worse"])
def test_worst_constraint_in_both_orders(values):
    assert ch.worst_constraint(values) == 150e-12


def test_worst_of_nothing_fails():
    with pytest.raises(ch.CharacteriseError, match="no side state"):
        ch.worst_constraint({})


@pytest.mark.parametrize("delays", [{"high": 98.0e-12, "low": 99.6e-12},
                                    {"low": 99.6e-12, "high": 98.0e-12}],
                         ids=["high-first", "low-first"])
def test_slowest_mode_in_both_orders(delays):
    assert ch.slowest(delays) == "low"


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")], ids=["low-first", "high-first"])
def test_mode_point_takes_the_slower_delay_and_the_larger_energy(order):
    points = {"low": {"delay": 99.6e-12, "slew": 41e-12},
              "high": {"delay": 98.0e-12, "slew": 44e-12}}
    energies = {"low": -10.8e-15, "high": -3.5e-15}
    entry = ch.mode_point({mode: points[mode] for mode in order},
                          {mode: energies[mode] for mode in order})
    assert entry == {"delay": 99.6e-12, "slew": 41e-12, "energy": -3.5e-15}


# ----------------------------------------------------------------------------
# Stimuli and readings of the sequential runs
# ----------------------------------------------------------------------------

def test_toggles_with_an_edge_of_its_own():
    points = ch.toggles(0, [1e-9, (2e-9, 60e-12)], 30e-12, VDD)
    assert points[0] == (0.0, 0.0)
    assert points[1] == pytest.approx((1e-9 - 25e-12, 0.0), abs=1e-15)
    assert points[2] == pytest.approx((1e-9 + 25e-12, VDD), abs=1e-15)
    assert points[3] == pytest.approx((2e-9 - 50e-12, VDD), abs=1e-15)
    assert points[4] == pytest.approx((2e-9 + 50e-12, 0.0), abs=1e-15)


def test_overlapping_toggles_fail():
    with pytest.raises(ch.CharacteriseError, match="overlaps"):
        ch.toggles(1, [1e-9, 1.04e-9], 30e-12, VDD)


def crossings_of(points, level):
    """Times at which the straight lines through points cross level."""
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - level) * (v1 - level) < 0:
            found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found


# a 200 ps pulse with 500 ps edges (833 ps ramps) reaches 0.5 + 200 / 1667 of the swing
# after a first edge from start
@pytest.mark.parametrize("start, reached", [(0, 0.38 * VDD), (1, 0.62 * VDD)],
                         ids=["low-pulse", "high-pulse"])
def test_short_pulse_turns_back_at_the_height_it_reached(start, reached):
    points = ch.toggles(start, [0.5e-9, (1.2e-9, 500e-12), (1.4e-9, 500e-12)], 30e-12, VDD,
                        turn_back=True)
    assert points[4] == pytest.approx((1.3e-9, reached), rel=1e-9, abs=1e-18)
    assert points[5] == points[4]
    assert points[6] == pytest.approx((1.4e-9 + 500e-12 / 0.6 / 2, (1 - start) * VDD),
                                      abs=1e-15)
    assert crossings_of(points, VDD / 2) == pytest.approx([0.5e-9, 1.2e-9, 1.4e-9], abs=1e-15)


def test_pulse_with_unequal_ramps_turns_where_they_meet():
    # 100 ps and 400 ps ramps (60 ps and 240 ps edges), middles 100 ps apart:
    # the rise begins at 950 ps and the fall's line at 900 ps, and they meet
    # at 1020 ps, 0.7 of the way up the rise and 0.3 of the way down the fall
    points = ch.toggles(0, [(1e-9, 60e-12), (1.1e-9, 240e-12)], 30e-12, VDD, turn_back=True)
    assert points[2] == pytest.approx((1.02e-9, 0.7 * VDD), rel=1e-9, abs=1e-18)
    assert crossings_of(points, VDD / 2) == pytest.approx([1e-9, 1.1e-9], abs=1e-15)


def test_pulse_at_least_its_ramp_is_not_turned():
    points = ch.toggles(0, [(1e-9, 60e-12), (1.1e-9, 60e-12)], 30e-12, VDD, turn_back=True)
    assert [volts for _, volts in points] == [0.0, 0.0, VDD, VDD, 0.0]


@pytest.mark.parametrize("middles", [
    [(1.0e-9, 500e-12), (1.2e-9, 500e-12), (1.3e-9, 500e-12)],
    [(1.0e-9, 500e-12), (1.0e-9, 500e-12)],
    [(1.0e-9, 500e-12), (0.9e-9, 30e-12)]],
    ids=["edge-already-turned", "same-middle", "middle-before"])
def test_turning_back_needs_a_whole_edge_before_it(middles):
    with pytest.raises(ch.CharacteriseError, match="overlaps"):
        ch.toggles(0, middles, 30e-12, VDD, turn_back=True)


def periods_wave(rises, stop=10e-9):
    time = np.arange(0.0, stop, STEP)
    out = np.zeros_like(time)
    for rise in rises:
        out += ramp(time, rise, 20e-12) - ramp(time, rise + 300e-12, 20e-12)
    return time, out


@pytest.mark.parametrize("gap, expected", [(3e-9, 3.0), (2e-9, 2.0)], ids=["three", "two"])
def test_output_period_in_clock_periods(gap, expected):
    time, out = periods_wave([1e-9, 1e-9 + gap])
    periods, first = ch.output_period(time, out, VDD, 0.5e-9, 0.5e-9)
    assert periods == pytest.approx(expected, abs=0.01)
    assert first == pytest.approx(1e-9 + 10e-12, abs=1e-12)


def test_output_period_without_a_second_rise_is_none():
    time, out = periods_wave([1e-9])
    assert ch.output_period(time, out, VDD, 0.5e-9, 0.5e-9) is None


def test_modes_of_a_two_mode_divider():
    description = ch.cell_description.load(CASES / "cell_modes.toml")
    assert ch.modes_of(description) == [({"MC": 1}, 2, "high"), ({"MC": 0}, 3, "low")]
    single = ch.cell_description.load(ch.ROOT / "cells" / "DIV3_WN" / "DIV3_WN.toml")
    assert ch.modes_of(single) == [({}, 3, None)]


def test_modes_of_a_cell_without_divider_fails():
    description = ch.cell_description.load(ch.ROOT / "cells" / "INV_X1" / "INV_X1.toml")
    with pytest.raises(ch.CharacteriseError, match="no \\[divider\\] table"):
        ch.modes_of(description)


def test_flop_pins():
    description = ch.cell_description.load(CASES / "cell_flop.toml")
    assert ch.flop_pins(description) == ch.FlopPins("CLK", "RN", "Q")


@pytest.mark.parametrize("clear", ['"RN"', '"!(RN & CLK)"'], ids=["active-high", "compound"])
def test_flop_with_another_clear_fails(tmp_path, clear):
    path = tmp_path / "cell_flop.toml"
    path.write_text((CASES / "cell_flop.toml").read_text().replace('"!RN"', clear))
    description = ch.cell_description.load(path)
    with pytest.raises(ch.CharacteriseError, match="is not one active-low pin"):
        ch.flop_pins(description)


def test_seeded_leakage_without_a_netlist_fails(tmp_path):
    description = ch.cell_description.load(CASES / "cell_flop.toml")
    fixture = ch.Fixture(description)
    corner = ch.Corner(ch.corners.corner(TYP), [fixture], None)
    with pytest.raises(ch.CharacteriseError, match="no netlist"):
        ch.seeded_leakage(corner, fixture, {(("CLK", 0),): {"A": 0.0}})


# ----------------------------------------------------------------------------
# Liberty of the sequential cells
# ----------------------------------------------------------------------------

def flop_result(loads):
    grid = {(i, j): {"rise": {"delay": 0.1e-9 + i * 1e-12 + j * 2e-12, "slew": 0.05e-9,
                              "energy": 7e-15},
                     "fall": {"delay": 0.12e-9 + i * 1e-12 + j * 2e-12, "slew": 0.05e-9,
                              "energy": 9e-15}}
            for i in range(5) for j in range(5)}
    description = ch.cell_description.load(CASES / "cell_flop.toml")
    arcs = [(description.arcs[0], {"rise": grid, "fall": grid}, ch.SLEWS, loads),
            (description.arcs[1], {"fall": grid}, ch.SLEWS, loads[:4] + (loads[3] * 1.5,))]
    leakage = {(("CLK", 0), ("RN", 1), ("Q", 0)): 300e-12, (("CLK", 0), ("RN", 1), ("Q", 1)): 260e-12}
    return description, {
        "vdd": VDD, "loads": loads, "arcs": arcs, "leakage": leakage,
        "capacitance": {"CLK": {"rise": 5e-15, "fall": 4e-15},
                        "RN": {"rise": 3.5e-15, "fall": 3.4e-15}},
        "constraints": {("RN", "recovery_rising"): {"rise": 33.8e-12},
                        ("RN", "removal_rising"): {"rise": -24.1e-12}},
        "pulses": {("CLK", "high"): ch.WidthTable(ch.SLEWS, {k: (94.1 + 30 * k) * 1e-12
                                                             for k in range(5)}),
                   ("CLK", "low"): ch.WidthTable(ch.SLEWS, {k: (93.2 + 35 * k) * 1e-12
                                                            for k in range(5)}),
                   ("RN", "low"): 183.8e-12},
        "max_transition": {"CLK": ch.SLEWS[-1], "RN": ch.SLEWS[-1]}}


@pytest.fixture(scope="module")
def flop_library(tmp_path_factory):
    loads = tuple(step * 3.2e-15 for step in ch.LOAD_STEPS)
    description, result = flop_result(loads)
    text = ch.library_text(ch.corners.corner(TYP), [ch.cell_group(description, result, 45.0)],
                           loads, ch.constraint_shapes([result]))
    path = tmp_path_factory.mktemp("lib") / "flop.lib"
    path.write_text(text)
    return liberty.read(path)


def test_flip_flop_group(flop_library):
    flop = flop_library.cell("TFF_T").subgroups("ff")[0]
    assert flop.names == ["IQ", "IQN"]
    assert (flop.attr("next_state"), flop.attr("clocked_on"), flop.attr("clear")) == \
        ("IQN", "CLK", "!RN")
    assert liberty.pin(flop_library.cell("TFF_T"), "Q").attr("function") == "IQ"


def test_recovery_and_removal_groups(flop_library):
    groups = liberty.timing(liberty.pin(flop_library.cell("TFF_T"), "RN"), "CLK")
    found = {group.attr("timing_type"): group for group in groups}
    assert set(found) == {"recovery_rising", "removal_rising"}
    for kind, value in (("recovery_rising", 0.0338), ("removal_rising", -0.0241)):
        assert [table.type for table in found[kind].groups] == ["rise_constraint"]
        table = flop_library.table(found[kind].groups[0])
        assert table.at(0, 0) == pytest.approx(value, rel=1e-6, abs=0)


def test_pulse_width_groups(flop_library):
    cell_group = flop_library.cell("TFF_T")
    clock = liberty.timing(liberty.pin(cell_group, "CLK"), "CLK")
    assert [group.attr("timing_type") for group in clock] == ["min_pulse_width"]
    high, low = (flop_library.table(table) for table in clock[0].groups)
    assert [table.type for table in clock[0].groups] == ["rise_constraint", "fall_constraint"]
    assert [group.name for group in clock[0].groups] == ["width_5", "width_5"]
    assert high.index_1 == low.index_1 == pytest.approx([0.01, 0.03, 0.08, 0.2, 0.5],
                                                        rel=1e-9, abs=0)
    assert (high.at(0, 0), high.at(0, 4)) == (pytest.approx(0.0941, rel=1e-6, abs=0),
                                              pytest.approx(0.2141, rel=1e-6, abs=0))
    assert (low.at(0, 0), low.at(0, 4)) == (pytest.approx(0.0932, rel=1e-6, abs=0),
                                            pytest.approx(0.2332, rel=1e-6, abs=0))
    clear = [group for group in liberty.timing(liberty.pin(cell_group, "RN"), "RN")]
    assert [table.type for table in clear[0].groups] == ["fall_constraint"]
    assert [group.name for group in clear[0].groups] == ["scalar"]


def test_clear_arc_group(flop_library):
    groups = liberty.timing(liberty.pin(flop_library.cell("TFF_T"), "Q"), "RN")
    assert [(group.attr("timing_type"), group.attr("timing_sense")) for group in groups] == \
        [("clear", "positive_unate")]
    assert [table.type for table in groups[0].groups] == ["cell_fall", "fall_transition"]


def test_max_capacitance_is_the_least_table_end(flop_library):
    pin = liberty.pin(flop_library.cell("TFF_T"), "Q")
    assert pin.number("max_capacitance") == pytest.approx(1.5 * 8 * 0.0032, rel=1e-6, abs=0)


def test_leakage_states_name_the_output(flop_library):
    whens = [group.attr("when") for group in flop_library.cell("TFF_T").subgroups("leakage_power")]
    assert whens == ["!CLK & RN & !Q", "!CLK & RN & Q"]


def test_setup_and_hold_groups_of_a_mode_pin():
    description = ch.cell_description.load(CASES / "cell_modes.toml")
    result = {"constraints": {("MC", "setup_falling"): {"rise": -12.5e-12, "fall": -23.1e-12},
                              ("MC", "hold_falling"): {"rise": 17.5e-12, "fall": 32.6e-12}}}
    text = "\n".join(ch.constraint_groups(description, result, "MC"))
    assert text.count("timing () {") == 2
    assert "timing_type : setup_falling;" in text and "timing_type : hold_falling;" in text
    assert 'rise_constraint (scalar) {\n          values ("-0.0125");' in text
    assert 'fall_constraint (scalar) {\n          values ("0.0326");' in text


def test_missing_constraint_fails_to_write():
    description = ch.cell_description.load(CASES / "cell_modes.toml")
    with pytest.raises(KeyError):
        ch.constraint_groups(description, {"constraints": {}}, "MC")


def divider_library(tmp_path, loads):
    """A library of the three-node divider case, written and read back."""
    description = ch.cell_description.load(CASES / "cell_states.toml")
    slews = ch.clock_axis(48e-12)
    grid = {(i, j): {edge: {"delay": 0.15e-9 + i * 1e-12 + j * 3e-12, "slew": 0.05e-9,
                            "energy": 4e-15} for edge in ("rise", "fall")}
            for i in range(5) for j in range(5)}
    arcs = [(arc, {arc.edges[0]: grid}, slews, loads) for arc in description.arcs]
    result = {"vdd": VDD, "loads": tuple(step * UNIT for step in ch.LOAD_STEPS), "arcs": arcs,
              "leakage": {(("CLK", 0), ("MC", 0)): 1.5e-4, (("CLK", 1), ("MC", 0)): 4.2e-5},
              "capacitance": {"CLK": {"rise": 6.7e-15, "fall": 7.4e-15},
                              "MC": {"rise": 0.78e-15, "fall": 0.74e-15}},
              "max_transition": {"CLK": 48e-12}}
    text = ch.library_text(ch.corners.corner(TYP), [ch.cell_group(description, result, 50.8)],
                           result["loads"])
    path = tmp_path / "states.lib"
    path.write_text(text)
    return description, liberty.read(path)


def test_three_node_state_table_is_written_and_read_back(tmp_path):
    description, library = divider_library(tmp_path, ch.swing_loads(UNIT, 3))
    cell_group = library.cell("DIV_S")
    table = cell_group.subgroups("statetable")[0]
    assert table.names == ["CLK MC", "N1 N2 M"]
    rows = [" ".join(row.split()) for row in table.attr("table").split(",")]
    assert rows == [" ".join(row.split()) for row in description.statetable.rows]
    internal = [pin.name for pin in liberty.pins(cell_group, "internal")]
    assert internal == ["N1", "N2", "M"]
    assert all(pin.attr("internal_node") == pin.name for pin in liberty.pins(cell_group, "internal"))


def test_divider_pin_limits_are_its_own_axes(tmp_path):
    _, library = divider_library(tmp_path, ch.swing_loads(UNIT, 3))
    cell_group = library.cell("DIV_S")
    output = liberty.pin(cell_group, "Y")
    assert output.number("max_capacitance") == pytest.approx(3 * UNIT * 1e12, rel=1e-6, abs=0)
    assert liberty.pin(cell_group, "CLK").number("max_transition") == \
        pytest.approx(0.048, rel=1e-6, abs=0)
    for group in liberty.timing(output, "CLK"):
        table = library.table(group.groups[0])
        assert table.index_1[-1] == pytest.approx(0.048, rel=1e-6, abs=0)
        assert table.index_2[-1] == pytest.approx(3 * UNIT * 1e12, rel=1e-6, abs=0)


# ----------------------------------------------------------------------------
# Load axis of a dynamic divider's output
# ----------------------------------------------------------------------------

UNIT   = 3.2e-15
PERIOD = 1 / 3.0e9


def divider_output(top, bottom, periods=4, ratio=3):
    """A divided output: one high pulse of half an input period that peaks at
    top in each output period, and a low part that bottoms out at bottom."""
    time = np.arange(0, periods * ratio * PERIOD, STEP)
    phase = np.mod(time, ratio * PERIOD) / PERIOD
    out = np.where(phase < 0.5, top, bottom)
    edge = 0.05
    out = np.where((phase >= 0.5) & (phase < 0.5 + edge),
                   top + (bottom - top) * (phase - 0.5) / edge, out)
    out = np.where(phase >= ratio - edge, bottom + (top - bottom) * (phase - ratio + edge) / edge,
                   out)
    return time, out


@pytest.mark.parametrize("top, bottom, finished", [
    (0.9 * VDD + 0.002, 0.0, True),
    (0.9 * VDD - 0.002, 0.0, False),
    (VDD, 0.1 * VDD - 0.002, True),
    (VDD, 0.1 * VDD + 0.002, False),
], ids=["top-just-finishes", "top-just-short", "bottom-just-finishes", "bottom-just-short"])
def test_swing_finished_just_either_side_of_10_percent(top, bottom, finished):
    time, out = divider_output(top, bottom)
    assert ch.swing_finished(time, out, VDD, 0.0, time[-1], 2) is finished


def test_swing_that_never_crosses_the_middle_is_not_finished():
    time, out = divider_output(0.45 * VDD, 0.0)
    assert ch.swing_finished(time, out, VDD, 0.0, time[-1], 2) is False


def test_swing_with_too_few_periods_in_its_window_is_not_finished():
    time, out = divider_output(VDD, 0.0, periods=2)
    assert ch.swing_finished(time, out, VDD, 0.0, time[-1], 2) is False


def test_swing_of_a_run_that_ends_early_fails():
    time, out = divider_output(VDD, 0.0)
    with pytest.raises(ch.CharacteriseError, match="before the end of its window"):
        ch.swing_finished(time, out, VDD, 0.0, time[-1] + 1e-9, 2)


@pytest.mark.parametrize("garble", ["nan", "short"])
def test_garbled_swing_waveform_fails(garble):
    time, out = divider_output(VDD, 0.0)
    if garble == "nan":
        out[len(out) // 2] = np.nan
        match = "not numbers"
    else:
        out = out[:-5]
        match = "can't be judged"
    with pytest.raises(ch.CharacteriseError, match=match):
        ch.swing_finished(time, out, VDD, 0.0, time[-1], 2)


def finishing_up_to(ends):
    """finishes(case, step) of cases that each finish up to their own step."""
    tried = []

    def finishes(case, step):
        tried.append((case, step))
        return step <= ends[case]
    return finishes, tried


@pytest.mark.parametrize("cases", [("high", "low"), ("low", "high")],
                         ids=["shorter-last", "shorter-first"])
def test_swing_end_is_the_least_end_of_the_cases(cases):
    finishes, _ = finishing_up_to({"high": 4, "low": 3})
    assert ch.swing_end(finishes, cases) == 3


def test_swing_end_just_past_a_step():
    # 4 units finish and 6 do not, so 4 is the end and 6 the last step tried
    finishes, tried = finishing_up_to({"high": 4})
    assert ch.swing_end(finishes, ["high"]) == 4
    assert [step for _, step in tried] == [1, 2, 3, 4, 6]


def test_swing_end_takes_every_step_that_finishes():
    finishes, _ = finishing_up_to({"high": 16, "low": 16})
    assert ch.swing_end(finishes, ["high", "low"]) == 16


def test_swing_end_without_a_finished_step_fails():
    finishes, _ = finishing_up_to({"high": 0})
    with pytest.raises(ch.CharacteriseError, match="does not finish its swing at 1 unit load"):
        ch.swing_end(finishes, ["high"])


def test_swing_loads_up_to_three_units():
    axis = ch.swing_loads(UNIT, 3)
    assert len(axis) == 5
    assert axis[0] == pytest.approx(UNIT, rel=1e-12, abs=0)
    assert axis[-1] == pytest.approx(3 * UNIT, rel=1e-12, abs=0)
    assert [round(load * 1e16) for load in axis[:-1]] == [32, 42, 55, 73]
    assert all(later > earlier for earlier, later in zip(axis, axis[1:]))


def test_swing_loads_up_to_sixteen_units_are_the_library_axis():
    axis = ch.swing_loads(UNIT, 16)
    assert axis == pytest.approx([step * UNIT for step in ch.LOAD_STEPS], rel=1e-9, abs=0)


@pytest.mark.parametrize("unit, end, match", [(UNIT, 1, "no room"), (0.0, 3, "no load axis"),
                                              (float("nan"), 3, "no load axis")],
                         ids=["one-unit", "zero-unit", "garbled-unit"])
def test_swing_loads_without_room_fail(unit, end, match):
    with pytest.raises(ch.CharacteriseError, match=match):
        ch.swing_loads(unit, end)


# ----------------------------------------------------------------------------
# Missing inputs of the sequential runs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("pin, kind, match", [("CLK", "setup_falling", "CLK is not the mode pin"),
                                              ("MC", "setup_rising", "is not a rising clock edge")],
                         ids=["clock-pin", "wrong-edge"])
def test_divider_constraint_that_no_run_can_judge_fails(pin, kind, match):
    description = ch.cell_description.load(CASES / "cell_modes.toml")
    fixture = ch.Fixture(description)
    corner = ch.Corner(ch.corners.corner(TYP), [fixture], None)
    entry = ch.cell_description.Constraint(pin, "CLK", (kind,), {"high": 8, "low": 10})
    with pytest.raises(ch.CharacteriseError, match=match):
        ch.divider_constraints(corner, fixture, entry, "rise", 10e-12, 30e-12)


def test_divider_run_without_an_arc_fails():
    description = ch.cell_description.load(CASES / "cell_states.toml")
    fixture = ch.Fixture(description)
    corner = ch.Corner(ch.corners.corner(TYP), [fixture], None)
    with pytest.raises(ch.CharacteriseError, match="a run with no arc to measure"):
        ch.clocked_points(corner, fixture, [], 10e-12, UNIT, {"MC": 1}, "high")


def test_divider_run_of_arcs_on_other_pins_fails():
    description = ch.cell_description.load(CASES / "cell_states.toml")
    fixture = ch.Fixture(description)
    corner = ch.Corner(ch.corners.corner(TYP), [fixture], None)
    stray = description.arcs[1]._replace(related="MC")
    with pytest.raises(ch.CharacteriseError, match="must share their pins"):
        ch.clocked_points(corner, fixture, [description.arcs[0], stray], 10e-12, UNIT,
                          {"MC": 1}, "high")


def test_deck_without_a_netlist_fails():
    description = ch.cell_description.load(CASES / "cell_flop.toml")
    with pytest.raises(ch.CharacteriseError, match="no netlist for its fixture"):
        ch.deck(ch.corners.corner(TYP), ch.Fixture(description))
