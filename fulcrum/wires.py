# ============================================================================
# wires.py    routed wire capacitance of block nets from SPEF
# ============================================================================

import argparse
import csv
import re
import sys
from pathlib import Path
from typing import NamedTuple

# SPEF capacitance units, in F
UNITS = {"PF": 1e-12, "FF": 1e-15, "NF": 1e-9, "UF": 1e-6}
FF    = 1e-15

COLUMNS = ["net", "driver", "loads", "wire_fF"]


class WireError(ValueError):
    """A SPEF file or net that no wire capacitance can be read from."""


class Net(NamedTuple):
    name:    str
    wire:    float          # total capacitance of the net's wires, F
    drivers: list[str]
    loads:   list[str]


# ----------------------------------------------------------------------------
# SPEF reading
# ----------------------------------------------------------------------------

def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise WireError(f"{where}: '{text}' is not a number") from None
    if value != value or value < 0:
        raise WireError(f"{where}: capacitance {text} is not a non-negative number")
    return value


def read(path):
    """Every D_NET of a SPEF file, by net name."""
    path = Path(path)
    if not path.is_file():
        raise WireError(f"SPEF {path} does not exist")
    lines = path.read_text(errors="replace").splitlines()

    unit = None
    names = {}
    nets = {}
    current = None
    section = None
    for line_number, line in enumerate(lines, 1):
        where = f"{path}:{line_number}"
        words = line.split()
        if not words or words[0].startswith("//"):
            continue
        keyword = words[0]

        if keyword == "*C_UNIT":
            if len(words) != 3 or words[2].upper() not in UNITS:
                raise WireError(f"{where}: unreadable *C_UNIT line '{line.strip()}'")
            unit = number(words[1], where) * UNITS[words[2].upper()]
        elif keyword == "*NAME_MAP":
            section = "names"
        elif section == "names" and re.fullmatch(r"\*\d+", keyword):
            if len(words) != 2:
                raise WireError(f"{where}: unreadable name map line '{line.strip()}'")
            names[keyword] = words[1]
        elif keyword == "*D_NET":
            if current is not None:
                raise WireError(f"{where}: *D_NET {current['name']} has no *END")
            if len(words) != 3:
                raise WireError(f"{where}: *D_NET needs a net and its total capacitance")
            if unit is None:
                raise WireError(f"{where}: *D_NET before *C_UNIT")
            name = names.get(words[1], words[1])
            current = {"name": name, "wire": number(words[2], where) * unit,
                       "drivers": [], "loads": []}
            section = None
        elif keyword == "*CONN" and current is not None:
            section = "conn"
        elif keyword in ("*CAP", "*RES", "*INDUC") and current is not None:
            section = None
        elif section == "conn" and keyword in ("*I", "*P"):
            if len(words) < 3 or words[2] not in ("I", "O", "B"):
                raise WireError(f"{where}: unreadable connection '{line.strip()}'")
            # A block port that is an input drives the net from outside.
            driving = "O" if keyword == "*I" else "I"
            side = "drivers" if words[2] in (driving, "B") else "loads"
            current[side].append(pin_name(words[1], names))
        elif keyword == "*END":
            if current is None:
                raise WireError(f"{where}: *END without *D_NET")
            if current["name"] in nets:
                raise WireError(f"{where}: net {current['name']} appears twice")
            nets[current["name"]] = Net(**current)
            current = None
            section = None

    if current is not None:
        raise WireError(f"{path}: *D_NET {current['name']} has no *END")
    if not nets:
        raise WireError(f"{path} holds no *D_NET")
    return nets


def pin_name(text, names):
    """inst/pin or port name, with name-map indices replaced."""
    parts = text.split(":")
    return "/".join(names.get(part, part) for part in parts)


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def rows(nets, wanted):
    """One row per wanted net, in the order asked."""
    if not wanted:
        raise WireError("no net asked for")
    missing = [name for name in wanted if name not in nets]
    if missing:
        raise WireError(f"no *D_NET for {', '.join(missing)}")
    found = []
    for name in wanted:
        net = nets[name]
        if len(net.drivers) != 1:
            raise WireError(f"net {name} has {len(net.drivers)} drivers, one needed")
        found.append({"net": name, "driver": net.drivers[0], "loads": " ".join(sorted(net.loads)),
                      "wire_fF": f"{net.wire / FF:.3f}"})
    return found


def write(path, table):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, COLUMNS)
        writer.writeheader()
        writer.writerows(table)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fulcrum.wires",
                                     description="Wire capacitance of block nets from the extracted SPEF.")
    parser.add_argument("spef")
    parser.add_argument("--nets", nargs="+", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        table = rows(read(args.spef), args.nets)
    except WireError as error:
        print(f"wires: {error}", file=sys.stderr)
        return 1
    write(args.out, table)
    for row in table:
        print(f"{row['net']:<8} {row['wire_fF']:>7} fF  {row['driver']} -> {row['loads']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
