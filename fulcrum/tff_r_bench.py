# ============================================================================
# tff_r_bench.py    TFF_R bench runs and figures
# ============================================================================

import argparse
import math
import sys

import numpy as np

from fulcrum import bench, divider as dv, lowest, runs, spice
from fulcrum.div23_bench import EDGE, clock_params, run_deck, step_params

ROOT     = spice.ROOT
TEMPLATE = ROOT / "benches" / "tff_r.sp"

RATIO        = 2
TOLERANCE    = 0.05               # input periods: a Q period must be whole to this
RELEASE      = 1.25               # input periods from the start to the release of RN
SETTLE       = 2                  # output cycles before judging
MEASURED     = 12                 # output cycles judged
LOW_MEASURED = 4                  # output cycles judged below f_floor
RN_SLOTS     = 5                  # RN steps that benches/tff_r.sp holds

FMAX_LOW     = 1.0e9
FMAX_SPAN    = 4                  # the search runs up to FMAX_SPAN * f_rated
FMAX_STEPS   = 6
FMAX_SCAN    = 4

# Pulse widths are read at VDD/2, so the shortest pulse the 20 ps edges can
# draw (a triangle) is 20 ps wide.
PULSE_SHORT  = 20e-12
PULSE_LONG   = 600e-12
PULSE_STOP   = 1e-12
PULSE_LOW    = 1e-9               # low phase between pulses
PULSE_DELAY  = 1e-9               # first rising edge; RN is released halfway to it
PULSE_EDGES  = 8
PULSE_READ   = 0.25e-9            # Q is read this long before each rising edge

# Reset run, in input periods of a clock at f_rated / 2, the fastest that a
# divider output gives TFF_R: RN falls once with CLK high and Q high, once
# with CLK low and Q high, and each release is followed by a rising edge
# 0.75 periods later
ASSERTS      = (4.25, 9.75)
RELEASES     = (RELEASE, 6.25, 11.25)
RESET_RUN    = 13

PROBES = ["time", "v(clk)", "v(rn)", "v(q)", "i(vdut)"]


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def simulate(setup, name, clock_values, steps, stop, max_step=spice.MAX_STEP):
    """One transient with RN low from the start and stepped at steps."""
    folder = setup.folder / name
    params = {"vdd": setup.vdd, **clock_values,
              **step_params("rn", 0, steps, stop, setup.vdd, RN_SLOTS)}
    spice.run(folder, run_deck(setup, TEMPLATE, params, {}, stop, PROBES, max_step))
    wave = spice.read_wrdata(folder / "wave.txt", PROBES)
    setup.runs.append(name)
    return wave


def toggles_at(setup, frequency, settle=SETTLE, measured=MEASURED, label="fmax"):
    """True when Q divides a 50 % duty clock by exactly 2 after RN is released."""
    clock = bench.clock_for(frequency)
    first = math.ceil(RELEASE)                      # first rising edge after the release
    periods = first + RATIO * (settle + measured + 1) + 1
    wave = simulate(setup, f"{label}_{frequency / 1e9:.4f}", clock_params(clock, setup.vdd),
                    [(RELEASE * clock.period, 1)], periods * clock.period,
                    lowest.largest_step(frequency, setup.f_floor))
    start = clock.rising(first + RATIO * settle + 1)[-1]
    ok, _ = dv.divides(wave["time"], wave["v(q)"], clock, RATIO, start, measured, setup.vdd,
                       tolerance=TOLERANCE)
    return ok


def pulse_toggles(setup, width):
    """True when Q toggles at each of PULSE_EDGES high clock pulses of width
    (at VDD/2), each after a long low phase."""
    period = width + EDGE + PULSE_LOW
    clock_values = {
        "clk_v1":     0.0,
        "clk_v2":     setup.vdd,
        "clk_delay":  PULSE_DELAY,
        "clk_edge":   EDGE,
        "clk_width":  width - EDGE,
        "clk_period": period,
    }
    stop = PULSE_DELAY + PULSE_EDGES * period
    wave = simulate(setup, f"pulse_{width * 1e12:.2f}ps", clock_values,
                    [(PULSE_DELAY / 2, 1)], stop)
    reads = PULSE_DELAY + period * np.arange(PULSE_EDGES + 1) - PULSE_READ
    ok, _ = dv.alternates(wave["time"], wave["v(q)"], reads, setup.vdd)
    return ok


# ----------------------------------------------------------------------------
# Searches
# ----------------------------------------------------------------------------

def shortest_passing(passes, short, long, stop=PULSE_STOP):
    """Shortest width that passes, by a bisection of fixed length that ends
    within stop of it.  The long end must pass and the short end fail, or the
    search raises JudgeError, because the result would then be an end of the
    range and not a measurement.  The two ends run side by side."""
    if not short < long:
        raise ValueError(f"the search needs short < long, not {short:.4g} and {long:.4g}")
    ends = runs.in_order(passes, [long, short], lambda ok: not ok)
    if not ends[0]:
        raise dv.JudgeError(f"no toggle at the long end of the search ({long * 1e12:.4g} ps)")
    if ends[1]:
        raise dv.JudgeError(f"a toggle at the short end of the search ({short * 1e12:.4g} ps)")
    for _ in range(math.ceil(math.log2((long - short) / stop))):
        middle = (short + long) / 2
        if passes(middle):
            long = middle
        else:
            short = middle
    return long


def min_pulse(setup):
    """Shortest high clock pulse that still toggles TFF_R."""
    return shortest_passing(lambda width: pulse_toggles(setup, width), PULSE_SHORT, PULSE_LONG)


def fmax(setup):
    """Highest toggle frequency with a 50 % duty clock."""
    return bench.highest_contiguous(lambda f: toggles_at(setup, f), FMAX_LOW,
                                    FMAX_SPAN * setup.f_rated, FMAX_STEPS, FMAX_SCAN)


def lowest_frequency(setup):
    """Lowest working clock frequency by halving from f_floor."""
    return lowest.lowest_working(
        lambda f: toggles_at(setup, f, measured=LOW_MEASURED, label="lowest"), setup.f_floor)


# ----------------------------------------------------------------------------
# Reset
# ----------------------------------------------------------------------------

def judge_reset(time, q, clock, asserts, releases, vdd):
    """Check that Q rises at the first rising edge after each release, and
    that each assertion of RN, made while Q is high, brings Q below VDD/2
    within one clock period and holds it there until the first rising edge
    after the next release.  asserts and releases are the times at the middle
    of the RN edges, the first release coming before every assertion.
    Returns (ok, reason)."""
    if len(releases) != len(asserts) + 1:
        raise dv.JudgeError(f"{len(asserts)} assertions of RN need {len(asserts) + 1} "
                            f"releases, not {len(releases)}")
    edges = clock.rising(int(time[-1] / clock.period) + 2)
    falls = dv.crossings(time, q, vdd / 2, rising=False)

    def next_edge(after):
        later = edges[edges > after]
        if len(later) == 0 or later[0] + 0.75 * clock.period > time[-1]:
            raise dv.JudgeError(f"no rising edge and read after the release at {after:.4g} s "
                                f"in the run")
        return later[0]

    def sets_q(release):
        edge = next_edge(release)
        level = float(np.interp(edge + 0.75 * clock.period, time, q))
        if level < 0.8 * vdd:
            return f"Q reads {level / vdd:.2f} VDD after the first rising edge past the " \
                   f"release at {release:.4g} s"
        return None

    held = float(np.interp(releases[0], time, q))
    if held > 0.2 * vdd:
        return False, f"Q reads {held / vdd:.2f} VDD at the first release of RN"
    why = sets_q(releases[0])
    if why:
        return False, why
    for asserted, release in zip(asserts, releases[1:]):
        before = float(np.interp(asserted, time, q))
        if before < 0.8 * vdd:
            return False, f"Q reads {before / vdd:.2f} VDD when RN falls at {asserted:.4g} s"
        later = falls[falls >= asserted]
        if len(later) == 0 or later[0] - asserted > clock.period:
            return False, f"Q is not low one period after RN falls at {asserted:.4g} s"
        edge = next_edge(release)
        span = (time >= later[0]) & (time <= edge)
        if q[span].max(initial=0.0) > vdd / 2:
            return False, f"Q rises while RN is low, between {later[0]:.4g} s and {edge:.4g} s"
        why = sets_q(release)
        if why:
            return False, why
    return True, "reset"


def reset_run(setup):
    """RN asserted in both clock phases at f_rated / 2.  Returns (ok, reason)."""
    clock = bench.clock_for(setup.f_rated / 2)
    period = clock.period
    steps = sorted([(at * period, 0) for at in ASSERTS] + [(at * period, 1) for at in RELEASES])
    wave = simulate(setup, "reset", clock_params(clock, setup.vdd), steps, RESET_RUN * period)
    return judge_reset(wave["time"], wave["v(q)"], clock,
                       [at * period + EDGE / 2 for at in ASSERTS],
                       [at * period + EDGE / 2 for at in RELEASES], setup.vdd)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(setup, with_fmax=True, with_pulse=True, with_lowest=True):
    """Every figure of the bench as a dict, and a list of figures that could
    not be found.  The reset run and the three searches go side by side."""
    def lowest_run():
        try:
            return lowest_frequency(setup)
        except lowest.NoWorkingFrequency as error:
            return error

    chosen = {"fmax": (with_fmax, lambda: fmax(setup)),
              "pulse": (with_pulse, lambda: min_pulse(setup)),
              "lowest": (with_lowest, lowest_run)}
    calls = [lambda: reset_run(setup)] + [call for wanted, call in chosen.values() if wanted]
    (reset_ok, why), *found = runs.side_by_side(*calls)
    found = dict(zip([name for name, (wanted, _) in chosen.items() if wanted], found))
    if not reset_ok:
        print(f"# reset: {why}")
    values = {"reset_ok": int(reset_ok)}
    missing = []
    if with_fmax:
        values["fmax_ghz"] = found["fmax"] / 1e9
    if with_pulse:
        values["min_pulse_ps"] = found["pulse"] * 1e12
    if with_lowest:
        if isinstance(found["lowest"], lowest.NoWorkingFrequency):
            missing.append(f"lowest_mhz: {found['lowest']}")
        else:
            values["lowest_mhz"] = found["lowest"] / 1e6
    return values, missing


# ----------------------------------------------------------------------------
# Command line: one corner, as signoff runs it
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="TFF_R bench for one corner")
    parser.add_argument("--no-fmax", action="store_true")
    parser.add_argument("--no-pulse", action="store_true")
    parser.add_argument("--no-lowest", action="store_true")
    args = parser.parse_args(argv)
    setup = bench.environment_setup()
    for path in [setup.header, *setup.netlist]:
        if not path.is_file():
            raise SystemExit(f"tff_r_bench: missing {path}")
    try:
        values, missing = figures(setup, with_fmax=not args.no_fmax,
                                  with_pulse=not args.no_pulse,
                                  with_lowest=not args.no_lowest)
    except (spice.SpiceError, dv.JudgeError) as error:
        print(f"tff_r_bench: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    for problem in missing:
        print(f"tff_r_bench: {problem}", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
