# ============================================================================
# test_bench.py    divider judging, output reading and the bench driver
# ============================================================================

import numpy as np
import pytest

from fulcrum import bench, divider as dv, lowest, runs, spice

VDD   = 1.2
CYCLE = bench.CYCLE


# ----------------------------------------------------------------------------
# Synthetic waveforms
# ----------------------------------------------------------------------------

def clock(period=1e-9):
    return dv.Clock(period=period, edge=20e-12, first=-20e-12)


def square(time, period, ratio, high_periods, level=VDD, low=0.0, offset=0.0):
    """Output high for high_periods input periods in every ratio, from offset."""
    phase = ((time - offset) / period) % ratio
    return np.where((phase >= 0) & (phase < high_periods), level, low)


def states_wave(pairs, period=1e-9, levels=None):
    """Q2b and Q1b holding each pair for one clock period, read at 0.4 periods."""
    time = np.linspace(0, len(pairs) * period, 200 * len(pairs) + 1)
    index = np.minimum(((time + 10e-12) / period).astype(int), len(pairs) - 1)
    high = np.array([VDD * int(pairs[k][0]) for k in index], dtype=float)
    low = np.array([VDD * int(pairs[k][1]) for k in index], dtype=float)
    return time, high, low


# ----------------------------------------------------------------------------
# State reads
# ----------------------------------------------------------------------------

def test_read_either_side_of_half_vdd():
    time = np.array([0.0, 1e-9])
    c = clock()
    assert dv.state_pairs(time, np.full(2, 0.49 * VDD), np.full(2, 0.51 * VDD), c, 1, VDD) == ["01"]
    assert dv.state_pairs(time, np.full(2, 0.51 * VDD), np.full(2, 0.49 * VDD), c, 1, VDD) == ["10"]


def test_read_past_the_end_fails():
    time = np.array([0.0, 1e-9])
    with pytest.raises(dv.JudgeError, match="past the end"):
        dv.state_pairs(time, np.zeros(2), np.zeros(2), clock(), 3, VDD)


def test_legal_cycle_is_followed():
    time, high, low = states_wave(["11", "10", "00"] * 5)
    states = dv.state_pairs(time, high, low, clock(), 15, VDD)
    assert states == ["11", "10", "00"] * 5
    assert dv.sequence(states, CYCLE, 3) == (True, "legal")


def test_wrong_state_breaks_the_sequence():
    # the P_WIR short reads state 11 as 10
    states = ["10", "10", "00"] * 5
    ok, why = dv.sequence(states, CYCLE, 3)
    assert not ok and "leave the cycle" in why


def test_sequence_too_short_to_judge():
    with pytest.raises(dv.JudgeError, match="too few"):
        dv.sequence(["11", "10", "00"], CYCLE, 1)


def test_start_cycles():
    assert dv.start_cycles(["11", "10", "00"] * 4, CYCLE, 3) == 0
    assert dv.start_cycles(["01", "01", "01", "01"] + ["11", "10", "00"] * 3, CYCLE, 3) == 2
    assert dv.start_cycles(["01"] * 12, CYCLE, 3) is None


# ----------------------------------------------------------------------------
# Division
# ----------------------------------------------------------------------------

def run_divides(ratio_seen, cycles=12, level=VDD):
    period = 1e-9
    time = np.linspace(0, 45 * period, 45 * 400 + 1)
    out = square(time, period, ratio_seen, 0.5, level=level)
    return dv.divides(time, out, clock(period), 3, 2 * period, cycles, VDD)


def test_divides_by_three():
    assert run_divides(3.0) == (True, "exact")


def test_period_just_inside_and_past_the_tolerance():
    assert run_divides(3.19, cycles=10)[0]
    ok, why = run_divides(3.21, cycles=10)
    assert not ok and "output period" in why


def test_divide_by_two_fails():
    assert not run_divides(2.0)[0]


def test_short_swing_fails():
    ok, why = run_divides(3.0, level=0.79 * VDD)
    assert not ok


def test_too_few_output_edges_fail():
    ok, why = run_divides(3.0, cycles=20)
    assert not ok and "rising output edges" in why


# ----------------------------------------------------------------------------
# Hold
# ----------------------------------------------------------------------------

def hold_case(dips):
    """Q2b low in state 00; Q1b dips to each value in turn in the state 11 periods."""
    pairs = ["11", "10", "00"] * 4
    time, q2b, q1b = states_wave(pairs)
    eleven = [k for k, pair in enumerate(pairs) if pair == "11" and k > 0]
    for k, dip in zip(eleven, dips):
        q1b[np.argmin(np.abs(time - (k + 0.7) * 1e-9))] = dip
    return dv.hold_fraction(time, q1b, q2b, clock(), len(pairs) - 1, VDD)


def test_lowest_hold_in_both_orders():
    assert hold_case([0.9, 0.8, 1.0]) == pytest.approx(0.8 / VDD)
    assert hold_case([0.8, 0.9, 1.0]) == pytest.approx(0.8 / VDD)


def test_hold_is_read_where_q1b_is_low():
    # the short: Q1b low in state 11 must give a low figure, not an error
    pairs = ["11", "10", "00"] * 4
    time, q2b, q1b = states_wave(pairs)
    q1b[:] = 0.3 * VDD
    assert dv.hold_fraction(time, q1b, q2b, clock(), len(pairs) - 1, VDD) == pytest.approx(0.3)


def test_hold_without_state_00_fails():
    time, q2b, q1b = states_wave(["11"] * 6)
    with pytest.raises(dv.JudgeError, match="marker"):
        dv.hold_fraction(time, q1b, q2b, clock(), 5, VDD)


# ----------------------------------------------------------------------------
# Energy
# ----------------------------------------------------------------------------

def test_energy_of_a_constant_current():
    # 1 mA for 3 ns at 1.2 V is 3.6 pJ, or 1.2 pJ an input cycle
    time = np.linspace(0, 5e-9, 501)
    current = np.full_like(time, -1e-3)
    energy = dv.energy_per_cycle(time, current, VDD, 1e-9, 3, 1e-9)
    assert energy == pytest.approx(1.2e-12, rel=1e-6, abs=0)


def test_energy_window_past_the_run_fails():
    time = np.linspace(0, 2e-9, 11)
    with pytest.raises(dv.JudgeError, match="outside the run"):
        dv.energy_per_cycle(time, np.zeros_like(time), VDD, 1e-9, 3, 1e-9)


# ----------------------------------------------------------------------------
# Frequency search
# ----------------------------------------------------------------------------

def test_bisection_finds_the_edge():
    highest = bench.bisect_highest(lambda f: f <= 5.3e9, 1e9, 12e9, 8)
    assert 5.3e9 - 11e9 / 2 ** 8 <= highest <= 5.3e9


def test_bisection_ends():
    assert bench.bisect_highest(lambda f: False, 1e9, 12e9, 8) == 0.0
    assert bench.bisect_highest(lambda f: True, 1e9, 12e9, 8) == 12e9


def test_bisection_count_is_fixed():
    calls = []
    bench.bisect_highest(lambda f: calls.append(f) or f < 4e9, 1e9, 12e9, 8)
    assert len(calls) == 10


# ----------------------------------------------------------------------------
# Simulator output
# ----------------------------------------------------------------------------

def test_wrdata_reads_named_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(y)\n 0.0 0.0\n 1e-9 1.2\n")
    data = spice.read_wrdata(path, ["time", "v(y)"])
    assert data["v(y)"][1] == 1.2


def test_wrdata_missing_file(tmp_path):
    with pytest.raises(spice.SpiceError, match="missing simulation output"):
        spice.read_wrdata(tmp_path / "wave.txt", ["time"])


@pytest.mark.parametrize("text, names, message", [
    (" time v(y)\n 0.0 0.0\n 1e-9 nan(x)\n", ["time", "v(y)"], "not a number"),
    (" time v(y)\n 0.0 0.0\n 1e-9 1.2\n", ["time", "v(xdut.q1b)"], r"no column v\(xdut.q1b\)"),
    (" time v(y)\n 0.0 0.0\n 1e-9\n", ["time", "v(y)"], "fields"),
    (" time v(y)\n 1e-9 0.0\n 0.0 1.2\n", ["time", "v(y)"], "backwards"),
], ids=["garbled", "missing-column", "short-row", "time-backwards"])
def test_wrdata_refuses_bad_output(tmp_path, text, names, message):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(spice.SpiceError, match=message):
        spice.read_wrdata(path, names)


def test_bench_refuses_a_missing_environment(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit, match="not set"):
        bench.environment_setup({})


def test_bench_refuses_a_garbled_number():
    environ = {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_VDD": "1.2V",
               "SIGNOFF_F_RATED": "3e9", "SIGNOFF_F_FLOOR": "5e8", "SIGNOFF_DIR": "."}
    with pytest.raises(SystemExit, match="can't be read"):
        bench.environment_setup(environ)


def test_start_states_match_the_stages():
    state = bench.start_state("10", VDD)
    assert (state["q2b"], state["q1b"], state["z2"], state["z1"]) == (VDD, 0.0, 0.0, VDD)
    assert bench.start_state("mid", VDD)["q1b"] == VDD / 2


# ----------------------------------------------------------------------------
# Output pulse
# ----------------------------------------------------------------------------

def test_shortest_pulse_in_both_orders():
    period = 1e-9
    time = np.linspace(0, 12 * period, 12 * 1000 + 1)
    for first, second in ((0.5, 0.7), (0.7, 0.5)):
        out = np.zeros_like(time)
        out[(time >= 1e-9) & (time < (1 + first) * 1e-9)] = VDD
        out[(time >= 5e-9) & (time < (5 + second) * 1e-9)] = VDD
        width = dv.shortest_high(time, out, VDD, 0.5e-9, 2)
        assert width == pytest.approx(0.5e-9, abs=2e-12)


def test_unfinished_pulse_fails():
    time = np.linspace(0, 3e-9, 301)
    out = np.where(time > 2e-9, VDD, 0.0)
    with pytest.raises(dv.JudgeError, match="complete output pulses"):
        dv.shortest_high(time, out, VDD, 0.0, 1)


def test_fail_band_below_the_bisection_result():
    # divides up to 5.6 GHz, fails to 6.0 GHz, divides again up to 7.5 GHz
    def passes(f):
        return f <= 5.6e9 or 6.0e9 < f <= 7.5e9
    assert bench.bisect_highest(passes, 1e9, 12e9, 8) > 7e9
    highest = bench.highest_contiguous(passes, 1e9, 12e9)
    assert 5.5e9 < highest <= 5.6e9


def test_contiguous_pass_keeps_the_bisection_result():
    highest = bench.highest_contiguous(lambda f: f <= 5.3e9, 1e9, 12e9)
    assert highest == bench.bisect_highest(lambda f: f <= 5.3e9, 1e9, 12e9, 8)


def test_contiguous_search_of_a_dead_divider():
    assert bench.highest_contiguous(lambda f: False, 1e9, 12e9) == 0.0


def test_ngspice_error_fails_the_run(tmp_path):
    deck = "broken deck\nX1 a b NOSUCHCELL\n.tran 1p 1n\n.end\n"
    with pytest.raises(spice.SpiceError):
        spice.run(tmp_path / "broken", deck)


def test_error_lines_are_recognised():
    assert spice.ERROR_LINE.search("Error: unknown subckt: x1 a b nosuchcell")
    assert spice.ERROR_LINE.search("doAnalyses: TRAN:  Timestep too small")
    assert not spice.ERROR_LINE.search("No. of Data Rows : 19371")


# ----------------------------------------------------------------------------
# Lowest working frequency
# ----------------------------------------------------------------------------

def lowest_setup(tmp_path):
    return bench.Setup(header=tmp_path / "h.spice", netlist=[], vdd=1.2, f_rated=3e9,
                       f_floor=0.5e9, folder=tmp_path)


def test_lowest_stops_above_the_first_failure(tmp_path, monkeypatch):
    asked = []

    def divides_at(setup, frequency, **options):
        asked.append(frequency)
        return frequency > 0.1e9

    monkeypatch.setattr(bench, "divides_at", divides_at)
    assert bench.lowest_frequency(lowest_setup(tmp_path), True) == 0.125e9
    assert asked == [0.25e9, 0.125e9, 0.0625e9]


def test_lowest_reuses_the_floor_run(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "divides_at", lambda setup, frequency, **options: True)
    assert bench.lowest_frequency(lowest_setup(tmp_path), True) == 15.625e6
    with pytest.raises(lowest.NoWorkingFrequency):
        bench.lowest_frequency(lowest_setup(tmp_path), False)


# ----------------------------------------------------------------------------
# Start runs beside the rated run
# ----------------------------------------------------------------------------

READS = bench.RATIO * bench.START_RUN + 1


@pytest.fixture
def one_at_a_time():
    runs.set_workers(1)
    yield
    runs.set_workers(runs.WORKERS)


def start_case(monkeypatch, sequences):
    """Start runs replaced by state sequences keyed by run name; returns the names run."""
    made = []

    def simulate(setup, name, *args, **kwargs):
        made.append(name)
        return dict.fromkeys(("time", "v(xdut.q2b)", "v(xdut.q1b)"), name), clock()
    monkeypatch.setattr(bench, "simulate", simulate)
    monkeypatch.setattr(bench.dv, "state_pairs", lambda name, *args: sequences[name])
    return made


def entering_at(index):
    """States that enter the legal cycle at read index and stay in it."""
    return (["01"] * index + CYCLE * bench.START_RUN)[:READS]


def test_start_from_eleven_is_read_from_the_rated_run(monkeypatch, tmp_path, one_at_a_time):
    made = start_case(monkeypatch, {f"start_{pair}": entering_at(0) for pair in bench.STARTS})
    rated = {"states": entering_at(3) + CYCLE * 4}
    assert bench.start_figure(lowest_setup(tmp_path), rated) == 1
    assert made == ["start_10", "start_00", "start_01", "start_mid"]


def test_start_without_the_rated_run_makes_every_start(monkeypatch, tmp_path, one_at_a_time):
    made = start_case(monkeypatch, {f"start_{pair}": entering_at(0) for pair in bench.STARTS})
    assert bench.start_figure(lowest_setup(tmp_path)) == 0
    assert made == [f"start_{pair}" for pair in bench.STARTS]


@pytest.mark.parametrize("late, expected", [(READS - 4, 9), (READS - 3, bench.START_RUN)])
def test_start_that_never_settles_ends_the_sweep(monkeypatch, tmp_path, one_at_a_time, late,
                                                  expected, capsys):
    # entering at READS - 4 is the last start that start_cycles still finds
    sequences = {f"start_{pair}": entering_at(0) for pair in bench.STARTS}
    sequences["start_10"] = (["01"] * late + CYCLE * 4)[:READS]
    made = start_case(monkeypatch, sequences)
    assert bench.start_figure(lowest_setup(tmp_path), {"states": entering_at(0)}) == expected
    if expected == bench.START_RUN:
        assert made == ["start_10"]
        assert "no legal cycle" in capsys.readouterr().out
    else:
        assert made == ["start_10", "start_00", "start_01", "start_mid"]


@pytest.mark.parametrize("slow, quick", [("start_00", "start_mid"), ("start_mid", "start_00")])
def test_start_is_the_worst_of_unequal_starts(monkeypatch, tmp_path, slow, quick):
    sequences = {f"start_{pair}": entering_at(0) for pair in bench.STARTS}
    sequences[slow], sequences[quick] = entering_at(6), entering_at(3)
    start_case(monkeypatch, sequences)
    assert bench.start_figure(lowest_setup(tmp_path), {"states": entering_at(0)}) == 2


# ----------------------------------------------------------------------------
# Speed search side by side against the search in turn
# ----------------------------------------------------------------------------

def in_turn(passes, low, high, steps, scan):
    """The speed search made one check at a time, as the bench first wrote it."""
    if not passes(low):
        return 0.0
    if passes(high):
        top = high
    else:
        top = bench.narrow(passes, low, high, steps)
    below = low
    for point in np.linspace(low, top, scan + 2)[1:-1]:
        if not passes(point):
            return bench.narrow(passes, below, point, steps)
        below = point
    return top


@pytest.mark.parametrize("passes", [
    lambda f: f <= 5.3e9,
    lambda f: f <= 3.1e9 or 3.25e9 < f <= 3.9e9,
    lambda f: f <= 1.2e9 or 1.3e9 < f <= 6e9,
    lambda f: 1.2e9 < f <= 6e9,
    lambda f: True,
    lambda f: False,
], ids=["plain", "band-near-top", "band-near-low", "low-end-fails", "never-fails", "dead"])
def test_search_side_by_side_gives_the_search_in_turn(passes):
    assert bench.highest_contiguous(passes, 1e9, 12e9, 8, 16) == in_turn(passes, 1e9, 12e9, 8, 16)


def test_scan_checks_at_most_one_point_past_the_band():
    def band(f):
        return f <= 3.1e9 or 3.25e9 < f <= 3.9e9
    asked, reference = [], []
    bench.highest_contiguous(lambda f: asked.append(f) or band(f), 1e9, 12e9, 8, 16)
    in_turn(lambda f: reference.append(f) or band(f), 1e9, 12e9, 8, 16)
    assert set(reference) <= set(asked) and len(asked) <= len(reference) + runs.workers() - 1
