# ============================================================================
# div23_bench.py    DIV23 bench runs and figures
# ============================================================================

import argparse
import sys
from dataclasses import dataclass

from fulcrum import bench, divider as dv, lowest, runs, spice

ROOT     = spice.ROOT
TEMPLATE = ROOT / "benches" / "div23.sp"

EDGE         = 20e-12
TOLERANCE    = 0.05               # input periods: a Y period must be whole to this
SETTLE       = 2                  # output cycles before judging
MEASURED     = 12                 # output cycles judged
FMAX_SETTLE  = 2
START_RUN    = 8                  # output cycles of each start run
LOW_MEASURED = 4                  # output cycles judged below f_floor

FMAX_LOW     = 1.0e9
FMAX_SPAN    = 4                  # the search runs up to FMAX_SPAN * f_rated
FMAX_STEPS   = 6
FMAX_SCAN    = 4

# MC steps of the change run, in input periods from the start, with the
# ratio after each: each direction once in the CLK-high phase (0.25) and once
# in the CLK-low phase (0.75), in which FF1's first stage samples MC
CHANGES      = ((15.75, 2), (29.25, 3), (46.25, 2), (59.75, 3))
CHANGE_RUN   = 78                 # input periods
CHANGE_START = 3                  # input periods before the window opens
LAG          = 2                  # output periods after a step before the new ratio holds
STEADY       = 3                  # output periods judged at each ratio
MC_SLOTS     = 4                  # MC steps that benches/div23.sp holds

PROBES = ["time", "v(clk)", "v(mc)", "v(y)", "v(xdut.q1b)", "v(xdut.q2b)", "i(vdut)"]
STARTS = ("11", "10", "00", "01", "mid")


@dataclass(frozen=True)
class Mode:
    """One setting of MC, its ratio and its legal cycle of (Q2B, Q1B)."""

    name:  str
    mc:    int
    ratio: int
    cycle: tuple


MODES = (Mode("div3", 0, 3, ("11", "10", "00")),
         Mode("div2", 1, 2, ("10", "00")))


# ----------------------------------------------------------------------------
# Run decks
# ----------------------------------------------------------------------------

def run_deck(setup, template, params, initial, stop, probes, max_step=spice.MAX_STEP):
    """Run deck of a bench circuit around XDUT, whose inner nodes start at
    initial, as a runs.Deck."""
    nodes = {f"xdut.{node}": value for node, value in initial.items()}
    return bench.transient(setup, template, params, nodes, stop, probes[1:], max_step)


def deck(setup, template, params, initial, stop, probes, max_step=spice.MAX_STEP):
    """run_deck as ngspice batch text."""
    return run_deck(setup, template, params, initial, stop, probes, max_step).text()


def clock_params(clock, vdd):
    """A 50 % duty clock that starts high, with rising edges at clock.rising()."""
    return {
        "clk_v1":     vdd,
        "clk_v2":     0.0,
        "clk_delay":  clock.period / 2 - EDGE,
        "clk_edge":   EDGE,
        "clk_width":  clock.period / 2 - EDGE,
        "clk_period": clock.period,
    }


def step_params(prefix, level, steps, stop, vdd, slots):
    """PWL parameters of a control source: level (0 or 1) from the start, then
    each (time, level) of steps over one edge; the unused slots lie past stop."""
    if len(steps) > slots:
        raise ValueError(f"{len(steps)} steps of {prefix}; the bench circuit holds {slots}")
    times = [time for time, _ in steps]
    levels = [level] + [after for _, after in steps]
    while len(times) < slots:
        times.append(stop + len(times) * 1e-9 + 1e-9)
        levels.append(levels[-1])
    params = {f"{prefix}_edge": EDGE, f"{prefix}_v0": levels[0] * vdd}
    for k, time in enumerate(times, start=1):
        params[f"{prefix}_t{k}"] = time
        params[f"{prefix}_v{k}"] = levels[k] * vdd
    return params



def start_state(pair, vdd):
    """Initial node voltages for a pair (Q2B, Q1B) with CLK high, as DIV3_WN
    starts; "mid" puts every state node at VDD/2."""
    if pair == "mid":
        return {node: vdd / 2 for node in ("x1", "z1", "q1b", "x2", "z2", "q2b")}
    return bench.start_state(pair, vdd)


def simulate(setup, name, frequency, mode, periods, pair="11", steps=(),
             max_step=spice.MAX_STEP):
    """One transient of periods input periods; return its waveforms and clock."""
    folder = setup.folder / name
    clock = bench.clock_for(frequency)
    stop = periods * clock.period
    params = {"vdd": setup.vdd, **clock_params(clock, setup.vdd),
              **step_params("mc", mode.mc, steps, stop, setup.vdd, MC_SLOTS)}
    run = run_deck(setup, TEMPLATE, params, start_state(pair, setup.vdd), stop, PROBES,
                   max_step)
    spice.run(folder, run)
    wave = spice.read_wrdata(folder / "wave.txt", PROBES)
    setup.runs.append(name)
    return wave, clock


# ----------------------------------------------------------------------------
# Steady runs
# ----------------------------------------------------------------------------

def steady(setup, name, frequency, mode):
    """Division, state cycle, energy and Y pulse of one steady run from state 11."""
    ratio = mode.ratio
    reads = ratio * (SETTLE + MEASURED) + 1
    wave, clock = simulate(setup, name, frequency, mode, reads + ratio + 1)
    time, vdd = wave["time"], setup.vdd
    states = dv.state_pairs(time, wave["v(xdut.q2b)"], wave["v(xdut.q1b)"], clock, reads, vdd)
    start = clock.rising(ratio * SETTLE + 1)[-1]
    divided, why_div = dv.divides(time, wave["v(y)"], clock, ratio, start, MEASURED, vdd,
                                  tolerance=TOLERANCE)
    ordered, why_seq = dv.sequence(states, mode.cycle, ratio * SETTLE)
    energy = dv.energy_per_cycle(time, wave["i(vdut)"], vdd, start, ratio * MEASURED,
                                 clock.period)
    pulse = (dv.shortest_high(time, wave["v(y)"], vdd, start, MEASURED - 1) / clock.period
             if divided else 0.0)
    return {"divides": divided, "why_div": why_div, "ordered": ordered, "why_seq": why_seq,
            "energy": energy, "pulse": pulse, "states": states}


def divides_at(setup, frequency, mode, settle=FMAX_SETTLE, measured=MEASURED, label="fmax"):
    """True when Y divides exactly in mode at frequency, once settled.  Below
    f_floor the largest time step follows the period."""
    ratio = mode.ratio
    name = f"{label}_{mode.name}_{frequency / 1e9:.4f}"
    wave, clock = simulate(setup, name, frequency, mode, ratio * (settle + measured + 1) + 2,
                           max_step=lowest.largest_step(frequency, setup.f_floor))
    start = clock.rising(ratio * settle + 1)[-1]
    ok, _ = dv.divides(wave["time"], wave["v(y)"], clock, ratio, start, measured, setup.vdd,
                       tolerance=TOLERANCE)
    return ok


# ----------------------------------------------------------------------------
# Changes of MC
# ----------------------------------------------------------------------------

def changes_in_time(clock):
    """The MC steps of the change run as (time, level) and as (time, ratio)
    at the middle of each MC edge."""
    steps = [(at * clock.period, MODES[1].mc if ratio == 2 else MODES[0].mc)
             for at, ratio in CHANGES]
    judged = [(at * clock.period + EDGE / 2, ratio) for at, ratio in CHANGES]
    return steps, judged


def change_run(setup, name, frequency):
    """Y across the four MC steps, starting with MC low.  Returns (ok, reason)."""
    clock = bench.clock_for(frequency)
    steps, judged = changes_in_time(clock)
    wave, clock = simulate(setup, name, frequency, MODES[0], CHANGE_RUN, steps=steps)
    start = CHANGE_START * clock.period
    stop = (CHANGE_RUN - 0.5) * clock.period
    return dv.divides_across_changes(wave["time"], wave["v(y)"], clock, start, stop, judged,
                                     MODES[0].ratio, setup.vdd, allowed=(2, 3),
                                     tolerance=TOLERANCE, lag=LAG, steady=STEADY)


# ----------------------------------------------------------------------------
# Searches
# ----------------------------------------------------------------------------

def lowest_of_modes(searches):
    """The lower of the highest working frequencies found by searches, one a
    mode.  Each search takes the upper end of its range, so a later mode is
    searched only up to the result of the earlier ones."""
    top = None
    for search in searches:
        top = search(top)
        if top == 0.0:
            break
    return top


def fmax(setup):
    """Highest input frequency with exact division in both modes."""
    def search(mode):
        def run(top):
            high = FMAX_SPAN * setup.f_rated if top is None else top
            return bench.highest_contiguous(lambda f: divides_at(setup, f, mode), FMAX_LOW,
                                            high, FMAX_STEPS, FMAX_SCAN)
        return run
    return lowest_of_modes([search(mode) for mode in MODES])


def lowest_of_mode(setup, mode, floor_divides):
    """Lowest working input frequency of mode by halving from f_floor;
    floor_divides is the division result of its steady run at f_floor, which
    is not run again."""
    def passes(frequency):
        if frequency == setup.f_floor:
            return floor_divides
        return divides_at(setup, frequency, mode, settle=SETTLE, measured=LOW_MEASURED,
                          label="lowest")
    return lowest.lowest_working(passes, setup.f_floor)


def lowest_frequency(setup, floor_divides):
    """Lowest working input frequency of each mode, side by side, and the
    higher of the two.  floor_divides maps each mode's name to the division
    result of its steady run at f_floor."""
    found = runs.side_by_side(*[lambda mode=mode: lowest_of_mode(setup, mode, floor_divides[mode.name])
                                for mode in MODES])
    found = dict(zip((mode.name for mode in MODES), found))
    return max(found.values()), found


def start_figure(setup, rated=None):
    """Worst output cycles to the legal cycle over both modes and every start
    state, at f_rated.

    rated maps each mode's name to its steady run at f_rated, which serves as
    that mode's start from state 11: it is the same deck run longer, and
    ngspice's steps up to the end of the start run do not depend on where the
    run stops.  A start that never reaches the legal cycle sets the figure to
    START_RUN, the most it can be, so the starts after it are not run.
    """
    def cycles(start):
        mode, pair = start
        reads = mode.ratio * START_RUN + 1
        if pair == "11" and rated is not None:
            states = rated[mode.name]["states"][:reads]
        else:
            wave, clock = simulate(setup, f"start_{mode.name}_{pair}", setup.f_rated, mode,
                                   reads + 1, pair=pair)
            states = dv.state_pairs(wave["time"], wave["v(xdut.q2b)"], wave["v(xdut.q1b)"],
                                    clock, reads, setup.vdd)
        return mode, pair, dv.start_cycles(states, mode.cycle, mode.ratio)

    starts = [(mode, pair) for mode in MODES for pair in STARTS]
    worst = 0
    for mode, pair, count in runs.in_order(cycles, starts, lambda found: found[2] is None):
        if count is None:
            print(f"# start {mode.name} from {pair}: no legal cycle within "
                  f"{START_RUN} output cycles")
            count = START_RUN
        worst = max(worst, count)
    return worst


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(setup, with_fmax=True, with_start=True, with_lowest=True):
    """Every figure of the bench as a dict, and a list of figures that could
    not be found.  The speed search, each mode's floor run with its
    lowest-frequency search after it, the rated runs with the start runs
    after them, and the two change runs go side by side."""
    def speed():
        return fmax(setup) if with_fmax else None

    def floor_runs(mode):
        floor = steady(setup, f"floor_{mode.name}", setup.f_floor, mode)
        if not with_lowest:
            return floor, None
        try:
            return floor, lowest_of_mode(setup, mode, floor["divides"])
        except lowest.NoWorkingFrequency as error:
            return floor, error

    def rated_runs():
        rated = runs.side_by_side(*[lambda mode=mode: steady(setup, f"rated_{mode.name}",
                                                             setup.f_rated, mode)
                                    for mode in MODES])
        rated = dict(zip((mode.name for mode in MODES), rated))
        return rated, start_figure(setup, rated) if with_start else None

    def change(label, frequency):
        return lambda: change_run(setup, f"change_{label}", frequency)

    top, (rated, start), *rest = runs.side_by_side(
        speed, rated_runs, *[lambda mode=mode: floor_runs(mode) for mode in MODES],
        change("floor", setup.f_floor), change("rated", setup.f_rated))
    floors = dict(zip((mode.name for mode in MODES), rest[:len(MODES)]))
    changed = dict(zip(("floor", "rated"), rest[len(MODES):]))

    steady_runs = {}
    for mode in MODES:
        for label in ("floor", "rated"):
            result = floors[mode.name][0] if label == "floor" else rated[mode.name]
            steady_runs[label, mode.name] = result
            if not (result["divides"] and result["ordered"]):
                print(f"# {mode.name} at f_{label}: {result['why_div']}; {result['why_seq']}")
    for label, (ok, why) in changed.items():
        if not ok:
            print(f"# MC steps at f_{label}: {why}")

    steady_ok = all(run["divides"] and run["ordered"] for run in steady_runs.values())
    values = {
        "ratio_ok":             int(steady_ok and all(ok for ok, _ in changed.values())),
        "energy_floor_fj":      steady_runs["floor", "div3"]["energy"] * 1e15,
        "energy_rated_fj":      steady_runs["rated", "div3"]["energy"] * 1e15,
        "energy_floor_div2_fj": steady_runs["floor", "div2"]["energy"] * 1e15,
        "energy_rated_div2_fj": steady_runs["rated", "div2"]["energy"] * 1e15,
        "y_high_periods":       min(steady_runs["rated", mode.name]["pulse"] for mode in MODES),
    }
    missing = []
    if with_fmax:
        values["fmax_ghz"] = top / 1e9
    if with_start:
        values["start_cycles"] = start
    if with_lowest:
        errors = [found for _, found in floors.values() if isinstance(found, Exception)]
        if errors:
            missing.append(f"lowest_mhz: {errors[0]}")
        else:
            for name, (_, frequency) in floors.items():
                print(f"# lowest working frequency, {name}: {frequency / 1e6:.4g} MHz")
            values["lowest_mhz"] = max(frequency for _, frequency in floors.values()) / 1e6
    return values, missing


# ----------------------------------------------------------------------------
# Command line: one corner, as signoff runs it
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="DIV23 bench for one corner")
    parser.add_argument("--no-fmax", action="store_true")
    parser.add_argument("--no-start", action="store_true")
    parser.add_argument("--no-lowest", action="store_true")
    args = parser.parse_args(argv)
    setup = bench.environment_setup()
    for path in [setup.header, *setup.netlist]:
        if not path.is_file():
            raise SystemExit(f"div23_bench: missing {path}")
    try:
        values, missing = figures(setup, with_fmax=not args.no_fmax,
                                  with_start=not args.no_start,
                                  with_lowest=not args.no_lowest)
    except (spice.SpiceError, dv.JudgeError) as error:
        print(f"div23_bench: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    for problem in missing:
        print(f"div23_bench: {problem}", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
