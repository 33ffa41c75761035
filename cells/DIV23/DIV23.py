# ============================================================================
# DIV23.py    layout of the hardened E-TSPC divide-by-2/3
# ============================================================================

import math
import sys

from fulcrum.layout import CONT, CellLayout
from fulcrum.template import BAR_INSET, NRING_Y, RING_WIDTH, SITE_WIDTH

L      = 0.13
M_DIFF = 0.18              # uncontacted diffusion of a series pair (Gat.b)
W_DIFF = 0.42              # diffusion W1 between the Q2B and MC gates
SHARED = 0.38              # least contacted diffusion between two gates
SITES  = 26

# ----------------------------------------------------------------------------
# Device widths
# ----------------------------------------------------------------------------
# DIV23.spice holds the same widths and changes with this table.  Devices
# drawn in one finger stack must keep one width; the pull-ups of the first
# and second stages are stepped stacks, each gate with a width of its own.
# As drawn, the first-stage NMOS take 0.30 to 0.76, the output pairs 0.35 to
# 0.66, the output pull-ups 0.30 to 0.90, the other pull-ups 0.30 to 0.46
# and the buffer's first stage up to 0.90 p and 0.66 n.

WP_OUT  = 0.70             # output stage pull-ups

W_MN11  = 0.46
W_MN12  = 0.46
W_MN13  = 0.35
W_MN14  = 0.35
W_MN21  = 0.46
W_MN22  = 0.46
W_MN23  = 0.60
W_MN24  = 0.60
W_NB1   = 0.40             # output buffer, first stage
W_NBUF  = 0.60             # output buffer, every finger of the later stages

W_MPMC  = 0.46
W_MP11  = 0.46
W_MP12  = 0.30
W_MP13  = WP_OUT
W_MPWIR = 0.30
W_MP21  = 0.30
W_MP22  = 0.30
W_MP23  = WP_OUT
W_PB1   = 0.85
W_PBUF  = 0.85

# ----------------------------------------------------------------------------
# Device lengths
# ----------------------------------------------------------------------------
# DIV23.spice holds the same lengths and changes with this table.  Every
# other gate is L long.  Each length below may take 0.13 to 0.31 with any
# width the table above allows.  The Q2B and MC pads hold their places, so
# P11 eats into W1; P_WIR eats into its Q1B diffusion and P21 and P22 into
# their shared VDD diffusion, so X2 and Z2 keep their columns.  PMC and P12
# push Z1 right by what they add over 0.13 each; everything to the right of
# Z1 then moves by a whole site, the cell's 27th, so that the Y pin keeps
# its Metal2 track.

L_MPMC  = L
L_MP11  = L
L_MP12  = 0.25
L_MPWIR = 0.31
L_MP21  = L
L_MP22  = 0.25

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
# Same rows as DIV3_WN.  Clocked gates take their pads at the outer rows,
# every other gate at the inner rows.  MC has its pad at the inner PMOS row
# beside the Q2B pad of P11, and its pin is that pad widened on track 8.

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
N_FIT     = (0.35, 0.66)     # first-stage NMOS widths with the CLK pad over X
N_TOP     = 1.53             # highest NMOS top under an inner pad (Cnt.e)
P_EDGE    = 4.54             # highest PMOS state-node drain, 0.50 from VDD's centre
PAD_HALF  = 0.15             # poly pad half width
PAD_METAL = 0.45             # Metal1 length of a CLK pad (M1.d)
M1_SPACE  = 0.18             # M1.b

CLK_X     = 0.72             # CLK spine on Metal2
CLK_PADS  = (CLK_X, 4.90)    # CLK pads of MN11 and MN21 moved off their X drain
Q2B_PAD   = 1.615            # P11's pad, clear of the X1 strap
MC_PAD    = 2.115            # PMC's pad, its pin over the Metal2 track at 2.16
RING_TIE  = 0.80             # n+ ring contact of a grown cell, left of X1
MC_ACCESS = 2.45             # right end of the MC access bar
Y_ACCESS  = 2.10             # pin track 5
Y_TRACK   = 10.80            # Metal2 track over the Y access

BUF_X      = 8.62            # first buffer stage
BUF_GAP    = 0.21            # Act.b between the two buffer stacks
PAD_SHIFT  = 0.19            # buffer gate pads over the next rail diffusion
PAD_NEAR   = 0.11            # the same, Gat.b clear of the next finger's end
BRIDGE_GAP = 0.18            # poly joining two fingers, Gat.c past the active


def shared(*widths):
    """Width of a finger stack, from the widths of its devices."""
    if len(set(widths)) != 1:
        raise ValueError(f"DIV23: devices of one finger stack differ in width {widths}")
    return widths[0]


def between(span, *lengths):
    """Contacted diffusion left between gates within a fixed drain span."""
    size = round(span - sum(lengths), 6)
    if size < SHARED:
        raise ValueError(f"DIV23: gates of {lengths} leave {size} um of contacted diffusion")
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


def pad_metal(cell, x, row, left, low, high):
    """Metal1 of a CLK pad, left of x by left where the Metal1 edges low and
    high of its neighbours allow, else shifted towards the roomier side."""
    start = round(min(max(x - left, low + M1_SPACE), high - M1_SPACE - PAD_METAL), 6)
    if start > round(x - 0.145, 6) or round(start + PAD_METAL, 6) < round(x + 0.145, 6):
        raise ValueError(f"DIV23: no room for the CLK pad metal at x = {x:.3f}")
    cell.box("Metal1", start, row - 0.105, start + PAD_METAL, row + 0.105)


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
    # Z1 moves right by what PMC and P12 add, and the rest of the cell by
    # whole sites
    grow = round(L_MPMC + L_MP12 - 2 * L, 6)
    offset = round(SITE_WIDTH * math.ceil(max(grow, 0.0) / SITE_WIDTH - 1e-9), 6)

    cell = CellLayout("DIV23", sites=SITES + round(offset / SITE_WIDTH), hardened=True)
    cell.frame()
    cell.rings()

    # Past 26 sites the middle of the n+ ring lies more than 6 um from the
    # contacts of the side bars (LU.d), so a grown cell ties it once more,
    # joined on Metal1 to the left bar and flush with the contact above and
    # below to keep clear of the CLK pin.
    if offset:
        y = sum(NRING_Y) / 2
        cell.contact(RING_TIE, y)
        cell.box("Metal1", BAR_INSET + RING_WIDTH / 2 - CONT / 2, y - CONT / 2,
                 RING_TIE + CONT / 2 + 0.05, y + CONT / 2)

    # ------------------------------------------------------------------------
    # NMOS
    # ------------------------------------------------------------------------
    # Same-type state-node drains stay 1.02 apart, as in DIV3_WN.  The first
    # pair's VSS diffusion is wider so that Z1 stays in line with its PMOS
    # drain past the series pull-up of P11 and PMC.
    #                   net    size   contact / net  length side  shift
    n1, n1_moved = first_stage(cell, 1.06, shared(W_MN11, W_MN12), [
        ("X1",  0.34, True), ("CLK", L, "bottom", -0.135),
        ("VSS", 0.93 + grow, True), ("X1", L, "top", -0.18),
        ("Z1",  0.34, True)], CLK_PADS[0])
    n2 = nstack(cell, 3.14 + offset, shared(W_MN13, W_MN14), [
        ("VSS", 0.37, True), ("Z1",  L, "top",    -0.18),
        ("M1",  M_DIFF, False), ("CLK", L, "bottom", 0.15),
        ("Q1B", 0.34, True)])
    n3, n3_moved = first_stage(cell, 5.35 + offset, shared(W_MN21, W_MN22), [
        ("X2",  0.34, True), ("CLK", L, "bottom", -0.15),
        ("VSS", 0.76, True, -0.19), ("X2", L, "top", -0.18),
        ("Z2",  0.34, True)], CLK_PADS[1] + offset)
    n4 = nstack(cell, 7.26 + offset, shared(W_MN23, W_MN24), [
        ("VSS", 0.37, True), ("Z2",  L, "top",    -0.18),
        ("M2",  M_DIFF, False), ("CLK", L, "bottom", 0.15),
        ("Q2B", 0.34, True)])

    # Output buffer: three inverters, the last of two fingers, so that Q2B
    # carries one small gate and Y drives a TFF_R clock pin and its wire.
    # The two fingers of the last stage are joined in poly beyond the active,
    # which leaves one gate strap for them over the outer rail diffusion.
    # YB2's contact sits 0.10 out in a wider diffusion to keep Metal1 clear
    # of the YB1 gate strap beside it.
    nb1 = nstack(cell, BUF_X + offset, W_NB1, [
        ("VSS", 0.34, True), ("Q2B", L, "top", -PAD_SHIFT),
        ("YB1", 0.34, True)])
    nb2 = nstack(cell, nb1.end + BUF_GAP, W_NBUF, [
        ("YB2", 0.44, True, -0.10), ("YB1", L, "top", PAD_NEAR),
        ("VSS", 0.38, True), ("YB2", L, None, 0),
        ("Y",   0.38, True), ("YB2", L, "top", PAD_SHIFT),
        ("VSS", 0.34, True)])

    # ------------------------------------------------------------------------
    # PMOS
    # ------------------------------------------------------------------------
    # P11, PMC and P12 form one stepped stack, as do P_WIR, P21 and P22: a
    # diffusion between gates of different widths steps 0.08 clear of the
    # narrower gate (Gat.d), so each gate keeps its own width.  W1 holds the
    # Q2B and MC pads side by side on the inner row.  The long VDD diffusion
    # of P21 and P22 keeps X2 and Z2 apart.
    # P11 takes its length out of W1, so PMC's gate starts at 1.95 whatever
    # the lengths
    p11 = 1.40 + L_MP11 / 2
    pmc = 1.95 + L_MPMC / 2
    p1 = pstack(cell, 1.06, [W_MP11, W_MPMC, W_MP12], [
        ("X1",  0.34, True), ("Q2B", L_MP11, "bottom", Q2B_PAD - p11),
        ("W1",  W_DIFF + L - L_MP11, False), ("MC", L_MPMC, "bottom", MC_PAD - pmc),
        ("VDD", SHARED, True), ("CLK", L_MP12, "top", 0.15),
        ("Z1",  0.34, True)])
    p3 = output_pstack(cell, 3.14 + offset, W_MP13, [
        ("VDD", 0.68, True), ("Z1",  L, "bottom", -0.15),
        ("Q1B", 0.34, True)])
    p4 = pstack(cell, 4.50 + offset, [W_MPWIR, W_MP21, W_MP22], [
        ("Q1B", 0.68 + L - L_MPWIR, True), ("VSS", L_MPWIR, "bottom", -0.15),   # P_WIR
        ("X2",  SHARED, True), ("Q2B", L_MP21, "bottom", 0.15),
        ("VDD", between(1.02, L_MP21, L_MP22), True), ("CLK", L_MP22, "top", 0.15),
        ("Z2",  0.34, True)])
    p7 = output_pstack(cell, 7.26 + offset, W_MP23, [
        ("VDD", 0.68, True), ("Z2",  L, "bottom", -0.15),
        ("Q2B", 0.34, True)])
    pb1 = pstack(cell, BUF_X + offset, W_PB1, [
        ("VDD", 0.34, True), ("Q2B", L, "bottom", -PAD_SHIFT),
        ("YB1", 0.34, True)])
    pb2 = pstack(cell, pb1.end + BUF_GAP, W_PBUF, [
        ("YB2", 0.44, True, -0.10), ("YB1", L, "bottom", PAD_NEAR),
        ("VDD", 0.38, True), ("YB2", L, None, 0),
        ("Y",   0.38, True), ("YB2", L, "bottom", PAD_SHIFT),
        ("VDD", 0.34, True)])

    # ------------------------------------------------------------------------
    # Rails to sources
    # ------------------------------------------------------------------------
    for x in (n1[2], n2[0], n3[2], n4[0], nb1[0], nb2[2], nb2[6]):
        strap(cell, x, 0.0, 1.20)
    for x in (p1[4], p3[0], p4[4], p7[0], pb1[0], pb2[2], pb2[6]):
        strap(cell, x, 3.80, 5.04)

    # ------------------------------------------------------------------------
    # Drain straps
    # ------------------------------------------------------------------------
    for net, x in (("X1", n1[0]), ("Z1", n1[4]), ("Q1B", n2[4]),
                   ("X2", n3[0]), ("Z2", n3[4]), ("Q2B", n4[4])):
        strap(cell, x, 1.00, 3.88)
        cell.label(net, x, 2.00)
    cell.box("Metal1", p3[2] - 0.08, 3.72, p4[0] + 0.08, 3.88)

    # ------------------------------------------------------------------------
    # Gate links
    # ------------------------------------------------------------------------
    # X1 and X2 into the second stages, level A
    for drain, gate in ((n1[0], n1.pads[3]), (n3[0], n3.pads[3])):
        strap(cell, gate, ROW_N_IN, 2.05)
        link(cell, ROW_N_IN, drain, gate)

    # Z1 and Z2 into the output stages, level B
    for drain, gate, series in ((n1[4], p3.pads[1], n2.pads[1]),
                                (n3[4], p7.pads[1], n4.pads[1])):
        strap(cell, gate, LEVEL_B, ROW_P_IN)
        link(cell, LEVEL_B, drain, gate)
        jog(cell, series, ROW_N_IN, gate, LEVEL_B)

    # P_WIR gate to the VSS source of the second NMOS pair
    pwir = p4.pads[1]
    strap(cell, pwir, LEVEL_B, ROW_P_IN)
    strap(cell, n3[2], 1.20, LEVEL_B)
    link(cell, LEVEL_B, pwir, n3[2])

    # Q2B to P11, P21 and the first buffer stage, level C
    out_gate = pb1.pads[1]
    q2b_gates = [p1.pads[1], p4.pads[3]]
    for x in q2b_gates:
        strap(cell, x, LEVEL_C, ROW_P_IN)
    strap(cell, out_gate, ROW_N_IN, ROW_P_IN)
    cell.box("Metal2", q2b_gates[0], LEVEL_C - 0.10, out_gate, LEVEL_C + 0.10)
    for x in q2b_gates + [n4[4], out_gate]:
        cell.via1(x, LEVEL_C)

    # Output buffer: drains, gate straps, the poly joining the last stage's
    # fingers, YB1 on level B and YB2 on level C
    for net, x in (("YB1", nb1[2]), ("YB2", nb2[0])):
        strap(cell, x, 1.00, 3.88)
        cell.label(net, x, 2.00)
    for x in (nb2.pads[1], nb2.pads[5]):
        strap(cell, x, ROW_N_IN, ROW_P_IN)
    left, right = nb2[3] - L / 2, nb2[5] + L / 2
    cell.box("GatPoly", left, N_Y - BRIDGE_GAP - L, right, N_Y - BRIDGE_GAP)
    cell.box("GatPoly", left, P_Y + W_PBUF + BRIDGE_GAP, right, P_Y + W_PBUF + BRIDGE_GAP + L)
    link(cell, LEVEL_B, nb1[2], nb2.pads[1])
    link(cell, LEVEL_C, nb2[0], nb2.pads[5])

    # CLK: outer rows on Metal2, joined by a spine at the left
    n_clk = [n1.pads[1], n2.pads[3], n3.pads[1], n4.pads[3]]
    p_clk = [p1.pads[5], p4.pads[5]]
    for row, xs in ((ROW_N_OUT, n_clk), (ROW_P_OUT, p_clk)):
        for x in xs:
            cell.via1(x, row)
        cell.box("Metal2", CLK_X - 0.10, row - 0.10, max(xs), row + 0.10)
    cell.box("Metal2", CLK_X - 0.10, ROW_N_OUT - 0.10, CLK_X + 0.10, ROW_P_OUT + 0.10)

    # Metal1 area of the CLK pads, widened away from their neighbours; a pad
    # moved off its X drain widens up and down instead, and a PMOS pad gives
    # way to the VDD straps beside it
    for x, left, right, moved in ((n_clk[0], 0.225, 0.225, n1_moved),
                                  (n_clk[1], 0.145, 0.305, False),
                                  (n_clk[2], 0.305, 0.145, n3_moved),
                                  (n_clk[3], 0.145, 0.305, False)):
        if moved:
            cell.box("Metal1", x - 0.145, ROW_N_OUT - 0.16, x + 0.145, ROW_N_OUT + 0.16)
        else:
            cell.box("Metal1", x - left, ROW_N_OUT - 0.105, x + right, ROW_N_OUT + 0.105)
    for x, left, low, high in ((p_clk[0], 0.145, p1[4], p3[0]), (p_clk[1], 0.305, p4[4], p7[0])):
        pad_metal(cell, x, ROW_P_OUT, left, low + 0.08, high - 0.08)

    # ------------------------------------------------------------------------
    # Pins
    # ------------------------------------------------------------------------
    cell.pin("CLK", 0.095, 2.39, 0.94, 2.65)
    cell.via1(CLK_X, 2.52)

    # Level C below and the PMOS CLK row above cross the Metal2 track over
    # the MC bar, so a router reaches MC through a Via2 stacked on its Via1.
    mc = p1.pads[3]
    cell.pin("MC", mc - 0.13, ROW_P_IN - 0.08, mc + 0.13, ROW_P_IN + 0.08)
    cell.pin("MC", mc - 0.13, 3.255, MC_ACCESS, 3.465)

    # Y's access sits below level B, clear of the YB2 link on level C
    cell.pin("Y", nb2[4] - 0.08, 1.00, nb2[4] + 0.08, 3.80)
    cell.pin("Y", Y_TRACK + offset - 0.145, Y_ACCESS - 0.105, nb2[4] + 0.08, Y_ACCESS + 0.105)
    return cell


if __name__ == "__main__":
    draw().write(sys.argv[1])
