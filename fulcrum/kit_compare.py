# ============================================================================
# kit_compare.py    kit-cell divide-by-3 measured as DIV3_WN is
# ============================================================================
#
# The figures are reported beside DIV3_WN's and gate nothing.  The kit cells
# are extracted by signoff as DIV3_WN is; with --netlist schematic they carry
# no wiring capacitance, and the table says so.

import argparse
import multiprocessing
import os
import re
import shutil
import subprocess
import sys
import textwrap
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path
from time import monotonic

from fulcrum import bench
from fulcrum import corners as cn
from fulcrum import divider as dv
from fulcrum import rst
from fulcrum import spice
from fulcrum.bench import FMAX_HIGH, FMAX_LOW, FMAX_SETTLE, MEASURED, RATIO, SETTLE
from fulcrum.lef import LefError, lef_size

ROOT      = spice.ROOT
TEMPLATE  = ROOT / "benches" / "kit_div3.sp"
BUILD     = ROOT / "build" / "kit_div3"
EXTRACTED = ROOT / "build" / "extracted"

KIT       = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
KIT_LEF   = KIT / "lef" / "sg13g2_stdcell.lef"
KIT_SPICE = KIT / "spice" / "sg13g2_stdcell.spice"
KIT_GDS   = KIT / "gds" / "sg13g2_stdcell.gds"

DIVIDER   = ("sg13g2_dfrbpq_1", "sg13g2_dfrbpq_1", "sg13g2_nor2_1")
LOAD      = "sg13g2_inv_1"
CELLS     = ("sg13g2_dfrbpq_1", "sg13g2_nor2_1", LOAD)

PROBES    = ["time", "v(clk)", "v(y)", "i(vdut)"]
WORKERS   = 4

CI_CORNERS  = cn.CI_CORNERS
ALL_CORNERS = tuple(cn.CORNERS)

NETLIST_NOTE = {
    "extracted": "Kit cells extracted by Magic through signoff extract, as DIV3_WN is.",
    "schematic": "Kit cells from the kit's schematic netlist sg13g2_stdcell.spice, "
                 "without wiring capacitance: not extracted.",
}


class ExtractError(RuntimeError):
    """Kit cells that signoff did not extract."""


# ----------------------------------------------------------------------------
# Area
# ----------------------------------------------------------------------------

def area(path, cells):
    """Sum of the cells' LEF areas in um2; a repeated name counts each time."""
    total = 0.0
    for cell in cells:
        width, height = lef_size(path, cell)
        total += width * height
    return total


# ----------------------------------------------------------------------------
# Kit netlists
# ----------------------------------------------------------------------------

def extract_config():
    names = ", ".join(f'"{cell}"' for cell in CELLS)
    return "\n".join([
        'kind = "cells"',
        'kit  = "ihp-sg13g2"',
        'name = "kit_div3"',
        "",
        "[library]",
        f"cells     = [{names}]",
        f'layout    = "{KIT_GDS}"',
        f'schematic = "{KIT_SPICE}"',
        f'lef       = ["{KIT_LEF}"]',
    ]) + "\n"


def extract(folder):
    """Extract the kit cells with signoff; return their netlists gathered in one file.

    signoff writes into the project's build/extracted, so the netlists are
    copied out at once and the runs never read that folder.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    config = folder / "extract.toml"
    config.write_text(extract_config())
    try:
        done = subprocess.run(["signoff", "extract", str(config.relative_to(ROOT)), *CELLS],
                              cwd=ROOT, capture_output=True, text=True, timeout=600)
    except FileNotFoundError:
        raise ExtractError("signoff is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise ExtractError("signoff extract ran past 600 s") from None
    log = done.stdout + done.stderr
    (folder / "extract.log").write_text(log)
    if done.returncode != 0:
        raise ExtractError(f"signoff extract exited {done.returncode}:\n{spice.tail(log)}")

    texts = []
    for cell in CELLS:
        path = EXTRACTED / f"{cell}.spice"
        if f"wrote build/extracted/{cell}.spice" not in log or not path.is_file():
            raise ExtractError(f"signoff extract did not write {path}:\n{spice.tail(log)}")
        text = path.read_text()
        if not re.search(rf"^\.subckt\s+{re.escape(cell)}\s", text, re.M | re.I):
            raise ExtractError(f"{path} holds no .subckt {cell}")
        texts.append(text)
    netlist = folder / "kit_cells.spice"
    netlist.write_text("\n".join(texts))
    return netlist


def netlist_for(source, folder):
    if source == "extracted":
        return extract(folder)
    if not KIT_SPICE.is_file():
        raise ExtractError(f"missing kit netlist {KIT_SPICE}")
    return KIT_SPICE


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def deck(setup, frequency, periods):
    """The kit circuit on bench.deck, started from reset with the kit probes."""
    return bench.deck(setup, frequency, {}, periods, template=TEMPLATE, probes=PROBES)


def steady(setup, name, frequency, settle=SETTLE):
    """Division by 3 and energy per input cycle over one run, judged as in bench.steady."""
    folder = setup.folder / name
    text, clock = deck(setup, frequency, RATIO * (settle + MEASURED + 1) + 2)
    spice.run(folder, text)
    wave = spice.read_wrdata(folder / "wave.txt", PROBES)
    setup.runs.append(name)

    time, vdd = wave["time"], setup.vdd
    start = clock.rising(RATIO * settle + 1)[-1]
    divided, why = dv.divides(time, wave["v(y)"], clock, RATIO, start, MEASURED, vdd)
    energy = dv.energy_per_cycle(time, wave["i(vdut)"], vdd, start, RATIO * MEASURED, clock.period)
    return {"divides": divided, "why": why, "energy": energy}


def divides_at(setup, frequency):
    return steady(setup, f"fmax_{frequency / 1e9:.4f}", frequency, FMAX_SETTLE)["divides"]


# ----------------------------------------------------------------------------
# One corner
# ----------------------------------------------------------------------------

@dataclass
class Result:
    corner:  str
    f_rated: float
    f_floor: float
    area:    float
    fmax:    float = None
    floor:   dict  = None
    rated:   dict  = None
    runs:    list  = field(default_factory=list)
    seconds: float = 0.0
    error:   str   = None


def measure(job):
    """Every figure of one corner; a run that fails is kept as the error."""
    name, netlist, area_um2 = job
    entry = cn.corner(name)
    folder = BUILD / name
    shutil.rmtree(folder, ignore_errors=True)
    header = cn.write_header(entry, folder)
    setup = bench.Setup(header=header, netlist=[Path(netlist)], vdd=entry.vdd,
                        f_rated=entry.f_rated, f_floor=entry.f_floor, folder=folder)
    result = Result(corner=name, f_rated=entry.f_rated, f_floor=entry.f_floor, area=area_um2)
    began = monotonic()
    try:
        result.floor = steady(setup, "floor", entry.f_floor)
        result.rated = steady(setup, "rated", entry.f_rated)
        result.fmax = bench.highest_contiguous(lambda f: divides_at(setup, f), FMAX_LOW, FMAX_HIGH)
    except (spice.SpiceError, dv.JudgeError) as error:
        result.error = str(error)
    result.runs = list(setup.runs)
    result.seconds = monotonic() - began
    return result


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def fmax_text(result):
    if result.fmax is None:
        return "failed"
    if result.fmax == 0.0:
        return f"< {FMAX_LOW / 1e9:.1f}"
    if result.fmax >= FMAX_HIGH:
        return f">= {FMAX_HIGH / 1e9:.1f}"
    return f"{result.fmax / 1e9:.2f}"


def energy_text(figure):
    """Energy in fJ; marked when Y did not divide by 3 in that run."""
    if figure is None:
        return "failed"
    mark = "" if figure["divides"] else " *"
    return f"{figure['energy'] * 1e15:.1f}{mark}"


def line(result):
    if result.error:
        return f"{result.corner:<17} FAILED after {len(result.runs)} runs: {result.error}"
    notes = [f"{label} {figure['why']}" for label, figure in
             (("f_floor:", result.floor), ("f_rated:", result.rated)) if not figure["divides"]]
    text = (f"{result.corner:<17} fmax {fmax_text(result):>7} GHz"
            f"  E(f_floor) {energy_text(result.floor):>9} fJ"
            f"  E(f_rated {result.f_rated / 1e9:.1f} GHz) {energy_text(result.rated):>9} fJ"
            f"  area {result.area:.2f} um2  {len(result.runs)} runs {result.seconds:.0f} s")
    return text + "".join(f"\n    * {note}" for note in notes)


def table(results, source):
    """The comparison as a reStructuredText table with its notes."""
    head = ("Corner", "fmax (GHz)", "E at f_floor (fJ)", "E at f_rated (fJ)", "Area (um2)")
    rows = []
    for result in results:
        if result.error:
            rows.append((result.corner, "failed", "failed", "failed", f"{result.area:.2f}"))
        else:
            rows.append((result.corner, fmax_text(result), energy_text(result.floor),
                         energy_text(result.rated), f"{result.area:.2f}"))
    usual = Counter(r.f_rated for r in results).most_common(1)[0][0]
    others = [f"{r.f_rated / 1e9:.1f} GHz at {r.corner}" for r in results if r.f_rated != usual]
    rated = f"{usual / 1e9:.1f} GHz" + (f" ({', '.join(others)})" if others else "")
    floor = f"{results[0].f_floor / 1e9:.1f} GHz"
    notes = [
        "Two sg13g2_dfrbpq_1 and one sg13g2_nor2_1 (D1 = NOR(Q1, Q2), D2 = Q1, Y = Q2), "
        f"Y into one {LOAD}, started from reset and measured with the DIV3_WN bench's "
        "clock, windows and bisection. Energy is per input cycle from the divider's own "
        f"supply; f_floor is {floor} and f_rated {rated}. Area is the LEF SIZE of the "
        "three divider cells.",
        NETLIST_NOTE[source],
    ]
    if any(figure and not figure["divides"] for r in results for figure in (r.floor, r.rated)):
        notes.append("\\* Y does not divide by exactly 3 in that run; the energy is that of "
                     "the divider as it ran.")
    if any(r.error for r in results):
        notes.append("failed: a run did not finish or could not be read; no figure is given.")

    text = [".. table:: Kit divide-by-3 measured as DIV3_WN", "",
            rst.indent(rst.simple_table([list(head), *map(list, rows)]))]
    text += [textwrap.fill(note, 88) + "\n" for note in notes]
    return "\n".join(text)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fulcrum.kit_compare",
                                     description="Kit-cell divide-by-3 measured as DIV3_WN")
    parser.add_argument("--corners", nargs="+", default=list(CI_CORNERS), metavar="NAME",
                        choices=ALL_CORNERS)
    parser.add_argument("--netlist", choices=sorted(NETLIST_NOTE), default="extracted")
    parser.add_argument("--out", type=Path, default=BUILD / "table.rst")
    args = parser.parse_args(argv)
    began = monotonic()

    try:
        area_um2 = area(KIT_LEF, DIVIDER)
        netlist = netlist_for(args.netlist, BUILD)
    except (LefError, ExtractError) as error:
        print(f"kit_compare: {error}", file=sys.stderr)
        if isinstance(error, ExtractError) and args.netlist == "extracted":
            print("kit_compare: --netlist schematic runs the kit's schematic netlist instead",
                  file=sys.stderr)
        return 1

    jobs = [(name, str(netlist), area_um2) for name in args.corners]
    with multiprocessing.Pool(min(WORKERS, len(jobs))) as pool:
        results = []
        for result in pool.imap(measure, jobs):
            print(line(result), flush=True)
            results.append(result)

    args.out.parent.mkdir(parents=True, exist_ok=True)
    note = ".. Generated by fulcrum/kit_compare.py (make kit-compare); do not edit.\n\n"
    args.out.write_text(note + table(results, args.netlist))
    print(f"wrote {args.out} in {monotonic() - began:.0f} s")
    return 1 if any(result.error for result in results) else 0


if __name__ == "__main__":
    sys.exit(main())
