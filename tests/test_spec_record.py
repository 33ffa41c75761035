# ============================================================================
# test_spec_record.py    recorded spec values and their netlist hashes
# ============================================================================

import shutil
from pathlib import Path

import pytest

from fulcrum import spec_record

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases" / "stamp"
CONFIG = CASES / "case.toml"
CELLS  = ("INV_X1", "DIV3_WN")

HASHES = {"INV_X1":  "7141d80f46d8b42958d2005b13523f171b58f5a94d7869465f91a3adee036488",
          "DIV3_WN": "6a924136069eda54c1d0362405affd4d64bec98ecca4cc37093cde51cd8920d5"}


@pytest.fixture
def folders(tmp_path):
    """Extracted and simulated netlists of the test library, the same files."""
    extracted, simulated = tmp_path / "extracted", tmp_path / "simulated"
    for folder in (extracted, simulated):
        folder.mkdir()
        for cell in CELLS:
            shutil.copy(CASES / f"{cell}.spice", folder)
    return extracted, simulated


def record(folders, values=CASES / "run.csv"):
    return spec_record.record(values, CONFIG, *folders)


# ----------------------------------------------------------------------------
# Recording
# ----------------------------------------------------------------------------

def test_record_names_the_run_and_every_netlist(folders):
    lines = record(folders).splitlines()
    assert lines[0] == f"# signoff run {CONFIG}"
    assert lines[1:3] == [f"# netlist {cell} sha256 {HASHES[cell]}" for cell in CELLS]
    assert lines[3:] == (CASES / "run.csv").read_text().splitlines()


def test_record_reads_back(folders, tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(record(folders))
    recorded = spec_record.read(path)
    assert recorded.run == f"signoff run {CONFIG}"
    assert recorded.netlists == HASHES
    assert [value.row for value in recorded.values][:2] == ["div3_wn_sequence",
                                                            "div3_wn_fmax_typ"]


def test_record_of_a_missing_file_fails(folders, tmp_path):
    with pytest.raises(ValueError, match="no such values file"):
        record(folders, tmp_path / "values.csv")


def test_record_of_a_garbled_file_fails(folders, tmp_path):
    measured = tmp_path / "values.csv"
    measured.write_text("row,where,value,unit,netlist\ndiv3_wn_start,typ_1p20V_25C,1.0,layout\n")
    with pytest.raises(ValueError, match=r"values.csv:2: expected 5 fields, found 4"):
        record(folders, measured)


def test_record_without_a_netlist_fails(folders):
    (folders[0] / "DIV3_WN.spice").unlink()
    with pytest.raises(ValueError, match=r"DIV3_WN.spice: no such netlist; make extract"):
        record(folders)


def test_record_of_a_run_on_another_netlist_fails(folders):
    with open(folders[1] / "INV_X1.spice", "a") as stream:
        stream.write("* older\n")
    with pytest.raises(ValueError, match="the run simulated another netlist than the one "
                                         "extracted"):
        record(folders)


def test_record_of_a_run_without_the_netlist_fails(folders):
    (folders[1] / "INV_X1.spice").unlink()
    with pytest.raises(ValueError, match="the run did not simulate INV_X1"):
        record(folders)


def test_record_without_library_cells_fails(folders, tmp_path):
    config = tmp_path / "case.toml"
    config.write_text('[library]\ncells = []\n')
    with pytest.raises(ValueError, match=r"no list of cells in \[library\]"):
        spec_record.record(CASES / "run.csv", config, *folders)


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("old, new, message", [
    ("# netlist DIV3_WN sha256 6a92", "# netlist DIV3_WN sha256 6a9", "is not 64 hex digits"),
    ("# netlist DIV3_WN sha256 6a92", "# netlist DIV3_WN 6a92", "expected 'netlist CELL"),
    ("# netlist DIV3_WN", "# netlist INV_X1", "netlist INV_X1 is named twice"),
    ("# netlist DIV3_WN", "# netlist 3DIV", "is not a cell name"),
    ("row,where", "#\nrow,where", "expected 'netlist CELL")])
def test_garbled_hash_line_fails(tmp_path, old, new, message):
    path = tmp_path / "values.csv"
    path.write_text((CASES / "values.csv").read_text().replace(old, new, 1))
    with pytest.raises(ValueError, match=message):
        spec_record.read(path)


def test_values_without_hashes_fail(tmp_path):
    lines = (CASES / "values.csv").read_text().splitlines(keepends=True)
    path = tmp_path / "values.csv"
    path.write_text(lines[0] + "".join(lines[3:]))
    with pytest.raises(ValueError, match="names no netlist hash"):
        spec_record.read(path)


def test_line_numbers_count_the_hashes(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text((CASES / "values.csv").read_text().replace("5.03906", "5.0x"))
    with pytest.raises(ValueError, match=r"values.csv:6: row div3_wn_fmax_typ has the value"):
        spec_record.read(path)


def test_committed_values_read():
    recorded = spec_record.read(ROOT / "views" / "spec" / "values.csv")
    assert recorded.run == "signoff run signoff/fulcrum.toml"
    assert set(recorded.netlists) == set(spec_record.library_cells(ROOT / "signoff" /
                                                                   "fulcrum.toml"))
    assert {value.row for value in recorded.values} >= {"div3_wn_sequence", "div3_wn_q1b_hold"}
