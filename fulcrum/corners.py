# ============================================================================
# corners.py    process corners of the studies outside sign-off
# ============================================================================
#
# The two CI corners are locked in signoff/fulcrum.limits.toml, and signoff
# writes their model headers itself.  The sizer, the form study and the kit
# comparison also run the three corners of make corners, so they write
# their own headers with the same kit libraries.

import os
from dataclasses import dataclass
from pathlib import Path

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float
    rc:      str
    f_rated: float
    f_floor: float = 0.5e9


#                 name               process  vdd   temp  rc     f_rated
CORNERS = {c.name: c for c in (
    Corner("typ_1p20V_25C",   "tt",    1.20,  25,  "typ", 3.0e9),
    Corner("slow_1p08V_125C", "ss",    1.08, 125,  "wcs", 1.5e9),
    Corner("fast_1p32V_m40C", "ff",    1.32, -40,  "bcs", 3.0e9),
    Corner("sf_1p20V_25C",    "sf",    1.20,  25,  "typ", 3.0e9),
    Corner("fs_1p20V_25C",    "fs",    1.20,  25,  "typ", 3.0e9),
)}

CI_CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")


def corner(name):
    """The corner called name; an unknown name raises KeyError with the known ones."""
    try:
        return CORNERS[name]
    except KeyError:
        raise KeyError(f"unknown corner {name!r}; known: {', '.join(CORNERS)}") from None


def header(entry):
    """Model header of a corner, as the lines of a SPICE include file."""
    process = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}
    diode = {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff", "sf": "dio_tt", "fs": "dio_tt"}
    lines = [
        f"* {entry.name}",
        f".lib {MODELS / 'cornerMOSlv.lib'} {process[entry.process]}",
        f".lib {MODELS / 'cornerMOShv.lib'} {process[entry.process]}",
        f".lib {MODELS / 'cornerRES.lib'} res_{entry.rc}",
        f".lib {MODELS / 'cornerCAP.lib'} cap_{entry.rc}",
        f".lib {MODELS / 'cornerHBT.lib'} hbt_typ",
        f".lib {MODELS / 'cornerDIO.lib'} {diode[entry.process]}",
        f".temp {entry.temp}",
        f".param vdd={entry.vdd}",
    ]
    return "\n".join(lines) + "\n"


def write_header(entry, folder):
    """Write the header of a corner into folder; return its path."""
    path = Path(folder) / f"header_{entry.name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(header(entry))
    return path
