# ============================================================================
# test_stream.py    block GDS from a routed DEF and the cell GDS
# ============================================================================

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from fulcrum import template
from fulcrum.layout.layers import LAYERS

ROOT   = Path(__file__).resolve().parents[1]
STREAM = ROOT / "flow" / "stream.py"
CASES  = Path(__file__).parent / "cases"
BLOCK  = CASES / "stream_block.def"
CUT    = CASES / "stream_cut.def"

# name, width and Metal1 box of each test cell
CELLS = {
    "INV_T": (1.44, (0.095, 2.390, 0.700, 2.650)),
    "TAP_T": (0.96, (0.000, 4.730, 0.960, 5.350)),
}

# KLayout's reading of the kit's layer map
METAL2      = (10, 0)
METAL2_TEXT = (10, 25)
METAL3_TEXT = (30, 25)


def draw(folder, name):
    width, box = CELLS[name]
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(*LAYERS["prBoundary"])).insert(db.DBox(0, 0, width, template.ROW_HEIGHT))
    cell.shapes(layout.layer(*LAYERS["Metal1"])).insert(db.DBox(*box))
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def run(def_path, out, gds, env=None):
    command = [sys.executable, str(STREAM), str(def_path), str(out), "--gds", *map(str, gds)]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT, env=env)


def texts(cell, layout, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return {}
    return {shape.text.string: (shape.text.x, shape.text.y) for shape in cell.shapes(index).each(db.Shapes.STexts)}


# ----------------------------------------------------------------------------
# A good block
# ----------------------------------------------------------------------------

def test_cells_are_placed_as_drawn_with_pin_labels_on_metal(tmp_path):
    gds = [draw(tmp_path, name) for name in CELLS]
    out = tmp_path / "block.gds"
    result = run(BLOCK, out, gds)
    assert result.returncode == 0, result.stderr

    layout = db.Layout()
    layout.read(str(out))
    top = layout.cell("case_block")
    assert top is not None

    placed = {layout.cell(inst.cell_index).name: inst.dcplx_trans.disp for inst in top.each_inst()
              if layout.cell(inst.cell_index).name in CELLS}
    assert placed == {"INV_T": db.DVector(1.92, 5.04), "TAP_T": db.DVector(3.36, 5.04)}

    for name, (width, box) in CELLS.items():
        metal1 = db.Region(layout.cell(name).shapes(layout.find_layer(*LAYERS["Metal1"])))
        assert (metal1 ^ db.Region(db.Box(*(round(value * 1000) for value in box)))).is_empty()

    assert texts(top, layout, METAL2_TEXT) == {"A": (2160, 360)}
    assert texts(top, layout, METAL3_TEXT) == {"Y": (6360, 7560)}
    wires = db.Region(top.shapes(layout.find_layer(*METAL2)))
    assert wires.interacting(db.Region(db.Box(2150, 350, 2170, 370))).count() == 1


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_missing_def_fails(tmp_path):
    gds = [draw(tmp_path, name) for name in CELLS]
    result = run(tmp_path / "absent.def", tmp_path / "block.gds", gds)
    assert result.returncode == 1
    assert "routed DEF" in result.stderr and "absent.def does not exist" in result.stderr
    assert not (tmp_path / "block.gds").exists()


def test_cut_def_fails(tmp_path):
    gds = [draw(tmp_path, name) for name in CELLS]
    result = run(CUT, tmp_path / "block.gds", gds)
    assert result.returncode == 1
    assert "is cut off or is not DEF" in result.stderr


def test_missing_cell_gds_fails(tmp_path):
    gds = [draw(tmp_path, "INV_T"), tmp_path / "TAP_T.gds"]
    result = run(BLOCK, tmp_path / "block.gds", gds)
    assert result.returncode == 1
    assert "missing cell GDS" in result.stderr and "TAP_T.gds" in result.stderr
    assert not (tmp_path / "block.gds").exists()


def test_cell_without_gds_fails(tmp_path):
    result = run(BLOCK, tmp_path / "block.gds", [draw(tmp_path, "INV_T")])
    assert result.returncode == 1
    assert "places TAP_T, for which no GDS was given (given: INV_T)" in result.stderr
    assert not (tmp_path / "block.gds").exists()


def test_gds_of_another_cell_fails(tmp_path):
    gds = [draw(tmp_path, name) for name in CELLS]
    renamed = tmp_path / "TAP_X.gds"
    gds[1].rename(renamed)
    result = run(BLOCK, tmp_path / "block.gds", [gds[0], renamed])
    assert result.returncode == 1
    assert "has no top cell TAP_X" in result.stderr


def test_missing_kit_fails(tmp_path):
    gds = [draw(tmp_path, name) for name in CELLS]
    env = {"PATH": "/usr/bin:/bin", "PDK_ROOT": str(tmp_path / "nokit"), "PYTHONPATH": str(ROOT)}
    result = run(BLOCK, tmp_path / "block.gds", gds, env=env)
    assert result.returncode == 1
    assert "missing kit" in result.stderr
    assert not (tmp_path / "block.gds").exists()
