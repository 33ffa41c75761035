#!/usr/bin/env python3
# ============================================================================
# c4m_trial.py    trial of the c4m flexcell generator on the row
# ============================================================================

import collections
import importlib
import importlib.metadata
import os
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from fulcrum import template

# ----------------------------------------------------------------------------
# Packages and canvases
# ----------------------------------------------------------------------------

# pdkmaster alone is a poor test because pdkmaster-io-klayout leaves a
# namespace package behind once PDKMaster is removed, so pdkmaster.design is
# imported instead.
PACKAGES = {
    "pdkmaster.design":  "PDKMaster==0.12.1",
    "c4m.flexcell":      "c4m-flexcell==0.4.7",
    "c4m.pdk.ihpsg13g2": "c4m-pdk-ihpsg13g2==0.1.3",
}

KIT_RAIL_WIDTH = 1.12               # stdcellcanvas of c4m-pdk-ihpsg13g2
KIT_NWELL_Y    = 2.66
MIN_WIDTH      = 0.78               # nmos_min_w and pmos_min_w of the kit

# name, rail width, NWell edge (None is the kit's own canvas)
CANVASES = [
    ("native",          None,                None),
    ("row_kit_rails",   KIT_RAIL_WIDTH,      template.NWELL_Y),
    ("row_wide_rails",  0.86,                template.NWELL_Y),
    ("row_rails",       template.RAIL_WIDTH, template.NWELL_Y),
    ("row_rails_kitnw", template.RAIL_WIDTH, KIT_NWELL_Y),
]

CELL    = "inv_x1"
RUN_DRC = "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"

# ----------------------------------------------------------------------------
# Steps
# ----------------------------------------------------------------------------

def install():
    missing = []
    for module, distribution in PACKAGES.items():
        try:
            importlib.import_module(module)
        except ImportError:
            missing.append(distribution)
    if missing:
        pip = [sys.executable, "-m", "pip", "install", "--quiet", "--root-user-action=ignore"]
        subprocess.run([*pip, *missing])
        importlib.invalidate_caches()

    for module in PACKAGES:
        try:
            importlib.import_module(module)
        except ImportError as error:
            return f"{module} not importable ({error})"
    return None


def make_canvas(rails, nwell):
    from c4m.flexcell import StdCellCanvas
    from c4m.pdk import ihpsg13g2 as kit

    if rails is None:
        return kit.stdcellcanvas
    return StdCellCanvas(
        tech=kit.tech,
        nmos=kit.tech.primitives["sg13g2_lv_nmos"], nmos_min_w=MIN_WIDTH,
        pmos=kit.tech.primitives["sg13g2_lv_pmos"], pmos_min_w=MIN_WIDTH,
        cell_height=template.ROW_HEIGHT, cell_horplacement_grid=template.SITE_WIDTH,
        m1_vssrail_width=rails, m1_vddrail_width=rails, well_edge_height=nwell,
    )


def draw(name, canvas, gds):
    from c4m.flexcell import StdCellFactory
    from c4m.pdk import ihpsg13g2 as kit
    from pdkmaster.design.library import RoutingGaugeLibrary
    from pdkmaster.io.klayout import export2db

    library = RoutingGaugeLibrary(name=name, tech=kit.tech, routinggauge=canvas.routinggauge)
    factory = StdCellFactory(
        lib=library, cktfab=kit.cktfab, layoutfab=kit.layoutfab, canvas=canvas,
    )
    cell = factory.inv(drive=1)
    layout = export2db(
        cell, gds_layers=kit.gds_layers, textgds_layers=kit.textgds_layers,
        add_pin_label=True,
    )
    layout.write(str(gds))
    box = cell.layout.boundary
    return box.right - box.left, box.top - box.bottom


def drc(gds, run_dir):
    script = Path(os.environ.get("PDK_ROOT", "")) / RUN_DRC
    if not script.is_file():
        raise RuntimeError(f"no run_drc.py under PDK_ROOT ({script})")
    shutil.rmtree(run_dir, ignore_errors=True)

    # A lone cell always fails the fill density rules (AFil.g, GFil.g, M2.j
    # and up), so the density deck is left out with --no_density.
    command = [
        sys.executable, str(script), f"--path={gds}", f"--topcell={CELL}",
        f"--run_dir={run_dir}", "--no_density",
    ]
    with open(run_dir.with_suffix(".log"), "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)

    reports = list(run_dir.glob("*.lyrdb"))
    if result.returncode not in (0, 1) or len(reports) != 1:
        raise RuntimeError(f"run_drc.py exit {result.returncode}, {len(reports)} reports")
    items = ET.parse(reports[0]).getroot().iter("item")
    counts = collections.Counter(item.findtext("category").strip("'") for item in items)
    if result.returncode != (1 if counts else 0):
        raise RuntimeError(f"run_drc.py exit {result.returncode} disagrees with its report")
    return counts

# ----------------------------------------------------------------------------
# Trial
# ----------------------------------------------------------------------------

def main():
    output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/c4m_trial").resolve()
    output.mkdir(parents=True, exist_ok=True)
    missing = install()

    if not missing:
        for distribution in PACKAGES.values():
            name = distribution.split("==")[0]
            print(f"{name:<20} {importlib.metadata.version(name)}")
        print()

    rows     = []
    failures = 0
    for name, rails, nwell in CANVASES:
        pitch = None if rails is None else template.SITE_WIDTH
        size  = "-"
        step  = "install"
        try:
            if missing:
                raise RuntimeError(missing)
            step   = "canvas"
            canvas = make_canvas(rails, nwell)

            # The canvas keeps rail width and NWell edge private, so they are
            # read back from it to show what it actually holds.
            pitch  = canvas.routinggauge.pingrid_pitch
            rails  = canvas._m1_vddrail_width
            nwell  = canvas._well_edge_height

            step   = "draw"
            width, height = draw(name, canvas, output / f"{name}.gds")
            size   = f"{width:.2f} x {height:.2f}"
            step   = "DRC"
            counts = drc(output / f"{name}.gds", output / f"drc_{name}")
            result = ", ".join(f"{rule} {n}" for rule, n in sorted(counts.items())) or "clean"
        except Exception as error:
            failures += 1
            reason = type(error).__name__ + (f": {error}" if str(error) else "")
            result = f"FAILED {step}: {reason}"
        rows.append((name, pitch, rails, nwell, size, result))

    print(f"{'canvas':<16} {'pitch':>5} {'rails':>5} {'NWell':>5}  {'W x H (um)':<12} DRC violations (no density)")
    for name, *values, size, result in rows:
        pitch, rails, nwell = ("-" if v is None else f"{v:.2f}" for v in values)
        print(f"{name:<16} {pitch:>5} {rails:>5} {nwell:>5}  {size:<12} {result}")

    sys.exit(1 if failures else 0)


if __name__ == "__main__":
    main()
