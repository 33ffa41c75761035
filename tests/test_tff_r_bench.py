# ============================================================================
# test_tff_r_bench.py    TFF_R bench: pulse search, toggling, reset, driver
# ============================================================================

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from fulcrum import bench, corners as cn, divider as dv, spice, tff_r_bench as t

ROOT      = spice.ROOT
CASES     = ROOT / "tests" / "cases"
VDD       = 1.2
PS        = 1e-12
TYPICAL   = cn.corner("typ_1p20V_25C")
SCHEMATIC = [ROOT / "cells" / "TFF_R" / "TFF_R.spice", ROOT / "cells" / "INV_X1" / "INV_X1.spice"]


def setup_for(folder, entry=TYPICAL):
    header = cn.write_header(entry, folder)
    return bench.Setup(header=header, netlist=SCHEMATIC, vdd=entry.vdd, f_rated=entry.f_rated,
                       f_floor=entry.f_floor, folder=Path(folder))


# ----------------------------------------------------------------------------
# Pulse-width search
# ----------------------------------------------------------------------------

def search(threshold):
    calls = []

    def passes(width):
        calls.append(width)
        return width >= threshold
    return t.shortest_passing(passes, t.PULSE_SHORT, t.PULSE_LONG), calls


@pytest.mark.parametrize("threshold", [t.PULSE_SHORT + 0.5 * PS, t.PULSE_LONG - 0.5 * PS,
                                       149.2 * PS, 150.2 * PS])
def test_search_ends_within_the_stop_above_the_threshold(threshold):
    found, _ = search(threshold)
    assert threshold <= found < threshold + t.PULSE_STOP


def test_search_either_side_of_the_typical_row():
    assert search(149.2 * PS)[0] <= 150 * PS < search(150.2 * PS)[0]


def test_search_length_is_fixed():
    expected = 2 + math.ceil(math.log2((t.PULSE_LONG - t.PULSE_SHORT) / t.PULSE_STOP))
    assert len(search(100 * PS)[1]) == expected
    assert len(search(500 * PS)[1]) == expected


def test_long_end_that_fails_raises():
    with pytest.raises(dv.JudgeError, match="long end"):
        t.shortest_passing(lambda width: width > t.PULSE_LONG, t.PULSE_SHORT, t.PULSE_LONG)


def test_short_end_that_passes_raises():
    with pytest.raises(dv.JudgeError, match="short end"):
        t.shortest_passing(lambda width: True, t.PULSE_SHORT, t.PULSE_LONG)


def test_empty_range_raises():
    with pytest.raises(ValueError, match="short < long"):
        t.shortest_passing(lambda width: True, 100 * PS, 100 * PS)


# ----------------------------------------------------------------------------
# Toggling
# ----------------------------------------------------------------------------

def toggle_wave(levels, step=1e-9):
    """Q holding each level for one step."""
    time = np.linspace(0, len(levels) * step, 100 * len(levels) + 1)
    index = np.minimum((time / step).astype(int), len(levels) - 1)
    return time, np.array(levels, dtype=float)[index]


def reads(count, step=1e-9):
    return (np.arange(count) + 0.5) * step


def test_every_edge_toggles():
    time, q = toggle_wave([0, VDD] * 5)
    assert dv.alternates(time, q, reads(10), VDD) == (True, "toggles")


@pytest.mark.parametrize("miss", [1, 6])
def test_a_missed_toggle_fails(miss):
    levels = [0, VDD] * 5
    levels[miss:] = [VDD - level for level in levels[miss:]]
    time, q = toggle_wave(levels)
    ok, why = dv.alternates(time, q, reads(10), VDD)
    assert not ok and "expected" in why


def test_undecided_level_fails():
    time, q = toggle_wave([0, VDD, 0, 0.5 * VDD, 0, VDD])
    ok, why = dv.alternates(time, q, reads(6), VDD)
    assert not ok and "undecided" in why


def test_reads_outside_the_run_raise():
    time, q = toggle_wave([0, VDD])
    with pytest.raises(dv.JudgeError, match="outside"):
        dv.alternates(time, q, reads(3), VDD)


# ----------------------------------------------------------------------------
# Reset
# ----------------------------------------------------------------------------

CLOCK = dv.Clock(period=1e-9, edge=20e-12, first=-20e-12)
STEP  = 1e-12


def reset_case(fall_delay=0.1, bump=None, late_set=False):
    """Q of a correct TFF_R under the bench's RN schedule at 1 GHz, with one
    fault: Q falling fall_delay periods after RN, a bump of Q while RN is low,
    or Q not set by the edge after the last release."""
    time = np.arange(0, t.RESET_RUN * 1e-9 + STEP / 2, STEP)
    rn_low = np.zeros_like(time, dtype=bool)
    rn_low[time < t.RELEASES[0] * 1e-9] = True
    for asserted, release in zip(t.ASSERTS, t.RELEASES[1:]):
        rn_low[(time >= asserted * 1e-9) & (time < release * 1e-9)] = True
    q = np.zeros_like(time)
    state = 0
    for k in range(1, t.RESET_RUN + 1):
        edge = k * 1e-9
        span = (time >= edge + 50e-12) & (time < edge + 1.05e-9)
        if rn_low[np.searchsorted(time, edge - 20e-12)]:
            state = 0
        else:
            state = 1 - state
        q[span] = VDD * state
    for asserted in t.ASSERTS:
        q[(time >= (asserted + fall_delay) * 1e-9) & rn_low] = 0.0
        q[(time >= asserted * 1e-9) & (time < (asserted + fall_delay) * 1e-9)] = VDD
    if bump is not None:
        q[(time >= bump * 1e-9) & (time < (bump + 0.2) * 1e-9)] = VDD
    if late_set:
        q[time >= (t.RELEASES[-1] + 0.5) * 1e-9] = 0.0
    asserts = [at * 1e-9 + 10e-12 for at in t.ASSERTS]
    releases = [at * 1e-9 + 10e-12 for at in t.RELEASES]
    return time, q, asserts, releases


def judge_case(**fault):
    time, q, asserts, releases = reset_case(**fault)
    return t.judge_reset(time, q, CLOCK, asserts, releases, VDD)


def test_correct_reset_passes():
    assert judge_case() == (True, "reset")


def test_reset_just_inside_and_past_one_period():
    assert judge_case(fall_delay=0.95)[0]
    ok, why = judge_case(fall_delay=1.05)
    assert not ok and "one period" in why


def test_q_rising_while_rn_is_low_fails():
    ok, why = judge_case(bump=5.3)
    assert not ok and "while RN is low" in why


def test_q_not_set_after_the_last_release_fails():
    ok, why = judge_case(late_set=True)
    assert not ok and "first rising edge" in why


def test_reset_schedule_mismatch_raises():
    time, q, asserts, releases = reset_case()
    with pytest.raises(dv.JudgeError, match="releases"):
        t.judge_reset(time, q, CLOCK, asserts, releases[:-1], VDD)


def test_reset_schedule_covers_both_clock_phases():
    # CLK is high in the first half of each period and low in the second
    assert sorted(round(at % 1, 2) < 0.5 for at in t.ASSERTS) == [False, True]
    assert all(0.25 <= math.ceil(at) - at for at in t.RELEASES)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def environment(monkeypatch, tmp_path, netlist=SCHEMATIC[0]):
    header = cn.write_header(TYPICAL, tmp_path)
    values = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
              "SIGNOFF_VDD": "1.2", "SIGNOFF_F_RATED": "3e9", "SIGNOFF_F_FLOOR": "5e8",
              "SIGNOFF_DIR": str(tmp_path / "run")}
    for name, value in values.items():
        monkeypatch.setenv(name, value)


def test_missing_environment_fails(monkeypatch, tmp_path):
    environment(monkeypatch, tmp_path)
    monkeypatch.delenv("SIGNOFF_F_RATED")
    with pytest.raises(SystemExit, match="SIGNOFF_F_RATED"):
        t.main([])


def test_garbled_environment_fails(monkeypatch, tmp_path):
    environment(monkeypatch, tmp_path)
    monkeypatch.setenv("SIGNOFF_VDD", "")
    with pytest.raises(SystemExit, match="can't be read"):
        t.main([])


def test_missing_netlist_fails(monkeypatch, tmp_path):
    environment(monkeypatch, tmp_path, tmp_path / "cells.spice")
    with pytest.raises(SystemExit, match="missing"):
        t.main([])


def test_garbled_output_fails(monkeypatch, tmp_path, capsys):
    environment(monkeypatch, tmp_path)

    def run(folder, deck):
        Path(folder).mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / "tff_r_short_row_wave.txt", Path(folder) / "wave.txt")
        return ""
    monkeypatch.setattr(spice, "run", run)
    assert t.main(["--no-fmax", "--no-pulse", "--no-lowest"]) == 1
    assert "fields" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Second simulation: the bench's shortest pulse against fixed pulses
# ----------------------------------------------------------------------------
# A deck written here, apart from benches/tff_r.sp, drives eight pulses of one
# width from a PWL source after a 1.2 ns low phase each, and counts the
# changes of Q.

SECOND_DECK = """\
TFF_R pulse check written apart from the bench
.include {header}
.include {tff}
.include {inv}
vsup vdd 0 {vdd}
vrn rn 0 pwl(0 0 0.4n 0 0.42n {vdd})
vclk clk 0 pwl({clock})
x1 clk rn q vdd 0 TFF_R
x2 q qb vdd 0 INV_X1
.control
set wr_singlescale
set wr_vecnames
tran 1p {stop} 0 5p
wrdata q.txt v(q)
.endc
.end
"""


def changes_of_q(folder, width, vdd=VDD):
    """Changes of Q past VDD/2 over eight high pulses of width (at VDD/2)."""
    points, start = ["0 0"], 1.2e-9
    for _ in range(8):
        top = width - 20e-12
        points += [f"{start:.6g} 0", f"{start + 20e-12:.6g} {vdd}",
                   f"{start + 20e-12 + top:.6g} {vdd}", f"{start + 40e-12 + top:.6g} 0"]
        start += 40e-12 + top + 1.2e-9
    folder.mkdir(parents=True, exist_ok=True)
    header = cn.write_header(TYPICAL, folder)
    spice.run(folder, SECOND_DECK.format(header=header, tff=SCHEMATIC[0], inv=SCHEMATIC[1],
                                         vdd=vdd, clock=" ".join(points), stop=f"{start:.6g}"))
    q = spice.read_wrdata(folder / "q.txt", ["time", "v(q)"])["v(q)"]
    high = q > vdd / 2
    return int(np.count_nonzero(high[1:] != high[:-1]))


def test_bench_pulse_against_fixed_pulses(tmp_path):
    shortest = t.min_pulse(setup_for(tmp_path / "bench"))
    assert 30 * PS < shortest < 150 * PS
    assert changes_of_q(tmp_path / "shorter", shortest - 10 * PS) < 8
    assert changes_of_q(tmp_path / "longer", shortest + 10 * PS) == 8
