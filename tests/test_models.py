# ============================================================================
# test_models.py    Icarus checks of the cell Verilog models
# ============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT      = Path(__file__).resolve().parents[1]
CELLS     = ["INV_X1", "TAP", "DIV3_WN"]
BENCH     = ROOT / "tests" / "div3_wn_tb.v"
CYCLE     = ["11", "10", "00"]
MIN_STEPS = 4

STATE_LINE   = re.compile(r"state (\d+) ([01]{2}) Y=([01])")
NEXT_LINE    = re.compile(r"next ([01]{2}) -> ([01]{2})")
SUMMARY_LINE = re.compile(r"(\d+) passed, (\d+) failed")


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


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def iverilog(*args):
    assert shutil.which("iverilog"), "iverilog is not on PATH"
    return subprocess.run(["iverilog", "-g2012", *map(str, args)],
                          capture_output=True, text=True)


@pytest.fixture(scope="module")
def bench_output(tmp_path_factory):
    image = tmp_path_factory.mktemp("div3_wn") / "div3_wn_tb.vvp"
    build = iverilog("-o", image, BENCH, ROOT / "cells" / "DIV3_WN" / "DIV3_WN.v")
    assert build.returncode == 0, build.stderr

    assert shutil.which("vvp"), "vvp is not on PATH"
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout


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
    lines   = bench_output.strip().splitlines()
    summary = SUMMARY_LINE.fullmatch(lines[-1])
    assert summary, lines[-1]
    assert int(summary[1]) == sum(line.startswith("PASS") for line in lines) > 0
    assert int(summary[2]) == 0
    assert not any(line.startswith("FAIL") for line in lines)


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
