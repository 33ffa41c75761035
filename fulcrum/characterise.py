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
CELLS    = ("INV_X1", "TAP", "DIV3_WN", "DIV23", "TFF_R")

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
SWING_STEPS  = (1, 2, 3, 4, 6, 8, 12, 16)   # unit loads tried on a dynamic divider's output
SWING_SHARE  = 0.1            # a finished swing comes this close to each rail
SWING_CYCLES = 2              # output periods judged after PROOF_SETTLE

CLOCK_EDGE_MARGIN = 0.8       # the block's buffered clock must stay inside the proven edge

BISECT_STEPS     = 7
BISECT_STOP      = 1e-12
SEARCH_WIDTH     = 0.99 * BISECT_STOP * 2 ** BISECT_STEPS   # a bracket the steps close
SEARCH_WALKS     = 3
GUIDED_WIDTH     = SEARCH_WIDTH / 4    # a bracket about the flip of a neighbouring point
CONSTRAINT_SHORT = 0.3        # every constraint must fail this share short of its value
NEAR_ZERO        = 2 * BISECT_STOP / CONSTRAINT_SHORT   # below it 30 % short is unresolved
PULSE_FLOOR      = 2e-12
COMMAND_WAIT     = 120        # seconds a single ngspice command may take

# static flip-flop runs
FLOP_RELEASE = 0.2e-9         # clear released, 50 % time
FLOP_START   = 0.5e-9         # first clock edge, 50 % time
JUDGE_PHASE  = 0.5e-9         # clock phases of the runs that judge a state
LEAKAGE_READ = 0.1e-9         # read this long before the hold ends
PIN_DELAY    = 0.1e-9         # data edge after a clock edge's ramp, for pin capacitance

LOAD_CELL = "INV_X1"
LOAD_PIN  = "A"

EDGES_IN_ORDER = ("rise", "fall")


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
    """ngspice in pipe mode with the corner's circuits loaded once, one
    circuit a cell, so that each run solves its own cell alone."""

    def __init__(self, folder, decks, wait=None):
        self.folder = Path(folder)
        self.wait = wait
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(spice.spiceinit())
        if isinstance(decks, str):
            decks = {"fixtures": decks}
        self.titles = {}
        for name, text in decks.items():
            (self.folder / f"{name}.sp").write_text(text)
            self.titles[name] = text.splitlines()[0].strip()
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
            self.command("set wr_singlescale", "set wr_vecnames",
                         *[f"source {name}.sp" for name in decks])
        except spice.SpiceError:
            self.close()
            raise

        # setcirc numbers the circuits from the last one loaded
        self.circuits = {name: len(decks) - k for k, name in enumerate(decks)}
        self.current = list(decks)[-1]

    def note(self, text):
        """A line of the session log that is no command."""
        self.log.write(f"* {text}\n")
        self.log.flush()

    def select(self, name):
        """Make the circuit called name the one that runs."""
        if name == self.current:
            return
        if name not in self.circuits:
            raise spice.SpiceError(f"no circuit {name} in {self.folder}")
        printed = self.command(f"setcirc {self.circuits[name]}")
        if self.titles[name].lower() not in printed.lower():
            raise spice.SpiceError(f"setcirc {self.circuits[name]} did not select "
                                   f"{self.titles[name]!r} in {self.folder}")
        self.current = name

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
            wait = COMMAND_WAIT if self.wait is None else self.wait
            ready, _, _ = select.select([descriptor], [], [], wait)
            if not ready:
                raise spice.SpiceError(f"ngspice gave no answer for {wait} s "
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
    netlist:     object = None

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


def deck(entry, fixture):
    """A cell's own circuit: models, its netlist and its fixture."""
    if fixture.netlist is None:
        raise CharacteriseError(f"{fixture.description.cell}: no netlist for its fixture")
    text = [f"* {fixture.description.cell} characterisation at {entry.name}",
            corners.header(entry).rstrip(),
            f".include {Path(fixture.netlist).resolve()}",
            *fixture.lines(entry.vdd)]
    starts = [f"v(x{fixture.name}.{node.lower()})={level(value, entry.vdd):.6g}"
              for node, value in fixture.start.items()]
    if starts:
        text.append(".ic " + " ".join(starts))
    text += [".option klu method=gear reltol=1e-4", ".end"]
    return "\n".join(text) + "\n"


def decks(entry, fixtures):
    """Circuits of a corner's session, by fixture name."""
    return {fixture.name: deck(entry, fixture) for fixture in fixtures}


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
        self.unit_load = None

    def held_low(self, fixture):
        """Every input of the fixture back to a constant low."""
        return [f"alter @{fixture.source(pin)}[pwl] = {pwl([(0, 0), (1, 0)])}"
                for pin in fixture.inputs()]

    def transient(self, fixture, setup, stop, probes):
        """Run one transient of the fixture's circuit after the alter lines of
        setup; return its columns."""
        self.runs += 1
        name = f"run{self.runs:04d}.txt"
        self.session.select(fixture.name)
        self.session.command(*self.held_low(fixture), *setup,
                             f"tran 1p {stop:.6g} 0 {MAX_STEP:.3g}",
                             f"wrdata {name} {' '.join(probes)}",
                             "destroy all")
        return spice.read_wrdata(self.session.folder / name, ["time", *probes])

    def operating_point(self, fixture, setup, currents):
        self.session.select(fixture.name)
        printed = self.session.command(*self.held_low(fixture), *setup, "op",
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
        currents = self.operating_point(fixture, setup, list(sources))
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
    wave = corner.transient(fixture, setup, stop, probes)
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
        arcs.append((arc, picked, SLEWS, load_axis))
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


def held(fixture, side, vdd):
    """Alter lines that hold the pins of side at their levels."""
    return [f"alter @{fixture.source(pin)}[pwl] = {pwl([(0, value * vdd), (1, value * vdd)])}"
            for pin, value in (side or {}).items()]


def modes_of(description):
    """(side levels, ratio, mode level) of each mode of a divider; one mode,
    with no side level, when the ratio is fixed."""
    divider_table = description.divider
    if divider_table is None:
        raise CharacteriseError(f"{description.cell} has no [divider] table")
    pin = divider_table.mode_pin()
    if pin is None:
        return [({}, divider_table.ratio, None)]
    return [({pin: int(level == "high")}, ratio, level)
            for level, ratio in sorted(divider_table.modes[pin].items())]


def clocked_points(corner, fixture, measured, slew, load, side=None, mode=None):
    """Delay, slew, energy and pin charge of each edge arc of measured at one
    grid point, from one run in the mode of level mode that passes the
    clock edge of every arc."""
    vdd = corner.vdd
    if not measured:
        raise CharacteriseError(f"{fixture.description.cell}: a run with no arc to measure")
    clock, out = measured[0].related, measured[0].pin
    if any((arc.related, arc.pin) != (clock, out) for arc in measured):
        raise CharacteriseError(f"the arcs of one run must share their pins, not "
                                f"{', '.join(f'{arc.related}->{arc.pin}' for arc in measured)}")
    at_edges = [arc.edge_in(mode) for arc in measured]
    start_level = level(fixture.start.get(clock, "0"), vdd)
    points, starts = clock_points(start_level, max(at_edges) + TAIL_EDGES, slew, CLOCK_PHASE, vdd)
    stop = starts[max(at_edges) - 1] + (TAIL_EDGES + 1) * CLOCK_PHASE
    setup = [f"alter @{fixture.source(clock)}[pwl] = {pwl(points)}",
             f"alter {fixture.load(out)} = {load:.6g}", *held(fixture, side, vdd)]
    probes = [f"v({fixture.node(clock)})", f"v({fixture.node(out)})",
              f"i({fixture.supply})", f"i({fixture.source(clock)})"]
    wave = corner.transient(fixture, setup, stop, probes)
    time = wave["time"]
    related, output, supply, driver = (wave[p] for p in probes)

    found = []
    for arc, at_edge in zip(measured, at_edges):
        related_rising = arc.type == "rising_edge"
        at = starts[at_edge - 1]
        after = points[2 * at_edge][1]
        if (after > points[2 * at_edge - 1][1]) != related_rising:
            raise CharacteriseError(f"edge {at_edge} of {clock} from its start level is not "
                                    f"a {arc.type.split('_')[0]} edge")
        out_rising = arc.edges[0] == "rise"
        delay, transition = delay_and_slew(time, related, output, vdd, related_rising,
                                           out_rising, at)
        if delay > 2 * CLOCK_PHASE:
            raise CharacteriseError(f"{arc.pin} moves {delay * 1e12:.0f} ps after edge {at_edge} "
                                    f"of {clock}, past the next edge of the same sense")
        window = at + CLOCK_PHASE
        out_start = float(np.interp(at, time, output))
        out_end = float(np.interp(window, time, output))
        found.append({"delay": delay, "slew": transition, "at": at, "stop": window,
                      "out_start": out_start,
                      "supply": corner.vdd * charge(time, supply, at, window),
                      "settled": -float(np.interp(window, time, supply)),
                      "load_swing": out_end - out_start,
                      "done": (out_end > HIGH * vdd) if out_rising else (out_end < LOW * vdd),
                      "pin_charge": abs(charge(time, driver, at, window))})
    return found


def clocked_point(corner, fixture, arc, slew, load, side=None, mode=None):
    """One edge arc at one grid point, from a run of its own."""
    return clocked_points(corner, fixture, [arc], slew, load, side, mode)[0]


def divides_with_edge(corner, fixture, ratio, slew, load, side=None):
    """True when the cell divides its clock by exactly ratio at f_rated with
    clock edges of the given slew and the pins of side held."""
    period = 1 / corner.entry.f_rated
    clock, out = fixture.description.clock(), fixture.outputs()[0]
    start_level = level(fixture.start.get(clock, "0"), corner.vdd)
    edges = 2 * ratio * (PROOF_SETTLE + PROOF_CYCLES + 1)
    points, starts = clock_points(start_level, edges, slew, period / 2, corner.vdd)
    setup = [f"alter @{fixture.source(clock)}[pwl] = {pwl(points)}",
             f"alter {fixture.load(out)} = {load:.6g}", *held(fixture, side, corner.vdd)]
    probes = [f"v({fixture.node(out)})"]
    wave = corner.transient(fixture, setup, starts[-1] + period / 2, probes)
    first_rise = 0 if start_level < corner.vdd / 2 else 1
    reference = divider.Clock(period=period, edge=slew * SLEW_TO_RAMP, first=starts[first_rise])
    window = reference.rising(ratio * PROOF_SETTLE + 1)[-1]
    ok, _ = divider.divides(wave["time"], wave[probes[0]], reference, ratio, window,
                            PROOF_CYCLES, corner.vdd)
    return ok


def slowest_clock_edge(corner, fixture, ratio, load, side=None):
    """Slowest clock edge, from a fixed list of shares of half a period, at
    which the cell still divides at f_rated."""
    half = 0.5 / corner.entry.f_rated
    for share in PROOF_SHARES:
        slew = round(share * half / SLEW_TO_RAMP, 12)
        if divides_with_edge(corner, fixture, ratio, slew, load, side):
            return slew
    mode = f" with {when(tuple(side.items()))}" if side else ""
    raise CharacteriseError(f"{fixture.description.cell} does not divide at f_rated{mode} "
                            f"with any clock edge tried")


def clock_axis(limit):
    """Five clock slews from 10 ps up to the clock's max_transition, all but
    the last in 0.1 ps steps."""
    if limit <= SLEWS[0]:
        raise CharacteriseError(f"clock max_transition {limit * 1e12:.1f} ps is not above "
                                f"the axis' first point")
    axis = np.geomspace(SLEWS[0], limit, 5)
    axis[:-1] = np.round(axis[:-1] * 1e13) * 1e-13
    if np.any(np.diff(axis) <= 0):
        raise CharacteriseError(f"clock max_transition {limit * 1e12:.2f} ps leaves no room "
                                f"for five distinct slews")
    return tuple(float(value) for value in axis)


def finishes_swing(corner, fixture, ratio, slew, load, side=None):
    """True when the cell, clocked at f_rated with edges of the given slew and
    the pins of side held, divides by ratio into load and its output comes
    within SWING_SHARE of each rail in every output period judged."""
    period = 1 / corner.entry.f_rated
    clock, out = fixture.description.clock(), fixture.outputs()[0]
    start_level = level(fixture.start.get(clock, "0"), corner.vdd)
    edges = 2 * ratio * (PROOF_SETTLE + SWING_CYCLES + 2)
    points, starts = clock_points(start_level, edges, slew, period / 2, corner.vdd)
    stop = starts[-1] + period / 2
    setup = [f"alter @{fixture.source(clock)}[pwl] = {pwl(points)}",
             f"alter {fixture.load(out)} = {load:.6g}", *held(fixture, side, corner.vdd)]
    probes = [f"v({fixture.node(out)})"]
    wave = corner.transient(fixture, setup, stop, probes)
    first_rise = 0 if start_level < corner.vdd / 2 else 1
    reference = divider.Clock(period=period, edge=slew * SLEW_TO_RAMP, first=starts[first_rise])
    window = reference.rising(ratio * PROOF_SETTLE + 1)[-1]
    ok, _ = divider.divides(wave["time"], wave[probes[0]], reference, ratio, window,
                            SWING_CYCLES, corner.vdd)
    return ok and swing_finished(wave["time"], wave[probes[0]], corner.vdd, window, stop,
                                 SWING_CYCLES)


def swing_finished(time, out, vdd, start, stop, cycles):
    """True when out, in each of cycles periods between its rises through
    VDD/2 from start to stop, comes within SWING_SHARE of VDD and of ground."""
    if len(time) < 2 or len(time) != len(out):
        raise CharacteriseError(f"a waveform of {len(time)} times and {len(out)} values "
                                f"can't be judged")
    if not np.all(np.isfinite(out)):
        raise CharacteriseError("the output waveform holds values that are not numbers")
    if time[-1] < stop * (1 - 1e-9):
        raise CharacteriseError(f"the run ends at {time[-1]:.4g} s, before the end of its "
                                f"window at {stop:.4g} s")
    rises = divider.crossings(time, out, vdd / 2)
    rises = rises[(rises >= start) & (rises <= stop)]
    if len(rises) < cycles + 1:
        return False
    for left, right in zip(rises[:cycles], rises[1:cycles + 1]):
        span = (time >= left) & (time <= right)
        if out[span].max() < (1 - SWING_SHARE) * vdd or out[span].min() > SWING_SHARE * vdd:
            return False
    return True


def swing_end(finishes, cases, steps=SWING_STEPS):
    """Largest of steps up to which every case finishes its swing;
    finishes(case, step) judges one case at one step."""
    end = None
    for step in steps:
        if not all(finishes(case, step) for case in cases):
            break
        end = step
    if end is None:
        raise CharacteriseError(f"the output does not finish its swing at {steps[0]} unit "
                                f"load{'s' if steps[0] != 1 else ''}")
    return end


def swing_loads(unit, end):
    """Five loads from one unit to end units, geometric, all but the last in
    0.1 fF steps."""
    if not unit > 0:
        raise CharacteriseError(f"a unit load of {unit:.3g} F gives no load axis")
    axis = np.geomspace(unit, end * unit, len(LOAD_STEPS))
    axis[:-1] = np.round(axis[:-1] * 1e16) * 1e-16
    if np.any(np.diff(axis) <= 0):
        raise CharacteriseError(f"an output that finishes its swing only up to {end} unit "
                                f"load{'s' if end != 1 else ''} leaves no room for "
                                f"{len(LOAD_STEPS)} distinct loads")
    return tuple(float(value) for value in axis)


def output_loads(corner, fixture, modes, slews):
    """Load axis of a dynamic divider's output, up to the largest step of
    SWING_STEPS at which it finishes its swing at f_rated in every mode and
    at both ends of the clock axis."""

    # Only the two ends of the clock axis are run.  The slow end limits
    # DIV23 and the fast end DIV3_WN at the typical corner, so neither can
    # be left out.
    cases = [(slew, side, ratio) for slew in (slews[-1], slews[0]) for side, ratio, _ in modes]

    def finishes(case, step):
        slew, side, ratio = case
        return finishes_swing(corner, fixture, ratio, slew, step * corner.unit_load, side)

    end = swing_end(finishes, cases)
    corner.session.note(f"{fixture.description.cell}: the output finishes its swing at f_rated "
                        f"up to {end} unit loads")
    return swing_loads(corner.unit_load, end)


def clock_limit(slowest_edges):
    """max_transition of a divider's clock: the margin times the slowest edge
    proven in every mode."""
    if not slowest_edges:
        raise CharacteriseError("no mode proved a clock edge")
    return CLOCK_EDGE_MARGIN * min(slowest_edges)


def divider_slews(slowest_edges):
    """max_transition of a divider's clock and the slew axis that ends at it."""
    limit = clock_limit(slowest_edges)
    return limit, clock_axis(limit)


def mode_point(found, energies):
    """A grid entry from the points of each mode: the delay and slew of the
    slower mode and the larger energy."""
    entry = found[slowest({mode: point["delay"] for mode, point in found.items()})]
    return {"delay": entry["delay"], "slew": entry["slew"], "energy": max(energies.values())}


def characterise_clocked(corner, fixture):
    """Edge arcs, pin capacitance, leakage, constraints and the clock slew
    and output load axes of a dynamic divider; each arc takes the slower of
    its modes."""
    description = fixture.description
    clock = description.clock()
    modes = modes_of(description)
    edges = [slowest_clock_edge(corner, fixture, ratio, corner.unit_load, side)
             for side, ratio, _ in modes]
    limit, slews = divider_slews(edges)
    loads = output_loads(corner, fixture, modes, slews)

    # with the clock held, the dynamic nodes do not hold and the operating
    # point depends on the input levels alone
    inputs = [clock] + [pin for pin in fixture.inputs() if pin != clock]
    leakage = {}
    for number in range(2 ** len(inputs)):
        levels = {pin: (number >> k) & 1 for k, pin in enumerate(inputs)}
        leakage[tuple(levels.items())] = corner.leakage_power(fixture, levels)

    # The energy of an edge is what the supply delivers from the start of the
    # clock edge to the end of its phase, less the current that the state
    # entered settles to over that time and less the load's CV2 on a rise.
    # The settled current is read at the end of the phase with the first
    # load and stands in for leakage, because a clocked state draws 0 to
    # 126 uA at tt, unlike the operating point with the clock held.
    # Each grid point takes the delay and slew of the mode whose delay is the
    # larger there, and the larger energy of the two modes.
    measured = {}

    def measure(slew, load, mode):
        if (slew, load, mode) not in measured:
            side = next(side for side, _, level_name in modes if level_name == mode)
            measured[slew, load, mode] = clocked_points(corner, fixture, description.arcs,
                                                        slew, load, side, mode)
        return measured[slew, load, mode]

    arcs = []
    pin_charge = {"rise": [], "fall": []}
    for index, arc in enumerate(description.arcs):
        edge = arc.edges[0]
        grid = {}
        for i, slew in enumerate(slews):
            baselines = {}
            for j, load in enumerate(loads):
                found = {mode: measure(slew, load, mode)[index] for _, _, mode in modes}
                for mode, entry in found.items():
                    if mode not in baselines:
                        if not entry["done"]:
                            raise CharacteriseError(f"{description.cell} {arc.pin} has not "
                                                    f"settled one phase after the edge at the "
                                                    f"first load")
                        baselines[mode] = entry["settled"]
                energies = {}
                for mode, entry in found.items():
                    energies[mode] = entry["supply"] - baselines[mode] * CLOCK_PHASE * corner.vdd
                    if edge == "rise":
                        energies[mode] -= load * corner.vdd * entry["load_swing"]
                grid[i, j] = {edge: mode_point(found, energies)}
                if (i, j) == STATED:
                    slower = slowest({mode: entry["delay"] for mode, entry in found.items()})
                    pin_charge["rise" if arc.type == "rising_edge" else "fall"].append(
                        found[slower]["pin_charge"])
        arcs.append((arc, {edge: grid}, slews, loads))
    capacitance = {clock: {edge: float(np.mean(values)) / corner.vdd
                           for edge, values in pin_charge.items()}}

    # Data pins: capacitance, and constraints against the clock over the
    # clock's slew axis and the pin's own.  A mode pin has no delay table, so
    # its limit stays at the datasheet point.
    max_transition = {clock: limit}
    constraints = {}
    for entry in description.constraints:
        capacitance[entry.pin] = divider_pin_capacitance(corner, fixture, entry.pin)
        max_transition[entry.pin] = SLEWS[STATED[0]]
        for edge in EDGES_IN_ORDER:
            tables = constraint_tables(
                slews, pin_axis(max_transition[entry.pin]),
                lambda clock_slew, pin_slew, guess, width, entry=entry, edge=edge:
                divider_constraints(corner, fixture, entry, edge, clock_slew, pin_slew, guess,
                                    width))
            for kind, table in tables.items():
                constraints.setdefault((entry.pin, kind), {})[edge] = table
    return {"arcs": arcs, "capacitance": capacitance, "leakage": leakage,
            "constraints": constraints, "pulses": {},
            "max_transition": max_transition}


# ----------------------------------------------------------------------------
# Constraint search
# ----------------------------------------------------------------------------

def short_of(value):
    """The value 30 % short of a constraint, on the failing side."""
    return value - CONSTRAINT_SHORT * abs(value)


def centred(limit):
    """The value whose 30 %-short point lies as far below the limit as the
    value lies above it."""
    if limit == 0:
        raise CharacteriseError("a limit of 0 s leaves no room to fail 30 % short of it")
    return limit / (1 - CONSTRAINT_SHORT / 2 * math.copysign(1, limit))


def search_constraint(passes, guess, floor=None, what="constraint", note=None,
                      width=SEARCH_WIDTH):
    """Value of a constraint that passes above its limit, with the limit
    found by bisection and the value checked to pass and to fail 30 % short
    of it.

    The bisection starts from a bracket of width around guess, which its
    steps close to the 1 ps stop; the bracket is first moved by its own
    width, at most SEARCH_WALKS times, until its ends differ.
    """
    cache = {}

    def judged(value):
        key = round(value * 1e16)
        if key not in cache:
            cache[key] = bool(passes(value))
        return cache[key]

    if not 0 < width <= SEARCH_WIDTH:
        raise CharacteriseError(f"{what}: a bracket of {width * 1e12:.3g} ps is outside the "
                                f"search's range")
    failing = guess - width / 2
    if floor is not None:
        failing = max(failing, floor)
    passing = failing + width
    for _ in range(SEARCH_WALKS):
        if not judged(passing):
            failing, passing = passing, passing + width
        elif judged(failing) and (floor is None or failing > floor):
            passing = failing
            failing = passing - width if floor is None else max(passing - width, floor)
        else:
            break
    try:
        limit = bisect_constraint(judged, passing, failing)
    except CharacteriseError as error:
        raise CharacteriseError(f"{what}: {error}") from None

    # The limit lies within the 1 ps stop of the first failure, where another
    # simulator's settings can land on either side, so the value written is
    # the one whose 30 %-short point fails by as much as the value passes.
    # Within NEAR_ZERO of 0 s that point lies inside two stops of the limit,
    # where no run can decide it, so the value is then one stop past the
    # limit and the 30 %-short run is only reported.
    near_zero = abs(limit) < NEAR_ZERO
    value = round((limit + BISECT_STOP) * 1e15) * 1e-15 if near_zero else centred(limit)
    if not judged(value):
        raise CharacteriseError(f"{what}: the cell fails at {value * 1e12:.1f} ps, above its "
                                f"limit {limit * 1e12:.1f} ps")
    disturbed = not judged(short_of(value))
    if not disturbed and not near_zero:
        raise CharacteriseError(f"{what}: the cell still works at "
                                f"{short_of(value) * 1e12:.1f} ps, 30 % short of "
                                f"{value * 1e12:.1f} ps")
    if note:
        state = "fails" if disturbed else "still works"
        where = f" (within {NEAR_ZERO * 1e12:.2f} ps of 0 s)" if near_zero else ""
        note(f"{what}: limit {limit * 1e12:.2f} ps, written {value * 1e12:.2f} ps{where}, "
             f"{state} at {short_of(value) * 1e12:.2f} ps, {len(cache)} points judged")
    return value


def worst_constraint(values):
    """The largest of the values found under different side states, each
    of which passes above its own limit."""
    if not values:
        raise CharacteriseError("no side state gave a constraint")
    return max(values.values())


# ----------------------------------------------------------------------------
# Constraint tables
# ----------------------------------------------------------------------------

@dataclass
class ConstraintTable:
    """One constraint over the related pin's transitions (rows, index_1) and
    the constrained pin's (columns, index_2)."""

    related:     tuple
    constrained: tuple
    values:      dict = field(default_factory=dict)     # (row, column) -> s

    @property
    def shape(self):
        return len(self.related), len(self.constrained)

    def at(self, row, column):
        if (row, column) not in self.values:
            raise CharacteriseError(f"a constraint table of {self.shape[0]} by {self.shape[1]} "
                                    f"has no entry ({row + 1}, {column + 1})")
        return self.values[row, column]


@dataclass
class WidthTable:
    """A minimum pulse width over the pin's own transition (index_1)."""

    slews:  tuple
    values: dict = field(default_factory=dict)     # index -> s

    @property
    def shape(self):
        return (len(self.slews),)

    def at(self, index):
        if index not in self.values:
            raise CharacteriseError(f"a pulse width table of {len(self.slews)} transitions "
                                    f"has no entry {index + 1}")
        return self.values[index]


def pin_axis(limit):
    """Transitions of a constrained pin: the library's slews below its
    max_transition, and the max_transition itself."""
    if not limit > SLEWS[0]:
        raise CharacteriseError(f"a max_transition of {limit * 1e12:.1f} ps is not above the "
                                f"first axis point, {SLEWS[0] * 1e12:.0f} ps")
    return tuple(slew for slew in SLEWS if slew < limit * (1 - 1e-9)) + (limit,)


# A setup or recovery passes for changes that arrive at least its value
# before the clock edge, a hold or removal for those at least its value after.
BEFORE_EDGE = ("setup", "recovery")


def flip_arrival(found):
    """Arrival after the clock edge about which a pair of constraints flips,
    from their values: the mean of the arrivals that each value names."""
    if not found:
        raise CharacteriseError("no constraint to place the next search")
    arrivals = [-value if kind.startswith(BEFORE_EDGE) else value
                for kind, value in found.items()]
    return sum(arrivals) / len(arrivals)


def pair_search(kinds, before, after, guess, width, what, note):
    """Values of the constraints kinds of one pin: a setup or recovery
    passes where before(arrival) holds for a change that value before the
    edge, a hold or removal where after(arrival) holds for one that value
    after it.  Both start from a bracket of width about the arrival guess."""
    found = {}
    for kind in kinds:
        if kind.startswith(BEFORE_EDGE):
            found[kind] = search_constraint(lambda value: before(-value), -guess,
                                            what=f"{what} {kind}", note=note, width=width)
        else:
            found[kind] = search_constraint(lambda value: after(value), guess,
                                            what=f"{what} {kind}", note=note, width=width)
    return found


def constraint_tables(related, constrained, find):
    """Tables of the constraints that find(related_slew, constrained_slew,
    guess, width) returns as {kind: value}, searched at every grid point.
    The first point starts from a wide bracket about 0 s; every other one
    from a narrower bracket about the flip of the point above it, or at the
    top of a column about that of the column before."""
    tables = {}
    flips = {}
    for column, pin_slew in enumerate(constrained):
        for row, clock_slew in enumerate(related):
            near = (row - 1, column) if row else (row, column - 1)
            if near in flips:
                found = find(clock_slew, pin_slew, flips[near], GUIDED_WIDTH)
            else:
                found = find(clock_slew, pin_slew, 0.0, SEARCH_WIDTH)
            for kind, value in found.items():
                table = tables.setdefault(kind, ConstraintTable(tuple(related),
                                                                tuple(constrained)))
                table.values[row, column] = value
            flips[row, column] = flip_arrival(found)
    return tables


# ----------------------------------------------------------------------------
# Divider constraints
# ----------------------------------------------------------------------------

def toggles(start, middles, slew, vdd, turn_back=False):
    """PWL points of a pin that starts at level start (0 or 1) and changes at
    each of the 50 % times middles; a middle given as (time, slew) has an
    edge of its own.

    Edges may not overlap, unless turn_back is set: then an edge that begins
    before the one before it has ended turns that one back where their
    straight ramps meet, so the pulse between them stops at the height it
    reached and still crosses 50 % at both middles.  Only a whole edge can
    be turned back."""
    value = start * vdd
    points = [(0.0, value)]
    whole = None                  # (begin, ramp) of the last edge, if not turned back
    for middle in middles:
        middle, edge = middle if isinstance(middle, tuple) else (middle, slew)
        ramp = edge * SLEW_TO_RAMP
        begin = middle - ramp / 2
        if begin < points[-1][0] - 1e-15:
            if not turn_back or whole is None or middle <= whole[0] + whole[1] / 2:
                raise CharacteriseError(f"the edge at {middle * 1e12:.1f} ps overlaps the one "
                                        f"before it")
            # both ramps as shares of the swing from their starts, equal where they meet
            before, length = whole
            meet = (1 + before / length + begin / ramp) / (1 / length + 1 / ramp)
            share = (meet - before) / length
            points[-1] = (meet, (vdd - value) + (2 * value - vdd) * share)
            points.append((meet, points[-1][1]))
            whole = None
        else:
            points.append((begin, value))
            whole = (begin, ramp)
        value = vdd - value
        points.append((begin + ramp, value))
    return points


def divider_clock(corner, fixture, edges, slew):
    """PWL points and edge start times of a divider's clock at CLOCK_PHASE,
    from its start level."""
    clock = fixture.description.clock()
    start = level(fixture.start.get(clock, "0"), corner.vdd)
    return clock_points(start, edges, slew, CLOCK_PHASE, corner.vdd)


def divider_run(corner, fixture, pin, start, change, slew, edges, pin_slew):
    """A divider clocked at CLOCK_PHASE with clock edges of slew from its
    start state, with pin starting at level start and changing at the 50 %
    time change with an edge of pin_slew."""
    vdd = corner.vdd
    clock, out = fixture.description.clock(), fixture.outputs()[0]
    points, starts = divider_clock(corner, fixture, edges, slew)
    setup = [f"alter @{fixture.source(clock)}[pwl] = {pwl(points)}",
             f"alter @{fixture.source(pin)}[pwl] = "
             f"{pwl(toggles(start, [change], pin_slew, vdd))}",
             f"alter {fixture.load(out)} = {corner.unit_load:.6g}"]
    probes = [f"v({fixture.node(out)})"]
    wave = corner.transient(fixture, setup, starts[-1] + CLOCK_PHASE, probes)
    return wave, probes, starts


def output_period(time, out, vdd, after, phase):
    """Clock periods between the first rise of out after time after and the
    next one; None when either rise is missing."""
    rises = divider.crossings(time, out, vdd / 2, rising=True)
    rises = rises[rises > after]
    if len(rises) < 2:
        return None
    return (rises[1] - rises[0]) / (2 * phase), rises[0]


def arrival_runs(run):
    """run(arrival) kept by arrival to the femtosecond, so that the searches
    of a pair of constraints share the runs at the arrivals both try."""
    found = {}

    def cached(arrival):
        key = round(arrival * 1e15)
        if key not in found:
            found[key] = run(arrival)
        return found[key]

    return cached


def mode_change_periods(corner, fixture, entry, edge, clock_slew, pin_slew):
    """Output period, in clock periods, that the state sampled at the clock
    edge of a mode pin starts, as a function of the pin's arrival after that
    edge (50 % to 50 %, negative before it); the pin rises or falls with an
    edge of pin_slew, and every clock edge has clock_slew.  Also returns the
    ratios before and after the change."""
    description = fixture.description
    vdd = corner.vdd
    ramp = clock_slew * SLEW_TO_RAMP
    pin = entry.pin
    modes = description.divider.modes.get(pin)
    if not modes:
        raise CharacteriseError(f"{description.cell}: constrained pin {pin} is not the mode "
                                f"pin of [divider] modes")
    before, after = ("low", "high") if edge == "rise" else ("high", "low")
    sampled = entry.edge_in(before)
    edges = sampled - 1 + 2 * max(modes.values()) + 1
    what = (f"{description.cell} {pin} {edge}, {clock_slew * 1e12:.1f} ps "
            f"{description.clock()}, {pin_slew * 1e12:.1f} ps {pin}")

    points, starts = divider_clock(corner, fixture, edges, clock_slew)
    falling = points[2 * sampled][1] < points[2 * sampled - 1][1]
    for kind in entry.types:
        clock_edge = kind.split("_")[1]
        if falling != (clock_edge == "falling"):
            raise CharacteriseError(f"{what}: edge {sampled} is not a {clock_edge} clock edge")
    middle = starts[sampled - 1] + ramp / 2

    def period(arrival):
        wave, probes, _ = divider_run(corner, fixture, pin, int(before == "high"),
                                      middle + arrival, clock_slew, edges, pin_slew)
        found = output_period(wave["time"], wave[probes[0]], vdd, starts[sampled - 2],
                              CLOCK_PHASE)
        if found is None:
            return None
        periods, first = found
        if first - starts[sampled - 2] > CLOCK_PHASE:
            raise CharacteriseError(f"{what}: the output does not rise at edge {sampled - 1}, "
                                    f"so edge {sampled} is not the one that samples {pin}")
        return periods

    return arrival_runs(period), modes[before], modes[after], what


def divider_constraints(corner, fixture, entry, edge, clock_slew, pin_slew, guess=0.0,
                        width=SEARCH_WIDTH):
    """Setup and hold of a mode pin against the clock edge that samples it,
    for the pin rising or falling, at one clock and one pin slew, judged by
    the output period that the sampled state starts.  Setup passes where the
    new ratio is taken and hold where the old one is kept; both searches
    share their runs, and start from a bracket of width about the arrival
    guess."""
    period, old, new, what = mode_change_periods(corner, fixture, entry, edge, clock_slew,
                                                 pin_slew)

    for kind in entry.types:
        if not kind.startswith(("setup", "hold")):
            raise CharacteriseError(f"{what}: a mode pin has no {kind}")

    def near(arrival, ratio):
        found = period(arrival)
        return found is not None and abs(found - ratio) < 0.25

    return pair_search(entry.types, lambda arrival: near(arrival, new),
                       lambda arrival: near(arrival, old), guess, width, what,
                       corner.session.note)


def divider_pin_capacitance(corner, fixture, pin):
    """Charge over swing of a data pin that changes inside CLK-high phases,
    clear of every clock edge."""
    vdd = corner.vdd
    slew = SLEWS[STATED[0]]
    ramp = slew * SLEW_TO_RAMP
    clock = fixture.description.clock()
    points, starts = divider_clock(corner, fixture, 6, slew)
    rise_at = starts[2] + ramp + PIN_DELAY
    fall_at = starts[4] + ramp + PIN_DELAY
    setup = [f"alter @{fixture.source(clock)}[pwl] = {pwl(points)}",
             f"alter @{fixture.source(pin)}[pwl] = "
             f"{pwl(toggles(0, [rise_at + ramp / 2, fall_at + ramp / 2], slew, vdd))}"]
    probes = [f"i({fixture.source(pin)})"]
    wave = corner.transient(fixture, setup, starts[-1] + CLOCK_PHASE, probes)
    time, current = wave["time"], wave[probes[0]]
    return {"rise": abs(charge(time, current, rise_at, starts[3])) / vdd,
            "fall": abs(charge(time, current, fall_at, starts[5])) / vdd}


# ----------------------------------------------------------------------------
# Static flip-flops
# ----------------------------------------------------------------------------

@dataclass
class FlopPins:
    clock: str
    clear: str
    out:   str


def flop_pins(description):
    """Clock, active-low clear and output of a flip-flop description."""
    flop = description.ff
    if flop is None:
        raise CharacteriseError(f"{description.cell} has no [ff] table")
    clears = cell_description.FUNCTION_NAME.findall(flop.clear)
    if len(clears) != 1 or flop.clear.replace(" ", "") != f"!{clears[0]}":
        raise CharacteriseError(f"{description.cell}: clear {flop.clear!r} is not one "
                                f"active-low pin")
    outputs = [port.name for port in description.ports if port.function == flop.state[0]]
    if len(outputs) != 1:
        raise CharacteriseError(f"{description.cell}: no single output follows {flop.state[0]}")
    return FlopPins(flop.clocked_on, clears[0], outputs[0])


def flop_run(corner, fixture, clock, clear, stop, load, clock_slew=None, clear_slew=None,
             turn_back=False):
    """A flip-flop run: clock and clear as (start level, 50 % times), every
    edge at the stated slew unless given; turn_back lets a pulse shorter
    than its ramps turn back (toggles)."""
    vdd = corner.vdd
    pins = flop_pins(fixture.description)
    stated = SLEWS[STATED[0]]
    setup = [f"alter @{fixture.source(pins.clock)}[pwl] = "
             f"{pwl(toggles(*clock, clock_slew or stated, vdd, turn_back))}",
             f"alter @{fixture.source(pins.clear)}[pwl] = "
             f"{pwl(toggles(*clear, clear_slew or stated, vdd, turn_back))}",
             f"alter {fixture.load(pins.out)} = {load:.6g}"]
    probes = [f"v({fixture.node(pins.clock)})", f"v({fixture.node(pins.clear)})",
              f"v({fixture.node(pins.out)})", f"i({fixture.supply})",
              f"i({fixture.source(pins.clock)})", f"i({fixture.source(pins.clear)})"]
    wave = corner.transient(fixture, setup, stop, probes)
    return [wave["time"], *(wave[p] for p in probes)]


def flop_leakage(corner, fixture):
    """Leakage power in each held state of a flip-flop.

    A held state's supply current still decays after several nanoseconds
    (floating stack nodes settle through leakage alone), so a transient
    cannot read it.  The run below only visits the states; their state
    nodes seed one operating point of a copy of the cell for each state,
    in a deck of its own.
    """
    description = fixture.description
    pins = flop_pins(description)
    vdd = corner.vdd
    hold = JUDGE_PHASE

    # clear low, then released, then the clock toggles the output twice
    clock_edges = [hold, 2 * hold, 4 * hold, 5 * hold, 6 * hold]
    clear_edges = [3 * hold]
    states = [((pins.clock, 0), (pins.clear, 0), (pins.out, 0)),
              ((pins.clock, 1), (pins.clear, 0), (pins.out, 0)),
              None,
              ((pins.clock, 0), (pins.clear, 1), (pins.out, 0)),
              ((pins.clock, 1), (pins.clear, 1), (pins.out, 1)),
              ((pins.clock, 0), (pins.clear, 1), (pins.out, 1)),
              ((pins.clock, 1), (pins.clear, 1), (pins.out, 0))]
    nodes = [f"v(x{fixture.name}.{node.lower()})" for node in description.state_nodes]
    if not nodes:
        raise CharacteriseError(f"{description.cell} lists no state nodes to seed its states")
    setup = [f"alter @{fixture.source(pins.clock)}[pwl] = "
             f"{pwl(toggles(0, clock_edges, SLEWS[STATED[0]], vdd))}",
             f"alter @{fixture.source(pins.clear)}[pwl] = "
             f"{pwl(toggles(0, clear_edges, SLEWS[STATED[0]], vdd))}"]
    probes = [f"v({fixture.node(pins.out)})", *nodes]
    wave = corner.transient(fixture, setup, 7 * hold, probes)
    seeds = {}
    for k, state in enumerate(states):
        if state is None:
            continue
        at = (k + 1) * hold - LEAKAGE_READ
        found = int(np.interp(at, wave["time"], wave[probes[0]]) > vdd / 2)
        if found != dict(state)[pins.out]:
            raise CharacteriseError(f"{description.cell}: {pins.out} reads {found} in "
                                    f"the state {when(state)}")
        seeds[state] = {node: float(np.interp(at, wave["time"], wave[probe]))
                        for node, probe in zip(description.state_nodes, nodes)}
    return seeded_leakage(corner, fixture, seeds)


def seeded_leakage(corner, fixture, seeds):
    """Operating-point leakage of one copy of the cell for each state, its
    state nodes seeded with .nodeset; seeds maps (pin, level) tuples to the
    node voltages."""
    description = fixture.description
    vdd = corner.vdd
    if fixture.netlist is None:
        raise CharacteriseError(f"{description.cell}: no netlist to copy for its leakage")
    inputs, outputs = fixture.inputs(), fixture.outputs()
    text = [f"* leakage of {description.cell} at {corner.entry.name}",
            corners.header(corner.entry).rstrip(),
            f".include {Path(fixture.netlist).resolve()}"]
    prints = []
    for k, (state, nodes) in enumerate(seeds.items()):
        levels = dict(state)
        ports = []
        for port in description.ports:
            if port.use == "power":
                ports.append(f"leak{k}_vdd")
            elif port.use == "ground":
                ports.append("0")
            else:
                ports.append(f"leak{k}_{port.name.lower()}")
        text += [f"xleak{k} {' '.join(ports)} {description.cell}",
                 f"vsup_leak{k} leak{k}_vdd 0 {vdd}"]
        text += [f"vin_leak{k}_{pin.lower()} leak{k}_{pin.lower()} 0 {levels[pin] * vdd}"
                 for pin in inputs]
        text += [f".nodeset v(xleak{k}.{node.lower()})={value:.6g}"
                 for node, value in nodes.items()]
        prints.append([f"i(vsup_leak{k})", *[f"i(vin_leak{k}_{pin.lower()})" for pin in inputs]])
        prints[-1] += [f"v(leak{k}_{pin.lower()})" for pin in outputs if pin in levels]
    text += [".option klu reltol=1e-4", ".control", "op",
             *[f"print {name}" for group in prints for name in group], ".endc", ".end"]
    folder = Path(corner.session.folder) / f"leakage_{description.cell}"
    log = spice.run(folder, "\n".join(text) + "\n")
    values = printed_values(log, [name for group in prints for name in group])

    # a seed that lost its state gives the leakage of another one
    leakage = {}
    for k, ((state, nodes), names) in enumerate(zip(seeds.items(), prints)):
        levels = dict(state)
        for pin in outputs:
            if pin in levels and int(values[f"v(leak{k}_{pin.lower()})"] > vdd / 2) != levels[pin]:
                raise CharacteriseError(f"{description.cell}: the operating point seeded for "
                                        f"{when(state)} settled with {pin} at the other level")
        power = -vdd * values[names[0]]
        power -= sum(levels[pin] * vdd * values[name]
                     for pin, name in zip(inputs, names[1:1 + len(inputs)]))
        leakage[state] = power
    return leakage


def flop_point(corner, fixture, slew, load, leakage):
    """Both edges of the clock-to-output arc at one grid point: the first
    rising edge sets the output and the second clears it."""
    pins = flop_pins(fixture.description)
    vdd = corner.vdd
    ramp = slew * SLEW_TO_RAMP
    phase = ramp + SETTLE
    first = FLOP_START + ramp / 2
    middles = [first, first + phase, first + 2 * phase]
    stop = first - ramp / 2 + 3 * phase
    time, clk, clr, out, supply, clock_current, _ = flop_run(
        corner, fixture, (0, middles), (0, [FLOP_RELEASE]), stop, load, clock_slew=slew)
    result = {}
    pin_charge = {}
    for edge, at, until, rising in (("rise", middles[0], middles[1], True),
                                    ("fall", middles[2], stop + ramp / 2, False)):
        begin = at - ramp / 2
        end = min(until - ramp / 2, time[-1])
        delay, transition = delay_and_slew(time, clk, out, vdd, True, rising, begin)
        entered = ((pins.clock, 1), (pins.clear, 1), (pins.out, int(rising)))
        energy = vdd * charge(time, supply, begin, end) - leakage[entered] * (end - begin)
        if rising:
            energy -= load * vdd ** 2
        result[edge] = {"delay": delay, "slew": transition, "energy": energy}
    pin_charge["rise"] = abs(charge(time, clock_current, middles[0] - ramp / 2,
                                    middles[1] - ramp / 2))
    pin_charge["fall"] = abs(charge(time, clock_current, middles[1] - ramp / 2,
                                    middles[2] - ramp / 2))
    result["pin_charge"] = pin_charge
    return result


def clear_point(corner, fixture, clock_level, slew, load, leakage):
    """The clear arc at one grid point: the output is set by one clock edge,
    the clock left at clock_level, then the clear pin falls and rises."""
    pins = flop_pins(fixture.description)
    vdd = corner.vdd
    ramp = slew * SLEW_TO_RAMP
    clock_edges = [FLOP_START] if clock_level else [FLOP_START, FLOP_START + JUDGE_PHASE]
    fall_at = FLOP_START + 2 * JUDGE_PHASE + ramp / 2
    rise_at = fall_at + ramp + SETTLE
    stop = rise_at + ramp / 2 + SETTLE
    time, clk, clr, out, supply, _, clear_current = flop_run(
        corner, fixture, (0, clock_edges), (0, [FLOP_RELEASE, (fall_at, slew), (rise_at, slew)]),
        stop, load)
    if np.interp(fall_at - ramp / 2, time, out) < HIGH * vdd:
        raise CharacteriseError(f"{fixture.description.cell}: {pins.out} is not set before "
                                f"the clear edge")
    begin, end = fall_at - ramp / 2, rise_at - ramp / 2
    delay, transition = delay_and_slew(time, clr, out, vdd, False, False, begin)
    entered = ((pins.clock, clock_level), (pins.clear, 0), (pins.out, 0))
    energy = vdd * charge(time, supply, begin, end) - leakage[entered] * (end - begin)
    return {"fall": {"delay": delay, "slew": transition, "energy": energy},
            "pin_charge": {"fall": abs(charge(time, clear_current, begin, end)),
                           "rise": abs(charge(time, clear_current, end, time[-1]))}}


def flop_judge(time, out, vdd, moment, level_wanted):
    """True when the output is settled at level_wanted at moment."""
    value = float(np.interp(moment, time, out))
    return value > HIGH * vdd if level_wanted else value < LOW * vdd


def release_outcomes(corner, fixture, clock_slew, clear_slew):
    """What a rising clock edge with clock_slew does when the clear pin is
    released, with an edge of clear_slew, at an arrival after that edge
    (50 % to 50 %, negative before it): "set" when the edge sets the output,
    "clear" when the output stays clear without a glitch, else "neither".
    The edge and the end of the run move out by half the longer ramp."""
    vdd = corner.vdd
    half = max(clock_slew, clear_slew) * SLEW_TO_RAMP / 2
    edge = FLOP_START + JUDGE_PHASE + half

    def outcome(arrival):
        release = edge + arrival
        stop = max(edge, release) + half + JUDGE_PHASE
        time, clk, clr, out, *_ = flop_run(corner, fixture, (0, [edge]), (0, [release]), stop,
                                           corner.unit_load, clock_slew, clear_slew)
        if flop_judge(time, out, vdd, stop, 1):
            return "set"
        after = time >= edge - JUDGE_PHASE / 2
        if flop_judge(time, out, vdd, stop, 0) and out[after].max() < MIDDLE * vdd:
            return "clear"
        return "neither"

    return arrival_runs(outcome)


def clear_constraints(corner, fixture, entry, clock_slew, clear_slew, guess=0.0,
                      width=SEARCH_WIDTH):
    """Recovery and removal of the clear pin at one clock and one clear slew:
    recovery passes where the edge sets the output, removal where it leaves
    the output clear; both share their runs, and start from a bracket of
    width about the arrival guess."""
    outcome = release_outcomes(corner, fixture, clock_slew, clear_slew)
    what = (f"{fixture.description.cell} {entry.pin}, {clock_slew * 1e12:.1f} ps "
            f"{entry.related}, {clear_slew * 1e12:.1f} ps {entry.pin}")
    for kind in entry.types:
        if kind not in ("recovery_rising", "removal_rising"):
            raise CharacteriseError(f"{what}: no {kind} for a clear pin")
    return pair_search(entry.types, lambda arrival: outcome(arrival) == "set",
                       lambda arrival: outcome(arrival) == "clear", guess, width, what,
                       corner.session.note)


def pulse_passes(corner, fixture, pin, pulse_level, width, clock_level, slew):
    """A pulse of width (50 % to 50 %) on pin, both its edges of slew, with
    the clock at clock_level through a clear pulse: a clock pulse must toggle
    the output and a clear pulse must clear it; either way the next clock
    edge must toggle it back, so the flip-flop is left in a whole state.  A
    pulse shorter than its ramps turns back at the height it reached.  Every
    other edge has the stated slew and lies a judging phase clear of the
    pulse's ramps."""
    pins = flop_pins(fixture.description)
    vdd = corner.vdd
    half = slew * SLEW_TO_RAMP / 2
    before = SLEWS[STATED[0]] * SLEW_TO_RAMP     # the check's lead on the edge after it
    set_at = FLOP_START
    phase = JUDGE_PHASE
    if pin == pins.clock and pulse_level == "high":
        opens = set_at + 2 * phase + half
        clock = [set_at, set_at + phase, (opens, slew), (opens + width, slew),
                 opens + width + half + phase]
        check = clock[4] - before
        clear = [FLOP_RELEASE]
    elif pin == pins.clock:
        opens = set_at + phase + half
        clock = [set_at, (opens, slew), (opens + width, slew), opens + width + half + phase,
                 opens + width + half + 2 * phase]
        check = clock[3] - before
        clear = [FLOP_RELEASE]
    else:
        opens = set_at + (1 if clock_level else 2) * phase + half
        clear = [FLOP_RELEASE, (opens, slew), (opens + width, slew)]
        clock = [set_at] if clock_level else [set_at, set_at + phase]
        resume = opens + width + half + phase
        clock += [resume, resume + phase] if clock_level else [resume]
        check = resume - before
    stop = clock[-1] + phase
    time, clk, clr, out, *_ = flop_run(corner, fixture, (0, clock), (0, clear), stop,
                                       corner.unit_load, turn_back=True)
    return flop_judge(time, out, vdd, check, 0) and flop_judge(time, out, vdd, stop, 1)


def characterise_flop(corner, fixture, load_axis):
    """Clock-to-output and clear arcs, pin capacitance, leakage, recovery,
    removal and pulse widths of a static flip-flop."""
    description = fixture.description
    pins = flop_pins(description)
    leakage = flop_leakage(corner, fixture)

    arcs = []
    capacitance = {}
    unit = None
    for arc in description.arcs:
        if arc.type == "rising_edge":
            grid = {(i, j): flop_point(corner, fixture, slew, load, leakage)
                    for i, slew in enumerate(SLEWS) for j, load in enumerate(load_axis)}
            capacitance[arc.related] = {edge: grid[STATED]["pin_charge"][edge] / corner.vdd
                                        for edge in ("rise", "fall")}
            unit = grid[STATED]["rise"]["delay"]
            arcs.append((arc, {edge: grid for edge in arc.edges}, SLEWS, load_axis))
        elif arc.type == "clear":
            stated = {clock_level: clear_point(corner, fixture, clock_level, SLEWS[STATED[0]],
                                               load_axis[STATED[1]], leakage)
                      for clock_level in (0, 1)}
            clock_level = slowest({state: point["fall"]["delay"]
                                   for state, point in stated.items()})
            grid = {(i, j): stated[clock_level] if (i, j) == STATED else
                    clear_point(corner, fixture, clock_level, slew, load, leakage)
                    for i, slew in enumerate(SLEWS) for j, load in enumerate(load_axis)}
            capacitance[arc.related] = {edge: grid[STATED]["pin_charge"][edge] / corner.vdd
                                        for edge in ("rise", "fall")}
            arcs.append((arc, {"fall": grid}, SLEWS, load_axis))
        else:
            raise CharacteriseError(f"{description.cell}: a flip-flop has no "
                                    f"{arc.type} arc")
    if unit is None:
        raise CharacteriseError(f"{description.cell}: a flip-flop needs its clock arc")

    # recovery and removal of the clear pin, over both slew axes
    max_transition = {pins.clock: SLEWS[-1], pins.clear: SLEWS[-1]}
    constraints = {}
    for entry in description.constraints:
        if entry.pin != pins.clear:
            raise CharacteriseError(f"{description.cell}: only the clear pin has a constraint")
        tables = constraint_tables(
            SLEWS, pin_axis(max_transition[pins.clear]),
            lambda clock_slew, clear_slew, guess, width, entry=entry:
            clear_constraints(corner, fixture, entry, clock_slew, clear_slew, guess, width))
        for kind, table in tables.items():
            constraints[entry.pin, kind] = {"rise": table}

    # pulse widths over the pin's own transition up to its max_transition,
    # each slew's search about the width found at the one before; a clear
    # pulse must work in either clock phase
    pulses = {}
    for entry in description.pulses:
        axis = pin_axis(max_transition[entry.pin])
        for pulse_level in entry.levels:
            what = f"{description.cell} {entry.pin} {pulse_level} pulse"
            if entry.pin == pins.clock:
                sides = (0,)
            elif entry.pin == pins.clear and pulse_level == "low":
                sides = (0, 1)
            else:
                raise CharacteriseError(f"{what}: no such pulse is defined")
            table = WidthTable(axis)
            guess = unit
            for index, slew in enumerate(axis):
                found = {side: search_constraint(
                    lambda width, side=side, pulse_level=pulse_level, pin=entry.pin, slew=slew:
                    pulse_passes(corner, fixture, pin, pulse_level, width, side, slew),
                    guess, floor=PULSE_FLOOR,
                    what=f"{what} ({pins.clock} {side}, {slew * 1e12:.1f} ps {entry.pin})",
                    note=corner.session.note) for side in sides}
                table.values[index] = guess = worst_constraint(found)
            pulses[entry.pin, pulse_level] = table

    return {"arcs": arcs, "capacitance": capacitance, "leakage": leakage,
            "constraints": constraints, "pulses": pulses, "max_transition": max_transition}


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


def table_lines(kind, template, index_1, index_2, rows):
    """A table group whose index and rows are already in Liberty units."""
    body = ", \\\n            ".join('"' + numbers(row, 1) + '"' for row in rows)
    return [f"        {kind} ({template}) {{",
            f'          index_1 ("{numbers(index_1, 1)}");',
            f'          index_2 ("{numbers(index_2, 1)}");',
            f"          values ( \\\n            {body} );",
            "        }"]


def table(kind, template, slews, loads, grid, edge, key, scale):
    rows = [[grid[i, j][edge][key] * scale for j in range(len(loads))]
            for i in range(len(slews))]
    return table_lines(kind, template, [slew * 1e9 for slew in slews],
                       [load * 1e12 for load in loads], rows)


def scalar(kind, value):
    return [f"        {kind} (scalar) {{",
            f'          values ("{value * 1e9:.6g}");',
            "        }"]


def template_name(shape):
    """A constraint template by its shape; one index is a pulse width's."""
    if len(shape) == 1:
        return f"width_{shape[0]}"
    return f"constraint_{shape[0]}x{shape[1]}"


def constraint_table(kind, table):
    """A constraint as a scalar or as a table over both pins' transitions."""
    if not isinstance(table, ConstraintTable):
        return scalar(kind, table)
    rows, columns = table.shape
    values = [[table.at(row, column) * 1e9 for column in range(columns)] for row in range(rows)]
    return table_lines(kind, template_name(table.shape), [slew * 1e9 for slew in table.related],
                       [slew * 1e9 for slew in table.constrained], values)


def constraint_shapes(results):
    """Shapes of every constraint and pulse width table of the results, each
    once, sorted."""
    shapes = []
    for result in results:
        tables = [table for by_edge in result.get("constraints", {}).values()
                  for table in by_edge.values()]
        tables += list(result.get("pulses", {}).values())
        for table in tables:
            if isinstance(table, (ConstraintTable, WidthTable)) and table.shape not in shapes:
                shapes.append(table.shape)
    return sorted(shapes)


def template_axis(count):
    """Default transitions of a constraint template; every table gives its own."""
    return SLEWS if count == len(SLEWS) else tuple(np.geomspace(SLEWS[0], SLEWS[-1], count))


def constraint_templates(shapes):
    """A template of each shape; a pulse width's one index is the pin's own
    transition, which Liberty names related_pin_transition."""
    lines = []
    for shape in shapes:
        lines += [f"  lu_table_template ({template_name(shape)}) {{",
                  "    variable_1 : related_pin_transition;"]
        if len(shape) == 2:
            lines.append("    variable_2 : constrained_pin_transition;")
        lines += [f'    index_{k} ("{numbers(template_axis(count), 1e9)}");'
                  for k, count in enumerate(shape, start=1)]
        lines.append("  }")
    return lines


def width_table(kind, table):
    """A pulse width as a scalar or as a table over the pin's transition."""
    if not isinstance(table, WidthTable):
        return scalar(kind, table)
    values = [table.at(index) * 1e9 for index in range(len(table.slews))]
    return [f"        {kind} ({template_name(table.shape)}) {{",
            f'          index_1 ("{numbers(table.slews, 1e9)}");',
            f'          values ("{numbers(values, 1)}");',
            "        }"]


def constraint_groups(description, result, pin):
    """Timing groups of the constraints and pulse widths on an input pin."""
    lines = []
    constraints = result.get("constraints", {})
    for entry in description.constraints:
        if entry.pin != pin:
            continue
        for kind in entry.types:
            values = constraints[pin, kind]
            lines += ["      timing () {",
                      f'        related_pin : "{entry.related}";',
                      f"        timing_type : {kind};"]
            for edge in EDGES_IN_ORDER:
                if edge in values:
                    lines += constraint_table(f"{edge}_constraint", values[edge])
            lines.append("      }")
    pulses = result.get("pulses", {})
    for entry in description.pulses:
        if entry.pin != pin:
            continue
        lines += ["      timing () {",
                  f'        related_pin : "{pin}";',
                  "        timing_type : min_pulse_width;"]
        # a pulse that begins with a rising edge is a high pulse
        for pulse_level, edge in (("high", "rise"), ("low", "fall")):
            if pulse_level in entry.levels:
                lines += width_table(f"{edge}_constraint", pulses[pin, pulse_level])
        lines.append("      }")
    return lines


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
    flop = description.ff
    if flop:
        lines += [f"    ff ({', '.join(flop.state)}) {{",
                  f'      next_state : "{flop.next_state}";',
                  f'      clocked_on : "{flop.clocked_on}";']
        if flop.clear:
            lines.append(f'      clear : "{flop.clear}";')
        lines.append("    }")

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
            lines += constraint_groups(description, result, port.name)
        else:
            lines.append(f'      function : "{port.function}";')
            ends = [loads[-1] for arc, _, _, loads in result["arcs"] if arc.pin == port.name]
            lines.append(f"      max_capacitance : {min(ends or result['loads'][-1:]) * 1e12:.6g};")
            for arc, grids, slews, loads in result["arcs"]:
                if arc.pin != port.name:
                    continue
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


def library_text(entry, groups, loads, shapes=()):
    """Liberty text of a corner: its header, the delay and energy templates,
    a constraint template of each shape, and the cell groups."""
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
    templates = "".join(line + "\n" for line in constraint_templates(shapes))
    body = "\n".join(line for group in groups for line in group)
    return head + templates + body + "\n}\n"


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


def characterise_corner(corner_name, names, extracted, views, work, config=SIGNOFF):
    """Write the corner's Liberty file; return its path."""
    try:
        entry = corners.corner(corner_name)
    except KeyError as error:
        raise CharacteriseError(str(error.args[0])) from None
    cells = load_cells(names, extracted, views)
    starts = start_states(config)
    fixtures = [Fixture(description, starts.get(description.cell, {}), netlist)
                for description, netlist, _ in cells]
    if LOAD_CELL not in [d.cell for d, _, _ in cells]:
        raise CharacteriseError(f"{LOAD_CELL} must be characterised: its input sets the load axis")
    session = Session(Path(work) / corner_name, decks(entry, fixtures))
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
        corner.unit_load = unit_load

        groups = []
        results = []
        for description, _, area in cells:
            fixture = corner.fixtures[description.cell]
            if not description.arcs:
                result = {"leakage": {(): corner.leakage_power(fixture, {})}, "arcs": []}
            elif description.statetable:
                result = characterise_clocked(corner, fixture)
            elif description.ff:
                result = characterise_flop(corner, fixture, loads)
            else:
                result = characterise_static(corner, fixture, loads)
            result.update(vdd=entry.vdd, loads=loads)
            results.append(result)
            groups.append(cell_group(description, result, area))
    finally:
        session.close()

    out = Path(views) / "lib" / f"{LIBRARY}_{corner_name}.lib"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(library_text(entry, groups, loads, constraint_shapes(results)))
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
