# ============================================================================
# DIV3_WN.py    layout of the hardened E-TSPC divide-by-3
# ============================================================================

import sys

from fulcrum.layout import CellLayout

L = 0.13

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
# NMOS Activ starts at N_Y, PMOS Activ ends at or below P_TOP.  Clocked gates
# take their pads at the outer rows (next to the rails, joined on Metal2),
# every other gate at the inner rows facing the ring zone, where the
# drain straps and the Metal2 links run.

N_Y       = 0.87
P_Y       = 3.66
ROW_N_OUT = 0.65             # CLK pads below the NMOS
ROW_N_IN  = 1.75             # pads above the NMOS, Metal2 level A
LEVEL_B   = 2.25
LEVEL_C   = 2.75
ROW_P_IN  = 3.42             # pads below the PMOS
ROW_P_OUT = 4.405            # CLK pads above the PMOS

N_WINDOW  = (0.935, 1.45)
P_WINDOW  = (3.68, 4.51)
N_ROWS    = {"bottom": ROW_N_OUT, "top": ROW_N_IN}
P_ROWS    = {"bottom": ROW_P_IN, "top": ROW_P_OUT}

CLK_X     = 0.72             # CLK spine on Metal2
Y_ACCESS  = 9.99             # right end of the Y access bar


def nstack(cell, x, w, parts):
    return cell.stack("n", x, N_Y, w, parts, window=N_WINDOW, pad_rows=N_ROWS)


def pstack(cell, x, w, parts):
    return cell.stack("p", x, P_Y, w, parts, window=P_WINDOW, pad_rows=P_ROWS)


def strap(cell, x, y1, y2):
    cell.box("Metal1", x - 0.08, y1, x + 0.08, y2)


def link(cell, y, x1, x2):
    """Metal2 link between two Via1 at the same height."""
    cell.via1(x1, y)
    cell.via1(x2, y)
    cell.box("Metal2", min(x1, x2), y - 0.10, max(x1, x2), y + 0.10)


def draw():
    cell = CellLayout("DIV3_WN", sites=22, hardened=True)
    cell.frame()
    cell.rings()

    # ------------------------------------------------------------------------
    # NMOS
    # ------------------------------------------------------------------------
    #                   net    size   contact / net  length side  shift
    n1 = nstack(cell, 1.10, 0.66, [
        ("X1",  0.34, True), ("CLK", L, "bottom", -0.135),
        ("VSS", 0.76, True), ("X1",  L, "top",    -0.18),
        ("Z1",  0.34, True)])
    n2 = nstack(cell, 3.01, 0.35, [
        ("VSS", 0.68, True), ("CLK", L, "bottom", 0.15),
        ("Q1B", 0.34, True)])
    n3 = nstack(cell, 5.22, 0.66, [
        ("X2",  0.34, True), ("CLK", L, "bottom", -0.15),
        ("VSS", 0.76, True, -0.19), ("X2", L, "top", -0.18),
        ("Z2",  0.34, True)])
    n4 = nstack(cell, 7.13, 0.35, [
        ("VSS", 1.19, True), ("CLK", L, "bottom", 0.15),
        ("Q2B", 0.34, True)])
    n5 = nstack(cell, 9.00, 0.50, [
        ("VSS", 0.34, True), ("Q2B", L, "top", -0.18),
        ("Y",   0.34, True)])

    # ------------------------------------------------------------------------
    # PMOS
    # ------------------------------------------------------------------------
    p1 = pstack(cell, 1.10, 0.30, [
        ("X1",  0.34, True), ("Q2B", L, "bottom", 0.15),
        ("VDD", 0.76, True), ("CLK", L, "top",    0.15),
        ("Z1",  0.34, True)])
    p2 = pstack(cell, 3.01, 0.90, [
        ("VDD", 0.68, True), ("Z1",  L, "bottom", -0.15),
        ("Q1B", 0.34, True)])
    p3 = pstack(cell, 4.37, 0.30, [
        ("Q1B", 0.68, True), ("VSS", L, "bottom", -0.15),   # P_WIR
        ("X2",  0.38, True), ("Q2B", L, "bottom", 0.15),
        ("VDD", 0.34, True)])
    p4 = pstack(cell, 6.62, 0.30, [
        ("Z2",  0.34, True), ("CLK", L, "top",    -0.18),
        ("VDD", 0.34, True)])
    p5 = pstack(cell, 7.64, 0.90, [
        ("VDD", 0.68, True), ("Z2",  L, "bottom", -0.15),
        ("Q2B", 0.34, True)])
    p6 = pstack(cell, 9.00, 0.80, [
        ("VDD", 0.34, True), ("Q2B", L, "bottom", -0.18),
        ("Y",   0.34, True)])

    # ------------------------------------------------------------------------
    # Rails to sources
    # ------------------------------------------------------------------------
    for x in (n1[2], n2[0], n3[2], n4[0], n5[0]):
        strap(cell, x, 0.0, 1.20)
    for x in (p1[2], p2[0], p3[4], p4[2], p5[0], p6[0]):
        strap(cell, x, 3.80, 5.04)

    # ------------------------------------------------------------------------
    # Drain straps
    # ------------------------------------------------------------------------
    for net, x in (("X1", n1[0]), ("Z1", n1[4]), ("Q1B", n2[2]),
                   ("X2", n3[0]), ("Z2", n3[4]), ("Q2B", n4[2])):
        strap(cell, x, 1.00, 3.80)
        cell.label(net, x, 2.00)
    cell.box("Metal1", p2[2] - 0.08, 3.72, p3[0] + 0.08, 3.88)

    # ------------------------------------------------------------------------
    # Gate links
    # ------------------------------------------------------------------------
    # X1 and X2 into the second stages, level A
    for drain, gate in ((n1[0], n1.pads[3]), (n3[0], n3.pads[3])):
        strap(cell, gate, ROW_N_IN, 2.05)
        link(cell, ROW_N_IN, drain, gate)

    # Z1 and Z2 into the output stages, level B
    for drain, gate in ((n1[4], p2.pads[1]), (n3[4], p5.pads[1])):
        strap(cell, gate, LEVEL_B, ROW_P_IN)
        link(cell, LEVEL_B, drain, gate)

    # P_WIR gate to the VSS source of the second NMOS pair
    pwir = p3.pads[1]
    strap(cell, pwir, LEVEL_B, ROW_P_IN)
    strap(cell, n3[2], 1.20, LEVEL_B)
    link(cell, LEVEL_B, pwir, n3[2])

    # Q2B to P11, P21 and the output inverter, level C
    q2b_gates = [p1.pads[1], p3.pads[3]]
    for x in q2b_gates:
        strap(cell, x, LEVEL_C, ROW_P_IN)
    out_gate = p6.pads[1]
    strap(cell, out_gate, ROW_N_IN, ROW_P_IN)
    cell.box("Metal2", q2b_gates[0], LEVEL_C - 0.10, out_gate, LEVEL_C + 0.10)
    for x in q2b_gates + [n4[2], out_gate]:
        cell.via1(x, LEVEL_C)

    # CLK: outer rows on Metal2, joined by a spine at the left
    n_clk = [n1.pads[1], n2.pads[1], n3.pads[1], n4.pads[1]]
    p_clk = [p1.pads[3], p4.pads[1]]
    for row, xs in ((ROW_N_OUT, n_clk), (ROW_P_OUT, p_clk)):
        for x in xs:
            cell.via1(x, row)
        cell.box("Metal2", CLK_X - 0.10, row - 0.10, max(xs), row + 0.10)
    cell.box("Metal2", CLK_X - 0.10, ROW_N_OUT - 0.10, CLK_X + 0.10, ROW_P_OUT + 0.10)

    # Metal1 area of the CLK pads, widened away from their neighbours
    for x, left, right in ((n_clk[0], 0.225, 0.225), (n_clk[1], 0.145, 0.305),
                           (n_clk[2], 0.305, 0.145), (n_clk[3], 0.145, 0.305)):
        cell.box("Metal1", x - left, ROW_N_OUT - 0.105, x + right, ROW_N_OUT + 0.105)
    for x, left, right in ((p_clk[0], 0.145, 0.305), (p_clk[1], 0.305, 0.145)):
        cell.box("Metal1", x - left, ROW_P_OUT - 0.105, x + right, ROW_P_OUT + 0.105)

    # ------------------------------------------------------------------------
    # Pins
    # ------------------------------------------------------------------------
    cell.pin("CLK", 0.095, 2.39, 0.94, 2.65)
    cell.via1(CLK_X, 2.52)
    cell.pin("Y", n5[2] - 0.08, 1.00, n5[2] + 0.08, 3.80)
    cell.pin("Y", n5[2] - 0.08, 2.39, Y_ACCESS, 2.65)
    return cell


if __name__ == "__main__":
    draw().write(sys.argv[1])
