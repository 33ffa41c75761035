# ============================================================================
# INV_X1.py    layout of the unit inverter
# ============================================================================

import sys

from fulcrum.layout import CellLayout

WN = 0.74
WP = 1.12
L  = 0.13


def draw():
    cell = CellLayout("INV_X1", sites=3)
    cell.frame()

    # devices, one poly line from NMOS to PMOS
    n = cell.stack("n", 0.31, 0.48, WN, [("VSS", 0.345, True), ("A", L, None, 0), ("Y", 0.34, True)], window=(0.55, 2.0))
    p = cell.stack("p", 0.31, 3.44, WP, [("VDD", 0.345, True), ("A", L, None, 0), ("Y", 0.34, True)], window=(3.0, 4.47))
    gate_x = n[1]

    # PMOS implant side to side, so it merges with the neighbours'
    cell.box("pSD", 0, 3.44 - 0.30, cell.width, 4.86)
    cell.box("GatPoly", gate_x - L / 2, 0.48 + WN, gate_x + L / 2, 3.44)

    # A on track 6
    cell.gate_contact(0.48, 2.52)
    cell.box("GatPoly", 0.41, 2.37, gate_x + L / 2, 2.67)
    cell.pin("A", 0.095, 2.39, 0.70, 2.65)

    # rails to sources
    cell.box("Metal1", n[0] - 0.08, 0, n[0] + 0.08, 1.15)
    cell.box("Metal1", p[0] - 0.08, 3.55, p[0] + 0.08, 5.04)

    # Y strip and its pin
    cell.pin("Y", n[2] - 0.08, 0.55, n[2] + 0.08, 4.47)
    cell.pin("Y", n[2] - 0.08, 2.39, 1.35, 2.65)
    return cell


if __name__ == "__main__":
    draw().write(sys.argv[1])
