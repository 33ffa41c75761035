# ============================================================================
# DIV3_WN.py    layout of the hardened E-TSPC divide-by-3
# ============================================================================

import sys

from fulcrum.layout import CellLayout

L      = 0.13
M_DIFF = 0.18              # uncontacted diffusion of a series pair (Gat.b)
SHARED = 0.38              # least contacted diffusion between two gates
GAP    = 0.21              # Activ space (Act.b)

# ----------------------------------------------------------------------------
# Device widths
# ----------------------------------------------------------------------------
# DIV3_WN.spice holds the same widths and changes with this table.  Devices
# drawn in one finger stack must keep one width.  As drawn, WN_OUT fits up to
# 0.66 (the Z pads above it), WP_OUT up to 0.90 (the inner pads below it),
# the first-stage NMOS from 0.30 to 0.76, the other pull-ups up to 0.46 and
# the output inverter up to 0.90 p and 0.66 n.

WN_OUT  = 0.35             # output stage series pairs
WP_OUT  = 0.40             # output stage pull-ups

W_MN11  = 0.30
W_MN12  = 0.30
W_MN13  = WN_OUT
W_MN14  = WN_OUT
W_MN21  = 0.30
W_MN22  = 0.30
W_MN23  = WN_OUT
W_MN24  = WN_OUT
W_MN3   = 0.50

W_MP11  = 0.30
W_MP12  = 0.30
W_MP13  = WP_OUT
W_MPWIR = 0.30
W_MP21  = 0.30
W_MP22  = 0.30
W_MP23  = WP_OUT
W_MP3   = 0.80

# ----------------------------------------------------------------------------
# Device lengths
# ----------------------------------------------------------------------------
# DIV3_WN.spice holds the same lengths and changes with this table.  Every
# other gate is L long.  Each length below may take 0.13 to 0.31 with any
# width the table above allows: P11 and P12 eat into their shared VDD
# diffusion, P_WIR into its Q1B diffusion, P21 and P22 push their VDD ends
# right and MP23's stack gives way to P22's, so every drain keeps its column
# on 22 sites.

L_MP11  = 0.25
L_MP12  = 0.25
L_MPWIR = 0.31
L_MP21  = 0.25
L_MP22  = 0.25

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
LEVEL_D   = 1.20             # Metal2 between the CLK row and level A
ROW_N_IN  = 1.75             # pads above the NMOS, Metal2 level A
LEVEL_B   = 2.25
LEVEL_C   = 2.75
ROW_P_IN  = 3.42             # pads below the PMOS
ROW_P_OUT = 4.405            # CLK pads above the PMOS

N_WINDOW  = (0.935, 1.45)
P_WINDOW  = (3.68, 4.51)
N_ROWS    = {"bottom": ROW_N_OUT, "top": ROW_N_IN}
P_ROWS    = {"bottom": ROW_P_IN, "top": ROW_P_OUT}
N_FIT     = (0.35, 0.66)     # first-stage NMOS widths with the CLK pad over X
N_TOP     = 1.53             # highest NMOS top under an inner pad (Cnt.e)
P_EDGE    = 4.54             # highest PMOS state-node drain, 0.50 from VDD's centre
PAD_HALF  = 0.15             # poly pad half width

CLK_X     = 0.72             # CLK spine on Metal2
CLK_PADS  = (CLK_X, 4.80)    # CLK pads of MN11 and MN21 moved off their X drain
Y_ACCESS  = 9.99             # right end of the Y access bar


def shared(*widths):
    """Width of a finger stack, from the widths of its devices."""
    if len(set(widths)) != 1:
        raise ValueError(f"DIV3_WN: devices of one finger stack differ in width {widths}")
    return widths[0]


def between(span, *lengths):
    """Contacted diffusion left between gates within a fixed drain span."""
    size = round(span - sum(lengths), 6)
    if size < SHARED:
        raise ValueError(f"DIV3_WN: gates of {lengths} leave {size} um of contacted diffusion")
    return size


def nstack(cell, x, w, parts):
    return cell.stack("n", x, N_Y, w, parts, window=N_WINDOW, pad_rows=N_ROWS)


def first_stage(cell, x, w, parts, pad_x):
    """NMOS of a first stage and its second-stage pull-down, CLK gate second.

    Outside N_FIT the CLK pad leaves the X drain for pad_x, joined in poly
    below the diffusion, and a stack wider than N_FIT drops below N_Y so that
    its top clears the inner pads.  Returns the stack and whether it moved.
    """
    if N_FIT[0] <= w <= N_FIT[1]:
        return nstack(cell, x, w, parts), False
    y = min(N_Y, N_TOP - w)
    net, length, side, _ = parts[1]
    gate = x + parts[0][1] + length / 2
    parts = [parts[0], (net, length, side, pad_x - gate), *parts[2:]]
    stack = cell.stack("n", x, y, w, parts, window=(y, N_WINDOW[1]), pad_rows=N_ROWS)
    cell.box("GatPoly", pad_x, ROW_N_OUT - PAD_HALF, gate, ROW_N_OUT - PAD_HALF + L)
    return stack, True


def pstack(cell, x, w, parts):
    return cell.stack("p", x, P_Y, w, parts, window=P_WINDOW, pad_rows=P_ROWS)


def output_pstack(cell, x, w, parts):
    """Output pull-up, drawn lower when wide so that its drain keeps 1.00 from
    the same drain of the row flipped above it."""
    y = min(P_Y, P_EDGE - w)
    return cell.stack("p", x, y, w, parts, window=P_WINDOW, pad_rows=P_ROWS)


def strap(cell, x, y1, y2):
    cell.box("Metal1", x - 0.08, y1, x + 0.08, y2)


def link(cell, y, x1, x2):
    """Metal2 link between two Via1 at the same height."""
    cell.via1(x1, y)
    cell.via1(x2, y)
    cell.box("Metal2", min(x1, x2), y - 0.10, max(x1, x2), y + 0.10)


def jog(cell, x1, y1, x2, y2):
    """Metal1 up from (x1, y1), then across to the Via1 landing at (x2, y2)."""
    strap(cell, x1, y1, y2)
    cell.box("Metal1", x1 - 0.08, y2 - 0.105, x2, y2 + 0.105)


def draw():
    cell = CellLayout("DIV3_WN", sites=22, hardened=True)
    cell.frame()
    cell.rings()

    # ------------------------------------------------------------------------
    # NMOS
    # ------------------------------------------------------------------------
    # Same-type state-node drains stay 1.02 apart.  The output pairs take
    # their Z gate out of the VSS diffusion, which holds Q1B and Q2B in line
    # with their PMOS drains.
    #                   net    size   contact / net  length side  shift
    n1, n1_moved = first_stage(cell, 1.10, shared(W_MN11, W_MN12), [
        ("X1",  0.34, True), ("CLK", L, "bottom", -0.135),
        ("VSS", 0.76, True), ("X1",  L, "top",    -0.18),
        ("Z1",  0.34, True)], CLK_PADS[0])
    n2 = nstack(cell, 3.01, shared(W_MN13, W_MN14), [
        ("VSS", 0.37, True), ("Z1",  L, "top",    -0.18),
        ("M1",  M_DIFF, False), ("CLK", L, "bottom", 0.15),
        ("Q1B", 0.34, True)])
    n3, n3_moved = first_stage(cell, 5.22, shared(W_MN21, W_MN22), [
        ("X2",  0.34, True), ("CLK", L, "bottom", -0.15),
        ("VSS", 0.76, True, -0.19), ("X2", L, "top", -0.18),
        ("Z2",  0.34, True)], CLK_PADS[1])
    n4 = nstack(cell, 7.13, shared(W_MN23, W_MN24), [
        ("VSS", 0.88, True), ("Z2",  L, "top",    -0.18),
        ("M2",  M_DIFF, False), ("CLK", L, "bottom", 0.15),
        ("Q2B", 0.34, True)])
    n5 = nstack(cell, 9.00, W_MN3, [
        ("VSS", 0.34, True), ("Q1B", L, "top", -0.18),
        ("Y",   0.34, True)])

    # ------------------------------------------------------------------------
    # PMOS
    # ------------------------------------------------------------------------
    # X1 and Z1 stay 1.02 apart, and P_WIR's gate keeps its right edge, so X2
    # holds its column and its 1.06 from Z2.  MP23's VDD diffusion starts
    # where P22's stack leaves room.
    p1 = pstack(cell, 1.10, shared(W_MP11, W_MP12), [
        ("X1",  0.34, True), ("Q2B", L_MP11, "bottom", 0.15),
        ("VDD", between(1.02, L_MP11, L_MP12), True), ("CLK", L_MP12, "top", 0.15),
        ("Z1",  0.34, True)])
    p2 = output_pstack(cell, 3.01, W_MP13, [
        ("VDD", 0.68, True), ("Z1",  L, "bottom", -0.15),
        ("Q1B", 0.34, True)])
    p3 = pstack(cell, 4.37, shared(W_MPWIR, W_MP21), [
        ("Q1B", 0.68 + L - L_MPWIR, True), ("VSS", L_MPWIR, "bottom", -0.15),   # P_WIR
        ("X2",  0.38, True), ("Q2B", L_MP21, "bottom", 0.15),
        ("VDD", 0.34, True)])
    p4 = pstack(cell, 6.62, W_MP22, [
        ("Z2",  0.34, True), ("CLK", L_MP22, "top", -0.18),
        ("VDD", 0.34, True)])
    mp23 = max(7.64, p4.end + GAP)
    p5 = output_pstack(cell, mp23, W_MP23, [
        ("VDD", 7.64 + 0.68 - mp23, True), ("Z2",  L, "bottom", -0.15),
        ("Q2B", 0.34, True)])
    p6 = pstack(cell, 9.00, W_MP3, [
        ("VDD", 0.34, True), ("Q1B", L, "bottom", -0.18),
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
    # Straps run up to 3.88 because a PMOS drain column centres its contacts,
    # so on a one-contact output pull-up (under 0.64) its Metal1 starts at 3.83.
    for net, x in (("X1", n1[0]), ("Z1", n1[4]), ("Q1B", n2[4]),
                   ("X2", n3[0]), ("Z2", n3[4]), ("Q2B", n4[4])):
        strap(cell, x, 1.00, 3.88)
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
    for drain, gate, series in ((n1[4], p2.pads[1], n2.pads[1]),
                                (n3[4], p5.pads[1], n4.pads[1])):
        strap(cell, gate, LEVEL_B, ROW_P_IN)
        link(cell, LEVEL_B, drain, gate)
        jog(cell, series, ROW_N_IN, gate, LEVEL_B)

    # P_WIR gate to the VSS source of the second NMOS pair
    pwir = p3.pads[1]
    strap(cell, pwir, LEVEL_B, ROW_P_IN)
    strap(cell, n3[2], 1.20, LEVEL_B)
    link(cell, LEVEL_B, pwir, n3[2])

    # Q2B to P11 and P21, level C
    q2b_gates = [p1.pads[1], p3.pads[3]]
    for x in q2b_gates:
        strap(cell, x, LEVEL_C, ROW_P_IN)
    cell.box("Metal2", q2b_gates[0], LEVEL_C - 0.10, n4[4], LEVEL_C + 0.10)
    for x in q2b_gates + [n4[4]]:
        cell.via1(x, LEVEL_C)

    # Q1B to the output inverter, level D
    # The via sits on the inverter's NMOS pad and Metal2 climbs to it, because
    # the inverter's VSS strap holds the Metal1 below that pad.
    out_gate = p6.pads[1]
    strap(cell, out_gate, ROW_N_IN, ROW_P_IN)
    cell.via1(n2[4], LEVEL_D)
    cell.via1(out_gate, ROW_N_IN)
    cell.box("Metal2", n2[4], LEVEL_D - 0.10, out_gate + 0.10, LEVEL_D + 0.10)
    cell.box("Metal2", out_gate - 0.10, LEVEL_D - 0.10, out_gate + 0.10, ROW_N_IN)

    # CLK: outer rows on Metal2, joined by a spine at the left
    n_clk = [n1.pads[1], n2.pads[3], n3.pads[1], n4.pads[3]]
    p_clk = [p1.pads[3], p4.pads[1]]
    for row, xs in ((ROW_N_OUT, n_clk), (ROW_P_OUT, p_clk)):
        for x in xs:
            cell.via1(x, row)
        cell.box("Metal2", CLK_X - 0.10, row - 0.10, max(xs), row + 0.10)
    cell.box("Metal2", CLK_X - 0.10, ROW_N_OUT - 0.10, CLK_X + 0.10, ROW_P_OUT + 0.10)

    # Metal1 area of the CLK pads, widened away from their neighbours; a pad
    # moved off its X drain widens up and down instead
    for x, left, right, moved in ((n_clk[0], 0.225, 0.225, n1_moved),
                                  (n_clk[1], 0.145, 0.305, False),
                                  (n_clk[2], 0.305, 0.145, n3_moved),
                                  (n_clk[3], 0.145, 0.305, False)):
        if moved:
            cell.box("Metal1", x - 0.145, ROW_N_OUT - 0.16, x + 0.145, ROW_N_OUT + 0.16)
        else:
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
