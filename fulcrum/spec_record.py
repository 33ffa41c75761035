# ============================================================================
# spec_record.py    measured spec values of a sign-off run, for commit
# ============================================================================

import argparse
import re
import sys
from pathlib import Path
from typing import NamedTuple

HEADER = "row,where,value,unit,netlist"
ROW    = re.compile(r"[a-z][a-z0-9_]*")
RUN    = re.compile(r"# (signoff run \S+)")


class Value(NamedTuple):
    row:     str
    where:   str
    value:   float
    unit:    str
    netlist: str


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


def record(values, config):
    """Text of the committed values: the run's comment line, then the rows."""
    path = Path(values)
    if not Path(config).is_file():
        raise ValueError(f"{config}: no such sign-off configuration")
    if not path.is_file():
        raise ValueError(f"{path}: no such values file; run signoff run {config} first")
    lines = path.read_text().splitlines()
    parse_rows(lines, path, 1)
    return f"# signoff run {config}\n" + "\n".join(lines) + "\n"


def read(path):
    """Run and values of a committed values file."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such values file; make spec-record writes it")
    lines = path.read_text().splitlines()
    match = RUN.fullmatch(lines[0]) if lines else None
    if match is None:
        raise ValueError(f"{path}:1: expected a comment line naming the run "
                         "('# signoff run CONFIG')")
    return match[1], parse_rows(lines[1:], path, 2)


def main(argv=None):
    parser = argparse.ArgumentParser(description="record the measured spec values")
    parser.add_argument("values", help="values.csv of a signoff run")
    parser.add_argument("--config", required=True, help="configuration of that run")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        text = record(args.values, args.config)
    except ValueError as error:
        print(f"spec_record: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
