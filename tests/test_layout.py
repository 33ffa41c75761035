# ============================================================================
# test_layout.py    stepped stacks of the layout primitives
# ============================================================================

import klayout.db as db
import pytest

from fulcrum.layout import ACT_STEP, CellLayout

Y = 3.66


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
