# ============================================================================
# spec_record.py    measured spec values of a sign-off run, for commit
# ============================================================================

import argparse
import re
import sys
import tomllib
from pathlib import Path
from typing import NamedTuple

from fulcrum import netlist_hash

HEADER = "row,where,value,unit,netlist"
ROW    = re.compile(r"[a-z][a-z0-9_]*")
RUN    = re.compile(r"# (signoff run \S+)")


class Value(NamedTuple):
    row:     str
    where:   str
    value:   float
    unit:    str
    netlist: str


class Recorded(NamedTuple):
    run:      str
    netlists: dict
    values:   list


def parse_rows(lines, path, first):
    """Values of the lines after the heading, first being the heading's line number."""
    if not lines or lines[0] != HEADER:
        raise ValueError(f"{path}:{first}: expected the heading {HEADER!r}")
    values = []
    seen = set()
    for number, line in enumerate(lines[1:], start=first + 1):
        where = f"{path}:{number}"
        fields = line.split(",")
        if len(fields) != 5:
            raise ValueError(f"{where}: expected 5 fields, found {len(fields)}: {line!r}")
        row, corner, value, unit, netlist = fields
        if not ROW.fullmatch(row):
            raise ValueError(f"{where}: {row!r} is not a row name")
        if not corner or not netlist:
            raise ValueError(f"{where}: row {row} has no corner or no netlist")
        try:
            number_value = float(value)
        except ValueError:
            raise ValueError(f"{where}: row {row} has the value {value!r}, "
                             "which is not a number") from None
        if (row, corner) in seen:
            raise ValueError(f"{where}: row {row} at {corner} is given twice")
        seen.add((row, corner))
        values.append(Value(row, corner, number_value, unit, netlist))
    if not values:
        raise ValueError(f"{path}: no rows")
    return values


def read_toml(path, what):
    """Table of a TOML file; what names the file in the message of a missing one."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such {what}")
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: {error}") from None


def library_cells(config):
    """Cells of the [library] of a sign-off configuration."""
    path = Path(config)
    table = read_toml(path, "sign-off configuration")
    cells = table.get("library", {}).get("cells")
    if not isinstance(cells, list) or not cells or not all(isinstance(cell, str) for cell in cells):
        raise ValueError(f"{path}: no list of cells in [library]")
    return cells


def record(values, config, extracted, simulated):
    """Text of the committed values: the run's comment line, the hash of each
    library cell's netlist, then the rows."""
    path = Path(values)
    cells = library_cells(config)
    if not path.is_file():
        raise ValueError(f"{path}: no such values file; run signoff run {config} first")
    lines = path.read_text().splitlines()
    parse_rows(lines, path, 1)
    found = netlist_hash.hashes(cells, extracted, simulated)
    stamps = "".join(f"# {netlist_hash.line(cell, value)}\n" for cell, value in found.items())
    return f"# signoff run {config}\n" + stamps + "\n".join(lines) + "\n"


def read(path):
    """Run, netlist hashes and values of a committed values file."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such values file; make spec-record writes it")
    lines = path.read_text().splitlines()
    match = RUN.fullmatch(lines[0]) if lines else None
    if match is None:
        raise ValueError(f"{path}:1: expected a comment line naming the run "
                         "('# signoff run CONFIG')")
    entries = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.startswith("#"):
            break
        entries.append((number, line[1:].strip()))
    netlists = netlist_hash.parse(entries, path)
    first = len(entries) + 1
    return Recorded(match[1], netlists, parse_rows(lines[first:], path, first + 1))


def main(argv=None):
    parser = argparse.ArgumentParser(description="record the measured spec values")
    parser.add_argument("values", help="values.csv of a signoff run")
    parser.add_argument("--config", required=True, help="configuration of that run")
    parser.add_argument("--extracted", required=True, help="folder of the extracted netlists")
    parser.add_argument("--simulated", required=True,
                        help="folder of the netlists that the run simulated")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        text = record(args.values, args.config, args.extracted, args.simulated)
    except ValueError as error:
        print(f"spec_record: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
