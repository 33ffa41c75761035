# ============================================================================
# test_block.py    hand-written netlist of the first routed block
# ============================================================================

import re
from pathlib import Path

import pytest

from fulcrum import cell

ROOT    = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "flow" / "block.v"


def instances():
    """Master and pin-to-net map of each instance of flow/block.v."""
    text = re.sub(r"//.*", "", NETLIST.read_text())
    found = {}
    for master, name, body in re.findall(r"^\s*(\w+)\s+(\w+)\s*\((.*?)\)\s*;", text, re.M | re.S):
        if master in ("module", "input", "output", "inout", "wire"):
            continue
        found[name] = (master, dict(re.findall(r"\.(\w+)\s*\(\s*(\w+)\s*\)", body)))
    return found


def loads(net):
    """Input pins on net, as (master, pin)."""
    return sorted((master, pin) for master, pins in instances().values()
                  for pin, joined in pins.items() if joined == net and pin not in ("Y", "Q"))


@pytest.mark.parametrize("name", sorted(instances()))
def test_every_port_of_the_cell_is_connected_by_name(name):
    master, pins = instances()[name]
    ports = {port.name for port in cell.load(ROOT / "cells" / master / f"{master}.toml").ports}
    assert set(pins) == ports


def test_clock_buffer_is_the_bench_model():
    assert loads("CLK") == [("INV_X1", "A")]
    (first,) = [pins["Y"] for master, pins in instances().values() if pins.get("A") == "CLK"]
    assert loads(first) == [("INV_X1", "A")]
    (buffered,) = [pins["Y"] for master, pins in instances().values() if pins.get("A") == first]
    assert loads(buffered) == [("DIV23", "CLK"), ("DIV3_WN", "CLK")]


@pytest.mark.parametrize("divider, output", [("DIV3_WN", "REF"), ("DIV23", "FB")])
def test_each_path_is_a_divider_then_two_tff_r(divider, output):
    (net,) = [pins["Y"] for master, pins in instances().values() if master == divider]
    for _ in range(2):
        assert loads(net) == [("TFF_R", "CLK")]
        (net,) = [pins["Q"] for master, pins in instances().values()
                  if master == "TFF_R" and pins["CLK"] == net]
    assert net == output
    assert loads(output) == []


def test_reset_and_modulus_come_from_block_pins():
    assert loads("RN") == [("TFF_R", "RN")] * 4
    assert loads("MC") == [("DIV23", "MC")]
