# ============================================================================
# test_liberty.py    Liberty reader on the files of tests/cases
# ============================================================================

from pathlib import Path

import pytest

from fulcrum import liberty

CASES = Path(__file__).resolve().parent / "cases"
TYP   = CASES / "case_typ.lib"


@pytest.fixture(scope="module")
def library():
    return liberty.read(TYP)


# ----------------------------------------------------------------------------
# Tree and lookups
# ----------------------------------------------------------------------------

def test_header_attributes(library):
    assert library.name == "fulcrum_case_typ_1p20V_25C"
    assert library.attr("time_unit") == "1ns"
    assert library.complex_attr("capacitive_load_unit") == ["1", "pf"]
    assert library.attr("default_operating_conditions") == "typ_1p20V_25C"


def test_cell_pin_and_timing(library):
    inverter = library.cell("INV_X1")
    assert inverter.number("area") == pytest.approx(7.2576)
    assert liberty.pin(inverter, "A").number("capacitance") == pytest.approx(0.003)
    groups = liberty.timing(liberty.pin(inverter, "Y"))
    assert [group.attr("related_pin") for group in groups] == ["A"]
    assert [table.type for table in groups[0].groups] == \
        ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]


def test_edge_arcs_of_the_divider(library):
    groups = liberty.timing(liberty.pin(library.cell("DIV3_WN"), "Y"), "CLK")
    assert [group.attr("timing_type") for group in groups] == ["rising_edge", "falling_edge"]
    assert [group.groups[0].type for group in groups] == ["cell_rise", "cell_fall"]


def test_continued_string_is_joined(library):
    table = library.cell("DIV3_WN").subgroups("statetable")[0].attr("table")
    assert "\\" not in table and "\n" not in table
    assert [entry.split(":")[0].strip() for entry in table.split(",")] == \
        ["R", "R", "R", "R", "~R"]


def test_table_has_its_index_and_values(library):
    group = liberty.timing(liberty.pin(library.cell("INV_X1"), "Y"))[0].subgroups("cell_rise")[0]
    table = library.table(group)
    assert table.index_1 == [0.01, 0.03, 0.06]
    assert table.index_2 == [0.003, 0.006, 0.012, 0.024]
    assert table.at(1, 0) == pytest.approx(0.050)
    assert table.at(0, 1) == pytest.approx(0.041)
    with pytest.raises(liberty.LibertyError, match="no entry"):
        table.at(3, 0)


def test_index_from_template():
    text = TYP.read_text().replace('index_1 ("0.01, 0.03, 0.06");\n          ', "", 1)
    library = liberty.parse(text, "inline.lib")
    group = liberty.timing(liberty.pin(library.cell("INV_X1"), "Y"))[0].subgroups("cell_rise")[0]
    assert group.complex_attr("index_1") is None
    assert library.table(group).index_1 == [0.01, 0.03, 0.06]


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

def test_missing_cell_fails(library):
    with pytest.raises(liberty.LibertyError, match=r"case_typ.lib:\d+: .* no cell NAND2_X1 "
                                                   r"\(cells: INV_X1, TAP, DIV3_WN\)"):
        library.cell("NAND2_X1")


def test_missing_pin_fails(library):
    with pytest.raises(liberty.LibertyError, match=r"cell \(INV_X1\) has no pin B \(pins: A, Y\)"):
        liberty.pin(library.cell("INV_X1"), "B")


def test_missing_attribute_fails(library):
    with pytest.raises(liberty.LibertyError, match="cell \\(TAP\\) has no attribute function"):
        library.cell("TAP").attr("function")


def test_garbled_file_fails():
    with pytest.raises(liberty.LibertyError,
                       match=r"garbled.lib:4: expected ':' or '\(' after area, found '7.2576'"):
        liberty.read(CASES / "garbled.lib")


def test_unbalanced_brace_fails():
    with pytest.raises(liberty.LibertyError,
                       match=r"unbalanced.lib:7: 'cell' follows the end of the library, "
                             r"which the brace at line 6 closes"):
        liberty.read(CASES / "unbalanced.lib")


def test_missing_brace_fails():
    text = TYP.read_text().rstrip().removesuffix("}")
    opened = r"file ends inside library \(fulcrum_case_typ_1p20V_25C\) opened at line 2"
    with pytest.raises(liberty.LibertyError, match=r"inline.lib:\d+: " + opened):
        liberty.parse(text, "inline.lib")


def test_truncated_file_fails():
    with pytest.raises(liberty.LibertyError, match=r"truncated.lib:16: file ends .* truncated"):
        liberty.read(CASES / "truncated.lib")


def test_table_with_wrong_number_of_values_fails():
    library = liberty.read(CASES / "short_table.lib")
    group = liberty.timing(liberty.pin(library.cell("INV_X1"), "Y"))[0].subgroups("cell_rise")[0]
    with pytest.raises(liberty.LibertyError,
                       match=r"short_table.lib:15: cell_rise \(delay_2x3\) has 2 rows of values "
                             r"holding 3 and 2, but its index asks for 2 rows of 3"):
        library.table(group)


def test_garbled_number_fails():
    text = TYP.read_text().replace('"0.0500, 0.0510', '"0.0500, 0.05l0', 1)
    library = liberty.parse(text, "inline.lib")
    group = liberty.timing(liberty.pin(library.cell("INV_X1"), "Y"))[0].subgroups("cell_rise")[0]
    with pytest.raises(liberty.LibertyError, match="holds '0.05l0', which is not a number"):
        library.table(group)


def test_unclosed_comment_and_string_fail():
    with pytest.raises(liberty.LibertyError, match=r"x.lib:2: comment is not closed"):
        liberty.parse('library (x) {\n  /* open\n}\n', "x.lib")
    with pytest.raises(liberty.LibertyError, match=r"x.lib:2: string is not closed"):
        liberty.parse('library (x) {\n  a : "open;\n}\n', "x.lib")


def test_missing_file_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="no such Liberty file"):
        liberty.read(tmp_path / "none.lib")


# ----------------------------------------------------------------------------
# Scalar and one-index tables
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def scalars():
    return liberty.read(CASES / "scalar_tables.lib")


def test_scalar_constraint(scalars):
    pin = liberty.pin(scalars.cell("TFF_T"), "RN")
    group = liberty.timing(pin, "CLK")[0]
    assert group.attr("timing_type") == "recovery_rising"
    table = scalars.table(group.subgroups("rise_constraint")[0])
    assert table.scalar() == pytest.approx(0.0338)
    assert table.at(0, 0) == pytest.approx(0.0338)
    with pytest.raises(liberty.LibertyError, match="is 1 by 1 and has no entry \\(1, 2\\)"):
        table.at(0, 1)


def test_one_index_table_is_one_row(scalars):
    group = liberty.timing(liberty.pin(scalars.cell("TFF_T"), "CLK"), "CLK")[0]
    table = scalars.table(group.subgroups("fall_constraint")[0])
    assert table.index_1 == [0.01, 0.03, 0.08]
    assert table.at(0, 2) == pytest.approx(0.1013)
    with pytest.raises(liberty.LibertyError, match="has an index, so it is not a scalar"):
        table.scalar()


def test_flip_flop_group_reads(scalars):
    flop = scalars.cell("TFF_T").subgroups("ff")[0]
    assert flop.names == ["IQ", "IQN"]
    assert flop.attr("clear") == "!RN"


def test_scalar_without_values_fails():
    text = (CASES / "scalar_tables.lib").read_text().replace('values ("0.0338");', "")
    library = liberty.parse(text, "inline.lib")
    group = liberty.timing(liberty.pin(library.cell("TFF_T"), "RN"), "CLK")[0]
    with pytest.raises(liberty.LibertyError, match="has no values"):
        library.table(group.subgroups("rise_constraint")[0])


# ----------------------------------------------------------------------------
# Interpolation
# ----------------------------------------------------------------------------

def table_of(index_1, index_2, values):
    return liberty.Table("cell_rise", index_1, index_2, values, "case.lib", 1)


def test_interpolation_is_bilinear_with_unequal_entries():
    table = table_of([0.1, 0.3], [0.01, 0.03], [[1.0, 2.0], [3.0, 6.0]])
    assert table.interpolate(0.1, 0.01) == pytest.approx(1.0)
    assert table.interpolate(0.3, 0.01) == pytest.approx(3.0)
    assert table.interpolate(0.1, 0.03) == pytest.approx(2.0)
    assert table.interpolate(0.2, 0.02) == pytest.approx(3.0)
    assert table.interpolate(0.3, 0.02) == pytest.approx(4.5)


def test_interpolation_of_one_index_and_of_a_scalar():
    assert table_of([0.1, 0.5], [], [[2.0, 4.0]]).interpolate(0.2) == pytest.approx(2.5)
    assert table_of([], [], [[7.0]]).interpolate(0.2, 0.4) == 7.0


@pytest.mark.parametrize("first, second", [(0.0999, 0.02), (0.3001, 0.02), (0.2, 0.0099),
                                           (0.2, 0.0301)],
                         ids=["below-index_1", "above-index_1", "below-index_2",
                              "above-index_2"])
def test_interpolation_just_outside_an_index_fails(first, second):
    table = table_of([0.1, 0.3], [0.01, 0.03], [[1.0, 2.0], [3.0, 6.0]])
    with pytest.raises(liberty.LibertyError, match="outside the index"):
        table.interpolate(first, second)


@pytest.mark.parametrize("index_1, second, match", [([0.3, 0.1], 0.02, "does not increase"),
                                                    ([0.1, 0.3], None, "needs a point")],
                         ids=["decreasing", "missing-point"])
def test_interpolation_that_cannot_be_read_fails(index_1, second, match):
    table = table_of(index_1, [0.01, 0.03], [[1.0, 2.0], [3.0, 6.0]])
    with pytest.raises(liberty.LibertyError, match=match):
        table.interpolate(0.2, second)
