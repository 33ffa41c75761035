# ============================================================================
# cell.py    reader of the cell description TOML
# ============================================================================

import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

CLASSES     = ("core", "welltap", "spacer")
DIRECTIONS  = ("input", "output", "inout")
USES        = ("signal", "clock", "power", "ground")
ARC_TYPES   = ("combinational", "rising_edge", "falling_edge", "clear")
SENSES      = ("positive_unate", "negative_unate", "non_unate")
EDGES       = ("rise", "fall")
LEVELS      = ("high", "low")

# values a Liberty state table allows in each part of a row
INPUT_VALUES = ("L", "H", "-", "L/H", "H/L", "R", "F", "~R", "~F")
STATE_VALUES = ("L", "H", "-", "L/H", "H/L")
NEXT_VALUES  = ("L", "H", "-", "L/H", "H/L", "X", "N")

# setup and hold may be taken at either clock edge, because an E-TSPC first
# stage samples its data in the phase before the edge that writes the state
CONSTRAINT_TYPES = ("setup_rising", "hold_rising", "setup_falling", "hold_falling",
                    "recovery_rising", "removal_rising")

KEYS = {
    "cell":       ("cell", "class", "hardened", "function", "kit", "state_nodes", "exempt",
                   "port", "arc", "statetable", "ff", "constraint", "pulse", "divider"),
    "port":       ("name", "direction", "use", "function"),
    "arc":        ("pin", "related", "type", "edges", "sense", "at_edge"),
    "statetable": ("inputs", "nodes", "rows"),
    "ff":         ("state", "clocked_on", "next_state", "clear"),
    "constraint": ("pin", "related", "types", "at_edge"),
    "pulse":      ("pin", "levels"),
    "divider":    ("ratio", "modes"),
}


class Port(NamedTuple):
    name:      str
    direction: str
    use:       str
    function:  str = ""


def _edge_in(entry, level):
    if isinstance(entry.at_edge, dict):
        if level not in entry.at_edge:
            raise ValueError(f"{entry.related} -> {entry.pin} has no at_edge for mode "
                             f"level {level!r}")
        return entry.at_edge[level]
    return entry.at_edge


class Arc(NamedTuple):
    pin:     str
    related: str
    type:    str
    edges:   tuple
    sense:   str = ""
    at_edge: object = 0       # an edge count, or a dict of mode level to edge count

    def edge_in(self, level=None):
        """Clock edge that the arc is measured at, in the mode of that level."""
        return _edge_in(self, level)


class StateTable(NamedTuple):
    inputs: tuple
    nodes:  tuple
    rows:   tuple


class FlipFlop(NamedTuple):
    state:      tuple
    clocked_on: str
    next_state: str
    clear:      str = ""


class Constraint(NamedTuple):
    pin:     str
    related: str
    types:   tuple
    at_edge: object = 0       # for a dynamic cell: the clock edge that samples pin

    def edge_in(self, level=None):
        """Clock edge that samples the pin, starting from the mode of that level."""
        return _edge_in(self, level)


class Pulse(NamedTuple):
    pin:    str
    levels: tuple


class Divider(NamedTuple):
    ratio: int
    modes: dict         # mode pin -> {level: ratio}; empty for a single ratio

    def mode_pin(self):
        return next(iter(self.modes)) if self.modes else None


@dataclass
class Cell:
    cell:        str
    cls:         str
    hardened:    bool
    function:    str
    state_nodes: list[str]
    exempt:      list[tuple[str, str]]
    ports:       list[Port]
    arcs:        list[Arc] = None
    statetable:  StateTable = None
    ff:          FlipFlop = None
    constraints: list[Constraint] = field(default_factory=list)
    pulses:      list[Pulse] = field(default_factory=list)
    divider:     Divider = None

    def port(self, name):
        """The port called name, or None."""
        for port in self.ports:
            if port.name == name:
                return port
        return None

    def clock(self):
        """Name of the one clock input, or None."""
        clocks = [port.name for port in self.ports if port.use == "clock"]
        return clocks[0] if clocks else None


def _require(table, key, kind, where):
    if key not in table:
        raise ValueError(f"{where}: missing key '{key}'")
    value = table[key]
    if not isinstance(value, kind) or (kind is int and isinstance(value, bool)):
        raise ValueError(f"{where}: '{key}' must be a {kind.__name__}, not {value!r}")
    return value


def _choice(value, allowed, key, where):
    if value not in allowed:
        raise ValueError(f"{where}: unknown {key} '{value}' (expected {', '.join(allowed)})")


def _known(table, kind, where):
    if not isinstance(table, dict):
        raise ValueError(f"{where}: expected a table, not {table!r}")
    unknown = sorted(set(table) - set(KEYS[kind]))
    if unknown:
        raise ValueError(f"{where}: unknown key {', '.join(repr(key) for key in unknown)} "
                         f"(expected {', '.join(KEYS[kind])})")


def _names(values, allowed, key, where):
    """A non-empty list of distinct choices."""
    if not isinstance(values, list) or not values:
        raise ValueError(f"{where}: '{key}' must be a non-empty list, not {values!r}")
    for value in values:
        _choice(value, allowed, key.rstrip("s"), where)
    if len(set(values)) != len(values):
        raise ValueError(f"{where}: '{key}' lists an entry twice")
    return tuple(values)


def _list(table, key, where):
    value = table.get(key, [])
    if not isinstance(value, list):
        raise ValueError(f"{where}: '{key}' must be an array of tables, not {value!r}")
    return value


def _pin(by_name, name, direction, role, where):
    port = by_name.get(name)
    if port is None or port.direction != direction:
        raise ValueError(f"{where}: {role} '{name}' is not an {direction} of the cell")
    return port


def load(path):
    """Read and check one cell description."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such cell description")
    try:
        with open(path, "rb") as stream:
            table = tomllib.load(stream)
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: {error}") from None

    # header keys
    where = str(path)
    name = _require(table, "cell", str, where)
    where = f"{path} ({name})"
    _known(table, "cell", where)
    cls = _require(table, "class", str, where)
    _choice(cls, CLASSES, "class", where)
    hardened = _require(table, "hardened", bool, where)
    function = _require(table, "function", str, where)

    # state nodes and exempt pairs
    state_nodes = _require(table, "state_nodes", list, where)
    for node in state_nodes:
        if not isinstance(node, str):
            raise ValueError(f"{where}: state node {node!r} is not a name")
    if len(set(state_nodes)) != len(state_nodes):
        raise ValueError(f"{where}: a state node is listed twice")
    exempt = []
    for pair in _require(table, "exempt", list, where):
        if not (isinstance(pair, list) and len(pair) == 2 and set(pair) <= set(state_nodes)):
            raise ValueError(f"{where}: exempt entry {pair!r} is not a pair of state nodes")
        exempt.append(tuple(pair))

    # ports
    ports = []
    for index, entry in enumerate(_list(table, "port", where)):
        port_where = f"{where} port {index + 1}"
        _known(entry, "port", port_where)
        port_name = _require(entry, "name", str, port_where)
        port_where = f"{where} port {port_name}"
        direction = _require(entry, "direction", str, port_where)
        use = _require(entry, "use", str, port_where)
        _choice(direction, DIRECTIONS, "direction", port_where)
        _choice(use, USES, "use", port_where)
        if any(port.name == port_name for port in ports):
            raise ValueError(f"{where}: duplicate port '{port_name}'")
        port_function = entry.get("function", "")
        if port_function and direction != "output":
            raise ValueError(f"{port_where}: only an output has a function")
        ports.append(Port(port_name, direction, use, port_function))
    if not ports:
        raise ValueError(f"{where}: missing key 'port' (no ports described)")
    by_name = {port.name: port for port in ports}

    # state of a sequential cell
    if "statetable" in table and "ff" in table:
        raise ValueError(f"{where}: a cell has a statetable or an ff group, not both")
    statetable = _statetable(table.get("statetable"), by_name, where)
    ff = _flip_flop(table.get("ff"), by_name, where)
    divider = _divider(table.get("divider"), by_name, where)

    # functions name ports and state
    names = set(by_name) | set(statetable.nodes if statetable else ()) | set(ff.state if ff else ())
    for port in ports:
        unknown = set(FUNCTION_NAME.findall(port.function)) - names
        if unknown:
            raise ValueError(f"{where} port {port.name}: function names unknown "
                             f"{', '.join(sorted(unknown))}")

    # arcs, constraints and pulse widths
    arcs = [_arc(entry, index, by_name, divider, where)
            for index, entry in enumerate(_list(table, "arc", where))]
    constraints = [_constraint(entry, index, by_name, divider, where)
                   for index, entry in enumerate(_list(table, "constraint", where))]
    if statetable:
        for index, arc in enumerate(arcs):
            if arc.type in ("rising_edge", "falling_edge") and not arc.at_edge:
                raise ValueError(f"{where} arc {index + 1}: a dynamic cell's edge arc needs "
                                 f"at_edge, the clock edge it is measured at")
        for index, entry in enumerate(constraints):
            if not entry.at_edge:
                raise ValueError(f"{where} constraint {index + 1}: a dynamic cell's constraint "
                                 f"needs at_edge, the clock edge that samples its pin")
    pulses = [_pulse(entry, index, by_name, where)
              for index, entry in enumerate(_list(table, "pulse", where))]
    for kind, entries in (("constraint", constraints), ("pulse", pulses)):
        pins = [entry.pin for entry in entries]
        if len(set(pins)) != len(pins):
            raise ValueError(f"{where}: two [[{kind}]] entries name the same pin")

    return Cell(name, cls, hardened, function, state_nodes, exempt, ports, arcs, statetable,
                ff, constraints, pulses, divider)


FUNCTION_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


def _statetable(entry, by_name, where):
    if entry is None:
        return None
    where = f"{where} statetable"
    _known(entry, "statetable", where)
    inputs = _require(entry, "inputs", list, where)
    nodes = _require(entry, "nodes", list, where)
    rows = _require(entry, "rows", list, where)

    # names of the inputs and nodes
    for key, names in (("inputs", inputs), ("nodes", nodes)):
        if not names or not all(isinstance(name, str) and FUNCTION_NAME.fullmatch(name)
                                for name in names):
            raise ValueError(f"{where}: '{key}' must be a non-empty list of names, not {names!r}")
        if len(set(names)) != len(names):
            raise ValueError(f"{where}: '{key}' lists a name twice")
    for name in inputs:
        _pin(by_name, name, "input", "state table input", where)
    if set(nodes) & set(by_name):
        raise ValueError(f"{where}: node {sorted(set(nodes) & set(by_name))[0]} has the name "
                         f"of a port")

    # rows: inputs, present nodes and next nodes
    if not rows:
        raise ValueError(f"{where}: 'rows' is empty")
    for row in rows:
        fields = [part.split() for part in row.split(":")] if isinstance(row, str) else []
        if len(fields) != 3 or [len(part) for part in fields] != [len(inputs), len(nodes),
                                                                 len(nodes)]:
            raise ValueError(f"{where}: row {row!r} does not fit {len(inputs)} inputs "
                             f"and {len(nodes)} nodes")
        for part, allowed, role in zip(fields, (INPUT_VALUES, STATE_VALUES, NEXT_VALUES),
                                       ("an input", "a present node", "a next node")):
            wrong = [value for value in part if value not in allowed]
            if wrong:
                raise ValueError(f"{where}: row {row!r} gives {role} the value {wrong[0]!r} "
                                 f"(expected {', '.join(allowed)})")
    return StateTable(tuple(inputs), tuple(nodes), tuple(rows))


def _flip_flop(entry, by_name, where):
    if entry is None:
        return None
    where = f"{where} ff"
    _known(entry, "ff", where)
    state = _require(entry, "state", list, where)
    if (len(state) != 2 or not all(isinstance(node, str) and FUNCTION_NAME.fullmatch(node)
                                   for node in state) or state[0] == state[1]):
        raise ValueError(f"{where}: 'state' must name two distinct nodes, not {state!r}")
    if set(state) & set(by_name):
        raise ValueError(f"{where}: state node {sorted(set(state) & set(by_name))[0]} "
                         f"has the name of a port")
    clocked_on = _require(entry, "clocked_on", str, where)
    next_state = _require(entry, "next_state", str, where)
    clear = entry.get("clear", "")
    if not isinstance(clear, str):
        raise ValueError(f"{where}: 'clear' must be a str, not {clear!r}")
    inputs = {name for name, port in by_name.items() if port.direction == "input"}
    for key, text, allowed in (("clocked_on", clocked_on, inputs),
                               ("next_state", next_state, inputs | set(state)),
                               ("clear", clear, inputs)):
        names = FUNCTION_NAME.findall(text)
        if key != "clear" and not names:
            raise ValueError(f"{where}: '{key}' is empty")
        unknown = set(names) - allowed
        if unknown:
            raise ValueError(f"{where}: '{key}' names {', '.join(sorted(unknown))}, "
                             f"which is not an input" + (" or state node" if key == "next_state"
                                                         else ""))
    return FlipFlop(tuple(state), clocked_on, next_state, clear)


def _divider(entry, by_name, where):
    if entry is None:
        return None
    where = f"{where} divider"
    _known(entry, "divider", where)
    ratio = _require(entry, "ratio", int, where)
    if ratio < 2:
        raise ValueError(f"{where}: ratio {ratio} divides nothing")
    modes = entry.get("modes", {})
    if not isinstance(modes, dict) or len(modes) > 1:
        raise ValueError(f"{where}: 'modes' must be a table of one mode pin, not {modes!r}")
    for pin, levels in modes.items():
        _pin(by_name, pin, "input", "mode pin", where)
        if not isinstance(levels, dict) or sorted(levels) != sorted(LEVELS):
            raise ValueError(f"{where}: mode pin {pin} must give a ratio for each of "
                             f"{', '.join(LEVELS)}, not {levels!r}")
        for level, value in levels.items():
            if not isinstance(value, int) or isinstance(value, bool) or value < 2:
                raise ValueError(f"{where}: mode {pin} {level} has ratio {value!r}, "
                                 f"not a whole number from 2")
    return Divider(ratio, {pin: dict(levels) for pin, levels in modes.items()})


def _arc(entry, index, by_name, divider, where):
    where = f"{where} arc {index + 1}"
    _known(entry, "arc", where)
    pin = _require(entry, "pin", str, where)
    related = _require(entry, "related", str, where)
    kind = _require(entry, "type", str, where)
    edges = _require(entry, "edges", list, where)
    _choice(kind, ARC_TYPES, "type", where)
    for edge in edges:
        _choice(edge, EDGES, "edge", where)
    if not edges or len(set(edges)) != len(edges):
        raise ValueError(f"{where}: 'edges' must list rise, fall or both, once each")
    _pin(by_name, pin, "output", "pin", where)
    _pin(by_name, related, "input", "related pin", where)
    sense = entry.get("sense", "")
    if kind in ("combinational", "clear"):
        _choice(sense, SENSES, "sense", where)
    elif sense:
        raise ValueError(f"{where}: an edge arc has no sense")
    if kind == "clear" and (edges != ["fall"] or sense == "non_unate"):
        raise ValueError(f"{where}: a clear arc only falls the output, and is unate in its pin")
    at_edge = _at_edge(entry, divider, where)
    if at_edge and kind not in ("rising_edge", "falling_edge"):
        raise ValueError(f"{where}: only an edge arc has at_edge")
    return Arc(pin, related, kind, tuple(edges), sense, at_edge)


def _at_edge(entry, divider, where):
    """An edge count, or with [divider] modes a table of one count a mode level."""
    at_edge = entry.get("at_edge", 0)
    modes = divider.modes[divider.mode_pin()] if divider and divider.modes else None
    if isinstance(at_edge, dict):
        if modes is None or sorted(at_edge) != sorted(modes):
            raise ValueError(f"{where}: at_edge {at_edge!r} must give one edge for each mode "
                             f"level of [divider] modes")
        counts = list(at_edge.values())
    elif isinstance(at_edge, int) and not isinstance(at_edge, bool):
        if at_edge and modes is not None:
            raise ValueError(f"{where}: a cell with modes needs at_edge for each mode level")
        counts = [at_edge] if at_edge else []
    else:
        raise ValueError(f"{where}: at_edge must be an edge count, not {at_edge!r}")
    for count in counts:
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise ValueError(f"{where}: at_edge counts edges from 1, not {count!r}")
    return at_edge


def _constraint(entry, index, by_name, divider, where):
    where = f"{where} constraint {index + 1}"
    _known(entry, "constraint", where)
    pin = _require(entry, "pin", str, where)
    related = _require(entry, "related", str, where)
    types = _names(_require(entry, "types", list, where), CONSTRAINT_TYPES, "types", where)
    _pin(by_name, pin, "input", "pin", where)
    if _pin(by_name, related, "input", "related pin", where).use != "clock":
        raise ValueError(f"{where}: related pin '{related}' is not a clock")
    if pin == related:
        raise ValueError(f"{where}: '{pin}' is constrained against itself")
    at_edge = _at_edge(entry, divider, where)
    return Constraint(pin, related, types, at_edge)


def _pulse(entry, index, by_name, where):
    where = f"{where} pulse {index + 1}"
    _known(entry, "pulse", where)
    pin = _require(entry, "pin", str, where)
    _pin(by_name, pin, "input", "pin", where)
    levels = _names(_require(entry, "levels", list, where), LEVELS, "levels", where)
    return Pulse(pin, levels)
