# ============================================================================
# sizing.py    flip-flop forms and PDP sizing of DIV3_WN and DIV23
# ============================================================================
#
# The candidates are simulated as the drawn cell's wiring capacitance (the Cw
# elements of its extracted netlist) around devices of the candidate's sizes.
# Device junctions are estimated from the drawn stack pitch, so a chosen
# form must be drawn and measured on its own extraction before it is quoted.

import argparse
import json
import math
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from time import monotonic

import numpy as np

from fulcrum import bench
from fulcrum import corners as cn
from fulcrum import divider as dv
from fulcrum import lef
from fulcrum import netlist_hash
from fulcrum import rst
from fulcrum import runs
from fulcrum import spice
from fulcrum import static

ROOT      = spice.ROOT
EXTRACTED = ROOT / "build" / "extracted"
LOAD      = EXTRACTED / "INV_X1.spice"
SCHEMATIC = ROOT / "cells" / "DIV23" / "DIV23.spice"

CONTACTED = 0.34                   # drain or source length of a contacted diffusion
SHARED    = 0.18                   # uncontacted diffusion between two series gates
W1_HALF   = 0.21                   # DIV23: each side's half of the 0.42 um W1 diffusion
GRID      = 0.05                   # width step of the search
PASSES    = 2

HOLD_LIMIT   = 0.70
HOLD_MARGIN  = 0.02                # left for the redraw's own extraction
SPEED_MARGIN = 1.2                 # division is also demanded at 1.2 f_rated
CI_CORNERS   = cn.CI_CORNERS
TYPICAL      = "typ_1p20V_25C"

FORMS = ("ratioed", "keeper", "series")
CELLS = ("DIV3_WN", "DIV23")
PORTS = {"DIV3_WN": "CLK Y VDD VSS", "DIV23": "CLK MC Y VDD VSS"}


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
    "lp1":  0.13,   # lengths: P11 and P21
    "lp2":  0.13,   # P12 and P22
    "lpwir": 0.13,  # P_WIR
    "lpmc": 0.13,   # DIV23's MC pull-up
}

L_LEAST = 0.13
LOW_SHARE, HIGH_SHARE = 0.2, 0.8   # edge ends, as the characteriser reads them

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
#          group                 least  most
BOUNDS = {("p3",):               (0.30, 0.90),
          ("n3",):               (0.35, 0.66),
          ("n3", "nz"):          (0.35, 0.66),
          ("n3_ff2", "nz_ff2"):  (0.35, 0.66),
          ("n1", "n2"):          (0.30, 0.76),
          ("pk",):               (0.30, 0.90),
          ("pmc", "p11"):        (0.30, 0.76)}

# DIV23 is the series form with MC in series above P11, which then takes a
# width of its own (p11), so p1 is P21 alone.  MPMC and MP11 share a stack.
# FF2's output pair drives Y's inverter as well and is drawn apart from
# FF1's, so it is a variable of its own (n3_ff2, nz_ff2).
DIV23_VARIABLES = (("p3",), ("n3", "nz"), ("n3_ff2", "nz_ff2"), ("n1", "n2"), ("pmc", "p11"))

# DIV23's buffer stage on Q2B is the sizer's output inverter.  Its later
# stages are modelled only for the power-delay search, at their drawn widths.
#               device    width
DIV23_WIDTHS = {"MPMC":  "pmc",
                "MP11":  "p11",
                "MN11":  "n1",
                "MP12":  "p2",
                "MN12":  "n2",
                "MP13":  "p3",
                "MN13":  "n3",
                "MN14":  "nz",
                "MP21":  "p1",
                "MPWIR": "pwir",
                "MN21":  "n1",
                "MP22":  "p2",
                "MN22":  "n2",
                "MP23":  "p3",
                "MN23":  "n3_ff2",
                "MN24":  "nz_ff2",
                "MPB1":  "pout",
                "MNB1":  "nout"}


# DIV23's output buffer after its first stage, as drawn; the last stage's
# two fingers are one device of twice the width
#               device   drain  gate   source kind  width
DIV23_BUFFER = (("MPB2",  "yb2", "yb1", "VDD", "p",  0.85),
                ("MNB2",  "yb2", "yb1", "VSS", "n",  0.60),
                ("MPB3",  "Y",   "yb2", "VDD", "p",  1.70),
                ("MNB3",  "Y",   "yb2", "VSS", "n",  1.20))


def device(name, drain, gate, source, kind, width, length=0.13, drain_len=CONTACTED,
           source_len=CONTACTED):
    """One transistor line with junctions estimated from the diffusion lengths."""
    body = "VDD" if kind == "p" else "VSS"
    model = "sg13_lv_pmos" if kind == "p" else "sg13_lv_nmos"
    ad, asrc = width * drain_len, width * source_len
    pd, ps = 2 * (width + drain_len), 2 * (width + source_len)
    return (f"X{name} {drain} {gate} {source} {body} {model} w={width:.3f}u l={length:.3f}u "
            f"ad={ad:.4f}p as={asrc:.4f}p pd={pd:.3f}u ps={ps:.3f}u")


def devices(form, size, output="q2b", cell="DIV3_WN", drawn=False):
    """Transistor lines of DIV3_WN in one form, or of DIV23, with Y the inverse
    of output.  drawn gives every device as the cell draws it: post-layout
    device parameters, and DIV23's whole output buffer after its first stage."""
    if cell not in CELLS:
        raise ValueError(f"unknown cell {cell!r}; known: {', '.join(CELLS)}")
    if cell == "DIV23" and (form, output) != ("series", "q2b"):
        raise ValueError(f"DIV23 is sized in the series form with Y from q2b, "
                         f"not {form} with Y from {output}")
    lines = []
    # both first stages take Q2b as data: FF1 directly, FF2 beside P_WIR
    for ff in (1, 2):
        x, z, q = f"x{ff}", f"z{ff}", f"q{ff}b"
        if cell == "DIV23" and ff == 1:
            lines += [
                device("MPMC", "w1", "MC", "VDD", "p", size["pmc"], drain_len=W1_HALF,
                       length=size.get("lpmc", L_LEAST)),
                device("MP11", x, "q2b", "w1", "p", size["p11"], source_len=W1_HALF,
                       length=size.get("lp1", L_LEAST)),
            ]
        else:
            lines.append(device(f"MP{ff}1", x, "q2b", "VDD", "p", size["p1"],
                                length=size.get("lp1", L_LEAST)))
        lines += [
            device(f"MN{ff}1", x, "CLK", "VSS", "n", size["n1"]),
            device(f"MP{ff}2", z, "CLK", "VDD", "p", size["p2"],
                   length=size.get("lp2", L_LEAST)),
            device(f"MN{ff}2", z, x, "VSS", "n", size["n2"]),
            device(f"MP{ff}3", q, z, "VDD", "p", size["p3"]),
        ]
        if form == "series":
            own = "_ff2" if cell == "DIV23" and ff == 2 else ""
            lines += [
                device(f"MN{ff}3", q, "CLK", f"m{ff}", "n", size[f"n3{own}"], source_len=SHARED),
                device(f"MN{ff}4", f"m{ff}", z, "VSS", "n", size[f"nz{own}"], drain_len=SHARED),
            ]
        else:
            lines.append(device(f"MN{ff}3", q, "CLK", "VSS", "n", size["n3"]))
    lines.append(device("MPWIR", "x2", "VSS", "q1b", "p", size["pwir"], drain_len=0.19,
                        length=size.get("lpwir", L_LEAST)))
    if form == "keeper":
        lines += [
            device("MPKI", "k1", "q1b", "VDD", "p", 0.30),
            device("MNKI", "k1", "q1b", "VSS", "n", 0.30),
            device("MPK", "q1b", "k1", "VDD", "p", size["pk"], length=size["lk"]),
        ]
    first = "yb1" if drawn and cell == "DIV23" else "Y"
    lines += [device("MP3", first, output, "VDD", "p", size["pout"]),
              device("MN3", first, output, "VSS", "n", size["nout"])]
    if first != "Y":
        lines += [device(name, drain, gate, rail, kind, width)
                  for name, drain, gate, rail, kind, width in DIV23_BUFFER]
    # The kit's default pre_layout=1 adds fringe and overlap capacitance that
    # the Cw wiring already holds, so DIV23's devices and the power-delay
    # search's take pre_layout=0 as the extraction does.  The form study of
    # DIV3_WN keeps the default, so that its recorded figures stand.
    if cell == "DIV23" or drawn:
        lines = [f"{line} pre_layout=0" for line in lines]
    return lines


WIRING = re.compile(r"^Cw\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.I)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.I)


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


def extracted_cell(extracted):
    """Name of the subcircuit of an extracted netlist."""
    path = Path(extracted)
    if not path.is_file():
        raise spice.SpiceError(f"missing extracted netlist {path}")
    for line in path.read_text().splitlines():
        match = SUBCKT.match(line.strip())
        if match:
            return match[1]
    raise spice.SpiceError(f"{path}: no .subckt line")


def netlist(form, size, caps, output="q2b", cell="DIV3_WN", drawn=False):
    """Subcircuit of a candidate, with the drawn cell's wiring."""
    body = devices(form, size, output, cell, drawn)
    nodes = {"clk", "y", "vdd", "vss"}
    for line in body:
        nodes.update(field.lower() for field in line.split()[1:5])
    kept = [(a, b, c) for a, b, c in caps if a.lower() in nodes and b.lower() in nodes]
    lines = [f".subckt {cell} {PORTS[cell]}", *body]
    lines += [f"Cw{k} {a} {b} {c:.5g}" for k, (a, b, c) in enumerate(kept)]
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


SCHEMATIC_LINE = re.compile(r"^X(\S+)\s.*\bw=([0-9.]+)u\b", re.I)


def schematic_widths(path=SCHEMATIC, names=DIV23_WIDTHS, groups=DIV23_VARIABLES):
    """Widths of a schematic by the sizer's names; devices sharing a name or
    a group must agree."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"missing schematic {path}")
    found = {}
    for line in path.read_text().splitlines():
        match = SCHEMATIC_LINE.match(line.strip())
        if match is None or match[1].upper() not in names:
            continue
        if match[1].upper() in found:
            raise ValueError(f"{path}: device X{match[1]} appears twice")
        found[match[1].upper()] = float(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{path}: no width for {', '.join(missing)}")

    size = {}
    for name, key in names.items():
        if key in size and size[key] != found[name]:
            raise ValueError(f"{path}: X{name} is {found[name]:.2f} um, but the other "
                             f"{key} device is {size[key]:.2f} um")
        size[key] = found[name]
    for group in groups:
        if len({size[key] for key in group}) != 1:
            widths = ", ".join(f"{key} {size[key]:.2f}" for key in group)
            raise ValueError(f"{path}: one finger stack, unequal widths ({widths} um)")
    return size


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


def rated_energy(typical):
    """Objective of the form study: the typical energy at f_rated."""
    return typical["energy_rated"]


def score(results, objective=rated_energy):
    """Score of one candidate from its corner results.

    A result without a mode is DIV3_WN's.  DIV23's results carry the MC mode,
    and the Q1b hold applies in MC low mode only, because Q1b stays low while
    MC is high.  The objective is a function of the typical result in MC low
    mode, by default its energy at f_rated.
    """
    violation, feasible = 0.0, True
    for result in results:
        if "error" in result:
            return Score(False, float("inf"), float("inf"), {"error": result["error"]})
        if result.get("mode", "low") == "low":
            short = HOLD_LIMIT + HOLD_MARGIN - result["hold"]
            if short > 0:
                violation += short
                feasible = False
        checked = ("floor_ok", "rated_ok", "margin_ok", "buffered_ok", "phase_ok") \
            if result["corner"] in CI_CORNERS else ("floor_ok",)
        for key in checked:
            if key in result and not result[key]:
                violation += 1.0
                feasible = False
    typical = [r for r in results if r["corner"] == TYPICAL and r.get("mode", "low") == "low"]
    if not typical:
        raise ValueError(f"no {TYPICAL} result in MC low mode to score")
    return Score(feasible, violation, objective(typical[0]), {"corners": results})


def evaluate(pool, form, size, caps, folder, full=False, output="q2b"):
    jobs = [(form, dict(size), caps, name, folder, full, output) for name in cn.CORNERS]
    return score(list(pool.map(corner_runs, jobs)))


# ----------------------------------------------------------------------------
# DIV23 runs, one MC mode at a time
# ----------------------------------------------------------------------------

# (Q2b, Q1b) read 0.4 input periods after each rising edge.  MC high keeps X1
# low, so Q1b stays low and Q2b toggles.
#         mode     ratio  cycle
MODES = {"low":   (3,     ("11", "10", "00")),
         "high":  (2,     ("10", "00"))}

MC_SOURCE = {"low": "0", "high": "{vdd}"}


def div23_bench(mode):
    """Bench circuit of DIV23 with MC held in mode, for bench.deck to complete."""
    if mode not in MODES:
        raise ValueError(f"unknown MC mode {mode!r}; known: {', '.join(MODES)}")
    return "\n".join([
        f"DIV23 sizing bench: candidate divider, MC {mode}, Y into one INV_X1",
        "* supplies, MC from a source of its own",
        "VDUT  vdd_dut  0 {vdd}",
        "VLOAD vdd_load 0 {vdd}",
        f"VMC   mc       0 {MC_SOURCE[mode]}",
        "",
        "* clock, 20 ps edges",
        "VCLK  clk 0 PULSE({clk_low} {clk_high} {clk_delay} {clk_edge} {clk_edge} "
        "{clk_width} {clk_period})",
        "",
        "* divider and its load",
        "XDUT  clk mc y   vdd_dut  0 DIV23",
        "XLOAD y      y_b vdd_load 0 INV_X1",
        ".end",
    ]) + "\n"


def div23_run(setup, name, frequency, pair, periods):
    """One transient of the bench in setup.folder; its waveforms and clock."""
    text, clock = bench.deck(setup, frequency, bench.start_state(pair, setup.vdd), periods,
                             template=setup.folder / "bench.sp")
    spice.run(setup.folder / name, text)
    wave = spice.read_wrdata(setup.folder / name / "wave.txt", bench.PROBES)
    setup.runs.append(name)
    return wave, clock


def div23_steady(setup, mode, name, frequency):
    """Division, sequence, energy and pulse of one steady run from state 11,
    with the Q1b hold in MC low mode."""
    ratio, cycle = MODES[mode]
    reads = ratio * (bench.SETTLE + bench.MEASURED) + 1
    wave, clock = div23_run(setup, name, frequency, "11", reads + ratio + 1)
    time, vdd = wave["time"], setup.vdd
    q1b, q2b = wave["v(xdut.q1b)"], wave["v(xdut.q2b)"]
    states = dv.state_pairs(time, q2b, q1b, clock, reads, vdd)
    start = clock.rising(ratio * bench.SETTLE + 1)[-1]
    divided, why_div = dv.divides(time, wave["v(y)"], clock, ratio, start, bench.MEASURED, vdd)
    ordered, why_seq = dv.sequence(states, list(cycle), ratio * bench.SETTLE)
    energy = dv.energy_per_cycle(time, wave["i(vdut)"], vdd, start, ratio * bench.MEASURED,
                                 clock.period)
    pulse = (dv.shortest_high(time, wave["v(y)"], vdd, start, bench.MEASURED - 1) / clock.period
             if divided else 0.0)
    result = {"divides": divided, "why_div": why_div, "ordered": ordered, "why_seq": why_seq,
              "energy": energy, "pulse": pulse, "states": states}
    if mode == "low":
        result["hold"] = dv.hold_fraction(time, q1b, q2b, clock, reads, vdd,
                                          skip=ratio * bench.SETTLE)
    return result


def div23_divides_at(setup, mode, frequency):
    """True when Y divides by the mode's ratio at frequency, once settled."""
    ratio, _ = MODES[mode]
    periods = ratio * (bench.FMAX_SETTLE + bench.MEASURED + 1) + 2
    wave, clock = div23_run(setup, f"fmax_{frequency / 1e9:.4f}", frequency, "11", periods)
    start = clock.rising(ratio * bench.FMAX_SETTLE + 1)[-1]
    ok, _ = dv.divides(wave["time"], wave["v(y)"], clock, ratio, start, bench.MEASURED,
                       setup.vdd)
    return ok


def div23_start(setup, mode):
    """Worst output cycles to the mode's cycle over every start state, at f_rated.

    A start that never settles counts as the whole run, above every limit.
    """
    ratio, cycle = MODES[mode]
    reads = ratio * bench.START_RUN + 1
    worst = 0
    for pair in ("11", "10", "00", "01", "mid"):
        wave, clock = div23_run(setup, f"start_{pair}", setup.f_rated, pair, reads + 1)
        states = dv.state_pairs(wave["time"], wave["v(xdut.q2b)"], wave["v(xdut.q1b)"],
                                clock, reads, setup.vdd)
        cycles = dv.start_cycles(states, list(cycle), ratio)
        worst = max(worst, bench.START_RUN if cycles is None else cycles)
    return worst


def div23_corner_runs(job):
    """Figures of one DIV23 candidate at one corner in one MC mode (run in a worker)."""
    size, caps, name, mode, folder, full = job
    entry = cn.corner(name)
    folder = Path(folder) / name / mode
    folder.mkdir(parents=True, exist_ok=True)
    cell = folder / "DIV23.spice"
    cell.write_text(netlist("series", size, caps, cell="DIV23"))
    (folder / "bench.sp").write_text(div23_bench(mode))
    setup = bench.Setup(header=cn.write_header(entry, folder), netlist=[cell, LOAD],
                        vdd=entry.vdd, f_rated=entry.f_rated, f_floor=entry.f_floor,
                        folder=folder)
    result = {"corner": name, "mode": mode}
    try:
        floor = div23_steady(setup, mode, "floor", entry.f_floor)
        if "hold" in floor:
            result["hold"] = floor["hold"]
        result["energy_floor"] = floor["energy"]
        result["floor_ok"] = floor["divides"] and floor["ordered"]
        if name in CI_CORNERS or full:
            rated = div23_steady(setup, mode, "rated", entry.f_rated)
            result["energy_rated"] = rated["energy"]
            result["rated_ok"] = rated["divides"] and rated["ordered"]
            result["margin_ok"] = div23_divides_at(setup, mode, SPEED_MARGIN * entry.f_rated)
            result["pulse"] = rated["pulse"]
        if full:
            result["fmax"] = bench.highest_contiguous(
                lambda frequency: div23_divides_at(setup, mode, frequency),
                bench.FMAX_LOW, bench.FMAX_HIGH)
            result["start"] = div23_start(setup, mode)
    except (spice.SpiceError, dv.JudgeError) as error:
        result["error"] = str(error)
    return result


def evaluate_div23(pool, size, caps, folder, full=False):
    # the CI corners carry the speed runs, so they are queued first
    order = sorted(cn.CORNERS, key=lambda name: name not in CI_CORNERS)
    jobs = [(dict(size), caps, name, mode, folder, full) for name in order for mode in MODES]
    return score(list(pool.map(div23_corner_runs, jobs)))


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def walk(size, best, variables, trial):
    """Coordinate search of fixed length from size, whose score is best.

    Each pass tries one grid step up and one down on every variable in turn
    and keeps the better candidate, so a walk costs at most PASSES * 2 *
    variables evaluations, however the scores fall.  Steps past a bound are
    skipped.  trial(size, name) scores one candidate.
    """
    history, step = [], 0
    for _ in range(PASSES):
        for group in variables:
            least, most = BOUNDS[group]
            for delta in (GRID, -GRID):
                value = round(min(most, max(least, size[group[0]] + delta)), 3)
                if value == size[group[0]]:
                    continue
                candidate = dict(size, **{name: value for name in group})
                step += 1
                result = trial(candidate, f"step{step}")
                history.append((dict(candidate), result))
                if result.better(best):
                    size, best = candidate, result
    return size, best, history


def search(form, caps, folder, workers=4, start=None, output="q2b"):
    """Coordinate search of one DIV3_WN form.

    The result is evaluated once more with Y taken from the other flip-flop.
    """
    other_output = {"q2b": "q1b", "q1b": "q2b"}[output]
    size = dict(BASE, **FORM_START.get(form, {})) if start is None else dict(start)
    for group in VARIABLES[form]:
        size.update({name: size[group[0]] for name in group})
    # one run at a time in each worker process, which the pool already spreads
    with ProcessPoolExecutor(max_workers=workers, initializer=runs.set_workers,
                             initargs=(1,)) as pool:
        def trial(candidate, name, full=False, node=output):
            return evaluate(pool, form, candidate, caps, Path(folder) / name, full=full,
                            output=node)

        first = trial(size, "start")
        end, _, steps = walk(size, first, VARIABLES[form], trial)
        final = trial(end, "final", full=True)
        other = trial(end, f"final_{other_output}", full=True, node=other_output)
    return end, final, other, [(dict(size), first)] + steps


def search_div23(caps, folder, start, workers=3):
    """Coordinate search of DIV23 from start, whose grouped widths must agree.

    The start point and the result are evaluated in full; a result equal to
    the start keeps the start's figures.
    """
    size = dict(start)
    for group in DIV23_VARIABLES:
        if len({size[name] for name in group}) != 1:
            widths = ", ".join(f"{name} {size[name]:.2f}" for name in group)
            raise ValueError(f"start: one finger stack, unequal widths ({widths} um)")
    # one run at a time in each worker process, which the pool already spreads
    with ProcessPoolExecutor(max_workers=workers, initializer=runs.set_workers,
                             initargs=(1,)) as pool:
        def trial(candidate, name, full=False):
            return evaluate_div23(pool, candidate, caps, Path(folder) / name, full=full)

        first = trial(size, "start", full=True)
        end, _, steps = walk(size, first, DIV23_VARIABLES, trial)
        final = first if end == size else trial(end, "final", full=True)
    return end, first, final, [(dict(size), first)] + steps


# ----------------------------------------------------------------------------
# Reports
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


def figure_cells(result):
    cells = []
    for name, _, scale, pattern in TABLE:
        value = result.get(name)
        cells.append("" if value is None else pattern.format(value * scale))
    return cells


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
                rows.append(cells + figure_cells(result))
    return rst.simple_table(rows)


def sizes_table(report):
    """reStructuredText table of the chosen widths of each form, in um."""
    names = [name for name in BASE if not name.startswith("l")]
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


# ----------------------------------------------------------------------------
# DIV23 report
# ----------------------------------------------------------------------------

def shown(path):
    """path relative to the repository when it lies inside it."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


CHECKS      = (("floor_ok", "f_floor"), ("rated_ok", "f_rated"), ("margin_ok", "1.2 f_rated"))
REPORT_KEYS = ("command", "extracted", "extracted_cell", "start", "chosen")


def division_cell(result):
    """Division verdict of one result: yes, or the frequencies at which it failed."""
    failed = [label for key, label in CHECKS if key in result and not result[key]]
    return "fails at " + ", ".join(failed) if failed else "yes"


def div23_widths_table(report):
    """reStructuredText table of DIV23's widths per device, start and end, in um."""
    start, end = report["start"]["size"], report["chosen"]["size"]
    rows = [["Device", "Width", "Start", "End", "Changed"]]
    for name, key in DIV23_WIDTHS.items():
        rows.append([name, key, f"{start[key]:.2f}", f"{end[key]:.2f}",
                     "yes" if round(start[key], 3) != round(end[key], 3) else "no"])
    return rst.simple_table(rows)


def div23_figures_table(report):
    """reStructuredText table of DIV23's figures at the start and the end,
    one row a point, mode and corner."""
    rows = [["Point", "MC", "Ratio", "Corner", "Division"]
            + [heading for _, heading, _, _ in TABLE]]
    for key, label in (("start", "start"), ("chosen", "end")):
        candidate = report.get(key)
        if candidate is None:
            raise ValueError(f"DIV23 report: no {key} entry")
        if "error" in candidate:
            raise ValueError(f"DIV23 report: the {label} point failed: {candidate['error']}")
        if not candidate["corners"]:
            raise ValueError(f"DIV23 report: the {label} point has no corner results")
        for mode in MODES:
            for result in candidate["corners"]:
                if result["mode"] != mode:
                    continue
                rows.append([label, mode, str(MODES[mode][0]), result["corner"],
                             division_cell(result)] + figure_cells(result))
    return rst.simple_table(rows)


def write_div23_tables(study, out):
    """Write the tables of a DIV23 report as one generated file."""
    report = json.loads(Path(study).read_text())
    if report.get("cell") != "DIV23":
        raise ValueError(f"{study} is not a DIV23 report")
    missing = [key for key in REPORT_KEYS if key not in report]
    if missing:
        raise ValueError(f"{study}: DIV23 report without {', '.join(missing)}")
    extracted = shown(report["extracted"])
    wiring_note = f"The wiring capacitance is that of ``{extracted}``."
    if report["extracted_cell"] != "DIV23":
        wiring_note = (f"The wiring capacitance is that of ``{extracted}``, the "
                       f"extraction of {report['extracted_cell']}, which stands in until "
                       f"DIV23 has an extraction of its own. Nodes that "
                       f"{report['extracted_cell']} lacks (MC, W1) carry no wiring.")
    met = {key: "met" if report[key]["feasible"] else "not met" for key in ("start", "chosen")}
    text = [f".. Generated by fulcrum/sizing.py --cell DIV23 --out {study} --tables {out} "
            f"from the report that {report['command']} wrote; do not edit.\n",
            f"{wiring_note} The devices carry pre_layout=0, as the extraction's do, "
            f"and their junctions are estimated. "
            f"The sizing constraints are {met['start']} at the start point "
            f"and {met['chosen']} at the end point. Y high is 0.00 where the run at f_rated "
            f"did not divide.\n",
            ".. table:: Widths of DIV23 at the start (the schematic) and at the end of the "
            "search (um)\n",
            rst.indent(div23_widths_table(report)),
            ".. table:: Figures of DIV23 at the start and at the end of the search, "
            "energy per input cycle\n",
            rst.indent(div23_figures_table(report))]
    Path(out).write_text("\n".join(text))


# ----------------------------------------------------------------------------
# Power-delay sizing of the drawn cells
# ----------------------------------------------------------------------------
# Every device of DIV3_WN and DIV23 moves, with the gate lengths of the
# ratioed pull-ups, of P_WIR and of PMC.  The nMOS stay 0.13 um long: a
# ratioed stage's current is set by its pull-up in saturation, so a longer
# nMOS only raises the stage's low level and slows it.

LENGTH_STEP   = 0.03
REPEAT        = 3                  # steps in one direction while each improves
FIRST_SOURCE  = 0.76               # VDD diffusion between P11 and P12 as drawn
BETWEEN_GATES = 0.38               # least contacted diffusion between two gates (Cnt.f)
LENGTH_MOST   = round(L_LEAST + (FIRST_SOURCE - BETWEEN_GATES) / 2, 3)
BAND_P        = 0.90               # top of the PMOS band
BAND_N        = 0.66               # NMOS width under the Z pads
CONTACTED_W   = 0.30               # one contact with Cnt.c on both sides

SCHEMATICS = {"DIV3_WN": ROOT / "cells" / "DIV3_WN" / "DIV3_WN.spice", "DIV23": SCHEMATIC}

DIV3_WN_WIDTHS = {"MP11":  "p1",
                  "MN11":  "n1",
                  "MP12":  "p2",
                  "MN12":  "n2",
                  "MP13":  "p3",
                  "MN13":  "n3",
                  "MN14":  "nz",
                  "MP21":  "p1",
                  "MPWIR": "pwir",
                  "MN21":  "n1",
                  "MP22":  "p2",
                  "MN22":  "n2",
                  "MP23":  "p3",
                  "MN23":  "n3",
                  "MN24":  "nz",
                  "MP3":   "pout",
                  "MN3":   "nout"}

WIDTHS = {"DIV3_WN": DIV3_WN_WIDTHS, "DIV23": DIV23_WIDTHS}

#                  device   length
LENGTHS = {"DIV3_WN": {"MP11":  "lp1",
                       "MP21":  "lp1",
                       "MP12":  "lp2",
                       "MP22":  "lp2",
                       "MPWIR": "lpwir"},
           "DIV23":   {"MP11":  "lp1",
                       "MP21":  "lp1",
                       "MP12":  "lp2",
                       "MP22":  "lp2",
                       "MPWIR": "lpwir",
                       "MPMC":  "lpmc"}}

# The lengths come first, because they set the ratioed current.  DIV3_WN
# draws P11 with P12 and P_WIR with P21 in shared stacks, so its pull-up
# widths move as one group.
PDP_VARIABLES = {
    "DIV3_WN": (("lp1",), ("lp2",), ("lpwir",), ("p1", "p2", "pwir"), ("n1", "n2"),
                ("p3",), ("n3", "nz"), ("pout",), ("nout",)),
    "DIV23":   (("lp1",), ("lp2",), ("lpwir",), ("p1",), ("p2",), ("pwir",), ("n1", "n2"),
                ("p3",), ("n3", "nz"), ("n3_ff2", "nz_ff2"), ("pout",), ("nout",)),
}

# DIV23's MC setup and hold against the falling CLK edge ride on PMC and P11,
# which charge W1 and X1 while CLK is low.  A search that narrowed both to
# 0.36 um and drew PMC 0.22 um long brought the setup to -3.4 ps at the
# typical corner, where the characteriser could no longer show it failing
# 30 % short of its value.  The sizer does not run those constraints, so
# PMC and P11 keep their drawn sizes.

# Each pull-up length ends at LENGTH_MOST: in DIV3_WN's first stack the VDD
# diffusion between P11 and P12 shrinks to its least contacted width as the
# two gates grow, which keeps the X1 and Z1 drains in line with their NMOS
# and 1.02 um apart.  The output inverter starts at its drawn width, which
# the drive table of Y into a TFF_R clock pin sets, and the sizer does not
# run that table.
#              group                  least  most         step
PDP_COMMON = {("lp1",):               (L_LEAST, 0.31,     LENGTH_STEP),
              ("lp2",):               (L_LEAST, 0.31,     LENGTH_STEP),
              ("lpwir",):             (L_LEAST, 0.31,     LENGTH_STEP),
              ("lpmc",):              (L_LEAST, 0.31,     LENGTH_STEP),
              ("n1", "n2"):           (0.30,    0.76,     GRID),
              ("p3",):                (0.30,    BAND_P,   GRID),
              ("n3", "nz"):           (0.35,    BAND_N,   GRID),
              ("n3_ff2", "nz_ff2"):   (0.35,    BAND_N,   GRID),
              ("p1", "p2", "pwir"):   (CONTACTED_W, 0.46, GRID),
              ("pmc", "p11"):         (CONTACTED_W, 0.46, GRID),
              ("p1",):                (CONTACTED_W, 0.46, GRID),
              ("p2",):                (CONTACTED_W, 0.46, GRID),
              ("pwir",):              (CONTACTED_W, 0.46, GRID)}

# DIV23's Y must finish each edge within one 0.5 ns clock phase at the slow
# corner with the slowest clock edge of its axis, which the characteriser
# judges and the sizer does not run; its first drawn buffer missed that by
# 2 ps.  The devices that drive Q2B's edges (P23 with P13, FF2's output
# pair, and the first-stage NMOS that set X2 and Z2) therefore start at
# their drawn widths and may only grow.
PDP_BOUNDS = {"DIV3_WN": {**PDP_COMMON, ("pout",): (0.80, BAND_P, GRID),
                          ("nout",): (0.50, BAND_N, GRID)},
              "DIV23":   {**PDP_COMMON, ("pout",): (0.85, BAND_P, GRID),
                          ("nout",): (0.40, BAND_N, GRID),
                          ("p3",): (0.70, BAND_P, GRID),
                          ("n3_ff2", "nz_ff2"): (0.60, BAND_N, GRID),
                          ("n1", "n2"): (0.46, 0.76, GRID)}}


class BoundError(ValueError):
    """A sizing bound that the drawn stacks can't take, or a start outside its bounds."""


def check_bounds(bounds, variables):
    """Refuse a bound past what the drawn stacks take, or a group without one."""
    for group in variables:
        if group not in bounds:
            raise BoundError(f"no bound for {', '.join(group)}")
        least, most, step = bounds[group]
        if not (least < most and step > 0):
            raise BoundError(f"{', '.join(group)}: bound {least} to {most} by {step} is empty")
        if group[0].startswith("l"):
            if least < L_LEAST:
                raise BoundError(f"{group[0]}: {least} um is below the least length {L_LEAST} um")
            if most > LENGTH_MOST + 1e-9:
                raise BoundError(f"{group[0]}: {most} um is past the {LENGTH_MOST} um that the "
                                 f"drawn first stack takes")
        elif least < CONTACTED_W - 1e-9:
            raise BoundError(f"{', '.join(group)}: {least} um is narrower than one contacted "
                             f"diffusion ({CONTACTED_W} um)")
        elif most > BAND_P + 1e-9:
            raise BoundError(f"{', '.join(group)}: {most} um is wider than the PMOS band "
                             f"({BAND_P} um)")


def check_start(size, bounds, variables):
    """Refuse a start whose grouped values differ or lie outside their bounds."""
    for group in variables:
        values = {round(size[name], 3) for name in group}
        if len(values) != 1:
            shown_values = ", ".join(f"{name} {size[name]:.2f}" for name in group)
            raise BoundError(f"start: one finger stack, unequal sizes ({shown_values} um)")
        least, most, _ = bounds[group]
        value = values.pop()
        if not least - 1e-9 <= value <= most + 1e-9:
            raise BoundError(f"start: {group[0]} {value} um is outside {least} to {most} um")


def schematic_lengths(path, names):
    """Lengths of a schematic by the sizer's names; every other device must be
    of the least length, and devices sharing a name must agree."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"missing schematic {path}")
    size = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^X(\S+)\s.*\bl=([0-9.]+)u\b", line.strip(), re.I)
        if match is None:
            continue
        device_name, length = match[1].upper(), float(match[2])
        key = names.get(device_name)
        if key is None:
            if abs(length - L_LEAST) > 1e-9:
                raise ValueError(f"{path}: X{device_name} is {length:.2f} um long; the sizer "
                                 f"holds it at {L_LEAST} um")
            continue
        if key in size and size[key] != length:
            raise ValueError(f"{path}: X{device_name} is {length:.2f} um long, but the other "
                             f"{key} device is {size[key]:.2f} um")
        size[key] = length
    missing = sorted(set(names.values()) - set(size))
    if missing:
        raise ValueError(f"{path}: no length for {', '.join(missing)}")
    return size


def schematic_start(cell, path=None):
    """Start point of the power-delay search: the sizes of the cell's schematic."""
    path = path or SCHEMATICS[cell]
    variables = PDP_VARIABLES[cell]
    width_groups = tuple(group for group in variables if not group[0].startswith("l"))
    return dict(BASE, **schematic_widths(path, WIDTHS[cell], width_groups),
                **schematic_lengths(path, LENGTHS[cell]))


def walk_steps(size, best, variables, bounds, trial, passes=PASSES, repeat=REPEAT):
    """Coordinate search of fixed length from size, whose score is best.

    Each pass takes every group in turn: one step up, repeated while each
    step improves, up to repeat steps; then, only if no step up was kept,
    the same downwards.  A pass costs at most repeat + 1 evaluations a group,
    however the scores fall.  Steps past a bound are not taken.
    """
    history, count = [], 0
    for _ in range(passes):
        for group in variables:
            least, most, grid = bounds[group]
            for sign in (1, -1):
                moved = False
                for _ in range(repeat):
                    here = round(size[group[0]], 3)
                    value = round(min(most, max(least, here + sign * grid)), 3)
                    if value == here:
                        break
                    candidate = dict(size, **{name: value for name in group})
                    count += 1
                    result = trial(candidate, f"step{count}")
                    history.append((dict(candidate), result))
                    if not result.better(best):
                        break
                    size, best, moved = candidate, result, True
                if moved:
                    break
    return size, best, history


def evaluations(history, start, end):
    """Candidates a search evaluated: the start and each step of history
    (which begins with the start), and the end once more when it moved."""
    return len(history) + (end != start)


def most_evaluations(variables, passes=PASSES, repeat=REPEAT):
    """Longest walk_steps can be, by count, beside the start and the end."""
    return passes * len(variables) * (repeat + 1)


def pdp_objective(typical):
    """Geometric mean of the typical energies at f_floor and f_rated, so that
    a share saved at either frequency counts alike."""
    return math.sqrt(typical["energy_floor"] * typical["energy_rated"])


# ----------------------------------------------------------------------------
# Buffered clock
# ----------------------------------------------------------------------------
# The block's clock buffer (two INV_X1) drives the CLK pins of both
# dividers, so each candidate runs beside the other divider's drawn cell.

OTHER = {"DIV3_WN": "DIV23", "DIV23": "DIV3_WN"}


def buffered_bench(cell, mode):
    """Bench circuit of a candidate clocked through the block's buffer, for
    bench.deck to complete."""
    if cell not in CELLS:
        raise ValueError(f"unknown cell {cell!r}; known: {', '.join(CELLS)}")
    if mode not in MODES:
        raise ValueError(f"unknown MC mode {mode!r}; known: {', '.join(MODES)}")
    dut = {"DIV3_WN": "XDUT  clk_buf y   vdd_dut 0 DIV3_WN",
           "DIV23":   "XDUT  clk_buf mc y vdd_dut 0 DIV23"}[cell]
    other = {"DIV3_WN": "XOTHER clk_buf 0 y_other vdd_load 0 DIV23",
             "DIV23":   "XOTHER clk_buf y_other vdd_load 0 DIV3_WN"}[cell]
    return "\n".join([
        f"{cell} sizing bench: candidate clocked through two INV_X1, MC {mode}",
        "VDUT  vdd_dut  0 {vdd}",
        "VLOAD vdd_load 0 {vdd}",
        f"VMC   mc       0 {MC_SOURCE[mode]}",
        "",
        "* ideal clock, 20 ps edges, into the block's clock buffer",
        "VCLK  clk 0 PULSE({clk_low} {clk_high} {clk_delay} {clk_edge} {clk_edge} "
        "{clk_width} {clk_period})",
        "XBUF1 clk   clk_n   vdd_load 0 INV_X1",
        "XBUF2 clk_n clk_buf vdd_load 0 INV_X1",
        "",
        "* both dividers on the buffer, each output into one INV_X1",
        dut,
        other,
        "XLOAD  y       y_b       vdd_load 0 INV_X1",
        "XLOTH  y_other y_other_b vdd_load 0 INV_X1",
        ".end",
    ]) + "\n"


def buffered_divides(setup, cell, mode, other_netlist):
    """True when the candidate divides by its ratio at f_rated, clocked
    through the buffer beside the other divider."""
    ratio = MODES[mode][0] if cell == "DIV23" else bench.RATIO
    folder = setup.folder / "buffered"
    folder.mkdir(parents=True, exist_ok=True)
    template = folder / "bench.sp"
    template.write_text(buffered_bench(cell, mode))
    other = Path(other_netlist)
    if not other.is_file():
        raise spice.SpiceError(f"missing netlist of {OTHER[cell]} for the buffered run: {other}")
    buffered = bench.Setup(header=setup.header, netlist=[*setup.netlist, other], vdd=setup.vdd,
                           f_rated=setup.f_rated, f_floor=setup.f_floor, folder=folder)
    periods = ratio * (bench.SETTLE + bench.MEASURED + 1) + 2
    text, clock = bench.deck(buffered, setup.f_rated, bench.start_state("11", setup.vdd),
                             periods, template=template)
    spice.run(folder / "run", text)
    wave = spice.read_wrdata(folder / "run" / "wave.txt", bench.PROBES)
    start = clock.rising(ratio * bench.SETTLE + 1)[-1]
    ok, why = dv.divides(wave["time"], wave["v(y)"], clock, ratio, start, bench.MEASURED,
                         setup.vdd)
    if not ok:
        runs.say(f"# {cell}, MC {mode}, buffered at {setup.f_rated / 1e9:.2f} GHz: {why}")
    return ok


# ----------------------------------------------------------------------------
# Output edge within one clock phase
# ----------------------------------------------------------------------------
# The characteriser reads each CLK-to-Y arc of a divider with a clock that
# changes every 0.5 ns, and needs Y to finish its edge, to 20 or 80 % of
# VDD, within the phase of the clock edge that starts it.  Its slowest clock
# edge is the CLK max_transition, 128 ps (20-80 %) at the slow corner for
# DIV23's first drawing.  DIV23's Y rises after a rising CLK edge and falls
# after the falling edge that follows.

EDGE_PHASE  = 0.5e-9
EDGE_SLEW   = 128e-12
EDGE_CORNER = "slow_1p08V_125C"
EDGE_READS  = 6                    # least Y edges of each sense judged


def phase_misses(time, clock_starts, output, vdd, settle):
    """Y edges after time settle that do not reach 20 or 80 % of VDD within
    EDGE_PHASE of the start of the clock edge before them that starts them:
    a rising CLK edge for a rising Y, a falling one for a falling Y.
    clock_starts maps True (rising) and False (falling) to edge start times.
    Returns (time, late by) of each miss."""
    misses, counts = [], {}
    for rising, level in ((True, HIGH_SHARE * vdd), (False, LOW_SHARE * vdd)):
        starts = np.asarray(clock_starts[rising])
        middles = dv.crossings(time, output, vdd / 2, rising)
        ends = dv.crossings(time, output, level, rising)
        middles = middles[middles > settle]
        counts[rising] = len(middles)
        for middle in middles:
            before = starts[starts < middle]
            if not len(before):
                raise dv.JudgeError(f"a Y edge at {middle:.4g} s has no clock edge before it")
            end = ends[ends >= middle]
            late = (end[0] if len(end) else float("inf")) - (before[-1] + EDGE_PHASE)
            if late > 0:
                misses.append((float(middle), float(late)))
    for rising, count in counts.items():
        if count < EDGE_READS:
            raise dv.JudgeError(f"{count} {'rising' if rising else 'falling'} Y edges after "
                                f"settling, {EDGE_READS} needed")
    return misses


def phase_edges_ok(setup, cell, mode, template):
    """True when every Y edge of a run with 0.5 ns clock phases and
    EDGE_SLEW clock edges finishes within its phase."""
    ratio = MODES[mode][0] if cell == "DIV23" else bench.RATIO
    period = 2 * EDGE_PHASE
    ramp = EDGE_SLEW / (HIGH_SHARE - LOW_SHARE)
    params = {"vdd": setup.vdd, "clk_low": setup.vdd, "clk_high": 0.0,
              "clk_delay": period / 2 - ramp, "clk_edge": ramp,
              "clk_width": period / 2 - ramp, "clk_period": period}
    periods = ratio * (bench.SETTLE + EDGE_READS + 1) + 1
    initial = {f"xdut.{node}": value
               for node, value in bench.start_state("11", setup.vdd).items()}
    run = bench.transient(setup, template, params, initial, periods * period,
                          bench.PROBES[1:])
    folder = setup.folder / "phase"
    spice.run(folder, run)
    wave = spice.read_wrdata(folder / "wave.txt", bench.PROBES)
    # CLK starts high: each falling edge starts half a period before a rising one
    starts = {True:  [k * period - ramp for k in range(1, periods + 1)],
              False: [k * period - period / 2 - ramp for k in range(1, periods + 1)]}
    misses = phase_misses(wave["time"], starts, wave["v(y)"], setup.vdd,
                          ratio * bench.SETTLE * period)
    if misses:
        middle, late = misses[0]
        runs.say(f"# {cell}, MC {mode}: a Y edge at {middle:.4g} s ends {late * 1e12:.0f} ps "
                 f"past its clock phase")
    return not misses


# ----------------------------------------------------------------------------
# Power-delay runs
# ----------------------------------------------------------------------------

def cell_modes(cell):
    return tuple(MODES) if cell == "DIV23" else ("low",)


def pdp_corner_runs(job):
    """Figures of one netlist text at one corner in one MC mode (run in a worker)."""
    cell, text, name, mode, folder, full, other = job
    entry = cn.corner(name)
    folder = Path(folder) / name / mode
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell}.spice"
    path.write_text(text)
    setup = bench.Setup(header=cn.write_header(entry, folder), netlist=[path, LOAD],
                        vdd=entry.vdd, f_rated=entry.f_rated, f_floor=entry.f_floor,
                        folder=folder)
    result = {"corner": name}
    if cell == "DIV23":
        result["mode"] = mode
        (folder / "bench.sp").write_text(div23_bench(mode))

        def steady(label, frequency):
            return div23_steady(setup, mode, label, frequency)

        def divides(frequency):
            return div23_divides_at(setup, mode, frequency)

        def starts():
            return div23_start(setup, mode)
    else:
        def steady(label, frequency):
            return bench.steady(setup, label, frequency)

        def divides(frequency):
            return bench.divides_at(setup, frequency)

        def starts():
            return bench.start_figure(setup)
    try:
        floor = steady("floor", entry.f_floor)
        if "hold" in floor and mode == "low":
            result["hold"] = floor["hold"]
        result["energy_floor"] = floor["energy"]
        result["floor_ok"] = floor["divides"] and floor["ordered"]
        if name in CI_CORNERS or full:
            rated = steady("rated", entry.f_rated)
            result["energy_rated"] = rated["energy"]
            result["rated_ok"] = rated["divides"] and rated["ordered"]
            result["margin_ok"] = divides(SPEED_MARGIN * entry.f_rated)
            result["pulse"] = rated["pulse"]
        if name in CI_CORNERS:
            result["buffered_ok"] = buffered_divides(setup, cell, mode, other)
        if name == EDGE_CORNER and cell == "DIV23":
            result["phase_ok"] = phase_edges_ok(setup, cell, mode, folder / "bench.sp")
        if full:
            result["fmax"] = bench.highest_contiguous(divides, bench.FMAX_LOW, bench.FMAX_HIGH)
            result["start"] = starts()
    except (spice.SpiceError, dv.JudgeError) as error:
        result["error"] = str(error)
    return result


def evaluate_text(pool, cell, text, folder, other, full=False, objective=pdp_objective):
    """Score of one netlist text over every corner and mode, CI corners first."""
    order = sorted(cn.CORNERS, key=lambda name: name not in CI_CORNERS)
    jobs = [(cell, text, name, mode, folder, full, str(other))
            for name in order for mode in cell_modes(cell)]
    return score(list(pool.map(pdp_corner_runs, jobs)), objective)


def search_pdp(cell, caps, folder, start, other, workers=4, bounds=None, passes=PASSES,
               repeat=REPEAT):
    """Power-delay search of one cell from start.  The start and the result
    are evaluated in full; a result equal to the start keeps its figures."""
    variables = PDP_VARIABLES[cell]
    bounds = bounds or PDP_BOUNDS[cell]
    check_bounds(bounds, variables)
    size = dict(start)
    check_start(size, bounds, variables)
    with ProcessPoolExecutor(max_workers=workers, initializer=runs.set_workers,
                             initargs=(1,)) as pool:
        def trial(candidate, name, full=False):
            text = netlist("series", candidate, caps, output="q1b" if cell == "DIV3_WN"
                           else "q2b", cell=cell, drawn=True)
            return evaluate_text(pool, cell, text, Path(folder) / name, other, full=full)

        first = trial(size, "start", full=True)
        end, _, steps = walk_steps(size, first, variables, bounds, trial, passes, repeat)
        final = first if end == size else trial(end, "final", full=True)
    return end, first, final, [(dict(size), first)] + steps


def measure_drawn(cell, extracted, folder, other, workers=4):
    """Full figures of a drawn cell's extracted netlist, every corner and mode."""
    path = Path(extracted)
    if not path.is_file():
        raise spice.SpiceError(f"missing extracted netlist {path}")
    if extracted_cell(path) != cell:
        raise spice.SpiceError(f"{path} holds {extracted_cell(path)}, not {cell}")
    with ProcessPoolExecutor(max_workers=workers, initializer=runs.set_workers,
                             initargs=(1,)) as pool:
        return evaluate_text(pool, cell, path.read_text(), folder, other, full=True)


# ----------------------------------------------------------------------------
# Power-delay report
# ----------------------------------------------------------------------------

PDP_TABLE = (("hold",          "Q1b hold (VDD)",    1,     "{:.3f}"),
             ("energy_floor",  "E f_floor (fJ)",    1e15,  "{:.1f}"),
             ("energy_rated",  "E f_rated (fJ)",    1e15,  "{:.1f}"),
             ("fmax",          "Highest f (GHz)",   1e-9,  "{:.2f}"),
             ("start",         "Start (cycles)",    1,     "{:.0f}"))

PDP_CHECKS = (("floor_ok", "f_floor"), ("rated_ok", "f_rated"),
              ("margin_ok", "1.2 f_rated"), ("buffered_ok", "buffered"),
              ("phase_ok", "Y edge in one phase"))


def pdp_division(result):
    failed = [label for key, label in PDP_CHECKS if key in result and not result[key]]
    return "fails at " + ", ".join(failed) if failed else "yes"


def pdp_sizes_table(cell, start, end):
    """reStructuredText table of every sized device, start and end, in um."""
    rows = [["Device", "W start", "W end", "L start", "L end"]]
    for device_name, key in WIDTHS[cell].items():
        length_key = LENGTHS[cell].get(device_name)
        lengths = [f"{size.get(length_key, L_LEAST) if length_key else L_LEAST:.2f}"
                   for size in (start, end)]
        rows.append([device_name, f"{start[key]:.2f}", f"{end[key]:.2f}", *lengths])
    return rst.simple_table(rows)


def pdp_figures_table(points):
    """reStructuredText table of figures, one row a point, mode and corner.
    points is a list of (label, summary)."""
    rows = [["Point", "MC", "Corner", "Division"] + [heading for _, heading, _, _ in PDP_TABLE]]
    for label, candidate in points:
        if "error" in candidate:
            raise ValueError(f"the {label} point failed: {candidate['error']}")
        if not candidate["corners"]:
            raise ValueError(f"the {label} point has no corner results")
        for result in candidate["corners"]:
            if "error" in result:
                raise ValueError(f"the {label} point failed at {result['corner']}: "
                                 f"{result['error']}")
            cells = [label, result.get("mode", "-"), result["corner"], pdp_division(result)]
            for key, _, scale, pattern in PDP_TABLE:
                value = result.get(key)
                cells.append("" if value is None else pattern.format(value * scale))
            rows.append(cells)
    return rst.simple_table(rows)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def area_of(lef_path, cell):
    width, height = lef.lef_size(lef_path, cell)
    return round(width * height, 4)


def write_pdp_tables(report_path, measured_paths, out):
    """Write the sizer's tables and the drawn cells' figures as one generated file."""
    report = json.loads(Path(report_path).read_text())
    missing = [key for key in ("cell", "command", "start", "chosen", "evaluations")
               if key not in report]
    if missing:
        raise ValueError(f"{report_path}: power-delay report without {', '.join(missing)}")
    cell = report["cell"]
    measured = [json.loads(Path(path).read_text()) for path in measured_paths]
    for entry, path in zip(measured, measured_paths):
        lacking = [key for key in ("cell", "label", "command", "netlist", "sha256", "area",
                                   "static", "figures") if key not in entry]
        if lacking:
            raise ValueError(f"{path}: measured figures without {', '.join(lacking)}")
        if entry["cell"] != cell:
            raise ValueError(f"{path} measures {entry['cell']}, not {cell}")
    met = {key: "met" if report[key]["feasible"] else "not met" for key in ("start", "chosen")}
    text = [f".. Generated by fulcrum/sizing.py --cell {cell} --pdp-tables from "
            f"{shown(report_path)} and the measured figures "
            + ", ".join(shown(path) for path in measured_paths) + "; do not edit.\n",
            f"The search ({report['command']}) took {report['evaluations']} evaluations in "
            f"{report.get('wall_seconds', 0):.0f} s. Its constraints are {met['start']} at the "
            f"start point and {met['chosen']} at the end point. Its candidates are the drawn "
            f"cell's wiring capacitance around devices of the candidate's sizes, with "
            f"junctions estimated from the stack pitch.\n",
            f".. table:: Sizes of {cell} at the start and at the end of the search (um)\n",
            rst.indent(pdp_sizes_table(cell, report["start"]["size"], report["chosen"]["size"])),
            f".. table:: Figures of {cell}'s sizing model at the start and at the end, energy "
            f"per input cycle\n",
            rst.indent(pdp_figures_table([("start", report["start"]),
                                          ("end", report["chosen"])]))]
    if measured:
        rows = [["Drawn", "Area (um2)", "Corner", "CLK high (uA)", "CLK low (uA)"]]
        for entry in measured:
            for corner_name, levels in entry["static"].items():
                rows.append([entry["label"], f"{entry['area']:.2f}", corner_name,
                             f"{levels['high'] * 1e6:.1f}", f"{levels['low'] * 1e6:.1f}"])
        runs_text = "; ".join(f"{entry['label']}: {entry['command']} on {shown(entry['netlist'])} "
                              f"(sha256 {entry['sha256'][:12]})" for entry in measured)
        text += [f"The drawn cells' figures come from their extracted netlists ({runs_text}).\n",
                 f".. table:: Area and static current of the drawn {cell}, MC low, with CLK "
                 f"held high and held low\n",
                 rst.indent(rst.simple_table(rows)),
                 f".. table:: Figures of the drawn {cell}, energy per input cycle\n",
                 rst.indent(pdp_figures_table([(entry["label"], entry["figures"])
                                               for entry in measured]))]
    Path(out).write_text("\n".join(text))


def main_pdp(args, command):
    """Power-delay search, drawn-cell figures or their tables for one cell."""
    cell = args.cell
    other = Path(args.other or EXTRACTED / f"{OTHER[cell]}.spice")
    try:
        if args.pdp_tables:
            write_pdp_tables(args.out, args.measured, args.pdp_tables)
            return 0
        if args.measure:
            began = monotonic()
            folder = Path(args.folder or ROOT / "build" / "sizing" / f"measure_{cell}")
            result = measure_drawn(cell, args.measure, folder, other, args.workers or 4)
            currents = {name: {level: static.static_current(args.measure, cell, name,
                                                            int(level == "high"))
                               for level in ("high", "low")} for name in CI_CORNERS}
            entry = {"cell": cell, "label": args.label or "drawn", "command": command,
                     "netlist": shown(args.measure),
                     "sha256": netlist_hash.digest(args.measure),
                     "area": area_of(args.lef, cell), "static": currents,
                     "figures": summary({}, result),
                     "wall_seconds": round(monotonic() - began, 1)}
            Path(args.out).parent.mkdir(parents=True, exist_ok=True)
            Path(args.out).write_text(json.dumps(entry, indent=1))
            print(f"{cell} {entry['label']}: feasible={result.feasible} "
                  f"objective={result.energy * 1e15:.1f} fJ")
            return 0
        extracted = Path(args.extracted or EXTRACTED / f"{cell}.spice")
        caps = wiring(extracted)
        source = extracted_cell(extracted)
        if source != cell:
            raise ValueError(f"{extracted} holds {source}, not {cell}")
        start = schematic_start(cell, args.schematic)
        began = monotonic()
        folder = Path(args.folder or ROOT / "build" / "sizing" / f"pdp_{cell}")
        end, first, final, history = search_pdp(cell, caps, folder, start, other,
                                                args.workers or 4)
    except (spice.SpiceError, static.StaticError, OSError, ValueError, KeyError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    wall = monotonic() - began
    report = {"cell": cell, "command": command, "extracted": shown(extracted),
              "objective": "geometric mean of the typical energies at f_floor and f_rated",
              "wall_seconds": round(wall, 1), "evaluations": evaluations(history, start, end),
              "start": summary(dict(start), first), "chosen": summary(end, final),
              "steps": [summary(s, r) for s, r in history]}
    print(f"{cell}: feasible={final.feasible} objective={final.energy * 1e15:.1f} fJ "
          f"(start {first.energy * 1e15:.1f} fJ) wall={wall:.0f} s size={json.dumps(end)}")
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(json.dumps(report, indent=1))
    return 0


def main_div23(args, parser, command):
    """Size DIV23, or write its tables."""
    if args.forms not in (None, ["series"]):
        parser.error("DIV23 is sized in the series form only")
    if args.output not in (None, "q2b"):
        parser.error("DIV23's output inverter is on Q2B, so --output must be q2b")
    if args.also:
        parser.error("--also takes DIV3_WN reports only")
    out = args.out or str(ROOT / "build" / "sizing" / "div23.json")
    if args.tables:
        try:
            write_div23_tables(out, args.tables)
        except (OSError, ValueError, KeyError) as error:
            print(f"sizing: {error}", file=sys.stderr)
            return 1
        return 0

    extracted = Path(args.extracted or EXTRACTED / "DIV23.spice")
    try:
        caps = wiring(extracted)
        source = extracted_cell(extracted)
        start = dict(BASE, **schematic_widths(args.schematic or SCHEMATIC))
        if args.start:
            start.update(json.loads(args.start))
        if args.start_from:
            start = dict(BASE, **json.loads(Path(args.start_from).read_text())["chosen"]["size"])
    except (spice.SpiceError, OSError, ValueError, KeyError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    if source != "DIV23":
        print(f"sizing: the wiring of {source} ({extracted}) stands in for DIV23's own",
              file=sys.stderr)

    began = monotonic()
    folder = Path(args.folder or ROOT / "build" / "sizing" / "div23")
    try:
        end, first, final, history = search_div23(caps, folder, start, args.workers or 3)
    except ValueError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    wall = monotonic() - began
    report = {"cell": "DIV23", "command": command, "form": "series", "output": "q2b",
              "extracted": shown(extracted), "extracted_cell": source,
              "wall_seconds": round(wall, 1),
              "start": summary(dict(history[0][0]), first), "chosen": summary(end, final),
              "steps": [summary(s, r) for s, r in history]}
    print(f"DIV23: feasible={final.feasible} energy_rated_tt={final.energy * 1e15:.1f} fJ "
          f"(start {first.energy * 1e15:.1f} fJ) wall={wall:.0f} s size={json.dumps(end)}")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(json.dumps(report, indent=1))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="PDP sizing of DIV3_WN's flip-flop forms "
                                                 "and of DIV23")
    parser.add_argument("--cell", choices=CELLS, default="DIV3_WN")
    parser.add_argument("--forms", nargs="+", choices=FORMS,
                        help="DIV3_WN forms to size (all by default; DIV23: series)")
    parser.add_argument("--extracted", help="netlist whose Cw elements give the wiring "
                                            "(default build/extracted/CELL.spice)")
    parser.add_argument("--schematic",
                        help="schematic whose sizes are the start point (default the cell's)")
    parser.add_argument("--folder")
    parser.add_argument("--workers", type=int, help="worker processes (DIV3_WN 4, DIV23 3)")
    parser.add_argument("--output", choices=("q2b", "q1b"),
                        help="node whose inverse is Y during the search (default q2b)")
    parser.add_argument("--start", help="JSON of widths to start every form from")
    parser.add_argument("--start-from", metavar="REPORT",
                        help="start each form from its chosen widths in an earlier report")
    parser.add_argument("--out")
    parser.add_argument("--tables", metavar="RST",
                        help="only write the tables of the study reports --out (and --also) into RST")
    parser.add_argument("--also", nargs="*", default=[], metavar="REPORT")
    parser.add_argument("--pdp", action="store_true",
                        help="power-delay search of the drawn cell from its schematic")
    parser.add_argument("--other", help="extracted netlist of the other divider on the "
                                        "clock buffer (default build/extracted)")
    parser.add_argument("--measure", metavar="NETLIST",
                        help="full figures of a drawn cell's extracted netlist into --out")
    parser.add_argument("--label", help="name of the measured point (start, end)")
    parser.add_argument("--lef", help="LEF view whose SIZE gives the measured cell's area")
    parser.add_argument("--pdp-tables", metavar="RST",
                        help="write the tables of the power-delay report --out and --measured")
    parser.add_argument("--measured", nargs="*", default=[], metavar="JSON")
    argv = sys.argv[1:] if argv is None else list(argv)
    args = parser.parse_args(argv)
    command = " ".join(["python3 -m fulcrum.sizing", *argv])
    if args.pdp or args.measure or args.pdp_tables:
        if not args.out:
            parser.error("--pdp, --measure and --pdp-tables need --out")
        if args.measure and not args.lef:
            parser.error("--measure needs --lef for the cell's area")
        return main_pdp(args, command)
    if args.cell == "DIV23":
        return main_div23(args, parser, command)

    forms = args.forms or list(FORMS)
    output = args.output or "q2b"
    out = args.out or str(ROOT / "build" / "sizing" / "study.json")
    if args.tables:
        try:
            write_tables([out, *args.also], args.tables)
        except (OSError, ValueError, KeyError) as error:
            print(f"sizing: {error}", file=sys.stderr)
            return 1
        return 0
    try:
        caps = wiring(args.extracted or EXTRACTED / "DIV3_WN.spice")
    except spice.SpiceError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    folder = Path(args.folder or ROOT / "build" / "sizing")
    report = {}
    for form in forms:
        start = dict(BASE, **json.loads(args.start)) if args.start else None
        if args.start_from:
            start = dict(BASE, **json.loads(Path(args.start_from).read_text())[form]["chosen"]["size"])
        size, final, other, history = search(form, caps, folder / form, args.workers or 4,
                                             start=start, output=output)
        report[form] = {"output": output, "chosen": summary(size, final),
                        "other": summary(size, other),
                        "steps": [summary(s, r) for s, r in history]}
        print(f"{form}: feasible={final.feasible} energy_rated_tt="
              f"{final.energy * 1e15:.1f} fJ size={json.dumps(size)}")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(json.dumps(report, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
