# ============================================================================
# test_sta_pulse.py    OpenSTA reads a pulse width table at the pin's slew
# ============================================================================
# The characteriser writes each minimum pulse width of a flip-flop as a table
# over the pin's own transition (related_pin_transition).  That is a repair
# only if the OpenSTA that the project uses looks the table up at the slew
# that reaches the pin.  These tests write a Liberty with the characteriser's
# own writer, run OpenSTA on one flip-flop at two clock slews, and read the
# required width from its report.

import re
import shutil
import subprocess

import pytest

from fulcrum import characterise as ch, corners, spice

CASES = spice.ROOT / "tests" / "cases"
TYP   = "typ_1p20V_25C"

# high pulse of 100 + 40 k ps and low pulse of 300 + 50 k ps at the k-th
# library slew (10, 30, 80, 200 and 500 ps)
HIGH = {k: (100 + 40 * k) * 1e-12 for k in range(5)}
LOW  = {k: (300 + 50 * k) * 1e-12 for k in range(5)}

REQUIRED = re.compile(r"^\s*(-?\d+\.\d+)\s+required pulse width \((high|low)\)\s*$", re.M)

NETLIST = """module top (clk, rn, q);
  input clk, rn;
  output q;
  TFF_T u1 (.CLK(clk), .RN(rn), .Q(q));
endmodule
"""


def write_library(folder):
    description = ch.cell_description.load(CASES / "cell_flop.toml")
    loads = tuple(step * 3.2e-15 for step in ch.LOAD_STEPS)
    grid = {(i, j): {edge: {"delay": 0.1e-9, "slew": 0.05e-9, "energy": 7e-15}
                     for edge in ("rise", "fall")}
            for i in range(5) for j in range(5)}
    result = {
        "vdd": 1.2, "loads": loads,
        "arcs": [(description.arcs[0], {"rise": grid, "fall": grid}, ch.SLEWS, loads),
                 (description.arcs[1], {"fall": grid}, ch.SLEWS, loads)],
        "leakage": {(("CLK", 0), ("RN", 1), ("Q", 0)): 300e-12},
        "capacitance": {"CLK": {"rise": 5e-15, "fall": 4e-15},
                        "RN": {"rise": 3.5e-15, "fall": 3.4e-15}},
        "constraints": {("RN", "recovery_rising"): {"rise": 33.8e-12},
                        ("RN", "removal_rising"): {"rise": -24.1e-12}},
        "pulses": {("CLK", "high"): ch.WidthTable(ch.SLEWS, dict(HIGH)),
                   ("CLK", "low"): ch.WidthTable(ch.SLEWS, dict(LOW)),
                   ("RN", "low"): 183.8e-12},
        "max_transition": {"CLK": ch.SLEWS[-1], "RN": ch.SLEWS[-1]}}
    text = ch.library_text(corners.corner(TYP), [ch.cell_group(description, result, 45.0)],
                           loads, ch.constraint_shapes([result]))
    path = folder / "flop.lib"
    path.write_text(text)
    return path


# how the clock's slew reaches CLK: through the port of a propagated clock,
# or as the transition of an ideal one
SLEW_COMMANDS = {"propagated": "set_propagated_clock [all_clocks]\n"
                               "set_input_transition {slew} [get_ports clk]",
                 "ideal": "set_clock_transition {slew} [all_clocks]"}


def required_widths(folder, library, slew, high, low, clock="propagated"):
    """{level: required width in ns} that OpenSTA reports for CLK driven at
    slew (ns) by a clock with phases of high and low ns."""
    (folder / "top.v").write_text(NETLIST)
    script = folder / f"width_{clock}_{slew}.tcl"
    script.write_text(f"""read_liberty {library}
read_verilog {folder / 'top.v'}
link_design top
create_clock -name clk -period {high + low} -waveform {{0 {high}}} [get_ports clk]
{SLEW_COMMANDS[clock].format(slew=slew)}
report_check_types -min_pulse_width -verbose -digits 4
""")
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                         capture_output=True, text=True, timeout=60)
    if run.returncode != 0:
        raise AssertionError(f"sta failed: {run.stderr or run.stdout}")
    found = {level: float(value) for value, level in REQUIRED.findall(run.stdout)}
    if not found:
        raise AssertionError(f"no required pulse width in the report:\n{run.stdout}")
    return found


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    if shutil.which("sta") is None:
        pytest.fail("OpenSTA (sta) is not on the path")
    folder = tmp_path_factory.mktemp("sta")
    return folder, write_library(folder)


# at an index point and between two; the short phase is the one reported
@pytest.mark.parametrize("slew, level, expected", [
    (0.03, "high", 0.140), (0.35, "high", (0.220 + 0.260) / 2),
    (0.03, "low", 0.350), (0.35, "low", (0.450 + 0.500) / 2)],
    ids=["high-30ps", "high-350ps", "low-30ps", "low-350ps"])
@pytest.mark.parametrize("clock", ["propagated", "ideal"])
def test_sta_reads_the_width_at_the_pins_own_slew(library, slew, level, expected, clock):
    folder, path = library
    phases = (1.0, 3.0) if level == "high" else (3.0, 1.0)
    found = required_widths(folder, path, slew, *phases, clock)
    assert found == {level: pytest.approx(expected, abs=1e-4)}


def test_ideal_clock_without_a_transition_is_read_at_zero(library, monkeypatch):
    # 100 ps at 10 ps and 140 ps at 30 ps extrapolate to 80 ps at 0 ps
    folder, path = library
    monkeypatch.setitem(SLEW_COMMANDS, "none", "")
    found = required_widths(folder, path, 0.5, 1.0, 3.0, "none")
    assert found == {"high": pytest.approx(0.080, abs=1e-4)}


def test_garbled_report_is_no_width(library, monkeypatch):
    folder, path = library

    class Printed:
        returncode = 0
        stdout = "Pin: u1/CLK\n  required pulse width (high)\n"
        stderr = ""
    monkeypatch.setattr(subprocess, "run", lambda *args, **kwargs: Printed())
    with pytest.raises(AssertionError, match="no required pulse width"):
        required_widths(folder, path, 0.03, 1.0, 3.0)
