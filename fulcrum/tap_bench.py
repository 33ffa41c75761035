# ============================================================================
# tap_bench.py    rail-to-rail current of the tie and filler cells
# ============================================================================

import argparse
import re
import sys
from pathlib import Path

from fulcrum import bench, spice

CELLS = ("TAP",)


def deck(header, netlist, vdd, cells):
    """Every cell on one supply, and the operating point."""
    lines = ["* tap_fill_short: rail-to-rail current of cells without devices",
             f".include {Path(header).resolve()}",
             f".include {Path(netlist).resolve()}",
             f"vsupply vdd 0 {vdd}"]
    lines += [f"x{name.lower()} vdd 0 {name}" for name in cells]
    lines += [".control", "op", "print i(vsupply)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


PRINTED = re.compile(r"^\s*i\(vsupply\)\s*=\s*(\S+)\s*$", re.I)


def supply_current(log):
    """Magnitude of the supply current that the run printed, in A."""
    values = []
    for line in log.splitlines():
        match = PRINTED.match(line)
        if match:
            try:
                values.append(float(match.group(1)))
            except ValueError:
                raise spice.SpiceError(f"supply current is not a number: {line.strip()!r}") from None
    if len(values) != 1:
        raise spice.SpiceError(f"the run printed {len(values)} supply currents, one expected")
    return abs(values[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description="tap_fill_short for one corner")
    parser.add_argument("--cells", nargs="+", default=list(CELLS))
    args = parser.parse_args(argv)
    setup = bench.environment_setup()
    for path in (setup.header, *setup.netlist):
        if not path.is_file():
            raise SystemExit(f"tap_bench: missing {path}")
    try:
        log = spice.run(setup.folder / "tap",
                        deck(setup.header, setup.netlist[0], setup.vdd, args.cells))
        current = supply_current(log)
    except spice.SpiceError as error:
        print(f"tap_bench: {error}", file=sys.stderr)
        return 1
    print(f"supply_current_pa = {current * 1e12:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
