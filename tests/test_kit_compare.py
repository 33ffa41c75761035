# ============================================================================
# test_kit_compare.py    kit divide-by-3 comparison: area, deck, report
# ============================================================================

import re

import pytest

from fulcrum import bench, corners, spice
from fulcrum import kit_compare as kc

LEF_TEXT = """\
VERSION 5.8 ;
MACRO cell_a
  CLASS CORE ;
  SIZE 1.92 BY 3.78 ;
  SITE CoreSite ;
END cell_a
MACRO cell_b
  CLASS CORE ;
  SIZE 12.96 BY 3.78 ;
END cell_b
MACRO garbled
  CLASS CORE ;
  SIZE 1.92 x 3.78 ;
END garbled
MACRO unsized
  CLASS CORE ;
END unsized
END LIBRARY
"""

PLACEHOLDERS = ("vdd", "clk_low", "clk_high", "clk_delay", "clk_edge", "clk_width", "clk_period")

@pytest.fixture
def lef(tmp_path):
    path = tmp_path / "cells.lef"
    path.write_text(LEF_TEXT)
    return path


def setup_in(folder, netlist):
    header = folder / "header.spice"
    header.write_text("* header\n")
    return bench.Setup(header=header, netlist=[netlist], vdd=1.2, f_rated=3.0e9,
                       f_floor=0.5e9, folder=folder)


def result(corner="typ_1p20V_25C", fmax=2.5e9, divides=True, error=None):
    figure = {"divides": divides, "why": "exact" if divides else "short", "energy": 80e-15}
    return kc.Result(corner=corner, f_rated=3.0e9, f_floor=0.5e9, area=105.2352,
                     fmax=None if error else fmax, floor=None if error else dict(figure),
                     rated=None if error else dict(figure), runs=["floor"], error=error)


# ----------------------------------------------------------------------------
# LEF area
# ----------------------------------------------------------------------------

def test_known_cell_gives_its_size(lef):
    assert kc.lef_size(lef, "cell_a") == (1.92, 3.78)


def test_area_counts_repeated_cells(lef):
    assert kc.area(lef, ["cell_b", "cell_b", "cell_a"]) == pytest.approx(2 * 12.96 * 3.78 + 1.92 * 3.78)


def test_missing_cell_is_named(lef):
    with pytest.raises(kc.LefError, match="no MACRO sg13g2_nor2_1"):
        kc.lef_size(lef, "sg13g2_nor2_1")


def test_prefix_of_a_cell_is_not_the_cell(lef):
    with pytest.raises(kc.LefError, match="no MACRO cell"):
        kc.lef_size(lef, "cell")


def test_garbled_size_is_quoted(lef):
    with pytest.raises(kc.LefError, match=r"SIZE can't be read: 'SIZE 1.92 x 3.78 ;'"):
        kc.lef_size(lef, "garbled")


def test_macro_without_size_fails(lef):
    with pytest.raises(kc.LefError, match="0 SIZE lines"):
        kc.lef_size(lef, "unsized")


def test_missing_lef_fails(tmp_path):
    with pytest.raises(kc.LefError, match="missing LEF"):
        kc.lef_size(tmp_path / "none.lef", "cell_a")


def test_kit_divider_area():
    assert kc.lef_size(kc.KIT_LEF, "sg13g2_nor2_1") == (1.92, 3.78)
    assert kc.area(kc.KIT_LEF, kc.DIVIDER) == pytest.approx(105.2352)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def test_template_holds_the_cells_and_separate_supplies():
    lines = kc.TEMPLATE.read_text().splitlines()
    assert not lines[0].startswith("*") and lines[-1].strip() == ".end"
    text = "\n".join(lines)
    for name in PLACEHOLDERS:
        assert f"{{{name}}}" in text

    instances = {line.split()[0]: line.split() for line in lines if line.startswith("X")}
    assert [words[-1] for words in instances.values()].count("sg13g2_dfrbpq_1") == 2
    divider = [words for words in instances.values() if words[-1] != kc.LOAD]
    assert len(divider) == 3 and all("vdd_dut" in words for words in divider)
    assert "vdd_load" in instances["XLOAD"] and "vdd_dut" not in instances["XLOAD"]
    assert re.search(r"^VDUT\s+vdd_dut\s+0\s", text, re.M)
    assert re.search(r"^VLOAD\s+vdd_load\s+0\s", text, re.M)


def test_deck_drops_the_state_and_probes_the_kit_nodes(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    text, clock = kc.deck(setup_in(tmp_path, netlist), 1.0e9, 46)
    lines = text.splitlines()
    assert not any(line.startswith(".ic") for line in lines)
    assert "wrdata wave.txt v(clk) v(y) i(vdut)" in lines
    assert f".include {netlist.resolve()}" in lines
    assert lines[-1] == ".end" and clock.period == pytest.approx(1e-9, rel=1e-9, abs=0)
    assert f"{spice.MAX_STEP:.3g}" in next(line for line in lines if line.startswith(".tran"))


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def test_fmax_outside_the_search_is_a_bound():
    assert kc.fmax_text(result(fmax=0.0)) == "< 1.0"
    assert kc.fmax_text(result(fmax=kc.FMAX_HIGH)) == ">= 12.0"
    assert kc.fmax_text(result(fmax=2.7617e9)) == "2.76"


def test_failed_corner_prints_no_figure():
    text = kc.table([result(), result(corner="slow_1p08V_125C", error="ngspice exited 1")],
                    "extracted")
    row = next(line for line in text.splitlines() if "slow_1p08V_125C" in line)
    assert row.split()[1:4] == ["failed", "failed", "failed"]
    assert "FAILED" in kc.line(result(error="ngspice exited 1"))


def test_energy_of_a_run_that_does_not_divide_is_marked():
    text = kc.table([result(divides=False)], "schematic")
    assert "80.0 *" in text and "does not divide" in text and "not extracted" in text


def test_table_is_valid_restructuredtext():
    import docutils.core as core
    text = kc.table([result(), result(corner="fs_1p20V_25C", divides=False)], "extracted")
    core.publish_doctree(text, settings_overrides={"halt_level": 2, "report_level": 2})


# ----------------------------------------------------------------------------
# One run
# ----------------------------------------------------------------------------

def test_schematic_divider_divides_at_one_gigahertz(tmp_path):
    header = corners.write_header(corners.corner("typ_1p20V_25C"), tmp_path)
    setup = bench.Setup(header=header, netlist=[kc.KIT_SPICE], vdd=1.2, f_rated=3.0e9,
                        f_floor=0.5e9, folder=tmp_path)
    figure = kc.steady(setup, "one", 1.0e9)
    assert figure["divides"], figure["why"]
    assert 20e-15 < figure["energy"] < 400e-15
