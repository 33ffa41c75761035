# ============================================================================
# clock_edge.py    divider clocks through the block's clock buffer
# ============================================================================

import argparse
import collections
import sys
import threading

import numpy as np

from fulcrum import bench, chain_bench, divider as dv, runs, spice
from fulcrum.characterise import HIGH, LOW, PROOF_CYCLES, PROOF_SETTLE

TEMPLATE = spice.ROOT / "benches" / "clock_edge.sp"

# Extra load on the buffer's output, lightest first.  The first step is the
# block's own load; the rest double from 5 fF.
EXTRA_LOADS = (0.0, 5e-15, 10e-15, 20e-15, 40e-15, 80e-15, 160e-15, 320e-15)

MODES       = {"high": 2, "low": 3}     # DIV23 ratio at each MC level
DIV3_RATIO  = 3
TFF_RATIO   = 2
EDGES_READ  = 4                         # least clock edges of each sense in a reading
STEPS       = 100                       # least time steps in an input period

PROBES = ["v(clk_buf)", "v(y3)", "v(y23)"]


class ClockEdgeError(RuntimeError):
    """A clock-edge figure that can't be found, so none is printed."""


class NoSwing(dv.JudgeError):
    """A clock that does not swing from 20 % to 80 % of VDD, so it has no edge to read."""


# ----------------------------------------------------------------------------
# Clock transitions
# ----------------------------------------------------------------------------

def transitions(time, clock, vdd, start, rising):
    """20-80 % transition times of one sense of clock after time start.

    An edge that turns back before it completes has no transition; one that
    the end of the run cuts short is left out.
    """
    low, high = LOW * vdd, HIGH * vdd
    if rising:
        begins = dv.crossings(time, clock, low)
        ends = dv.crossings(time, clock, high)
        turns = dv.crossings(time, clock, low, rising=False)
    else:
        begins = dv.crossings(time, clock, high, rising=False)
        ends = dv.crossings(time, clock, low, rising=False)
        turns = dv.crossings(time, clock, high)
    widths = []
    for begin in begins[begins >= start]:
        end = ends[ends > begin]
        turn = turns[turns > begin]
        if len(end) and (len(turn) == 0 or end[0] < turn[0]):
            widths.append(end[0] - begin)
        elif len(turn):
            sense = "rising" if rising else "falling"
            raise NoSwing(f"a {sense} clock edge at {begin:.4g} s does not reach "
                          f"{'80' if rising else '20'} % of VDD")
    return widths


def slowest_transition(time, clock, vdd, start):
    """Slowest 20-80 % transition of either sense after time start."""
    if not np.all(np.isfinite(clock)):
        raise dv.JudgeError("the clock holds a value that is not a number")
    widths = []
    for rising in (True, False):
        seen = transitions(time, clock, vdd, start, rising)
        if len(seen) < EDGES_READ:
            raise NoSwing(f"{len(seen)} {'rising' if rising else 'falling'} clock edges "
                          f"after {start:.4g} s, {EDGES_READ} needed")
        widths += seen
    return max(widths)


# ----------------------------------------------------------------------------
# Slowest-edge search
# ----------------------------------------------------------------------------

def worst(results):
    """One step over several runs, taken in turn: it passes only if every run
    passes, at the slowest of their edges (None where a run has no full
    swing).  The first failing run ends the step, so the runs after it are
    never made."""
    edges = []
    for divides, edge in results:
        edges.append(edge)
        if not divides:
            break
    if not edges:
        raise ClockEdgeError("no run to judge")
    known = [edge for edge in edges if edge is not None]
    return divides, (max(known) if len(known) == len(edges) else None)


def slowest_edge(trial, loads=EXTRA_LOADS):
    """Extra load and transition of the last passing step, lightest load first.

    trial(load) gives (divides, transition).  The search stops at the first
    failing step.  A first step that fails, a list that never fails and an
    edge that does not slow as the load grows each raise, because none of
    them proves a slowest edge.
    """
    ordered = sorted(loads)
    if len(ordered) < 2 or len(set(ordered)) != len(ordered):
        raise ClockEdgeError(f"the load steps {list(loads)} must be two or more distinct values")
    last = None
    for load in ordered:
        divides, edge = trial(load)
        if not divides:
            if last is None:
                raise ClockEdgeError(f"no division at the first step "
                                     f"({load * 1e15:.3g} fF extra), so no edge is proven")
            return last
        if last is not None and edge <= last[1]:
            raise ClockEdgeError(f"the edge at {load * 1e15:.3g} fF ({edge * 1e12:.1f} ps) is "
                                 f"no slower than at {last[0] * 1e15:.3g} fF "
                                 f"({last[1] * 1e12:.1f} ps)")
        last = (load, edge)
    raise ClockEdgeError(f"division holds at every step up to {ordered[-1] * 1e15:.3g} fF "
                         f"extra, so the search never reached the slowest edge")


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

class Runs:
    """Buffered runs of one corner, each made once and kept by kind and load."""

    def __init__(self, setup):
        self.setup = setup
        self.kept = {}
        self.locks = collections.defaultdict(threading.Lock)
        self.lock = threading.Lock()

    def run(self, name, frequency, params, stop, probes):
        """One run from state 11 of both dividers.

        The time step is 5 ps, or a hundredth of the input period where that
        is longer: on the slow corner's schematic, 6.7 ps at 1.5 GHz and
        13 ps at 0.75 GHz moved the buffered edges by at most 0.5 ps and the
        slowest edges by less than 0.1 ps.
        """
        vdd = self.setup.vdd
        initial = {**chain_bench.divider_state("xdiv3", vdd),
                   **chain_bench.divider_state("xdiv23", vdd)}
        step = max(spice.MAX_STEP, 1 / frequency / STEPS)
        return chain_bench.simulate(self.setup, TEMPLATE, name, frequency, params, initial,
                                    stop, probes, step=step)

    def once(self, key, make):
        """make(), run once for key however many searches ask for it at a time."""
        with self.lock:
            lock = self.locks[key]
        with lock:
            if key not in self.kept:
                self.kept[key] = make()
            return self.kept[key]

    def dividers(self, level, load):
        """DIV3_WN and DIV23 at f_rated with MC at level; (divides, edge) of each."""
        return self.once(("dividers", level, load), lambda: self.divider_run(level, load))

    def toggle(self, load):
        """TFF_R at half of f_rated on the same buffer; (divides, edge).

        In the block a divider output clocks TFF_R, never the buffer at the
        input frequency, and its own row rates it at 1.9 GHz typical and
        0.95 GHz slow, so it is proven at half of f_rated.
        """
        return self.once(("toggle", load), lambda: self.toggle_run(load))

    def divider_run(self, level, load):
        setup = self.setup
        vdd, period = setup.vdd, 1 / setup.f_rated
        cycles = max(DIV3_RATIO, MODES[level]) * (PROOF_SETTLE + PROOF_CYCLES + 1) + 2
        params = {"mc": vdd if level == "high" else 0.0, "c_extra": load, "tff_on": 0,
                  **chain_bench.reset_params(period)}
        name = f"dividers_mc_{level}_{load * 1e15:.3g}fF"
        wave, clock = self.run(name, setup.f_rated, params, cycles * period, PROBES)
        time = wave["time"]
        results = {}
        for cell, node, ratio in (("div3_wn", "v(y3)", DIV3_RATIO),
                                  ("div23", "v(y23)", MODES[level])):
            start = clock.rising(ratio * PROOF_SETTLE + 1)[-1]
            ok, why = dv.divides(time, wave[node], clock, ratio, start, PROOF_CYCLES, vdd)
            if not ok:
                runs.say(f"# {cell}, MC {level}, {load * 1e15:.3g} fF extra: {why}")
            results[cell] = judged(ok, time, wave["v(clk_buf)"], vdd, start,
                                   f"{cell}, MC {level}, {load * 1e15:.3g} fF extra")
        return results

    def toggle_run(self, load):
        setup = self.setup
        vdd, frequency = setup.vdd, setup.f_rated / 2
        period = 1 / frequency
        start = (chain_bench.RN_RELEASE + TFF_RATIO * PROOF_SETTLE) * period
        stop = start + TFF_RATIO * (PROOF_CYCLES + 1.5) * period
        params = {"mc": 0.0, "c_extra": load, "tff_on": 1, **chain_bench.reset_params(period)}
        name = f"tff_r_{load * 1e15:.3g}fF"
        wave, clock = self.run(name, frequency, params, stop, ["v(clk_buf)", "v(q)"])
        time = wave["time"]
        ok, why = dv.divides(time, wave["v(q)"], clock, TFF_RATIO, start, PROOF_CYCLES, vdd)
        if not ok:
            runs.say(f"# tff_r, {load * 1e15:.3g} fF extra: {why}")
        return judged(ok, time, wave["v(clk_buf)"], vdd, start,
                      f"tff_r, {load * 1e15:.3g} fF extra")


def judged(divides, time, clock, vdd, start, label):
    """(passes, edge) of one cell in one run.

    A clock that no longer swings from 20 % to 80 % of VDD has no transition
    to prove, so the step fails even where the cell still divides (DIV3_WN
    does on a clock of 0.12 V to 0.79 V at the typical corner).
    """
    try:
        edge = slowest_transition(time, clock, vdd, start)
    except NoSwing as error:
        if divides:
            runs.say(f"# {label}: divides, but {error}")
        return False, None
    return divides, edge


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def trials(buffered):
    """Step function of each cell: DIV3_WN and DIV23 in both MC modes, side by
    side, and TFF_R alone.  A failing mode ends the step, so the other mode's
    run can only have been made ahead of need."""
    def divider(cell):
        def trial(load):
            return worst(runs.in_order(lambda level: buffered.dividers(level, load)[cell],
                                       MODES, lambda result: not result[0]))
        return trial
    return {"div3_wn": divider("div3_wn"),
            "div23":   divider("div23"),
            "tff_r":   buffered.toggle}


def search(cell, trial, loads):
    """Buffered step and slowest-edge search of one cell: its values, the
    error that ended the search or None, and the last passing load."""
    values = {}
    divides, edge = trial(min(loads))
    if edge is not None:
        values[f"buffered_edge_ps_{cell}"] = edge * 1e12
    values[f"buffered_ok_{cell}"] = int(divides)
    try:
        load, slowest = slowest_edge(trial, loads)
    except ClockEdgeError as error:
        return values, ClockEdgeError(f"{cell}: {error}"), None
    values[f"slowest_edge_ps_{cell}"] = slowest * 1e12
    return values, None, load


def figures(setup, loads=EXTRA_LOADS):
    """Buffered edge, division and slowest edge of each cell, with the first
    error met, if any, once every figure that can be found is in.

    The two dividers share their runs, so their searches follow each other;
    TFF_R's search goes beside them.
    """
    steps = trials(Runs(setup))

    def dividers():
        return [search(cell, steps[cell], loads) for cell in ("div3_wn", "div23")]

    def toggle():
        return [search("tff_r", steps["tff_r"], loads)]

    found = [result for part in runs.side_by_side(dividers, toggle) for result in part]
    values, failure = {}, None
    for cell, (cell_values, error, load) in zip(steps, found):
        values.update(cell_values)
        if error is not None:
            failure = failure or error
            continue
        print(f"# {cell}: last passing step {load * 1e15:.3g} fF extra")
    return values, failure


def main(argv=None):
    argparse.ArgumentParser(description="buffered clock-edge runs for one corner").parse_args(argv)
    setup = bench.environment_setup()
    for path in [setup.header, *setup.netlist]:
        if not path.is_file():
            raise SystemExit(f"clock_edge: missing {path}")
    try:
        values, failure = figures(setup)
    except (spice.SpiceError, dv.JudgeError) as error:
        print(f"clock_edge: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    if failure is not None:
        print(f"clock_edge: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
