# ============================================================================
# test_chain_bench.py    divide-by-12 and chain bench drivers
# ============================================================================

import numpy as np
import pytest

from fulcrum import bench, chain_bench, divider as dv, ratio, spice

ROOT  = spice.ROOT
CASES = ROOT / "tests" / "cases"
VDD   = 1.2


def setup(tmp_path, netlist=None):
    return bench.Setup(header=tmp_path / "header.spice",
                       netlist=[netlist or tmp_path / "cells.spice"],
                       vdd=VDD, f_rated=3e9, f_floor=0.5e9, folder=tmp_path / "run")


# ----------------------------------------------------------------------------
# Corner limit
# ----------------------------------------------------------------------------

def test_pulse_limit_of_each_corner():
    assert chain_bench.pulse_limit({"SIGNOFF_CORNER": "typ_1p20V_25C"}) == 150e-12
    assert chain_bench.pulse_limit({"SIGNOFF_CORNER": "slow_1p08V_125C"}) == 300e-12


def test_unknown_corner_fails():
    with pytest.raises(SystemExit, match="no tff_r_min_pulse limit for corner 'fast_1p32V_m40C'"):
        chain_bench.pulse_limit({"SIGNOFF_CORNER": "fast_1p32V_m40C"})


def test_missing_corner_fails():
    with pytest.raises(SystemExit, match="SIGNOFF_CORNER is not set"):
        chain_bench.pulse_limit({})


def test_limits_come_from_the_rows(tmp_path):
    config = tmp_path / "rows.toml"
    config.write_text('[[spec]]\nname = "a"\nfigure = "tff_r.min_pulse_ps"\nmax = 120\n'
                      'unit = "ps"\ncorners = ["typ_1p20V_25C"]\n')
    assert chain_bench.pulse_limit({"SIGNOFF_CORNER": "typ_1p20V_25C"}, config) == \
        pytest.approx(120e-12, rel=1e-12, abs=0)
    with pytest.raises(SystemExit, match="no tff_r_min_pulse limit"):
        chain_bench.pulse_limit({"SIGNOFF_CORNER": "slow_1p08V_125C"}, config)


def test_row_without_a_unit_fails(tmp_path):
    config = tmp_path / "rows.toml"
    config.write_text('[[spec]]\nname = "a"\nfigure = "tff_r.min_pulse_ps"\nmax = 120\n'
                      'corners = ["typ_1p20V_25C"]\n')
    with pytest.raises(SystemExit, match="needs a max in ps"):
        chain_bench.pulse_limits(config)


def test_missing_or_garbled_rows_fail(tmp_path):
    with pytest.raises(SystemExit, match="can't be read"):
        chain_bench.pulse_limits(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[spec]\nname = \n")
    with pytest.raises(SystemExit, match="can't be read"):
        chain_bench.pulse_limits(garbled)


@pytest.mark.parametrize("corner, high, passes", [
    ("typ_1p20V_25C",   0.1485, False),
    ("typ_1p20V_25C",   0.1515, True),
    ("slow_1p08V_125C", 0.2985, False),
    ("slow_1p08V_125C", 0.3015, True),
])
def test_changing_phase_against_the_corner_limit(corner, high, passes):
    period, step = 1e-9, 0.5e-12
    lengths = [12, 12, 10, 8, 8, 8]
    shape = [(n / 2, n / 2) for n in lengths]
    shape[2] = (high, 10 - high)
    edges = 0.5 + np.concatenate([[0], np.cumsum(lengths)])
    time = np.arange(0, (edges[-1] + 1) * period, step)
    out = np.zeros_like(time)
    for begin, (up, _) in zip(edges, [*shape, (0.5, 0)]):
        out[(time >= begin * period) & (time < (begin + up) * period)] = VDD
    seen = ratio.read(time, out, VDD, period, 0.0)
    limit = chain_bench.pulse_limit({"SIGNOFF_CORNER": corner})
    result = ratio.across_change(seen, (edges[2] + 3) * period, 12, 8, limit)
    assert result.ok is passes, result.reason


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def test_deck_carries_parameters_state_and_step(tmp_path):
    text, clock = chain_bench.deck(setup(tmp_path), chain_bench.CHAIN, 0.5e9,
                                   {"rn_release": 8.5e-9, "mc_first": 0.0}, {"xdiv.q1b": VDD},
                                   100e-9, ["v(q2)"])
    assert clock.period == pytest.approx(2e-9, rel=0, abs=1e-21)
    assert ".param rn_release=8.5e-09" in text
    assert ".ic v(xdiv.q1b)=1.2" in text
    assert ".tran 1p 1e-07 0 2e-11" in text
    assert text.splitlines()[0].startswith("chain bench")
    assert text.rstrip().endswith(".end")


def test_step_is_a_thirtieth_of_the_period_up_to_twenty_ps():
    assert chain_bench.max_step(1 / 3e9) == pytest.approx(11.11e-12, rel=0, abs=0.01e-12)
    assert chain_bench.max_step(1 / 1.5e9) == pytest.approx(20e-12, rel=0, abs=1e-18)
    assert chain_bench.max_step(1 / 0.5e9) == pytest.approx(20e-12, rel=0, abs=1e-18)


def test_deck_without_end_fails(tmp_path):
    template = tmp_path / "cut.sp"
    template.write_text("cut bench\nVDD vdd 0 {vdd}\n")
    with pytest.raises(spice.SpiceError, match="must end with .end"):
        chain_bench.deck(setup(tmp_path), template, 3e9, {}, {}, 1e-9, ["v(q2)"])


def test_divider_starts_in_state_eleven():
    state = chain_bench.divider_state("xdiv", VDD)
    assert state["xdiv.q1b"] == VDD and state["xdiv.q2b"] == VDD
    assert state["xdiv.z1"] == 0.0 and state["xdiv.x2"] == 0.0


def test_mc_ramp_is_centred_on_the_step():
    params = chain_bench.mc_params("low", "high", 10e-9, VDD)
    assert (params["mc_first"], params["mc_second"]) == (0.0, VDD)
    assert params["mc_step"] == pytest.approx(10e-9 - 10e-12, rel=0, abs=1e-18)
    assert params["mc_ramp"] == pytest.approx(10e-9 + 10e-12, rel=0, abs=1e-18)


# ----------------------------------------------------------------------------
# MC step times
# ----------------------------------------------------------------------------

def stage_wave(stage_ratio, period, count, delay=200e-12):
    """DIV23 output rising every stage_ratio input periods, 60 ps after the
    edge, and a chain output rising delay later at every fourth of those."""
    time = np.arange(0, count * stage_ratio * period, 1e-12)
    stage = (((time - 60e-12) / period) % stage_ratio) < 1
    chain = (((time - 60e-12 - delay) / period) % (4 * stage_ratio)) < 2 * stage_ratio
    return {"time": time, "v(y)": np.where(stage, VDD, 0.0), "v(q2)": np.where(chain, VDD, 0.0)}


@pytest.mark.parametrize("stage_ratio, delay", [(3, 200e-12), (2, 200e-12), (3, 400e-12),
                                                (2, 400e-12)])
def test_steps_fall_in_each_stage_period_mid_clock_high(stage_ratio, delay):
    period = 1 / 3e9
    wave = stage_wave(stage_ratio, period, 40, delay)
    seen = ratio.read(wave["time"], wave["v(q2)"], VDD, period, 2 * period)
    times, lag = chain_bench.step_times(wave, seen, stage_ratio, period, VDD)
    assert len(times) == chain_bench.PHASES
    edge = seen.edges[ratio.BEFORE]
    stage_starts = dv.crossings(wave["time"], wave["v(y)"], VDD / 2)
    launch = np.floor(stage_starts[stage_starts <= edge][-1] / period) * period
    cycles = [(at - launch) / period for at in times]
    assert [int(c // stage_ratio) for c in cycles] == [0, 1, 2, 3]
    assert [c % stage_ratio for c in cycles] == pytest.approx([1.25] * 4, abs=1e-6)
    for at in times:
        assert (at / period) % 1 == pytest.approx(0.25, abs=1e-6)
    assert lag == pytest.approx(delay + 60e-12, rel=0, abs=2e-12)
    assert [ratio.containing(seen, at + lag) for at in times] == [ratio.BEFORE] * 4


def test_steps_need_enough_output_edges():
    period = 1 / 3e9
    wave = stage_wave(3, period, 40)
    seen = ratio.read(wave["time"], wave["v(q2)"], VDD, period, wave["time"][-1] - 13 * period)
    with pytest.raises(dv.JudgeError, match="too few output edges"):
        chain_bench.step_times(wave, seen, 3, period, VDD)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def environment(monkeypatch, tmp_path, netlist):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_F_RATED", "3e9")
    monkeypatch.setenv("SIGNOFF_F_FLOOR", "5e8")
    monkeypatch.setenv("SIGNOFF_CORNER", "typ_1p20V_25C")


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_HEADER"):
        chain_bench.main(["div12"])


def test_missing_netlist_fails(monkeypatch, tmp_path):
    environment(monkeypatch, tmp_path, tmp_path / "none.spice")
    (tmp_path / "header.spice").write_text("* header\n")
    with pytest.raises(SystemExit, match="missing"):
        chain_bench.main(["div12"])


def test_chain_on_an_unknown_corner_fails(monkeypatch, tmp_path):
    environment(monkeypatch, tmp_path, tmp_path / "cells.spice")
    monkeypatch.setenv("SIGNOFF_CORNER", "nocorner")
    with pytest.raises(SystemExit, match="nocorner"):
        chain_bench.main(["chain"])


def test_garbled_number_fails(monkeypatch, tmp_path):
    environment(monkeypatch, tmp_path, tmp_path / "cells.spice")
    monkeypatch.setenv("SIGNOFF_F_RATED", "3 GHz")
    with pytest.raises(SystemExit, match="can't be read"):
        chain_bench.main(["chain"])


def test_unknown_bench_fails():
    with pytest.raises(SystemExit):
        chain_bench.main(["div16"])


def test_failed_simulation_exits_non_zero(monkeypatch, tmp_path, capsys):
    """A netlist without the cells voids every run, and the bench says so."""
    netlist = CASES / "no_cells.spice"
    environment(monkeypatch, tmp_path, netlist)
    (tmp_path / "header.spice").write_text("* header\n")
    assert chain_bench.main(["div12"]) == 1
    captured = capsys.readouterr()
    assert "chain_bench:" in captured.err and "ratio_ok" not in captured.out


# ----------------------------------------------------------------------------
# Recorded ratios
# ----------------------------------------------------------------------------

def test_mean_ratio_is_recorded():
    period = 1e-9
    time = np.arange(0, 40 * period, 1e-12)
    out = np.where(((time / period) % 12) < 6, VDD, 0.0)
    values = {}
    chain_bench.record(values, "ratio_floor", ratio.read(time, out, VDD, period, 0.5e-9), 4)
    assert values["ratio_floor"] == pytest.approx(12, abs=0.01)


def test_output_that_stops_leaves_the_ratio_out(capsys):
    time = np.arange(0, 40e-9, 1e-12)
    values = {}
    seen = ratio.read(time, np.zeros_like(time), VDD, 1e-9, 0.0)
    chain_bench.record(values, "ratio_floor", seen, 4)
    assert values == {}
    assert "no complete output period" in capsys.readouterr().out


# ----------------------------------------------------------------------------
# End of a run with an MC step
# ----------------------------------------------------------------------------

def changing_output(old, new, change, after, period=1e-9, step=1e-12):
    """Two old periods, the changing one, after-length new periods and a tail."""
    lengths = [old, old, change, *[after] * ratio.AFTER, new, new, new]
    edges = 0.5 + np.concatenate([[0], np.cumsum(lengths)])
    time = np.arange(0, (edges[-1] + 1) * period, step)
    out = np.zeros_like(time)
    for begin, length in zip(edges, [*lengths, 1]):
        out[(time >= begin * period) & (time < (begin + length / 2) * period)] = VDD
    return time, out


@pytest.mark.parametrize("old, new", [(12, 8), (8, 12)])
@pytest.mark.parametrize("stretch, passes", [(0.19, True), (0.21, False)])
def test_change_run_ends_after_every_edge_the_judge_reads(old, new, stretch, passes):
    # the changing period starts at the step and every period is as long as a
    # pass allows (0.19) or just longer (0.21)
    period = 1e-9
    time, out = changing_output(old, new, max(old, new) + stretch, new + stretch)
    whole = ratio.read(time, out, VDD, period, 0.0)
    at = whole.edges[ratio.BEFORE]
    stop = chain_bench.change_stop(at, 0.0, old, new, period)
    assert stop < time[-1]
    kept = time <= stop
    cut = ratio.read(time[kept], out[kept], VDD, period, 0.0)
    full = ratio.across_change(whole, at, old, new, 150e-12)
    short = ratio.across_change(cut, at, old, new, 150e-12)
    assert full.ok is passes and short.ok is passes, short.reason
    assert (short.index, short.periods, short.shortest) == (full.index, full.periods,
                                                            full.shortest)


def test_change_run_end_follows_the_lag_and_the_longer_ratio():
    period = 1e-9
    base = chain_bench.change_stop(0.0, 0.0, 12, 8, period)
    assert chain_bench.change_stop(0.0, 0.3e-9, 12, 8, period) == pytest.approx(base + 0.3e-9)
    assert chain_bench.change_stop(0.0, 0.0, 8, 12, period) > base
    assert chain_bench.change_stop(0.0, 0.0, 8, 12, period) - base == pytest.approx(12e-9)
