# ============================================================================
# test_corner_table.py    bench figures gathered by corner
# ============================================================================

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
