# ============================================================================
# test_characterise_hand.py    characteriser figures against hand checks
# ============================================================================

import math

import numpy as np
import pytest

from fulcrum import cell, characterise as ch, corners, divider, liberty, spice

ROOT    = spice.ROOT
TYPICAL = corners.corner("typ_1p20V_25C")
VDD     = TYPICAL.vdd
COMMITTED = ROOT / "views" / "lib" / "fulcrum_rh_typ_1p20V_25C.lib"

# gate oxide of the kit's sg13_lv devices (toxo of the PSP cards) and the
# schematic's INV_X1 widths
EPSILON_OX = 3.9 * 8.854e-12
TOX_N      = 2.2404e-9
TOX_P      = 1.9704e-9
W_N, W_P   = 0.74e-6, 1.12e-6
LENGTH     = 0.13e-6


@pytest.fixture(scope="module")
def schematic_corner(tmp_path_factory):
    """A typical-corner session on the schematics of INV_X1, DIV3_WN and TFF_R."""
    names = ("INV_X1", "DIV3_WN", "TFF_R")
    starts = ch.start_states()
    fixtures = [ch.Fixture(cell.load(ROOT / "cells" / name / f"{name}.toml"), starts.get(name, {}),
                           ROOT / "cells" / name / f"{name}.spice")
                for name in names]
    session = ch.Session(tmp_path_factory.mktemp("hand"), ch.decks(TYPICAL, fixtures))
    corner = ch.Corner(TYPICAL, fixtures, session)
    corner.unit_load = 3.2e-15
    yield corner
    session.close()


# ----------------------------------------------------------------------------
# Pin capacitance against the gate area
# ----------------------------------------------------------------------------

def test_input_capacitance_against_gate_area(schematic_corner):
    """Cox W L of both INV_X1 devices against the charge over swing.

    The input moves less than Cox W L, because each device is off (in
    depletion) over part of the swing; 0.55 to 1.1 of the hand figure leaves
    out both a doubled and a halved measurement.
    """
    hand = (EPSILON_OX / TOX_N * W_N + EPSILON_OX / TOX_P * W_P) * LENGTH
    assert hand == pytest.approx(4.03e-15, rel=0.01, abs=0)

    fixture = schematic_corner.fixtures["INV_X1"]
    wave, probes, rise_at, fall_at = ch.static_run(schematic_corner, fixture, "A", {}, 30e-12,
                                                   1e-15, "Y")
    measured = ch.charge(wave["time"], wave[probes[3]], rise_at, fall_at) / VDD
    assert 0.55 * hand < measured < 1.1 * hand


# ----------------------------------------------------------------------------
# Internal energy against C V squared of a known load
# ----------------------------------------------------------------------------

def test_internal_energy_against_load_energy(schematic_corner, tmp_path):
    """A second run, with ngspice's own integral of the supply current over a
    whole pulse into 50 fF, against C V^2 plus the characteriser's rise and
    fall internal energies."""
    load = 50e-15
    fixture = schematic_corner.fixtures["INV_X1"]
    arc = fixture.description.arcs[0]
    point = ch.static_point(schematic_corner, fixture, arc, {}, 30e-12, load, {0: 0.0, 1: 0.0})
    internal = point["rise"]["energy"] + point["fall"]["energy"]
    assert 0 < internal < 0.25 * load * VDD ** 2

    ramp = 30e-12 * ch.SLEW_TO_RAMP
    fall_at = 50e-12 + ramp + ch.SETTLE
    stop = fall_at + ramp + ch.SETTLE
    deck = f"""* INV_X1 supply energy over one input pulse
{corners.header(TYPICAL)}
.include {ROOT / 'cells' / 'INV_X1' / 'INV_X1.spice'}
x1 a y vdd 0 INV_X1
vdd vdd 0 {VDD}
va a 0 pwl(0 0 50p 0 {50e-12 + ramp:.6g} {VDD} {fall_at:.6g} {VDD} {fall_at + ramp:.6g} 0)
cl y 0 {load:.6g}
.option klu method=gear reltol=1e-4
.control
tran 1p {stop:.6g} 0 5p
meas tran charge integ i(vdd) from=0 to={stop:.6g}
.endc
.end
"""
    log = spice.run(tmp_path / "energy", deck)
    charge = next(float(line.split("=")[1].split()[0]) for line in log.splitlines()
                  if line.strip().startswith("charge"))
    total = -charge * VDD
    assert total == pytest.approx(load * VDD ** 2 + internal, rel=0.03, abs=0)


# ----------------------------------------------------------------------------
# Arc edges against a waveform
# ----------------------------------------------------------------------------

def edge_before(time, clock, moment):
    """Sense of the last clock crossing of VDD/2 before moment: rise or fall."""
    rises = divider.crossings(time, clock, VDD / 2, rising=True)
    falls = divider.crossings(time, clock, VDD / 2, rising=False)
    last_rise = rises[rises < moment].max(initial=-math.inf)
    last_fall = falls[falls < moment].max(initial=-math.inf)
    return ("rise", moment - last_rise) if last_rise > last_fall else ("fall", moment - last_fall)


def liberty_arcs(name):
    library = liberty.read(COMMITTED)
    pin = liberty.pin(library.cell(name), "Y")
    found = {}
    for group in liberty.timing(pin):
        for kind in ("cell_rise", "cell_fall"):
            tables = group.subgroups(kind)
            if tables:
                found[kind.split("_")[1]] = (group.attr("timing_type"),
                                             group.has("timing_sense") and
                                             group.attr("timing_sense"),
                                             library.table(tables[0]))
    return found


def test_div3_wn_edges_against_waveform(schematic_corner):
    """Y of the schematic at 1 GHz with 18 ps edges: each Y edge follows the
    CLK edge that the committed Liberty names, and after the first turn of
    the cycle by the delay that the characteriser measures on the same
    schematic."""
    fixture = schematic_corner.fixtures["DIV3_WN"]
    slew = 18e-12
    points, starts = ch.clock_points(0.0, 18, slew, 0.5e-9, VDD)
    setup = [f"alter @{fixture.source('CLK')}[pwl] = {ch.pwl(points)}",
             f"alter {fixture.load('Y')} = 3.2e-15"]
    probes = [f"v({fixture.node('CLK')})", f"v({fixture.node('Y')})"]
    wave = schematic_corner.transient(fixture, setup, starts[-1] + 0.5e-9, probes)
    time, clock, out = wave["time"], wave[probes[0]], wave[probes[1]]

    arcs = liberty_arcs("DIV3_WN")
    assert arcs["rise"][0] == "rising_edge" and arcs["fall"][0] == "falling_edge"
    measured = {arc.edges[0]: ch.clocked_point(schematic_corner, fixture, arc, slew, 3.2e-15)
                for arc in fixture.description.arcs}
    for sense, rising in (("rise", True), ("fall", False)):
        moments = divider.crossings(time, out, VDD / 2, rising=rising)
        assert len(moments) >= 3
        for moment in moments[1:]:
            edge, delay = edge_before(time, clock, moment)
            assert edge == sense
            assert delay == pytest.approx(measured[sense]["delay"], rel=0.05, abs=0)


def test_inverter_edges_against_waveform(schematic_corner):
    """A rising input gives a falling Y and the reverse, as negative_unate says."""
    fixture = schematic_corner.fixtures["INV_X1"]
    wave, probes, rise_at, fall_at = ch.static_run(schematic_corner, fixture, "A", {}, 30e-12,
                                                   3.2e-15, "Y")
    time, related, out = wave["time"], wave[probes[0]], wave[probes[1]]
    arcs = liberty_arcs("INV_X1")
    assert {arcs[edge][1] for edge in arcs} == {"negative_unate"}
    y_fall = divider.crossings(time, out, VDD / 2, rising=False)[0]
    y_rise = divider.crossings(time, out, VDD / 2, rising=True)[0]
    assert edge_before(time, related, y_fall)[0] == "rise"
    assert edge_before(time, related, y_rise)[0] == "fall"
    point = ch.static_point(schematic_corner, fixture, fixture.description.arcs[0], {}, 30e-12,
                            3.2e-15, {0: 0.0, 1: 0.0})
    assert edge_before(time, related, y_fall)[1] == pytest.approx(point["fall"]["delay"], rel=0.01, abs=0)
    assert edge_before(time, related, y_rise)[1] == pytest.approx(point["rise"]["delay"], rel=0.01, abs=0)


# ----------------------------------------------------------------------------
# DIV3_WN output swing at f_rated
# ----------------------------------------------------------------------------

def lowest_between_rises(time, out, after):
    """Highest of the levels that out bottoms out at between its rises."""
    rises = divider.crossings(time, out, VDD / 2)
    rises = rises[rises > after]
    assert len(rises) >= 3
    return max(out[(time >= left) & (time <= right)].min() for left, right in zip(rises, rises[1:]))


@pytest.mark.parametrize("step, finished", [(12, True), (16, False)],
                         ids=["12-units-finish", "16-units-fall-short"])
def test_div3_wn_swing_at_f_rated_against_waveform(schematic_corner, step, finished):
    """At f_rated with 10 ps clock edges the schematic's Y falls to 0.03 VDD
    between its pulses into 12 INV_X1 and only to 0.13 VDD into 16, so the
    load axis ends at 12 units; a run of its own reads the same levels."""
    fixture = schematic_corner.fixtures["DIV3_WN"]
    load = step * 3.2e-15
    assert ch.finishes_swing(schematic_corner, fixture, 3, 10e-12, load) is finished

    period = 1 / TYPICAL.f_rated
    points, starts = ch.clock_points(0.0, 36, 10e-12, period / 2, VDD)
    setup = [f"alter @{fixture.source('CLK')}[pwl] = {ch.pwl(points)}",
             f"alter {fixture.load('Y')} = {load:.6g}"]
    probe = f"v({fixture.node('Y')})"
    wave = schematic_corner.transient(fixture, setup, starts[-1] + period / 2, [probe])
    lowest = lowest_between_rises(wave["time"], wave[probe], starts[12])
    assert bool(lowest <= 0.1 * VDD) is finished


# ----------------------------------------------------------------------------
# TFF_R clock-to-output delay against ngspice's own measurement
# ----------------------------------------------------------------------------

def test_flip_flop_delay_against_meas(schematic_corner, tmp_path):
    """Both clock-to-output delays at one grid point off the stated one,
    against meas in a deck written here: the first rising edge after the
    reset is released sets Q, the second clears it."""
    slew, load = ch.SLEWS[2], 4 * 3.2e-15
    fixture = schematic_corner.fixtures["TFF_R"]
    states = {(("CLK", c), ("RN", 1), ("Q", q)): 0.0 for c in (0, 1) for q in (0, 1)}
    point = ch.flop_point(schematic_corner, fixture, slew, load, states)

    ramp = slew / 0.6
    first, phase = 0.5e-9, ramp + 1e-9
    edges = [(first + k * phase, k % 2 == 0) for k in range(3)]
    clock = ["0 0"]
    for at, rising in edges:
        clock += [f"{at:.6g} {0 if rising else VDD}", f"{at + ramp:.6g} {VDD if rising else 0}"]
    deck = f"""* TFF_R clock-to-output delays
{corners.header(TYPICAL)}
.include {ROOT / 'cells' / 'TFF_R' / 'TFF_R.spice'}
x1 clk rn q vdd 0 TFF_R
vdd vdd 0 {VDD}
vrn rn 0 pwl(0 0 0.175n 0 0.225n {VDD})
vclk clk 0 pwl({' '.join(clock)})
cl q 0 {load:.6g}
.option klu method=gear reltol=1e-4
.control
tran 1p {first + 3 * phase:.6g} 0 5p
meas tran set_delay trig v(clk) val={VDD / 2} rise=1 targ v(q) val={VDD / 2} rise=1
meas tran clear_delay trig v(clk) val={VDD / 2} rise=2 targ v(q) val={VDD / 2} fall=1
.endc
.end
"""
    log = spice.run(tmp_path / "meas", deck)
    measured = {line.split("=")[0].strip(): float(line.split("=")[1].split()[0])
                for line in log.splitlines() if line.strip().startswith(("set_delay", "clear_delay"))}
    assert point["rise"]["delay"] == pytest.approx(measured["set_delay"], rel=0.02, abs=0)
    assert point["fall"]["delay"] == pytest.approx(measured["clear_delay"], rel=0.02, abs=0)


def test_seeded_leakage_of_a_cleared_state_against_its_operating_point(schematic_corner):
    """With the reset held the state is fixed, so the operating point of the
    session and the seeded copy must agree."""
    fixture = schematic_corner.fixtures["TFF_R"]
    seeded = ch.flop_leakage(schematic_corner, fixture)
    for clock in (0, 1):
        plain = schematic_corner.leakage_power(fixture, {"CLK": clock, "RN": 0})
        state = (("CLK", clock), ("RN", 0), ("Q", 0))
        assert seeded[state] == pytest.approx(plain, rel=0.01, abs=0)
    assert set(seeded) >= {(("CLK", 1), ("RN", 1), ("Q", 1)), (("CLK", 0), ("RN", 1), ("Q", 1))}


def test_seed_of_the_other_state_fails(schematic_corner):
    """Node levels of Q = 0 given for the state with Q = 1: the operating
    point keeps Q low, which must not pass as that state's leakage."""
    fixture = schematic_corner.fixtures["TFF_R"]
    state = (("CLK", 1), ("RN", 1), ("Q", 1))
    seeds = {state: {"A": 0.0, "B": VDD, "C": VDD, "E": 0.0}}
    with pytest.raises(ch.CharacteriseError, match="settled with Q at the other level"):
        ch.seeded_leakage(schematic_corner, fixture, seeds)
