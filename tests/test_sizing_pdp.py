# ============================================================================
# test_sizing_pdp.py    power-delay search of DIV3_WN and DIV23
# ============================================================================

import json
from pathlib import Path

import numpy as np
import pytest

from fulcrum import sizing as sz, spice

CASES = Path(__file__).parent / "cases"


def start_of(cell):
    """Sizes of the first drawing of cell, the power-delay search's start."""
    return sz.schematic_start(cell, CASES / f"{cell}_start.spice")


def corner_result(name, energy_floor=150e-15, energy_rated=30e-15, mode=None, **flags):
    result = {"corner": name, "hold": 0.8, "energy_floor": energy_floor, "floor_ok": True}
    if mode is not None:
        result["mode"] = mode
    if name in sz.CI_CORNERS:
        result.update(energy_rated=energy_rated, rated_ok=True, margin_ok=True,
                      buffered_ok=True)
    result.update(flags)
    return result


def results(energy_floor=150e-15, energy_rated=30e-15, at=None, **flags):
    return [corner_result(name, energy_floor, energy_rated, **(flags if name == at else {}))
            for name in sz.cn.CORNERS]


def pdp_score(*args, **kwargs):
    return sz.score(results(*args, **kwargs), sz.pdp_objective)


# ----------------------------------------------------------------------------
# Bounds
# ----------------------------------------------------------------------------

def test_length_bound_at_the_drawn_stack_is_taken():
    assert sz.LENGTH_MOST == pytest.approx(0.13 + (0.76 - 0.38) / 2)
    bounds = {**sz.PDP_BOUNDS["DIV3_WN"], ("lp1",): (0.13, sz.LENGTH_MOST, 0.03)}
    sz.check_bounds(bounds, sz.PDP_VARIABLES["DIV3_WN"])


def test_length_bound_just_past_the_drawn_stack_is_refused():
    bounds = {**sz.PDP_BOUNDS["DIV3_WN"], ("lp2",): (0.13, sz.LENGTH_MOST + 0.005, 0.03)}
    with pytest.raises(sz.BoundError, match="past the 0.32 um"):
        sz.check_bounds(bounds, sz.PDP_VARIABLES["DIV3_WN"])


def test_length_below_the_least_and_narrow_width_are_refused():
    variables = sz.PDP_VARIABLES["DIV23"]
    short = {**sz.PDP_BOUNDS["DIV23"], ("lp2",): (0.12, 0.31, 0.03)}
    with pytest.raises(sz.BoundError, match="below the least length"):
        sz.check_bounds(short, variables)
    narrow = {**sz.PDP_BOUNDS["DIV23"], ("p2",): (0.25, 0.46, 0.05)}
    with pytest.raises(sz.BoundError, match="one contacted diffusion"):
        sz.check_bounds(narrow, variables)


def test_every_group_of_both_cells_has_a_bound_the_stacks_take():
    for cell in sz.CELLS:
        sz.check_bounds(sz.PDP_BOUNDS[cell], sz.PDP_VARIABLES[cell])


def test_missing_bound_is_refused():
    bounds = dict(sz.PDP_BOUNDS["DIV3_WN"])
    del bounds[("lpwir",)]
    with pytest.raises(sz.BoundError, match="no bound for lpwir"):
        sz.check_bounds(bounds, sz.PDP_VARIABLES["DIV3_WN"])


def test_start_outside_its_bounds_or_split_is_refused():
    variables, bounds = sz.PDP_VARIABLES["DIV3_WN"], sz.PDP_BOUNDS["DIV3_WN"]
    start = start_of("DIV3_WN")
    sz.check_start(start, bounds, variables)
    with pytest.raises(sz.BoundError, match="outside"):
        sz.check_start(dict(start, lp1=0.40), bounds, variables)
    with pytest.raises(sz.BoundError, match="unequal sizes"):
        sz.check_start(dict(start, pwir=0.35), bounds, variables)


# ----------------------------------------------------------------------------
# Devices and schematics
# ----------------------------------------------------------------------------

def test_lengths_reach_their_devices():
    size = dict(start_of("DIV23"), lp1=0.22, lp2=0.25, lpwir=0.28, lpmc=0.31)
    lines = {line.split()[0]: line for line in sz.devices("series", size, cell="DIV23")}
    for device, length in (("XMP11", 0.22), ("XMP21", 0.22), ("XMP12", 0.25), ("XMP22", 0.25),
                           ("XMPWIR", 0.28), ("XMPMC", 0.31), ("XMN11", 0.13), ("XMP13", 0.13)):
        assert f" l={length:.3f}u " in lines[device], device


def test_cell_schematics_parse():
    for cell in sz.CELLS:
        size = sz.schematic_start(cell)
        assert all(sz.L_LEAST <= size[key] <= sz.LENGTH_MOST for key in sz.LENGTHS[cell].values())


def test_first_drawings_give_their_start():
    start = start_of("DIV3_WN")
    assert (start["lp1"], start["p1"], start["n1"], start["pout"]) == (0.13, 0.30, 0.46, 0.80)
    start = start_of("DIV23")
    assert (start["p1"], start["n3_ff2"], start["lpmc"]) == (0.46, 0.60, 0.13)


def schematic(tmp_path, replace=None):
    text = (CASES / "DIV3_WN_start.spice").read_text()
    if replace:
        text = text.replace(*replace)
    path = tmp_path / "DIV3_WN.spice"
    path.write_text(text)
    return path


def test_schematic_lengths_read_and_disagree(tmp_path):
    path = schematic(tmp_path, ("XMP12  Z1  CLK VDD VDD sg13_lv_pmos w=0.30u l=0.13u",
                                "XMP12  Z1  CLK VDD VDD sg13_lv_pmos w=0.30u l=0.25u"))
    with pytest.raises(ValueError, match="the other lp2 device"):
        sz.schematic_lengths(path, sz.LENGTHS["DIV3_WN"])


def test_schematic_long_fixed_device_is_refused(tmp_path):
    path = schematic(tmp_path, ("XMN11  X1  CLK VSS VSS sg13_lv_nmos w=0.46u l=0.13u",
                                "XMN11  X1  CLK VSS VSS sg13_lv_nmos w=0.46u l=0.20u"))
    with pytest.raises(ValueError, match="holds it at 0.13"):
        sz.schematic_lengths(path, sz.LENGTHS["DIV3_WN"])


def test_schematic_missing_length_or_file_fails(tmp_path):
    path = schematic(tmp_path, ("XMPWIR", "XMPWIRE"))
    with pytest.raises(ValueError, match="no length for lpwir"):
        sz.schematic_lengths(path, sz.LENGTHS["DIV3_WN"])
    with pytest.raises(ValueError, match="missing schematic"):
        sz.schematic_lengths(tmp_path / "none.spice", sz.LENGTHS["DIV3_WN"])


# ----------------------------------------------------------------------------
# Scores
# ----------------------------------------------------------------------------

def test_objective_counts_both_energies():
    score = pdp_score(160e-15, 40e-15)
    assert score.energy == pytest.approx(80e-15)


def test_scores_in_both_orders():
    # lower at f_floor, higher at f_rated: 54.8 fJ against 56.1 fJ
    first = pdp_score(100e-15, 30e-15)
    second = pdp_score(90e-15, 35e-15)
    assert first.better(second) and not second.better(first)
    assert second.energy > first.energy


def test_one_failed_constraint_at_one_corner_rejects():
    assert pdp_score().feasible
    for flags in ({"buffered_ok": False}, {"margin_ok": False}, {"rated_ok": False}):
        assert not pdp_score(at="slow_1p08V_125C", **flags).feasible
    assert not pdp_score(at="fs_1p20V_25C", hold=0.719).feasible
    assert not pdp_score(at="fast_1p32V_m40C", floor_ok=False).feasible
    # the buffered run is a CI-corner constraint only
    assert pdp_score(at="sf_1p20V_25C", buffered_ok=False).feasible


def test_rejected_candidate_loses_to_a_costlier_feasible_one():
    cheap = pdp_score(50e-15, 10e-15, at="typ_1p20V_25C", buffered_ok=False)
    dear = pdp_score(300e-15, 60e-15)
    assert dear.better(cheap) and not cheap.better(dear)


# ----------------------------------------------------------------------------
# Search length
# ----------------------------------------------------------------------------

def walk(cell, improves, passes=2, repeat=3):
    variables, bounds = sz.PDP_VARIABLES[cell], sz.PDP_BOUNDS[cell]
    start = start_of(cell)
    calls = []

    def trial(size, name):
        calls.append(dict(size))
        return sz.Score(True, 0.0, -len(calls) if improves else 1.0, {})

    end, _, history = sz.walk_steps(start, sz.Score(True, 0.0, 0.0, {}), variables, bounds,
                                    trial, passes, repeat)
    return start, end, calls, history


def test_search_length_is_fixed_when_nothing_improves():
    start, end, calls, history = walk("DIV3_WN", improves=False)
    assert end == start and len(calls) == len(history)
    # every group tries one step up and one down, except where it sits on a bound
    on_bound = sum(1 for group in sz.PDP_VARIABLES["DIV3_WN"]
                   if start[group[0]] in sz.PDP_BOUNDS["DIV3_WN"][group][:2])
    assert len(calls) == 2 * (2 * len(sz.PDP_VARIABLES["DIV3_WN"]) - on_bound)


def test_search_length_never_passes_its_count():
    for cell in sz.CELLS:
        _, end, calls, _ = walk(cell, improves=True)
        assert 0 < len(calls) <= sz.most_evaluations(sz.PDP_VARIABLES[cell], 2, 3)
        for group in sz.PDP_VARIABLES[cell]:
            least, most, _ = sz.PDP_BOUNDS[cell][group]
            assert least - 1e-9 <= end[group[0]] <= most + 1e-9
            assert len({end[name] for name in group}) == 1


def test_lengths_walk_to_their_bound_in_steps():
    _, end, _, _ = walk("DIV3_WN", improves=True, passes=2, repeat=3)
    assert end["lp1"] == pytest.approx(0.31)


# ----------------------------------------------------------------------------
# Buffered bench
# ----------------------------------------------------------------------------

def test_buffered_bench_holds_both_dividers_on_the_buffer():
    text = sz.buffered_bench("DIV23", "high")
    assert "XBUF2 clk_n clk_buf" in text
    assert "XDUT  clk_buf mc y vdd_dut 0 DIV23" in text
    assert "XOTHER clk_buf y_other vdd_load 0 DIV3_WN" in text
    assert "VMC   mc       0 {vdd}" in text
    text = sz.buffered_bench("DIV3_WN", "low")
    assert "XDUT  clk_buf y   vdd_dut 0 DIV3_WN" in text and "XOTHER clk_buf 0 y_other" in text


def test_buffered_bench_unknown_cell_or_mode_fails():
    with pytest.raises(ValueError, match="unknown cell"):
        sz.buffered_bench("nokit_div", "low")
    with pytest.raises(ValueError, match="unknown MC mode"):
        sz.buffered_bench("DIV23", "middle")


def test_buffered_run_without_the_other_netlist_fails(tmp_path):
    setup = sz.bench.Setup(header=tmp_path / "h.spice", netlist=[], vdd=1.2, f_rated=3e9,
                           f_floor=0.5e9, folder=tmp_path)
    with pytest.raises(spice.SpiceError, match="missing netlist of DIV23"):
        sz.buffered_divides(setup, "DIV3_WN", "low", tmp_path / "none.spice")


# ----------------------------------------------------------------------------
# Drawn cells and tables
# ----------------------------------------------------------------------------

def test_measure_of_a_missing_or_foreign_netlist_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="missing extracted netlist"):
        sz.measure_drawn("DIV3_WN", tmp_path / "none.spice", tmp_path, tmp_path / "o.spice")
    other = tmp_path / "DIV23.spice"
    other.write_text(".subckt DIV23 CLK MC Y VDD VSS\n.ends\n")
    with pytest.raises(spice.SpiceError, match="holds DIV23, not DIV3_WN"):
        sz.measure_drawn("DIV3_WN", other, tmp_path, tmp_path / "o.spice")


def summary(energy_floor=150e-15, error=None):
    corners = [dict(corner_result(name, energy_floor), fmax=4e9, start=1)
               for name in sz.cn.CORNERS]
    out = {"size": start_of("DIV3_WN"), "feasible": True, "violation": 0.0,
           "corners": corners}
    if error:
        out["error"] = error
    return out


def write_report(tmp_path, **changes):
    report = {"cell": "DIV3_WN", "command": "python3 -m fulcrum.sizing --pdp", "evaluations": 3,
              "wall_seconds": 12.0, "start": summary(),
              "chosen": dict(summary(120e-15), size=dict(start_of("DIV3_WN"),
                                                         lp1=0.25))}
    report.update(changes)
    path = tmp_path / "pdp.json"
    path.write_text(json.dumps(report))
    return path


def test_tables_show_the_length_change(tmp_path):
    out = tmp_path / "t.rst"
    sz.write_pdp_tables(write_report(tmp_path), [], out)
    text = out.read_text()
    assert text.startswith(".. Generated by fulcrum/sizing.py")
    row = next(line for line in text.splitlines() if line.strip().startswith("MP11 "))
    assert row.split() == ["MP11", "0.30", "0.30", "0.13", "0.25"]
    assert "120.0" in text and "150.0" in text


def test_tables_of_a_failed_point_or_short_report_fail(tmp_path):
    with pytest.raises(ValueError, match="failed: ngspice"):
        sz.write_pdp_tables(write_report(tmp_path, chosen=summary(error="ngspice exited 1")),
                            [], tmp_path / "t.rst")
    path = write_report(tmp_path)
    report = json.loads(path.read_text())
    del report["evaluations"]
    path.write_text(json.dumps(report))
    with pytest.raises(ValueError, match="without evaluations"):
        sz.write_pdp_tables(path, [], tmp_path / "t.rst")


def test_tables_refuse_a_measure_of_another_cell(tmp_path):
    measured = tmp_path / "m.json"
    measured.write_text(json.dumps({"cell": "DIV23", "label": "start", "command": "c",
                                    "netlist": "n", "sha256": "0" * 64, "area": 1.0,
                                    "static": {}, "figures": summary()}))
    with pytest.raises(ValueError, match="measures DIV23, not DIV3_WN"):
        sz.write_pdp_tables(write_report(tmp_path), [measured], tmp_path / "t.rst")


def test_search_candidates_are_drawn_devices(monkeypatch, tmp_path):
    seen = []

    def fake(pool, cell, text, folder, other, full=False, objective=None):
        seen.append(text)
        return sz.Score(True, 0.0, 1.0, {})

    monkeypatch.setattr(sz, "evaluate_text", fake)
    sz.search_pdp("DIV3_WN", [("CLK", "VSS", 1e-15)], tmp_path, start_of("DIV3_WN"),
                  tmp_path / "other.spice", workers=1, passes=1, repeat=1)
    devices = [line for line in seen[0].splitlines() if line.startswith("XM")]
    assert devices and all(line.endswith(" pre_layout=0") for line in devices)
    # nothing improves, so the start keeps its figures: one walk and one start
    assert len(seen) == 1 + 2 * len(sz.PDP_VARIABLES["DIV3_WN"]) - sum(
        1 for group in sz.PDP_VARIABLES["DIV3_WN"]
        if start_of("DIV3_WN")[group[0]] in sz.PDP_BOUNDS["DIV3_WN"][group][:2])


def test_drawn_div23_holds_its_whole_output_buffer():
    size = start_of("DIV23")
    lines = {line.split()[0]: line.split() for line in sz.devices("series", size, cell="DIV23",
                                                                  drawn=True)}
    assert lines["XMP3"][1:3] == ["yb1", "q2b"] and lines["XMN3"][1:3] == ["yb1", "q2b"]
    assert lines["XMPB3"][1:3] == ["Y", "yb2"] and "w=1.700u" in lines["XMPB3"]
    assert len(lines) == 22
    # without drawn the sizer's output inverter drives Y, as the width study had it
    lines = {line.split()[0]: line.split() for line in sz.devices("series", size, cell="DIV23")}
    assert lines["XMP3"][1] == "Y" and "XMPB2" not in lines


def test_div23_output_edge_devices_may_only_grow():
    bounds = sz.PDP_BOUNDS["DIV23"]
    start = start_of("DIV23")
    for group in (("p3",), ("n3_ff2", "nz_ff2"), ("n1", "n2")):
        assert bounds[group][0] == start[group[0]]


# ----------------------------------------------------------------------------
# Output edge within one clock phase
# ----------------------------------------------------------------------------

VDD = 1.08


def square(edges, finish, period=1e-9, count=8):
    """Y rising 0.30 ns after each rising clock start and falling finish
    after each falling clock start, each edge a 20 ps ramp; the clock
    starts rising at k ns and falling at k ns - 0.5 ns."""
    points = [(0.0, 0.0)]
    for k in range(1, count + 1):
        rise = k * period + edges[0]
        fall = k * period + period / 2 + finish
        points += [(rise, 0.0), (rise + 20e-12, VDD), (fall, VDD), (fall + 20e-12, 0.0)]
    time = np.array([t for t, _ in points])
    value = np.array([v for _, v in points])
    starts = {True: [k * period for k in range(1, count + 2)],
              False: [k * period + period / 2 for k in range(0, count + 1)]}
    return time, value, starts


def test_y_edge_just_inside_and_just_past_its_phase():
    # the falling edge reaches 20 % 16 ps into its 20 ps ramp
    inside = sz.EDGE_PHASE - 16e-12 - 1e-12
    time, value, starts = square((0.30e-9,), inside)
    assert sz.phase_misses(time, starts, value, VDD, 0.0) == []
    time, value, starts = square((0.30e-9,), inside + 2e-12)
    misses = sz.phase_misses(time, starts, value, VDD, 0.0)
    assert len(misses) == 8 and all(late == pytest.approx(1e-12, abs=1e-15)
                                    for _, late in misses)


def test_y_edges_are_timed_from_the_clock_edge_of_their_sense():
    # a falling Y 0.40 ns after a falling clock start is 0.90 ns after the
    # rising start before it: timed from the rising one it would miss
    time, value, starts = square((0.30e-9,), 0.40e-9)
    assert sz.phase_misses(time, starts, value, VDD, 0.0) == []
    swapped = {True: starts[False], False: starts[True]}
    assert sz.phase_misses(time, swapped, value, VDD, 0.0)


def test_too_few_y_edges_or_none_before_a_clock_fail():
    time, value, starts = square((0.30e-9,), 0.40e-9, count=4)
    with pytest.raises(sz.dv.JudgeError, match="Y edges after settling"):
        sz.phase_misses(time, starts, value, VDD, 0.0)
    time, value, starts = square((0.30e-9,), 0.40e-9)
    late = {True: [t + 1e-6 for t in starts[True]], False: starts[False]}
    with pytest.raises(sz.dv.JudgeError, match="no clock edge before it"):
        sz.phase_misses(time, late, value, VDD, 0.0)


def test_phase_constraint_rejects_at_the_slow_corner():
    assert not pdp_score(at="slow_1p08V_125C", phase_ok=False).feasible


def test_div23_holds_pmc_and_p11():
    groups = [name for group in sz.PDP_VARIABLES["DIV23"] for name in group]
    assert not {"pmc", "p11", "lpmc"} & set(groups)


def test_evaluations_count_the_start_the_steps_and_a_moved_end():
    start = {"lp1": 0.13}
    history = [(start, None), ({"lp1": 0.16}, None), ({"lp1": 0.19}, None)]
    assert sz.evaluations(history, start, {"lp1": 0.19}) == 4
    assert sz.evaluations(history, start, dict(start)) == 3
