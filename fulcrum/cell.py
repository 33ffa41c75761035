# ============================================================================
# cell.py    reader of the cell description TOML
# ============================================================================

import tomllib
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

CLASSES    = ("core", "welltap", "spacer")
DIRECTIONS = ("input", "output", "inout")
USES       = ("signal", "clock", "power", "ground")


class Port(NamedTuple):
    name:      str
    direction: str
    use:       str


@dataclass
class Cell:
    cell:        str
    cls:         str
    hardened:    bool
    function:    str
    state_nodes: list[str]
    exempt:      list[tuple[str, str]]
    ports:       list[Port]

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
        ports.append(Port(port_name, direction, use))
    if not ports:
        raise ValueError(f"{where}: missing key 'port' (no ports described)")

    return Cell(name, cls, hardened, function, state_nodes, exempt, ports)
