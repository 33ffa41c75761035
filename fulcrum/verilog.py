# ============================================================================
# verilog.py    functional models with typical delays from Liberty
# ============================================================================

import argparse
import os
import re
import sys
from pathlib import Path

from fulcrum import cell as description
from fulcrum import liberty

RULE = "// " + "=" * 76

# One point of every table: the second input transition and the first load,
# which is one INV_X1 input.
SLEW_POINT = 1
LOAD_POINT = 0

EDGES = {"rising_edge": "posedge", "falling_edge": "negedge"}


class ViewError(ValueError):
    """A model or a Liberty cell that cannot make a Verilog view."""


# ----------------------------------------------------------------------------
# Delays
# ----------------------------------------------------------------------------

def point(library, group, kind):
    """(delay, input transition, load) of table kind of a timing group at the
    stated point, or None when the group has no such table."""
    tables = group.subgroups(kind)
    if not tables:
        return None
    if len(tables) > 1:
        raise ViewError(f"{group.where(tables[1].line)}: {kind} given twice in one timing group")
    table = library.table(tables[0])
    if len(table.index_2) <= LOAD_POINT or len(table.index_1) <= SLEW_POINT:
        raise ViewError(f"{table.file}:{table.line}: {kind} needs at least two input "
                        "transitions and one load")
    return (table.at(SLEW_POINT, LOAD_POINT), table.index_1[SLEW_POINT],
            table.index_2[LOAD_POINT])


def ns(value):
    return f"{value:.3f}"


def where_taken(slew, load):
    return f"{ns(slew)} ns input transition, {load * 1000:.1f} fF load"


def paths(library, cell_group, cell):
    """specify lines of every timing group of the cell's output pins, each with
    the set of points its delays were taken at."""
    lines = []
    for pin in liberty.pins(cell_group, "output"):
        for group in liberty.timing(pin):
            source = group.attr("related_pin")
            for name, direction in ((source, "input"), (pin.name, "output")):
                port = cell.port(name)
                if port is None or port.direction != direction:
                    raise ViewError(f"{group.where()}: {name} of {cell_group.name} is no "
                                    f"{direction} of its cell description")

            # Liberty takes a timing group without a type as combinational
            kind = group.attr("timing_type") if group.has("timing_type") else "combinational"
            rise = point(library, group, "cell_rise")
            fall = point(library, group, "cell_fall")
            if rise is None and fall is None:
                raise ViewError(f"{group.where()}: {source} to {pin.name} of "
                                f"{cell_group.name} has neither cell_rise nor cell_fall")
            points = {entry[1:] for entry in (rise, fall) if entry is not None}

            if kind == "combinational":
                if rise is None or fall is None:
                    raise ViewError(f"{group.where()}: combinational arc {source} to "
                                    f"{pin.name} of {cell_group.name} needs cell_rise "
                                    "and cell_fall")
                text = f"({source} => {pin.name}) = ({ns(rise[0])}, {ns(fall[0])});"

            # An edge arc that only raises its output fills both slots with its
            # rise delay, and one that only lowers it with its fall delay, so
            # that no slot holds a figure of another arc.
            elif kind in EDGES:
                if rise is None:
                    data, rise = "1'b0", fall
                elif fall is None:
                    data, fall = "1'b1", rise
                else:
                    data = "1'bx"
                text = (f"({EDGES[kind]} {source} => ({pin.name} : {data})) = "
                        f"({ns(rise[0])}, {ns(fall[0])});")
            else:
                raise ViewError(f"{group.where()}: timing_type {kind} of {cell_group.name} "
                                "has no Verilog path here")
            lines.append((text, points))
    return lines


# ----------------------------------------------------------------------------
# Model text
# ----------------------------------------------------------------------------

def split_banner(text, name, source):
    """Banner lines and the rest of a hand-written model."""
    lines = text.splitlines(keepends=True)
    title = re.compile(rf"// {re.escape(name)}\.v\s+\S")
    if len(lines) < 3 or lines[0].rstrip() != RULE or not title.match(lines[1]) \
            or lines[2].rstrip() != RULE:
        raise ViewError(f"{source}: the model does not begin with its ruled banner")
    return lines[:3], "".join(lines[3:])


def specify_block(lines):
    """specify block of the paths, with the point their delays were taken at."""
    points = set().union(*(taken for _, taken in lines))
    body = []
    if len(points) == 1:
        body.append(f"// typical corner, {where_taken(*points.pop())}")
        body += [text for text, _ in lines]
    else:
        body.append("// typical corner")
        for text, taken in lines:
            body.append(f"{text}  // " + "; ".join(where_taken(*p) for p in sorted(taken)))
    return "    specify\n" + "".join(f"        {line}\n" for line in body) + "    endspecify\n\n"


def view(cell, model, source, library, library_name):
    """Text of the Verilog view of one cell."""
    cell_group = library.cell(cell.cell)
    banner, body = split_banner(model, cell.cell, source)
    note = (f"// Generated by fulcrum/verilog.py from {source} with the\n"
            f"// delays of {library_name}; do not edit.\n")

    lines = paths(library, cell_group, cell)
    if not lines:
        return "".join(banner) + note + body

    ends = [match.start() for match in re.finditer(r"^endmodule\b", body, re.MULTILINE)]
    if len(ends) != 1:
        raise ViewError(f"{source}: expected one endmodule, found {len(ends)}")
    if re.search(r"^\s*specify\b", body, re.MULTILINE):
        raise ViewError(f"{source}: the model already has a specify block")
    block = specify_block(lines)
    return "".join(banner) + note + body[:ends[0]] + block + body[ends[0]:]


def write_views(library_path, cells_folder, out_folder, names):
    library = liberty.read(library_path)
    library_name = Path(library_path).name
    out_folder = Path(out_folder)
    out_folder.mkdir(parents=True, exist_ok=True)
    for name in names:
        folder = Path(cells_folder) / name
        cell = description.load(folder / f"{name}.toml")
        if cell.cell != name:
            raise ViewError(f"{folder / f'{name}.toml'}: describes {cell.cell}, not {name}")
        model_path = folder / f"{name}.v"
        if not model_path.is_file():
            raise ViewError(f"{model_path}: no functional model")
        source = Path(os.path.relpath(model_path)).as_posix()
        text = view(cell, model_path.read_text(), source, library, library_name)
        (out_folder / f"{name}.v").write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Verilog views with typical delays")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--lib", required=True, help="typical Liberty file")
    parser.add_argument("--out", required=True, help="folder of the views")
    parser.add_argument("--cells-folder", default="cells")
    args = parser.parse_args(argv)
    try:
        write_views(args.lib, args.cells_folder, args.out, args.cells)
    except (ValueError, FileNotFoundError) as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
