# ============================================================================
# test_sizing.py    candidate netlists, scores and the search length
# ============================================================================

import pytest

from fulcrum import sizing as sz, spice


def corner_result(name, hold=0.8, energy=50e-15, **flags):
    result = {"corner": name, "hold": hold, "energy_floor": 2 * energy, "floor_ok": True}
    if name in sz.CI_CORNERS:
        result.update(energy_rated=energy, rated_ok=True, margin_ok=True)
    result.update(flags)
    return result


def results(hold=0.8, energy=50e-15, worst="fs_1p20V_25C", **flags):
    out = []
    for name in sz.cn.CORNERS:
        extra = flags if name == worst else {}
        out.append(corner_result(name, hold if name == worst else 0.9, energy, **extra))
    return out


# ----------------------------------------------------------------------------
# Wiring capacitance
# ----------------------------------------------------------------------------

def test_wiring_reads_cw_elements(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt A X Y\nX0 a b c d sg13_lv_nmos w=1u l=0.13u\n"
                    "Cw0 X Y 1.5e-16\nCw1 X VSS 2e-16\n.ends\n")
    assert sz.wiring(path) == [("X", "Y", 1.5e-16), ("X", "VSS", 2e-16)]


def test_wiring_missing_file(tmp_path):
    with pytest.raises(spice.SpiceError, match="missing extracted netlist"):
        sz.wiring(tmp_path / "none.spice")


def test_wiring_garbled_line(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("Cw0 X Y 1.5e-16 extra\n")
    with pytest.raises(spice.SpiceError, match="unreadable capacitor"):
        sz.wiring(path)


def test_wiring_without_capacitors(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt A X Y\n.ends\n")
    with pytest.raises(spice.SpiceError, match="no wiring"):
        sz.wiring(path)


# ----------------------------------------------------------------------------
# Candidate netlists
# ----------------------------------------------------------------------------

def test_series_form_stacks_the_output_pulldown():
    text = sz.netlist("series", sz.BASE, [("m1", "VSS", 1e-17), ("k1", "VSS", 1e-17)])
    assert "XMN13 q1b CLK m1 VSS" in text
    assert "XMN14 m1 z1 VSS VSS" in text
    assert "Cw0 m1 VSS" in text
    assert "k1" not in text            # the keeper's node has no device in this form


def test_ratioed_form_has_fifteen_devices():
    body = sz.devices("ratioed", sz.BASE)
    assert len(body) == 15
    assert len(sz.devices("series", sz.BASE)) == 17
    assert len(sz.devices("keeper", sz.BASE)) == 18


def test_output_inverter_follows_the_chosen_node():
    assert "XMP3 Y q1b VDD" in "\n".join(sz.devices("series", sz.BASE, output="q1b"))


# ----------------------------------------------------------------------------
# Scores
# ----------------------------------------------------------------------------

def test_hold_just_under_and_over_the_bar():
    bar = sz.HOLD_LIMIT + sz.HOLD_MARGIN
    assert not sz.score(results(hold=bar - 0.001)).feasible
    assert sz.score(results(hold=bar + 0.001)).feasible


def test_speed_failure_is_infeasible():
    assert not sz.score(results(worst="slow_1p08V_125C", margin_ok=False)).feasible


def test_speed_is_judged_at_the_ci_corners_only():
    assert sz.score(results(worst="fs_1p20V_25C", margin_ok=False)).feasible


def test_simulation_error_is_infeasible():
    broken = results()
    broken[2] = {"corner": broken[2]["corner"], "error": "ngspice exited 1"}
    score = sz.score(broken)
    assert not score.feasible and score.detail["error"] == "ngspice exited 1"


def test_better_in_both_orders():
    low = sz.score(results(energy=40e-15))
    high = sz.score(results(energy=60e-15))
    assert low.better(high) and not high.better(low)

    feasible = sz.score(results(energy=90e-15))
    infeasible = sz.score(results(hold=0.5, energy=10e-15))
    assert feasible.better(infeasible) and not infeasible.better(feasible)

    near = sz.score(results(hold=0.70))
    far = sz.score(results(hold=0.60))
    assert near.better(far) and not far.better(near)


# ----------------------------------------------------------------------------
# Search length
# ----------------------------------------------------------------------------

def test_search_length_is_fixed(monkeypatch, tmp_path):
    calls = []

    def fake(pool, form, size, caps, folder, full=False, output="q2b"):
        calls.append((full, output))
        energy = size["p3"] * 1e-14        # smaller is better, so p3 walks down
        return sz.Score(True, 0.0, energy, {})

    monkeypatch.setattr(sz, "evaluate", fake)
    size, final, other, _ = sz.search("series", [], tmp_path, workers=1)
    # p3 starts at its upper bound, so its first step up is skipped
    steps = sz.PASSES * 2 * len(sz.VARIABLES["series"]) - 1
    assert len(calls) == steps + 3
    assert calls[-2:] == [(True, "q2b"), (True, "q1b")]
    assert size["p3"] == pytest.approx(sz.BASE["p3"] - sz.PASSES * sz.GRID)


def test_grouped_widths_move_together(monkeypatch, tmp_path):
    def fake(pool, form, size, caps, folder, full=False, output="q2b"):
        assert size["n3"] == size["nz"] and size["n1"] == size["n2"]
        return sz.Score(True, 0.0, -size["n3"], {})

    monkeypatch.setattr(sz, "evaluate", fake)
    size, _, _, _ = sz.search("series", [], tmp_path, workers=1)
    start = sz.FORM_START["series"]["n3"]
    assert size["n3"] == size["nz"] == pytest.approx(start + sz.PASSES * sz.GRID)


# ----------------------------------------------------------------------------
# Report tables
# ----------------------------------------------------------------------------

def report(error=None):
    corners = [dict(corner_result(name), fmax=4e9, start=1, pulse=1.7) for name in sz.cn.CORNERS]
    entry = {"size": dict(sz.BASE), "feasible": True, "violation": 0.0, "corners": corners}
    other = dict(entry)
    if error:
        other = dict(entry, error=error, corners=[])
    return {"series": {"output": "q1b", "chosen": entry, "other": other, "steps": []}}


def test_report_table_rows():
    text = sz.render(report())
    assert text.count("series  Q1b") == 5 and text.count("series  Q2b") == 5
    assert "yes" in sz.sizes_table(report())


def test_report_with_a_failed_candidate_fails():
    with pytest.raises(ValueError, match="failed: ngspice exited 1"):
        sz.render(report(error="ngspice exited 1"))


def test_report_without_an_entry_fails():
    broken = report()
    del broken["series"]["other"]
    with pytest.raises(ValueError, match="no other entry"):
        sz.render(broken)
