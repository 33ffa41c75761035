# ============================================================================
# test_drive.py    divider outputs against the clock pins they drive
# ============================================================================

from pathlib import Path

import pytest

from fulcrum import drive, liberty

CASE = Path(__file__).parent / "cases" / "drive.lib"
NETS = (("DRV", "Y", "FLOP", "CLK"), ("FLOP", "Q", "FLOP", "CLK"))


def library(text=None, name="case_typ"):
    text = CASE.read_text() if text is None else text
    return liberty.parse(text.replace("case_typ", name), name)


def with_limit(value, name="case_typ"):
    return library(CASE.read_text().replace("0.0256", f"{value}"), name)


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

def test_load_is_the_largest_pin_capacitance_plus_wire():
    rows = drive.rows({"case_typ": library()}, NETS)
    assert [row.driver for row in rows] == ["DRV.Y", "FLOP.Q"]
    assert rows[0].demand == pytest.approx(10.5e-15 + 10e-15, rel=1e-9, abs=0)
    assert rows[0].limit == pytest.approx(25.6e-15, rel=1e-9, abs=0)
    assert all(row.inside for row in rows)


def test_limit_equal_to_the_load_passes():
    row = drive.rows({"case_typ": with_limit(0.0205)}, NETS[:1])[0]
    assert row.inside


def test_just_past_the_limit_fails():
    row = drive.rows({"case_typ": with_limit(0.0204)}, NETS[:1])[0]
    assert not row.inside
    assert row.margin == pytest.approx(-0.1e-15, rel=1e-6, abs=0)


def test_tightest_row_in_both_orders():
    tight = drive.rows({"a": with_limit(0.0210, "a")}, NETS[:1])[0]
    loose = drive.rows({"b": with_limit(0.0300, "b")}, NETS[:1])[0]
    assert drive.tightest([tight, loose]) is tight
    assert drive.tightest([loose, tight]) is tight


def test_every_net_at_every_corner():
    rows = drive.rows({"a": with_limit(0.0210, "a"), "b": with_limit(0.0300, "b")}, NETS)
    assert [(row.driver, row.corner) for row in rows] == [
        ("DRV.Y", "a"), ("DRV.Y", "b"), ("FLOP.Q", "a"), ("FLOP.Q", "b")]


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_missing_liberty_fails(tmp_path):
    with pytest.raises(drive.DriveError, match="no such Liberty file"):
        drive.read_libraries([tmp_path / "nothing.lib"])


def test_garbled_liberty_fails(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text(CASE.read_text()[:200])
    with pytest.raises(drive.DriveError):
        drive.read_libraries([path])


def test_driver_without_max_capacitance_fails():
    text = CASE.read_text().replace("max_capacitance : 0.0256;", "")
    with pytest.raises(drive.DriveError, match="DRV pin Y has no max_capacitance"):
        drive.rows({"case_typ": library(text)}, NETS[:1])


def test_load_without_capacitance_fails():
    text = "\n".join(line for line in CASE.read_text().splitlines()
                     if "capacitance : 0.0" not in line or "max_" in line)
    with pytest.raises(drive.DriveError, match="FLOP pin CLK has no capacitance"):
        drive.rows({"case_typ": library(text)}, NETS[:1])


def test_unknown_cell_fails():
    with pytest.raises(drive.DriveError, match="no cell NOCELL"):
        drive.rows({"case_typ": library()}, (("NOCELL", "Y", "FLOP", "CLK"),))


def test_no_library_fails():
    with pytest.raises(drive.DriveError, match="no Liberty file"):
        drive.rows({}, NETS)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_command_writes_the_table_and_fails_over_a_limit(tmp_path, capsys):
    text = CASE.read_text()
    start, end = text.index("  cell (DRV)"), text.index("  cell (FLOP)")
    spare = text[start:end].replace("DRV", "DIV3_WN")
    text = text[:end] + spare + text[end:]
    over = tmp_path / "over.lib"
    over.write_text(text.replace("0.0256", "0.0100", 1).replace("DRV", "DIV23")
                    .replace("FLOP", "TFF_R"))
    out = tmp_path / "drive.rst"
    assert drive.main(["--lib", str(over), "--out", str(out)]) == 1
    err = capsys.readouterr().err
    assert "DIV23.Y -> TFF_R.CLK at case_typ is over its limit by 10.5 fF" in err
    assert "DIV3_WN" not in err
    assert out.read_text().startswith(drive.GENERATED)
