# ============================================================================
# chain_bench.py    divide-by-12 and divide-by-8/12 chain benches
# ============================================================================

import argparse
import math
import os
import sys
import tomllib

from fulcrum import bench, divider as dv, ratio, runs, spice

ROOT   = spice.ROOT
DIV12  = ROOT / "benches" / "div12.sp"
CHAIN  = ROOT / "benches" / "chain.sp"
EDGE   = bench.EDGE

RN_RELEASE = 4.25     # input periods, in the middle of a CLK-high phase
SETTLE     = 2        # output periods from the release before judging
MEASURED   = 4        # output periods judged in a steady run
PHASES     = 4        # MC steps in each direction
STEP_AT    = 1.25     # input periods from the start of a DIV23 period to its MC step
STEPS      = 30       # least time steps in an input period
COARSEST   = 20e-12   # largest time step

DIV12_RATIO = 12
MODES       = {"high": 8, "low": 12}      # chain ratio at each MC level
STAGES      = 4                           # DIV23 periods in one chain output period

# The changing output period must keep both phases longer than the shortest
# clock pulse that TFF_R is held to, the limit of the rows on this figure.
CONFIG      = ROOT / "signoff" / "fulcrum.toml"
PULSE_ROWS  = "tff_r.min_pulse_ps"

PROBES = ["v(y)", "v(q2)"]


# ----------------------------------------------------------------------------
# Decks and runs
# ----------------------------------------------------------------------------

def clock_params(vdd, clock):
    """PULSE parameters of the bench clock, which starts high as bench.clock_for says."""
    half = clock.period / 2
    return {"clk_low":    vdd,
            "clk_high":   0.0,
            "clk_delay":  half - EDGE,
            "clk_edge":   EDGE,
            "clk_width":  half - EDGE,
            "clk_period": clock.period}


def max_step(period):
    """Largest time step of a ratio run: a thirtieth of the input period, at most 20 ps.

    The output edges need no finer step than that.  Against 5 ps, a 10 ps
    step at 3 GHz moved no DIV23 or chain output edge by more than 0.6 ps,
    20 ps at 1.5 GHz (slow corner) by more than 1.3 ps and 20 ps at f_floor
    by more than 1.5 ps, with 40 % to 70 % fewer time steps.
    """
    return min(COARSEST, period / STEPS)


def run_deck(setup, template, frequency, params, initial, stop, probes, step=None):
    """Run deck of a bench circuit at frequency, as a runs.Deck, and its clock.

    initial maps hierarchical node names (xdiv.q1b) to starting voltages;
    step is the largest time step, max_step of the input period unless given.
    """
    clock = bench.clock_for(frequency)
    values = {"vdd": setup.vdd, **clock_params(setup.vdd, clock), **params}
    step = step or max_step(clock.period)
    return bench.transient(setup, template, values, initial, stop, probes, step), clock


def deck(setup, template, frequency, params, initial, stop, probes, step=None):
    """run_deck as ngspice batch text, and the clock."""
    run, clock = run_deck(setup, template, frequency, params, initial, stop, probes, step)
    return run.text(), clock


def simulate(setup, template, name, frequency, params, initial, stop, probes, step=None):
    """Run one transient in its own folder; return its waveforms and clock."""
    folder = setup.folder / name
    run, clock = run_deck(setup, template, frequency, params, initial, stop, probes, step)
    spice.run(folder, run)
    wave = spice.read_wrdata(folder / "wave.txt", ["time", *probes])
    setup.runs.append(name)
    return wave, clock


def divider_state(instance, vdd):
    """State 11 of an E-TSPC divider instance, as the DIV3_WN bench starts it."""
    return {f"{instance}.{node}": value for node, value in bench.start_state("11", vdd).items()}


def reset_params(period):
    release = RN_RELEASE * period
    return {"rn_release": release, "rn_rise": release + EDGE}


def mc_params(first, second, at, vdd):
    """MC at level first, ramping to level second centred on time at."""
    return {"mc_first":  vdd if first == "high" else 0.0,
            "mc_second": vdd if second == "high" else 0.0,
            "mc_step":   at - EDGE / 2,
            "mc_ramp":   at + EDGE / 2}


def window(period, divide):
    """Start of the judged window and the stop of a steady run."""
    start = (RN_RELEASE + SETTLE * divide) * period
    return start, start + (MEASURED + 1.5) * divide * period


# ----------------------------------------------------------------------------
# Divide-by-12
# ----------------------------------------------------------------------------

def div12_run(setup, label, frequency):
    """One steady run of the divide-by-12; returns the Reading of its output."""
    period = 1 / frequency
    start, stop = window(period, DIV12_RATIO)
    wave, _ = simulate(setup, DIV12, f"div12_{label}", frequency, reset_params(period),
                       divider_state("xdiv", setup.vdd), stop, PROBES)
    return ratio.read(wave["time"], wave["v(q2)"], setup.vdd, period, start)


def div12_figures(setup):
    values = {"ratio_ok": 1}
    frequencies = {"floor": setup.f_floor, "rated": setup.f_rated}
    readings = runs.side_by_side(*[lambda label=label, frequency=frequency:
                                   div12_run(setup, label, frequency)
                                   for label, frequency in frequencies.items()])
    for label, reading in zip(frequencies, readings):
        ok, why = ratio.steady(reading, DIV12_RATIO, MEASURED)
        if not ok:
            print(f"# div12 at f_{label}: {why}")
            values["ratio_ok"] = 0
        record(values, f"ratio_{label}", reading, MEASURED)
    return values


def record(values, name, reading, count):
    """Mean output period for the record; left out, with a note, when the output stops."""
    available = min(count, len(reading.periods))
    if available < 1:
        print(f"# {name}: no complete output period to read")
        return
    values[name] = ratio.mean_ratio(reading, available)


# ----------------------------------------------------------------------------
# Divide-by-8/12 chain
# ----------------------------------------------------------------------------

def chain_run(setup, name, frequency, first, second, at, stop):
    """One run of the chain; MC changes from first to second at time at."""
    period = 1 / frequency
    params = {**reset_params(period), **mc_params(first, second, at, setup.vdd)}
    wave, _ = simulate(setup, CHAIN, name, frequency, params,
                       divider_state("xdiv", setup.vdd), stop, PROBES)
    return wave


def steady_chain(setup, label, frequency, level):
    """Steady run with MC at level; returns its waveforms and the output Reading."""
    period = 1 / frequency
    start, stop = window(period, MODES[level])
    wave = chain_run(setup, f"chain_{label}_mc_{level}", frequency, level, level, stop, stop)
    return wave, ratio.read(wave["time"], wave["v(q2)"], setup.vdd, period, start)


def step_times(wave, reading, stage_ratio, period, vdd):
    """Times of the MC steps, one in each DIV23 period of one output period,
    and the lag of the output behind the clock edge that starts that period.

    The output period is the one after ratio.BEFORE steady periods.  Each
    step comes one input period and a quarter after the rising clock edge
    that starts its DIV23 period, in the middle of a CLK-high phase, clear of
    DIV23's setup and hold on MC.  At that point DIV23 finishes its current
    period in the old mode, so the four steps give four different changing
    periods (9 to 12 input periods going to MC high, 11 to 8 going to MC
    low).  The output edge trails the clock edge by the delays of DIV23 and
    both TFF_R, so a step belongs to the output period that holds it plus
    that lag.
    """
    if len(reading.edges) <= ratio.BEFORE:
        raise dv.JudgeError("the steady run has too few output edges to place the MC steps")
    edge = reading.edges[ratio.BEFORE]
    stage = dv.crossings(wave["time"], wave["v(y)"], vdd / 2)
    stage = stage[stage <= edge]
    if len(stage) == 0:
        raise dv.JudgeError("no DIV23 output edge before the chain output edge")
    launch = math.floor(stage[-1] / period) * period
    times = [launch + (k * stage_ratio + STEP_AT) * period for k in range(PHASES)]
    return times, edge - launch


def change_stop(at, lag, old, new, period):
    """End of a run with MC stepped at time at: the last output edge that
    across_change reads, at its latest in a run that passes, and half an
    input period.

    The period that holds at + lag starts at or before it and, to pass, is at
    most the longer ratio and the tolerance; each of the ratio.AFTER periods
    after it is at most new and the tolerance.  ngspice's steps up to a time
    do not depend on where the run stops, so a later stop reads the same
    edges up to there, and a run that fails here fails there too.
    """
    longest = max(old, new) + ratio.AFTER * new + (1 + ratio.AFTER) * ratio.TOLERANCE
    return at + lag + (longest + 0.5) * period


def chain_figures(setup, shortest):
    """ratio_ok of the chain, the mean ratios and the shortest phase of the
    changing periods that pass; shortest is the tff_r_min_pulse limit.

    The steady runs at f_floor go side by side with those at f_rated, and
    each of these is followed by its four MC steps, also side by side.
    """
    values = {"ratio_ok": 1}
    period = 1 / setup.f_rated
    steps = {"low": "high", "high": "low"}

    def floor_run(level):
        return steady_chain(setup, "floor", setup.f_floor, level)

    def rated_run(first):
        wave, reading = steady_chain(setup, "rated", setup.f_rated, first)
        ok, _ = ratio.steady(reading, MODES[first], MEASURED)
        if not ok:
            return (wave, reading), None
        second = steps[first]
        old, new = MODES[first], MODES[second]
        start, _ = window(period, old)
        times, lag = step_times(wave, reading, old // STAGES, period, setup.vdd)

        def change(phase, at):
            name = f"chain_mc_{first}_{second}_{phase}"
            changed = chain_run(setup, name, setup.f_rated, first, second, at,
                                change_stop(at, lag, old, new, period))
            seen = ratio.read(changed["time"], changed["v(q2)"], setup.vdd, period, start)
            return ratio.across_change(seen, at + lag, old, new, shortest)
        return (wave, reading), runs.side_by_side(*[lambda phase=phase, at=at: change(phase, at)
                                                    for phase, at in enumerate(times)])

    found = runs.side_by_side(*[lambda level=level: floor_run(level) for level in MODES],
                              *[lambda level=level: rated_run(level) for level in MODES])
    floors = dict(zip(MODES, found[:len(MODES)]))
    rated = dict(zip(MODES, found[len(MODES):]))

    # steady runs in both modes
    for label in ("floor", "rated"):
        for level, divide in MODES.items():
            wave, reading = floors[level] if label == "floor" else rated[level][0]
            ok, why = ratio.steady(reading, divide, MEASURED)
            if not ok:
                print(f"# chain at f_{label}, MC {level}: {why}")
                values["ratio_ok"] = 0
            record(values, f"ratio_{label}_mc_{level}", reading, MEASURED)

    # MC steps at f_rated, four phases each way
    phases = []
    for first, second in steps.items():
        results = rated[first][1]
        if results is None:
            print(f"# MC {first} to {second}: not stepped, MC {first} does not divide steadily")
            values["ratio_ok"] = 0
            continue
        for phase, result in enumerate(results):
            print(f"# MC {first} to {second}, phase {phase}: {result.reason}")
            if result.ok:
                phases.append(result.shortest)
            else:
                values["ratio_ok"] = 0
    if phases:
        values["shortest_phase_ps"] = min(phases) * 1e12
    return values


# ----------------------------------------------------------------------------
# Command line: one corner, as signoff runs it
# ----------------------------------------------------------------------------

def pulse_limits(config=CONFIG):
    """The max of each tff_r_min_pulse row by corner, in seconds."""
    try:
        with open(config, "rb") as stream:
            rows = tomllib.load(stream).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SystemExit(f"chain_bench: {config} can't be read: {error}") from None
    limits = {}
    for row in rows:
        if row.get("figure") != PULSE_ROWS:
            continue
        if row.get("unit") != "ps" or "max" not in row or not row.get("corners"):
            raise SystemExit(f"chain_bench: row {row.get('name')} of {config} needs a max in ps "
                             f"and its corners")
        for corner in row["corners"]:
            limits[corner] = row["max"] * 1e-12
    return limits


def pulse_limit(environ=os.environ, config=CONFIG):
    """The tff_r_min_pulse limit of the corner that signoff names."""
    name = environ.get("SIGNOFF_CORNER")
    if not name:
        raise SystemExit("chain_bench: SIGNOFF_CORNER is not set; run it from signoff")
    limits = pulse_limits(config)
    if name not in limits:
        raise SystemExit(f"chain_bench: no tff_r_min_pulse limit for corner {name!r}; "
                         f"known: {', '.join(limits)}")
    return limits[name]


def main(argv=None):
    parser = argparse.ArgumentParser(description="divide-by-12 or chain bench for one corner")
    parser.add_argument("bench", choices=["div12", "chain"])
    args = parser.parse_args(argv)
    setup = bench.environment_setup()
    shortest = pulse_limit() if args.bench == "chain" else None
    for path in [setup.header, *setup.netlist]:
        if not path.is_file():
            raise SystemExit(f"chain_bench: missing {path}")
    try:
        if args.bench == "div12":
            values = div12_figures(setup)
        else:
            values = chain_figures(setup, shortest)
    except (spice.SpiceError, dv.JudgeError) as error:
        print(f"chain_bench: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
