# ============================================================================
# stamp.py    committed results against this build and run
# ============================================================================

import argparse
import math
import sys
from pathlib import Path
from typing import NamedTuple

from fulcrum import corner_table, netlist_hash, spec_record

STEP_KEYS = {"step", "factor", "unit", "why"}
SHORT     = 12                          # hex digits of a hash in a printed line


class Step(NamedTuple):
    step:   float | None
    factor: float | None
    unit:   str
    why:    str


class Report:
    """Lines of what was compared and the faults found."""

    def __init__(self):
        self.compared = 0
        self.faults = []

    def same(self, text):
        self.compared += 1
        print(f"same  {text}")

    def fault(self, text):
        self.compared += 1
        self.faults.append(text)
        print(f"FAIL  {text}")


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def read_steps(path):
    """Step of each spec row, from the [step] table of path."""
    path = Path(path)
    table = spec_record.read_toml(path, "step table")
    if set(table) != {"step"} or not isinstance(table["step"], dict) or not table["step"]:
        raise ValueError(f"{path}: expected one [step] table and nothing else")

    steps = {}
    for row, entry in table["step"].items():
        where = f"{path}: row {row}"
        if not isinstance(entry, dict):
            raise ValueError(f"{where} is not a table of step, unit and why")
        unknown = set(entry) - STEP_KEYS
        if unknown:
            raise ValueError(f"{where} has the unknown key {', '.join(sorted(unknown))}")
        if ("step" in entry) == ("factor" in entry):
            raise ValueError(f"{where} needs exactly one of step and factor")
        step, factor = entry.get("step"), entry.get("factor")
        if step is not None and not (number(step) and step >= 0):
            raise ValueError(f"{where}: step {step!r} is not a number of 0 or more")
        if factor is not None and not (number(factor) and factor > 1):
            raise ValueError(f"{where}: factor {factor!r} is not a number above 1")
        if not isinstance(entry.get("unit"), str):
            raise ValueError(f"{where} has no unit")
        if not isinstance(entry.get("why"), str) or not entry["why"].strip():
            raise ValueError(f"{where} does not say why")
        steps[row] = Step(step, factor, entry["unit"], entry["why"])
    return steps


def read_run(path):
    """Values of a signoff run's own values.csv, which has no comment lines."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such values file; signoff run writes it")
    return spec_record.parse_rows(path.read_text().splitlines(), path, 1)


# ----------------------------------------------------------------------------
# Comparisons
# ----------------------------------------------------------------------------

def printed(value):
    """Largest rounding of a figure printed to 6 significant digits, as the
    benches print them."""
    if value == 0 or not math.isfinite(value):
        return 0.0
    return 0.5 * 10 ** (math.floor(math.log10(abs(value))) - 5)


def within(run, committed, step):
    """Whether run lies within one step (or one factor) of committed."""
    if not (math.isfinite(run) and math.isfinite(committed)):
        return False
    slack = printed(run) + printed(committed)
    if step.factor is None:
        return abs(run - committed) <= step.step + slack
    low, high = sorted((committed / step.factor, committed * step.factor))
    return low - slack <= run <= high + slack


def step_text(step, unit):
    if step.factor is not None:
        return f"factor {step.factor:g}"
    return f"step {step.step:.10g}{' ' + unit if unit else ''}"


def compare_values(report, committed, run, steps, committed_path, run_path):
    """Each row of this run against the committed row, within its step."""
    old = {(value.row, value.where): value for value in committed}
    new = {(value.row, value.where): value for value in run}
    keys = list(old) + [key for key in new if key not in old]
    for key in keys:
        row, corner = key
        name = f"{row} at {corner}"
        if key not in new:
            report.fault(f"{name}: in {committed_path} and not in this run's {run_path}")
            continue
        if key not in old:
            report.fault(f"{name}: in this run's {run_path} and not in {committed_path}")
            continue
        step = steps.get(row)
        if step is None:
            report.fault(f"{name}: no step in the step table")
            continue
        before, after = old[key], new[key]
        if not before.unit == after.unit == step.unit:
            report.fault(f"{name}: unit '{after.unit}' in this run, '{before.unit}' committed "
                         f"and '{step.unit}' in the step table")
            continue
        unit = f" {step.unit}" if step.unit else ""
        text = (f"{name}: run {after.value:.6g}{unit}, committed {before.value:.6g}{unit}, "
                f"{step_text(step, step.unit)}")
        if within(after.value, before.value, step):
            report.same(text)
        else:
            report.fault(text + ", more than one step apart")

    rows = {row for row, _ in keys}
    for row in steps:
        if row not in rows:
            report.fault(f"{row}: in the step table and in neither values file")


def compare_hashes(report, what, named, extracted, cells=None):
    """Each netlist hash that a results file names against the netlist just
    extracted; with cells, every one of them must be named."""
    for cell, value in named.items():
        path = Path(extracted) / f"{cell}.spice"
        if cells is not None and cell not in cells:
            report.fault(f"{what}: names netlist {cell}, which is not a cell of the library")
            continue
        if not path.is_file():
            report.fault(f"{what}: names netlist {cell}, and {path} is missing")
            continue
        fresh = netlist_hash.digest(path)
        if fresh != value:
            report.fault(f"{what}: netlist {cell} sha256 {value[:SHORT]}, "
                         f"{path} {fresh[:SHORT]}; the file ran on another netlist")
        else:
            report.same(f"{what}: netlist {cell} sha256 {value[:SHORT]}, {path}")
    for cell in cells or []:
        if cell not in named:
            report.fault(f"{what}: names no netlist hash of {cell}")


def compare_simulated(report, cells, extracted, simulated):
    """The netlists that this run simulated against those just extracted."""
    for cell in cells:
        path, own = Path(extracted) / f"{cell}.spice", Path(simulated) / f"{cell}.spice"
        try:
            fresh, used = netlist_hash.digest(path), netlist_hash.digest(own)
        except ValueError as error:
            report.fault(str(error))
            continue
        if fresh != used:
            report.fault(f"{own} {used[:SHORT]}, {path} {fresh[:SHORT]}; "
                         "the run simulated another netlist than the one extracted")
        else:
            report.same(f"{own}: the netlist simulated is {path}")


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

def check(config, extracted, simulated, values, run, steps_path, tables):
    """Report of every comparison; its faults list is empty when all hold."""
    report = Report()

    # library and this run's netlists
    try:
        cells = spec_record.library_cells(config)
    except ValueError as error:
        report.fault(str(error))
        cells = None
    if cells is not None:
        compare_simulated(report, cells, extracted, simulated)

    # committed spec values
    committed = None
    try:
        recorded = spec_record.read(values)
        committed = recorded.values
        if cells is not None:
            compare_hashes(report, values, recorded.netlists, extracted, cells)
    except ValueError as error:
        report.fault(str(error))

    # this run's spec values within their steps
    try:
        steps = read_steps(steps_path)
        measured = read_run(run)
        if committed is not None:
            compare_values(report, committed, measured, steps, values, run)
    except ValueError as error:
        report.fault(str(error))

    # study tables
    for table in tables:
        try:
            named, _ = corner_table.read(table)
            compare_hashes(report, table, named, extracted)
        except ValueError as error:
            report.fault(str(error))
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(description="committed results against this build")
    parser.add_argument("--config", required=True, help="sign-off configuration")
    parser.add_argument("--extracted", required=True, help="folder of the extracted netlists")
    parser.add_argument("--simulated", required=True,
                        help="folder of the netlists that signoff run simulated")
    parser.add_argument("--values", required=True, help="committed values.csv")
    parser.add_argument("--run", required=True, help="values.csv of this signoff run")
    parser.add_argument("--steps", required=True, help="step table of the spec rows")
    parser.add_argument("--table", action="append", required=True,
                        help="committed corner table, once for each")
    args = parser.parse_args(argv)
    report = check(args.config, args.extracted, args.simulated, args.values, args.run,
                   args.steps, args.table)
    if report.faults:
        print(f"stamp: {len(report.faults)} of {report.compared} comparisons fail")
        return 1
    print(f"stamp: {report.compared} comparisons, all within their steps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
