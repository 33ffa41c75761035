#!/usr/bin/env python3
# ============================================================================
# stream.py    routed block DEF merged with the cell GDS
# ============================================================================

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from fulcrum import lef

LAYER_MAP = "libs.tech/klayout/tech/sg13g2.map"

# text layers of Metal1 to TopMetal2, where the kit's map puts pin names
METAL_TEXT = {(8, 25), (10, 25), (30, 25), (50, 25), (67, 25), (126, 25), (134, 25)}


class StreamError(ValueError):
    """A routed DEF or cell GDS that the block GDS cannot be made from."""


# ----------------------------------------------------------------------------
# DEF reading
# ----------------------------------------------------------------------------

def section(text, name):
    """Entries of one DEF section, each without its leading dash."""
    body = re.search(rf"^\s*{name}\s+\d+\s*;(.*?)^\s*END\s+{name}\b", text, re.M | re.S)
    if not body:
        return []
    return [entry.strip()[1:].split() for entry in body[1].split(";") if entry.strip().startswith("-")]


def read_def(path):
    """Design name, instance masters and pin names of a routed DEF."""
    path = Path(path)
    if not path.is_file():
        raise StreamError(f"routed DEF {path} does not exist; run make block first")
    text = path.read_text(errors="replace")
    design = re.search(r"^\s*DESIGN\s+(\S+)\s*;", text, re.M)
    if not design or not re.search(r"^\s*END\s+DESIGN\b", text, re.M):
        raise StreamError(f"{path} is cut off or is not DEF: no DESIGN ... END DESIGN")
    masters = {words[0]: words[1] for words in section(text, "COMPONENTS") if len(words) > 1}
    if not masters:
        raise StreamError(f"{path} places no instance")
    pins = [words[0] for words in section(text, "PINS")]
    return design[1], masters, pins


# ----------------------------------------------------------------------------
# Cell GDS
# ----------------------------------------------------------------------------

def read_cells(paths):
    """Layout and top cell of each cell GDS, by the name of its file, which
    must be the name of its top cell."""
    return {path.stem: lef.read_gds(path.stem, path) for path in map(Path, paths)}


# ----------------------------------------------------------------------------
# Merge
# ----------------------------------------------------------------------------

def stream(def_path, gds_paths, out, lef_paths=(), pdk_root=None):
    """Write the block GDS; returns the top cell's name and instance count."""
    top, masters, pins = read_def(def_path)
    missing = [str(path) for path in gds_paths if not Path(path).is_file()]
    if missing:
        raise StreamError(f"missing cell GDS {', '.join(missing)}; run make gds first")
    cells = read_cells(gds_paths)
    unknown = sorted(set(masters.values()) - set(cells))
    if unknown:
        raise StreamError(f"{def_path} places {', '.join(unknown)}, for which no GDS was "
                          f"given (given: {', '.join(sorted(cells)) or 'none'})")

    # Macros are read as empty ghost cells of the macro's name, which the cell
    # GDS then fill, so every cell keeps its drawn name and shapes.
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = str(lef.kit_file(LAYER_MAP, "layer map", pdk_root))
    config.lef_files = [str(lef.tech_lef(pdk_root).resolve())] + [str(Path(p).resolve()) for p in lef_paths]
    config.read_lef_with_def = False
    config.macro_resolution_mode = 2
    options.lefdef_config = config
    layout = db.Layout()
    layout.read(str(def_path), options)
    if not layout.has_cell(top):
        raise StreamError(f"KLayout read no cell {top} from {def_path}")

    for name in sorted(set(masters.values())):
        source, drawn = cells[name]
        if abs(source.dbu - layout.dbu) > 1e-12:
            raise StreamError(f"{name}: GDS database unit {source.dbu} um differs from the "
                              f"DEF's {layout.dbu} um")
        target = layout.cell(name)
        if target is None:
            raise StreamError(f"KLayout read no instance of {name} from {def_path}")
        target.clear()
        target.copy_tree(drawn)
        target.ghost_cell = False

    texts = [index for index in layout.layer_indexes()
             if (layout.get_info(index).layer, layout.get_info(index).datatype) in METAL_TEXT]
    labelled = {shape.text.string for index in texts
                for shape in layout.cell(top).shapes(index).each(db.Shapes.STexts)}
    if unlabelled := [pin for pin in pins if pin not in labelled]:
        raise StreamError(f"pins without a label on metal: {', '.join(unlabelled)}")

    Path(out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return top, len(masters)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="flow/stream.py",
                                     description="Merge a routed DEF with the cell GDS into the block GDS.")
    parser.add_argument("def_path", metavar="DEF")
    parser.add_argument("out", metavar="OUT_GDS")
    parser.add_argument("--gds", nargs="+", required=True, metavar="CELL_GDS")
    parser.add_argument("--lef", nargs="*", default=[], metavar="CELL_LEF")
    args = parser.parse_args(argv)

    try:
        top, count = stream(args.def_path, args.gds, args.out, args.lef)
    except (ValueError, FileNotFoundError) as error:
        print(f"stream: {error}", file=sys.stderr)
        return 1
    print(f"stream: {args.out}, {top} with {count} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main())
