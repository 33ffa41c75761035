# ============================================================================
# test_static.py    divider static current with the clock held
# ============================================================================

import pytest

from fulcrum import spice, static

ROOT      = spice.ROOT
DIV3_WN   = ROOT / "cells" / "DIV3_WN" / "DIV3_WN.spice"
INV_X1    = ROOT / "cells" / "INV_X1" / "INV_X1.spice"
TYPICAL   = "typ_1p20V_25C"


@pytest.fixture(scope="module")
def held(tmp_path_factory):
    """DIV3_WN's schematic at the typical corner with CLK held high and low."""
    folder = tmp_path_factory.mktemp("static")
    return {level: static.static_current(DIV3_WN, "DIV3_WN", TYPICAL, level, folder=folder)
            for level in (1, 0)}


# ----------------------------------------------------------------------------
# DIV3_WN schematic, typical corner
# ----------------------------------------------------------------------------

def test_both_held_currents_are_tens_of_microamperes(held):
    # wide enough for a re-size of the pull-ups; a lost 1e-6 falls outside
    for current in held.values():
        assert 5e-6 < current < 300e-6


def test_clock_low_draws_more_than_clock_high(held):
    # a swapped clock level turns the order round
    assert held[1] != pytest.approx(held[0], rel=0.05)
    assert held[0] > held[1]


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(static.StaticError, match="missing netlist"):
        static.static_current(tmp_path / "none.spice", "DIV3_WN", TYPICAL, 0)


def test_unknown_cell_fails():
    with pytest.raises(static.StaticError, match="unknown cell 'DIV4'"):
        static.static_current(DIV3_WN, "DIV4", TYPICAL, 0)


def test_netlist_without_the_cell_fails():
    with pytest.raises(static.StaticError, match="no subcircuit DIV3_WN"):
        static.static_current(INV_X1, "DIV3_WN", TYPICAL, 0)


def test_unknown_corner_fails():
    with pytest.raises(static.StaticError, match="unknown corner 'typ_1p25V_25C'"):
        static.static_current(DIV3_WN, "DIV3_WN", "typ_1p25V_25C", 0)
    with pytest.raises(static.StaticError, match="unknown corner 'typ_1p25V_25C'"):
        static.stage_current("typ_1p25V_25C", 0.30, 0.13)


@pytest.mark.parametrize("clk, mc", [(0.5, 0), (2, 0), (0, 1)])
def test_levels_other_than_held_ones_fail(clk, mc):
    with pytest.raises(static.StaticError):
        static.static_current(DIV3_WN, "DIV3_WN", TYPICAL, clk, mc)


@pytest.mark.parametrize("width, length", [(0, 0.13), (0.30, -0.13), (float("nan"), 0.13)])
def test_stage_sizes_that_are_no_sizes_fail(width, length):
    with pytest.raises(static.StaticError, match="not a positive size"):
        static.stage_current(TYPICAL, width, length)


# ----------------------------------------------------------------------------
# ngspice answers that must fail
# ----------------------------------------------------------------------------

VOLTAGES = "\n".join(f"v(xdut.{node.lower()}) = 6.0e-01" for node in static.NODES)

ANSWERS = {
    "missing":      VOLTAGES,
    "not-a-number": "i(vsup) = -1.0e-0x4\n" + VOLTAGES,
    "nan":          "i(vsup) = nan\n" + VOLTAGES,
    "zero":         "i(vsup) = 0.000000000e+00\n" + VOLTAGES,
    "wrong-sense":  "i(vsup) = 1.0e-04\n" + VOLTAGES,
    "no-node":      "i(vsup) = -1.0e-04\n" + VOLTAGES.replace("v(xdut.x2)", "v(xdut.x9)"),
    "empty":        "",
}


@pytest.mark.parametrize("answer", ANSWERS.values(), ids=ANSWERS.keys())
def test_garbled_cell_answer_fails(monkeypatch, answer):
    monkeypatch.setattr(static.spice, "run", lambda folder, deck, **options: answer)
    with pytest.raises(static.StaticError):
        static.static_current(DIV3_WN, "DIV3_WN", TYPICAL, 0)


STAGE_ANSWERS = {
    "missing":      "v(z) = 1.2e-01",
    "not-a-number": "i(vsense) = six\nv(z) = 1.2e-01",
    "zero":         "i(vsense) = 0\nv(z) = 1.2e-01",
    "no-node":      "i(vsense) = 6.3e-05",
}


@pytest.mark.parametrize("answer", STAGE_ANSWERS.values(), ids=STAGE_ANSWERS.keys())
def test_garbled_stage_answer_fails(monkeypatch, answer):
    monkeypatch.setattr(static.spice, "run", lambda folder, deck, **options: answer)
    with pytest.raises(static.StaticError):
        static.stage_current(TYPICAL, 0.30, 0.13)


def test_a_failed_run_is_no_current(monkeypatch):
    def fails(folder, deck, **options):
        raise spice.SpiceError("ngspice is not on PATH")
    monkeypatch.setattr(static.spice, "run", fails)
    with pytest.raises(spice.SpiceError):
        static.static_current(DIV3_WN, "DIV3_WN", TYPICAL, 0)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_command_prints_both_currents(monkeypatch, capsys):
    figures = {1: 33.5e-6, 0: 102.0e-6}
    monkeypatch.setattr(static, "static_current",
                        lambda netlist, cell, corner, clk, mc=0: figures[clk])
    assert static.main([str(DIV3_WN), "DIV3_WN", "--corner", TYPICAL]) == 0
    out = capsys.readouterr().out
    assert "CLK high     33.50 uA" in out
    assert "CLK low     102.00 uA" in out


def test_command_fails_on_a_missing_netlist(tmp_path, capsys):
    assert static.main([str(tmp_path / "none.spice"), "DIV3_WN"]) == 1
    assert "missing netlist" in capsys.readouterr().err
