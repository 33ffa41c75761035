# ============================================================================
# sizing.py    flip-flop forms and PDP sizing of DIV3_WN
# ============================================================================
#
# The candidates are simulated as the drawn cell's wiring capacitance (the Cw
# elements of its extracted netlist) around devices of the candidate's sizes.
# Device junctions are estimated from the drawn stack pitch, so a chosen
# form must be drawn and measured on its own extraction before it is quoted.

import argparse
import json
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from fulcrum import bench
from fulcrum import corners as cn
from fulcrum import divider as dv
from fulcrum import rst
from fulcrum import spice

ROOT = spice.ROOT
LOAD = ROOT / "build" / "extracted" / "INV_X1.spice"

CONTACTED = 0.34                   # drain or source length of a contacted diffusion
SHARED    = 0.18                   # uncontacted diffusion between two series gates
GRID      = 0.05                   # width step of the search
PASSES    = 2

HOLD_LIMIT   = 0.70
HOLD_MARGIN  = 0.02                # left for the redraw's own extraction
SPEED_MARGIN = 1.2                 # division is also demanded at 1.2 f_rated
CI_CORNERS   = cn.CI_CORNERS

FORMS = ("ratioed", "keeper", "series")


# ----------------------------------------------------------------------------
# Candidates
# ----------------------------------------------------------------------------

BASE = {
    "p1":   0.30,   # first stage pull-up (Q2b gate), P11 and P21
    "n1":   0.66,   # first stage clocked pull-down, N11 and N21
    "p2":   0.30,   # second stage clocked pull-up, P12 and P22
    "n2":   0.66,   # second stage pull-down, N12 and N22
    "p3":   0.90,   # output stage pull-up, P13 and P23
    "n3":   0.35,   # output stage clocked pull-down, N13 and N23
    "nz":   0.50,   # series form: pull-down gated by Z, N14 and N24
    "pk":   0.30,   # keeper form: keeper pMOS on Q1b
    "lk":   0.50,   # keeper form: keeper length
    "pwir": 0.30,   # P_WIR width
    "pout": 0.80,   # output inverter
    "nout": 0.50,
}

# Each variable is a group of widths that share one finger stack in the
# drawing, so they move together, with the bounds the drawn stacks take.
VARIABLES = {
    "ratioed": (("p3",), ("n3",), ("n1", "n2")),
    "keeper":  (("p3",), ("n3",), ("pk",), ("n1", "n2")),
    "series":  (("p3",), ("n3", "nz"), ("n1", "n2")),
}

# the series form starts from its first drawing, 0.50 um in both series devices
FORM_START = {"series": {"n3": 0.50, "nz": 0.50}}

# The output nMOS drain needs 0.35 um for one contact inside the NMOS window.
#          group        least  most
BOUNDS = {("p3",):       (0.30, 0.90),
          ("n3",):       (0.35, 0.66),
          ("n3", "nz"):  (0.35, 0.66),
          ("n1", "n2"):  (0.30, 0.76),
          ("pk",):       (0.30, 0.90)}


def device(name, drain, gate, source, kind, width, length=0.13, drain_len=CONTACTED,
           source_len=CONTACTED):
    """One transistor line with junctions estimated from the diffusion lengths."""
    body = "VDD" if kind == "p" else "VSS"
    model = "sg13_lv_pmos" if kind == "p" else "sg13_lv_nmos"
    ad, asrc = width * drain_len, width * source_len
    pd, ps = 2 * (width + drain_len), 2 * (width + source_len)
    return (f"X{name} {drain} {gate} {source} {body} {model} w={width:.3f}u l={length:.3f}u "
            f"ad={ad:.4f}p as={asrc:.4f}p pd={pd:.3f}u ps={ps:.3f}u")


def devices(form, size, output="q2b"):
    """Transistor lines of DIV3_WN in one form, with Y the inverse of output."""
    lines = []
    # both first stages take Q2b as data: FF1 directly, FF2 beside P_WIR
    for ff in (1, 2):
        x, z, q = f"x{ff}", f"z{ff}", f"q{ff}b"
        lines += [
            device(f"MP{ff}1", x, "q2b", "VDD", "p", size["p1"]),
            device(f"MN{ff}1", x, "CLK", "VSS", "n", size["n1"]),
            device(f"MP{ff}2", z, "CLK", "VDD", "p", size["p2"]),
            device(f"MN{ff}2", z, x, "VSS", "n", size["n2"]),
            device(f"MP{ff}3", q, z, "VDD", "p", size["p3"]),
        ]
        if form == "series":
            lines += [
                device(f"MN{ff}3", q, "CLK", f"m{ff}", "n", size["n3"], source_len=SHARED),
                device(f"MN{ff}4", f"m{ff}", z, "VSS", "n", size["nz"], drain_len=SHARED),
            ]
        else:
            lines.append(device(f"MN{ff}3", q, "CLK", "VSS", "n", size["n3"]))
    lines.append(device("MPWIR", "x2", "VSS", "q1b", "p", size["pwir"], drain_len=0.19))
    if form == "keeper":
        lines += [
            device("MPKI", "k1", "q1b", "VDD", "p", 0.30),
            device("MNKI", "k1", "q1b", "VSS", "n", 0.30),
            device("MPK", "q1b", "k1", "VDD", "p", size["pk"], length=size["lk"]),
        ]
    lines += [device("MP3", "Y", output, "VDD", "p", size["pout"]),
              device("MN3", "Y", output, "VSS", "n", size["nout"])]
    return lines


WIRING = re.compile(r"^Cw\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.I)


def wiring(extracted):
    """(a, b, farads) of every Cw element of an extracted netlist."""
    path = Path(extracted)
    if not path.is_file():
        raise spice.SpiceError(f"missing extracted netlist {path}")
    caps = []
    for line in path.read_text().splitlines():
        if not line.lower().startswith("cw"):
            continue
        match = WIRING.match(line)
        if match is None:
            raise spice.SpiceError(f"{path}: unreadable capacitor line {line.strip()!r}")
        caps.append((match[1], match[2], float(match[3])))
    if not caps:
        raise spice.SpiceError(f"{path}: no wiring capacitance (Cw elements)")
    return caps


def netlist(form, size, caps, output="q2b"):
    """DIV3_WN subcircuit of a candidate, with the drawn cell's wiring."""
    body = devices(form, size, output)
    nodes = {"clk", "y", "vdd", "vss"}
    for line in body:
        nodes.update(field.lower() for field in line.split()[1:5])
    kept = [(a, b, c) for a, b, c in caps if a.lower() in nodes and b.lower() in nodes]
    lines = [".subckt DIV3_WN CLK Y VDD VSS", *body]
    lines += [f"Cw{k} {a} {b} {c:.5g}" for k, (a, b, c) in enumerate(kept)]
    lines.append(".ends DIV3_WN")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Evaluation
# ----------------------------------------------------------------------------

@dataclass
class Score:
    feasible:  bool
    violation: float
    energy:    float
    detail:    dict

    def better(self, other):
        """True when this score beats other: feasible first, then energy or violation."""
        if other is None:
            return True
        if self.feasible != other.feasible:
            return self.feasible
        if self.feasible:
            return self.energy < other.energy
        return self.violation < other.violation


def corner_runs(job):
    """Figures of one candidate at one corner (run in a worker)."""
    form, size, caps, name, folder, full, output = job
    entry = cn.corner(name)
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    cell = folder / "DIV3_WN.spice"
    cell.write_text(netlist(form, size, caps, output))
    setup = bench.Setup(header=cn.write_header(entry, folder), netlist=[cell, LOAD],
                        vdd=entry.vdd, f_rated=entry.f_rated, f_floor=entry.f_floor,
                        folder=folder)
    result = {"corner": name}
    try:
        floor = bench.steady(setup, "floor", entry.f_floor)
        result["hold"] = floor["hold"]
        result["energy_floor"] = floor["energy"]
        result["floor_ok"] = floor["divides"] and floor["ordered"]
        if name in CI_CORNERS or full:
            rated = bench.steady(setup, "rated", entry.f_rated)
            result["energy_rated"] = rated["energy"]
            result["rated_ok"] = rated["divides"] and rated["ordered"]
            result["margin_ok"] = bench.divides_at(setup, SPEED_MARGIN * entry.f_rated)
            result["pulse"] = rated["pulse"]
        if full:
            result["fmax"] = bench.fmax(setup)
            result["start"] = bench.start_figure(setup)
    except (spice.SpiceError, dv.JudgeError) as error:
        result["error"] = str(error)
    return result


def score(results):
    """Score of one candidate from its corner results."""
    violation, feasible = 0.0, True
    for result in results:
        if "error" in result:
            return Score(False, float("inf"), float("inf"), {"error": result["error"]})
        short = HOLD_LIMIT + HOLD_MARGIN - result["hold"]
        if short > 0:
            violation += short
            feasible = False
        checked = ("floor_ok", "rated_ok", "margin_ok") if result["corner"] in CI_CORNERS \
            else ("floor_ok",)
        for key in checked:
            if key in result and not result[key]:
                violation += 1.0
                feasible = False
    typical = next(r for r in results if r["corner"] == "typ_1p20V_25C")
    return Score(feasible, violation, typical["energy_rated"], {"corners": results})


def evaluate(pool, form, size, caps, folder, full=False, output="q2b"):
    jobs = [(form, dict(size), caps, name, folder, full, output) for name in cn.CORNERS]
    return score(list(pool.map(corner_runs, jobs)))


def search(form, caps, folder, workers=4, start=None, output="q2b"):
    """Coordinate search of fixed length over the form's variables.

    Each pass tries one grid step up and one down on every variable in turn
    and keeps the better candidate, so a form costs PASSES * 2 * variables
    evaluations after its start point, however the scores fall.  The result
    is evaluated once more with Y taken from the other flip-flop.
    """
    other_output = {"q2b": "q1b", "q1b": "q2b"}[output]
    size = dict(BASE, **FORM_START.get(form, {})) if start is None else dict(start)
    for group in VARIABLES[form]:
        size.update({name: size[group[0]] for name in group})
    history = []
    with ProcessPoolExecutor(max_workers=workers) as pool:
        best = evaluate(pool, form, size, caps, Path(folder) / "start", output=output)
        history.append((dict(size), best))
        step = 0
        for _ in range(PASSES):
            for group in VARIABLES[form]:
                least, most = BOUNDS[group]
                for delta in (GRID, -GRID):
                    value = round(min(most, max(least, size[group[0]] + delta)), 3)
                    if value == size[group[0]]:
                        continue
                    trial = dict(size, **{name: value for name in group})
                    step += 1
                    result = evaluate(pool, form, trial, caps, Path(folder) / f"step{step}",
                                      output=output)
                    history.append((dict(trial), result))
                    if result.better(best):
                        size, best = trial, result
        final = evaluate(pool, form, size, caps, Path(folder) / "final", full=True,
                         output=output)
        other = evaluate(pool, form, size, caps, Path(folder) / f"final_{other_output}",
                         full=True, output=other_output)
    return size, final, other, history


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def summary(size, result):
    """Plain-data summary of a candidate for the study report."""
    out = {"size": size, "feasible": result.feasible, "violation": result.violation}
    out["corners"] = result.detail.get("corners", [])
    if "error" in result.detail:
        out["error"] = result.detail["error"]
    return out


#          key              heading             scale  format
TABLE = (("hold",          "Q1b hold (VDD)",    1,     "{:.3f}"),
         ("energy_floor",  "E f_floor (fJ)",    1e15,  "{:.1f}"),
         ("energy_rated",  "E f_rated (fJ)",    1e15,  "{:.1f}"),
         ("fmax",          "Highest f (GHz)",   1e-9,  "{:.2f}"),
         ("start",         "Start (cycles)",    1,     "{:.0f}"),
         ("pulse",         "Y high (periods)",  1,     "{:.2f}"))

DEVICES = {"ratioed": 15, "keeper": 18, "series": 17}


def render(report):
    """reStructuredText tables of a study report, one row a form and corner."""
    rows = [["Form", "Y from", "Devices", "Corner"] + [heading for _, heading, _, _ in TABLE]]
    for form, entry in report.items():
        searched = entry.get("output", "q2b")
        other = {"q2b": "q1b", "q1b": "q2b"}[searched]
        for key, output in (("chosen", searched.capitalize()), ("other", other.capitalize())):
            candidate = entry.get(key)
            if candidate is None:
                raise ValueError(f"study report: {form} has no {key} entry")
            if "error" in candidate:
                raise ValueError(f"study report: {form} ({key}) failed: {candidate['error']}")
            for result in candidate["corners"]:
                cells = [form, output, str(DEVICES[form]), result["corner"]]
                for name, _, scale, pattern in TABLE:
                    value = result.get(name)
                    cells.append("" if value is None else pattern.format(value * scale))
                rows.append(cells)
    return rst.simple_table(rows)


def sizes_table(report):
    """reStructuredText table of the chosen widths of each form, in um."""
    names = [name for name in BASE if name != "lk"]
    rows = [["Form"] + names + ["Bars met"]]
    for form, entry in report.items():
        chosen = entry["chosen"]
        rows.append([form] + [f"{chosen['size'][name]:.2f}" for name in names]
                    + ["yes" if chosen["feasible"] else "no"])
    return rst.simple_table(rows)


def write_tables(studies, out):
    """Write the tables of one or more study reports as one generated file."""
    text = [".. Generated by fulcrum/sizing.py --tables from the reports "
            + ", ".join(str(study) for study in studies) + " (make sizing); do not edit.\n"]
    for study in studies:
        report = json.loads(Path(study).read_text())
        searched = {entry.get("output", "q2b").capitalize() for entry in report.values()}
        label = f"{', '.join(report)} searched with Y from {', '.join(sorted(searched))}"
        text += [f".. table:: Widths chosen, {label} (um)\n", rst.indent(sizes_table(report)),
                 f".. table:: Figures at those widths, {label}\n", rst.indent(render(report))]
    Path(out).write_text("\n".join(text))


def main(argv=None):
    parser = argparse.ArgumentParser(description="PDP sizing of DIV3_WN's flip-flop forms")
    parser.add_argument("--forms", nargs="+", default=list(FORMS), choices=FORMS)
    parser.add_argument("--extracted", default=str(ROOT / "build" / "extracted" / "DIV3_WN.spice"))
    parser.add_argument("--folder", default=str(ROOT / "build" / "sizing"))
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--output", choices=("q2b", "q1b"), default="q2b",
                        help="node whose inverse is Y during the search")
    parser.add_argument("--start", help="JSON of widths to start every form from")
    parser.add_argument("--start-from", metavar="REPORT",
                        help="start each form from its chosen widths in an earlier report")
    parser.add_argument("--out", default=str(ROOT / "build" / "sizing" / "study.json"))
    parser.add_argument("--tables", metavar="RST",
                        help="only write the tables of the study reports --out (and --also) into RST")
    parser.add_argument("--also", nargs="*", default=[], metavar="REPORT")
    args = parser.parse_args(argv)
    if args.tables:
        try:
            write_tables([args.out, *args.also], args.tables)
        except (OSError, ValueError, KeyError) as error:
            print(f"sizing: {error}", file=sys.stderr)
            return 1
        return 0
    caps = wiring(args.extracted)
    report = {}
    for form in args.forms:
        start = dict(BASE, **json.loads(args.start)) if args.start else None
        if args.start_from:
            start = dict(BASE, **json.loads(Path(args.start_from).read_text())[form]["chosen"]["size"])
        size, final, other, history = search(form, caps, Path(args.folder) / form, args.workers,
                                             start=start, output=args.output)
        report[form] = {"output": args.output, "chosen": summary(size, final),
                        "other": summary(size, other),
                        "steps": [summary(s, r) for s, r in history]}
        print(f"{form}: feasible={final.feasible} energy_rated_tt="
              f"{final.energy * 1e15:.1f} fJ size={json.dumps(size)}")
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(json.dumps(report, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
