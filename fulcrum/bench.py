# ============================================================================
# bench.py    DIV3_WN bench runs and figures
# ============================================================================

import argparse
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from fulcrum import divider as dv
from fulcrum import lowest
from fulcrum import runs
from fulcrum import spice

ROOT     = spice.ROOT
TEMPLATE = ROOT / "benches" / "div3_wn.sp"

CYCLE       = ["11", "10", "00"]   # (Q2b, Q1b), read 0.4 input periods after each rising edge
RATIO       = 3
SETTLE      = 2                    # output cycles before judging
FMAX_SETTLE = 8                    # near fmax the start from state 11 settles more slowly
MEASURED    = 12                   # output cycles judged
START_RUN   = 10                   # output cycles of each start run
EDGE        = 20e-12

FMAX_LOW    = 1.0e9
FMAX_HIGH   = 12.0e9
FMAX_STEPS  = 8
FMAX_SCAN   = 16                   # points checked below the bisection's result
LOW_MEASURED = 4                   # output cycles judged below f_floor

PROBES = ["time", "v(clk)", "v(y)", "v(xdut.q1b)", "v(xdut.q2b)", "i(vdut)"]
STARTS = ("11", "10", "00", "01", "mid")


@dataclass
class Setup:
    """What every run of one corner shares."""

    header:  Path
    netlist: list
    vdd:     float
    f_rated: float
    f_floor: float
    folder:  Path
    runs:    list = field(default_factory=list)


# ----------------------------------------------------------------------------
# Start states
# ----------------------------------------------------------------------------

def start_state(pair, vdd):
    """Initial node voltages for a state pair (Q2b, Q1b) with CLK high.

    The first stages are discharged and each second stage holds the inverse
    of its output, as at the end of a CLK-high phase.  "mid" puts both
    outputs and both second stages at VDD/2.
    """
    if pair == "mid":
        half = vdd / 2
        return {"x1": 0.0, "x2": 0.0, "z1": half, "z2": half, "q1b": half, "q2b": half}
    q2b, q1b = (vdd if bit == "1" else 0.0 for bit in pair)
    return {"x1": 0.0, "x2": 0.0, "z1": vdd - q1b, "z2": vdd - q2b, "q1b": q1b, "q2b": q2b}


# ----------------------------------------------------------------------------
# One run
# ----------------------------------------------------------------------------

def clock_for(frequency):
    """CLK starts high; read 0 falls in that first high phase."""
    period = 1.0 / frequency
    return dv.Clock(period=period, edge=EDGE, first=-EDGE)


def circuit(setup, template, params, initial, stop, vectors, max_step=spice.MAX_STEP):
    """Run deck of every bench: the circuit of template with models, cells,
    parameters, initial node voltages (hierarchical names, xdut.q1b) and a
    transient to stop that writes vectors to wave.txt."""
    return transient(setup, template, params, initial, stop, vectors, max_step).text()


def transient(setup, template, params, initial, stop, vectors, max_step=spice.MAX_STEP):
    """The run deck of circuit as a runs.Deck, which spice.run runs on a loaded circuit."""
    return runs.deck_of(template, [setup.header, *setup.netlist], params, initial, stop,
                        vectors, max_step)


def run_deck(setup, frequency, initial, periods, template=TEMPLATE, probes=PROBES,
             max_step=spice.MAX_STEP):
    """Run deck of DIV3_WN's bench circuit, as a runs.Deck, and its clock.

    initial maps DIV3_WN's inner nodes to their starting voltages; an empty
    one leaves the start to the operating point.
    """
    clock = clock_for(frequency)
    period = clock.period
    params = {
        "vdd":        setup.vdd,
        "clk_low":    setup.vdd,          # PULSE starts at its first value: CLK high
        "clk_high":   0.0,
        "clk_delay":  period / 2 - EDGE,
        "clk_edge":   EDGE,
        "clk_width":  period / 2 - EDGE,
        "clk_period": period,
    }
    nodes = {f"xdut.{node}": value for node, value in initial.items()}
    return transient(setup, template, params, nodes, periods * period, probes[1:], max_step), clock


def deck(setup, frequency, initial, periods, template=TEMPLATE, probes=PROBES,
         max_step=spice.MAX_STEP):
    """run_deck as ngspice batch text, and the clock."""
    run, clock = run_deck(setup, frequency, initial, periods, template, probes, max_step)
    return run.text(), clock


def simulate(setup, name, frequency, pair, periods, max_step=spice.MAX_STEP):
    """Run one transient; return its waveforms and clock."""
    folder = setup.folder / name
    run, clock = run_deck(setup, frequency, start_state(pair, setup.vdd), periods,
                          max_step=max_step)
    spice.run(folder, run)
    wave = spice.read_wrdata(folder / "wave.txt", PROBES)
    setup.runs.append(name)
    return wave, clock


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def steady(setup, name, frequency):
    """Sequence, division, hold and energy of one steady run from state 11."""
    reads = RATIO * (SETTLE + MEASURED) + 1
    wave, clock = simulate(setup, name, frequency, "11", reads + RATIO + 1)
    time, vdd = wave["time"], setup.vdd
    states = dv.state_pairs(time, wave["v(xdut.q2b)"], wave["v(xdut.q1b)"], clock, reads, vdd)
    start = clock.rising(RATIO * SETTLE + 1)[-1]
    divided, why_div = dv.divides(time, wave["v(y)"], clock, RATIO, start, MEASURED, vdd)
    ordered, why_seq = dv.sequence(states, CYCLE, RATIO * SETTLE)
    hold = dv.hold_fraction(time, wave["v(xdut.q1b)"], wave["v(xdut.q2b)"], clock, reads, vdd,
                            skip=RATIO * SETTLE)
    hold_high = dv.hold_fraction(time, wave["v(xdut.q1b)"], wave["v(xdut.q2b)"], clock, reads,
                                 vdd, skip=RATIO * SETTLE, span=0.5)
    energy = dv.energy_per_cycle(time, wave["i(vdut)"], vdd, start, RATIO * MEASURED, clock.period)
    pulse = (dv.shortest_high(time, wave["v(y)"], vdd, start, MEASURED - 1) / clock.period
             if divided else 0.0)
    return {"divides": divided, "why_div": why_div, "ordered": ordered, "why_seq": why_seq,
            "hold": hold, "hold_high": hold_high, "energy": energy, "pulse": pulse, "states": states}


def divides_at(setup, frequency, settle=FMAX_SETTLE, measured=MEASURED, label="fmax"):
    """True when Y divides by exactly 3 at frequency, once settled.  Below
    f_floor the largest time step follows the period."""
    periods = RATIO * (settle + measured + 1) + 2
    wave, clock = simulate(setup, f"{label}_{frequency / 1e9:.4f}", frequency, "11", periods,
                           max_step=lowest.largest_step(frequency, setup.f_floor))
    start = clock.rising(RATIO * settle + 1)[-1]
    ok, _ = dv.divides(wave["time"], wave["v(y)"], clock, RATIO, start, measured, setup.vdd)
    return ok


def narrow(passes, low, high, steps):
    """Last passing point of a bracket whose low end passes and high end fails."""
    for _ in range(steps):
        middle = (low + high) / 2
        if passes(middle):
            low = middle
        else:
            high = middle
    return low


def bisect_highest(passes, low, high, steps):
    """Highest frequency that passes, by a bisection of fixed length.

    Returns 0.0 when low fails and high when high passes; otherwise the last
    passing point after steps halvings.
    """
    ends = runs.in_order(passes, [low, high], lambda ok: not ok)
    if not ends[0]:
        return 0.0
    if ends[1]:
        return high
    return narrow(passes, low, high, steps)


def highest_contiguous(passes, low, high, steps=FMAX_STEPS, scan=FMAX_SCAN):
    """Highest frequency below which every checked frequency passes.

    A divider can fail in a band and divide again above it, which a
    bisection alone reports as a pass.  The bisection's result is therefore
    checked at scan evenly spaced points from low; at the first failure, a
    second bisection of steps between it and the point below gives the result.
    The two ends of the bisection, and the scan's points in turn, run side by
    side.
    """
    top = bisect_highest(passes, low, high, steps)
    if top == 0.0:
        return 0.0
    points = [low, *np.linspace(low, top, scan + 2)[1:-1]]
    checked = runs.in_order(passes, points[1:], lambda ok: not ok)
    if not checked[-1]:
        return narrow(passes, points[len(checked) - 1], points[len(checked)], steps)
    return top


def fmax(setup):
    """Highest input frequency with exact division by 3, as fmax_ghz reports it."""
    return highest_contiguous(lambda f: divides_at(setup, f), FMAX_LOW, FMAX_HIGH)


def lowest_frequency(setup, floor_divides):
    """Lowest working input frequency by halving from f_floor; the steady run
    at f_floor is not run again."""
    def passes(frequency):
        if frequency == setup.f_floor:
            return floor_divides
        return divides_at(setup, frequency, settle=SETTLE, measured=LOW_MEASURED, label="lowest")
    return lowest.lowest_working(passes, setup.f_floor)


def start_figure(setup, rated=None):
    """Worst output cycles to the legal cycle over every start state, at f_rated.

    rated, the steady run at f_rated, serves as the start from state 11: it
    is the same deck run longer, and ngspice's steps up to the end of the
    start run do not depend on where the run stops.  A start that never
    reaches the legal cycle sets the figure to START_RUN, the most it can
    be, so the starts after it are not run.
    """
    reads = RATIO * START_RUN + 1

    def cycles(pair):
        if pair == "11" and rated is not None:
            states = rated["states"][:reads]
        else:
            wave, clock = simulate(setup, f"start_{pair}", setup.f_rated, pair, reads + 1)
            states = dv.state_pairs(wave["time"], wave["v(xdut.q2b)"], wave["v(xdut.q1b)"],
                                    clock, reads, setup.vdd)
        return pair, dv.start_cycles(states, CYCLE, RATIO)

    worst = 0
    for pair, count in runs.in_order(cycles, STARTS, lambda found: found[1] is None):
        if count is None:
            print(f"# start from {pair}: no legal cycle within {START_RUN} output cycles")
            count = START_RUN
        worst = max(worst, count)
    return worst


def figures(setup, with_fmax=True, with_start=True, with_lowest=True):
    """Every figure of the bench, as a dict of name to value.  The speed
    search, the floor run with the lowest-frequency search after it, and the
    rated run with the start runs after it go side by side."""
    def speed():
        return fmax(setup) if with_fmax else None

    def floor_runs():
        floor = steady(setup, "floor", setup.f_floor)
        if not with_lowest:
            return floor, None
        try:
            return floor, lowest_frequency(setup, floor["divides"])
        except lowest.NoWorkingFrequency as error:
            return floor, error

    def rated_runs():
        rated = steady(setup, "rated", setup.f_rated)
        return rated, start_figure(setup, rated) if with_start else None

    top, (floor, lowest_found), (rated, start) = runs.side_by_side(speed, floor_runs, rated_runs)
    for label, result in (("f_floor", floor), ("f_rated", rated)):
        if not (result["divides"] and result["ordered"]):
            print(f"# {label}: {result['why_div']}; {result['why_seq']}")
    values = {
        "sequence_ok":     int(floor["divides"] and floor["ordered"]
                               and rated["divides"] and rated["ordered"]),
        "q1b_hold_frac":   floor["hold"],
        "q1b_hold_high_frac": floor["hold_high"],
        "energy_floor_fj": floor["energy"] * 1e15,
        "energy_rated_fj": rated["energy"] * 1e15,
        "y_high_periods":  rated["pulse"],
    }
    if with_fmax:
        values["fmax_ghz"] = top / 1e9
    if with_start:
        values["start_cycles"] = start
    if isinstance(lowest_found, lowest.NoWorkingFrequency):
        print(f"# lowest_mhz: {lowest_found}")
    elif lowest_found is not None:
        values["lowest_mhz"] = lowest_found / 1e6
    return values


# ----------------------------------------------------------------------------
# Command line: one corner, as signoff runs it
# ----------------------------------------------------------------------------

def environment_setup(environ=os.environ):
    """Setup from the SIGNOFF_* variables of a command bench."""
    try:
        return Setup(header=Path(environ["SIGNOFF_HEADER"]),
                     netlist=[Path(environ["SIGNOFF_NETLIST"])],
                     vdd=float(environ["SIGNOFF_VDD"]),
                     f_rated=float(environ["SIGNOFF_F_RATED"]),
                     f_floor=float(environ["SIGNOFF_F_FLOOR"]),
                     folder=Path(environ["SIGNOFF_DIR"]))
    except KeyError as error:
        raise SystemExit(f"bench: {error.args[0]} is not set; run it from signoff") from None
    except ValueError as error:
        raise SystemExit(f"bench: a SIGNOFF_* number can't be read: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="DIV3_WN bench for one corner")
    parser.add_argument("--no-fmax", action="store_true")
    parser.add_argument("--no-start", action="store_true")
    parser.add_argument("--no-lowest", action="store_true")
    args = parser.parse_args(argv)
    setup = environment_setup()
    for path in [setup.header, *setup.netlist]:
        if not path.is_file():
            raise SystemExit(f"bench: missing {path}")
    try:
        values = figures(setup, with_fmax=not args.no_fmax, with_start=not args.no_start,
                         with_lowest=not args.no_lowest)
    except (spice.SpiceError, dv.JudgeError) as error:
        print(f"bench: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
