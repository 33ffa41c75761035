# ============================================================================
# test_drive_hand.py    DIV23 into a TFF_R clock pin, a deck of its own
# ============================================================================

import numpy as np
import pytest

from fulcrum import corners, divider, drive, liberty, spice

ROOT      = spice.ROOT
TYPICAL   = corners.corner("typ_1p20V_25C")
VDD       = TYPICAL.vdd
COMMITTED = ROOT / "views" / "lib" / "fulcrum_rh_typ_1p20V_25C.lib"
EDGES     = 72
CLOCK_SLEW = 80e-12         # DIV23's CLK max_transition, typical


def committed_limits():
    """DIV23 Y max_capacitance and TFF_R CLK load of the committed Liberty, F."""
    library = liberty.read(COMMITTED)
    return (drive.max_capacitance(library, "DIV23", "Y"),
            drive.load_capacitance(library, "TFF_R", "CLK"))


def chain_run(folder, total_load, mc):
    """Y and Q of DIV23's schematic driving TFF_R's schematic clock pin, with
    a wire capacitor that brings Y's load to total_load, at f_rated."""
    _, pin = committed_limits()
    period = 1 / TYPICAL.f_rated
    ramp = CLOCK_SLEW / 0.6
    points = ["0 0"]
    for k in range(EDGES):
        at = 50e-12 + k * period / 2
        low, high = (0, VDD) if k % 2 == 0 else (VDD, 0)
        points += [f"{at:.6g} {low}", f"{at + ramp:.6g} {high}"]
    stop = 50e-12 + EDGES * period / 2
    deck = f"""* DIV23 into a TFF_R clock pin and a wire
{corners.header(TYPICAL)}
.include {ROOT / 'cells' / 'DIV23' / 'DIV23.spice'}
.include {ROOT / 'cells' / 'TFF_R' / 'TFF_R.spice'}
xdiv clk mc y vdd 0 DIV23
xtff y vdd q vdd 0 TFF_R
cw y 0 {total_load - pin:.6g}
vdd vdd 0 {VDD}
vmc mc 0 {VDD if mc else 0}
vclk clk 0 pwl({' '.join(points)})
.ic v(xdiv.q1b)={VDD} v(xdiv.q2b)={VDD} v(xdiv.x1)=0 v(xdiv.z1)={VDD} v(xdiv.x2)={VDD} v(xdiv.z2)=0 v(xdiv.w1)={VDD}
.option klu method=gear reltol=1e-4
.control
tran 1p {stop:.6g} 0 5p
wrdata wave.txt v(y) v(q)
.endc
.end
"""
    spice.run(folder, deck)
    data = np.loadtxt(folder / "wave.txt")
    return data[:, 0], data[:, 1], data[:, 3], stop


def swing(time, out, after):
    """Highest low and lowest high of out between its rises after a moment."""
    rises = divider.crossings(time, out, VDD / 2)
    rises = rises[rises > after]
    assert len(rises) >= 3
    spans = [(time >= left) & (time <= right) for left, right in zip(rises, rises[1:])]
    return max(out[span].min() for span in spans), min(out[span].max() for span in spans)


# ----------------------------------------------------------------------------
# Y at the block's load and at twice its max_capacitance
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("mc, ratio", [(1, 2), (0, 3)], ids=["divide-by-2", "divide-by-3"])
def test_div23_drives_tff_r_and_wire(tmp_path, mc, ratio):
    """With TFF_R's clock pin plus the 10 fF wire of the drive rule on Y, at
    f_rated and DIV23's slowest clock edge, Y comes within 10 % of both rails
    and TFF_R divides Y by 2."""
    limit, pin = committed_limits()
    assert pin + drive.WIRE <= limit
    time, out, q, stop = chain_run(tmp_path, pin + drive.WIRE, mc)
    low, high = swing(time, out, stop / 3)
    assert low <= 0.1 * VDD and high >= 0.9 * VDD
    rises = divider.crossings(time, q, VDD / 2)
    periods = np.diff(rises[rises > stop / 3]) * TYPICAL.f_rated
    assert len(periods) >= 2
    assert periods == pytest.approx(2 * ratio, rel=0.02, abs=0)


def test_twice_max_capacitance_falls_short(tmp_path):
    """At twice the committed max_capacitance the schematic's Y no longer
    reaches 0.9 VDD, so the Liberty figure is not understated by half."""
    limit, _ = committed_limits()
    time, out, _, stop = chain_run(tmp_path, 2 * limit, 0)
    _, high = swing(time, out, stop / 3)
    assert high < 0.9 * VDD
