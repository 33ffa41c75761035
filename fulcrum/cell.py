# ============================================================================
# cell.py    reader of the cell description TOML
# ============================================================================

import re
import tomllib
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

CLASSES    = ("core", "welltap", "spacer")
DIRECTIONS = ("input", "output", "inout")
USES       = ("signal", "clock", "power", "ground")
ARC_TYPES  = ("combinational", "rising_edge", "falling_edge")
SENSES     = ("positive_unate", "negative_unate", "non_unate")
EDGES      = ("rise", "fall")


class Port(NamedTuple):
    name:      str
    direction: str
    use:       str
    function:  str = ""


class Arc(NamedTuple):
    pin:     str
    related: str
    type:    str
    edges:   tuple
    sense:   str = ""
    at_edge: int = 0


class StateTable(NamedTuple):
    inputs: tuple
    nodes:  tuple
    rows:   tuple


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

    def port(self, name):
        """The port called name, or None."""
        for port in self.ports:
            if port.name == name:
                return port
        return None


def _require(table, key, kind, where):
    if key not in table:
        raise ValueError(f"{where}: missing key '{key}'")
    value = table[key]
    if not isinstance(value, kind):
        raise ValueError(f"{where}: '{key}' must be a {kind.__name__}, not {value!r}")
    return value


def _choice(value, allowed, key, where):
    if value not in allowed:
        raise ValueError(f"{where}: unknown {key} '{value}' (expected {', '.join(allowed)})")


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
    for index, entry in enumerate(table.get("port", [])):
        port_where = f"{where} port {index + 1}"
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

    statetable = _statetable(table.get("statetable"), where)
    names = {port.name for port in ports} | set(statetable.nodes if statetable else ())
    arcs = [_arc(entry, index, ports, where) for index, entry in enumerate(table.get("arc", []))]
    for port in ports:
        unknown = set(FUNCTION_NAME.findall(port.function)) - names
        if unknown:
            raise ValueError(f"{where} port {port.name}: function names unknown "
                             f"{', '.join(sorted(unknown))}")

    return Cell(name, cls, hardened, function, state_nodes, exempt, ports, arcs, statetable)


FUNCTION_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


def _statetable(entry, where):
    if entry is None:
        return None
    where = f"{where} statetable"
    inputs = _require(entry, "inputs", list, where)
    nodes = _require(entry, "nodes", list, where)
    rows = _require(entry, "rows", list, where)
    for row in rows:
        fields = row.split(":") if isinstance(row, str) else []
        if len(fields) != 3 or [len(fields[0].split()), len(fields[1].split()),
                                len(fields[2].split())] != [len(inputs), len(nodes), len(nodes)]:
            raise ValueError(f"{where}: row {row!r} does not fit {len(inputs)} inputs "
                             f"and {len(nodes)} nodes")
    return StateTable(tuple(inputs), tuple(nodes), tuple(rows))


def _arc(entry, index, ports, where):
    where = f"{where} arc {index + 1}"
    pin = _require(entry, "pin", str, where)
    related = _require(entry, "related", str, where)
    kind = _require(entry, "type", str, where)
    edges = _require(entry, "edges", list, where)
    _choice(kind, ARC_TYPES, "type", where)
    for edge in edges:
        _choice(edge, EDGES, "edge", where)
    by_name = {port.name: port for port in ports}
    if by_name.get(pin, Port("", "", "")).direction != "output":
        raise ValueError(f"{where}: pin '{pin}' is not an output of the cell")
    if by_name.get(related, Port("", "", "")).direction != "input":
        raise ValueError(f"{where}: related pin '{related}' is not an input of the cell")
    sense = entry.get("sense", "")
    if kind == "combinational":
        _choice(sense, SENSES, "sense", where)
        at_edge = 0
    else:
        at_edge = _require(entry, "at_edge", int, where)
        if at_edge < 1:
            raise ValueError(f"{where}: at_edge counts edges from 1, not {at_edge}")
    return Arc(pin, related, kind, tuple(edges), sense, at_edge)
