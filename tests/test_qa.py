# ============================================================================
# test_qa.py    the QA deck and its judge on small test cells
# ============================================================================

import importlib.util
from pathlib import Path
from types import SimpleNamespace

import pytest

from fulcrum import qa

CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("qa_layouts", CASES / "qa_layouts.py")
qa_layouts = importlib.util.module_from_spec(spec)
spec.loader.exec_module(qa_layouts)

# name, x, y, drawing options; EDGE_LEFT and EDGE_RIGHT abut, B of the
# first 0.95 um from A of the second across the shared side.  CORNER_RIGHT
# sits 1.60 um right of CORNER_LEFT and 2.08 um up, so that B of the first
# and A of the second face corner to corner 2.9998 um apart, just inside the
# deck's 3.0 um reach between cells.
PLACEMENTS = [
    ("RING_OK",      0,   0,    {}),
    ("RING_CUT",     20,  0,    {"ring_cut": 3.0}),
    ("RING_POLY",    120, 0,    {"poly_cross": 3.0}),
    ("GAP099",       40,  0,    {"gap": 0.99}),
    ("GAP100",       60,  0,    {"gap": 1.00}),
    ("JOINED",       80,  0,    {"joined": True}),
    ("JOINED_BARE",  100, 0,    {"joined": True}),
    ("EDGE_LEFT",    0,   20,   {"left": 2.5}),
    ("EDGE_RIGHT",   6.0, 20,   {"left": 0.45}),
    ("CORNER_LEFT",  40,  20,   {"left": 2.5}),
    ("CORNER_RIGHT", 47.6, 22.08, {"left": 0.45}),
]


def described(exempt=(), nodes=("A", "B")):
    return SimpleNamespace(state_nodes=list(nodes), exempt=list(exempt), hardened=True)


def descriptions():
    cells = {name: described() for name, *_ in PLACEMENTS}
    cells["JOINED"] = described(exempt=[("A", "B")])
    return cells


@pytest.fixture(scope="module")
def report(tmp_path_factory):
    folder = tmp_path_factory.mktemp("qa")
    gds = qa_layouts.write(folder / "cases.gds", PLACEMENTS)
    return qa.run_deck(gds, descriptions(), folder)


@pytest.fixture(scope="module")
def result(report):
    return qa.judge(report, descriptions(), {name: 1 for name, *_ in PLACEMENTS})


def spacing_of(result, cell, kind="pair"):
    instances = result.report.instances
    return [s.nm for s in result.report.spacings
            if s.kind == kind and instances[s.first[0]].cell == cell]


# ----------------------------------------------------------------------------
# Ring rule
# ----------------------------------------------------------------------------

def test_ring_cut_by_a_gap_is_found(result):
    assert ("RING_CUT", "p") in result.breaks
    assert not any(name == "RING_OK" for name, _ in result.breaks)


def test_poly_across_a_ring_strip_breaks_it(result):
    assert set(result.breaks) == {("RING_CUT", "p"), ("RING_POLY", "p")}
    assert result.ring_breaks == 2


def test_cell_without_devices_counts_as_a_break(report):
    report.instances[0].rings["n"] = (0, 0)
    try:
        judged = qa.judge(report, descriptions())
    finally:
        report.instances[0].rings["n"] = (1, 0)
    assert ("RING_OK", "n") in judged.breaks


# ----------------------------------------------------------------------------
# Spacing rule
# ----------------------------------------------------------------------------

def test_spacing_just_under_the_limit_fails(result):
    assert spacing_of(result, "GAP099") == [990]
    assert ("GAP099.A - GAP099.B", "n") in result.violations


def test_spacing_at_the_limit_passes(result):
    assert spacing_of(result, "GAP100") == [1000]
    assert not any(name.startswith("GAP100") for name, _ in result.violations)


def test_listed_pair_is_exempt_only_across_its_own_gate(result):
    assert spacing_of(result, "JOINED", "exempt") == [130]
    assert spacing_of(result, "JOINED") == []
    assert ("JOINED_BARE.A - JOINED_BARE.B", "n") in result.violations


def test_abutted_cells_are_measured_across_their_side(result):
    assert result.violations[("EDGE_LEFT.B - EDGE_RIGHT.A", "n")].nm == 950


def test_corner_pair_at_the_reach_is_measured_point_to_point(result):
    cross = [s for s in result.report.spacings if s.kind == "cross"
             and {result.report.instances[s.first[0]].cell,
                  result.report.instances[s.second[0]].cell} == {"CORNER_LEFT", "CORNER_RIGHT"}]
    assert [s.nm for s in cross] == [3000]


def test_violations_are_the_three_drawn(result):
    assert sorted(result.violations) == [
        ("EDGE_LEFT.B - EDGE_RIGHT.A", "n"),
        ("GAP099.A - GAP099.B", "n"),
        ("JOINED_BARE.A - JOINED_BARE.B", "n"),
    ] and result.spacing_violations == 3


LINES = ["instance 0 CELL 0 0 6 5.04", "ring 0 p 2 0", "ring 0 n 1 0",
         "node 0 A 1 0", "node 0 B 1 0", "node 0 C 1 0"]


@pytest.mark.parametrize("order", [(0.62, 0.81), (0.81, 0.62)])
def test_smallest_of_two_violations_in_either_order(order):
    lines = LINES + [f"pair 0 A B n {order[0]}", f"pair 0 B C n {order[1]}", "end"]
    judged = qa.judge(qa.parse("\n".join(lines)), {"CELL": described(nodes="ABC")})
    assert judged.spacing_violations == 2
    assert judged.smallest().nm == 620
    assert qa.figures(judged)["smallest_spacing_um"] == 0.62


@pytest.mark.parametrize("order", [(1.30, 0.70), (0.70, 1.30)])
def test_one_pair_keeps_its_smallest_spacing_in_either_order(order):
    lines = LINES + [f"pair 0 A B n {value}" for value in order] + ["end"]
    judged = qa.judge(qa.parse("\n".join(lines)), {"CELL": described(nodes="ABC")})
    assert judged.violations[("CELL.A - CELL.B", "n")].nm == 700


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_missing_gds_fails(tmp_path):
    with pytest.raises(qa.QaError, match="no GDS"):
        qa.run_deck(tmp_path / "none.gds", descriptions(), tmp_path)


def test_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file\n" * 8)
    with pytest.raises(qa.QaError, match="QA deck failed"):
        qa.run_deck(garbled, descriptions(), tmp_path)


def test_unknown_state_node_fails(report):
    cells = descriptions()
    cells["GAP100"] = described(nodes=("A", "B", "Q9"))
    with pytest.raises(qa.QaError, match="state node Q9"):
        qa.judge(report, cells)


def test_a_missed_hardened_cell_fails(report):
    expected = {name: 1 for name, *_ in PLACEMENTS}
    expected["GAP100"] = 2
    with pytest.raises(qa.QaError, match="found hardened cells"):
        qa.judge(report, descriptions(), expected)


@pytest.mark.parametrize("text, message", [
    ("\n".join(LINES), "no end line"),
    ("\n".join(LINES + ["pair 0 A B n 1.2 extra", "end"]), "not understood"),
    ("\n".join(LINES + ["pair 0 A B n wide", "end"]), "not a length"),
    ("\n".join(LINES + ["pair 3 A B n 1.2", "end"]), "not listed"),
    ("\n".join(LINES + ["pair 0 A B x 1.2", "end"]), "device type"),
    ("\n".join(LINES + ["end", "pair 0 A B n 1.2"]), "after its end"),
    ("\n".join(LINES + ["spacing 0 A B n 1.2", "end"]), "not understood"),
    ("instance 0 CELL 0 0 six 5.04\nend", "not a length"),
    ("instance 1 CELL 0 0 6 5.04\nend", "out of order"),
])
def test_garbled_report_fails(text, message):
    with pytest.raises(qa.QaError, match=message):
        qa.parse(text)


def test_report_without_a_ring_line_fails():
    lines = [line for line in LINES if line != "ring 0 n 1 0"] + ["end"]
    with pytest.raises(qa.QaError, match="no n\\+ ring"):
        qa.judge(qa.parse("\n".join(lines)), {"CELL": described(nodes="ABC")})


def test_report_without_a_spacing_has_no_figures():
    judged = qa.judge(qa.parse("\n".join(LINES + ["end"])), {"CELL": described(nodes="ABC")})
    with pytest.raises(qa.QaError, match="no state-node spacing"):
        qa.figures(judged)


@pytest.mark.parametrize("node", ["Q1,B", "Q:1", "A/B", ""])
def test_names_the_deck_cannot_take_fail(node):
    with pytest.raises(qa.QaError, match="can't be passed"):
        qa.deck_spec({"CELL": described(nodes=("A", node))})


# ----------------------------------------------------------------------------
# Test layout of pairs
# ----------------------------------------------------------------------------

def test_every_pair_in_every_flip_is_placed():
    names = ["ONE", "TWO", "THREE"]
    layouts = qa.groups(names)
    sides = [label for label, _ in layouts if label[0] == "side"]
    assert len(layouts) == 3 + 9 * 4 + 9 * 2
    assert len(set(sides)) == 36
    assert {(label[2], label[4]) for label in sides} == {("R0", "R0"), ("R0", "MY"),
                                                          ("MY", "R0"), ("MY", "MY")}


# ----------------------------------------------------------------------------
# Extracted netlist against the deck's drains
# ----------------------------------------------------------------------------

NETLIST = CASES / "qa_cell.spice"


def netlist_report(c_drains="1 1"):
    lines = [line for line in LINES if not line.startswith("node 0 C")]
    return qa.parse("\n".join(lines + [f"node 0 C {c_drains}", "pair 0 A B n 2.0", "end"]))


def test_netlist_types_follow_drain_and_source():
    types = qa.netlist_types([NETLIST])
    assert types["CELL"]["A"] == {"n"} and types["CELL"]["C"] == {"n", "p"}


def test_deck_and_netlist_agree():
    qa.cross_check(netlist_report(), {"CELL": described(nodes="ABC")},
                   qa.netlist_types([NETLIST]))


def test_a_device_type_the_deck_missed_fails():
    with pytest.raises(qa.QaError, match="deck found C's drains"):
        qa.cross_check(netlist_report("1 0"), {"CELL": described(nodes="ABC")},
                       qa.netlist_types([NETLIST]))


def test_state_node_missing_from_the_netlist_fails():
    report = netlist_report()
    report.instances[0].nodes.add("D")
    report.instances[0].drains["D"] = {"n"}
    with pytest.raises(qa.QaError, match="state node D is no diffusion net"):
        qa.cross_check(report, {"CELL": described(nodes="ABCD")}, qa.netlist_types([NETLIST]))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(qa.QaError, match="no netlist"):
        qa.netlist_types([tmp_path / "none.spice"])


def test_netlist_without_subcircuits_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("* nothing here\nR1 a b 1k\n")
    with pytest.raises(qa.QaError, match="no subcircuit"):
        qa.netlist_types([garbled])


def test_cell_missing_from_the_netlist_fails():
    with pytest.raises(qa.QaError, match="no subcircuit OTHER"):
        qa.cross_check(qa.parse("instance 0 OTHER 0 0 6 5.04\nend"), {"OTHER": described()},
                       qa.netlist_types([NETLIST]))
