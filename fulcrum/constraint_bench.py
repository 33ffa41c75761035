# ============================================================================
# constraint_bench.py    published MC and RN constraints and TFF_R's pulse
#                        widths at their slew ends
# ============================================================================

import argparse
import os
import re
import sys
from dataclasses import dataclass

import numpy as np

from fulcrum import bench, characterise, divider as dv, liberty, runs, spice
from fulcrum import cell as cell_description

ROOT       = spice.ROOT
LIBERTY    = "views/lib/fulcrum_rh_{corner}.lib"
TEMPLATES  = {"DIV23": ROOT / "benches" / "constraint_div23.sp",
              "TFF_R": ROOT / "benches" / "constraint_tff_r.sp"}
PULSE_DECK = ROOT / "benches" / "pulse_tff_r.sp"
CELLS      = {"DIV23": ROOT / "cells" / "DIV23" / "DIV23.toml",
              "TFF_R": ROOT / "cells" / "TFF_R" / "TFF_R.toml"}

RAMP_PER_SLEW   = 1 / 0.6         # 0-100 % ramp over the 20-80 % slew
FIRST_SLEW      = 10e-12          # first point of every characteriser axis
FLOP_CLOCK_SLEW = 100e-12         # TFF_R clock slew between the ends
TOLERANCE_FLOOR = 2e-12
TOLERANCE_SHARE = 0.05

PERIOD          = 1e-9            # DIV23 clock, 50 % duty, low first
CLOCK_START     = 50e-12          # first clock ramp begins
RATIO_WINDOW    = 0.25            # input periods around a ratio

LEAD            = 100e-12         # TFF_R: the earlier ramp begins
READ_AFTER      = 1e-9            # TFF_R: Q is read this long after the later ramp ends
STOP_AFTER_READ = 50e-12
SET_LEVEL       = 0.8             # of VDD
CLEAR_LEVEL     = 0.2

VARIABLES  = ("related_pin_transition", "constrained_pin_transition")
TIME_UNITS = {"ps": 1e-12, "ns": 1e-9, "us": 1e-6}
KINDS      = ("setup", "hold", "recovery", "removal")
SLACK      = 1e-9                 # relative: a slew this close to an index end is on it

DIV23_PROBES = ["time", "v(clk)", "v(mc)", "v(y)"]
TFF_R_PROBES = ["time", "v(clk)", "v(rn)", "v(q)"]

# TFF_R pulse widths
PULSE_SLEW   = 100e-12            # pin slew between the ends
CLOCK_PULSES = 6                  # CLK pulses of one run
RAIL_SHARE   = 0.1                # Q this close to a rail, as a share of VDD, is there
LEVELS       = {"high": "rise", "low": "fall"}     # a high pulse begins with a rise
POINTS       = {"c": 28, "r": 8}  # PWL points of CLK and RN in the pulse deck


# ----------------------------------------------------------------------------
# Liberty tables
# ----------------------------------------------------------------------------

def time_unit(library):
    """Seconds of one Liberty time unit."""
    text = library.attr("time_unit")
    match = re.fullmatch(r"\s*(\d+(?:\.\d*)?)\s*(ps|ns|us)\s*", text)
    if not match:
        raise liberty.LibertyError(f"{library.where()}: time_unit {text!r} can't be read")
    return float(match[1]) * TIME_UNITS[match[2]]


def max_transition(library, cell, pin):
    """max_transition of a pin, in seconds."""
    group = liberty.pin(library.cell(cell), pin)
    return group.number("max_transition") * time_unit(library)


def constraint_table(library, cell, pin, related, kind, edge):
    """The rise_constraint or fall_constraint group of one timing group of a pin."""
    pin_group = liberty.pin(library.cell(cell), pin)
    groups = [group for group in liberty.timing(pin_group, related)
              if group.has("timing_type") and group.attr("timing_type") == kind]
    what = f"{cell} pin {pin} {kind} against {related}"
    if not groups:
        raise liberty.LibertyError(f"{pin_group.where()}: no timing group for {what}")
    if len(groups) > 1:
        raise liberty.LibertyError(f"{groups[1].where()}: a second timing group for {what}")
    tables = groups[0].subgroups(f"{edge}_constraint")
    if not tables:
        raise liberty.LibertyError(f"{groups[0].where()}: {what} has no {edge}_constraint")
    if len(tables) > 1:
        raise liberty.LibertyError(f"{tables[1].where()}: {what} has {edge}_constraint twice")
    return tables[0]


def table_variables(library, group, table):
    """Template variable of each index of a table, in index order; none for a scalar."""
    indices = [index for index in (table.index_1, table.index_2) if index]
    if not indices:
        return ()
    if group.name in ("", "scalar"):
        raise liberty.LibertyError(f"{group.where()}: {group.label()} has an index but no "
                                   f"template to name its variables")
    template = library.template(group.name)
    named = [template.attr(f"variable_{k}") for k in (1, 2, 3)
             if template.has(f"variable_{k}")]
    if len(named) != len(indices):
        raise liberty.LibertyError(f"{template.where()}: {template.label()} names "
                                   f"{len(named)} variables for the {len(indices)} indices of "
                                   f"{group.label()} at line {group.line}")
    for name in named:
        if name not in VARIABLES:
            raise liberty.LibertyError(f"{template.where()}: {template.label()} has the "
                                       f"variable {name}, which is not one of "
                                       f"{', '.join(VARIABLES)}")
    if len(set(named)) != len(named):
        raise liberty.LibertyError(f"{template.where()}: {template.label()} names a "
                                   f"variable twice")
    return tuple(named)


def on_index(index, at):
    """at, moved onto an end of index when it lies within SLACK of it, so a
    slew read from max_transition meets the index end it names."""
    if not index:
        return at
    for end in (index[0], index[-1]):
        if abs(at - end) <= SLACK * max(abs(index[0]), abs(index[-1])):
            return end
    return at


def lookup(library, group, related_slew, pin_slew):
    """Value in seconds of a constraint table group at two slews in seconds,
    by bilinear interpolation inside its index."""
    unit = time_unit(library)
    table = library.table(group)
    variables = table_variables(library, group, table)
    if not variables:
        return table.scalar() * unit
    slews = dict(zip(VARIABLES, (related_slew / unit, pin_slew / unit)))
    points = [on_index(index, slews[variable])
              for index, variable in zip((table.index_1, table.index_2), variables)]
    return unit * table.interpolate(*points)


def constraint_value(library, cell, pin, related, kind, edge, related_slew, pin_slew):
    """Published constraint of pin against related for the pin's edge, in seconds."""
    group = constraint_table(library, cell, pin, related, kind, edge)
    return lookup(library, group, related_slew, pin_slew)


# ----------------------------------------------------------------------------
# Judging rules
# ----------------------------------------------------------------------------

def tolerance(value):
    return max(TOLERANCE_FLOOR, TOLERANCE_SHARE * abs(value))


def kind_of(kind):
    """setup, hold, recovery or removal, from a Liberty timing_type."""
    head = kind.split("_")[0]
    if head not in KINDS:
        raise ValueError(f"timing type {kind} is not one of {', '.join(KINDS)}")
    return head


def must_take(kind):
    """True where the edge must take the change, False where it must not."""
    return kind_of(kind) in ("setup", "recovery")


def arrival(kind, value):
    """50 % to 50 % time of the pin's change after the clock edge, one
    tolerance inside the published value."""
    if must_take(kind):
        return -value - tolerance(value)
    return value + tolerance(value)


def verdict(kind, outcome):
    return outcome == ("taken" if must_take(kind) else "not taken")


# ----------------------------------------------------------------------------
# Edge timing
# ----------------------------------------------------------------------------

def edge_middle(count, ramp, period=PERIOD, start=CLOCK_START):
    """50 % time of clock edge count (1 = the first rising edge) of a clock
    that starts low and whose first ramp begins at start."""
    if count < 1:
        raise ValueError(f"clock edges count from 1, not {count}")
    return start + (count - 1) * period / 2 + ramp / 2


def edge_rises(count):
    return count % 2 == 1


def clock_params(ramp, period=PERIOD, start=CLOCK_START):
    """PULSE parameters of a 50 % duty clock, low first, with straight ramps."""
    if ramp >= period / 2:
        raise ValueError(f"a {ramp * 1e12:.0f} ps ramp does not fit a "
                         f"{period / 2 * 1e12:.0f} ps clock phase")
    return {"clk_delay": start, "clk_ramp": ramp, "clk_width": period / 2 - ramp,
            "clk_period": period}


@dataclass(frozen=True)
class FlopTimes:
    edge:        float            # 50 % time of the clock edge
    clock_start: float
    pin_start:   float
    read:        float


def flop_times(clock_ramp, pin_ramp, arrival_time, lead=LEAD, read_after=READ_AFTER):
    """Ramps of one TFF_R run: the earlier one begins at lead, and Q is read
    read_after past the end of the later one."""
    edge = lead + max(clock_ramp / 2, pin_ramp / 2 - arrival_time)
    clock_start = edge - clock_ramp / 2
    pin_start = edge + arrival_time - pin_ramp / 2
    read = max(clock_start + clock_ramp, pin_start + pin_ramp) + read_after
    return FlopTimes(edge, clock_start, pin_start, read)


# ----------------------------------------------------------------------------
# Waveform judges
# ----------------------------------------------------------------------------

def checked_wave(time, value, until):
    """time and value as arrays, finite, rising in time and reaching until."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise dv.JudgeError(f"a waveform of {time.shape} times and {value.shape} values")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise dv.JudgeError("the waveform holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise dv.JudgeError("the waveform's time does not rise")
    if time[-1] < until:
        raise dv.JudgeError(f"the run ends at {time[-1]:.4g} s, before {until:.4g} s")
    return time, value


def judge_flop(time, q, vdd, read):
    """What one rising clock edge did to a cleared TFF_R: taken, not taken,
    glitch (Q through VDD/2 and back) or undecided; and Q at the read in VDD."""
    time, q = checked_wave(time, q, read)
    level = float(np.interp(read, time, q)) / vdd
    if level > SET_LEVEL:
        return "taken", level
    if level < CLEAR_LEVEL:
        return ("not taken" if q.max() < vdd / 2 else "glitch"), level
    return "undecided", level


def judge_divider(time, y, vdd, edge, period, old, new):
    """Ratio of the Y period that begins at Y's rise after edge (the 50 %
    time of the clock edge before the sampling one): taken (new ratio),
    not taken (old ratio) or neither; and the period in input periods, None
    without a second rise.  A Y rise later than half a period after edge is
    an error, because the sampling edge is then not the one counted."""
    end = edge + period / 2
    time, y = checked_wave(time, y, end)
    rises = dv.crossings(time, y, vdd / 2)
    rises = rises[rises > edge]
    if len(rises) == 0 or rises[0] > end:
        raise dv.JudgeError(f"Y does not rise within half a period of the edge at "
                            f"{edge:.4g} s")
    last = rises[0] + (max(old, new) + RATIO_WINDOW) * period
    if time[-1] < last:
        raise dv.JudgeError(f"the run ends at {time[-1]:.4g} s, before {last:.4g} s, "
                            f"the end of the longest Y period")
    if len(rises) < 2:
        return "neither", None
    periods = (rises[1] - rises[0]) / period
    if abs(periods - new) < RATIO_WINDOW:
        return "taken", periods
    if abs(periods - old) < RATIO_WINDOW:
        return "not taken", periods
    return "neither", periods


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Case:
    cell:       str
    pin:        str
    related:    str
    edge:       str               # of the pin
    kind:       str
    clock_slew: float
    pin_slew:   float
    value:      float
    arrival:    float

    @property
    def name(self):
        def ps(slew):
            return f"{slew * 1e12:.4g}".replace(".", "p")
        return (f"{self.cell.lower()}_{self.pin.lower()}_{self.edge}_{kind_of(self.kind)}"
                f"_{self.related.lower()}{ps(self.clock_slew)}_{self.pin.lower()}"
                f"{ps(self.pin_slew)}")

    def line(self, happened, ok):
        return (f"# {self.cell} {self.pin} {self.edge} {self.kind}: "
                f"{self.related} {self.clock_slew * 1e12:.1f} ps, "
                f"{self.pin} {self.pin_slew * 1e12:.1f} ps, "
                f"Liberty {self.value * 1e12:.2f} ps, arrival {self.arrival * 1e12:.2f} ps, "
                f"{happened}, {'ok' if ok else 'miss'}")


def slews(library, cell, pin, inner=()):
    """FIRST_SLEW, the inner points and the pin's max_transition."""
    limit = max_transition(library, cell, pin)
    points = sorted({FIRST_SLEW, *inner, limit})
    if limit < points[-1]:
        raise liberty.LibertyError(f"{cell} pin {pin}: max_transition {limit * 1e12:.1f} ps "
                                   f"is below a slew the bench runs "
                                   f"({points[-1] * 1e12:.1f} ps)")
    return points


def cases_of(library, cell, constraint, edges, clock_inner=()):
    """Every case of one constraint entry: each pin edge, kind, clock slew and pin slew."""
    clock_slews = slews(library, cell, constraint.related, clock_inner)
    pin_slews = slews(library, cell, constraint.pin)
    found = []
    for edge in edges:
        for kind in constraint.types:
            for clock_slew in clock_slews:
                for pin_slew in pin_slews:
                    value = constraint_value(library, cell, constraint.pin, constraint.related,
                                             kind, edge, clock_slew, pin_slew)
                    found.append(Case(cell, constraint.pin, constraint.related, edge, kind,
                                      clock_slew, pin_slew, value, arrival(kind, value)))
    return found


def only_constraint(description):
    if len(description.constraints) != 1:
        raise ValueError(f"{description.cell} has {len(description.constraints)} [[constraint]] "
                         f"entries; the bench judges one")
    return description.constraints[0]


def div23_constraint(description):
    constraint = only_constraint(description)
    if description.divider is None or constraint.pin != description.divider.mode_pin():
        raise ValueError(f"{description.cell}: {constraint.pin} is not the mode pin of "
                         f"[divider] modes")
    for kind in constraint.types:
        if kind_of(kind) not in ("setup", "hold") or not kind.endswith("_falling"):
            raise ValueError(f"{description.cell}: the bench judges setup and hold at a "
                             f"falling edge, not {kind}")
    return constraint


def tff_r_constraint(description):
    constraint = only_constraint(description)
    if description.ff is None or description.ff.clear.replace(" ", "") != f"!{constraint.pin}":
        raise ValueError(f"{description.cell}: {constraint.pin} is not the active-low clear")
    for kind in constraint.types:
        if kind_of(kind) not in ("recovery", "removal") or not kind.endswith("_rising"):
            raise ValueError(f"{description.cell}: the bench judges recovery and removal at "
                             f"a rising edge, not {kind}")
    return constraint


# ----------------------------------------------------------------------------
# Pulse cases
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class PulseCase:
    cell:        str
    pin:         str
    level:       str              # high or low
    clock_level: object           # CLK held at 0 or 1 through a clear pulse; None on CLK
    slew:        float
    value:       float            # the published min_pulse_width

    @property
    def width(self):
        """50 % to 50 % width applied: one tolerance longer than the value."""
        return self.value + tolerance(self.value)

    @property
    def name(self):
        held = "" if self.clock_level is None else f"_clk{self.clock_level}"
        return (f"{self.cell.lower()}_{self.pin.lower()}_{self.level}_pulse{held}"
                f"_{f'{self.slew * 1e12:.4g}'.replace('.', 'p')}")

    def line(self, happened, ok):
        held = "" if self.clock_level is None else f", CLK held {self.clock_level}"
        return (f"# {self.cell} {self.pin} {self.level} pulse{held}: "
                f"{self.pin} {self.slew * 1e12:.1f} ps, Liberty {self.value * 1e12:.2f} ps, "
                f"width {self.width * 1e12:.2f} ps, {happened}, {'ok' if ok else 'miss'}")


def pulse_value(library, cell, pin, level, slew):
    """Published min_pulse_width of a high or low pulse on pin at slew, in seconds."""
    if level not in LEVELS:
        raise ValueError(f"a pulse is high or low, not {level!r}")
    return constraint_value(library, cell, pin, pin, "min_pulse_width", LEVELS[level],
                            slew, slew)


def pulse_cases(library, description):
    """Every pulse of a flip-flop's description at FIRST_SLEW, PULSE_SLEW and
    the pin's max_transition; a clear pulse with CLK held high and held low."""
    flop = description.ff
    if flop is None:
        raise ValueError(f"{description.cell} has no [ff] to pulse")
    clear = flop.clear.replace(" ", "")
    found = []
    for entry in description.pulses:
        for level in entry.levels:
            if entry.pin == flop.clocked_on:
                held = (None,)
            elif clear == f"!{entry.pin}" and level == "low":
                held = (1, 0)
            else:
                raise ValueError(f"{description.cell}: the bench has no {level} pulse on "
                                 f"{entry.pin}")
            for slew in slews(library, description.cell, entry.pin, (PULSE_SLEW,)):
                value = pulse_value(library, description.cell, entry.pin, level, slew)
                found += [PulseCase(description.cell, entry.pin, level, clock_level, slew,
                                    value) for clock_level in held]
    return found


# ----------------------------------------------------------------------------
# Pulse waveforms
# ----------------------------------------------------------------------------

def pulse_points(begin, width, ramp, base, peak):
    """Four PWL points of one pulse from base towards peak whose straight
    ramps last ramp each and cross halfway width apart, the first beginning
    at begin.  A pulse shorter than its ramp turns back where its two ramps
    meet, at the height it reached, so its two middle points coincide."""
    if not width > 0 or not ramp > 0:
        raise ValueError(f"a pulse of {width * 1e12:.1f} ps with a {ramp * 1e12:.1f} ps ramp")
    if width >= ramp:
        return [(begin, base), (begin + ramp, peak), (begin + width, peak),
                (begin + width + ramp, base)]
    turn = begin + (ramp + width) / 2
    reached = base + (peak - base) * (0.5 + width / (2 * ramp))
    return [(begin, base), (turn, reached), (turn, reached), (begin + width + ramp, base)]


def edge_points(begin, ramp, base, peak):
    return [(begin, base), (begin + ramp, peak)]


def padded(points, count, after):
    """count points: points, then the last level held at points past after."""
    if len(points) > count:
        raise ValueError(f"{len(points)} waveform points, and the deck holds {count}")
    times = [time for time, _ in points]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("the waveform's points go back in time")
    if times[-1] > after:
        raise ValueError(f"a waveform point at {times[-1]:.4g} s lies past the run's end")
    level = points[-1][1]
    return points + [(after + k * 1e-12, level) for k in range(1, count - len(points) + 1)]


@dataclass(frozen=True)
class PulseRun:
    clock:   tuple                # (time, volts) points
    clear:   tuple
    reads:   tuple                # times at which Q is read
    levels:  tuple                # Q wanted at each read, 0 or 1
    changes: int                  # crossings of VDD/2 that Q makes, both ways
    stop:    float


def pulse_run(case, vdd):
    """Waveforms, reads and wanted levels of one pulse case.  RN is released
    first; a clock pulse train then toggles Q once a pulse, and a clear pulse
    is applied after one CLK rise set Q, and must leave Q clear until the
    next CLK rise sets it again."""
    ramp = case.slew * RAMP_PER_SLEW
    fast = FIRST_SLEW * RAMP_PER_SLEW
    low, high = 0.0, vdd
    reads, levels = [], []

    def read(after, level):
        reads.append(after + READ_AFTER)
        levels.append(level)
        return after + READ_AFTER + STOP_AFTER_READ

    if case.clock_level is None:
        clear = [(0.0, low), *edge_points(LEAD, fast, low, high)]
        clock = [(0.0, low)]
        q = 0
        at = read(clear[-1][0], q)
        if case.level == "low":
            clock += edge_points(at, ramp, low, high)
            q = 1
            at = read(at + ramp, q)
        base, peak = (low, high) if case.level == "high" else (high, low)
        for _ in range(CLOCK_PULSES):
            clock += pulse_points(at, case.width, ramp, base, peak)
            q = 1 - q
            at = read(clock[-1][0], q)
        changes = CLOCK_PULSES + (case.level == "low")
    else:
        clear = [(0.0, low), *edge_points(LEAD, ramp, low, high)]
        at = read(clear[-1][0], 0)
        clock = [(0.0, low), *edge_points(at, fast, low, high)]
        at = read(clock[-1][0], 1)
        if case.clock_level == 0:
            clock += edge_points(at, fast, high, low)
            at = read(clock[-1][0], 1)
        clear += pulse_points(at, case.width, ramp, high, low)
        at = read(clear[-1][0], 0)
        if case.clock_level == 1:
            clock += edge_points(at, fast, high, low)
            at = clock[-1][0] + READ_AFTER
        clock += edge_points(at, fast, low, high)
        read(clock[-1][0], 1)
        changes = 3
    stop = reads[-1] + STOP_AFTER_READ
    return PulseRun(tuple(clock), tuple(clear), tuple(reads), tuple(levels), changes, stop)


def pulse_params(run, vdd):
    """Deck parameters of one pulse run."""
    params = {"vdd": vdd}
    for prefix, points in (("c", run.clock), ("r", run.clear)):
        for k, (time, volts) in enumerate(padded(list(points), POINTS[prefix], run.stop)):
            params[f"{prefix}t{k}"] = time
            params[f"{prefix}v{k}"] = volts
    return params


def judge_pulses(time, q, vdd, reads, levels, changes):
    """(ok, what happened) of one pulse run: Q within RAIL_SHARE of the wanted
    rail at every read, and through VDD/2 exactly changes times up to the last."""
    if not reads or len(reads) != len(levels):
        raise dv.JudgeError(f"{len(reads)} reads for {len(levels)} wanted levels")
    time, q = checked_wave(time, q, reads[-1])
    seen = [float(np.interp(at, time, q)) / vdd for at in reads]
    held = [share > 1 - RAIL_SHARE if want else share < RAIL_SHARE
            for share, want in zip(seen, levels)]
    kept = time <= reads[-1]
    crossed = sum(len(dv.crossings(time[kept], q[kept], vdd / 2, rising))
                  for rising in (True, False))
    ok = all(held) and crossed == changes
    shown = " ".join(f"{share:.2f}" for share in seen)
    return ok, (f"Q {shown} VDD at the reads, {sum(held)} of {len(held)} at their rail, "
                f"{crossed} of {changes} changes")


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def simulate(setup, name, template, params, initial, stop, probes):
    folder = setup.folder / name
    run = bench.transient(setup, template, params, initial, stop, probes[1:])
    spice.run(folder, run)
    wave = spice.read_wrdata(folder / "wave.txt", probes)
    setup.runs.append(name)
    return wave


def start_nodes(description, start, vdd):
    """.ic voltages of the divider's inner nodes from its [[cell]] start;
    a port given there must be the clock, low."""
    nodes = {}
    for name, value in start.items():
        volts = characterise.level(value, vdd)
        if description.port(name) is None:
            nodes[f"xdut.{name.lower()}"] = volts
        elif name != description.clock() or volts != 0.0:
            raise ValueError(f"{description.cell}: the start sets port {name} to {value}; the "
                             f"bench starts with the clock low and drives every other port")
    if not nodes:
        raise ValueError(f"{description.cell}: no start state in the [[cell]] entry")
    return nodes


@dataclass(frozen=True)
class DividerRun:
    params:   dict
    previous: float               # 50 % time of the clock edge before the sampling one
    stop:     float
    old:      int                 # ratio of the mode that MC leaves
    new:      int


def div23_setting(case, description, vdd):
    """Parameters, judged edge and ratios of one DIV23 run: MC steps once
    across the falling edge that samples it, counted in the mode it leaves."""
    constraint = div23_constraint(description)
    modes = description.divider.modes[case.pin]
    before, after = ("low", "high") if case.edge == "rise" else ("high", "low")
    sampled = constraint.edge_in(before)
    if sampled < 2 or edge_rises(sampled):
        raise ValueError(f"{case.cell}: edge {sampled} of {case.related} is not a falling "
                         f"edge after the first")

    clock_ramp = case.clock_slew * RAMP_PER_SLEW
    pin_ramp = case.pin_slew * RAMP_PER_SLEW
    previous = edge_middle(sampled - 1, clock_ramp)
    change = edge_middle(sampled, clock_ramp) + case.arrival
    params = {"vdd": vdd, **clock_params(clock_ramp),
              "mc_v0": vdd * (before == "high"), "mc_v1": vdd * (after == "high"),
              "mc_start": change - pin_ramp / 2, "mc_ramp": pin_ramp}
    stop = previous + (max(modes.values()) + 1) * PERIOD
    return DividerRun(params, previous, stop, modes[before], modes[after])


def tff_r_setting(case, vdd):
    """Parameters and times of one TFF_R run: RN released once against one
    rising clock edge."""
    clock_ramp = case.clock_slew * RAMP_PER_SLEW
    pin_ramp = case.pin_slew * RAMP_PER_SLEW
    times = flop_times(clock_ramp, pin_ramp, case.arrival)
    params = {"vdd": vdd, "clk_start": times.clock_start, "clk_ramp": clock_ramp,
              "rn_start": times.pin_start, "rn_ramp": pin_ramp}
    return params, times


def div23_run(setup, case, description, start):
    """(what happened, ok) of one DIV23 case."""
    vdd = setup.vdd
    run = div23_setting(case, description, vdd)
    wave = simulate(setup, case.name, TEMPLATES[case.cell], run.params,
                    start_nodes(description, start, vdd), run.stop, DIV23_PROBES)
    outcome, periods = judge_divider(wave["time"], wave["v(y)"], vdd, run.previous, PERIOD,
                                     run.old, run.new)
    seen = "no second Y rise" if periods is None else f"Y period {periods:.2f} input periods"
    return f"{outcome} ({seen})", verdict(case.kind, outcome)


def tff_r_run(setup, case):
    """(what happened, ok) of one TFF_R case."""
    vdd = setup.vdd
    params, times = tff_r_setting(case, vdd)
    wave = simulate(setup, case.name, TEMPLATES[case.cell], params, {},
                    times.read + STOP_AFTER_READ, TFF_R_PROBES)
    outcome, level = judge_flop(wave["time"], wave["v(q)"], vdd, times.read)
    return f"{outcome} (Q {level:.2f} VDD at the read)", verdict(case.kind, outcome)


def pulse_tff_r_run(setup, case):
    """(what happened, ok) of one TFF_R pulse case."""
    vdd = setup.vdd
    run = pulse_run(case, vdd)
    wave = simulate(setup, case.name, PULSE_DECK, pulse_params(run, vdd), {}, run.stop,
                    TFF_R_PROBES)
    ok, happened = judge_pulses(wave["time"], wave["v(q)"], vdd, run.reads, run.levels,
                                run.changes)
    return happened, ok


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(setup, library):
    """Every case with what happened and whether it holds, in order; the
    runs go side by side."""
    div23 = cell_description.load(CELLS["DIV23"])
    tff_r = cell_description.load(CELLS["TFF_R"])
    start = characterise.start_states().get("DIV23", {})
    cases = (cases_of(library, "DIV23", div23_constraint(div23), ("rise", "fall"))
             + cases_of(library, "TFF_R", tff_r_constraint(tff_r), ("rise",),
                        (FLOP_CLOCK_SLEW,))
             + pulse_cases(library, tff_r))

    def call(case):
        if isinstance(case, PulseCase):
            return lambda: pulse_tff_r_run(setup, case)
        if case.cell == "DIV23":
            return lambda: div23_run(setup, case, div23, start)
        return lambda: tff_r_run(setup, case)

    results = runs.side_by_side(*[call(case) for case in cases])
    return list(zip(cases, results))


# ----------------------------------------------------------------------------
# Command line: one corner, as signoff runs it
# ----------------------------------------------------------------------------

def main(argv=None):
    argparse.ArgumentParser(description="DIV23 and TFF_R constraint bench for one "
                                        "corner").parse_args(argv)
    setup = bench.environment_setup()
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise SystemExit("constraint_bench: SIGNOFF_CORNER is not set; run it from signoff")
    for path in [setup.header, *setup.netlist]:
        if not path.is_file():
            raise SystemExit(f"constraint_bench: missing {path}")
    try:
        library = liberty.read(ROOT / LIBERTY.format(corner=corner))
        found = figures(setup, library)
    except (spice.SpiceError, characterise.CharacteriseError, dv.JudgeError,
            liberty.LibertyError, ValueError, OSError) as error:
        print(f"constraint_bench: {error}", file=sys.stderr)
        return 1

    misses = {"div23_misses": 0, "tff_r_misses": 0, "tff_r_pulse_misses": 0}
    for case, (happened, ok) in found:
        print(case.line(happened, ok))
        if isinstance(case, PulseCase):
            misses["tff_r_pulse_misses"] += not ok
        else:
            misses[f"{case.cell.lower()}_misses"] += not ok
    for name, count in misses.items():
        print(f"{name} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
