# ============================================================================
# test_div23_bench.py    DIV23 bench: ratio reading, worst picks, driver
# ============================================================================

import shutil
from pathlib import Path

import numpy as np
import pytest

from fulcrum import bench, corners as cn, divider as dv, div23_bench as d, lowest, spice

ROOT      = spice.ROOT
CASES     = ROOT / "tests" / "cases"
VDD       = 1.2
PERIOD    = 1e-9
TYPICAL   = cn.corner("typ_1p20V_25C")
SCHEMATIC = [ROOT / "cells" / "DIV23" / "DIV23.spice", ROOT / "cells" / "INV_X1" / "INV_X1.spice"]


def clock(period=PERIOD):
    return dv.Clock(period=period, edge=20e-12, first=-20e-12)


def pulses(edges, high=0.5, count=40):
    """Output high for high input periods after each rising edge time."""
    time = np.linspace(0, count * PERIOD, count * 400 + 1)
    out = np.zeros_like(time)
    for edge in edges:
        out[(time >= edge) & (time < edge + high * PERIOD)] = VDD
    return time, out


def edges_of(periods, first=1.0):
    """Rising output edges (s) with the given periods, in input periods."""
    return PERIOD * (first + np.concatenate([[0.0], np.cumsum(periods)]))


# ----------------------------------------------------------------------------
# Steady ratio
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("ratio, seen, ok", [
    (2, 2.0, True), (3, 3.0, True),
    (2, 1.9, False), (3, 3.1, False), (3, 4.0, False), (2, 3.0, False),
    (2, 2.04, True), (3, 2.96, True), (2, 2.06, False), (3, 2.94, False),
])
def test_steady_ratio(ratio, seen, ok):
    time, out = pulses(edges_of([seen] * 14), count=70)
    result, why = dv.divides(time, out, clock(), ratio, 0.5 * PERIOD, 12, VDD,
                             tolerance=d.TOLERANCE)
    assert result is ok, why
    assert ok or "output period" in why


def test_alternating_periods_of_the_right_mean_fail():
    # the extracted cell near its fmax: 2.93 and 3.07 in turn
    time, out = pulses(edges_of([2.93, 3.07] * 7), count=50)
    ok, why = dv.divides(time, out, clock(), 3, 0.5 * PERIOD, 12, VDD, tolerance=d.TOLERANCE)
    assert not ok and "2.930" in why


def test_whole_periods_points_at_the_first_bad_one():
    assert dv.whole_periods([2.0, 3.0, 2.01], (2, 3), 0.05) is None
    assert dv.whole_periods([2.0, 3.1, 4.0], (2, 3), 0.05) == (1, 3.1)
    assert dv.whole_periods([2.0, 4.0, 3.1], (2, 3), 0.05) == (1, 4.0)


# ----------------------------------------------------------------------------
# Ratio across steps of MC
# ----------------------------------------------------------------------------

def judge(periods, changes, first=3):
    edges = edges_of(periods)
    steps = [(PERIOD * (1.0 + at), ratio) for at, ratio in changes]
    return dv.changing_ratio(edges, PERIOD, steps, first, tolerance=d.TOLERANCE)


def test_step_up_with_a_short_period_at_the_step():
    # MC rises 1.5 input periods into the fourth period, which ends after 2
    assert judge([3, 3, 3, 2, 2, 2, 2, 2], [(10.5, 2)]) == (True, "exact")


def test_step_down_with_the_old_ratio_once_after_the_step():
    # the step lands late in a period, so the next one still divides by 2
    assert judge([2, 2, 2, 2, 2, 3, 3, 3, 3], [(9.9, 3)], first=2) == (True, "exact")


@pytest.mark.parametrize("bad", [2.5, 4.0, 1.0])
def test_step_period_that_is_not_2_or_3_fails(bad):
    ok, why = judge([3, 3, 3, bad, 2, 2, 2, 2], [(9.5, 2)])
    assert not ok and "not a whole" in why


def test_old_ratio_two_periods_after_the_step_fails():
    ok, why = judge([3, 3, 3, 3, 3, 3, 2, 2, 2, 2], [(9.5, 2)])
    assert not ok and "2 expected" in why


def test_wrong_ratio_before_the_step_fails():
    ok, why = judge([3, 2, 3, 3, 2, 2, 2, 2, 2], [(11.5, 2)])
    assert not ok and "3 expected" in why


def test_two_steps_each_judged():
    periods = [3, 3, 3, 2, 2, 2, 2, 2, 3, 3, 3, 3, 3]
    assert judge(periods, [(10.5, 2), (19.5, 3)]) == (True, "exact")
    periods[-1] = 3.1
    assert not judge(periods, [(10.5, 2), (19.5, 3)])[0]


@pytest.mark.parametrize("changes, message", [
    ([(-0.5, 2)], "outside"),
    ([(40.0, 2)], "outside"),
    ([(19.5, 3), (10.5, 2)], "time order"),
    ([(17.5, 2)], "judged after step 1"),
])
def test_unjudgeable_steps_raise(changes, message):
    with pytest.raises(dv.JudgeError, match=message):
        judge([3, 3, 3, 3, 3, 3, 2, 2], changes)


def test_stopped_output_fails_and_does_not_raise():
    time, out = pulses(edges_of([3, 3, 3, 3]), count=40)
    ok, why = dv.divides_across_changes(time, out, clock(), 0.5 * PERIOD, 39 * PERIOD,
                                        [(11.5 * PERIOD, 2)], 3, VDD)
    assert not ok and "stops toggling" in why


def test_short_swing_across_steps_fails():
    time, out = pulses(edges_of([3, 3, 3, 3, 2, 2, 2, 2, 2, 2]), count=30)
    ok, why = dv.divides_across_changes(time, 0.75 * out, clock(), 0.5 * PERIOD, 24 * PERIOD,
                                        [(11.5 * PERIOD, 2)], 3, VDD)
    assert not ok and "swing" in why


def test_change_schedule_leaves_room_for_every_judgement():
    # each gap covers LAG periods of 3 and STEADY periods of the new ratio
    at = [0.0] + [step for step, _ in d.CHANGES] + [d.CHANGE_RUN - 0.5]
    ratios = [3] + [ratio for _, ratio in d.CHANGES]
    for k, ratio in enumerate(ratios):
        lead = d.CHANGE_START + 3 if k == 0 else d.LAG * 3
        assert at[k + 1] - at[k] > lead + d.STEADY * ratio
    phases = {(ratio, round(step % 1, 2)) for step, ratio in d.CHANGES}
    assert phases == {(2, 0.25), (2, 0.75), (3, 0.25), (3, 0.75)}


# ----------------------------------------------------------------------------
# Worst of the two modes
# ----------------------------------------------------------------------------

def searcher(edge):
    """A highest-frequency search of a mode that divides up to edge."""
    def search(top):
        high = 12e9 if top is None else top
        return bench.highest_contiguous(lambda f: f <= edge, 1e9, high, 6, 6)
    return search


@pytest.mark.parametrize("edges", [(5.2e9, 4.1e9), (4.1e9, 5.2e9)])
def test_fmax_is_the_lower_mode_in_either_order(edges):
    found = d.lowest_of_modes([searcher(edge) for edge in edges])
    assert 4.1e9 - 11e9 / 2 ** 6 < found <= 4.1e9


def test_fmax_of_a_dead_mode_is_zero():
    assert d.lowest_of_modes([searcher(0.5e9), searcher(5e9)]) == 0.0
    assert d.lowest_of_modes([searcher(5e9), searcher(0.5e9)]) == 0.0


def setup_for(folder, entry=TYPICAL, netlist=SCHEMATIC):
    header = cn.write_header(entry, folder)
    return bench.Setup(header=header, netlist=netlist, vdd=entry.vdd, f_rated=entry.f_rated,
                       f_floor=entry.f_floor, folder=Path(folder))


@pytest.mark.parametrize("bottoms", [(125e6, 31.25e6), (31.25e6, 125e6)])
def test_lowest_is_the_higher_mode_in_either_order(monkeypatch, tmp_path, bottoms):
    limits = dict(zip(("div3", "div2"), bottoms))
    monkeypatch.setattr(d, "divides_at",
                        lambda setup, f, mode, **_: f >= limits[mode.name])
    highest, found = d.lowest_frequency(setup_for(tmp_path), {"div3": True, "div2": True})
    assert highest == 125e6
    assert found == limits


def test_lowest_reuses_the_floor_run(monkeypatch, tmp_path):
    asked = []
    monkeypatch.setattr(d, "divides_at",
                        lambda setup, f, mode, **_: asked.append(f) or True)
    with pytest.raises(lowest.NoWorkingFrequency):
        d.lowest_frequency(setup_for(tmp_path), {"div3": True, "div2": False})
    assert TYPICAL.f_floor not in asked


def canned_runs(monkeypatch, pulses_by_mode):
    """steady and change runs replaced by fixed results, every energy distinct."""
    energies = {("floor", "div3"): 1e-15, ("rated", "div3"): 2e-15,
                ("floor", "div2"): 3e-15, ("rated", "div2"): 4e-15}

    def steady(setup, name, frequency, mode):
        label = name.split("_")[0]
        return {"divides": True, "why_div": "exact", "ordered": True, "why_seq": "legal",
                "energy": energies[label, mode.name], "pulse": pulses_by_mode[mode.name],
                "states": []}
    monkeypatch.setattr(d, "steady", steady)
    monkeypatch.setattr(d, "change_run", lambda setup, name, frequency: (True, "exact"))


@pytest.mark.parametrize("pulse_div3, pulse_div2", [(0.55, 0.62), (0.62, 0.55)])
def test_figures_pick_the_shorter_pulse_and_each_energy(monkeypatch, tmp_path, pulse_div3,
                                                         pulse_div2):
    canned_runs(monkeypatch, {"div3": pulse_div3, "div2": pulse_div2})
    values, missing = d.figures(setup_for(tmp_path), with_fmax=False, with_start=False,
                                with_lowest=False)
    assert missing == []
    assert values["ratio_ok"] == 1
    assert values["y_high_periods"] == 0.55
    assert [values[name] for name in ("energy_floor_fj", "energy_rated_fj",
                                      "energy_floor_div2_fj", "energy_rated_div2_fj")] \
        == pytest.approx([1.0, 2.0, 3.0, 4.0], rel=1e-9, abs=0)


def test_one_failed_change_run_clears_ratio_ok(monkeypatch, tmp_path):
    canned_runs(monkeypatch, {"div3": 0.6, "div2": 0.6})
    monkeypatch.setattr(d, "change_run", lambda setup, name, frequency:
                        (name != "change_floor", "output period 7 is 2.5 input periods"))
    values, _ = d.figures(setup_for(tmp_path), with_fmax=False, with_start=False,
                          with_lowest=False)
    assert values["ratio_ok"] == 0


def start_case(monkeypatch, sequences):
    """start runs replaced by state sequences keyed by run name."""
    monkeypatch.setattr(d, "simulate", lambda setup, name, *args, **kwargs: (
        dict.fromkeys(("time", "v(xdut.q2b)", "v(xdut.q1b)"), name), clock()))
    monkeypatch.setattr(d.dv, "state_pairs", lambda name, *args: sequences.get(name))


@pytest.mark.parametrize("slow", ["start_div3_01", "start_div2_mid"])
def test_start_is_the_worst_start_of_either_mode(monkeypatch, tmp_path, slow):
    legal = {"div3": ["11", "10", "00"] * 9, "div2": ["10", "00"] * 9}
    sequences = {f"start_{mode.name}_{pair}": legal[mode.name][:mode.ratio * d.START_RUN + 1]
                 for mode in d.MODES for pair in d.STARTS}
    mode = slow.split("_")[1]
    ratio = 3 if mode == "div3" else 2
    # two output cycles of an illegal state, then the legal cycle
    sequences[slow] = (["01"] * (2 * ratio) + legal[mode])[:ratio * d.START_RUN + 1]
    sequences["start_div2_11"] = ["11"] + legal["div2"][:2 * d.START_RUN]
    start_case(monkeypatch, sequences)
    assert d.start_figure(setup_for(tmp_path)) == 2


def test_start_without_a_legal_cycle_reads_the_run_length(monkeypatch, tmp_path, capsys):
    sequences = {f"start_{mode.name}_{pair}": ["01"] * (mode.ratio * d.START_RUN + 1)
                 for mode in d.MODES for pair in d.STARTS}
    start_case(monkeypatch, sequences)
    assert d.start_figure(setup_for(tmp_path)) == d.START_RUN
    assert "no legal cycle" in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def test_mc_steps_fill_their_slots_past_the_run():
    params = d.step_params("mc", 0, [(5e-9, 1)], 10e-9, VDD, d.MC_SLOTS)
    times = [params[f"mc_t{k}"] for k in range(1, d.MC_SLOTS + 1)]
    assert times[0] == 5e-9 and all(time > 10e-9 for time in times[1:])
    assert all(later > earlier + params["mc_edge"] for earlier, later in zip(times, times[1:]))
    assert [params[f"mc_v{k}"] for k in range(d.MC_SLOTS + 1)] == [0.0] + [VDD] * d.MC_SLOTS


def test_more_steps_than_slots_raise():
    with pytest.raises(ValueError, match="holds 4"):
        d.step_params("mc", 0, [(k * 1e-9, k % 2) for k in range(1, 6)], 10e-9, VDD, 4)


def test_largest_step_grows_only_below_the_floor():
    assert lowest.largest_step(0.5e9, 0.5e9) == spice.MAX_STEP
    assert lowest.largest_step(3e9, 0.5e9) == spice.MAX_STEP
    assert lowest.largest_step(1.1e9, 1.2e9) == spice.MAX_STEP
    assert lowest.largest_step(0.25e9, 0.5e9) == pytest.approx(20e-12, rel=1e-12, abs=0)
    assert lowest.largest_step(31.25e6, 0.5e9) == pytest.approx(1 / (31.25e6 * lowest.LOW_POINTS),
                                                           rel=1e-12, abs=0)


def test_largest_step_stops_at_its_cap():
    assert lowest.largest_step(15.625e6, 0.5e9) == lowest.LOW_STEP
    assert lowest.largest_step(1 / (lowest.LOW_STEP * lowest.LOW_POINTS) * 1.01, 0.5e9) < lowest.LOW_STEP


def test_start_states():
    assert set(d.start_state("mid", VDD).values()) == {VDD / 2}
    assert len(d.start_state("mid", VDD)) == 6
    assert d.start_state("11", VDD) == bench.start_state("11", VDD)


def test_deck_refuses_a_template_without_end(tmp_path):
    template = tmp_path / "bad.sp"
    template.write_text("title\nVDUT vdd 0 1.2\n")
    with pytest.raises(spice.SpiceError, match=".end"):
        d.deck(setup_for(tmp_path), template, {}, {}, 1e-9, d.PROBES)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def environment(monkeypatch, tmp_path, netlist):
    header = cn.write_header(TYPICAL, tmp_path)
    values = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
              "SIGNOFF_VDD": "1.2", "SIGNOFF_F_RATED": "3e9", "SIGNOFF_F_FLOOR": "5e8",
              "SIGNOFF_DIR": str(tmp_path / "run")}
    for name, value in values.items():
        monkeypatch.setenv(name, value)


def test_missing_environment_fails(monkeypatch, tmp_path):
    environment(monkeypatch, tmp_path, SCHEMATIC[0])
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(SystemExit, match="SIGNOFF_NETLIST"):
        d.main([])


def test_garbled_environment_fails(monkeypatch, tmp_path):
    environment(monkeypatch, tmp_path, SCHEMATIC[0])
    monkeypatch.setenv("SIGNOFF_F_FLOOR", "0.5 GHz")
    with pytest.raises(SystemExit, match="can't be read"):
        d.main([])


def test_missing_netlist_fails(monkeypatch, tmp_path):
    environment(monkeypatch, tmp_path, tmp_path / "cells.spice")
    with pytest.raises(SystemExit, match="missing"):
        d.main([])


def test_garbled_output_fails(monkeypatch, tmp_path, capsys):
    environment(monkeypatch, tmp_path, SCHEMATIC[0])

    def run(folder, deck):
        Path(folder).mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / "div23_garbled_wave.txt", Path(folder) / "wave.txt")
        return ""
    monkeypatch.setattr(spice, "run", run)
    assert d.main(["--no-fmax", "--no-start", "--no-lowest"]) == 1
    assert "not a number" in capsys.readouterr().err


def test_failure_at_the_floor_fails_the_bench(monkeypatch, tmp_path, capsys):
    environment(monkeypatch, tmp_path, SCHEMATIC[0])
    monkeypatch.setattr(d, "figures", lambda setup, **_: (
        {"ratio_ok": 0}, ["lowest_mhz: no exact division at f_floor (500 MHz)"]))
    assert d.main([]) == 1
    printed = capsys.readouterr()
    assert "ratio_ok = 0" in printed.out and "lowest_mhz" in printed.err


# ----------------------------------------------------------------------------
# Hand check: the Y period against the clock, on the schematic
# ----------------------------------------------------------------------------

def rising_times(time, value, level):
    """Rising crossings found sample by sample, apart from fulcrum.divider."""
    found = []
    for k in range(1, len(time)):
        if value[k - 1] <= level < value[k]:
            share = (level - value[k - 1]) / (value[k] - value[k - 1])
            found.append(time[k - 1] + share * (time[k] - time[k - 1]))
    return np.array(found)


@pytest.mark.parametrize("mode, ratio", [(d.MODES[0], 3), (d.MODES[1], 2)])
def test_y_period_is_the_ratio_over_the_clock_frequency(tmp_path, mode, ratio):
    frequency = 2.0e9
    setup = setup_for(tmp_path)
    wave, _ = d.simulate(setup, "hand", frequency, mode, 40)
    rises = rising_times(wave["time"], wave["v(y)"], VDD / 2)
    rises = rises[rises > 6 / frequency]
    assert len(rises) >= 8
    period = (rises[-1] - rises[0]) / (len(rises) - 1)
    assert period == pytest.approx(ratio / frequency, rel=0.01, abs=0)


# ----------------------------------------------------------------------------
# Start runs beside the rated runs
# ----------------------------------------------------------------------------

def legal_from(mode, index):
    """States of mode that enter its legal cycle at read index."""
    reads = mode.ratio * d.START_RUN + 1
    return (["01"] * index + list(mode.cycle) * d.START_RUN)[:reads]


def recorded_starts(monkeypatch, sequences):
    made = []

    def simulate(setup, name, *args, **kwargs):
        made.append(name)
        return dict.fromkeys(("time", "v(xdut.q2b)", "v(xdut.q1b)"), name), clock()
    monkeypatch.setattr(d, "simulate", simulate)
    monkeypatch.setattr(d.dv, "state_pairs", lambda name, *args: sequences[name])
    return made


@pytest.fixture
def one_at_a_time():
    d.runs.set_workers(1)
    yield
    d.runs.set_workers(d.runs.WORKERS)


def test_starts_from_eleven_are_read_from_the_rated_runs(monkeypatch, tmp_path, one_at_a_time):
    sequences = {f"start_{mode.name}_{pair}": legal_from(mode, 0)
                 for mode in d.MODES for pair in d.STARTS}
    made = recorded_starts(monkeypatch, sequences)
    rated = {mode.name: {"states": legal_from(mode, 2 * mode.ratio) + list(mode.cycle) * 5}
             for mode in d.MODES}
    assert d.start_figure(setup_for(tmp_path), rated) == 2
    assert made == [f"start_{mode.name}_{pair}" for mode in d.MODES for pair in d.STARTS
                    if pair != "11"]


@pytest.mark.parametrize("stuck", ["start_div3_10", "start_div2_mid"])
def test_start_that_never_settles_ends_both_sweeps(monkeypatch, tmp_path, one_at_a_time,
                                                    stuck):
    sequences = {f"start_{mode.name}_{pair}": legal_from(mode, 0)
                 for mode in d.MODES for pair in d.STARTS}
    mode = d.MODES[0] if "div3" in stuck else d.MODES[1]
    sequences[stuck] = ["01"] * (mode.ratio * d.START_RUN + 1)
    made = recorded_starts(monkeypatch, sequences)
    rated = {mode.name: {"states": legal_from(mode, 0)} for mode in d.MODES}
    assert d.start_figure(setup_for(tmp_path), rated) == d.START_RUN
    assert made[-1] == stuck
