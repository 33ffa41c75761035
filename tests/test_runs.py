# ============================================================================
# test_runs.py    loaded-circuit runs, side by side and in order
# ============================================================================

import os
import threading
import time

import numpy as np
import pytest

from fulcrum import corners, runs, spice

ROOT     = spice.ROOT
CASES    = ROOT / "tests" / "cases"
TEMPLATE = CASES / "inverter_bench.sp"
INVERTER = ROOT / "cells" / "INV_X1" / "INV_X1.spice"
VDD      = 1.2


@pytest.fixture
def one_at_a_time():
    runs.set_workers(1)
    yield
    runs.set_workers(runs.WORKERS)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def inverter(folder, period=1e-9, load=2e-15, heavy=0, start=VDD):
    header = corners.write_header(corners.corner("typ_1p20V_25C"), folder)
    params = {"vdd": VDD, "delay": period / 2, "width": period / 2 - 20e-12,
              "period": period, "load": load, "heavy": heavy}
    return runs.deck_of(TEMPLATE, [header, INVERTER], params, {"y": start}, 3 * period,
                        ["v(a)", "v(y)"], 5e-12)


def test_batch_text_keeps_the_bench_form(tmp_path):
    text = inverter(tmp_path).text()
    assert text.splitlines()[0] == "inverter bench of the session runs"
    assert ".param period=1e-09" in text
    assert ".ic v(y)=1.2" in text
    assert ".tran 1p 3e-09 0 5e-12" in text
    assert "wrdata wave.txt v(a) v(y)" in text


def test_session_circuit_starts_from_parameters(tmp_path):
    deck = inverter(tmp_path, start=0.6)
    circuit = deck.circuit()
    assert ".ic v(y)={ic_0}" in circuit and ".param ic_0=0.6" in circuit
    assert ".tran" not in circuit and circuit.rstrip().endswith(".end")
    assert ("ic_0", "0.6") in deck.settings() and ("period", "1e-09") in deck.settings()


def test_values_share_a_circuit_and_if_parameters_do_not(tmp_path):
    base = inverter(tmp_path)
    assert inverter(tmp_path, period=2e-9, load=5e-15, start=0.0).key() == base.key()
    assert inverter(tmp_path, heavy=1).key() != base.key()
    assert base.structure() == (("heavy", 0),)


def test_template_without_end_fails(tmp_path):
    template = tmp_path / "open.sp"
    template.write_text("title\nVDD vdd 0 1.2\n")
    with pytest.raises(spice.SpiceError, match=".end"):
        runs.deck_of(template, [], {}, {}, 1e-9, ["v(vdd)"], 5e-12)


# ----------------------------------------------------------------------------
# Runs on a loaded circuit against batch runs
# ----------------------------------------------------------------------------

def waves(folder):
    return np.loadtxt(folder / "wave.txt", skiprows=1)


def test_session_runs_equal_batch_runs(tmp_path):
    decks = [inverter(tmp_path), inverter(tmp_path, period=0.7e-9, load=6e-15, start=0.0),
             inverter(tmp_path, heavy=1), inverter(tmp_path, period=1.3e-9)]
    for k, deck in enumerate(decks):
        spice.run(tmp_path / f"batch{k}", deck.text())
        spice.run(tmp_path / f"session{k}", deck)
    for k in range(len(decks)):
        assert np.array_equal(waves(tmp_path / f"batch{k}"), waves(tmp_path / f"session{k}"))
        assert (tmp_path / f"session{k}" / "run.sp").read_text() == decks[k].text()
    assert not np.array_equal(waves(tmp_path / "session0"), waves(tmp_path / "session2"))


def test_session_error_fails_the_run(tmp_path):
    deck = inverter(tmp_path)
    broken = runs.Deck(deck.title, deck.include, deck.params,
                       deck.body + ("XBAD a b NOSUCHCELL",), deck.initial, deck.stop, deck.step,
                       deck.vectors)
    with pytest.raises(spice.SpiceError):
        spice.run(tmp_path / "broken", broken)


# ----------------------------------------------------------------------------
# Side by side
# ----------------------------------------------------------------------------

def slow(value, delay):
    def call():
        time.sleep(delay)
        return value
    return call


@pytest.mark.parametrize("delays", [(0.05, 0.0), (0.0, 0.05)])
def test_side_by_side_keeps_the_order_of_calls(delays):
    assert runs.side_by_side(slow("a", delays[0]), slow("b", delays[1])) == ["a", "b"]


def test_side_by_side_raises_the_first_error_once_all_end():
    ended = []

    def late():
        time.sleep(0.05)
        ended.append("late")
        raise ValueError("second")

    def early():
        raise KeyError("first")
    with pytest.raises(KeyError):
        runs.side_by_side(early, late)
    assert ended == ["late"]


def recorder(passes, delay=0.0):
    asked, lock = [], threading.Lock()

    def check(point):
        with lock:
            asked.append(point)
        time.sleep(delay)
        return passes(point)
    return check, asked


def test_in_order_stops_at_the_deciding_result(one_at_a_time):
    check, asked = recorder(lambda point: point < 3)
    assert runs.in_order(check, range(8), lambda ok: not ok) == [True, True, True, False]
    assert asked == [0, 1, 2, 3]


def test_in_order_makes_at_most_one_check_ahead():
    check, asked = recorder(lambda point: point < 3, delay=0.01)
    found = runs.in_order(check, range(8), lambda ok: not ok)
    assert found == [True, True, True, False]
    assert sorted(asked)[:4] == [0, 1, 2, 3] and len(asked) <= 4 + runs.workers() - 1


def test_in_order_without_a_deciding_result_makes_every_check():
    check, asked = recorder(lambda point: True)
    assert runs.in_order(check, range(5), lambda ok: not ok) == [True] * 5
    assert sorted(asked) == list(range(5))
    assert runs.in_order(check, [], lambda ok: not ok) == []


@pytest.mark.parametrize("delays", [(0.05, 0.0), (0.0, 0.05)])
def test_in_order_returns_results_in_order_whichever_ends_first(delays):
    def check(point):
        time.sleep(delays[point % 2])
        return point
    assert runs.in_order(check, range(6), lambda point: False) == list(range(6))


def test_error_after_the_deciding_check_is_left_out():
    def check(point):
        if point == 1:
            raise spice.SpiceError("never asked for")
        time.sleep(0.02)
        return point == 0
    assert runs.in_order(check, [0, 1], lambda found: found) == [True]


def test_error_before_the_deciding_check_fails():
    def check(point):
        if point == 0:
            raise spice.SpiceError("asked for")
        return True
    with pytest.raises(spice.SpiceError, match="asked for"):
        runs.in_order(check, [0, 1, 2], lambda found: not found)


def test_workers_stay_within_the_cores():
    runs.set_workers(64)
    try:
        assert runs.workers() <= len(os.sched_getaffinity(0))
    finally:
        runs.set_workers(runs.WORKERS)
    assert 1 <= runs.workers() <= runs.WORKERS
