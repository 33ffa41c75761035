# ============================================================================
# netlist_hash.py    sha256 of extracted netlists, as stamp lines
# ============================================================================

import hashlib
import re
from pathlib import Path

STAMP  = re.compile(r"netlist (\S+) sha256 (\S+)")
DIGEST = re.compile(r"[0-9a-f]{64}")
CELL   = re.compile(r"[A-Za-z][A-Za-z0-9_]*")

# ----------------------------------------------------------------------------
# Hashes and their lines
# ----------------------------------------------------------------------------

def digest(path):
    """sha256 of a netlist file, in hex."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such netlist; make extract writes it")
    return hashlib.sha256(path.read_bytes()).hexdigest()


def line(cell, value):
    return f"netlist {cell} sha256 {value}"


def hashes(cells, extracted, simulated):
    """Hash of each cell's netlist in the folder extracted, by cell.  The
    folder simulated, where the run kept the netlists it simulated, must hold
    the same files."""
    found = {}
    for cell in cells:
        path, own = Path(extracted) / f"{cell}.spice", Path(simulated) / f"{cell}.spice"
        found[cell] = digest(path)
        if not own.is_file():
            raise ValueError(f"{own}: no such netlist; the run did not simulate {cell}")
        if digest(own) != found[cell]:
            raise ValueError(f"{own} differs from {path}: the run simulated another netlist "
                             "than the one extracted; run make extract and the run again")
    if not found:
        raise ValueError("no cell to hash")
    return found


def parse(entries, path):
    """Hashes by cell of (line number, text) pairs, each 'netlist CELL sha256 HEX'."""
    found = {}
    for number, text in entries:
        where = f"{path}:{number}"
        match = STAMP.fullmatch(text.strip())
        if match is None:
            raise ValueError(f"{where}: expected 'netlist CELL sha256 HEX', found {text!r}")
        cell, value = match.groups()
        if not CELL.fullmatch(cell):
            raise ValueError(f"{where}: {cell!r} is not a cell name")
        if not DIGEST.fullmatch(value):
            raise ValueError(f"{where}: the sha256 of {cell} is not 64 hex digits: {value!r}")
        if cell in found:
            raise ValueError(f"{where}: netlist {cell} is named twice")
        found[cell] = value
    if not found:
        raise ValueError(f"{path}: names no netlist hash")
    return found
