# ============================================================================
# test_tap_bench.py    rail-to-rail current of the tie cells
# ============================================================================

import pytest

from fulcrum import corners, spice, tap_bench

ROOT  = spice.ROOT
CASES = ROOT / "tests" / "cases"
VDD   = 1.2


def environment(monkeypatch, tmp_path, netlist):
    header = corners.write_header(corners.corner("typ_1p20V_25C"), tmp_path)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_F_RATED", "3e9")
    monkeypatch.setenv("SIGNOFF_F_FLOOR", "5e8")


def figure(capsys):
    printed = capsys.readouterr().out
    name, value = printed.strip().split(" = ")
    assert name == "supply_current_pa"
    return float(value)


def test_clean_tap_draws_nothing(monkeypatch, tmp_path, capsys):
    environment(monkeypatch, tmp_path, CASES / "tap_clean.spice")
    assert tap_bench.main([]) == 0
    assert figure(capsys) < 1e-3


def test_short_reads_ohms_law(monkeypatch, tmp_path, capsys):
    """A 1 Mohm short draws VDD / R = 1.2 uA, 1.2e6 pA, far past the 10 pA row."""
    environment(monkeypatch, tmp_path, CASES / "tap_leaky.spice")
    assert tap_bench.main([]) == 0
    assert figure(capsys) == pytest.approx(VDD / 1e6 * 1e12, rel=1e-3)


def test_missing_netlist_fails(monkeypatch, tmp_path):
    environment(monkeypatch, tmp_path, tmp_path / "none.spice")
    with pytest.raises(SystemExit, match="missing"):
        tap_bench.main([])


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_HEADER"):
        tap_bench.main([])


def test_garbled_or_missing_print_fails():
    with pytest.raises(spice.SpiceError, match="not a number"):
        tap_bench.supply_current("i(vsupply) = 1.0e-12x\n")
    with pytest.raises(spice.SpiceError, match="0 supply currents"):
        tap_bench.supply_current("Doing analysis at TEMP = 25\n")
    assert tap_bench.supply_current("i(vsupply) = -2.5e-12\n") == pytest.approx(2.5e-12, rel=1e-6, abs=0)
