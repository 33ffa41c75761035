# ============================================================================
# verilog.py    functional models with typical delays from Liberty
# ============================================================================

import argparse
import os
import re
import sys
from pathlib import Path
from typing import NamedTuple

from fulcrum import cell as description
from fulcrum import liberty

RULE = "// " + "=" * 76

# One point of every table: the second input transition and the first load,
# which is one INV_X1 input.  A constraint table is read at the second
# transition of each of its pins.
SLEW_POINT = 1
LOAD_POINT = 0

EDGES = {"rising_edge": "posedge", "falling_edge": "negedge"}

#               output table   data
ASYNCHRONOUS = {"clear":  ("cell_fall", "1'b0"),
                "preset": ("cell_rise", "1'b1")}

#              timing type          check       clock edge
CHECK_TYPES = {"setup_rising":     ("setup",    "posedge"),
               "setup_falling":    ("setup",    "negedge"),
               "hold_rising":      ("hold",     "posedge"),
               "hold_falling":     ("hold",     "negedge"),
               "recovery_rising":  ("recovery", "posedge"),
               "recovery_falling": ("recovery", "negedge"),
               "removal_rising":   ("removal",  "posedge"),
               "removal_falling":  ("removal",  "negedge"),
               "min_pulse_width":  ("width",    "")}

# A rise_constraint holds the check of the pin's rising edge, and of a pulse
# width the high pulse, which begins with that edge.
CONSTRAINT_EDGES = {"rise_constraint": "posedge", "fall_constraint": "negedge"}
PULSE_LEVELS     = {"high": "rise_constraint", "low": "fall_constraint"}

# IEEE 1364 allows a negative limit only in the combined tasks.
#        family       single tasks              combined task
PAIRS = {"setup":    (("setup", "hold"),        "$setuphold"),
         "recovery": (("recovery", "removal"),  "$recrem")}


class ViewError(ValueError):
    """A model or a Liberty cell that cannot make a Verilog view."""


class Check(NamedTuple):
    kind:           str         # setup, hold, recovery, removal or width
    pin:            str
    edge:           str         # posedge or negedge of pin, "" for both
    reference:      str
    reference_edge: str
    value:          float       # ns
    taken:          tuple       # (pin, transition in ns) of each table index
    timing_type:    str
    table:          str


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

            # A clear or preset arc moves its output one way only, so its one
            # delay fills both slots.
            elif kind in ASYNCHRONOUS:
                table, data = ASYNCHRONOUS[kind]
                delay = rise if table == "cell_rise" else fall
                other = fall if table == "cell_rise" else rise
                if delay is None or other is not None:
                    raise ViewError(f"{group.where()}: {kind} arc {source} to {pin.name} of "
                                    f"{cell_group.name} needs {table} and no other delay table")
                edge = asynchronous_edge(group, kind)
                text = (f"({edge} {source} => ({pin.name} +: {data})) = "
                        f"({ns(delay[0])}, {ns(delay[0])});")
            else:
                raise ViewError(f"{group.where()}: timing_type {kind} of {cell_group.name} "
                                "has no Verilog path here")
            lines.append((text, points))
    return lines


def asynchronous_edge(group, kind):
    """Edge of the related pin that starts a clear or preset arc."""
    sense = group.attr("timing_sense") if group.has("timing_sense") else ""
    if sense not in ("positive_unate", "negative_unate"):
        raise ViewError(f"{group.where()}: {kind} arc needs timing_sense positive_unate "
                        f"or negative_unate, not {sense or 'none'}")
    output_rises = ASYNCHRONOUS[kind][0] == "cell_rise"
    return "posedge" if output_rises == (sense == "positive_unate") else "negedge"


# ----------------------------------------------------------------------------
# Timing checks
# ----------------------------------------------------------------------------

def constraint_point(library, group, kind, pin, related):
    """(value, taken) of constraint table kind of a timing group at the stated
    point, or None when the group has no such table.  taken pairs the pin of
    each table index with the transition read there, and is empty for a
    scalar table."""
    tables = group.subgroups(kind)
    if not tables:
        return None
    if len(tables) > 1:
        raise ViewError(f"{group.where(tables[1].line)}: {kind} given twice in one timing group")
    table = library.table(tables[0])
    axes = [axis for axis in (table.index_1, table.index_2) if axis]
    if not axes:
        return table.values[0][0], ()

    template = library.template(tables[0].name)
    pins = {"constrained_pin_transition": pin, "related_pin_transition": related}
    taken = []
    for number, axis in enumerate(axes, start=1):
        key = f"variable_{number}"
        variable = template.attr(key) if template.has(key) else "none"
        if variable not in pins:
            raise ViewError(f"{template.where()}: variable_{number} of {template.name} is "
                            f"{variable}, and a constraint table is read over "
                            "constrained_pin_transition and related_pin_transition")
        if len(axis) <= SLEW_POINT:
            raise ViewError(f"{table.file}:{table.line}: {kind} needs at least two "
                            f"transitions on each index")
        taken.append((pins[variable], axis[SLEW_POINT]))
    if len(axes) == 2:
        return table.at(SLEW_POINT, SLEW_POINT), tuple(taken)
    return table.values[0][SLEW_POINT], tuple(taken)


def checks(library, cell_group, cell):
    """Checks of every constraint table of the cell's input pins."""
    found = []
    for pin in liberty.pins(cell_group, "input"):
        for group in liberty.timing(pin):
            kind = group.attr("timing_type") if group.has("timing_type") else "combinational"
            if kind not in CHECK_TYPES:
                raise ViewError(f"{group.where()}: timing_type {kind} on input {pin.name} of "
                                f"{cell_group.name} has no Verilog check here")
            check, reference_edge = CHECK_TYPES[kind]
            related = group.attr("related_pin") if group.has("related_pin") else pin.name
            if check == "width" and related != pin.name:
                raise ViewError(f"{group.where()}: min_pulse_width of {pin.name} of "
                                f"{cell_group.name} is related to {related}, not to itself")
            for name in dict.fromkeys((pin.name, related)):
                port = cell.port(name)
                if port is None or port.direction != "input":
                    raise ViewError(f"{group.where()}: {name} of {cell_group.name} is no "
                                    "input of its cell description")

            entries = []
            for table, edge in CONSTRAINT_EDGES.items():
                entry = constraint_point(library, group, table, pin.name, related)
                if entry is not None:
                    entries.append(Check(check, pin.name, edge, related, reference_edge,
                                         entry[0], entry[1], kind, table))
            if not entries:
                raise ViewError(f"{group.where()}: {kind} of {pin.name} against {related} "
                                f"of {cell_group.name} has neither rise_constraint nor "
                                "fall_constraint")
            found += entries

    seen = set()
    for entry in found:
        key = (entry.timing_type, entry.pin, entry.reference, entry.table)
        if key in seen:
            raise ViewError(f"{cell_group.where()}: {cell_group.name} has {entry.table} of "
                            f"{entry.timing_type} of {entry.pin} against {entry.reference} "
                            "twice")
        seen.add(key)
    return found


def listed_checks(cell):
    """(timing type, pin, related pin, table) of every constraint and pulse
    width that a cell description lists."""
    listed = []
    for entry in cell.constraints:
        for kind in entry.types:
            listed.append((kind, entry.pin, entry.related, ""))
    for entry in cell.pulses:
        for level in entry.levels:
            if level not in PULSE_LEVELS:
                raise ViewError(f"{cell.cell}: pulse level {level!r} of {entry.pin} is not "
                                f"one of {', '.join(PULSE_LEVELS)}")
            listed.append(("min_pulse_width", entry.pin, entry.pin, PULSE_LEVELS[level]))
    return listed


def require_listed(found, listed, cell_group, source):
    """Fail when a constraint or pulse width of the description has no table.
    A constraint needs one of its two tables, a pulse width that of its level."""
    tables = {(entry.timing_type, entry.pin, entry.reference, entry.table) for entry in found}
    groups = {key[:3] for key in tables}
    for kind, pin, related, table in listed:
        if kind == "min_pulse_width" and (kind, pin, related, table) not in tables:
            what = f"{table} of min_pulse_width of {pin}"
        elif kind != "min_pulse_width" and (kind, pin, related) not in groups:
            what = f"{kind} of {pin} against {related}"
        else:
            continue
        raise ViewError(f"{cell_group.where()}: {cell_group.name} has no {what}, which "
                        f"{source} lists")


def limit(value):
    return format(value, "g")


def event(edge, pin):
    return f"{edge} {pin}" if edge else pin


def check_lines(found, cell):
    """specify lines of the checks, each with the points of its tables.  A
    check whose rising and falling tables agree is written once for both
    edges, and a pair with a negative limit in its combined task."""
    lines = []

    # setup and hold, recovery and removal
    order = []
    by_key = {}
    for entry in found:
        family = next((name for name, (members, _) in PAIRS.items() if entry.kind in members),
                      None)
        if family is None:
            continue
        key = (family, entry.pin, entry.reference, entry.reference_edge)
        if key not in by_key:
            order.append(key)
            by_key[key] = {}
        by_key[key].setdefault(entry.edge, {})[entry.kind] = entry

    for key in order:
        family, pin, reference, reference_edge = key
        members, combined = PAIRS[family]
        edges = by_key[key]
        shared = [{kind: (entry.value, entry.taken) for kind, entry in edges[edge].items()}
                  for edge in edges]
        if len(edges) == 2 and shared[0] == shared[1]:
            edges = {"": edges["posedge"]}

        for edge, entries in edges.items():
            data = event(edge, pin)
            clock = event(reference_edge, reference)
            taken = tuple(sorted({point for entry in entries.values() for point in entry.taken}))
            if any(entry.value < 0 for entry in entries.values()):
                absent = [kind for kind in members if kind not in entries]
                if absent:
                    raise ViewError(f"{cell}: negative {' and '.join(entries)} of {pin} against "
                                    f"{reference} needs a {absent[0]} to pair with it in "
                                    f"{combined}")
                first, second = (limit(entries[kind].value) for kind in members)
                head = (clock, data) if family == "setup" else (data, clock)
                lines.append((f"{combined}({head[0]}, {head[1]}, {first}, {second});", taken))
                continue
            for kind in members:
                if kind not in entries:
                    continue
                value = limit(entries[kind].value)
                head = (clock, data) if kind == "hold" else (data, clock)
                lines.append((f"${kind}({head[0]}, {head[1]}, {value});", entries[kind].taken))

    # pulse widths
    for entry in found:
        if entry.kind != "width":
            continue
        if entry.value <= 0:
            raise ViewError(f"{cell}: {entry.table} of min_pulse_width of {entry.pin} is "
                            f"{limit(entry.value)} ns, and a pulse width must be positive")
        lines.append((f"$width({event(entry.edge, entry.pin)}, {limit(entry.value)});",
                      entry.taken))
    return lines


def where_checked(taken):
    return ", ".join(f"{ns(transition)} ns at {pin}" for pin, transition in taken)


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


def specify_block(lines, check_text=()):
    """specify block of the paths, with the point their delays were taken at,
    and of the timing checks."""
    body = []
    if lines:
        points = set().union(*(taken for _, taken in lines))
        if len(points) == 1:
            body.append(f"// typical corner, {where_taken(*points.pop())}")
            body += [text for text, _ in lines]
        else:
            body.append("// typical corner")
            for text, taken in lines:
                body.append(f"{text}  // " + "; ".join(where_taken(*p) for p in sorted(taken)))

    if check_text:
        if body:
            body.append("")
        body.append("// timing checks, typical corner")
        for text, taken in check_text:
            body.append(f"{text}  // {where_checked(taken)}" if taken else text)
    return ("    specify\n" + "".join(f"        {line}\n" if line else "\n" for line in body)
            + "    endspecify\n\n")


def view(cell, model, source, library, library_name):
    """Text of the Verilog view of one cell."""
    cell_group = library.cell(cell.cell)
    banner, body = split_banner(model, cell.cell, source)
    note = (f"// Generated by fulcrum/verilog.py from {source} with the\n"
            f"// delays of {library_name}; do not edit.\n")

    lines = paths(library, cell_group, cell)
    found = checks(library, cell_group, cell)
    require_listed(found, listed_checks(cell), cell_group, "its cell description")
    check_text = check_lines(found, cell.cell)
    if not lines and not check_text:
        return "".join(banner) + note + body

    ends = [match.start() for match in re.finditer(r"^endmodule\b", body, re.MULTILINE)]
    if len(ends) != 1:
        raise ViewError(f"{source}: expected one endmodule, found {len(ends)}")
    if re.search(r"^\s*specify\b", body, re.MULTILINE):
        raise ViewError(f"{source}: the model already has a specify block")
    block = specify_block(lines, check_text)
    return "".join(banner) + note + body[:ends[0]] + block + body[ends[0]:]


def write_views(library_path, cells_folder, out_folder, names):
    library = liberty.read(library_path)
    library_name = Path(library_path).name
    out_folder = Path(out_folder)
    out_folder.mkdir(parents=True, exist_ok=True)
    for name in names:
        folder = Path(cells_folder) / name
        toml_path = folder / f"{name}.toml"
        cell = description.load(toml_path)
        if cell.cell != name:
            raise ViewError(f"{toml_path}: describes {cell.cell}, not {name}")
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
