# ============================================================================
# test_cell.py    cell description reader on good and broken descriptions
# ============================================================================

from pathlib import Path

import pytest

from fulcrum import cell

ROOT  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
FLOP   = CASES / "cell_flop.toml"
MODES  = CASES / "cell_modes.toml"
STATES = CASES / "cell_states.toml"


def edited(tmp_path, base, old, new):
    """A copy of a case description with one piece of text replaced."""
    text = base.read_text()
    assert old in text, f"{old!r} is not in {base.name}"
    path = tmp_path / base.name
    path.write_text(text.replace(old, new, 1))
    return path


# ----------------------------------------------------------------------------
# Descriptions of the library
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["INV_X1", "TAP", "DIV3_WN", "DIV23", "TFF_R"])
def test_library_cells_read(name):
    description = cell.load(ROOT / "cells" / name / f"{name}.toml")
    assert description.cell == name


def test_flip_flop_tables():
    description = cell.load(FLOP)
    assert description.ff == cell.FlipFlop(("IQ", "IQN"), "CLK", "IQN", "!RN")
    assert description.clock() == "CLK"
    assert [(arc.type, arc.sense, arc.edges) for arc in description.arcs] == [
        ("rising_edge", "", ("rise", "fall")), ("clear", "positive_unate", ("fall",))]
    assert description.constraints == [
        cell.Constraint("RN", "CLK", ("recovery_rising", "removal_rising"))]
    assert description.pulses == [cell.Pulse("CLK", ("high", "low")), cell.Pulse("RN", ("low",))]
    assert description.divider == cell.Divider(2, {})


def test_modes_and_their_edges():
    description = cell.load(MODES)
    assert description.divider.modes == {"MC": {"high": 2, "low": 3}}
    assert description.divider.mode_pin() == "MC"
    rise, fall = description.arcs
    assert (rise.edge_in("high"), rise.edge_in("low")) == (7, 9)
    assert (fall.edge_in("high"), fall.edge_in("low")) == (8, 10)
    assert description.constraints[0].edge_in("low") == 10
    with pytest.raises(ValueError, match="no at_edge for mode level 'middle'"):
        rise.edge_in("middle")


def test_three_node_state_table():
    table = cell.load(STATES).statetable
    assert (table.inputs, table.nodes) == (("CLK", "MC"), ("N1", "N2", "M"))
    assert [row.split()[0] for row in table.rows] == ["F"] * 2 + ["R"] * 8 + ["L", "H"]
    assert table.rows[0] == "F  L : - - - : N N L"


def test_divider_state_table_of_the_library():
    table = cell.load(ROOT / "cells" / "DIV23" / "DIV23.toml").statetable
    assert table.nodes == ("N1", "N2", "M")
    assert len(table.rows) == 12


def test_single_edge_count_needs_no_level():
    description = cell.load(ROOT / "cells" / "DIV3_WN" / "DIV3_WN.toml")
    assert [arc.edge_in() for arc in description.arcs] == [7, 10]


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("ratio, message", [
    ("2", None), ("1", "ratio 1 divides nothing")], ids=["two", "one"])
def test_divider_ratio_limit(tmp_path, ratio, message):
    path = edited(tmp_path, FLOP, "ratio = 2", f"ratio = {ratio}")
    if message is None:
        assert cell.load(path).divider.ratio == 2
    else:
        with pytest.raises(ValueError, match=message):
            cell.load(path)


@pytest.mark.parametrize("count, message", [
    ("1", None), ("0", "at_edge counts edges from 1, not 0")], ids=["one", "zero"])
def test_at_edge_limit(tmp_path, count, message):
    path = edited(tmp_path, MODES, "at_edge = {high = 7, low = 9}",
                  f"at_edge = {{high = {count}, low = 9}}")
    if message is None:
        assert cell.load(path).arcs[0].edge_in("high") == 1
    else:
        with pytest.raises(ValueError, match=message):
            cell.load(path)


@pytest.mark.parametrize("ratio", ["1", "true", '"2"'], ids=["one", "bool", "text"])
def test_mode_ratio_must_be_a_count(tmp_path, ratio):
    path = edited(tmp_path, MODES, "high = 2, low = 3", f"high = {ratio}, low = 3")
    with pytest.raises(ValueError, match="not a whole number from 2"):
        cell.load(path)


# ----------------------------------------------------------------------------
# Unknown and garbled entries
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("base, old, new, message", [
    (FLOP,  "[divider]", "[dividers]", r"unknown key 'dividers'"),
    (FLOP,  "[[pulse]]\npin    = \"CLK\"", "[[pulse]]\npin    = \"CLK\"\nwidth  = 1",
     r"pulse 1: unknown key 'width'"),
    (FLOP,  "clear      = \"!RN\"", "reset      = \"!RN\"", r"ff: unknown key 'reset'"),
    (FLOP,  'state      = ["IQ", "IQN"]', 'state      = ["IQ"]', "must name two distinct nodes"),
    (FLOP,  'state      = ["IQ", "IQN"]', 'state      = ["IQ", "IQ"]',
     "must name two distinct nodes"),
    (FLOP,  'state      = ["IQ", "IQN"]', 'state      = ["Q", "IQN"]', "has the name of a port"),
    (FLOP,  'next_state = "IQN"', 'next_state = "D"', "'next_state' names D"),
    (FLOP,  'clear      = "!RN"', 'clear      = "!SN"', "'clear' names SN"),
    (FLOP,  'clocked_on = "CLK"', 'clocked_on = ""', "'clocked_on' is empty"),
    (FLOP,  '"recovery_rising", "removal_rising"', '"recovery_rising", "removal_falling"',
     "unknown type 'removal_falling'"),
    (FLOP,  '"recovery_rising", "removal_rising"', '"recovery_rising", "recovery_rising"',
     "'types' lists an entry twice"),
    (FLOP,  '"recovery_rising", "removal_rising"', '', "'types' must be a non-empty list"),
    (FLOP,  'pin     = "RN"\nrelated = "CLK"\ntypes', 'pin     = "RN"\nrelated = "RN"\ntypes',
     "related pin 'RN' is not a clock"),
    (FLOP,  'pin     = "RN"\nrelated = "CLK"\ntypes', 'pin     = "Q"\nrelated = "CLK"\ntypes',
     "pin 'Q' is not an input"),
    (FLOP,  'levels = ["high", "low"]', 'levels = ["high", "middle"]',
     "unknown level 'middle'"),
    (FLOP,  'pin    = "RN"\nlevels = ["low"]', 'pin    = "CLK"\nlevels = ["low"]',
     "two \\[\\[pulse\\]\\] entries name the same pin"),
    (FLOP,  'type    = "clear"', 'type    = "preset"', "unknown type 'preset'"),
    (FLOP,  'sense   = "positive_unate"\nedges   = ["fall"]',
     'sense   = "positive_unate"\nedges   = ["rise"]', "a clear arc only falls the output"),
    (FLOP,  'sense   = "positive_unate"\nedges   = ["fall"]',
     'sense   = "non_unate"\nedges   = ["fall"]', "a clear arc only falls the output"),
    (FLOP,  'type    = "rising_edge"\nedges   = ["rise", "fall"]',
     'type    = "rising_edge"\nedges   = ["rise", "rise"]', "once each"),
    (FLOP,  "[divider]\nratio = 2",
     '[divider]\nratio = 2\n\n[statetable]\ninputs = ["CLK"]\nnodes = ["N1"]\nrows = []',
     "a statetable or an ff group, not both"),
    (MODES, "modes = {MC = {high = 2, low = 3}}", "modes = {MC = {high = 2}}",
     "must give a ratio for each of high, low"),
    (MODES, "modes = {MC = {high = 2, low = 3}}", "modes = {Y = {high = 2, low = 3}}",
     "mode pin 'Y' is not an input"),
    (MODES, "modes = {MC = {high = 2, low = 3}}", "modes = 2",
     "'modes' must be a table of one mode pin"),
    (MODES, "at_edge = {high = 7, low = 9}", "at_edge = {high = 7}",
     "must give one edge for each mode level"),
    (MODES, "at_edge = {high = 7, low = 9}", "at_edge = 9",
     "a cell with modes needs at_edge for each mode level"),
    (MODES, "at_edge = {high = 7, low = 9}", 'at_edge = "9"', "at_edge must be an edge count"),
    (MODES, 'types   = ["setup_falling", "hold_falling"]\nat_edge = {high = 8, low = 10}',
     'types   = ["setup_falling", "hold_falling"]',
     "constraint 1: a dynamic cell's constraint needs at_edge"),
    (MODES, 'edges   = ["rise"]\nat_edge = {high = 7, low = 9}', 'edges   = ["rise"]',
     "arc 1: a dynamic cell's edge arc needs at_edge"),
    (STATES, '"R  - : L L L : H L N"', '"R  - : L L L : H L"', "does not fit 2 inputs and 3 nodes"),
    (STATES, '"R  - : L L L : H L N"', '"R  - : L L : H L N"', "does not fit 2 inputs and 3 nodes"),
    (STATES, '"R  - : L L L : H L N"', '"R  - : L L L : H Q N"',
     "gives a next node the value 'Q'"),
    (STATES, '"R  - : L L L : H L N"', '"R  - : L N L : H L N"',
     "gives a present node the value 'N'"),
    (STATES, '"F  L : - - - : N N L"', '"P  L : - - - : N N L"', "gives an input the value 'P'"),
    (STATES, 'inputs = ["CLK", "MC"]', 'inputs = ["CLK", "Y"]',
     "state table input 'Y' is not an input"),
    (STATES, 'nodes  = ["N1", "N2", "M"]', 'nodes  = ["N1", "N2", "MC"]',
     "node MC has the name of a port"),
    (STATES, 'nodes  = ["N1", "N2", "M"]', 'nodes  = ["N1", "N2", "N1"]', "'nodes' lists a name twice"),
    (STATES, 'nodes  = ["N1", "N2", "M"]', 'nodes  = []', "'nodes' must be a non-empty list"),
    (STATES, "rows   = [", "rows   = []\nrest   = [", "unknown key 'rest'"),
], ids=["top-level", "pulse-key", "ff-key", "ff-one-state", "ff-same-state", "ff-port-name",
        "next-state", "clear-pin", "clocked-on-empty", "constraint-type", "constraint-twice",
        "constraint-none", "constraint-related", "constraint-output", "pulse-level",
        "pulse-twice", "arc-type", "clear-rise", "clear-non-unate", "edges-twice",
        "ff-and-statetable", "mode-level", "mode-pin", "modes-number", "at-edge-level",
        "at-edge-single", "at-edge-text", "constraint-at-edge", "arc-at-edge",
        "row-short-next", "row-short-present", "row-next-value", "row-present-value",
        "row-input-value", "table-input-output", "table-node-port", "table-node-twice",
        "table-no-nodes", "table-key"])
def test_broken_description_fails(tmp_path, base, old, new, message):
    with pytest.raises(ValueError, match=message):
        cell.load(edited(tmp_path, base, old, new))


def test_state_table_without_rows_fails(tmp_path):
    text = STATES.read_text()
    start = text.index("rows   = [")
    end = text.index("]", text.index('"H  - :')) + 1
    path = tmp_path / STATES.name
    path.write_text(text[:start] + "rows   = []" + text[end:])
    with pytest.raises(ValueError, match="'rows' is empty"):
        cell.load(path)


def test_garbled_toml_fails(tmp_path):
    path = edited(tmp_path, FLOP, "[ff]", "[ff")
    with pytest.raises(ValueError, match="cell_flop.toml"):
        cell.load(path)


def test_missing_description_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="no such cell description"):
        cell.load(tmp_path / "NONE.toml")
