# ============================================================================
# qa_layouts.py    small hardened test cells for the QA deck
# ============================================================================
#
# Each test cell is 6.00 um by 5.04 um: a p+ ring around two NMOS drains A
# and B, an n+ ring in NWell around one PMOS diffusion, and a prBoundary.
# The NMOS drains sit on y 0.80 to 1.30; A ends at x 1.50 and B starts
# gap um to its right.

import klayout.db as db

WIDTH  = 6.0
HEIGHT = 5.04
DRAIN  = 0.50                       # drain width along x
GATE   = 0.13

LAYERS = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Cont":        (6, 0),
    "Metal1":      (8, 0),
    "Metal1.text": (8, 25),
    "pSD":         (14, 0),
    "NWell":       (31, 0),
    "prBoundary":  (189, 4),
}


def _box(layout, cell, layer, x1, y1, x2, y2):
    index = layout.layer(*LAYERS[layer])
    cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))


def _drain(layout, cell, net, x1, x2, y1=0.80, y2=1.30, label=True):
    _box(layout, cell, "Activ", x1, y1, x2, y2)
    middle_x, middle_y = (x1 + x2) / 2, (y1 + y2) / 2
    _box(layout, cell, "Cont", middle_x - 0.08, middle_y - 0.08, middle_x + 0.08, middle_y + 0.08)
    _box(layout, cell, "Metal1", middle_x - 0.13, middle_y - 0.13, middle_x + 0.13, middle_y + 0.13)
    if label:
        index = layout.layer(*LAYERS["Metal1.text"])
        cell.shapes(index).insert(db.DText(net, db.DTrans(db.DVector(middle_x, middle_y))))


def case_cell(layout, name, gap=2.0, ring_cut=None, poly_cross=None, joined=False, left=1.0):
    """One test cell; ring_cut opens the p+ top strip at that x by 0.30 um,
    poly_cross lays a gate line across it there; joined draws A and B as the
    two sides of one NMOS gate instead."""
    cell = layout.create_cell(name)
    _box(layout, cell, "prBoundary", 0, 0, WIDTH, HEIGHT)

    # p+ ring
    strips = [(0, -0.15, WIDTH, 0.15), (0.105, 0.15, 0.405, 1.98),
              (WIDTH - 0.405, 0.15, WIDTH - 0.105, 1.98)]
    if ring_cut is None:
        strips.append((0.105, 1.98, WIDTH - 0.105, 2.28))
    else:
        strips += [(0.105, 1.98, ring_cut, 2.28), (ring_cut + 0.30, 1.98, WIDTH - 0.105, 2.28)]
    for strip in strips:
        _box(layout, cell, "Activ", *strip)
        _box(layout, cell, "pSD", *strip)

    if poly_cross is not None:
        _box(layout, cell, "GatPoly", poly_cross, 1.80, poly_cross + GATE, 2.46)

    # n+ ring and the PMOS diffusion inside it
    _box(layout, cell, "NWell", -0.24, 2.52, WIDTH + 0.24, 5.43)
    for strip in [(0, 4.89, WIDTH, 5.19), (0.105, 3.06, 0.405, 4.89),
                  (WIDTH - 0.405, 3.06, WIDTH - 0.105, 4.89), (0.105, 2.76, WIDTH - 0.105, 3.06)]:
        _box(layout, cell, "Activ", *strip)
    _box(layout, cell, "Activ", 1.0, 3.6, 2.0, 4.2)
    _box(layout, cell, "pSD", 0.9, 3.5, 2.1, 4.3)

    # NMOS drains
    if joined:
        _drain(layout, cell, "A", left, left + DRAIN)
        _drain(layout, cell, "B", left + DRAIN + GATE, left + 2 * DRAIN + GATE)
        _box(layout, cell, "Activ", left, 0.80, left + 2 * DRAIN + GATE, 1.30)
        _box(layout, cell, "GatPoly", left + DRAIN, 0.62, left + DRAIN + GATE, 1.48)
    else:
        _drain(layout, cell, "A", left, left + DRAIN)
        _drain(layout, cell, "B", left + DRAIN + gap, left + 2 * DRAIN + gap)
    return cell


def write(path, placements):
    """A layout of test cells; placements are (name, x, y, options)."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("QA_CASES")
    for name, x, y, options in placements:
        cell = case_cell(layout, name, **options)
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))
    layout.write(str(path))
    return path
