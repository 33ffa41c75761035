# ============================================================================
# test_characterise.py    measurements, inputs and ngspice session of Liberty
# ============================================================================

import re

import numpy as np
import pytest

from fulcrum import characterise as ch, spice

VDD  = 1.2
STEP = 1e-12
TYP  = "typ_1p20V_25C"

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


@pytest.mark.parametrize("slowest", [10e-12, 5e-12], ids=["at-10ps", "below-10ps"])
def test_clock_axis_without_room_fails(slowest):
    with pytest.raises(ch.CharacteriseError, match="below the axis"):
        ch.clock_axis(slowest)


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
