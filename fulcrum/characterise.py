# ============================================================================
# characterise.py    Liberty views from the extracted netlists
# ============================================================================

import argparse
import math
import os
import re
import select
import subprocess
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from fulcrum import cell as cell_description
from fulcrum import corners, divider, lef, spice

ROOT     = spice.ROOT
SIGNOFF  = ROOT / "signoff" / "fulcrum.toml"
LIBRARY  = "fulcrum_rh"
CELLS    = ("INV_X1", "TAP", "DIV3_WN")

MAX_STEP     = 5e-12          # 20 ps moved a flip-flop delay by 1.3 ps
SLEW_TO_RAMP = 1 / 0.6        # a straight ramp whose 20-80 % time is the slew
LOW, HIGH    = 0.2, 0.8
MIDDLE       = 0.5

SLEWS        = (0.01e-9, 0.03e-9, 0.08e-9, 0.2e-9, 0.5e-9)
LOAD_STEPS   = (1, 2, 4, 8, 16)    # multiples of one INV_X1 input
STATED       = (1, 0)              # slew and load index of the datasheet's point
SETTLE       = 1.0e-9              # static cells: time after each input edge
CLOCK_PHASE  = 0.5e-9              # dynamic cells: longest time in one clock phase
TAIL_EDGES   = 2                   # clock edges run after the measured one
PROOF_SHARES = (1.0, 0.8, 0.6, 0.4, 0.2)   # clock ramp as a share of half a period
PROOF_CYCLES = 12
PROOF_SETTLE = 2

BISECT_STEPS = 7
BISECT_STOP  = 1e-12
COMMAND_WAIT = 120            # seconds a single ngspice command may take

LOAD_CELL = "INV_X1"
LOAD_PIN  = "A"


class CharacteriseError(RuntimeError):
    """A measurement that can't be trusted, so no value is written."""


# ----------------------------------------------------------------------------
# Waveform measurements
# ----------------------------------------------------------------------------

def crossing(time, value, level, rising, after):
    """First time after the given one at which value crosses level in one sense."""
    times = divider.crossings(time, value, level, rising=rising)
    times = times[times >= after]
    if len(times) == 0:
        sense = "rise" if rising else "fall"
        raise CharacteriseError(f"no {sense} through {level:.4g} V after {after:.4g} s; "
                                f"the simulation ends at {time[-1]:.4g} s")
    return float(times[0])


def delay_and_slew(time, related, out, vdd, related_rising, out_rising, after):
    """50 % delay from related to out, and the 20-80 % transition of out."""
    start = crossing(time, related, MIDDLE * vdd, related_rising, after)
    middle = crossing(time, out, MIDDLE * vdd, out_rising, after)
    if out_rising:
        first = crossing(time, out, LOW * vdd, True, after)
        last = crossing(time, out, HIGH * vdd, True, first)
    else:
        first = crossing(time, out, HIGH * vdd, False, after)
        last = crossing(time, out, LOW * vdd, False, first)
    return middle - start, last - first


def charge(time, current, start, stop):
    """Charge delivered by a source between start and stop (ngspice's sense:
    a source that delivers current reads negative)."""
    if stop < start:
        raise CharacteriseError(f"window {start:.4g} s to {stop:.4g} s runs backwards")
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise CharacteriseError(f"window {start:.4g} s to {stop:.4g} s is outside the run "
                                f"({time[0]:.4g} s to {time[-1]:.4g} s)")
    inner = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inner], [stop]])
    return -float(np.trapezoid(np.interp(points, time, current), points))


def slowest(delays):
    """The side state whose delay is largest, from a dict of state to delay."""
    if not delays:
        raise CharacteriseError("no side state makes the arc switch")
    return max(delays, key=lambda state: delays[state])


def bisect_constraint(passes, passing, failing, steps=BISECT_STEPS, stop=BISECT_STOP):
    """Tightest passing value between a passing and a failing end.

    Checks both ends first: a passing end that fails means that no passing
    point exists in the range, and a failing end that passes means that the
    range does not bracket the limit; neither gives a value.
    """
    if not passes(passing):
        raise CharacteriseError(f"the constraint search found no passing point "
                                f"(fails at {passing:.4g})")
    if passes(failing):
        raise CharacteriseError(f"the constraint search never failed (passes at {failing:.4g})")
    for _ in range(steps):
        if abs(passing - failing) <= stop:
            break
        middle = (passing + failing) / 2
        if passes(middle):
            passing = middle
        else:
            failing = middle
    if abs(passing - failing) > stop:
        raise CharacteriseError(f"the constraint search ends {abs(passing - failing):.3g} apart "
                                f"after {steps} steps, wider than its {stop:.3g} stop")
    return passing


# ----------------------------------------------------------------------------
# Boolean functions of the descriptions
# ----------------------------------------------------------------------------

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!&|^()]))")


def evaluate(function, values):
    """Value of a Liberty function (! & | ^ and parentheses) for a dict of pin values."""
    tokens = []
    position = 0
    text = function.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise CharacteriseError(f"can't read function {function!r} at {text[position:]!r}")
        tokens.append(match.group(1) or match.group(2))
        position = match.end()

    def expression(index):
        value, index = term(index)
        while index < len(tokens) and tokens[index] in "|^":
            operator = tokens[index]
            right, index = term(index + 1)
            value = value | right if operator == "|" else value ^ right
        return value, index

    def term(index):
        value, index = factor(index)
        while index < len(tokens) and tokens[index] == "&":
            right, index = factor(index + 1)
            value = value & right
        return value, index

    def factor(index):
        if index >= len(tokens):
            raise CharacteriseError(f"function {function!r} ends early")
        token = tokens[index]
        if token == "!":
            value, index = factor(index + 1)
            return 1 - value, index
        if token == "(":
            value, index = expression(index + 1)
            if index >= len(tokens) or tokens[index] != ")":
                raise CharacteriseError(f"function {function!r} has an open parenthesis")
            return value, index + 1
        if token not in values:
            raise CharacteriseError(f"function {function!r} names {token}, which has no value")
        return int(values[token]), index + 1

    value, index = expression(0)
    if index != len(tokens):
        raise CharacteriseError(f"function {function!r} has extra text")
    return value


def side_states(function, related, inputs):
    """Levels of the other inputs at which the output follows related."""
    others = [name for name in inputs if name != related]
    states = []
    for number in range(2 ** len(others)):
        values = {name: (number >> k) & 1 for k, name in enumerate(others)}
        low = evaluate(function, {**values, related: 0})
        high = evaluate(function, {**values, related: 1})
        if low != high:
            states.append(values)
    return states


# ----------------------------------------------------------------------------
# One ngspice process a corner
# ----------------------------------------------------------------------------

MARKER = "fulcrum-command-done"


class Session:
    """ngspice in pipe mode with the corner's circuit loaded once."""

    def __init__(self, folder, deck):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(spice.spiceinit())
        (self.folder / "fixtures.sp").write_text(deck)
        self.log = open(self.folder / "session.log", "w")
        self.count = 0
        env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
        try:
            # stdbuf keeps ngspice's output line-buffered on a pipe, so each
            # command's answer arrives before the next command is sent
            self.process = subprocess.Popen(["stdbuf", "-oL", "-eL", "ngspice", "-p"],
                                            cwd=self.folder, env=env, stdin=subprocess.PIPE,
                                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        except FileNotFoundError as error:
            raise spice.SpiceError("ngspice or stdbuf is not on PATH") from error
        self.pending = b""
        try:
            self.command("set wr_singlescale", "set wr_vecnames", "source fixtures.sp")
        except spice.SpiceError:
            self.close()
            raise

    def command(self, *lines):
        """Send lines and return what ngspice printed for them."""
        self.count += 1
        marker = f"{MARKER} {self.count}".encode()
        text = "\n".join(lines) + f"\necho {marker.decode()}\n"
        self.log.write(text)
        try:
            self.process.stdin.write(text.encode())
            self.process.stdin.flush()
        except BrokenPipeError as error:
            raise spice.SpiceError(f"ngspice stopped in {self.folder}") from error
        output = self.pending
        descriptor = self.process.stdout.fileno()
        pattern = re.compile(rb"(?:^|\n|-> )" + re.escape(marker) + rb"\n")
        while True:
            # The prompt repeats each command, so the marker counts on a line of
            # its own, or after a prompt that an interrupting error has reset.
            match = pattern.search(output)
            if match:
                found = match.start() + (0 if match.group().startswith(marker) else
                                         len(match.group()) - len(marker) - 1)
                break
            ready, _, _ = select.select([descriptor], [], [], COMMAND_WAIT)
            if not ready:
                raise spice.SpiceError(f"ngspice gave no answer for {COMMAND_WAIT} s "
                                       f"in {self.folder}")
            chunk = os.read(descriptor, 65536)
            if not chunk:
                raise spice.SpiceError(f"ngspice stopped in {self.folder}:\n"
                                       + spice.tail(output.decode(errors="replace")))
            output += chunk
        self.pending = output[match.end():]
        printed = output[:found].decode(errors="replace")
        self.log.write(printed)
        self.log.flush()
        check_log(printed, self.folder)
        return printed

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write(b"quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=30)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.process.kill()
        self.log.close()


def check_log(text, where):
    """Raise on any line of ngspice output that voids a run."""
    for line in text.splitlines():
        lowered = line.lower()
        if (spice.ERROR_LINE.search(line) or "simulation interrupted" in lowered
                or "warning from checkvalid" in lowered):
            raise spice.SpiceError(f"ngspice error in {where}: {line.strip()}")


PRINTED = re.compile(r"^\s*([\w()#.:@\[\]]+)\s*=\s*(\S+)\s*$")


def printed_values(text, names):
    """Values that ngspice's print wrote as 'name = value', for the names asked."""
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if not match:
            continue
        try:
            found[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            raise CharacteriseError(f"ngspice printed a value that is not a number: "
                                    f"{line.strip()!r}") from None
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise CharacteriseError(f"ngspice did not print {', '.join(missing)}")
    return {name: found[name.lower()] for name in names}


# ----------------------------------------------------------------------------
# Fixtures
# ----------------------------------------------------------------------------

@dataclass
class Fixture:
    """One cell in the shared circuit, with its own supply, sources and loads."""

    description: object
    start:       dict = field(default_factory=dict)

    @property
    def name(self):
        return self.description.cell.lower()

    def node(self, pin):
        return f"{self.name}_{pin.lower()}"

    def source(self, pin):
        return f"vin_{self.name}_{pin.lower()}"

    def load(self, pin):
        return f"cl_{self.name}_{pin.lower()}"

    @property
    def supply(self):
        return f"vsup_{self.name}"

    def inputs(self):
        return [p.name for p in self.description.ports if p.direction == "input"]

    def outputs(self):
        return [p.name for p in self.description.ports if p.direction == "output"]

    def lines(self, vdd):
        """Instance, supply, input sources held low and unit loads."""
        ports = []
        for port in self.description.ports:
            if port.use == "power":
                ports.append(f"{self.name}_vdd")
            elif port.use == "ground":
                ports.append("0")
            else:
                ports.append(self.node(port.name))
        text = [f"* {self.description.cell}",
                f"x{self.name} {' '.join(ports)} {self.description.cell}",
                f"{self.supply} {self.name}_vdd 0 {vdd}"]
        text += [f"{self.source(pin)} {self.node(pin)} 0 pwl(0 0 1 0)" for pin in self.inputs()]
        text += [f"{self.load(pin)} {self.node(pin)} 0 1f" for pin in self.outputs()]
        return text


def start_states(config=SIGNOFF):
    """Start nets of each cell, from the [[cell]] entries of the sign-off configuration."""
    with open(config, "rb") as stream:
        table = tomllib.load(stream)
    return {entry["name"]: entry.get("start", {}) for entry in table.get("cell", [])}


def level(value, vdd):
    """A start level as signoff writes it: "vdd", "0" or a number of volts."""
    if str(value).strip().lower() == "vdd":
        return vdd
    try:
        return float(value)
    except ValueError:
        raise CharacteriseError(f"start level {value!r} is neither vdd nor a number") from None


def deck(entry, fixtures, netlists):
    """The corner's one circuit: models, every extracted cell and its fixture."""
    text = [f"* characterisation of {LIBRARY} at {entry.name}",
            corners.header(entry).rstrip()]
    text += [f".include {Path(path).resolve()}" for path in netlists]
    for fixture in fixtures:
        text += fixture.lines(entry.vdd)
    starts = []
    for fixture in fixtures:
        for node, value in fixture.start.items():
            starts.append(f"v(x{fixture.name}.{node.lower()})={level(value, entry.vdd):.6g}")
    if starts:
        text.append(".ic " + " ".join(starts))
    text += [".option klu method=gear reltol=1e-4", ".end"]
    return "\n".join(text) + "\n"


def pwl(points):
    return "[ " + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + " ]"


# ----------------------------------------------------------------------------
# A corner's runs
# ----------------------------------------------------------------------------

class Corner:
    """Every measurement of one corner, in one ngspice session."""

    def __init__(self, entry, fixtures, session):
        self.entry = entry
        self.vdd = entry.vdd
        self.fixtures = {fixture.description.cell: fixture for fixture in fixtures}
        self.session = session
        self.runs = 0

    def hold_all(self):
        """Every input of every fixture back to a constant low.

        A dynamic cell held so in another cell's run is never read there; its
        own runs change the clock at least every CLOCK_PHASE.
        """
        lines = []
        for fixture in self.fixtures.values():
            for pin in fixture.inputs():
                lines.append(f"alter @{fixture.source(pin)}[pwl] = {pwl([(0, 0), (1, 0)])}")
        return lines

    def transient(self, setup, stop, probes):
        """Run one transient after the alter lines of setup; return its columns."""
        self.runs += 1
        name = f"run{self.runs:04d}.txt"
        self.session.command(*self.hold_all(), *setup,
                             f"tran 1p {stop:.6g} 0 {MAX_STEP:.3g}",
                             f"wrdata {name} {' '.join(probes)}",
                             "destroy all")
        return spice.read_wrdata(self.session.folder / name, ["time", *probes])

    def operating_point(self, setup, currents):
        printed = self.session.command(*self.hold_all(), *setup, "op",
                                       *[f"print {current}" for current in currents],
                                       "destroy all")
        return printed_values(printed, currents)

    def leakage_power(self, fixture, levels):
        """Power drawn from the cell's supply and its input sources with the
        inputs at fixed levels; gate leakage flows through the inputs."""
        setup = [f"alter @{fixture.source(pin)}[pwl] = "
                 f"{pwl([(0, value * self.vdd), (1, value * self.vdd)])}"
                 for pin, value in levels.items()]
        sources = {f"i({fixture.supply})": self.vdd}
        sources.update({f"i({fixture.source(pin)})": value * self.vdd
                        for pin, value in levels.items()})
        currents = self.operating_point(setup, list(sources))
        return -sum(volts * currents[name] for name, volts in sources.items())


# ----------------------------------------------------------------------------
# Static cells
# ----------------------------------------------------------------------------

def static_run(corner, fixture, related, side, slew, load, out):
    """related rises then falls with the other inputs at side; returns the
    waveforms and the two edge start times."""
    ramp = slew * SLEW_TO_RAMP
    rise_at = 50e-12
    fall_at = rise_at + ramp + SETTLE
    stop = fall_at + ramp + SETTLE
    setup = [f"alter @{fixture.source(related)}[pwl] = "
             f"{pwl([(0, 0), (rise_at, 0), (rise_at + ramp, corner.vdd), (fall_at, corner.vdd), (fall_at + ramp, 0)])}",
             f"alter {fixture.load(out)} = {load:.6g}"]
    for pin, value in side.items():
        setup.append(f"alter @{fixture.source(pin)}[pwl] = "
                     f"{pwl([(0, value * corner.vdd), (1, value * corner.vdd)])}")
    probes = [f"v({fixture.node(related)})", f"v({fixture.node(out)})",
              f"i({fixture.supply})", f"i({fixture.source(related)})"]
    wave = corner.transient(setup, stop, probes)
    return wave, probes, rise_at, fall_at


def static_point(corner, fixture, arc, side, slew, load, leakage):
    """Delays, slews and energies of one combinational arc at one grid point.

    leakage maps the level of the related pin after an edge to the cell's
    leakage current in that state, which each edge's energy leaves out.
    """
    wave, probes, rise_at, fall_at = static_run(corner, fixture, arc.related, side, slew, load,
                                                arc.pin)
    time = wave["time"]
    related, out, supply, driver = (wave[p] for p in probes)
    positive = arc.sense == "positive_unate"
    result = {}
    for related_rising, at, until in ((True, rise_at, fall_at), (False, fall_at, time[-1])):
        out_rising = related_rising == positive
        edge = "rise" if out_rising else "fall"
        delay, transition = delay_and_slew(time, related, out, corner.vdd, related_rising,
                                           out_rising, at)
        energy = corner.vdd * charge(time, supply, at, until)
        energy -= leakage[int(related_rising)] * (until - at) * corner.vdd
        if out_rising:
            energy -= load * corner.vdd ** 2
        pin_charge = charge(time, driver, at, until)
        result[edge] = {"delay": delay, "slew": transition, "energy": energy,
                        "pin_charge": abs(pin_charge)}
    return result


def characterise_static(corner, fixture, load_axis):
    """Tables of every combinational arc, pin capacitance and leakage."""
    description = fixture.description
    inputs = fixture.inputs()
    leakage = {}
    for number in range(2 ** len(inputs)):
        levels = {pin: (number >> k) & 1 for k, pin in enumerate(inputs)}
        leakage[tuple(sorted(levels.items()))] = corner.leakage_power(fixture, levels)

    arcs = []
    capacitance = {}
    for arc in description.arcs:
        function = description.port(arc.pin).function
        tables = {}
        for side in side_states(function, arc.related, inputs) or [{}]:
            grid = {}
            for i, slew in enumerate(SLEWS):
                for j, load in enumerate(load_axis):
                    leak = {value: leakage[tuple(sorted({**side, arc.related: value}.items()))]
                            / corner.vdd for value in (0, 1)}
                    grid[i, j] = static_point(corner, fixture, arc, side, slew, load, leak)
            tables[tuple(sorted(side.items()))] = grid
        picked = {edge: tables[slowest({state: grid[STATED][edge]["delay"]
                                        for state, grid in tables.items()})]
                  for edge in arc.edges}
        arcs.append((arc, picked, SLEWS))
        stated = picked[arc.edges[0]][STATED]
        capacitance[arc.related] = {edge: stated[edge]["pin_charge"] / corner.vdd
                                    for edge in ("rise", "fall")}
    return {"arcs": arcs, "capacitance": capacitance, "leakage": leakage,
            "max_transition": {pin: SLEWS[-1] for pin in capacitance}}


# ----------------------------------------------------------------------------
# Clocked dynamic cells
# ----------------------------------------------------------------------------

def clock_points(start_level, edges, slew, phase, vdd, first=50e-12):
    """PWL points of a clock that starts at start_level and makes edges edges,
    one every phase; returns the points and each edge's start time."""
    ramp = slew * SLEW_TO_RAMP
    if ramp > phase * (1 + 1e-6):
        raise CharacteriseError(f"a {slew * 1e12:.0f} ps clock edge does not fit a "
                                f"{phase * 1e12:.0f} ps phase")
    value = start_level
    points = [(0.0, value)]
    starts = []
    for k in range(edges):
        at = first + k * phase
        starts.append(at)
        points.append((at, value))
        value = vdd - value
        points.append((at + ramp, value))
    return points, starts


def clocked_point(corner, fixture, arc, slew, load):
    """Delay, slew, energy and pin charge of one edge arc at one grid point."""
    vdd = corner.vdd
    clock, out = arc.related, arc.pin
    start_level = level(fixture.start.get(clock, "0"), vdd)
    points, starts = clock_points(start_level, arc.at_edge + TAIL_EDGES, slew, CLOCK_PHASE, vdd)
    at = starts[arc.at_edge - 1]
    stop = at + (TAIL_EDGES + 1) * CLOCK_PHASE
    setup = [f"alter @{fixture.source(clock)}[pwl] = {pwl(points)}",
             f"alter {fixture.load(out)} = {load:.6g}"]
    probes = [f"v({fixture.node(clock)})", f"v({fixture.node(out)})",
              f"i({fixture.supply})", f"i({fixture.source(clock)})"]
    wave = corner.transient(setup, stop, probes)
    time = wave["time"]
    related, output, supply, driver = (wave[p] for p in probes)
    related_rising = arc.type == "rising_edge"
    after = points[2 * arc.at_edge][1]
    if (after > points[2 * arc.at_edge - 1][1]) != related_rising:
        raise CharacteriseError(f"edge {arc.at_edge} of {clock} from its start level is not "
                                f"a {arc.type.split('_')[0]} edge")
    out_rising = arc.edges[0] == "rise"
    delay, transition = delay_and_slew(time, related, output, vdd, related_rising, out_rising, at)
    window = at + CLOCK_PHASE
    out_start = float(np.interp(at, time, output))
    out_end = float(np.interp(window, time, output))
    return {"delay": delay, "slew": transition, "at": at, "stop": window,
            "supply": corner.vdd * charge(time, supply, at, window),
            "settled": -float(np.interp(window, time, supply)),
            "load_swing": out_end - out_start,
            "done": (out_end > HIGH * vdd) if out_rising else (out_end < LOW * vdd),
            "pin_charge": abs(charge(time, driver, at, window))}


def divides_with_edge(corner, fixture, ratio, slew, load):
    """True when the cell divides its clock by exactly ratio at f_rated with
    clock edges of the given slew."""
    period = 1 / corner.entry.f_rated
    clock, out = fixture.inputs()[0], fixture.outputs()[0]
    start_level = level(fixture.start.get(clock, "0"), corner.vdd)
    edges = 2 * ratio * (PROOF_SETTLE + PROOF_CYCLES + 1)
    points, starts = clock_points(start_level, edges, slew, period / 2, corner.vdd)
    setup = [f"alter @{fixture.source(clock)}[pwl] = {pwl(points)}",
             f"alter {fixture.load(out)} = {load:.6g}"]
    probes = [f"v({fixture.node(out)})"]
    wave = corner.transient(setup, starts[-1] + period / 2, probes)
    first_rise = 0 if start_level < corner.vdd / 2 else 1
    reference = divider.Clock(period=period, edge=slew * SLEW_TO_RAMP, first=starts[first_rise])
    window = reference.rising(ratio * PROOF_SETTLE + 1)[-1]
    ok, _ = divider.divides(wave["time"], wave[probes[0]], reference, ratio, window,
                            PROOF_CYCLES, corner.vdd)
    return ok


def slowest_clock_edge(corner, fixture, ratio, load):
    """Slowest clock edge, from a fixed list of shares of half a period, at
    which the cell still divides at f_rated."""
    half = 0.5 / corner.entry.f_rated
    for share in PROOF_SHARES:
        slew = round(share * half / SLEW_TO_RAMP, 12)
        if divides_with_edge(corner, fixture, ratio, slew, load):
            return slew
    raise CharacteriseError(f"{fixture.description.cell} does not divide at f_rated with "
                            f"any clock edge tried")


def clock_axis(slowest_edge):
    """Five clock slews from 10 ps up to the slowest edge proven, in 0.1 ps steps."""
    if slowest_edge <= SLEWS[0]:
        raise CharacteriseError(f"slowest clock edge {slowest_edge * 1e12:.1f} ps is below "
                                f"the axis' first point")
    axis = np.geomspace(SLEWS[0], slowest_edge, 5)
    axis[:-1] = np.round(axis[:-1] * 1e13) * 1e-13
    if np.any(np.diff(axis) <= 0):
        raise CharacteriseError(f"slowest clock edge {slowest_edge * 1e12:.2f} ps leaves no room "
                                f"for five distinct slews")
    return tuple(float(value) for value in axis)


def characterise_clocked(corner, fixture, load_axis, ratio):
    """Edge arcs, clock pin capacitance, leakage at each clock level and the
    clock slew axis of a dynamic divider."""
    description = fixture.description
    clock = fixture.inputs()[0]
    slowest_edge = slowest_clock_edge(corner, fixture, ratio, load_axis[0])
    slews = clock_axis(slowest_edge)

    # with the clock held, the dynamic nodes do not hold and the operating
    # point depends on the clock level alone
    leakage = {((clock, value),): corner.leakage_power(fixture, {clock: value})
               for value in (0, 1)}

    # The static current of a clocked state differs from the operating point
    # with the clock held (0 to 126 uA at tt), so the energy of an edge is
    # taken above the current that the state entered settles to, read at the
    # end of the phase with the first load, which always settles there.
    arcs = []
    pin_charge = {"rise": [], "fall": []}
    for arc in description.arcs:
        edge = arc.edges[0]
        grid = {}
        for i, slew in enumerate(slews):
            baseline = None
            for j, load in enumerate(load_axis):
                point = clocked_point(corner, fixture, arc, slew, load)
                if baseline is None:
                    if not point["done"]:
                        raise CharacteriseError(f"{description.cell} {arc.pin} has not settled "
                                                f"one phase after the edge at the first load")
                    baseline = point["settled"]
                energy = point["supply"] - baseline * CLOCK_PHASE * corner.vdd
                if edge == "rise":
                    energy -= load * corner.vdd * point["load_swing"]
                grid[i, j] = {edge: {"delay": point["delay"], "slew": point["slew"],
                                     "energy": energy}}
                if (i, j) == STATED:
                    pin_charge["rise" if arc.type == "rising_edge" else "fall"].append(
                        point["pin_charge"])
        arcs.append((arc, {edge: grid}, slews))
    capacitance = {clock: {edge: float(np.mean(values)) / corner.vdd
                           for edge, values in pin_charge.items()}}
    return {"arcs": arcs, "capacitance": capacitance, "leakage": leakage,
            "max_transition": {clock: slowest_edge}}


# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------

def lef_area(path, cell=None):
    """Area of a cell from the SIZE line of its LEF view, named after the cell."""
    path = Path(path)
    try:
        width, height = lef.lef_size(path, cell or path.stem)
    except lef.LefError as error:
        raise CharacteriseError(str(error)) from None
    return width * height


def when(levels):
    return " & ".join(name if value else f"!{name}" for name, value in levels) or "1"


def numbers(values, scale):
    return ", ".join(f"{value * scale:.6g}" for value in values)


def table(kind, template, slews, loads, grid, edge, key, scale):
    rows = []
    for i in range(len(slews)):
        rows.append('"' + numbers([grid[i, j][edge][key] for j in range(len(loads))], scale) + '"')
    body = ", \\\n            ".join(rows)
    return [f"        {kind} ({template}) {{",
            f'          index_1 ("{numbers(slews, 1e9)}");',
            f'          index_2 ("{numbers(loads, 1e12)}");',
            f"          values ( \\\n            {body} );",
            "        }"]


def cell_group(description, result, area):
    """Liberty text of one cell."""
    lines = [f"  cell ({description.cell}) {{", f"    area : {area:.4f};"]
    if description.cls == "welltap":
        lines += ["    dont_touch : true;", "    dont_use : true;"]
    leakage = result.get("leakage", {})
    if leakage:
        mean = float(np.mean(list(leakage.values())))
        lines.append(f"    cell_leakage_power : {mean * 1e12:.6g};")
        for levels, power in leakage.items():
            if levels:
                lines += ["    leakage_power () {",
                          f"      value : {power * 1e12:.6g};",
                          f'      when : "{when(levels)}";',
                          "    }"]
    table_def = description.statetable
    if table_def:
        rows = ", \\\n               ".join(table_def.rows)
        lines += [f'    statetable ("{" ".join(table_def.inputs)}", "{" ".join(table_def.nodes)}") {{',
                  f'      table : "{rows}";',
                  "    }"]
        for node in table_def.nodes:
            lines.append(f'    pin ({node}) {{ direction : internal; internal_node : "{node}"; }}')

    for port in description.ports:
        if port.use in ("power", "ground"):
            continue
        lines.append(f"    pin ({port.name}) {{")
        lines.append(f"      direction : {port.direction};")
        if port.direction == "input":
            capacitance = result["capacitance"][port.name]
            if port.use == "clock":
                lines.append("      clock : true;")
            lines += [f"      capacitance : {np.mean(list(capacitance.values())) * 1e12:.6g};",
                      f"      rise_capacitance : {capacitance['rise'] * 1e12:.6g};",
                      f"      fall_capacitance : {capacitance['fall'] * 1e12:.6g};"]
            limit = result.get("max_transition", {}).get(port.name)
            if limit:
                lines.append(f"      max_transition : {limit * 1e9:.6g};")
        else:
            lines.append(f'      function : "{port.function}";')
            lines.append(f"      max_capacitance : {result['loads'][-1] * 1e12:.6g};")
            for arc, grids, slews in result["arcs"]:
                if arc.pin != port.name:
                    continue
                loads = result["loads"]
                lines += ["      timing () {",
                          f'        related_pin : "{arc.related}";',
                          f"        timing_type : {arc.type};"]
                if arc.sense:
                    lines.append(f"        timing_sense : {arc.sense};")
                for edge in arc.edges:
                    delay, transition = ("cell_rise", "rise_transition") if edge == "rise" \
                        else ("cell_fall", "fall_transition")
                    lines += table(delay, "delay_5x5", slews, loads, grids[edge], edge, "delay", 1e9)
                    lines += table(transition, "delay_5x5", slews, loads, grids[edge], edge,
                                   "slew", 1e9)
                lines.append("      }")
                lines += ["      internal_power () {", f'        related_pin : "{arc.related}";']
                for edge in arc.edges:
                    lines += table(f"{edge}_power", "energy_5x5", slews, loads, grids[edge], edge,
                                   "energy", 1e12)
                lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


def library_text(entry, groups, loads):
    name = f"{LIBRARY}_{entry.name}"
    head = f"""/* {name}.lib    generated by fulcrum/characterise.py from build/extracted */

library ({name}) {{
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : {entry.temp:g};
  nom_voltage : {entry.vdd:g};
  operating_conditions ({entry.name}) {{
    process : 1;
    temperature : {entry.temp:g};
    voltage : {entry.vdd:g};
  }}
  default_operating_conditions : {entry.name};
  lu_table_template (delay_5x5) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("{numbers(SLEWS, 1e9)}");
    index_2 ("{numbers(loads, 1e12)}");
  }}
  power_lut_template (energy_5x5) {{
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("{numbers(SLEWS, 1e9)}");
    index_2 ("{numbers(loads, 1e12)}");
  }}
"""
    body = "\n".join(line for group in groups for line in group)
    return head + body + "\n}\n"


# ----------------------------------------------------------------------------
# One corner
# ----------------------------------------------------------------------------

def load_cells(names, extracted, views):
    """Descriptions, netlists and LEF areas of the cells, checked to exist."""
    cells = []
    for name in names:
        description = cell_description.load(ROOT / "cells" / name / f"{name}.toml")
        netlist = Path(extracted) / f"{name}.spice"
        if not netlist.is_file():
            raise CharacteriseError(f"missing extracted netlist {netlist}; run signoff extract")
        cells.append((description, netlist, lef_area(Path(views) / "lef" / f"{name}.lef")))
    return cells


def ratio_of(description):
    """Division ratio of a divider cell, from the toml [divider] table."""
    path = ROOT / "cells" / description.cell / f"{description.cell}.toml"
    with open(path, "rb") as stream:
        table = tomllib.load(stream)
    return table.get("divider", {}).get("ratio")


def characterise_corner(corner_name, names, extracted, views, work, config=SIGNOFF):
    """Write the corner's Liberty file; return its path."""
    try:
        entry = corners.corner(corner_name)
    except KeyError as error:
        raise CharacteriseError(str(error.args[0])) from None
    cells = load_cells(names, extracted, views)
    starts = start_states(config)
    fixtures = [Fixture(description, starts.get(description.cell, {}))
                for description, _, _ in cells]
    if LOAD_CELL not in [d.cell for d, _, _ in cells]:
        raise CharacteriseError(f"{LOAD_CELL} must be characterised: its input sets the load axis")
    session = Session(Path(work) / corner_name,
                      deck(entry, fixtures, [netlist for _, netlist, _ in cells]))
    try:
        corner = Corner(entry, fixtures, session)

        # load axis from one INV_X1 input
        unit = corner.fixtures[LOAD_CELL]
        wave, probes, rise_at, fall_at = static_run(corner, unit, LOAD_PIN, {}, SLEWS[STATED[0]],
                                                    1e-15, unit.outputs()[0])
        unit_load = charge(wave["time"], wave[probes[3]], rise_at, fall_at) / entry.vdd
        unit_load = round(unit_load * 1e16) * 1e-16
        if unit_load <= 0:
            raise CharacteriseError(f"{LOAD_CELL} input capacitance reads {unit_load:.3g} F")
        loads = tuple(step * unit_load for step in LOAD_STEPS)

        groups = []
        for description, _, area in cells:
            fixture = corner.fixtures[description.cell]
            if not description.arcs:
                result = {"leakage": {(): corner.leakage_power(fixture, {})}, "arcs": []}
            elif description.statetable:
                ratio = ratio_of(description)
                if not ratio:
                    raise CharacteriseError(f"{description.cell} has a state table but no "
                                            f"[divider] ratio")
                result = characterise_clocked(corner, fixture, loads, ratio)
            else:
                result = characterise_static(corner, fixture, loads)
            result.update(vdd=entry.vdd, loads=loads)
            groups.append(cell_group(description, result, area))
    finally:
        session.close()

    out = Path(views) / "lib" / f"{LIBRARY}_{corner_name}.lib"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(library_text(entry, groups, loads))
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="Liberty views of the extracted cells")
    parser.add_argument("--corners", nargs="+", default=list(corners.CI_CORNERS))
    parser.add_argument("--cells", nargs="+", default=list(CELLS))
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--views", default="build/views")
    parser.add_argument("--work", default="build/characterise")
    args = parser.parse_args(argv)
    for name in args.corners:
        if name not in corners.CORNERS:
            print(f"characterise: unknown corner {name!r}; known: {', '.join(corners.CORNERS)}",
                  file=sys.stderr)
            return 2

    failed = False
    with ProcessPoolExecutor(max_workers=len(args.corners)) as pool:
        jobs = {name: pool.submit(characterise_corner, name, args.cells, args.extracted,
                                  args.views, args.work) for name in args.corners}
        for name, job in jobs.items():
            try:
                print(f"characterise: wrote {job.result()}")
            except (CharacteriseError, spice.SpiceError, ValueError, OSError) as error:
                print(f"characterise: {name}: {error}", file=sys.stderr)
                failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
