# ============================================================================
# test_hand_checks.py    bench figures against independent calculations
# ============================================================================
#
# These run ngspice on the hand-written schematics at the typical corner, so
# they need no build.  A missing ngspice or kit fails them.

import re
from pathlib import Path

import pytest

from fulcrum import bench, corners as cn, spice

ROOT    = spice.ROOT
CELLS   = [ROOT / "cells" / "DIV3_WN" / "DIV3_WN.spice", ROOT / "cells" / "INV_X1" / "INV_X1.spice"]
TYPICAL = cn.corner("typ_1p20V_25C")


def setup_for(folder, entry=TYPICAL):
    header = cn.write_header(entry, folder)
    return bench.Setup(header=header, netlist=CELLS, vdd=entry.vdd, f_rated=entry.f_rated,
                       f_floor=entry.f_floor, folder=Path(folder))


@pytest.fixture(scope="module")
def floor(tmp_path_factory):
    """One steady run at f_floor, shared by the hold checks."""
    setup = setup_for(tmp_path_factory.mktemp("floor"))
    return setup, bench.steady(setup, "floor", TYPICAL.f_floor)


# ----------------------------------------------------------------------------
# Energy: the bench's integral against ngspice's own
# ----------------------------------------------------------------------------

def test_energy_matches_the_simulator_integral(tmp_path):
    setup = setup_for(tmp_path)
    result = bench.steady(setup, "rated", TYPICAL.f_rated)
    clock = bench.clock_for(TYPICAL.f_rated)
    start = clock.rising(bench.RATIO * bench.SETTLE + 1)[-1]
    stop = start + bench.RATIO * bench.MEASURED * clock.period

    # same deck, with ngspice integrating the supply current over the window
    text, _ = bench.deck(setup, TYPICAL.f_rated, bench.start_state("11", setup.vdd),
                         bench.RATIO * (bench.SETTLE + bench.MEASURED + 1) + 2)
    text = text.replace("run\n", f"run\nmeas tran charge integ i(vdut) from={start:.6g} "
                                 f"to={stop:.6g}\nprint charge\n")
    log = spice.run(tmp_path / "integral", text)
    match = re.search(r"^charge\s*=\s*(\S+)", log, re.M)
    assert match, "ngspice printed no charge"
    by_simulator = -float(match[1]) * setup.vdd / (bench.RATIO * bench.MEASURED)

    assert result["energy"] == pytest.approx(by_simulator, rel=0.02, abs=0)
    # a divider of some tens of fJ an input cycle at 3 GHz: catches a lost 1e-15
    assert 5e-15 < result["energy"] < 500e-15


# ----------------------------------------------------------------------------
# Hold: the CLK-high level of Q1b against the devices that fight over it
# ----------------------------------------------------------------------------
# In state 11 with CLK high, P13 holds Q1b up while N21 discharges X2 and
# pulls Q1b down through P_WIR.  A ratioed output stage adds N13 to the pull-
# down; in the series form N14 is off (Z1 low), so N13 carries no current.

WIDTH = re.compile(r"^(X\w+)\s.*\sw=([\d.]+)u\s+l=([\d.]+)u", re.I)


def schematic_sizes():
    sizes = {}
    for line in CELLS[0].read_text().splitlines():
        match = WIDTH.match(line)
        if match:
            sizes[match[1].upper()] = (float(match[2]), float(match[3]))
    for name in ("XMP13", "XMPWIR", "XMN21", "XMN13"):
        assert name in sizes, f"{name} is not in {CELLS[0]}"
    return sizes


def fight_level(folder, entry):
    """Q1b and X2 from a DC run of P13, P_WIR, N21 (and N13 when ratioed)
    alone, as fractions of VDD."""
    sizes = schematic_sizes()
    ratioed = "XMN14" not in sizes
    lines = ["Q1b hold by hand: the devices of the fight alone",
             f".include {cn.write_header(entry, folder).resolve()}",
             f"VDD vdd 0 {entry.vdd}",
             "XP13  q vss vdd vdd sg13_lv_pmos w={0}u l={1}u".format(*sizes["XMP13"]),
             "XPWIR x vss q   vdd sg13_lv_pmos w={0}u l={1}u".format(*sizes["XMPWIR"]),
             "XN21  x vdd vss vss sg13_lv_nmos w={0}u l={1}u".format(*sizes["XMN21"])]
    if ratioed:
        lines.append("XN13  q vdd vss vss sg13_lv_nmos w={0}u l={1}u".format(*sizes["XMN13"]))
    lines += ["VSS vss 0 0", ".op", ".control", "run", "print v(q) v(x)", ".endc", ".end"]
    log = spice.run(Path(folder) / "fight", "\n".join(lines) + "\n")
    levels = []
    for node in ("q", "x"):
        match = re.search(rf"^v\({node}\)\s*=\s*(\S+)", log, re.M)
        assert match, f"ngspice printed no v({node})"
        levels.append(float(match[1]) / entry.vdd)
    return tuple(levels)


def test_hold_matches_the_dc_fight(tmp_path, floor):
    _, result = floor
    by_hand, _ = fight_level(tmp_path, TYPICAL)
    assert result["hold_high"] == pytest.approx(by_hand, rel=0.10)
    # the reported figure adds the CLK-low phase, so it can only be lower
    assert result["hold"] <= result["hold_high"] + 1e-6


# ----------------------------------------------------------------------------
# Hold: the CLK-low level, Q1b sharing its charge with X2
# ----------------------------------------------------------------------------
# With CLK low in state 11, P13 is off (Z1 high) and Q1b floats, while P_WIR
# lets X2 take charge from it until both sit at one level.  Each node's
# capacitance comes from an .ac run of every device that touches it, biased
# as in that phase, with the other node held.

DEVICE = re.compile(r"^(X\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_\w+)\s+(.*)$", re.I)

LOW_PHASE = {"clk": 0.0, "q2b": 1.0, "z1": 1.0, "z2": 1.0, "x1": 0.0, "m1": 0.0, "m2": 0.0,
             "y": 0.0, "vdd": 1.0, "vss": 0.0}


def schematic_devices():
    devices = []
    for line in CELLS[0].read_text().splitlines():
        match = DEVICE.match(line)
        if match:
            devices.append((match[1], [net.lower() for net in match.group(2, 3, 4, 5)],
                            match[6], match[7]))
    assert devices, f"no devices read from {CELLS[0]}"
    return devices


def node_capacitance(folder, entry, node, levels):
    """Capacitance of node (q1b or x2) with the other one held, from .ac."""
    other = {"q1b": "x2", "x2": "q1b"}[node]
    touching = [d for d in schematic_devices() if node in d[1] or other in d[1]]
    nets = {net for _, terminals, _, _ in touching for net in terminals} - {"q1b", "x2"}
    unknown = nets - set(LOW_PHASE)
    assert not unknown, f"no low-phase bias for {sorted(unknown)}"
    frequency = 100e6
    lines = [f"{node} capacitance at the CLK-low bias of state 11",
             f".include {cn.write_header(entry, folder).resolve()}",
             f"VQ q1b 0 DC {levels['q1b'] * entry.vdd:.4f} AC {1 if node == 'q1b' else 0}",
             f"VX x2  0 DC {levels['x2'] * entry.vdd:.4f} AC {1 if node == 'x2' else 0}"]
    lines += [f"V{net} {net} 0 DC {LOW_PHASE[net] * entry.vdd:.4f}" for net in sorted(nets)]
    lines += [f"{name} {' '.join(terminals)} {model} {rest}"
              for name, terminals, model, rest in touching]
    source = "vq" if node == "q1b" else "vx"
    lines += [f".ac lin 1 {frequency:g} {frequency:g}", ".control", "run",
              f"let cap = abs(imag(i({source}))) / (2 * pi * {frequency:g})",
              "print cap", ".endc", ".end"]
    log = spice.run(Path(folder) / f"cap_{node}", "\n".join(lines) + "\n")
    match = re.search(r"^cap\s*=\s*(\S+)", log, re.M)
    assert match, f"ngspice printed no capacitance of {node}"
    return float(match[1])


@pytest.mark.xfail(strict=True, reason="listed miss own:hold_charge_share: the static charge share "
                   "ignores the charge P13 still delivers while Z1 rises, and reads 0.62 VDD "
                   "against 0.87 VDD simulated")
def test_hold_matches_the_charge_share(tmp_path, floor):
    _, result = floor
    high, x2 = fight_level(tmp_path, TYPICAL)
    levels = {"q1b": high, "x2": x2}
    c_q1b = node_capacitance(tmp_path, TYPICAL, "q1b", levels)
    c_x2 = node_capacitance(tmp_path, TYPICAL, "x2", levels)
    shared = (c_q1b * high + c_x2 * x2) / (c_q1b + c_x2)
    assert 0.1e-15 < c_x2 < c_q1b < 20e-15
    assert result["hold"] == pytest.approx(shared, rel=0.10)


# ----------------------------------------------------------------------------
# Hold: the bench's windows against ngspice's own minimum
# ----------------------------------------------------------------------------
# The run starts in state 11, so state 11 holds after rising edges 3, 6, 9
# and so on.  ngspice measures the least V(Q1b) over those periods by itself,
# without the bench's state reads.

def test_hold_matches_the_simulator_minimum(tmp_path, floor):
    setup, result = floor
    clock = bench.clock_for(TYPICAL.f_floor)
    periods = bench.RATIO * (bench.SETTLE + bench.MEASURED + 1) + 2
    text, _ = bench.deck(setup, TYPICAL.f_floor, bench.start_state("11", setup.vdd), periods)
    edges = clock.rising(periods)
    first = bench.RATIO * bench.SETTLE
    eleven = range(first, bench.RATIO * (bench.SETTLE + bench.MEASURED), bench.RATIO)
    measures = [f"meas tran low{k} min v(xdut.q1b) from={edges[k] + clock.edge:.6g} "
                f"to={edges[k + 1]:.6g}" for k in eleven]
    text = text.replace("run\n", "run\n" + "\n".join(measures) + "\n")
    log = spice.run(Path(tmp_path) / "minimum", text)
    found = re.findall(r"^low\d+\s*=\s*(\S+)", log, re.M)
    assert len(found) == len(eleven), "ngspice measured fewer windows than asked"
    by_simulator = min(float(value) for value in found) / setup.vdd
    assert result["hold"] == pytest.approx(by_simulator, abs=0.005)
