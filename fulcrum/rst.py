# ============================================================================
# rst.py    simple reStructuredText tables
# ============================================================================


def simple_table(rows):
    """A simple table of rows of strings, the first row as its heading."""
    if len(rows) < 2 or any(len(row) != len(rows[0]) for row in rows):
        raise ValueError("a table needs a heading and rows of equal length")
    widths = [max(len(row[k]) for row in rows) for k in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()

    return "\n".join([rule, line(rows[0]), rule, *map(line, rows[1:]), rule]) + "\n"


def indent(text, spaces=3):
    """text indented for the body of a directive."""
    pad = " " * spaces
    return "".join(pad + line + "\n" if line else "\n" for line in text.splitlines())
