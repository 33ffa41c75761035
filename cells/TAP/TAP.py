# ============================================================================
# TAP.py    well and substrate tie, row end cap
# ============================================================================

import sys

from fulcrum import template as tp
from fulcrum.layout import CellLayout


def draw():
    cell = CellLayout("TAP", sites=2)
    cell.frame()

    # ring strips joined to the rail strips by one bar each
    width = cell.width
    bar_left = (width - tp.RING_WIDTH) / 2
    bar_right = bar_left + tp.RING_WIDTH
    p_low, p_high = tp.PRING_Y
    n_low, n_high = tp.NRING_Y

    cell.box("Activ", tp.BAR_INSET, p_low, width - tp.BAR_INSET, p_high)
    cell.box("Activ", bar_left, 0, bar_right, p_low)
    # pSD spans the NMOS band, so it meets a hardened neighbour's bar implant
    cell.box("pSD", 0, 0, width, p_high + 0.03)

    cell.box("Activ", tp.BAR_INSET, n_low, width - tp.BAR_INSET, n_high)
    cell.box("Activ", bar_left, n_high, bar_right, tp.VDD_Y)
    return cell


if __name__ == "__main__":
    draw().write(sys.argv[1])
