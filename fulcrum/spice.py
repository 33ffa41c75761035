# ============================================================================
# spice.py    ngspice runs in their own folders
# ============================================================================

import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT     = Path(__file__).resolve().parents[1]
OSDI     = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
MAX_STEP = 5e-12
TIMEOUT  = 600

# ngspice prints these on a run that must not be trusted
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|timestep too small|could not find"
                        r"|no such vector|unknown subckt|singular matrix", re.I)


class SpiceError(RuntimeError):
    """A simulation that did not run to its end, or output that can't be read."""


# ----------------------------------------------------------------------------
# Decks and runs
# ----------------------------------------------------------------------------

def spiceinit():
    """Lines of the .spiceinit every run folder gets: one thread, the kit's OSDI models."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in OSDI:
        path = kit / name
        if not path.is_file():
            raise SpiceError(f"missing OSDI model {path}")
        lines.append(f"osdi {path}")
    return "\n".join(lines) + "\n"


def run(folder, deck, timeout=TIMEOUT):
    """Run deck in folder with ngspice; return the log text.  A deck that is
    not text but a runs.Deck runs on a loaded copy of its circuit."""
    if not isinstance(deck, str):
        return deck.run(folder)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "run.sp").write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env,
                              capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise SpiceError("ngspice is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"ngspice ran past {timeout} s in {folder}") from error
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0:
        raise SpiceError(f"ngspice exited {done.returncode} in {folder}:\n{tail(log)}")
    for line in log.splitlines():
        if ERROR_LINE.search(line):
            raise SpiceError(f"ngspice error in {folder}: {line.strip()}")
    return log


def tail(text, lines=12):
    return "\n".join(text.splitlines()[-lines:])


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

def read_wrdata(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays keyed by the names asked for (time first);
    a missing file, a missing column or a garbled number raises SpiceError.
    """
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"missing simulation output {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise SpiceError(f"empty simulation output {path}")
    header = [name.lower() for name in lines[0].split()]
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise SpiceError(f"{path}:{number}: {len(fields)} fields, {len(header)} expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise SpiceError(f"{path}:{number}: not a number: {line.strip()!r}") from error
    if len(rows) < 2:
        raise SpiceError(f"{path}: fewer than two time points")
    data = np.array(rows)
    columns = {}
    for name in names:
        key = name.lower()
        if key not in header:
            raise SpiceError(f"{path}: no column {name}; found {' '.join(header)}")
        columns[name] = data[:, header.index(key)]
    time = columns[names[0]]
    if np.any(np.diff(time) < 0):
        raise SpiceError(f"{path}: time runs backwards")
    return columns
