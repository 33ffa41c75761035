# ============================================================================
# test_corner_table.py    bench figures gathered by corner
# ============================================================================

import shutil
from pathlib import Path

import docutils.core
import pytest

from fulcrum import corner_table as ct

FIGURES = ("sequence_ok = 1\nq1b_hold_frac = {hold}\nq1b_hold_high_frac = 0.9\n"
           "energy_floor_fj = 150.5\nenergy_rated_fj = 30.7\ny_high_periods = 1.65\n"
           "fmax_ghz = 5.04\nstart_cycles = 1\n")


def write(folder, corner, text):
    path = folder / corner / "command.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)


def test_rows_follow_the_corners_given(tmp_path):
    write(tmp_path, "typ", FIGURES.format(hold=0.82))
    write(tmp_path, "slow", "# a note line\n" + FIGURES.format(hold=0.81))
    text = ct.table(tmp_path, ["slow", "typ"])
    lines = [line for line in text.splitlines() if line.startswith(("slow", "typ"))]
    assert [line.split()[0] for line in lines] == ["slow", "typ"]
    assert "0.810" in lines[0] and "0.820" in lines[1]


def test_missing_log_fails(tmp_path):
    with pytest.raises(ValueError, match="missing bench log"):
        ct.table(tmp_path, ["typ"])


def test_garbled_figure_fails(tmp_path):
    write(tmp_path, "typ", FIGURES.format(hold="0.8x"))
    with pytest.raises(ValueError, match="not a number"):
        ct.table(tmp_path, ["typ"])


def test_unreadable_line_fails(tmp_path):
    write(tmp_path, "typ", FIGURES.format(hold=0.82) + "Hold = 3\n")
    with pytest.raises(ValueError, match="unreadable figure line"):
        ct.table(tmp_path, ["typ"])


def test_missing_figure_fails(tmp_path):
    write(tmp_path, "typ", FIGURES.format(hold=0.82).replace("fmax_ghz = 5.04\n", ""))
    with pytest.raises(ValueError, match="no fmax_ghz"):
        ct.table(tmp_path, ["typ"])


# ----------------------------------------------------------------------------
# Netlist hashes
# ----------------------------------------------------------------------------

CASES = Path(__file__).resolve().parents[1] / "tests" / "cases" / "stamp"
CELLS = ("DIV3_WN", "INV_X1")


@pytest.fixture
def netlists(tmp_path):
    """Logs of two corners, and the same netlists extracted and simulated."""
    for corner, hold in (("typ", 0.82), ("slow", 0.81)):
        write(tmp_path / "sim", corner, FIGURES.format(hold=hold))
    for folder in ("extracted", "simulated"):
        (tmp_path / folder).mkdir()
        for cell in CELLS:
            shutil.copy(CASES / f"{cell}.spice", tmp_path / folder)
    return tmp_path


def document(folder):
    return ct.document(folder / "sim", ["typ", "slow"],
                       [folder / "extracted" / f"{cell}.spice" for cell in CELLS],
                       folder / "simulated")


def test_document_names_each_netlist_hash(netlists):
    lines = document(netlists).splitlines()
    assert lines[0] == ct.NOTE
    assert lines[1] == ("   netlist DIV3_WN sha256 "
                        "6a924136069eda54c1d0362405affd4d64bec98ecca4cc37093cde51cd8920d5")
    assert lines[2].startswith("   netlist INV_X1 sha256 7141d80f")
    assert lines[3] == ""


def test_document_reads_back(netlists):
    path = netlists / "corners.rst"
    path.write_text(document(netlists))
    hashes, rows = ct.read(path)
    assert list(hashes) == list(CELLS)
    assert list(rows) == ["typ", "slow"]
    assert rows["slow"][1] == 0.81


def test_note_and_hashes_are_one_comment(netlists):
    tree = docutils.core.publish_doctree(document(netlists),
                                         settings_overrides={"halt_level": 2})
    comments = [node for node in tree.children if node.tagname == "comment"]
    assert len(comments) == 1
    assert comments[0].astext().count("sha256") == 2
    assert "sha256" not in tree.children[-1].astext()


def test_document_without_a_netlist_fails(netlists):
    (netlists / "extracted" / "INV_X1.spice").unlink()
    with pytest.raises(ValueError, match="INV_X1.spice: no such netlist"):
        document(netlists)


def test_document_of_a_run_on_another_netlist_fails(netlists):
    with open(netlists / "simulated" / "DIV3_WN.spice", "a") as stream:
        stream.write("* older\n")
    with pytest.raises(ValueError, match="the run simulated another netlist"):
        document(netlists)


def test_document_from_two_folders_fails(netlists):
    with pytest.raises(ValueError, match="from one folder"):
        ct.document(netlists / "sim", ["typ"], [netlists / "extracted" / "DIV3_WN.spice",
                                               netlists / "simulated" / "INV_X1.spice"],
                    netlists / "simulated")


def test_missing_table_fails(tmp_path):
    with pytest.raises(ValueError, match="no such corner table"):
        ct.read(tmp_path / "corners.rst")


@pytest.mark.parametrize("old, new, message", [
    ("do not edit.", "do not edit", "expected the generated note"),
    ("   netlist INV_X1 sha256 7141", "   netlist INV_X1 sha256 714", "not 64 hex digits"),
    ("   netlist INV_X1", "   netlist DIV3_WN", "named twice"),
    ("Sequence", "Order   ", "expected the table"),
    ("0.810", "0.8l0", "a figure of slow is not a number"),
    ("\nslow ", "\nslow 1 ", "expected 8 fields")])
def test_garbled_table_fails(netlists, old, new, message):
    path = netlists / "corners.rst"
    path.write_text(document(netlists).replace(old, new, 1))
    with pytest.raises(ValueError, match=message):
        ct.read(path)


def test_committed_table_reads():
    hashes, rows = ct.read(Path(__file__).resolve().parents[1] / "doc" / "cells" /
                           "DIV3_WN_corners.rst")
    assert set(hashes) == set(CELLS)
    assert len(rows) == 5
