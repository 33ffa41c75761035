# ============================================================================
# test_lef.py    LEF abstracts written from small test GDS files
# ============================================================================

import random
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from fulcrum import lef, template
from fulcrum.layout.layers import LAYERS, PIN_TEXT

ROOT = Path(__file__).resolve().parents[1]

NAME  = "INV_T"
WIDTH = 1.44

PORTS = [
    ("A",   "input",  "signal"),
    ("Y",   "output", "signal"),
    ("VDD", "inout",  "power"),
    ("VSS", "inout",  "ground"),
]

# layer, label, box of each signal pin
PINS = [
    ("Metal1", "A", (0.140, 2.390, 0.700, 2.650)),
    ("Metal1", "Y", (0.875, 0.550, 1.035, 4.470)),
]

# layer, box of the plain metal
WIRES = [
    ("Metal1", (0.400, 0.000, 0.560, 1.150)),
    ("Metal1", (0.400, 3.550, 0.560, 5.040)),
    ("Metal1", (0.600, 3.350, 0.840, 3.640)),
    ("Via1",   (0.625, 3.400, 0.815, 3.590)),
    ("Metal2", (0.620, 3.300, 0.820, 4.300)),
]

# layer, text, position of labels that are not pin labels
LABELS = [
    ("Metal1", "NX", (0.480, 0.700)),
]


# ----------------------------------------------------------------------------
# Test cells
# ----------------------------------------------------------------------------

def rails(span):
    half = template.RAIL_WIDTH / 2
    return [
        ("Metal1", "VDD", (0.0, template.VDD_Y - half, span, template.VDD_Y + half)),
        ("Metal1", "VSS", (0.0, template.VSS_Y - half, span, template.VSS_Y + half)),
    ]


def draw(path, name=NAME, width=WIDTH, pins=PINS, wires=WIRES, labels=LABELS,
         boundary=True, rail_span=None, reverse=False):
    """Write a one-cell GDS; a pin whose label is None gets no text."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)

    def shapes(layer):
        return top.shapes(layout.layer(*LAYERS[layer]))

    items = []
    if boundary:
        items.append(("prBoundary", db.DBox(0, 0, width, template.ROW_HEIGHT)))
    for layer, label, box in rails(rail_span or width) + pins:
        items.append((layer, db.DBox(*box)))
        items.append((layer + ".pin", db.DBox(*box)))
        if label is not None:
            centre = db.DBox(*box).center()
            items.append((PIN_TEXT[layer], db.DText(label, centre.x, centre.y)))
    for layer, box in wires:
        items.append((layer, db.DBox(*box)))
    for layer, text, (x, y) in labels:
        items.append((PIN_TEXT[layer], db.DText(text, x, y)))

    for layer, item in reversed(items) if reverse else items:
        shapes(layer).insert(item)
    layout.write(str(path))


def describe(path, name=NAME, ports=PORTS):
    lines = [f'cell = "{name}"', 'class = "core"', "hardened = false",
             'function = "Y = !A"', "state_nodes = []", "exempt = []"]
    for port, direction, use in ports:
        lines += ["", "[[port]]", f'name = "{port}"', f'direction = "{direction}"', f'use = "{use}"']
    path.write_text("\n".join(lines) + "\n")


def make(tmp_path, ports=PORTS, **drawing):
    cell_toml = tmp_path / f"{NAME}.toml"
    gds = tmp_path / f"{NAME}.gds"
    describe(cell_toml, ports=ports)
    draw(gds, **drawing)
    return cell_toml, gds


def relabel(old, new):
    return [(layer, new if label == old else label, box) for layer, label, box in PINS]


# ----------------------------------------------------------------------------
# LEF reading
# ----------------------------------------------------------------------------

def lef_pin_rects(text):
    """RECT corners of every PIN, as strings, keyed by pin name."""
    pins, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            current = words[1]
            pins[current] = set()
        elif words == ["END", current]:
            current = None
        elif words[:1] == ["RECT"] and current is not None:
            pins[current].add(tuple(words[1:5]))
    return pins


def klayout_lef(lef_path):
    """The macro layout KLayout's LEF reader makes of lef_path."""
    config = db.LEFDEFReaderConfiguration()
    config.lef_files = [str(lef.tech_lef())]
    config.pin_property_name = "pin"
    options = db.LoadLayoutOptions()
    options.lefdef_config = config
    layout = db.Layout()
    layout.read(str(lef_path), options)
    return layout


def layer_region(layout, top, name):
    for index in layout.layer_indexes():
        if layout.get_info(index).name == name:
            return db.Region(top.begin_shapes_rec(index))
    return db.Region()


def gds_pin_regions(gds):
    """Metal1 pin region of every labelled net in the GDS."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(NAME)
    shapes = db.Region(top.begin_shapes_rec(layout.find_layer(*LAYERS["Metal1.pin"]))).merged()
    texts = db.Texts(top.begin_shapes_rec(layout.find_layer(*LAYERS["Metal1.text"])))
    nets = {}
    for text in texts.each():
        for polygon in shapes.each():
            if polygon.inside(text.position()):
                nets.setdefault(text.string, db.Region()).insert(polygon)
    return layout, top, nets


# ----------------------------------------------------------------------------
# Correct cells
# ----------------------------------------------------------------------------

def test_pin_rects_equal_gds_boxes(tmp_path):
    cell_toml, gds = make(tmp_path)
    out = tmp_path / f"{NAME}.lef"
    lef.write_macro(cell_toml, gds, out)

    expected = {}
    for _, label, box in rails(WIDTH) + PINS:
        expected.setdefault(label, set()).add(tuple(f"{value:.3f}" for value in box))
    assert lef_pin_rects(out.read_text()) == expected

    text = out.read_text()
    order = [line.split()[1] for line in text.splitlines() if line.startswith("  PIN ")]
    assert order == [port for port, _, _ in PORTS]
    assert f"  SIZE {WIDTH:.3f} BY {template.ROW_HEIGHT:.3f} ;" in text
    assert "NX" not in text


def test_klayout_reads_back_the_gds_pins(tmp_path):
    cell_toml, gds = make(tmp_path)
    out = tmp_path / f"{NAME}.lef"
    lef.write_macro(cell_toml, gds, out)

    gds_layout, gds_top, gds_pins = gds_pin_regions(gds)
    lef_layout = klayout_lef(out)
    assert lef_layout.dbu == gds_layout.dbu
    lef_top = lef_layout.cell(NAME)

    # pins by net
    lef_pins = {}
    for index in lef_layout.layer_indexes():
        if lef_layout.get_info(index).name != "Metal1.PIN":
            continue
        for shape in lef_top.shapes(index).each():
            lef_pins.setdefault(shape.property("pin"), db.Region()).insert(shape.polygon)
    assert sorted(lef_pins) == sorted(gds_pins)
    for net, region in gds_pins.items():
        assert (lef_pins[net] ^ region).is_empty(), net

    # obstructions and outline
    def gds_region(layer):
        index = gds_layout.find_layer(*LAYERS[layer])
        return db.Region() if index is None else db.Region(gds_top.begin_shapes_rec(index))

    for layer in ("Metal1", "Metal2"):
        drawn = gds_region(layer) - gds_region(layer + ".pin")
        assert (layer_region(lef_layout, lef_top, layer + ".OBS") ^ drawn).is_empty(), layer
    assert (layer_region(lef_layout, lef_top, "Via1.OBS") ^ gds_region("Via1")).is_empty()
    assert (layer_region(lef_layout, lef_top, "OUTLINE") ^ gds_region("prBoundary")).is_empty()


def test_layer_names_are_the_kit_names(tmp_path):
    cell_toml, gds = make(tmp_path)
    out = tmp_path / f"{NAME}.lef"
    lef.write_macro(cell_toml, gds, out)

    kit = set(re.findall(r"^LAYER\s+(\S+)", lef.tech_lef().read_text(), re.MULTILINE))
    used = set(re.findall(r"LAYER (\S+) ;", out.read_text()))
    assert used == {"Metal1", "Via1", "Metal2"}
    assert used <= kit


def test_missing_tech_lef_names_the_file(tmp_path):
    with pytest.raises(lef.MissingKitFile, match=r"missing kit technology LEF .*nokit/libs\.ref/"):
        lef.tech_lef(tmp_path, kit="nokit")


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(lef.MissingKitFile, match="PDK_ROOT is not set"):
        lef.tech_lef()


def test_installed_tech_lef_is_found():
    assert lef.tech_lef().name == "sg13g2_tech.lef"


def test_output_is_byte_identical(tmp_path):
    cell_toml, gds = make(tmp_path)
    first, second = tmp_path / "first.lef", tmp_path / "second.lef"
    lef.write_macro(cell_toml, gds, first)
    lef.write_macro(cell_toml, gds, second)
    assert first.read_bytes() == second.read_bytes()

    # same cell with its shapes stored in the opposite order
    reordered = tmp_path / "reordered.gds"
    draw(reordered, reverse=True)
    third = tmp_path / "third.lef"
    lef.write_macro(cell_toml, reordered, third)
    assert third.read_bytes() == first.read_bytes()


def test_site_lef(tmp_path):
    out = tmp_path / "site.lef"
    run = subprocess.run([sys.executable, "-m", "fulcrum.lef", "--site", str(out)],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    site = ["SITE FulcrumSite", "  CLASS CORE ;", "  SYMMETRY X Y ;", "  SIZE 0.480 BY 5.040 ;", "END FulcrumSite"]
    lines = out.read_text().splitlines()
    assert lines[0].startswith("# Generated by fulcrum/lef.py")
    start = lines.index("SITE FulcrumSite")
    assert lines[start:start + 5] == site
    assert lines[-1] == "END LIBRARY"


# ----------------------------------------------------------------------------
# Broken cells
# ----------------------------------------------------------------------------

def test_missing_gds(tmp_path):
    cell_toml, gds = make(tmp_path)
    gds.unlink()
    with pytest.raises(lef.MissingGds, match=f"{NAME}: GDS .* does not exist"):
        lef.abstract(cell_toml, gds)

    out = tmp_path / f"{NAME}.lef"
    run = subprocess.run([sys.executable, "-m", "fulcrum.lef", str(cell_toml), str(gds), str(out)],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0
    assert run.stderr.strip().splitlines() == [f"lef: {NAME}: GDS {gds} does not exist"]
    assert not out.exists()


@pytest.mark.parametrize("head", [b"", b"\x00\x06\x00\x02"], ids=["random", "gds_header"])
def test_garbled_gds(tmp_path, head):
    cell_toml, gds = make(tmp_path)
    gds.write_bytes(head + random.Random(7).randbytes(4096))
    with pytest.raises(lef.AbstractError, match=f"{NAME}: .*not a (readable )?GDS file"):
        lef.abstract(cell_toml, gds)


BROKEN = {
    "wrong_net":          ({"pins": relabel("A", "B")}, r"labelled B, which is not a port"),
    "port_without_pin":   ({"ports": PORTS + [("B", "input", "signal")]}, r"port B has no pin shape"),
    "width_off_grid":     ({"width": 1.00}, r"width 1.0 um is not a multiple of the 0.48 um site"),
    "no_boundary":        ({"boundary": False}, r"no prBoundary"),
    "wrong_top_cell":     ({"name": "INV_U"}, r"has no top cell INV_T"),
    "unlabelled_pin":     ({"pins": relabel("A", None)}, r"\(0.140, 2.390\)-\(0.700, 2.650\) has no label"),
    "two_labels":         ({"labels": [("Metal1", "A", (1.000, 2.520))]}, r"carries labels A, Y"),
    "port_label_off_pin": ({"labels": [("Metal1", "Y", (0.480, 0.700))]}, r"label Y .* on no Metal1 pin shape"),
    "short_rail":         ({"rail_span": 0.96}, r"VDD Metal1 pin does not cover the rail"),
}


@pytest.mark.parametrize("changes, message", BROKEN.values(), ids=BROKEN.keys())
def test_broken_cell(tmp_path, changes, message):
    cell_toml, gds = make(tmp_path, **changes)
    with pytest.raises(lef.AbstractError, match=f"^{NAME}: .*{message}"):
        lef.abstract(cell_toml, gds)
