# ============================================================================
# test_models.py    Icarus checks of the cell Verilog models
# ============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT      = Path(__file__).resolve().parents[1]
CELLS     = ["INV_X1", "TAP", "DIV3_WN", "DIV23", "TFF_R"]
BENCH     = ROOT / "tests" / "div3_wn_tb.v"
CYCLE     = ["11", "10", "00"]
MIN_STEPS = 4

DIV23_BENCH  = ROOT / "tests" / "div23_tb.v"
TFF_R_BENCH  = ROOT / "tests" / "tff_r_tb.v"

# (Q2b, Q1b) cycle and division ratio of each MC level
DIV23_CYCLES = {"0": ["11", "10", "00"], "1": ["10", "00"]}
DIV23_RATIOS = {"0": 3, "1": 2}

STATE_LINE   = re.compile(r"state (\d+) ([01]{2}) Y=([01])")
NEXT_LINE    = re.compile(r"next ([01]{2}) -> ([01]{2})")
SUMMARY_LINE = re.compile(r"(\d+) passed, (\d+) failed")

MODE_STATE_LINE = re.compile(r"state MC=([01]) (\d+) ([01]{2}) Y=([01])")
MODE_NEXT_LINE  = re.compile(r"next MC=([01]) ([01]{2}) -> ([01]{2})")
PERIOD_LINE     = re.compile(r"clock period ([\d.]+)")
CHANGE_LINE     = re.compile(r"change MC=([01]) half (\d+) at ([\d.]+) rises((?: [\d.]+)*)")


# ----------------------------------------------------------------------------
# Output parsing
# ----------------------------------------------------------------------------

def parse_states(text):
    """(Q2b, Q1b) pairs of the testbench's state lines, in step order."""
    states = []
    for line in text.splitlines():
        if not line.startswith("state"):
            continue
        match = STATE_LINE.fullmatch(line.strip())
        if match is None:
            raise ValueError(f"malformed state line: {line!r}")
        step, pair, y = int(match[1]), match[2], match[3]
        if step != len(states):
            raise ValueError(f"state {len(states)} missing before {line!r}")
        if y == pair[1]:
            raise ValueError(f"Y is not the inverse of Q1b: {line!r}")
        states.append(pair)
    if len(states) < MIN_STEPS:
        raise ValueError(f"{len(states)} state lines, at least {MIN_STEPS} expected")
    return states


def parse_next(text):
    """Next state of each forced present state."""
    return dict(NEXT_LINE.fullmatch(line.strip()).groups()
                for line in text.splitlines() if line.startswith("next"))


def check_cycle(states, cycle):
    """Raise ValueError unless states repeat cycle from its first entry."""
    expected = [cycle[k % len(cycle)] for k in range(len(states))]
    if states != expected:
        raise ValueError(f"states {states} do not follow the cycle {cycle}")


def parse_mode_states(text, mode):
    """(Q2b, Q1b) pairs of DIV23's state lines at one MC level, in step order.
    Y is the inverse of Q2b."""
    states = []
    for line in text.splitlines():
        if not line.startswith(f"state MC={mode} "):
            continue
        match = MODE_STATE_LINE.fullmatch(line.strip())
        if match is None:
            raise ValueError(f"malformed state line: {line!r}")
        step, pair, y = int(match[2]), match[3], match[4]
        if step != len(states):
            raise ValueError(f"state {len(states)} missing before {line!r}")
        if y == pair[0]:
            raise ValueError(f"Y is not the inverse of Q2b: {line!r}")
        states.append(pair)
    if len(states) < MIN_STEPS:
        raise ValueError(f"{len(states)} state lines with MC={mode}, at least {MIN_STEPS} "
                         "expected")
    return states


def parse_mode_next(text):
    """Next state of each forced present state, by MC level."""
    found = {}
    for line in text.splitlines():
        if line.startswith("next"):
            match = MODE_NEXT_LINE.fullmatch(line.strip())
            if match is None:
                raise ValueError(f"malformed next-state line: {line!r}")
            found.setdefault(match[1], {})[match[2]] = match[3]
    return found


def parse_changes(text):
    """Clock period and (new MC, half period, change time, Y rise times) of
    every MC change."""
    period = PERIOD_LINE.search(text)
    if period is None:
        raise ValueError("no clock period line")
    changes = []
    for line in text.splitlines():
        if line.startswith("change"):
            match = CHANGE_LINE.fullmatch(line.strip())
            if match is None:
                raise ValueError(f"malformed change line: {line!r}")
            rises = [float(value) for value in match[4].split()]
            changes.append((match[1], int(match[2]), float(match[3]), rises))
    if not changes:
        raise ValueError("no change lines")
    return float(period[1]), changes


def judge_change(rises, changed_at, period, old, new):
    """Raise ValueError unless every Y period is a whole 2 or 3 clocks, those
    ending before the change have the old ratio and those beginning after it
    the new one.  The period in which MC changes may have either."""
    clocks = [(later - earlier) / period for earlier, later in zip(rises, rises[1:])]
    before = [c for c, end in zip(clocks, rises[1:]) if end <= changed_at]
    after = [c for c, start in zip(clocks, rises) if start >= changed_at]
    if not before or len(after) < 2:
        raise ValueError(f"rises {rises} leave {len(before)} periods before the change at "
                         f"{changed_at} and {len(after)} after it")
    for count in clocks:
        if abs(count - round(count)) > 1e-6 or round(count) not in (2, 3):
            raise ValueError(f"a Y period of {count:g} clocks is not 2 or 3")
    if any(round(count) != old for count in before):
        raise ValueError(f"periods {before} before the change are not all {old} clocks")
    if any(round(count) != new for count in after):
        raise ValueError(f"periods {after} after the change are not all {new} clocks")


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def iverilog(*args):
    assert shutil.which("iverilog"), "iverilog is not on PATH"
    return subprocess.run(["iverilog", "-g2012", *map(str, args)],
                          capture_output=True, text=True)


def run_bench(folder, bench, cell):
    """Output of a testbench run on a cell's model, which must pass."""
    image = folder / f"{bench.stem}.vvp"
    build = iverilog("-o", image, bench, ROOT / "cells" / cell / f"{cell}.v")
    assert build.returncode == 0, build.stderr

    assert shutil.which("vvp"), "vvp is not on PATH"
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout


@pytest.fixture(scope="module")
def bench_output(tmp_path_factory):
    return run_bench(tmp_path_factory.mktemp("div3_wn"), BENCH, "DIV3_WN")


@pytest.fixture(scope="module")
def div23_output(tmp_path_factory):
    return run_bench(tmp_path_factory.mktemp("div23"), DIV23_BENCH, "DIV23")


@pytest.fixture(scope="module")
def tff_r_output(tmp_path_factory):
    return run_bench(tmp_path_factory.mktemp("tff_r"), TFF_R_BENCH, "TFF_R")


def check_summary(output):
    lines   = output.strip().splitlines()
    summary = SUMMARY_LINE.fullmatch(lines[-1])
    assert summary, lines[-1]
    assert int(summary[1]) == sum(line.startswith("PASS") for line in lines) > 0
    assert int(summary[2]) == 0
    assert not any(line.startswith("FAIL") for line in lines)


# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", CELLS)
def test_model_compiles(cell, tmp_path):
    source = ROOT / "cells" / cell / f"{cell}.v"
    build  = iverilog("-Wall", "-o", tmp_path / f"{cell}.vvp", source)
    assert build.returncode == 0, build.stderr
    assert re.search(rf"^module {cell} \(", source.read_text(), re.M)


def test_bench_summary(bench_output):
    check_summary(bench_output)


def test_power_up_cycle(bench_output):
    states = parse_states(bench_output)
    assert states[:len(CYCLE)] == CYCLE
    check_cycle(states, CYCLE)


def test_next_states(bench_output):
    assert parse_next(bench_output) == {"11": "10", "10": "00", "00": "11", "01": "11"}


def test_y_high_three_phases_in_six(bench_output):
    high = re.search(r"^Y ([01]+)$", bench_output, re.M)[1]
    low = re.search(r"^Y while CLK is low ([01]+)$", bench_output, re.M)[1]
    assert high in {pattern * (len(high) // 3) for pattern in ("011", "101", "110")}
    assert low in {pattern * (len(low) // 3) for pattern in ("100", "010", "001")}
    # Y stays high through the CLK-low phase of state 10 only
    assert all(high[k:k + 2] == "11" for k in range(len(low) - 1) if low[k] == "1")


# ----------------------------------------------------------------------------
# DIV23
# ----------------------------------------------------------------------------

def test_div23_bench_summary(div23_output):
    check_summary(div23_output)


@pytest.mark.parametrize("mode", ["0", "1"])
def test_div23_cycle_of_each_mode(div23_output, mode):
    check_cycle(parse_mode_states(div23_output, mode), DIV23_CYCLES[mode])


def test_div23_divide_by_2_holds_q1b_low(div23_output):
    assert {pair[1] for pair in parse_mode_states(div23_output, "1")} == {"0"}


def test_div23_next_states(div23_output):
    # Q1b <= !Q2b & !MC, Q2b <= !Q2b | Q1b
    expected = {}
    for mode in "01":
        for q2b in (0, 1):
            for q1b in (0, 1):
                following = (1 - q2b | q1b, (1 - q2b) & (1 - int(mode)))
                expected.setdefault(mode, {})[f"{q2b}{q1b}"] = "".join(map(str, following))
    found = parse_mode_next(div23_output)
    assert found == expected
    for mode, table in found.items():
        assert set(table.values()) <= set(DIV23_CYCLES[mode])


@pytest.mark.parametrize("mode", ["0", "1"])
def test_div23_y_period(div23_output, mode):
    ratio = DIV23_RATIOS[mode]
    high = re.search(rf"^Y MC={mode} ([01]+)$", div23_output, re.M)[1]
    low = re.search(rf"^Y while CLK is low MC={mode} ([01]+)$", div23_output, re.M)[1]
    patterns = {"0" * k + "1" + "0" * (ratio - 1 - k) for k in range(ratio)}
    assert high in {pattern * (len(high) // ratio) for pattern in patterns}
    assert set(low) == {"0"}


def test_div23_mc_changes(div23_output):
    period, changes = parse_changes(div23_output)
    halves = {"0": set(), "1": set()}
    for new, half, changed_at, rises in changes:
        old = "1" if new == "0" else "0"
        judge_change(rises, changed_at, period, DIV23_RATIOS[old], DIV23_RATIOS[new])
        halves[new].add(half)
    # a change in every half period of the old output period, both ways
    assert halves == {"1": set(range(6)), "0": set(range(4))}


# ----------------------------------------------------------------------------
# TFF_R
# ----------------------------------------------------------------------------

def test_tff_r_bench_summary(tff_r_output):
    check_summary(tff_r_output)


def test_tff_r_toggles(tff_r_output):
    toggled = re.search(r"^toggle ([01]+)$", tff_r_output, re.M)[1]
    held = re.search(r"^toggle while CLK is low ([01]+)$", tff_r_output, re.M)[1]
    assert toggled == "10" * (len(toggled) // 2) and len(toggled) >= 8
    assert held == toggled


def test_tff_r_reset_in_either_phase(tff_r_output):
    resets = dict(re.findall(r"^reset CLK=([01]) (Q 1 -> 0 held 0+)$", tff_r_output, re.M))
    releases = dict(re.findall(r"^release CLK=([01]) Q 0 then (1(?:01)+0)$", tff_r_output,
                               re.M))
    assert set(resets) == {"0", "1"}
    assert set(releases) == {"0", "1"}


# ----------------------------------------------------------------------------
# Parser self-checks
# ----------------------------------------------------------------------------

GOOD = "state 0 11 Y=0\nstate 1 10 Y=1\nstate 2 00 Y=1\nstate 3 11 Y=0\n"


@pytest.mark.parametrize("text", [
    GOOD.replace("state 2 00", "state 2 0x"),
    GOOD.replace("state 2 00 Y=1\n", ""),
    GOOD.replace("10 Y=1", "10 Y=0"),
    GOOD.splitlines(keepends=True)[0],
    "",
], ids=["garbled", "missing", "wrong-y", "short", "empty"])
def test_parser_rejects_bad_output(text):
    with pytest.raises(ValueError):
        parse_states(text)


def test_cycle_rejects_other_bit_order(bench_output):
    # 11, 01, 00 is the same cycle read as (Q1b, Q2b) and must not match
    with pytest.raises(ValueError):
        check_cycle(parse_states(bench_output), ["11", "01", "00"])


MODE_GOOD = ("state MC=1 0 10 Y=0\nstate MC=1 1 00 Y=1\nstate MC=1 2 10 Y=0\n"
             "state MC=1 3 00 Y=1\n")


@pytest.mark.parametrize("text", [
    MODE_GOOD.replace("1 00 Y=1", "1 0x Y=1"),
    MODE_GOOD.replace("state MC=1 1 00 Y=1\n", ""),
    MODE_GOOD.replace("1 00 Y=1", "1 00 Y=0"),
    MODE_GOOD.splitlines(keepends=True)[0],
    "",
], ids=["garbled", "missing", "wrong-y", "short", "empty"])
def test_mode_parser_rejects_bad_output(text):
    with pytest.raises(ValueError):
        parse_mode_states(text, "1")


def test_mode_cycle_rejects_the_other_mode():
    with pytest.raises(ValueError):
        check_cycle(parse_mode_states(MODE_GOOD, "1"), DIV23_CYCLES["0"])


@pytest.mark.parametrize("text", [
    "clock period 2.000\nchange MC=1 half 0 at 9.5 rises 1.0 7.x\n",
    "change MC=1 half 0 at 9.5 rises 1.0 7.0\n",
    "clock period 2.000\n",
], ids=["garbled", "no-period", "no-change"])
def test_change_parser_rejects_bad_output(text):
    with pytest.raises(ValueError):
        parse_changes(text)


# rises every 3 clocks of 2 ns, then every 2 after a change at 13 ns
BEFORE = [0.0, 6.0, 12.0]


@pytest.mark.parametrize("rises, ok", [
    (BEFORE + [16.0, 20.0, 24.0], True),    # period containing the change is new
    (BEFORE + [18.0, 22.0, 26.0], True),    # ... or old
    (BEFORE + [18.0, 22.0, 28.0], False),   # old ratio after the change
    (BEFORE + [16.0, 20.0, 28.0], False),   # 4 clocks
    (BEFORE + [16.0, 20.0, 24.6], False),   # not a whole number of clocks
    ([0.0, 4.0, 12.0, 16.0, 20.0], False),  # new ratio before the change
    (BEFORE + [16.0], False),               # too few periods after
], ids=["new-at-once", "new-after-one", "old-after", "four", "fraction", "early", "short"])
def test_change_judge(rises, ok):
    if ok:
        judge_change(rises, 13.0, 2.0, 3, 2)
    else:
        with pytest.raises(ValueError):
            judge_change(rises, 13.0, 2.0, 3, 2)


def test_change_judge_other_direction():
    judge_change([0.0, 4.0, 8.0, 14.0, 20.0, 26.0], 9.0, 2.0, 2, 3)
    judge_change([0.0, 4.0, 8.0, 12.0, 18.0, 24.0], 9.0, 2.0, 2, 3)
    with pytest.raises(ValueError):
        judge_change([0.0, 4.0, 8.0, 12.0, 16.0, 22.0], 9.0, 2.0, 2, 3)


def test_next_parser_rejects_a_garbled_line():
    with pytest.raises(ValueError, match="malformed next-state line"):
        parse_mode_next("next MC=0 11 -> 10\nnext MC=0 10 -> 0x\n")
