# ============================================================================
# liberty.py    reader of Liberty text into a group tree
# ============================================================================

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

PUNCTUATION = "(){}:;,"
TEMPLATES   = ("lu_table_template", "power_lut_template")


class LibertyError(ValueError):
    """Liberty text that cannot be read, or a lookup that finds nothing."""


# ----------------------------------------------------------------------------
# Tree
# ----------------------------------------------------------------------------

@dataclass
class Group:
    type:       str
    names:      list[str]
    file:       str
    line:       int
    attributes: dict = field(default_factory=dict)     # name -> (value, line)
    complex:    list = field(default_factory=list)     # (name, arguments, line)
    groups:     list = field(default_factory=list)

    @property
    def name(self):
        return self.names[0] if self.names else ""

    def label(self):
        return f"{self.type} ({', '.join(self.names)})"

    def where(self, line=None):
        return f"{self.file}:{self.line if line is None else line}"

    def has(self, attribute):
        return attribute in self.attributes

    def attr(self, attribute):
        """Value of a simple attribute, which must be present."""
        if attribute not in self.attributes:
            raise LibertyError(f"{self.where()}: {self.label()} has no attribute {attribute}")
        return self.attributes[attribute][0]

    def number(self, attribute):
        """A simple attribute read as a float."""
        value = self.attr(attribute)
        try:
            return float(value)
        except ValueError:
            line = self.attributes[attribute][1]
            raise LibertyError(f"{self.where(line)}: {attribute} of {self.label()} "
                               f"is not a number: {value!r}") from None

    def complex_attr(self, attribute):
        """Arguments of the one complex attribute of that name, or None."""
        found = [entry for entry in self.complex if entry[0] == attribute]
        if len(found) > 1:
            raise LibertyError(f"{self.where(found[1][2])}: {self.label()} "
                               f"repeats {attribute}")
        return found[0][1] if found else None

    def subgroups(self, kind):
        return [group for group in self.groups if group.type == kind]

    def subgroup(self, kind, name):
        """The one subgroup of that type and name."""
        found = [group for group in self.subgroups(kind) if group.name == name]
        if not found:
            known = ", ".join(group.name for group in self.subgroups(kind)) or "none"
            raise LibertyError(f"{self.where()}: {self.label()} has no {kind} {name} "
                               f"({kind}s: {known})")
        if len(found) > 1:
            raise LibertyError(f"{self.where(found[1].line)}: {self.label()} "
                               f"has {kind} {name} twice")
        return found[0]


class Library(Group):
    """The library group, with lookups of cells, pins and tables."""

    def cell(self, name):
        return self.subgroup("cell", name)

    def template(self, name):
        for kind in TEMPLATES:
            for group in self.subgroups(kind):
                if group.name == name:
                    return group
        raise LibertyError(f"{self.where()}: no table template {name}")

    def table(self, group):
        """The lookup table of group, with its index from its template if need be."""
        return read_table(group, self)


def pin(cell, name):
    """The pin called name of a cell group."""
    return cell.subgroup("pin", name)


def pins(cell, direction=None):
    """Pins of a cell group, of one direction if given."""
    return [group for group in cell.subgroups("pin")
            if direction is None or group.attr("direction") == direction]


def timing(pin_group, related=None):
    """Timing groups of a pin, of one related pin if given."""
    return [group for group in pin_group.subgroups("timing")
            if related is None or group.attr("related_pin") == related]


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

@dataclass
class Table:
    kind:    str
    index_1: list[float]
    index_2: list[float]
    values:  list[list[float]]
    file:    str
    line:    int

    def at(self, i, j):
        """Entry in the i-th row and j-th column of values; a table with
        index_1 alone has one row, and a scalar one entry."""
        rows, columns = len(self.values), len(self.values[0])
        if not (0 <= i < rows and 0 <= j < columns):
            raise LibertyError(f"{self.file}:{self.line}: {self.kind} is "
                               f"{rows} by {columns} and has no entry ({i + 1}, {j + 1})")
        return self.values[i][j]

    def interpolate(self, first, second=None):
        """Bilinear value at first on index_1 and second on index_2, each
        inside its index; a table with index_1 alone takes first only, and
        a scalar gives its one value."""
        if not self.index_1:
            return self.values[0][0]
        points = [(first, self.index_1, "index_1")]
        if self.index_2:
            points.append((second, self.index_2, "index_2"))
        for at, index, name in points:
            if at is None:
                raise LibertyError(f"{self.file}:{self.line}: {self.kind} needs a point on "
                                   f"its {name}")
            if any(later <= earlier for earlier, later in zip(index, index[1:])):
                raise LibertyError(f"{self.file}:{self.line}: {name} of {self.kind} does not "
                                   f"increase")
            if not index[0] <= at <= index[-1]:
                raise LibertyError(f"{self.file}:{self.line}: {at:.6g} is outside the {name} "
                                   f"of {self.kind}, {index[0]:.6g} to {index[-1]:.6g}")
        values = np.array(self.values, dtype=float)
        if not self.index_2:
            return float(np.interp(first, self.index_1, values[0]))
        along = [np.interp(second, self.index_2, row) for row in values]
        return float(np.interp(first, self.index_1, along))

    def scalar(self):
        """The one value of a table without an index."""
        if self.index_1 or self.index_2:
            raise LibertyError(f"{self.file}:{self.line}: {self.kind} has an index, "
                               f"so it is not a scalar")
        return self.values[0][0]


def numbers(text, where, what):
    """Floats of a comma-separated list."""
    result = []
    for item in text.split(","):
        item = item.strip()
        try:
            result.append(float(item))
        except ValueError:
            raise LibertyError(f"{where}: {what} holds {item!r}, which is not a number") from None
    return result


def read_table(group, library):
    where = group.where()
    what = group.label()

    # indices, from the table or else from its template
    index = {}
    template = None
    for key in ("index_1", "index_2"):
        arguments = group.complex_attr(key)
        if arguments is None and group.name not in ("", "scalar"):
            template = template or library.template(group.name)
            arguments = template.complex_attr(key)
        if arguments is None:
            index[key] = []
            continue
        if len(arguments) != 1:
            raise LibertyError(f"{where}: {key} of {what} must be one quoted list")
        index[key] = numbers(arguments[0], where, f"{key} of {what}")

    # values, one string a row
    rows = group.complex_attr("values")
    if not rows:
        raise LibertyError(f"{where}: {what} has no values")
    where = group.where(next(line for name, _, line in group.complex if name == "values"))
    values = [numbers(row, where, f"values of {what}") for row in rows]
    index_1, index_2 = index["index_1"], index["index_2"]
    if index_2 and not index_1:
        raise LibertyError(f"{where}: {what} has index_2 but no index_1")
    if index_2:
        shape = (len(index_1), len(index_2))
    elif index_1:
        shape = (1, len(index_1))
    else:
        shape = (1, 1)
    found = (len(values), len(values[0]))
    if found != shape or any(len(row) != shape[1] for row in values):
        counts = [str(len(row)) for row in values]
        held = ", ".join(counts[:-1]) + " and " + counts[-1] if len(counts) > 1 else counts[0]
        raise LibertyError(f"{where}: {what} has {len(values)} rows of values holding {held}, "
                           f"but its index asks for {shape[0]} rows of {shape[1]}")
    return Table(group.type, index_1, index_2, values, group.file, group.line)


# ----------------------------------------------------------------------------
# Tokens
# ----------------------------------------------------------------------------

@dataclass
class Token:
    kind:  str          # word, string or one of PUNCTUATION
    text:  str
    line:  int


def tokens(text, file):
    """Tokens of Liberty text, without comments and line continuations."""
    result = []
    line = 1
    i = 0
    size = len(text)
    while i < size:
        char = text[i]

        # blanks and continuations
        if char == "\n":
            line += 1
            i += 1
        elif char in " \t\r\f":
            i += 1
        elif char == "\\" and text[i + 1:i + 2] in ("\n", "\r"):
            i += 1

        # comments
        elif text.startswith("/*", i):
            end = text.find("*/", i + 2)
            if end < 0:
                raise LibertyError(f"{file}:{line}: comment is not closed before the end "
                                   "of the file")
            line += text.count("\n", i, end)
            i = end + 2

        # quoted strings, where a backslash ends a line that goes on
        elif char == '"':
            start = line
            j = i + 1
            parts = []
            while True:
                if j >= size:
                    raise LibertyError(f"{file}:{start}: string is not closed before the end "
                                       "of the file")
                if text[j] == '"':
                    break
                if text[j] == "\\" and text[j + 1:j + 2] == "\n":
                    line += 1
                    j += 2
                    continue
                if text[j] == "\\" and text[j + 1:j + 3] == "\r\n":
                    line += 1
                    j += 3
                    continue
                if text[j] == "\n":
                    line += 1
                parts.append(text[j])
                j += 1
            result.append(Token("string", "".join(parts), start))
            i = j + 1

        elif char in PUNCTUATION:
            result.append(Token(char, char, line))
            i += 1

        # words: names, numbers and unquoted values
        else:
            j = i
            while j < size and text[j] not in PUNCTUATION + ' \t\r\n\f"' \
                    and not text.startswith("/*", j) and text[j:j + 2] not in ("\\\n", "\\\r"):
                j += 1
            if j == i:
                raise LibertyError(f"{file}:{line}: unexpected character {char!r}")
            result.append(Token("word", text[i:j], line))
            i = j
    return result, line


# ----------------------------------------------------------------------------
# Parser
# ----------------------------------------------------------------------------

class Parser:

    def __init__(self, text, file):
        self.file = file
        self.items, self.last_line = tokens(text, file)
        self.at = 0

    def peek(self):
        return self.items[self.at] if self.at < len(self.items) else None

    def take(self, expected, context):
        token = self.peek()
        if token is None:
            raise LibertyError(f"{self.file}:{self.last_line}: file ends {context}, "
                               "so it is truncated")
        if token.kind not in expected:
            wanted = " or ".join(repr(kind) if kind in PUNCTUATION else f"a {kind}"
                                 for kind in expected)
            raise LibertyError(f"{self.file}:{token.line}: expected {wanted} {context}, "
                               f"found {token.text!r}")
        self.at += 1
        return token

    def arguments(self, name):
        """Items between the parentheses after name."""
        context = f"in the arguments of {name}"
        items = []
        token = self.peek()
        if token is not None and token.kind == ")":
            self.at += 1
            return items
        while True:
            items.append(self.take(("word", "string"), context).text)
            separator = self.take((",", ")"), context)
            if separator.kind == ")":
                return items

    def statement(self, parent):
        head = self.take(("word",), f"inside {parent.label()}")
        follow = self.take((":", "("), f"after {head.text}")

        # simple attribute
        if follow.kind == ":":
            value = self.take(("word", "string"), f"as the value of {head.text}")
            self.take((";",), f"after the value of {head.text}")
            if head.text in parent.attributes:
                raise LibertyError(f"{self.file}:{head.line}: {parent.label()} "
                                   f"repeats attribute {head.text}")
            parent.attributes[head.text] = (value.text, head.line)
            return

        # complex attribute or group
        arguments = self.arguments(head.text)
        token = self.peek()
        if token is not None and token.kind == "{":
            self.at += 1
            group = Group(head.text, arguments, self.file, head.line)
            self.body(group)
            parent.groups.append(group)
            return
        self.take((";",), f"after {head.text} (...)")
        parent.complex.append((head.text, arguments, head.line))

    def body(self, group):
        """Statements up to the closing brace, whose line is returned."""
        while True:
            token = self.peek()
            if token is None:
                raise LibertyError(f"{self.file}:{self.last_line}: file ends inside "
                                   f"{group.label()} opened at line {group.line}, "
                                   "which has no closing brace")
            if token.kind == "}":
                self.at += 1
                return token.line
            self.statement(group)

    def library(self):
        head = self.take(("word",), "at the start of the file")
        if head.text != "library":
            raise LibertyError(f"{self.file}:{head.line}: expected a library group, "
                               f"found {head.text!r}")
        self.take(("(",), "after library")
        names = self.arguments("library")
        self.take(("{",), "after library (...)")
        root = Library("library", names, self.file, head.line)
        closed = self.body(root)

        # A stray closing brace ends the library early, so name both places.
        token = self.peek()
        if token is not None:
            raise LibertyError(f"{self.file}:{token.line}: {token.text!r} follows the end of "
                               f"the library, which the brace at line {closed} closes; "
                               "a '}' at or before that line is unbalanced")
        return root


def parse(text, file="<text>"):
    """Library tree of Liberty text."""
    return Parser(text, file).library()


def read(path):
    """Library tree of a Liberty file."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: no such Liberty file")
    try:
        text = path.read_text()
    except UnicodeDecodeError as error:
        raise LibertyError(f"{path}: not a text file ({error.reason})") from None
    return parse(text, str(path))
