# ============================================================================
# test_static_hand.py    CLK-low static current against one stage alone
# ============================================================================
#
# This runs ngspice on DIV3_WN's schematic at the typical corner, so it needs
# no build.  A missing ngspice or kit fails it.

import re

import pytest

from fulcrum import corners, spice, static

SCHEMATIC = spice.ROOT / "cells" / "DIV3_WN" / "DIV3_WN.spice"
TYPICAL   = corners.corner("typ_1p20V_25C")
BOUND     = 0.20

SIZE = re.compile(r"^(X\w+)\s.*\sw=([\d.]+)u\s+l=([\d.]+)u", re.I)


def drawn_sizes():
    """Width and length in um of each device of the schematic, by name."""
    sizes = {}
    for line in SCHEMATIC.read_text().splitlines():
        match = SIZE.match(line)
        if match:
            sizes[match[1].upper()] = (float(match[2]), float(match[3]))
    for name in ("XMP12", "XMN12", "XMP22", "XMN22"):
        assert name in sizes, f"{name} is not in {SCHEMATIC}"
    return sizes


# ----------------------------------------------------------------------------
# CLK low: the conducting second stages, each as P12 against N12 alone
# ----------------------------------------------------------------------------
# With CLK held low, each second stage whose X node reads above VDD/2 is
# counted as conducting through its clocked pull-up and its data nMOS.  The
# cell's supply current is compared with that count times the current of
# one stage alone: P12 at its drawn size, gate at VSS, against N12 at its
# drawn size, gate at VDD.  The bound is relative to that product.

def test_clock_low_current_against_the_stages_alone(tmp_path):
    sizes = drawn_sizes()
    pull_up, data = sizes["XMP12"], sizes["XMN12"]

    # one stage stands for both only while FF2's pair is drawn alike
    assert (sizes["XMP22"], sizes["XMN22"]) == (pull_up, data), \
        "P22 and N22 differ from P12 and N12; count each stage at its own size"

    point = static.operating_point(SCHEMATIC, "DIV3_WN", TYPICAL.name, 0, folder=tmp_path)
    conducting = [node for node in ("X1", "X2") if point[node] > TYPICAL.vdd / 2]
    assert conducting, f"no X node is high with CLK low (X1 {point['X1']:.3f} V, " \
                       f"X2 {point['X2']:.3f} V)"

    stage = static.stage_current(TYPICAL.name, *pull_up, *data, folder=tmp_path)
    by_hand = len(conducting) * stage
    assert point["current"] == pytest.approx(by_hand, rel=BOUND, abs=0), \
        (f"{point['current'] * 1e6:.2f} uA against {len(conducting)} x "
         f"{stage * 1e6:.2f} uA (X1 {point['X1']:.3f} V, X2 {point['X2']:.3f} V)")
