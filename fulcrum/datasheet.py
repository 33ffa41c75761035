# ============================================================================
# datasheet.py    cell datasheets from Liberty, limits and bench values
# ============================================================================

import argparse
import os
import sys
import textwrap
import tomllib
from pathlib import Path

import klayout.lay as lay
import numpy as np

from fulcrum import bench as div3_wn_bench
from fulcrum import cell as description
from fulcrum import div23_bench, liberty, rst, spec_record, template, verilog
from fulcrum.verilog import point

# ----------------------------------------------------------------------------
# Units and figures
# ----------------------------------------------------------------------------

UNITS = {"time_unit":          "1ns",
         "leakage_power_unit": "1pW"}
LOAD_UNIT = ["1", "pf"]

# The energy tables are read in pJ, as the characteriser writes them, although
# the header's 1 uA, 1 V and 1 ns would make their product 1 fJ.
PJ = 1000.0                             # fJ a table unit

#          Liberty table      figure                    unit  scale
FIGURES = (("cell_rise",       "delay, {} rising",       "ps", 1000.0),
           ("rise_transition", "transition, {} rising",  "ps", 1000.0),
           ("cell_fall",       "delay, {} falling",      "ps", 1000.0),
           ("fall_transition", "transition, {} falling", "ps", 1000.0))
ENERGY  = (("rise_power",      "internal energy, {} rising",  "fJ", PJ),
           ("fall_power",      "internal energy, {} falling", "fJ", PJ))

FORMATS = {"ps": "{:.1f}", "fJ": "{:.2f}", "pW": "{:.1f}"}

EDGE_WORDS = {"posedge": "rising", "negedge": "falling"}

#               check       constraint             pulse by edge
CONSTRAINTS = {"setup":    ("setup",               None),
               "hold":     ("hold",                None),
               "recovery": ("recovery",            None),
               "removal":  ("removal",             None),
               "width":    ("minimum pulse width", {"posedge": "high pulse",
                                                    "negedge": "low pulse"})}

FF_ATTRIBUTES = ("clocked_on", "next_state", "clear", "preset", "clear_preset_var1",
                 "clear_preset_var2")
UNSHOWN_STATE = ("latch", "ff_bank", "latch_bank")

# The divider benches print the lowest working input frequency under this
# figure name, as BENCH.lowest_mhz.
LOWEST      = "lowest_mhz"
LOWEST_UNIT = "MHz"

# fmax rows that the limits leave undescribed take their bench's clock edge
FMAX       = "fmax_ghz"
FMAX_EDGES = {"div3_wn": div3_wn_bench.EDGE,
              "div23":   div23_bench.EDGE}

#                 unit  pW a unit  below
LEAKAGE_UNITS = (("pW", 1.0,       1e4),
                 ("nW", 1e3,       1e7),
                 ("uW", 1e6,       float("inf")))

CLASS_WORDS = {"core": "core cell", "welltap": "well-tap cell", "spacer": "spacer cell"}

# ----------------------------------------------------------------------------
# Layout image
# ----------------------------------------------------------------------------

IMAGE_WIDTH  = 800
IMAGE_HEIGHT = 600
KIT_LAYERS   = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
COLOURS      = ("#ff8000", "#00c000", "#ff0000", "#0080ff", "#c000c0",
                "#ffff00", "#00c0c0", "#8080ff", "#c08040", "#ffffff")


class DatasheetError(ValueError):
    """An input that cannot make a datasheet."""


def shown(path):
    """path as written on a page, relative to the working folder."""
    return Path(os.path.relpath(path)).as_posix()


def paragraph(text, indent=""):
    """text wrapped to the width of the hand-written documents."""
    return textwrap.fill(text, 78, initial_indent=indent, subsequent_indent=indent,
                         break_long_words=False, break_on_hyphens=False) + "\n\n"


def words(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def corner_of(library):
    """Corner name of a library, checked for the units the page assumes."""
    for key, unit in UNITS.items():
        if library.attr(key) != unit:
            raise DatasheetError(f"{library.where(library.attributes[key][1])}: {key} is "
                                 f"{library.attr(key)}, and the datasheet reads {unit}")
    load = library.complex_attr("capacitive_load_unit")
    if [item.lower() for item in load or []] != LOAD_UNIT:
        raise DatasheetError(f"{library.where()}: capacitive_load_unit is {load}, "
                             "and the datasheet reads (1, pf)")
    return library.attr("default_operating_conditions")


def read_libraries(paths, limits):
    """Libraries in the order of the limits file's corners."""
    corners = [corner["name"] for corner in limits.get("corner", [])]
    found = {}
    for path in paths:
        library = liberty.read(path)
        corner = corner_of(library)
        if corner not in corners:
            raise DatasheetError(f"{path}: corner {corner} is not a corner of the limits file "
                                 f"({', '.join(corners)})")
        if corner in found:
            raise DatasheetError(f"{path}: corner {corner} is given twice")
        found[corner] = library
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise DatasheetError(f"no Liberty file for corner {', '.join(missing)}")
    return [(corner, found[corner]) for corner in corners]


def read_limits(paths):
    """Corners and spec rows of the limits file, with the spec rows of any
    further configuration files (the project's own rows) appended."""
    if isinstance(paths, (str, Path)):
        paths = [paths]
    merged = {}
    for path in map(Path, paths):
        if not path.is_file():
            raise DatasheetError(f"{path}: no such limits file")
        try:
            with open(path, "rb") as stream:
                table = tomllib.load(stream)
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{path}: {error}") from None
        if "corner" not in merged and "corner" in table:
            merged["corner"] = table["corner"]
        merged.setdefault("spec", []).extend(table.get("spec", []))
    names = [spec.get("name") for spec in merged["spec"]]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise DatasheetError(f"spec row {repeated[0]} is written in more than one of "
                             f"{', '.join(map(str, paths))}")
    return merged


def same(values, what, cell):
    """The one value of values, which every corner must share."""
    distinct = set(values.values())
    if len(distinct) != 1:
        listed = ", ".join(f"{value} at {corner}" for corner, value in values.items())
        raise DatasheetError(f"{cell}: {what} differs between corners ({listed})")
    return distinct.pop()


# ----------------------------------------------------------------------------
# Liberty figures
# ----------------------------------------------------------------------------

def arc_name(pin, group):
    """Label of a timing or internal_power group of pin."""
    kind = group.attr("timing_type") if group.has("timing_type") else "combinational"
    if group.has("related_pin"):
        source = group.attr("related_pin")
        edge = {"rising_edge": " rising", "falling_edge": " falling"}.get(kind, "")
        if kind in verilog.ASYNCHRONOUS:
            edge = " " + EDGE_WORDS[verilog.asynchronous_edge(group, kind)]
        label = f"{source}{edge} to {pin.name}"
    else:
        label = pin.name
    if group.has("when"):
        label += f" when {group.attr('when')}"
    return label


def figures(library, cell_group):
    """{(arc, figure, unit): value} and the set of (related pin, input
    transition, load) points they were taken at."""
    result = {}
    points = set()
    for pin in liberty.pins(cell_group):
        for kind, tables in (("timing", FIGURES), ("internal_power", ENERGY)):
            for group in pin.subgroups(kind):
                arc = arc_name(pin, group)
                for table, figure, unit, scale in tables:
                    if not group.subgroups(table):
                        continue
                    key = (arc, figure.format(pin.name), unit)
                    if key in result:
                        raise DatasheetError(f"{group.where()}: {cell_group.name} has "
                                             f"{figure.format(pin.name)} of {arc} twice")
                    value, slew, load = point(library, group, table)
                    result[key] = value * scale
                    related = group.attr("related_pin") if group.has("related_pin") else ""
                    points.add((related, slew, load))
    return result, points


def leakage(cell_group):
    """Least and greatest leakage over the cell's states, and the state count."""
    groups = cell_group.subgroups("leakage_power")
    if groups:
        values = [group.number("value") for group in groups]
        return min(values), max(values), len(values)
    if cell_group.has("cell_leakage_power"):
        value = cell_group.number("cell_leakage_power")
        return value, value, 0
    raise DatasheetError(f"{cell_group.where()}: cell {cell_group.name} has neither "
                         "leakage_power groups nor cell_leakage_power")


# ----------------------------------------------------------------------------
# Sections
# ----------------------------------------------------------------------------

def heading(text, mark):
    return f"{text}\n{mark * len(text)}\n\n"


def design(cell, image, gds):
    kind = CLASS_WORDS[cell.cls]
    signals = [port for port in cell.ports if port.use in ("signal", "clock")]
    text = f"{cell.cell} is a {'hardened ' if cell.hardened else ''}{kind} of fulcrum_rh. "
    if signals:
        text += f"Its function is ``{cell.function}``."
    else:
        text += f"It has no signal ports and serves as {cell.function}."
    if cell.hardened:
        text += (" Guard rings enclose both device types, and the state nodes "
                 f"{words(cell.state_nodes)} are kept apart by the state-node spacing rule.")
        if len(cell.exempt) == 1:
            text += f" The pair {words(cell.exempt[0])} is exempt from that rule."
        elif cell.exempt:
            pairs = "; ".join(words(pair) for pair in cell.exempt)
            text += f" The pairs {pairs} are exempt from that rule."
    text = paragraph(text)
    text += paragraph(f"The layout below is drawn by KLayout from ``{gds}``.")
    text += f".. image:: {image}\n   :alt: layout of {cell.cell}\n\n"
    return text


def ports(cell, corners):
    for corner, library in corners:
        for pin in liberty.pins(library.cell(cell.cell)):
            if pin.attr("direction") != "internal" and cell.port(pin.name) is None:
                raise DatasheetError(f"{pin.where()}: pin {pin.name} of {cell.cell} at "
                                     f"{corner} is no port of its cell description")
    rows = [["Port", "Direction", "Use"] + [f"C {corner} (fF)" for corner, _ in corners]]
    limits = [["Port", "Limit", "Unit"] + [corner for corner, _ in corners]]
    for port in cell.ports:
        row = [port.name, port.direction, port.use]
        limit = None
        if port.direction == "input":
            limit = [port.name, "max_transition", "ps"]
        elif port.direction == "output":
            limit = [port.name, "max_capacitance", "fF"]
        for _, library in corners:
            if port.direction == "input":
                pin = liberty.pin(library.cell(cell.cell), port.name)
                row.append(f"{pin.number('capacitance') * 1000:.2f}")
            else:
                row.append("n/a")
            if limit:
                pin = liberty.pin(library.cell(cell.cell), port.name)
                if not pin.has(limit[1]):
                    raise DatasheetError(f"{pin.where()}: pin {port.name} of {cell.cell} has "
                                         f"no {limit[1]}")
                limit.append(f"{pin.number(limit[1]) * 1000:.1f}")
        rows.append(row)
        if limit:
            limits.append(limit)
    text = (paragraph("The ports of the cell are listed below, with the input "
                      "capacitance of each corner.") + rst.simple_table(rows) + "\n")
    if len(limits) > 1:
        text += (paragraph("Each signal pin is limited to the ends of its Liberty tables, as "
                           "listed below.") + rst.simple_table(limits) + "\n")
    return text


def function(cell, corners):
    outputs = {}
    states = {}
    flip_flops = {}
    for corner, library in corners:
        cell_group = library.cell(cell.cell)
        for pin in liberty.pins(cell_group, "output"):
            outputs.setdefault(pin.name, {})[corner] = pin.attr("function")
        for group in cell_group.subgroups("statetable"):
            states.setdefault(tuple(group.names), {})[corner] = group.attr("table")
        for group in cell_group.subgroups("ff"):
            if len(group.names) != 2:
                raise DatasheetError(f"{group.where()}: ff of {cell.cell} needs the names of "
                                     "its state and of the inverse")
            missing = [name for name in ("clocked_on", "next_state") if not group.has(name)]
            if missing:
                raise DatasheetError(f"{group.where()}: {group.label()} of {cell.cell} has no "
                                     f"{missing[0]}")
            flip_flops.setdefault(tuple(group.names), {})[corner] = tuple(
                (attribute, group.attr(attribute)) for attribute in FF_ATTRIBUTES
                if group.has(attribute))
        for kind in UNSHOWN_STATE:
            if cell_group.subgroups(kind):
                raise DatasheetError(f"{cell_group.where()}: {cell.cell} has a {kind} group, "
                                     "which the datasheet does not show")
    if not outputs:
        return paragraph(f"{cell.cell} has no logic function and no output, and its "
                         "Liberty cells hold no pins.")

    rows = [["Output", "Function"]]
    for name, by_corner in outputs.items():
        if len(by_corner) != len(corners):
            raise DatasheetError(f"{cell.cell}: output {name} is missing at a corner")
        rows.append([name, same(by_corner, f"function of {name}", cell.cell)])
    text = paragraph("The function of each output is given below, as in the Liberty files.")
    text += rst.simple_table(rows) + "\n"

    # statetable of internal pins
    for names, by_corner in states.items():
        table = same(by_corner, "statetable", cell.cell)
        if len(names) != 2:
            raise DatasheetError(f"{cell.cell}: statetable needs input and internal names")
        inputs, internal = names
        rows = [[inputs, internal, f"next {internal}"]]
        for entry in table.split(","):
            fields = [field.strip() for field in entry.split(":")]
            if len(fields) != 3:
                raise DatasheetError(f"{cell.cell}: statetable row {entry.strip()!r} "
                                     "is not of the form inputs : state : next")
            rows.append(fields)
        text += paragraph(f"The internal pins {words(internal.split())} follow the "
                          "statetable below, as in the Liberty files.")
        text += rst.simple_table(rows) + "\n"

    # flip-flop state
    for (state, inverse), by_corner in flip_flops.items():
        attributes = same(by_corner, f"ff group of {state}", cell.cell)
        rows = [["Attribute", "Value"]] + [[name, value] for name, value in attributes]
        text += paragraph(f"The state {state} and its inverse {inverse} are held by the "
                          "flip-flop below, as in the Liberty files.")
        text += rst.simple_table(rows) + "\n"
    return text


def area(cell, corners):
    value = same({corner: library.cell(cell.cell).number("area") for corner, library in corners},
                 "area", cell.cell)
    width = value / template.ROW_HEIGHT
    return paragraph(f"The area of {cell.cell} is {value:.2f} um2, which is {width:.2f} um "
                     f"of a {template.ROW_HEIGHT:.2f} um row.")


def placed(points, related=None):
    """Points of each corner, in words, of one related pin or of the only one."""
    found = []
    for corner, by_pin in points.items():
        slew, load = by_pin[related] if related is not None else next(iter(by_pin.values()))
        found.append(f"{slew * 1000:g} ps and {load * 1000:g} fF at {corner}")
    return words(found)


def stated_points(points):
    """Sentences naming the stated point, once for the cell when every arc
    shares it, else once for each related pin."""
    if all(len(set(by_pin.values())) == 1 for by_pin in points.values()):
        return f"That point is {placed(points)}."
    sentences = []
    for pin in sorted(set().union(*points.values())):
        name = pin or "the tables without a related pin"
        sentences.append(f"For {name} that point is {placed(points, pin)}.")
    return " ".join(sentences)


def liberty_figures(cell, corners):
    by_corner = {}
    points = {}
    leakages = {}
    for corner, library in corners:
        cell_group = library.cell(cell.cell)
        by_corner[corner], taken = figures(library, cell_group)
        points[corner] = {}
        for related in sorted({related for related, _, _ in taken}):
            found = sorted((slew, load) for pin, slew, load in taken if pin == related)
            if len(found) > 1:
                listed = "; ".join(f"{slew} ns and {load} pF" for slew, load in found)
                raise DatasheetError(f"{cell.cell}: the tables of {related or 'the cell'} at "
                                     f"{corner} put the stated point at more than one input "
                                     f"transition and load ({listed})")
            points[corner][related] = found[0]
        leakages[corner] = leakage(cell_group)

    keys = list(by_corner[corners[0][0]])
    for corner, _ in corners:
        if set(by_corner[corner]) != set(keys):
            raise DatasheetError(f"{cell.cell}: the arcs at {corner} differ from those "
                                 f"at {corners[0][0]}")

    if keys:
        text = paragraph("The Liberty tables are written by ``make lib`` "
                         "(``fulcrum/characterise.py``) from the netlist that ``signoff "
                         "extract`` writes. Every figure below is read from one point of its "
                         "table, the second input transition and the first load, which is one "
                         f"INV_X1 input. {stated_points(points)}")
        text += paragraph("The delays, transitions, internal energy and leakage of the cell "
                          "are listed below.")
    else:
        text = paragraph(f"{cell.cell} has no timing arcs and no internal energy tables. "
                         "Its leakage is listed below.")

    rows = [["Arc", "Figure", "Unit"] + [corner for corner, _ in corners]]
    for key in keys:
        arc, figure, unit = key
        rows.append([arc, figure, unit] + [FORMATS[unit].format(by_corner[corner][key])
                                           for corner, _ in corners])
    counts = {corner: count for corner, (_, _, count) in leakages.items()}
    count = same(counts, "number of leakage states", cell.cell)
    figure = f"leakage, {count} states" if count else "leakage"
    largest = max(greatest for _, greatest, _ in leakages.values())
    unit, scale = next((unit, scale) for unit, scale, top in LEAKAGE_UNITS if largest < top)
    row = ["cell", figure, unit]
    for corner, _ in corners:
        least, greatest, _ = leakages[corner]
        shown_least, shown_greatest = (FORMATS["pW"].format(value / scale)
                                       for value in (least, greatest))
        row.append(shown_least if least == greatest else f"{shown_least} to {shown_greatest}")
    rows.append(row)
    text += rst.simple_table(rows) + "\n"
    if cell.statetable:
        text += paragraph("The leakage is the operating point with the clock held at each "
                          "level. The dynamic nodes do not hold without a clock, and the "
                          "ratioed first and second stages then conduct, so this figure is "
                          "the operating point of one state and not a bound: a clock stopped "
                          "in another state can leave the cell drawing more.")
    return text


def constraint_rows(library, cell, cell_group):
    """{(pin, edge, constraint, reference): (value in ps, taken)} of a cell."""
    found = verilog.checks(library, cell_group, cell)
    verilog.require_listed(found, verilog.listed_checks(cell), cell_group,
                           "its cell description")
    rows = {}
    for entry in found:
        name, pulses = CONSTRAINTS[entry.kind]
        if pulses:
            key = (entry.pin, pulses[entry.edge], name, "n/a")
        else:
            reference = f"{entry.reference} {EDGE_WORDS[entry.reference_edge]}"
            key = (entry.pin, EDGE_WORDS[entry.edge], name, reference)
        rows[key] = (entry.value * 1000.0, entry.taken)
    return rows


def constraint_figures(cell, corners):
    """Setup, hold, recovery, removal and pulse widths of every corner."""
    by_corner = {corner: constraint_rows(library, cell, library.cell(cell.cell))
                 for corner, library in corners}
    first = corners[0][0]
    keys = list(by_corner[first])
    for corner, _ in corners:
        if set(by_corner[corner]) != set(keys):
            raise DatasheetError(f"{cell.cell}: the constraints at {corner} differ from those "
                                 f"at {first}")
    if not keys:
        return ""

    rows = [["Pin", "Edge", "Constraint", "Reference", "Unit"] +
            [corner for corner, _ in corners]]
    for key in keys:
        rows.append(list(key) + ["ps"] + [FORMATS["ps"].format(by_corner[corner][key][0])
                                          for corner, _ in corners])
    text = ("The timing constraints of the cell are listed below. Each is the value of its "
            "table where the table is scalar, or else the entry at the second transition "
            "of each of its pins.")
    # a point of one pin alone (a pulse width's) is named with a pair that holds it
    indexed = []
    for corner, _ in corners:
        points = sorted({taken for _, taken in by_corner[corner].values() if taken})
        for taken in points:
            if any(set(taken) < set(other) for other in points):
                continue
            at = " and ".join(f"{pin} at {transition * 1000:g} ps" for pin, transition in taken)
            indexed.append(f"{at} in {corner}")
    if indexed:
        text += f" That entry lies at {words(indexed)}."
    return paragraph(text) + rst.simple_table(rows) + "\n"


def constraint_tables(library, cell_group):
    """((pin, edge, constraint, reference), related axis, constrained axis,
    rows of values by constrained transition) of every constraint table with
    both indices, oriented by its template's variables."""
    found = []
    for pin in liberty.pins(cell_group, "input"):
        for group in liberty.timing(pin):
            kind = group.attr("timing_type") if group.has("timing_type") else "combinational"
            if kind not in verilog.CHECK_TYPES or kind == "min_pulse_width":
                continue
            check, reference_edge = verilog.CHECK_TYPES[kind]
            related = group.attr("related_pin")
            for table_kind, edge in verilog.CONSTRAINT_EDGES.items():
                for table_group in group.subgroups(table_kind):
                    table = library.table(table_group)
                    if not (table.index_1 and table.index_2):
                        continue
                    template = library.template(table_group.name)
                    variables = [template.attr(key) if template.has(key) else "none"
                                 for key in ("variable_1", "variable_2")]
                    values = np.array(table.values)
                    if variables == ["related_pin_transition", "constrained_pin_transition"]:
                        axes = (table.index_1, table.index_2)
                        values = values.T
                    elif variables == ["constrained_pin_transition", "related_pin_transition"]:
                        axes = (table.index_2, table.index_1)
                    else:
                        raise DatasheetError(f"{template.where()}: a constraint table over "
                                             f"{' and '.join(variables)} can't be shown")
                    key = (pin.name, EDGE_WORDS[edge], CONSTRAINTS[check][0],
                           f"{related} {EDGE_WORDS[reference_edge]}")
                    found.append((key, tuple(axes[0]), tuple(axes[1]), values))
    return found


def constraint_grids(cell, corners):
    """Every constraint table of each corner, over both transitions."""
    text = ""
    for corner, library in corners:
        found = constraint_tables(library, library.cell(cell.cell))
        for related in dict.fromkeys(axis for _, axis, _, _ in found):
            reference = sorted({key[3].split()[0] for key, axis, _, _ in found if axis == related})
            rows = [["Pin", "Edge", "Constraint", "Reference", "Pin transition (ps)"] +
                    [FORMATS["ps"].format(value * 1000.0) for value in related]]
            for key, axis, constrained, values in found:
                if axis != related:
                    continue
                for transition, line in zip(constrained, values):
                    rows.append(list(key) + [FORMATS["ps"].format(transition * 1000.0)] +
                                [FORMATS["ps"].format(value * 1000.0) for value in line])
            text += paragraph(f"The constraint tables at {corner} are listed below in ps, with "
                              f"the transition of {words(reference)} in ps across the columns "
                              f"and that of the constrained pin down the rows. OpenSTA "
                              f"interpolates between the entries.")
            text += rst.simple_table(rows) + "\n"
    return text


def pulse_tables(library, cell_group):
    """((pin, pulse), transitions, widths) of every minimum pulse width table
    with an index, which must be the pin's own transition."""
    found = []
    for pin in liberty.pins(cell_group, "input"):
        for group in liberty.timing(pin):
            if not group.has("timing_type") or group.attr("timing_type") != "min_pulse_width":
                continue
            for table_kind, edge in verilog.CONSTRAINT_EDGES.items():
                for table_group in group.subgroups(table_kind):
                    table = library.table(table_group)
                    if not table.index_1:
                        continue
                    template = library.template(table_group.name)
                    variables = [template.attr(key) for key in ("variable_1", "variable_2")
                                 if template.has(key)]
                    if table.index_2 or variables != ["related_pin_transition"]:
                        raise DatasheetError(f"{template.where()}: a pulse width table over "
                                             f"{' and '.join(variables) or 'nothing'} can't "
                                             f"be shown")
                    key = (pin.name, CONSTRAINTS["width"][1][edge])
                    found.append((key, tuple(table.index_1), tuple(table.values[0])))
    return found


def pulse_grids(cell, corners):
    """Every minimum pulse width table of each corner, over the pin's transition."""
    text = ""
    for corner, library in corners:
        found = pulse_tables(library, library.cell(cell.cell))
        for axis in dict.fromkeys(axis for _, axis, _ in found):
            rows = [["Pin", "Pulse"] + [FORMATS["ps"].format(value * 1000.0) for value in axis]]
            rows += [list(key) + [FORMATS["ps"].format(value * 1000.0) for value in widths]
                     for key, shared, widths in found if shared == axis]
            text += paragraph(f"The minimum pulse widths at {corner} are listed below in ps, "
                              f"with the transition of the pulsed pin in ps across the "
                              f"columns. Both edges of the pulse have that transition, and a "
                              f"pulse shorter than its ramps turns back at the height it "
                              f"reached. OpenSTA reads the table at the pin's own transition "
                              f"and interpolates between the entries.")
            text += rst.simple_table(rows) + "\n"
    return text


def limit_text(spec):
    unit = f" {spec['unit']}" if "unit" in spec else ""
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}{unit}"
    if "min" in spec:
        return f"at least {spec['min']:g}{unit}"
    if "max" in spec:
        return f"at most {spec['max']:g}{unit}"
    raise DatasheetError(f"spec row {spec['name']} has neither min nor max")


def netlist_words(netlists):
    return words(sorted("extracted from the layout" if kind == "layout" else kind
                        for kind in netlists))


def specification(cell, corners, limits, limits_path, run, values, values_path):
    bench = cell.cell.lower()
    specs = [spec for spec in limits.get("spec", []) if spec["figure"].split(".")[0] == bench
             and spec["figure"] != f"{bench}.{LOWEST}"]
    if not specs:
        return paragraph(f"No specification row belongs to {cell.cell}.")

    measured = {(value.row, value.where): value for value in values}
    names = [corner for corner, _ in corners]
    rows = [["Row", "Limit"] + names]
    netlists = set()
    for spec in specs:
        row = [spec["name"], limit_text(spec)]
        for corner in names:
            if corner not in spec.get("corners", names):
                row.append("n/a")
                continue
            value = measured.get((spec["name"], corner))
            if value is None:
                row.append("not measured")
                continue
            if value.unit != spec.get("unit", ""):
                raise DatasheetError(f"{values_path}: row {spec['name']} is in '{value.unit}', "
                                     f"and its limit in '{spec.get('unit', '')}'")
            row.append(f"{value.value:.4g}")
            netlists.add(value.netlist)
        rows.append(row)

    text = (f"The specification rows of the {bench} bench are listed below, with their limits "
            f"from ``{limits_path}``. ")
    if netlists:
        text += (f"The values were measured by ``{run}`` on the netlists "
                 f"{netlist_words(netlists)}, and recorded in ``{values_path}`` by "
                 "``make spec-record``.")
    else:
        text += f"No value of these rows is recorded in ``{values_path}`` yet."
    text = paragraph(text) + rst.simple_table(rows) + "\n"

    described = descriptions(cell, specs)
    if described:
        text += paragraph("The rows measure the following.")
        for names, about in described:
            text += ", ".join(names) + "\n" + paragraph(about, "   ")[:-1]
        text += "\n"
    return text


def fmax_about(cell):
    """What a divider's fmax rows measure, with the conditions of its bench."""
    bench = cell.cell.lower()
    if cell.divider is None or bench not in FMAX_EDGES:
        raise DatasheetError(f"{cell.cell}: its {FMAX} rows have no description and no "
                             "divider bench to describe them")
    outputs = [port.name for port in cell.ports if port.direction == "output"]
    if len(outputs) != 1:
        raise DatasheetError(f"{cell.cell}: a divider needs one output, not {outputs}")
    output = outputs[0]
    if cell.divider.modes:
        pin = cell.divider.mode_pin()
        ratios = " and ".join(f"{ratio} with {pin} {level}"
                              for level, ratio in cell.divider.modes[pin].items())
    else:
        ratios = str(cell.divider.ratio)
    return (f"highest input frequency at which {output} divides by exactly {ratios}, with "
            f"{FMAX_EDGES[bench] * 1e12:g} ps clock edges at {cell.clock()} and {output} into "
            f"one INV_X1 input. A heavier load on {output} or slower clock edges lower it.")


def descriptions(cell, specs):
    """(row names, description) of the rows, in their order.  A row without
    a description of its own joins the first described row of its figure;
    the fmax rows of a divider with none are described from the divider and
    its bench."""
    first = {}
    for spec in specs:
        if "about" in spec:
            first.setdefault(spec["figure"], spec)
    entries = {}
    for spec in specs:
        if "about" in spec:
            key, about = spec["name"], spec["about"]
        elif spec["figure"] in first:
            key, about = first[spec["figure"]]["name"], first[spec["figure"]]["about"]
        elif spec["figure"].split(".")[1] == FMAX:
            key, about = spec["figure"], fmax_about(cell)
        else:
            continue
        entries.setdefault(key, ([], about))[0].append(spec["name"])
    return list(entries.values())


def lowest_frequency(cell, corners, limits, run, values, values_path):
    """The lowest working frequency of a divider at each corner, from the
    values recorded under the rows whose figure is BENCH.lowest_mhz."""
    bench = cell.cell.lower()
    figure = f"{bench}.{LOWEST}"
    rows = []
    for spec in limits.get("spec", []):
        if spec["figure"] != figure:
            continue
        if spec.get("unit", "") != LOWEST_UNIT:
            raise DatasheetError(f"spec row {spec['name']} of {figure} is in "
                                 f"'{spec.get('unit', '')}', not '{LOWEST_UNIT}'")
        rows.append(spec["name"])

    measured = {}
    for value in values:
        if value.row in rows:
            if value.where in measured:
                raise DatasheetError(f"{values_path}: {figure} at {value.where} is recorded by "
                                     f"both {measured[value.where].row} and {value.row}")
            if value.unit != LOWEST_UNIT:
                raise DatasheetError(f"{values_path}: row {value.row} is in '{value.unit}', "
                                     f"and {figure} in '{LOWEST_UNIT}'")
            measured[value.where] = value

    row = ["lowest working frequency", LOWEST_UNIT]
    netlists = set()
    for corner, _ in corners:
        if corner in measured:
            row.append(f"{measured[corner].value:.4g}")
            netlists.add(measured[corner].netlist)
        else:
            row.append("not measured")

    text = (f"The lowest working frequency of {cell.cell} is found by halving the input "
            "frequency from f_floor down to 10 MHz, and is the last frequency of that sequence "
            "at which the cell still divides exactly. From an f_floor of 0.5 GHz the last step "
            "of the sequence is 15.6 MHz, so that figure means that the search ended without a "
            "failure. ")
    if cell.divider.modes:
        pin = cell.divider.mode_pin()
        text += (f"It is measured with {pin} high and with {pin} low, and the higher of the "
                 "two is given. ")
    text += ("It is reported here and is not a specification row, because only the first "
             "stage of a divider chain runs at the input frequency. ")
    if netlists:
        text += (f"It was measured by ``{run}`` on the netlists {netlist_words(netlists)}, "
                 f"and recorded in ``{values_path}`` by ``make spec-record``.")
    else:
        text += f"No value of it is recorded in ``{values_path}`` yet."
    rows = [["Figure", "Unit"] + [corner for corner, _ in corners], row]
    return paragraph(text) + rst.simple_table(rows) + "\n"


# ----------------------------------------------------------------------------
# Rendering
# ----------------------------------------------------------------------------

def layer_properties(view, layout):
    """Kit colours when the kit has a properties file, else a fixed list."""
    kit = Path(os.environ.get("PDK_ROOT", "")) / KIT_LAYERS
    if os.environ.get("PDK_ROOT") and kit.is_file():
        view.load_layer_props(str(kit))
        return
    layers = sorted((info.layer, info.datatype) for info in layout.layer_infos())
    for k, (layer, datatype) in enumerate(layers):
        colour = int(COLOURS[k % len(COLOURS)][1:], 16)
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 5
        view.insert_layer(view.end_layers(), node)


def render(name, gds, png):
    """PNG of the cell's layout, IMAGE_WIDTH by IMAGE_HEIGHT pixels."""
    gds = Path(gds)
    if not gds.is_file():
        raise DatasheetError(f"{name}: GDS {gds} does not exist")
    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("drawing-workers", "1")
    try:
        index = view.load_layout(str(gds), False)
    except RuntimeError as error:
        raise DatasheetError(f"{name}: {gds} is not a readable layout ({error})") from None
    cellview = view.cellview(index)
    layout = cellview.layout()
    if not layout.has_cell(name):
        raise DatasheetError(f"{name}: {gds} has no cell {name}")
    cellview.cell = layout.cell(name)
    layer_properties(view, layout)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), IMAGE_WIDTH, IMAGE_HEIGHT)


# ----------------------------------------------------------------------------
# Comparison with the kit
# ----------------------------------------------------------------------------

KIT_LIBRARY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{}.lib"


def kit_cell_of(toml_path):
    """The kit cell that a description names for comparison, or None."""
    with open(toml_path, "rb") as stream:
        return tomllib.load(stream).get("kit")


def interpolated(library, group, slew, load):
    """Bilinear value of a table at a point inside its index ranges."""
    table = library.table(group)
    for value, axis, what in ((slew, table.index_1, "input transition"),
                              (load, table.index_2, "load")):
        if not axis[0] <= value <= axis[-1]:
            raise DatasheetError(f"{group.where()}: {what} {value:g} is outside "
                                 f"{axis[0]:g} to {axis[-1]:g}")
    return table.interpolate(slew, load)


def pin_figures(library, cell_group, slew, load):
    """Delays, transitions and energies of every arc of a cell at one point."""
    result = {}
    for pin in liberty.pins(cell_group, "output"):
        for kind, tables in (("timing", FIGURES), ("internal_power", ENERGY)):
            for group in pin.subgroups(kind):
                for table, figure, unit, scale in tables:
                    for found in group.subgroups(table):
                        key = (figure.format(pin.name), unit)
                        result[key] = interpolated(library, found, slew, load) * scale
        rise = result.get((f"internal energy, {pin.name} rising", "fJ"))
        fall = result.get((f"internal energy, {pin.name} falling", "fJ"))
        if rise is not None and fall is not None:
            result[(f"internal energy, {pin.name} rising plus falling", "fJ")] = rise + fall
    for pin in liberty.pins(cell_group, "input"):
        result[(f"capacitance, {pin.name}", "fF")] = pin.number("capacitance") * 1000.0
    result[("leakage, mean of states", "pW")] = cell_group.number("cell_leakage_power")
    result[("area", "um2")] = cell_group.number("area")
    return result


def kit_comparison(cell, kit_cell, corners, kit_root):
    """Our figures and the kit cell's at our stated point, for both corners."""
    columns = []
    for corner, library in corners:
        path = Path(kit_root) / KIT_LIBRARY.format(corner)
        if not path.is_file():
            raise DatasheetError(f"missing kit Liberty {path}")
        ours = library.cell(cell.cell)
        _, taken = figures(library, ours)
        _, slew, load = taken.pop()
        kit = liberty.read(path)
        columns.append((corner, pin_figures(library, ours, slew, load),
                        pin_figures(kit, kit.cell(kit_cell), slew, load)))

    text = paragraph(f"The kit's {kit_cell} has the same function. Its figures below are "
                     "interpolated in the kit's Liberty at the point of section 5 and set "
                     "beside the figures of this cell.")
    text += paragraph("The internal energy of each output edge is the supply energy over "
                      "that edge's window less the load's C V squared. The input couples "
                      "charge back into VDD while the output falls, so the falling figure "
                      "can be negative, and the sum of both edges is the one to compare.")
    rows = [["Figure", "Unit"] + [f"{label} {corner}" for corner, _, _ in columns
                                  for label in ("this cell", kit_cell)]]
    for key in columns[0][1]:
        figure, unit = key
        row = [figure, unit]
        for _, ours, kit in columns:
            if key not in kit:
                raise DatasheetError(f"{kit_cell} has no {figure}")
            row += [f"{ours[key]:.4g}", f"{kit[key]:.4g}"]
        rows.append(row)
    return text + rst.simple_table(rows) + "\n"


# ----------------------------------------------------------------------------
# Page
# ----------------------------------------------------------------------------

def page(cell, corners, limits, limits_path, run, values, values_path, gds_path, sources,
         kit_cell=None, kit_root=None):
    note = textwrap.fill("Generated by fulcrum/datasheet.py from " + words(sources) +
                         "; do not edit.", 78, initial_indent=".. ", subsequent_indent="   ",
                         break_long_words=False, break_on_hyphens=False) + "\n\n"
    sections = (("Design",           design(cell, f"{cell.cell}.png", gds_path)),
                ("Ports",            ports(cell, corners)),
                ("Function",         function(cell, corners)),
                ("Area",             area(cell, corners)),
                ("Timing and power", liberty_figures(cell, corners)
                                     + constraint_figures(cell, corners)
                                     + constraint_grids(cell, corners)
                                     + pulse_grids(cell, corners)),
                ("Specification",    specification(cell, corners, limits, limits_path,
                                                    run, values, values_path)))
    if cell.divider:
        sections += (("Lowest working frequency", lowest_frequency(cell, corners, limits, run,
                                                                   values, values_path)),)
    if kit_cell:
        sections += (("Comparison with the kit", kit_comparison(cell, kit_cell, corners,
                                                                kit_root)),)
    text = note + heading(f"{cell.cell} Datasheet", "=")
    for number, (title, body) in enumerate(sections, start=1):
        text += heading(f"{number}. {title}", "-") + body
    return text.rstrip("\n") + "\n"


def write_pages(names, lib_paths, limits_path, values_path, gds_folder, cells_folder, out):
    limits = read_limits(limits_path)
    paths = [limits_path] if isinstance(limits_path, (str, Path)) else list(limits_path)
    limits_shown = " and ".join(shown(path) for path in paths)
    corners = read_libraries(lib_paths, limits)
    run, _, values = spec_record.read(values_path)
    known = {spec["name"] for spec in limits.get("spec", [])}
    for value in values:
        if value.row not in known:
            raise DatasheetError(f"{values_path}: row {value.row} is not in {limits_shown}")

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for name in names:
        toml_path = Path(cells_folder) / name / f"{name}.toml"
        cell = description.load(toml_path)
        gds = Path(gds_folder) / f"{name}.gds"
        sources = [Path(path).name for path in lib_paths] + \
                  [shown(toml_path), shown(gds), *map(shown, paths), shown(values_path)]
        for _, library in corners:
            library.cell(name)
        kit_cell = kit_cell_of(toml_path)
        kit_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
        if kit_cell:
            sources.append(f"the kit's {kit_cell}")
        text = page(cell, corners, limits, "`` and ``".join(map(shown, paths)), run, values,
                    shown(values_path), shown(gds), sources, kit_cell, kit_root)
        render(name, gds, out / f"{name}.png")
        (out / f"{name}.rst").write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="cell datasheets")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--lib", action="append", required=True, help="Liberty file, one a corner")
    parser.add_argument("--limits", action="append", required=True,
                        help="limits file, then any configuration with the project's own rows")
    parser.add_argument("--values", required=True, help="committed values.csv")
    parser.add_argument("--gds", required=True, help="folder of CELL.gds")
    parser.add_argument("--cells-folder", default="cells")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        write_pages(args.cells, args.lib, args.limits, args.values, args.gds,
                    args.cells_folder, args.out)
    except (ValueError, FileNotFoundError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
