# ============================================================================
# TFF_R.py    layout of the hardened toggle flip-flop with reset
# ============================================================================

import sys

from fulcrum.layout import CellLayout

L      = 0.13
M_DIFF = 0.18              # uncontacted diffusion of a series pair (Gat.b)
END    = 0.34              # contacted diffusion at a stack end
MID    = 0.38              # contacted diffusion between two gates
STUB   = 0.30              # wider device's part of a diffusion shared across a width step
GAP    = 0.21              # Activ between stacks (Act.b)

# ----------------------------------------------------------------------------
# Device widths
# ----------------------------------------------------------------------------
# TFF_R.spice holds the same widths and changes with this table.  Where two
# neighbours in a stack differ, the Activ steps inside their shared
# diffusion, which keeps its contact in the narrower device.

W_MNCK  = 0.42             # clock inverter
W_MPCK  = 0.64

W_MNI1  = 0.42             # master input, A = !E while CLK is low
W_MNI2  = 0.42
W_MPI1  = 0.42
W_MPI2  = 0.42

W_MNA1  = 0.60             # master NAND, B = !(A & RN)
W_MNA2  = 0.60
W_MPA1  = 0.64
W_MPA2  = 0.64

W_MNF1  = 0.30             # master feedback, A = !B while CLK is high
W_MNF2  = 0.30
W_MPF1  = 0.30
W_MPF2  = 0.30

W_MNT2  = 0.60             # TG2
W_MPT2  = 0.64

W_MNE   = 0.42             # slave inverter
W_MPE   = 0.64

W_MNS1  = 0.30             # slave feedback NAND, C = !(E & RN) while CLK is low
W_MNS2  = 0.30
W_MNS3  = 0.30
W_MPS1  = 0.42
W_MPS2  = 0.42
W_MPS3  = 0.42

W_MNQ   = 0.42             # output inverter
W_MPQ   = 0.64

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
# Every NMOS ends at N_TOP and every PMOS starts at P_Y, so the inner pad
# rows see one Activ edge and the outer rows gain room over the narrow
# devices.  Clocked gates take their pads at the outer rows, every gate
# shared by an NMOS and a PMOS at the inner rows, where the drain straps
# cross the ring zone.  Metal2 runs at the levels below.
#
#   level       y      Metal2
#   ROW_N_OUT   0.64   CLK
#   LEVEL_N     1.20   CLKB to the NMOS, E to the slave inverter
#   ROW_N_IN    1.76   RN
#   LEVEL_E     2.27   E
#   LEVEL_A     2.77   A
#   ROW_P_IN    3.28   B, C
#   LEVEL_P     3.85   CLKB to the PMOS, B, SP
#   ROW_P_OUT   4.445  CLK, CLKB, CLK

N_TOP     = 1.46
P_Y       = 3.57
ROW_N_OUT = 0.64
LEVEL_N   = 1.20
ROW_N_IN  = 1.76
LEVEL_E   = 2.27
LEVEL_A   = 2.77
ROW_P_IN  = 3.28
LEVEL_P   = 3.85
ROW_P_OUT = 4.445

N_WINDOW  = (0.925, 1.475)
P_WINDOW  = (3.565, 4.16)
N_ROWS    = {"bottom": ROW_N_OUT, "top": ROW_N_IN}
P_ROWS    = {"bottom": ROW_P_IN, "top": ROW_P_OUT}

X0        = 0.615          # first Activ, clear of the ring bar implant (pSD.d)
N_JOIN    = 1.30           # straps meet every NMOS contact column here
P_JOIN    = 3.80           # and every PMOS column here
SPINE     = (0.24, 8.40)   # CLK on Metal2 from the outer NMOS row to the outer PMOS row
PIN_TRACK = 2.52           # every pin on track 6
RN_ACCESS = 6.48           # Metal2 track over the RN pin


# ----------------------------------------------------------------------------
# Finger stacks
# ----------------------------------------------------------------------------

class Row(dict):
    """Contact or gate x of every named part of a row, with the pad x of each gate."""

    def __init__(self):
        super().__init__()
        self.pads = {}
        self.end = 0.0


def row(cell, kind, x, parts):
    """Draw one diffusion run from x, split into finger stacks where the width changes.

    parts alternates diffusions (name, (net, size, contacted[, offset])) and
    gates (device, (net, width, side, shift)).  A diffusion between two widths
    is contacted in the narrower stack and starts or ends the wider one as a
    stub, so the Activ step stays Act.c from the wider gate and Gat.d from
    the narrower one.
    """
    starts, cursor = [], x
    for index, (_, part) in enumerate(parts):
        starts.append(cursor)
        cursor += part[1] if index % 2 == 0 else L

    runs = []
    for index in range(1, len(parts), 2):
        width = parts[index][1][1]
        if runs and parts[runs[-1][-1]][1][1] == width:
            runs[-1].append(index)
        else:
            runs.append([index])

    result = Row()
    result.end = cursor
    for number, run in enumerate(runs):
        width = parts[run[0]][1][1]
        first, last = run[0] - 1, run[-1] + 1
        before = parts[runs[number - 1][-1]][1][1] if number > 0 else None
        after = parts[runs[number + 1][0]][1][1] if number + 1 < len(runs) else None
        lead_stub = before is not None and before < width
        trail_stub = after is not None and after < width

        pieces = []
        for index in range(first, last + 1):
            net, *rest = parts[index][1]
            if index % 2:
                pieces.append((net, L, rest[1], rest[2]))
            elif (index == first and lead_stub) or (index == last and trail_stub):
                pieces.append((net, STUB, False))
            else:
                pieces.append(parts[index][1])
        start = starts[run[0]] - STUB if lead_stub else starts[first]

        if kind == "n":
            y, window, rows = N_TOP - width, N_WINDOW, N_ROWS
        else:
            y, window, rows = P_Y, P_WINDOW, P_ROWS
        centres = cell.stack(kind, start, y, width, pieces, window=window, pad_rows=rows)

        for offset, index in enumerate(range(first, last + 1)):
            if (index == first and lead_stub) or (index == last and trail_stub):
                continue
            name = parts[index][0]
            result[name] = centres[offset]
            if offset in centres.pads:
                result.pads[name] = centres.pads[offset]
    return result


# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------

def strap(cell, x, y1, y2):
    cell.box("Metal1", x - 0.08, y1, x + 0.08, y2)


def bar(cell, y, x1, x2):
    cell.box("Metal1", x1, y - 0.08, x2, y + 0.08)


def level(cell, y, xs):
    """Metal2 run at height y through a Via1 at each x."""
    for x in xs:
        cell.via1(x, y)
    cell.box("Metal2", min(xs) - 0.145, y - 0.10, max(xs) + 0.145, y + 0.10)


def column(cell, x_n, x_p):
    """Metal1 from an inner NMOS pad up to the inner PMOS pad of the same gate net."""
    if abs(x_n - x_p) > 1e-9:
        raise ValueError(f"TFF_R: gate pads at x = {x_n:.3f} and {x_p:.3f} are not in one column")
    strap(cell, x_n, ROW_N_IN, ROW_P_IN)


def draw():
    cell = CellLayout("TFF_R", sites=19, hardened=True)
    cell.frame()
    cell.rings()

    # ------------------------------------------------------------------------
    # PMOS
    # ------------------------------------------------------------------------
    # A and the B between MPA2 and MPA1 stay 1.02 apart across MPF1.  TG2
    # starts its own stack, so its B terminal is the only B drain near C.
    #                     part      net     size / width  contact / side  shift
    p1 = row(cell, "p", X0, [
        ("CLKB",  ("CLKB", END,    True)),
        ("MPCK",  ("CLK",  W_MPCK, "top",    -0.15)),
        ("VDD1",  ("VDD",  MID,    True)),
        ("MPI1",  ("E",    W_MPI1, "bottom", -0.085)),
        ("IA",    ("IA",   M_DIFF, False)),
        ("MPI2",  ("CLK",  W_MPI2, "top",    0.035)),
        ("A",     ("A",    MID,    True)),
        ("MPF2",  ("CLKB", W_MPF2, "top",    0.035)),
        ("FA",    ("FA",   M_DIFF, False)),
        ("MPF1",  ("B",    W_MPF1, "bottom", 0.085)),
        ("VDD2",  ("VDD",  0.45,   True)),
        ("MPA2",  ("RN",   W_MPA2, "bottom", 0.0)),
        ("B",     ("B",    MID,    True)),
        ("MPA1",  ("A",    W_MPA1, "bottom", 0.0)),
        ("VDD3",  ("VDD",  END,    True))])
    p2 = row(cell, "p", p1.end + GAP, [
        ("B",     ("B",    END,    True)),
        ("MPT2",  ("CLKB", W_MPT2, "top",    0.0)),
        ("C",     ("C",    MID,    True)),
        ("MPS3",  ("CLK",  W_MPS3, "top",    0.0)),
        ("SP1",   ("SP",   MID,    True)),
        ("MPS1",  ("E",    W_MPS1, "bottom", 0.0)),
        ("VDD",   ("VDD",  MID,    True)),
        ("MPS2",  ("RN",   W_MPS2, "bottom", 0.05)),
        ("SP2",   ("SP",   END,    True))])

    # ------------------------------------------------------------------------
    # NMOS
    # ------------------------------------------------------------------------
    # The NMOS repeats the PMOS order, and NA stretches until TG2's gates
    # line up.
    n1_parts = [
        ("CLKB",  ("CLKB", END,    True)),
        ("MNCK",  ("CLK",  W_MNCK, "bottom", -0.15)),
        ("VSS1",  ("VSS",  MID,    True)),
        ("MNI1",  ("E",    W_MNI1, "top",    -0.085)),
        ("IB",    ("IB",   M_DIFF, False)),
        ("MNI2",  ("CLKB", W_MNI2, "bottom", 0.08)),
        ("A",     ("A",    MID,    True)),
        ("MNF2",  ("CLK",  W_MNF2, "bottom", 0.06)),
        ("FB",    ("FB",   M_DIFF, False)),
        ("MNF1",  ("B",    W_MNF1, "top",    0.085)),
        ("VSS2",  ("VSS",  0.45,   True)),
        ("MNA2",  ("RN",   W_MNA2, "top",    0.0)),
        ("NA",    ("NA",   0.0,    False)),
        ("MNA1",  ("A",    W_MNA1, "top",    -0.15)),
        ("B",     ("B",    MID,    True)),
        ("MNT2",  ("CLK",  W_MNT2, "bottom", 0.0)),
        ("C",     ("C",    MID,    True)),
        ("MNS3",  ("CLKB", W_MNS3, "bottom", 0.0)),
        ("SN1",   ("SN1",  MID,    False)),
        ("MNS1",  ("E",    W_MNS1, "top",    0.0)),
        ("SN2",   ("SN2",  MID,    False)),
        ("MNS2",  ("RN",   W_MNS2, "top",    0.05)),
        ("VSS3",  ("VSS",  END,    True))]
    before_tg2 = sum(part[1] if index % 2 == 0 else L
                     for index, (_, part) in enumerate(n1_parts[:15]))
    n1_parts[12] = ("NA", ("NA", p1.end + GAP + END - X0 - before_tg2, False))
    n1 = row(cell, "n", X0, n1_parts)

    # slave and output inverters, one C pad for both gates of each type
    x3 = max(n1.end, p2.end) + GAP
    n2 = row(cell, "n", x3, [
        ("E",     ("E",    END,    True)),
        ("MNE",   ("C",    W_MNE,  None,     0.0)),
        ("VSS",   ("VSS",  MID,    True)),
        ("MNQ",   ("C",    W_MNQ,  None,     0.0)),
        ("Q",     ("Q",    END,    True))])
    p3 = row(cell, "p", x3, [
        ("E",     ("E",    END,    True)),
        ("MPE",   ("C",    W_MPE,  None,     0.0)),
        ("VDD",   ("VDD",  MID,    True)),
        ("MPQ",   ("C",    W_MPQ,  None,     0.0)),
        ("Q",     ("Q",    END,    True))])
    c_pad = n2["VSS"]
    for y in (ROW_N_IN, ROW_P_IN):
        cell.box("GatPoly", n2["MNE"] - L / 2, y - 0.15, n2["MNQ"] + L / 2, y + 0.15)
        cell.gate_contact(c_pad, y)

    # ------------------------------------------------------------------------
    # Rails to sources
    # ------------------------------------------------------------------------
    for x in (n1["VSS1"], n1["VSS2"], n1["VSS3"], n2["VSS"]):
        strap(cell, x, 0.0, N_JOIN)
    for x in (p1["VDD1"], p1["VDD2"], p1["VDD3"], p2["VDD"], p3["VDD"]):
        strap(cell, x, P_JOIN, 5.04)

    # ------------------------------------------------------------------------
    # Drains across the ring zone
    # ------------------------------------------------------------------------
    for net, x in (("A", n1["A"]), ("B", n1["B"]), ("C", n1["C"]), ("E", n2["E"])):
        strap(cell, x, N_JOIN, P_JOIN)
        cell.label(net, x, PIN_TRACK)

    # CLKB steps right around the CLK pin
    clkb = n1["CLKB"]
    jog = clkb + 0.36
    below, above = PIN_TRACK - 0.31, PIN_TRACK + 0.31
    strap(cell, clkb, N_JOIN, below)
    cell.box("Metal1", clkb - 0.08, below - 0.16, jog + 0.08, below)
    strap(cell, jog, below - 0.16, above + 0.16)
    cell.box("Metal1", clkb - 0.08, above, jog + 0.08, above + 0.16)
    strap(cell, clkb, above, P_JOIN)

    # ------------------------------------------------------------------------
    # Gates shared by NMOS and PMOS
    # ------------------------------------------------------------------------
    e1 = p1["MPI1"]
    strap(cell, e1, ROW_N_IN - 0.08, ROW_P_IN + 0.08)
    for x_n, x_p in ((n1.pads["MNF1"], p1.pads["MPF1"]),
                     (n1.pads["MNA2"], p1.pads["MPA2"]),
                     (n1.pads["MNS1"], p2.pads["MPS1"]),
                     (n1.pads["MNS2"], p2.pads["MPS2"]),
                     (c_pad, c_pad)):
        column(cell, x_n, x_p)

    # A into MPA1 comes down beside the NAND and across to MNA1's pad
    a_gate = p1.pads["MPA1"]
    strap(cell, a_gate, ROW_N_IN - 0.08, ROW_P_IN)
    bar(cell, ROW_N_IN, a_gate - 0.08, n1.pads["MNA1"])

    # E reaches the slave inverter over the NMOS, from MNS1's pad down across
    # the uncontacted side of its gate
    e2 = n1["MNS1"] + 0.15
    bar(cell, ROW_N_IN, n1.pads["MNS1"], e2 + 0.08)
    strap(cell, e2, LEVEL_N - 0.105, ROW_N_IN + 0.08)

    # ------------------------------------------------------------------------
    # Metal2 levels
    # ------------------------------------------------------------------------
    level(cell, ROW_N_IN, [n1.pads["MNA2"], n1.pads["MNS2"]])
    level(cell, LEVEL_E, [e1, n1.pads["MNS1"]])
    level(cell, LEVEL_N, [e2, n2["E"]])
    level(cell, LEVEL_A, [n1["A"], a_gate])
    level(cell, ROW_P_IN, [p1.pads["MPF1"], p2["B"]])
    level(cell, ROW_P_IN, [n1["C"], c_pad])
    level(cell, LEVEL_P, [p1["B"], p2["B"]])
    level(cell, LEVEL_P, [p2["SP1"], p2["SP2"]])
    for x in (p1["B"], p2["SP1"], p2["SP2"]):
        strap(cell, x, P_Y + 0.02, P_WINDOW[1])

    # ------------------------------------------------------------------------
    # CLKB
    # ------------------------------------------------------------------------
    # MNI2, MNS3 and MPF2 take CLKB from their outer pads over the
    # uncontacted side of the gate to LEVEL_N or LEVEL_P.
    risers_n = [n1["MNI2"] - 0.155, n1["MNS3"] + 0.15]
    for name, x in zip(("MNI2", "MNS3"), risers_n):
        pad = n1.pads[name]
        cell.box("Metal1", min(x - 0.08, pad - 0.13), ROW_N_OUT - 0.08,
                 max(x + 0.08, pad + 0.13), ROW_N_OUT + 0.08)
        strap(cell, x, ROW_N_OUT - 0.08, LEVEL_N)
    level(cell, LEVEL_N, [clkb] + risers_n)

    riser_p = p1["MPF2"] + 0.15
    cell.box("Metal1", p1.pads["MPF2"], ROW_P_OUT - 0.105, riser_p + 0.08, ROW_P_OUT + 0.105)
    strap(cell, riser_p, LEVEL_P, ROW_P_OUT)
    level(cell, LEVEL_P, [clkb, riser_p])
    level(cell, ROW_P_OUT, [p1.pads["MPF2"], p2.pads["MPT2"]])

    # ------------------------------------------------------------------------
    # CLK
    # ------------------------------------------------------------------------
    left, right = SPINE
    level(cell, ROW_N_OUT, [n1.pads["MNCK"], n1.pads["MNF2"], n1.pads["MNT2"]])
    level(cell, ROW_P_OUT, [p1.pads["MPCK"], p1.pads["MPI2"]])
    level(cell, ROW_P_OUT, [p2.pads["MPS3"]])
    for y1, y2, x1, x2 in ((ROW_N_OUT, ROW_N_OUT, left, right),
                           (ROW_P_OUT, ROW_P_OUT, left, p1.pads["MPI2"]),
                           (ROW_P_OUT, ROW_P_OUT, p2.pads["MPS3"], right),
                           (ROW_N_OUT, ROW_P_OUT, left, left),
                           (ROW_N_OUT, ROW_P_OUT, right, right)):
        cell.box("Metal2", x1 - 0.10, y1 - 0.10, x2 + 0.10, y2 + 0.10)

    # Metal1 area of the clock pads, widened away from their neighbours
    for x1, x2 in ((n1.pads["MNCK"] - 0.355, n1.pads["MNCK"] + 0.145),
                   (n1.pads["MNF2"] - 0.18, n1.pads["MNF2"] + 0.235),
                   (n1.pads["MNT2"] - 0.22, n1.pads["MNT2"] + 0.20)):
        cell.box("Metal1", x1, 0.49, x2, 0.745)
    for x1, x2 in ((p1.pads["MPCK"] - 0.355, p1.pads["MPCK"] + 0.145),
                   (p1.pads["MPI2"] - 0.34, p1.pads["MPI2"] + 0.145),
                   (p2.pads["MPT2"] - 0.505, p2.pads["MPT2"] + 0.145),
                   (p2.pads["MPS3"] - 0.145, p2.pads["MPS3"] + 0.505)):
        cell.box("Metal1", x1, 4.34, x2, 4.55)

    # ------------------------------------------------------------------------
    # Pins
    # ------------------------------------------------------------------------
    # The spine alone encloses the pin's via, because a full Metal2 square
    # would come within M2.b / 2 of the cell side.
    cell.pin("CLK", 0.095, PIN_TRACK - 0.13, 0.865, PIN_TRACK + 0.13)
    cell.via1(left, PIN_TRACK, m2=False)

    rn = n1.pads["MNS2"]
    cell.pin("RN", rn - 0.08, PIN_TRACK - 0.13, RN_ACCESS + 0.145, PIN_TRACK + 0.13)

    q = n2["Q"]
    cell.pin("Q", q - 0.08, N_JOIN, q + 0.08, P_JOIN)
    cell.pin("Q", q - 0.08, PIN_TRACK - 0.13, cell.width - 0.095, PIN_TRACK + 0.13)
    return cell


if __name__ == "__main__":
    draw().write(sys.argv[1])
