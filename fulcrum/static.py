# ============================================================================
# static.py    E-TSPC divider supply current with the clock held
# ============================================================================

import argparse
import math
import re
import sys
import tempfile
from pathlib import Path

from fulcrum import corners, spice

#          cell        input pins
CELLS   = {"DIV3_WN": ("CLK",),
           "DIV23":   ("CLK", "MC")}
NODES   = ("X1", "X2", "Z1", "Z2", "Q1B", "Q2B")
SUPPLY  = "vsup"
SENSE   = "vsense"

# drawn N12 of both dividers, um
NMOS_WIDTH  = 0.46
NMOS_LENGTH = 0.13

PRINTED = re.compile(r"^\s*([\w().@\[\]]+)\s*=\s*(\S+)\s*$")


class StaticError(RuntimeError):
    """A static current that can't be taken or can't be trusted."""


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def corner_of(name):
    try:
        return corners.corner(name)
    except KeyError as error:
        raise StaticError(str(error.args[0])) from None


def subckt_ports(netlist, cell):
    """Ports of the cell's subcircuit in netlist, in their order."""
    if cell not in CELLS:
        raise StaticError(f"unknown cell {cell!r}; known: {', '.join(CELLS)}")
    path = Path(netlist)
    if not path.is_file():
        raise StaticError(f"missing netlist {path}")

    # join continuation lines
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].upper() == cell:
            ports = [field.upper() for field in fields[2:] if "=" not in field]
            wanted = {*CELLS[cell], "Y", "VDD", "VSS"}
            if set(ports) != wanted or len(ports) != len(wanted):
                raise StaticError(f"{path}: {cell} has ports {' '.join(ports)}; "
                                  f"expected {' '.join(sorted(wanted))}")
            return ports
    raise StaticError(f"{path} holds no subcircuit {cell}")


def logic_level(name, value):
    if value not in (0, 1):
        raise StaticError(f"{name} must be held at 0 or 1 (VDD), not {value!r}")
    return int(value)


# ----------------------------------------------------------------------------
# ngspice answers
# ----------------------------------------------------------------------------

def printed_values(log, names, where):
    """Values printed as 'name = value' for the names asked; each must be a
    finite number."""
    found = {}
    for line in log.splitlines():
        match = PRINTED.match(line)
        if match:
            found[match[1].lower()] = match[2]
    values = {}
    for name in names:
        text = found.get(name.lower())
        if text is None:
            raise StaticError(f"ngspice printed no {name} in {where}")
        try:
            value = float(text)
        except ValueError:
            raise StaticError(f"ngspice printed {name} = {text!r} in {where}, "
                              f"not a number") from None
        if not math.isfinite(value):
            raise StaticError(f"ngspice printed {name} = {text} in {where}")
        values[name] = value
    return values


def simulate(deck, folder, name):
    """Run deck in folder/name, or in a scratch folder when folder is None."""
    if folder is not None:
        place = Path(folder) / name
        return spice.run(place, deck), place
    with tempfile.TemporaryDirectory(prefix="static_") as scratch:
        return spice.run(Path(scratch), deck), name


# ----------------------------------------------------------------------------
# The divider with its clock held
# ----------------------------------------------------------------------------

def operating_point(netlist, cell, corner_name, clk, mc=0, folder=None):
    """Supply current (A) and the node voltages (V) of NODES, from an
    operating point of the cell with CLK held at 0 or 1 and, for DIV23, MC
    held likewise; see static_current."""
    ports = subckt_ports(netlist, cell)
    entry = corner_of(corner_name)
    levels = {"CLK": logic_level("CLK", clk)}
    if "MC" in CELLS[cell]:
        levels["MC"] = logic_level("MC", mc)
    elif mc != 0:
        raise StaticError(f"{cell} has no MC pin to hold at {mc!r}")

    nets = {"VDD": "vdd", "VSS": "0", "Y": "y", "CLK": "clk", "MC": "mc"}
    voltages = [f"v(xdut.{node.lower()})" for node in NODES]
    held = " ".join(f"{pin} {level}" for pin, level in levels.items())
    lines = [f"* {cell} static current at {entry.name}, {held}",
             corners.header(entry).rstrip(),
             f".include {Path(netlist).resolve()}",
             f"xdut {' '.join(nets[port] for port in ports)} {cell}",
             f"{SUPPLY} vdd 0 {entry.vdd}"]
    lines += [f"vin_{pin.lower()} {nets[pin]} 0 {level * entry.vdd}"
              for pin, level in levels.items()]
    lines += [".option klu reltol=1e-4", ".control", "op",
              f"print i({SUPPLY})", *[f"print {name}" for name in voltages], ".endc", ".end"]

    run_name = f"{cell}_{entry.name}_" + "_".join(f"{p.lower()}{v}" for p, v in levels.items())
    log, where = simulate("\n".join(lines) + "\n", folder, run_name)
    values = printed_values(log, [f"i({SUPPLY})", *voltages], where)

    # ngspice reads a source that delivers current as negative
    current = -values[f"i({SUPPLY})"]
    if current <= 0:
        raise StaticError(f"{cell} at {entry.name} with {held}: the supply reads "
                          f"{current:.4g} A, not a current drawn from it")
    found = {"current": current}
    found.update({node: values[name] for node, name in zip(NODES, voltages)})
    return found


def static_current(netlist, cell, corner_name, clk, mc=0, folder=None):
    """Supply current in A of DIV3_WN or DIV23, from an operating point with
    CLK held at 0 or 1 (VDD), MC held likewise for DIV23, at a corner of
    fulcrum.corners; netlist is any file that holds the cell's subcircuit.

    The clock is held for good, as in the characteriser's leakage, so every
    dynamic node ends at its DC level and a node that no device drives
    settles where the leakage of its devices balances.

    CLK low: N11 and N21 are off and P12 and P22 on.  Each second stage whose
    X node is high conducts through P12 or P22 against N12 or N22.  X2 is
    held at VDD through P_WIR from Q1B, so FF2's second stage conducts fully.
    X1 floats with P11 off (Q2B high) and settles part-way up, so FF1's
    second stage conducts only in part; in DIV23 with MC high its first
    stage has no pull-up at all.

    CLK high: P12 and P22 are off and X1 and X2 discharged, so Z1 and Z2
    float and settle between the rails.  Both output stages then conduct in
    part through P13 or P23 and the clocked series stack, Q1B and Q2B sit
    between the rails, and P11 and P21 conduct in part against N11 and N21.
    """
    return operating_point(netlist, cell, corner_name, clk, mc, folder)["current"]


# ----------------------------------------------------------------------------
# One second stage alone
# ----------------------------------------------------------------------------

def stage_current(corner_name, width, length, nmos_width=NMOS_WIDTH, nmos_length=NMOS_LENGTH,
                  folder=None):
    """Current in A of a clocked pull-up (sg13_lv_pmos, width and length in
    um, gate at VSS) into node Z against an nMOS of the drawn N12 size with
    its gate at VDD, from a DC run of that stage alone."""
    entry = corner_of(corner_name)
    for name, value in (("width", width), ("length", length),
                        ("nMOS width", nmos_width), ("nMOS length", nmos_length)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise StaticError(f"pull-up stage {name} {value!r} is not a positive size in um")

    # the sense source carries the pull-up's source current alone
    lines = [f"* one second stage at {entry.name}, pull-up {width:g}/{length:g} um",
             corners.header(entry).rstrip(),
             f"vdd vdd 0 {entry.vdd}",
             f"{SENSE} vdd ps 0",
             f"xpull z 0 ps vdd sg13_lv_pmos w={width:g}u l={length:g}u ng=1",
             f"xdata z vdd 0 0 sg13_lv_nmos w={nmos_width:g}u l={nmos_length:g}u ng=1",
             ".option klu reltol=1e-4", ".control", "op",
             f"print i({SENSE})", "print v(z)", ".endc", ".end"]
    log, where = simulate("\n".join(lines) + "\n", folder,
                          f"stage_{entry.name}_{width:g}_{length:g}")
    values = printed_values(log, [f"i({SENSE})", "v(z)"], where)
    current = values[f"i({SENSE})"]
    if current <= 0:
        raise StaticError(f"the pull-up {width:g}/{length:g} um at {entry.name} reads "
                          f"{current:.4g} A with its gate at VSS")
    return current


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="divider supply current with CLK held")
    parser.add_argument("netlist", help="file holding the cell's subcircuit")
    parser.add_argument("cell", help=" or ".join(CELLS))
    parser.add_argument("--corner", default="typ_1p20V_25C")
    parser.add_argument("--mc", type=int, choices=(0, 1), default=0, help="MC level (DIV23)")
    args = parser.parse_args(argv)

    currents = {}
    try:
        for name, level in (("high", 1), ("low", 0)):
            currents[name] = static_current(args.netlist, args.cell, args.corner, level, args.mc)
    except (StaticError, spice.SpiceError, OSError) as error:
        print(f"static: {error}", file=sys.stderr)
        return 1

    held = f", MC {args.mc}" if "MC" in CELLS[args.cell] else ""
    print(f"static: {args.cell} at {args.corner}{held}, {args.netlist}")
    for name, current in currents.items():
        print(f"static: CLK {name:<4}  {current * 1e6:8.2f} uA")
    return 0


if __name__ == "__main__":
    sys.exit(main())
