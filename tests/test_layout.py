# ============================================================================
# test_layout.py    stepped stacks and the tables of the divider layouts
# ============================================================================

import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

from fulcrum.layout import ACT_STEP, CellLayout

ROOT = Path(__file__).resolve().parents[1]
Y    = 3.66


def region(cell, layer):
    return db.Region(cell.top.begin_shapes_rec(cell.index[layer])).merged()


def microns(box):
    return tuple(round(value / 1000, 3) for value in (box.left, box.bottom, box.right, box.top))


def stepped(widths):
    cell = CellLayout("STACK", sites=6)
    centres = cell.stack("p", 1.00, Y, widths, [
        ("A", 0.34, True), ("G1", 0.13, None, 0),
        ("B", 0.38, True), ("G2", 0.13, None, 0),
        ("C", 0.34, True)])
    return cell, centres


# ----------------------------------------------------------------------------
# Stepped stacks
# ----------------------------------------------------------------------------

def test_equal_widths_draw_the_scalar_stack():
    listed, _ = stepped([0.30, 0.30])
    scalar = CellLayout("STACK", sites=6)
    scalar.stack("p", 1.00, Y, 0.30, [
        ("A", 0.34, True), ("G1", 0.13, None, 0),
        ("B", 0.38, True), ("G2", 0.13, None, 0),
        ("C", 0.34, True)])
    for layer in ("Activ", "GatPoly", "Cont", "Metal1"):
        assert (region(listed, layer) ^ region(scalar, layer)).is_empty()


@pytest.mark.parametrize("widths", [(0.46, 0.30), (0.30, 0.46)])
def test_step_stays_clear_of_the_narrower_gate(widths):
    cell, centres = stepped(list(widths))
    wide, narrow = max(widths), min(widths)
    activ = region(cell, "Activ")
    gates = db.Region(cell.top.begin_shapes_rec(cell.index["GatPoly"]))
    narrow_gate = [g for g in gates.each() if round(g.bbox().height() / 1000, 3)
                   == round(narrow + 0.36, 3)][0].bbox()
    # Activ above the narrow stack top lies ACT_STEP or more from that gate
    high = activ & db.Region(db.Box(0, round((Y + narrow) * 1000) + 1, 20000, 5040))
    assert not high.is_empty()
    gap = min(abs(b.left - narrow_gate.right) if b.left >= narrow_gate.right
              else abs(narrow_gate.left - b.right) for b in (p.bbox() for p in high.each()))
    assert gap / 1000 == pytest.approx(ACT_STEP)
    # each gate's poly ends 0.18 past its own width
    heights = sorted(round(g.bbox().height() / 1000, 3) for g in gates.each())
    assert heights == sorted(round(w + 0.36, 3) for w in widths)
    assert microns(activ.bbox())[3] == pytest.approx(Y + wide)


@pytest.mark.parametrize("widths", [(0.46, 0.30), (0.30, 0.46)])
def test_shared_contacts_take_the_narrower_width(widths):
    cell, centres = stepped(list(widths))
    contacts = [c.bbox() for c in region(cell, "Cont").each()
                if abs(c.bbox().center().x - round(centres[2] * 1000)) < 1]
    assert contacts
    assert max(c.top for c in contacts) / 1000 <= Y + min(widths) - 0.07 + 1e-9


def test_wrong_number_of_widths_fails():
    with pytest.raises(ValueError, match="3 widths for 2 gates"):
        stepped([0.30, 0.30, 0.30])


# ----------------------------------------------------------------------------
# Divider tables
# ----------------------------------------------------------------------------

def source(name, **table):
    path = ROOT / "cells" / name / f"{name}.py"
    spec = importlib.util.spec_from_file_location(f"layout_{name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    for key, value in table.items():
        assert hasattr(module, key), key
        setattr(module, key, value)
    return module.draw()


def drain_columns(cell, y_low, y_high):
    """x centres of the contacts between y_low and y_high."""
    contacts = region(cell, "Cont")
    return sorted({round(c.bbox().center().x / 1000, 3) for c in contacts.each()
                   if y_low < c.bbox().center().y / 1000 < y_high})


LONGEST = 0.31


@pytest.mark.parametrize("name, lengths", [
    ("DIV3_WN", ("L_MP11", "L_MP12", "L_MPWIR", "L_MP21", "L_MP22")),
    ("DIV23",   ("L_MPMC", "L_MP11", "L_MP12", "L_MPWIR", "L_MP21", "L_MP22")),
])
def test_tables_reach_the_layout(name, lengths):
    short = source(name, **{key: 0.13 for key in lengths})
    long = source(name, **{key: LONGEST for key in lengths})
    pmos = db.Region(db.Box(0, 3300, 20000, 5040))
    channels = [round(g.bbox().width() / 1000, 3) for g in
                (region(long, "GatPoly") & region(long, "Activ") & pmos).each()]
    assert channels.count(LONGEST) == len(lengths)
    assert short.sites == (26 if name == "DIV23" else 22)


def test_div3_wn_keeps_its_sites_and_columns():
    base = source("DIV3_WN")
    long = source("DIV3_WN", L_MP11=LONGEST, L_MP12=LONGEST, L_MPWIR=LONGEST,
                  L_MP21=LONGEST, L_MP22=LONGEST)
    assert long.sites == base.sites == 22
    # X1, Z1, Q1B, X2, Z2 and Q2B keep their columns on both device types
    for cell in (base, long):
        nmos = set(drain_columns(cell, 0.8, 1.5))
        pmos = set(drain_columns(cell, 3.7, 4.5))
        for x in (1.25, 2.65, 4.01, 5.37, 6.77, 8.64):
            assert x in nmos and x in pmos


@pytest.mark.parametrize("pmc, p12, sites", [
    (0.13, 0.13, 26), (0.16, 0.13, 27), (0.13, 0.16, 27), (0.31, 0.31, 27)])
def test_div23_grows_one_site_with_pmc_and_p12(pmc, p12, sites):
    assert source("DIV23", L_MPMC=pmc, L_MP12=p12).sites == sites


def test_div23_z1_stays_in_line():
    cell = source("DIV23", L_MPMC=LONGEST, L_MP12=LONGEST, L_MP11=LONGEST)
    nmos = drain_columns(cell, 0.8, 1.5)
    pmos = drain_columns(cell, 3.7, 4.5)
    z1 = round(2.78 + 2 * (LONGEST - 0.13), 3)
    assert z1 in nmos and z1 in pmos


@pytest.mark.parametrize("name, table", [
    ("DIV3_WN", {"L_MP11": 0.34, "L_MP12": 0.31}),
    ("DIV23",   {"L_MP21": 0.34, "L_MP22": 0.31}),
])
def test_gates_past_the_shared_diffusion_fail(name, table):
    with pytest.raises(ValueError, match="contacted diffusion"):
        source(name, **table)
