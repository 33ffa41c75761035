# ============================================================================
# test_sizing.py    DIV3_WN and DIV23 candidates, scores and searches
# ============================================================================

import numpy as np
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


# ----------------------------------------------------------------------------
# DIV23 candidate netlist
# ----------------------------------------------------------------------------

CASES = sz.ROOT / "tests" / "cases"

DIV23_SIZE = dict(sz.BASE, pmc=0.46, p11=0.46, p1=0.30, n1=0.46, n2=0.46, p3=0.70,
                  n3=0.35, nz=0.35, n3_ff2=0.60, nz_ff2=0.60)


def div23_lines():
    return sz.devices("series", DIV23_SIZE, cell="DIV23")


def test_div23_has_eighteen_devices():
    assert len(div23_lines()) == 18


def test_div23_mc_pmos_sits_above_p11():
    text = "\n".join(div23_lines())
    assert "XMPMC w1 MC VDD VDD sg13_lv_pmos w=0.460u" in text
    assert "XMP11 x1 q2b w1 VDD sg13_lv_pmos w=0.460u" in text
    assert "XMP21 x2 q2b VDD VDD sg13_lv_pmos w=0.300u" in text
    # W1 is shared diffusion, half of it on each side
    assert f"ad={0.46 * sz.W1_HALF:.4f}p" in text.split("\n")[0]
    assert f"as={0.46 * sz.W1_HALF:.4f}p" in text.split("\n")[1]


def test_div23_devices_are_post_layout_and_div3_wn_unchanged():
    assert all(line.endswith(" pre_layout=0") for line in div23_lines())
    assert not any("pre_layout" in line for line in sz.devices("series", sz.BASE))


def test_div23_output_pairs_take_their_own_widths():
    text = "\n".join(div23_lines())
    assert "XMN13 q1b CLK m1 VSS sg13_lv_nmos w=0.350u" in text
    assert "XMN24 m2 z2 VSS VSS sg13_lv_nmos w=0.600u" in text


def test_div23_inverter_is_on_q2b():
    text = "\n".join(div23_lines())
    assert "XMP3 Y q2b VDD" in text and "XMN3 Y q2b VSS" in text
    assert "Y q1b" not in text


def test_div23_subcircuit_keeps_mc_wiring():
    caps = [("MC", "VSS", 1e-17), ("w1", "x1", 2e-17), ("k1", "VSS", 1e-17)]
    text = sz.netlist("series", DIV23_SIZE, caps, cell="DIV23")
    assert text.startswith(".subckt DIV23 CLK MC Y VDD VSS\n")
    assert "Cw0 MC VSS 1e-17" in text and "Cw1 w1 x1 2e-17" in text
    assert "k1" not in text and text.endswith(".ends DIV23\n")


def test_div23_other_forms_and_outputs_fail():
    with pytest.raises(ValueError, match="series form"):
        sz.devices("keeper", DIV23_SIZE, cell="DIV23")
    with pytest.raises(ValueError, match="Y from q1b"):
        sz.devices("series", DIV23_SIZE, output="q1b", cell="DIV23")
    with pytest.raises(ValueError, match="unknown cell 'nocell'"):
        sz.devices("series", DIV23_SIZE, cell="nocell")


# ----------------------------------------------------------------------------
# DIV23 start point from the schematic
# ----------------------------------------------------------------------------

def schematic(tmp_path, **widths):
    """A DIV23 schematic in the sizer's names, with some widths changed."""
    lines = [".subckt DIV23 CLK MC Y VDD VSS"]
    for name, key in sz.DIV23_WIDTHS.items():
        width = widths.get(name, DIV23_SIZE[key])
        lines.append(f"X{name} a b c VDD sg13_lv_pmos w={width:.2f}u l=0.13u ng=1")
    path = tmp_path / "DIV23.spice"
    path.write_text("\n".join(lines + [".ends DIV23"]) + "\n")
    return path


def test_schematic_widths_read_every_device(tmp_path):
    size = sz.schematic_widths(schematic(tmp_path))
    assert size == {key: DIV23_SIZE[key] for key in sz.DIV23_WIDTHS.values()}


def test_drawn_schematic_gives_a_start_point():
    size = sz.schematic_widths()
    assert set(size) == set(sz.DIV23_WIDTHS.values())
    assert size["pmc"] == size["p11"]


def test_schematic_with_unequal_stack_fails(tmp_path):
    with pytest.raises(ValueError, match="one finger stack"):
        sz.schematic_widths(schematic(tmp_path, MPMC=0.50))
    with pytest.raises(ValueError, match="one finger stack"):
        sz.schematic_widths(schematic(tmp_path, MP11=0.50))
    with pytest.raises(ValueError, match=r"n3_ff2 0.55, nz_ff2 0.60"):
        sz.schematic_widths(schematic(tmp_path, MN23=0.55))


def test_schematic_with_unequal_shared_width_fails(tmp_path):
    with pytest.raises(ValueError, match="XMP23 is 0.75 um"):
        sz.schematic_widths(schematic(tmp_path, MP23=0.75))


def test_schematic_missing_device_or_file_fails(tmp_path):
    path = schematic(tmp_path)
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines()
                            if not line.startswith("XMPMC")))
    with pytest.raises(ValueError, match="no width for MPMC"):
        sz.schematic_widths(path)
    with pytest.raises(ValueError, match="missing schematic"):
        sz.schematic_widths(tmp_path / "none.spice")


# ----------------------------------------------------------------------------
# DIV23 extracted netlist
# ----------------------------------------------------------------------------

def test_garbled_div23_extraction_fails():
    with pytest.raises(spice.SpiceError, match="unreadable capacitor line 'Cw1 MC VSS'"):
        sz.wiring(CASES / "div23_garbled.spice")


def test_extracted_cell_name(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("* DIV3_WN, extracted\n.subckt DIV3_WN CLK Y VDD VSS\nCw0 CLK Y 1e-16\n.ends\n")
    assert sz.extracted_cell(path) == "DIV3_WN"
    path.write_text("Cw0 CLK Y 1e-16\n")
    with pytest.raises(spice.SpiceError, match="no .subckt line"):
        sz.extracted_cell(path)
    with pytest.raises(spice.SpiceError, match="missing extracted netlist"):
        sz.extracted_cell(tmp_path / "none.spice")


# ----------------------------------------------------------------------------
# DIV23 bench and judging
# ----------------------------------------------------------------------------

def test_div23_bench_holds_mc():
    assert "VMC   mc       0 {vdd}" in sz.div23_bench("high")
    assert "VMC   mc       0 0\n" in sz.div23_bench("low")
    assert "XDUT  clk mc y" in sz.div23_bench("low")
    with pytest.raises(ValueError, match="unknown MC mode 'middle'"):
        sz.div23_bench("middle")


def test_div23_deck_from_the_bench(tmp_path):
    (tmp_path / "bench.sp").write_text(sz.div23_bench("high"))
    setup = sz.bench.Setup(header=tmp_path / "header.spice", netlist=[tmp_path / "DIV23.spice"],
                           vdd=1.2, f_rated=3e9, f_floor=0.5e9, folder=tmp_path)
    text, _ = sz.bench.deck(setup, 3e9, sz.bench.start_state("11", 1.2), 10,
                            template=tmp_path / "bench.sp")
    assert text.startswith("DIV23 sizing bench")
    assert "VMC   mc       0 {vdd}" in text and ".param vdd=1.2" in text
    assert ".ic v(xdut.x1)=0" in text and text.endswith(".end\n")


def ideal_run(states, frequency, vdd=1.2, current=-1e-4):
    """Waveforms of an ideal divider stepping through states, one per rising
    edge, switching 10 ps into each edge."""
    clock = sz.bench.clock_for(frequency)
    period = clock.period
    time = np.arange(0.0, (len(states) + 1) * period, 1e-12)
    index = np.clip(np.floor((time - clock.first - 10e-12) / period).astype(int), 0,
                    len(states) - 1)
    q2b = np.array([vdd if state[0] == "1" else 0.0 for state in states])[index]
    q1b = np.array([vdd if state[1] == "1" else 0.0 for state in states])[index]
    wave = {"time": time, "v(clk)": np.zeros_like(time), "v(y)": vdd - q2b,
            "v(xdut.q1b)": q1b, "v(xdut.q2b)": q2b, "i(vdut)": np.full_like(time, current)}
    return wave, clock


def fake_runs(monkeypatch, cycle):
    def fake(setup, name, frequency, pair, periods):
        states = ["11"] + [cycle[k % len(cycle)] for k in range(periods)]
        return ideal_run(states, frequency)

    monkeypatch.setattr(sz, "div23_run", fake)


def setup_for(tmp_path):
    return sz.bench.Setup(header=tmp_path / "h", netlist=[], vdd=1.2, f_rated=3e9,
                          f_floor=0.5e9, folder=tmp_path)


def test_div23_steady_by_two_with_mc_high(monkeypatch, tmp_path):
    fake_runs(monkeypatch, ["10", "00"])
    result = sz.div23_steady(setup_for(tmp_path), "high", "rated", 3e9)
    assert result["divides"] and result["ordered"] and "hold" not in result
    assert result["energy"] == pytest.approx(1.2 * 1e-4 / 3e9, rel=1e-3, abs=0)
    assert result["pulse"] == pytest.approx(1.0, rel=0.05, abs=0)


def test_div23_steady_by_three_with_mc_low(monkeypatch, tmp_path):
    fake_runs(monkeypatch, ["10", "00", "11"])
    result = sz.div23_steady(setup_for(tmp_path), "low", "rated", 3e9)
    assert result["divides"] and result["ordered"]
    assert result["hold"] == pytest.approx(1.0, rel=1e-6, abs=0)


def test_div23_wrong_ratio_fails_in_both_modes(monkeypatch, tmp_path):
    fake_runs(monkeypatch, ["10", "00", "11"])
    high = sz.div23_steady(setup_for(tmp_path), "high", "rated", 3e9)
    assert not high["divides"] and not high["ordered"]
    fake_runs(monkeypatch, ["10", "00"])
    low = sz.div23_steady(setup_for(tmp_path), "low", "rated", 3e9)
    assert not low["divides"] and not low["ordered"]


def test_div23_start_that_never_settles(monkeypatch, tmp_path):
    def stuck(setup, name, frequency, pair, periods):
        return ideal_run(["01"] * periods, frequency)

    monkeypatch.setattr(sz, "div23_run", stuck)
    assert sz.div23_start(setup_for(tmp_path), "high") == sz.bench.START_RUN


# ----------------------------------------------------------------------------
# DIV23 scores
# ----------------------------------------------------------------------------

def div23_results(hold=0.8, low=50e-15, high=30e-15, worst=("fs_1p20V_25C", "low"), **flags):
    out = []
    for name in sz.cn.CORNERS:
        for mode in sz.MODES:
            result = {"corner": name, "mode": mode, "energy_floor": 100e-15, "floor_ok": True}
            if mode == "low":
                result["hold"] = hold if (name, mode) == worst else 0.9
            if name in sz.CI_CORNERS:
                result.update(energy_rated=low if mode == "low" else high, rated_ok=True,
                              margin_ok=True)
            if (name, mode) == worst:
                result.update(flags)
            out.append(result)
    return out


def test_div23_hold_applies_with_mc_low_only():
    bar = sz.HOLD_LIMIT + sz.HOLD_MARGIN
    assert not sz.score(div23_results(hold=bar - 0.001)).feasible
    assert sz.score(div23_results(hold=bar + 0.001)).feasible
    assert sz.score(div23_results()).feasible     # no hold figure with MC high


def test_div23_objective_is_typical_mc_low():
    assert sz.score(div23_results(low=40e-15, high=60e-15)).energy == 40e-15
    assert sz.score(div23_results(low=60e-15, high=40e-15)).energy == 60e-15


def test_div23_speed_in_either_mode_at_ci_corners():
    for mode in sz.MODES:
        assert not sz.score(div23_results(worst=("slow_1p08V_125C", mode),
                                          margin_ok=False)).feasible
    assert sz.score(div23_results(worst=("fs_1p20V_25C", "high"), rated_ok=False)).feasible
    assert not sz.score(div23_results(worst=("fs_1p20V_25C", "high"), floor_ok=False)).feasible


def test_div23_score_without_typical_mc_low_fails():
    results = [r for r in div23_results() if (r["corner"], r["mode"]) != ("typ_1p20V_25C", "low")]
    with pytest.raises(ValueError, match="no typ_1p20V_25C result in MC low mode"):
        sz.score(results)


# ----------------------------------------------------------------------------
# DIV23 search
# ----------------------------------------------------------------------------

def test_div23_search_length_is_fixed(monkeypatch, tmp_path):
    calls = []

    def fake(pool, size, caps, folder, full=False):
        calls.append(full)
        return sz.Score(True, 0.0, size["p3"] * 1e-14, {})

    monkeypatch.setattr(sz, "evaluate_div23", fake)
    end, first, final, history = sz.search_div23([], tmp_path, DIV23_SIZE, workers=1)
    # n3 and nz start at their lower bound, so both steps down are skipped
    steps = sz.PASSES * 2 * len(sz.DIV23_VARIABLES) - sz.PASSES
    assert len(calls) == steps + 2 and len(history) == steps + 1
    assert calls[0] and calls[-1] and not any(calls[1:-1])
    assert end["p3"] == pytest.approx(DIV23_SIZE["p3"] - sz.PASSES * sz.GRID, rel=1e-9, abs=0)


def test_div23_mc_pmos_moves_with_p11(monkeypatch, tmp_path):
    def fake(pool, size, caps, folder, full=False):
        assert size["pmc"] == size["p11"] and size["n3"] == size["nz"]
        assert size["n3_ff2"] == size["nz_ff2"] and size["n1"] == size["n2"]
        return sz.Score(True, 0.0, -size["pmc"], {})

    monkeypatch.setattr(sz, "evaluate_div23", fake)
    end, _, _, _ = sz.search_div23([], tmp_path, DIV23_SIZE, workers=1)
    assert end["pmc"] == end["p11"] == pytest.approx(0.46 + sz.PASSES * sz.GRID, rel=1e-9, abs=0)
    assert end["p1"] == DIV23_SIZE["p1"]


@pytest.mark.parametrize("sign, start, bound", [(1, 0.35, 0.30), (-1, 0.71, 0.76)])
def test_div23_mc_pmos_stops_at_its_bounds(monkeypatch, tmp_path, sign, start, bound):
    def fake(pool, size, caps, folder, full=False):
        assert sz.BOUNDS[("pmc", "p11")][0] <= size["pmc"] <= sz.BOUNDS[("pmc", "p11")][1]
        return sz.Score(True, 0.0, sign * size["pmc"], {})

    monkeypatch.setattr(sz, "evaluate_div23", fake)
    end, _, _, _ = sz.search_div23([], tmp_path, dict(DIV23_SIZE, pmc=start, p11=start),
                                   workers=1)
    assert end["pmc"] == end["p11"] == bound


def test_div23_unchanged_result_keeps_start_figures(monkeypatch, tmp_path):
    calls = []

    def fake(pool, size, caps, folder, full=False):
        calls.append(full)
        return sz.Score(True, 0.0, 1e-14, {})

    monkeypatch.setattr(sz, "evaluate_div23", fake)
    end, first, final, _ = sz.search_div23([], tmp_path, DIV23_SIZE, workers=1)
    assert end == DIV23_SIZE and final is first and calls.count(True) == 1


def test_div23_start_with_unequal_stack_fails(tmp_path):
    with pytest.raises(ValueError, match="one finger stack"):
        sz.search_div23([], tmp_path, dict(DIV23_SIZE, pmc=0.50), workers=1)


# ----------------------------------------------------------------------------
# DIV23 command line and tables
# ----------------------------------------------------------------------------

def div23_corners(energy=50e-15):
    out = []
    for name in sz.cn.CORNERS:
        for mode in sz.MODES:
            result = {"corner": name, "mode": mode, "energy_floor": 2 * energy,
                      "energy_rated": energy, "floor_ok": True, "rated_ok": True,
                      "margin_ok": True, "pulse": 0.8, "fmax": 4e9, "start": 1}
            if mode == "low":
                result["hold"] = 0.8
            out.append(result)
    return out


def fake_search(caps, folder, start, workers=3):
    end = dict(start, pmc=0.41, p11=0.41)
    first = sz.Score(True, 0.0, 50e-15, {"corners": div23_corners(50e-15)})
    final = sz.Score(True, 0.0, 45e-15, {"corners": div23_corners(45e-15)})
    return end, first, final, [(dict(start), first)]


def test_div23_rejects_other_forms_and_outputs():
    with pytest.raises(SystemExit):
        sz.main(["--cell", "DIV23", "--forms", "keeper"])
    with pytest.raises(SystemExit):
        sz.main(["--cell", "DIV23", "--output", "q1b"])
    with pytest.raises(SystemExit):
        sz.main(["--cell", "nocell"])


def test_div23_missing_extraction_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(sz, "EXTRACTED", tmp_path)
    assert sz.main(["--cell", "DIV23", "--out", str(tmp_path / "r.json")]) == 1
    assert f"missing extracted netlist {tmp_path / 'DIV23.spice'}" in capsys.readouterr().err
    assert not (tmp_path / "r.json").exists()


def test_div23_garbled_extraction_fails(tmp_path, capsys):
    assert sz.main(["--cell", "DIV23", "--extracted", str(CASES / "div23_garbled.spice"),
                    "--out", str(tmp_path / "r.json")]) == 1
    assert "unreadable capacitor line" in capsys.readouterr().err


def test_div23_stand_in_is_recorded_and_tabled(monkeypatch, tmp_path, capsys):
    extracted = tmp_path / "DIV3_WN.spice"
    extracted.write_text(".subckt DIV3_WN CLK Y VDD VSS\nCw0 CLK q1b 1e-16\n.ends\n")
    drawn = schematic(tmp_path)
    monkeypatch.setattr(sz, "search_div23", fake_search)
    out, table = tmp_path / "div23.json", tmp_path / "DIV23_sizing.rst"
    assert sz.main(["--cell", "DIV23", "--extracted", str(extracted), "--schematic", str(drawn),
                    "--out", str(out)]) == 0
    assert "stands in for DIV23" in capsys.readouterr().err
    report = sz.json.loads(out.read_text())
    assert report["extracted_cell"] == "DIV3_WN" and report["chosen"]["size"]["pmc"] == 0.41

    assert sz.main(["--cell", "DIV23", "--out", str(out), "--tables", str(table)]) == 0
    text = table.read_text()
    assert text.startswith(".. Generated by fulcrum/sizing.py --cell DIV23")
    assert (f"the report that python3 -m fulcrum.sizing --cell DIV23 --extracted {extracted} "
            f"--schematic {drawn} --out {out} wrote") in text
    assert "extraction of DIV3_WN, which stands in" in text
    rows = [line.split() for line in text.splitlines()]
    assert ["MPMC", "pmc", "0.46", "0.41", "yes"] in rows
    assert ["MP21", "p1", "0.30", "0.30", "no"] in rows
    assert sum(row[1:3] == ["low", "3"] for row in rows) == 10
    assert sum(row[1:3] == ["high", "2"] for row in rows) == 10


def test_div23_tables_of_a_failed_point_fail(tmp_path, capsys):
    report = {"cell": "DIV23", "command": "python3 -m fulcrum.sizing --cell DIV23",
              "extracted": "x", "extracted_cell": "DIV23",
              "start": {"size": DIV23_SIZE, "feasible": False, "corners": [],
                        "error": "ngspice exited 1"},
              "chosen": {"size": DIV23_SIZE, "feasible": True, "corners": div23_corners()}}
    out = tmp_path / "div23.json"
    out.write_text(sz.json.dumps(report))
    assert sz.main(["--cell", "DIV23", "--out", str(out), "--tables", str(tmp_path / "t")]) == 1
    assert "the start point failed: ngspice exited 1" in capsys.readouterr().err

    del report["command"]
    out.write_text(sz.json.dumps(report))
    assert sz.main(["--cell", "DIV23", "--out", str(out), "--tables", str(tmp_path / "t")]) == 1
    assert "DIV23 report without command" in capsys.readouterr().err

    out.write_text(sz.json.dumps({"series": {}}))
    assert sz.main(["--cell", "DIV23", "--out", str(out), "--tables", str(tmp_path / "t")]) == 1
    assert "is not a DIV23 report" in capsys.readouterr().err
    assert not (tmp_path / "t").exists()


def test_division_cell_names_the_failures():
    assert sz.division_cell({"floor_ok": True, "rated_ok": True, "margin_ok": True}) == "yes"
    assert sz.division_cell({"floor_ok": True, "margin_ok": False}) == "fails at 1.2 f_rated"
