# ============================================================================
# test_wires.py    wire capacitance of block nets from SPEF
# ============================================================================

import csv
from pathlib import Path

import pytest

from fulcrum import wires

CASE = Path(__file__).parent / "cases" / "wires_block.spef"


def variant(tmp_path, old, new, count=1):
    text = CASE.read_text()
    assert text.count(old) >= count, f"'{old}' not in the case"
    path = tmp_path / "case.spef"
    path.write_text(text.replace(old, new, count))
    return path


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def test_nets_are_named_through_the_name_map():
    nets = wires.read(CASE)
    assert sorted(nets) == ["CLK", "OUT", "clk_buf", "y3"]
    assert nets["clk_buf"].wire == pytest.approx(0.75e-15)
    assert nets["clk_buf"].drivers == ["buf1/Y"]
    assert nets["clk_buf"].loads == ["div1/CLK"]


def test_an_input_port_drives_and_an_output_port_loads():
    nets = wires.read(CASE)
    assert nets["CLK"].drivers == ["CLK"] and nets["CLK"].loads == ["buf1/A"]
    assert nets["OUT"].drivers == ["tff1/Q"] and nets["OUT"].loads == ["OUT"]


def test_capacitance_unit_is_applied(tmp_path):
    nets = wires.read(variant(tmp_path, "*C_UNIT 1 PF", "*C_UNIT 1 FF"))
    assert nets["y3"].wire == pytest.approx(1.25e-18)


def test_rows_keep_the_order_asked_and_write_femtofarads(tmp_path):
    out = tmp_path / "wires.csv"
    assert wires.main([str(CASE), "--nets", "y3", "clk_buf", "--out", str(out)]) == 0
    with open(out, newline="") as stream:
        table = list(csv.DictReader(stream))
    assert [(row["net"], row["driver"], row["loads"], row["wire_fF"]) for row in table] == [
        ("y3", "div1/Y", "tff1/CLK", "1.250"),
        ("clk_buf", "buf1/Y", "div1/CLK", "0.750"),
    ]


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_missing_spef_fails(tmp_path):
    with pytest.raises(wires.WireError, match="does not exist"):
        wires.read(tmp_path / "absent.spef")


def test_net_not_in_spef_fails():
    with pytest.raises(wires.WireError, match="no \\*D_NET for q3"):
        wires.rows(wires.read(CASE), ["clk_buf", "q3"])


def test_no_net_asked_fails():
    with pytest.raises(wires.WireError, match="no net asked"):
        wires.rows(wires.read(CASE), [])


def test_net_without_end_fails(tmp_path):
    path = variant(tmp_path, "1 *6:Y *7:CLK 40\n*END\n", "1 *6:Y *7:CLK 40\n")
    with pytest.raises(wires.WireError, match="has no \\*END"):
        wires.read(path)


def test_garbled_capacitance_fails(tmp_path):
    with pytest.raises(wires.WireError, match="is not a number"):
        wires.read(variant(tmp_path, "*D_NET *3 0.00075", "*D_NET *3 0.0O075"))


def test_negative_capacitance_fails(tmp_path):
    with pytest.raises(wires.WireError, match="not a non-negative"):
        wires.read(variant(tmp_path, "*D_NET *3 0.00075", "*D_NET *3 -0.00075"))


def test_missing_unit_fails(tmp_path):
    with pytest.raises(wires.WireError, match="before \\*C_UNIT"):
        wires.read(variant(tmp_path, "*C_UNIT 1 PF\n", ""))


def test_unknown_unit_fails(tmp_path):
    with pytest.raises(wires.WireError, match="unreadable \\*C_UNIT"):
        wires.read(variant(tmp_path, "*C_UNIT 1 PF", "*C_UNIT 1 KF"))


def test_two_drivers_fail(tmp_path):
    path = variant(tmp_path, "*I *6:CLK I *D DIV_T", "*I *6:CLK O *D DIV_T")
    with pytest.raises(wires.WireError, match="clk_buf has 2 drivers"):
        wires.rows(wires.read(path), ["clk_buf"])


def test_empty_spef_fails(tmp_path):
    path = tmp_path / "empty.spef"
    path.write_text("*SPEF \"ieee 1481-1999\"\n*C_UNIT 1 PF\n")
    with pytest.raises(wires.WireError, match="holds no \\*D_NET"):
        wires.read(path)


def test_command_fails_on_a_missing_net(tmp_path, capsys):
    out = tmp_path / "wires.csv"
    assert wires.main([str(CASE), "--nets", "q3", "--out", str(out)]) == 1
    assert "no *D_NET for q3" in capsys.readouterr().err
    assert not out.exists()
