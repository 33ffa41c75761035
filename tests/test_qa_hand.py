# ============================================================================
# test_qa_hand.py    QA deck spacings against a hand calculation
# ============================================================================

import os
import subprocess
import sys

import pytest

from fulcrum import qa

L    = 0.13
PWIR = 0.31               # drawn length of P_WIR


def stack_edges(start, lengths):
    """Left and right edge of each region of a diffusion stack drawn from start."""
    edges, x = [], start
    for length in lengths:
        edges.append((round(x, 3), round(x + length, 3)))
        x += length
    return edges


@pytest.fixture(scope="module")
def report(tmp_path_factory):
    folder = tmp_path_factory.mktemp("hand")
    gds = folder / "DIV3_WN.gds"
    environment = dict(os.environ, PYTHONPATH=str(qa.ROOT))
    subprocess.run([sys.executable, str(qa.CELLS / "DIV3_WN" / "DIV3_WN.py"), str(gds)],
                   check=True, env=environment, cwd=qa.ROOT)
    cells = qa.hardened_cells()
    return qa.judge(qa.run_deck(gds, {"DIV3_WN": cells["DIV3_WN"]}, folder),
                    {"DIV3_WN": cells["DIV3_WN"]})


def measured(result, first, second, device, kind="pair"):
    for spacing in result.report.spacings:
        if (spacing.kind == kind and spacing.device == device
                and {spacing.first[1], spacing.second[1]} == {first, second}):
            return spacing.nm / 1000
    raise AssertionError(f"no {kind} {first}/{second} {device} in the report")


def test_nmos_q1b_to_z1_matches_the_stack_lengths(report):
    # NMOS stacks n1 (from 1.10) and n2 (from 3.01) of cells/DIV3_WN/DIV3_WN.py:
    # Z1 is the last region of n1, Q1B the last of n2
    n1 = stack_edges(1.10, [0.34, L, 0.76, L, 0.34])
    n2 = stack_edges(3.01, [0.37, L, 0.18, L, 0.34])
    z1_right, q1b_left = n1[4][1], n2[4][0]
    assert (z1_right, q1b_left) == (2.80, 3.82)
    assert measured(report, "Q1B", "Z1", "n") == pytest.approx(q1b_left - z1_right, abs=0)


def test_pwir_terminals_are_one_gate_length_apart(report):
    # PMOS stack p3 (from 4.37): Q1B, the P_WIR gate, X2; P_WIR is drawn
    # 0.31 um long and its Q1B diffusion gives way by what it adds to 0.13
    p3 = stack_edges(4.37, [0.68 + L - PWIR, PWIR, 0.38])
    assert measured(report, "Q1B", "X2", "p", "exempt") == pytest.approx(p3[2][0] - p3[0][1],
                                                                         abs=1e-9)
    assert measured(report, "Q1B", "X2", "p", "exempt") == pytest.approx(PWIR, abs=1e-9)
