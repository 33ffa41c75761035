# ============================================================================
# test_stamp.py    committed results against a build and a run
# ============================================================================

import math
import shutil
import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest

from fulcrum import bench, corner_table, div23_bench, spec_record, stamp, tff_r_bench

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "stamp"
CELLS = ("INV_X1", "DIV3_WN")

FMAX_STEP  = 0.04296875
PULSE_STEP = 0.56640625

FIGURES = ("sequence_ok = 1\nq1b_hold_frac = 0.82\nfmax_ghz = 5.04\nstart_cycles = 1\n"
           "energy_floor_fj = 150.5\nenergy_rated_fj = 30.7\ny_high_periods = 1.65\n")


@pytest.fixture
def case(tmp_path):
    """The test library built, run and committed, every file in tmp_path."""
    extracted, simulated = tmp_path / "extracted", tmp_path / "simulated"
    for folder in (extracted, simulated):
        folder.mkdir()
        for cell in CELLS:
            shutil.copy(CASES / f"{cell}.spice", folder)
    for name in ("case.toml", "values.csv", "run.csv", "steps.toml"):
        shutil.copy(CASES / name, tmp_path)

    logs = tmp_path / "sim"
    for corner in ("typ", "slow"):
        (logs / corner).mkdir(parents=True)
        (logs / corner / "command.log").write_text(FIGURES)
    table = tmp_path / "corners.rst"
    table.write_text(corner_table.document(logs, ["typ", "slow"],
                                           [extracted / f"{cell}.spice" for cell in CELLS],
                                           simulated))
    return SimpleNamespace(root=tmp_path, config=tmp_path / "case.toml", extracted=extracted,
                           simulated=simulated, values=tmp_path / "values.csv",
                           run=tmp_path / "run.csv", steps=tmp_path / "steps.toml",
                           table=table)


def check(case):
    return stamp.check(case.config, case.extracted, case.simulated, case.values, case.run,
                       case.steps, [case.table])


def faults(case):
    return check(case).faults


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def set_run_value(case, row, value):
    """The run's value of row (at the typical corner), as the benches print it."""
    lines = case.run.read_text().splitlines()
    for k, line in enumerate(lines):
        fields = line.split(",")
        if fields[0] == row and fields[1] == "typ_1p20V_25C":
            fields[2] = f"{value:.6g}"
            lines[k] = ",".join(fields)
    case.run.write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def test_unchanged_netlists_and_values_pass(case, capsys):
    report = check(case)
    assert report.faults == []
    printed = capsys.readouterr().out
    assert "netlist DIV3_WN sha256 6a924136069e" in printed
    assert "div3_wn_fmax_typ at typ_1p20V_25C: run 5.03906 GHz, committed 5.03906 GHz" in printed


def test_changed_netlist_fails(case):
    for folder in (case.extracted, case.simulated):
        with open(folder / "DIV3_WN.spice", "a") as stream:
            stream.write("* redrawn\n")
    found = faults(case)
    assert len(found) == 2
    assert all("netlist DIV3_WN sha256 6a924136069e" in fault for fault in found)
    assert any(str(case.values) in fault for fault in found)
    assert any(str(case.table) in fault for fault in found)


def test_netlist_that_the_run_simulated_differs_fails(case):
    with open(case.simulated / "INV_X1.spice", "a") as stream:
        stream.write("* stale\n")
    [fault] = faults(case)
    assert "the run simulated another netlist than the one extracted" in fault


def test_missing_netlist_fails(case):
    (case.extracted / "INV_X1.spice").unlink()
    found = faults(case)
    assert any("INV_X1.spice: no such netlist" in fault for fault in found)
    assert any("names netlist INV_X1, and" in fault and "is missing" in fault for fault in found)


def test_missing_netlist_of_the_run_fails(case):
    (case.simulated / "DIV3_WN.spice").unlink()
    [fault] = faults(case)
    assert "DIV3_WN.spice: no such netlist" in fault


def test_library_cell_without_a_hash_fails(case):
    edit(case.values, "# netlist DIV3_WN sha256 "
                      "6a924136069eda54c1d0362405affd4d64bec98ecca4cc37093cde51cd8920d5\n", "")
    [fault] = faults(case)
    assert "names no netlist hash of DIV3_WN" in fault


def test_hash_of_a_cell_outside_the_library_fails(case):
    edit(case.values, "row,where", "# netlist TFF_R sha256 " + "0" * 64 + "\nrow,where")
    [fault] = faults(case)
    assert "names netlist TFF_R, which is not a cell of the library" in fault


def test_table_cell_whose_netlist_is_missing_fails(case):
    edit(case.table, "   netlist INV_X1", "   netlist TFF_R")
    [fault] = faults(case)
    assert "names netlist TFF_R, and" in fault and "is missing" in fault


# ----------------------------------------------------------------------------
# Values within their steps
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("row, committed, step", [("div3_wn_fmax_typ", 5.0390625, FMAX_STEP),
                                                  ("tff_r_min_pulse_typ", 93.6328125, PULSE_STEP)])
@pytest.mark.parametrize("steps", [1, -1])
def test_one_step_off_passes(case, row, committed, step, steps):
    set_run_value(case, row, committed + steps * step)
    assert faults(case) == []


@pytest.mark.parametrize("row, committed, step", [("div3_wn_fmax_typ", 5.0390625, FMAX_STEP),
                                                  ("tff_r_min_pulse_typ", 93.6328125, PULSE_STEP)])
@pytest.mark.parametrize("steps", [2, -2, 1.02, -1.02])
def test_more_than_one_step_off_fails(case, row, committed, step, steps):
    set_run_value(case, row, committed + steps * step)
    [fault] = faults(case)
    assert fault.startswith(f"{row} at typ_1p20V_25C: run ")
    assert fault.endswith("more than one step apart")


@pytest.mark.parametrize("row, value", [("div3_wn_sequence", 0), ("div3_wn_start", 2),
                                        ("div3_wn_start", 0)])
def test_flag_or_count_that_differs_fails(case, row, value):
    set_run_value(case, row, value)
    [fault] = faults(case)
    assert fault.startswith(f"{row} at typ_1p20V_25C: run {value}")


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_figure_that_is_no_finite_number_fails(case, value):
    edit(case.run, "5.03906,GHz", f"{value},GHz")
    [fault] = faults(case)
    assert fault.startswith("div3_wn_fmax_typ at typ_1p20V_25C: run ")


@pytest.mark.parametrize("value", [31.25, 7.8125])
def test_one_halving_off_passes(case, value):
    set_run_value(case, "div3_wn_lowest", value)
    assert faults(case) == []


@pytest.mark.parametrize("value", [62.5, 3.90625, 31.5, 7.7])
def test_more_than_one_halving_off_fails(case, value):
    set_run_value(case, "div3_wn_lowest", value)
    [fault] = faults(case)
    assert fault.startswith("div3_wn_lowest at typ_1p20V_25C") and "factor 2" in fault


def test_row_missing_from_the_run_fails(case):
    edit(case.run, "div3_wn_start,typ_1p20V_25C,1.0,,layout\n", "")
    [fault] = faults(case)
    assert fault.startswith("div3_wn_start at typ_1p20V_25C: in ")
    assert "and not in this run's" in fault


def test_row_missing_from_the_committed_file_fails(case):
    edit(case.values, "div3_wn_lowest,slow_1p08V_125C,31.25,MHz,layout\n", "")
    [fault] = faults(case)
    assert fault.startswith("div3_wn_lowest at slow_1p08V_125C: in this run's")


def test_row_without_a_step_fails(case):
    edit(case.steps, 'div3_wn_start       = {step = 0,          unit = "",    '
                     'why = "count of output cycles"}\n', "")
    [fault] = faults(case)
    assert fault == "div3_wn_start at typ_1p20V_25C: no step in the step table"


def test_step_of_no_row_fails(case):
    with open(case.steps, "a") as stream:
        stream.write('div23_start = {step = 0, unit = "", why = "count of output cycles"}\n')
    [fault] = faults(case)
    assert fault == "div23_start: in the step table and in neither values file"


def test_unit_that_differs_fails(case):
    edit(case.run, "5.03906,GHz", "5039.06,MHz")
    [fault] = faults(case)
    assert "unit 'MHz' in this run, 'GHz' committed and 'GHz' in the step table" in fault


# ----------------------------------------------------------------------------
# Missing and garbled files
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["values", "run", "steps", "table", "config"])
def test_missing_file_fails(case, name):
    getattr(case, name).unlink()
    found = faults(case)
    assert found and any(str(getattr(case, name)) in fault and "no such" in fault
                         for fault in found)


@pytest.mark.parametrize("old, new, message", [
    ("sha256 7141d80f", "sha256 7141d80", "is not 64 hex digits"),
    ("# netlist INV_X1 sha256", "# netlist INV_X1 sha1", "expected 'netlist CELL sha256 HEX'"),
    ("# netlist DIV3_WN", "# a note\n# netlist DIV3_WN", "expected 'netlist CELL sha256 HEX'"),
    ("# netlist DIV3_WN sha256 6a924136",
     "# netlist INV_X1 sha256 6a924136", "netlist INV_X1 is named twice"),
    ("5.03906,GHz", "5.039x,GHz", "which is not a number"),
    ("row,where", "row;where", "expected the heading"),
    ("# signoff run", "# signoff", "comment line naming the run")])
def test_garbled_committed_values_fail(case, old, new, message):
    edit(case.values, old, new)
    [fault] = faults(case)
    assert str(case.values) in fault and message in fault


def test_committed_values_without_hashes_fail(case):
    lines = case.values.read_text().splitlines(keepends=True)
    case.values.write_text(lines[0] + "".join(lines[3:]))
    [fault] = faults(case)
    assert fault == f"{case.values}: names no netlist hash"


@pytest.mark.parametrize("old, new, message", [
    ("93.6328,ps", "93.6328,ps,x", "expected 5 fields"),
    ("1.0,,layout", "1.0,,", "has no corner or no netlist"),
    ("div3_wn_start,typ", "div3_wn_sequence,typ", "is given twice")])
def test_garbled_run_values_fail(case, old, new, message):
    edit(case.run, old, new)
    [fault] = faults(case)
    assert str(case.run) in fault and message in fault


@pytest.mark.parametrize("old, new, message", [
    ("{step = 0.04296875,", "{step = 0.04296875, factor = 2,", "exactly one of step and factor"),
    ("{step = 0.56640625,", "{step = -0.56640625,", "is not a number of 0 or more"),
    ("{factor = 2,", "{factor = 1,", "is not a number above 1"),
    ('why = "pass/fail flag"', 'why = " "', "does not say why"),
    ('unit = "ps",', 'units = "ps",', "unknown key units"),
    ("[step]", "[steps]", "expected one [step] table"),
    ("[step]", "[step", "Expected ']'")])
def test_garbled_step_table_fails(case, old, new, message):
    edit(case.steps, old, new)
    [fault] = faults(case)
    assert str(case.steps) in fault and message in fault


@pytest.mark.parametrize("old, new, message", [
    (".. Generated", ".. Written", "expected the generated note"),
    ("   netlist DIV3_WN sha256 6a924136", "   netlist DIV3_WN sha256 6a92413",
     "is not 64 hex digits"),
    ("Highest f (GHz)", "Highest f", "expected the table of fulcrum/corner_table.py"),
    ("5.04", "5.o4", "a figure of typ is not a number"),
    ("1.65", "1.65  2", "expected 8 fields")])
def test_garbled_corner_table_fails(case, old, new, message):
    edit(case.table, old, new)
    [fault] = faults(case)
    assert str(case.table) in fault and message in fault


def test_corner_table_without_hashes_fails(case):
    lines = case.table.read_text().splitlines(keepends=True)
    case.table.write_text(lines[0] + "".join(lines[3:]))
    [fault] = faults(case)
    assert fault == f"{case.table}: names no netlist hash"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def arguments(case):
    return ["--config", str(case.config), "--extracted", str(case.extracted),
            "--simulated", str(case.simulated), "--values", str(case.values),
            "--run", str(case.run), "--steps", str(case.steps), "--table", str(case.table)]


def test_command_passes_and_says_what_it_compared(case, capsys):
    assert stamp.main(arguments(case)) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[-1] == "stamp: 12 comparisons, all within their steps"
    assert all(line.startswith("same  ") for line in out[:-1])


def test_command_fails_with_one_line_a_fault(case, capsys):
    set_run_value(case, "div3_wn_start", 2)
    for folder in (case.extracted, case.simulated):
        (folder / "INV_X1.spice").write_text("* redrawn\n")
    assert stamp.main(arguments(case)) == 1
    out = capsys.readouterr().out.splitlines()
    failed = [line for line in out if line.startswith("FAIL  ")]
    assert len(failed) == 3
    assert sum("netlist INV_X1 sha256 7141d80f46d8, " in line for line in failed) == 2
    assert any(line.startswith("FAIL  div3_wn_start at typ_1p20V_25C: run 2, committed 1")
               for line in failed)
    assert out[-1] == "stamp: 3 of 12 comparisons fail"


# ----------------------------------------------------------------------------
# The project's step table
# ----------------------------------------------------------------------------

def corner_params(name):
    with open(ROOT / "signoff" / "fulcrum.limits.toml", "rb") as stream:
        limits = tomllib.load(stream)
    return next(corner["params"] for corner in limits["corner"] if corner["name"] == name)


def test_every_committed_row_has_a_step_in_its_unit():
    steps = stamp.read_steps(ROOT / "signoff" / "steps.toml")
    recorded = spec_record.read(ROOT / "views" / "spec" / "values.csv")
    for value in recorded.values:
        assert value.row in steps, value.row
        assert steps[value.row].unit == value.unit, value.row
    assert set(steps) == {value.row for value in recorded.values}


def test_steps_are_those_of_the_benches():
    steps = stamp.read_steps(ROOT / "signoff" / "steps.toml")
    typ, slow = corner_params("typ_1p20V_25C"), corner_params("slow_1p08V_125C")
    div3_wn = (bench.FMAX_HIGH - bench.FMAX_LOW) / 2 ** bench.FMAX_STEPS / 1e9
    expected = {"div3_wn_fmax_typ":  div3_wn,
                "div3_wn_fmax_slow": div3_wn}
    for module, prefix in ((div23_bench, "div23"), (tff_r_bench, "tff_r")):
        for corner, params in (("typ", typ), ("slow", slow)):
            span = module.FMAX_SPAN * params["f_rated"] - module.FMAX_LOW
            expected[f"{prefix}_fmax_{corner}"] = span / 2 ** module.FMAX_STEPS / 1e9
    width = tff_r_bench.PULSE_LONG - tff_r_bench.PULSE_SHORT
    halvings = math.ceil(math.log2(width / tff_r_bench.PULSE_STOP))
    expected["tff_r_min_pulse_typ"] = expected["tff_r_min_pulse_slow"] = \
        width / 2 ** halvings * 1e12
    for row, step in expected.items():
        assert steps[row].step == pytest.approx(step, rel=1e-12), row
    for row in ("div3_wn_lowest", "div23_lowest", "tff_r_lowest"):
        assert steps[row].factor == 2
