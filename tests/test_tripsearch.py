import filecmp
import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(CASES))

import make_cases  # noqa: E402
import tripsearch as ts  # noqa: E402
from tripsearch import BracketError, SimError, TraceError  # noqa: E402

VDD = make_cases.VDD
LOADS = make_cases.load_instants()


def decide(path):
    times, values = ts.read_trace(path)
    return ts.decisions(times, values, LOADS, VDD)


def trace_probe(folder, start_hot):
    """Probe through the whole chain: write a synthetic trace, read it, decide."""
    def probe(temperature):
        path = Path(folder) / f"cmp_{temperature:.6f}.dat"
        make_cases.write_trace(path, make_cases.sample(
            make_cases.cmp_trace(temperature, start_hot)))
        return ts.settled(decide(path))
    return probe


def step_probe(trip):
    return lambda temperature: temperature > trip


# committed cases

def test_committed_cases_match_generator(tmp_path):
    make_cases.write_cases(tmp_path)
    written = sorted(p.name for p in tmp_path.iterdir())
    assert len(written) == 20
    for name in written:
        assert (CASES / name).is_file(), name
        assert filecmp.cmp(tmp_path / name, CASES / name, shallow=False), name


@pytest.mark.parametrize("temperature, expected", [
    (76.0, [False] * 4),
    (77.0, [False] * 4),
    (77.6, [False, False, True, True]),
    (80.0, [False, True, True, True]),
])
def test_rise_cases(temperature, expected):
    decs = decide(CASES / make_cases.name("rise", temperature))
    assert decs == expected
    assert ts.settled(decs) == expected[-1]


@pytest.mark.parametrize("temperature, expected", [
    (75.0, [True, False, False, False]),
    (76.0, [True, True, False, False]),
    (77.0, [True, True, True, True]),
])
def test_fall_cases(temperature, expected):
    assert decide(CASES / make_cases.name("fall", temperature)) == expected


def test_two_signals_and_falling_load_edge():
    times, (cmp, clock) = ts.read_trace(CASES / "cmp_clock.dat", columns=2)
    assert len(times) == len(cmp) == len(clock)
    for instant in LOADS:
        before = np.interp(instant - 1e-6, times, clock)
        after = np.interp(instant + 1e-6, times, clock)
        assert before > 0.9 * VDD and after < 0.1 * VDD
    assert ts.decisions(times, cmp, LOADS, VDD) == [False, True, True, True]
    assert LOADS[0] == pytest.approx(0.5 / 32768.0)


def test_load_instants():
    instants = ts.load_instants(1e-6, ts.PERIOD, 3)
    assert instants == pytest.approx([1e-6, 1e-6 + 244.140625e-6, 1e-6 + 488.28125e-6])
    assert ts.PERIOD == pytest.approx(244.14e-6, abs=0.01e-6)


# bad traces

@pytest.mark.parametrize("name", [
    "missing.dat", "empty.dat", "garbled.dat", "short.dat", "nan.dat",
    "backwards.dat", "single.dat", "ragged.dat",
])
def test_bad_trace_raises(name):
    with pytest.raises(TraceError):
        ts.read_trace(CASES / name)


def test_too_few_columns_raises():
    with pytest.raises(TraceError):
        ts.read_trace(CASES / "rise_80p0.dat", columns=2)


def test_midrail_raises():
    times, values = ts.read_trace(CASES / "midrail.dat")
    assert ts.decisions(times, values, LOADS[:2], VDD) == [False, True]
    with pytest.raises(TraceError, match="neither high nor low"):
        ts.decisions(times, values, LOADS, VDD)


def test_instant_outside_trace_raises():
    times, values = ts.read_trace(CASES / "rise_80p0.dat")
    with pytest.raises(TraceError):
        ts.decisions(times, values, [times[-1] + 1e-6], VDD)
    with pytest.raises(TraceError):
        ts.decisions(times, values, [-1e-9], VDD)


def test_thresholds_are_fractions_of_vdd():
    times = np.array([0.0, 1.0])
    assert ts.decisions(times, np.array([1.0, 1.0]), [0.5], 1.0) == [True]
    assert ts.decisions(times, np.array([0.91, 0.91]), [0.5], 1.0) == [True]
    assert ts.decisions(times, np.array([0.09, 0.09]), [0.5], 1.0) == [False]
    for level in (0.1, 0.5, 0.9):
        with pytest.raises(TraceError):
            ts.decisions(times, np.array([level, level]), [0.5], 1.0)
    # 1.62 V high is not high at 1.98 V
    with pytest.raises(TraceError):
        ts.decisions(times, np.array([1.62, 1.62]), [0.5], 1.98)


def test_settled():
    assert ts.settled([False, True, True]) is True
    assert ts.settled([True, False, False]) is False
    for decs in ([], [True], [True, True, False], [False, False, True]):
        with pytest.raises(TraceError):
            ts.settled(decs)


# searches

def test_rising_trip_from_traces(tmp_path):
    runs = []
    trip = ts.bisect(trace_probe(tmp_path, False), 60.0, 90.0, runs=runs)
    assert abs(trip - make_cases.TRIP_RISE) <= 0.5
    assert len(runs) <= 8
    assert runs[0] == (60.0, False) and runs[1] == (90.0, True)


def test_falling_trip_from_traces(tmp_path):
    rise = ts.bisect(trace_probe(tmp_path, False), 60.0, 90.0)
    runs = []
    fall = ts.bisect_falling(trace_probe(tmp_path, True), rise - 5.0, rise, runs=runs)
    assert abs(fall - make_cases.TRIP_FALL) <= 0.5
    assert len(runs) <= 6
    hysteresis = ts.abs_diff(rise, fall)
    assert hysteresis == pytest.approx(make_cases.TRIP_RISE - make_cases.TRIP_FALL, abs=1.0)


def test_falling_probe_started_cold_is_refused(tmp_path):
    # a cold-started run cannot stay hot at the falling trip's cold end, but the
    # bracket must name the end that failed when the roles are mixed up
    with pytest.raises(BracketError, match="cold at hi"):
        ts.bisect_falling(trace_probe(tmp_path, False), 70.0, 77.0)


@pytest.mark.parametrize("trip, lo, hi", [
    (77.3, 60.0, 90.0), (61.1, 60.0, 90.0), (89.8, 60.0, 90.0),
    (100.0, 85.0, 115.0), (-3.7, -20.0, 125.0), (124.6, -20.0, 125.0),
])
def test_bisect_finds_step(trip, lo, hi):
    for search in (ts.bisect, ts.bisect_falling):
        runs = []
        result = search(step_probe(trip), lo, hi, runs=runs, max_runs=12)
        # the middle of the last bracket is within half the resolution
        assert abs(result - trip) <= 0.25
        assert all(hot == (t > trip) for t, hot in runs)


def check_search(search):
    """True when a search finds every trip of a set within 0.5 C."""
    trips = [61.1, 77.3, 89.8, 100.0]
    try:
        return all(abs(search(step_probe(trip), 55.0, 120.0, 0.5, 16) - trip) <= 0.5
                   for trip in trips)
    except BracketError:
        return False


def broken_doubled(probe, lo, hi, resolution, max_runs):
    return 2 * ts.bisect(probe, lo, hi, resolution, max_runs)


def broken_swapped_edge(probe, lo, hi, resolution, max_runs):
    while hi - lo > resolution:
        middle = 0.5 * (lo + hi)
        if probe(middle):
            lo = middle
        else:
            hi = middle
    return 0.5 * (lo + hi)


def broken_inverted(probe, lo, hi, resolution, max_runs):
    return ts.bisect(lambda t: not probe(lo + hi - t), lo, hi, resolution, max_runs)


def test_check_catches_broken_searches():
    assert check_search(ts.bisect)
    assert check_search(ts.bisect_falling)
    for broken in (broken_doubled, broken_swapped_edge, broken_inverted):
        assert not check_search(broken), broken.__name__


def test_decreasing_probe_raises():
    decreasing = lambda temperature: temperature < 77.3  # noqa: E731
    for search in (ts.bisect, ts.bisect_falling):
        with pytest.raises(BracketError, match="hot at lo.*cold at hi"):
            search(decreasing, 60.0, 90.0)


def test_bracket_misses_name_the_end():
    with pytest.raises(BracketError, match="hot at lo = 80.0") as caught:
        ts.bisect(step_probe(77.3), 80.0, 90.0)
    assert "cold at hi" not in str(caught.value)
    assert caught.value.runs == [(80.0, True), (90.0, True)]
    with pytest.raises(BracketError, match="cold at hi = 70.0") as caught:
        ts.bisect(step_probe(77.3), 60.0, 70.0)
    assert "hot at lo" not in str(caught.value)


def test_max_runs_exhausted():
    with pytest.raises(BracketError, match="runs spent") as caught:
        ts.bisect(step_probe(77.3), -20.0, 125.0, resolution=0.5, max_runs=6)
    assert len(caught.value.runs) == 6
    runs = []
    assert ts.bisect(step_probe(77.3), 60.0, 90.0, runs=runs) == 77.109375
    assert [t for t, _ in runs] == [60.0, 90.0, 75.0, 82.5, 78.75, 76.875, 77.8125,
                                    77.34375]
    assert len(runs) == 2 + math.ceil(math.log2(30.0 / 0.5))


def test_bisect_rejects_bad_arguments():
    with pytest.raises(ValueError):
        ts.bisect(step_probe(77.3), 90.0, 60.0)
    with pytest.raises(ValueError):
        ts.bisect(step_probe(77.3), 60.0, 90.0, resolution=0.0)
    with pytest.raises(TypeError):
        ts.bisect(lambda t: 1.8 if t > 77.3 else 0.0, 60.0, 90.0)


def test_widen():
    probe = ts.Recorder(step_probe(77.3))
    lo, hi = ts.widen(probe, 80.0, 85.0, 5.0, 3)
    assert (lo, hi) == (75.0, 85.0)
    lo, hi = ts.widen(probe, 65.0, 70.0, 5.0, 3)
    assert (lo, hi) == (65.0, 80.0)
    count = len(probe.runs)
    assert abs(ts.bisect(probe, lo, hi) - 77.3) <= 0.5
    # both ends were known from widen
    assert len(probe.runs) == count + math.ceil(math.log2(15.0 / 0.5))
    with pytest.raises(BracketError, match="still hot at lo"):
        ts.widen(step_probe(77.3), 90.0, 95.0, 2.0, 3)
    with pytest.raises(BracketError, match="still cold at hi"):
        ts.widen(step_probe(77.3), 60.0, 65.0, 2.0, 3)
    assert ts.widen(step_probe(77.3), 60.0, 90.0, 2.0, 0) == (60.0, 90.0)



def test_widen_bounds():
    # the low end stops at its bound; a bound that still misses ends the search
    probe = ts.Recorder(step_probe(-12.0))
    lo, hi = ts.widen(probe, 85.0, 115.0, 10.0, 20, bounds=(-20.0, 125.0))
    assert (lo, hi) == (-15.0, 115.0)
    assert [t for t, _ in probe.runs] == [85.0, 75.0, 65.0, 55.0, 45.0, 35.0, 25.0,
                                          15.0, 5.0, -5.0, -15.0, 115.0]
    with pytest.raises(BracketError, match="lowest bound"):
        ts.widen(step_probe(-25.0), 85.0, 115.0, 10.0, 20, bounds=(-20.0, 125.0))
    probe = ts.Recorder(step_probe(-25.0))
    with pytest.raises(BracketError):
        ts.widen(probe, 85.0, 115.0, 10.0, 20, bounds=(-20.0, 125.0))
    assert probe.runs[-1][0] == -20.0
    with pytest.raises(BracketError, match="highest bound"):
        ts.widen(step_probe(130.0), 85.0, 115.0, 10.0, 20, bounds=(-20.0, 125.0))
    with pytest.raises(ValueError):
        ts.widen(step_probe(77.3), 60.0, 90.0, 10.0, 3, bounds=(65.0, 125.0))


def test_scan():
    runs = []
    assert ts.scan(step_probe(77.3), [76.25, 76.75, 77.25, 77.75], 4, runs) == 77.5
    assert sorted(t for t, _ in runs) == [76.25, 76.75, 77.25, 77.75]
    assert ts.scan(step_probe(77.3), [77.0, 77.5], 1) == 77.25
    with pytest.raises(BracketError, match="cold at every point") as caught:
        ts.scan(step_probe(90.0), [76.0, 77.0, 78.0], 3)
    assert len(caught.value.runs) == 3
    with pytest.raises(BracketError, match="hot at every point"):
        ts.scan(step_probe(70.0), [76.0, 77.0, 78.0], 3)
    with pytest.raises(BracketError, match="cold above a hot point"):
        ts.scan(lambda t: t in (77.0,), [76.0, 77.0, 78.0], 3)
    with pytest.raises(ValueError):
        ts.scan(step_probe(77.3), [78.0, 77.0], 2)
    with pytest.raises(TypeError):
        ts.scan(lambda t: 1.0, [76.0, 77.0], 2)


# figures

def test_abs_diff_both_orders():
    assert ts.abs_diff(77.3, 76.5) == pytest.approx(0.8)
    assert ts.abs_diff(76.5, 77.3) == pytest.approx(0.8)
    assert ts.abs_diff(-1.5, 2.0) == pytest.approx(3.5)
    with pytest.raises(ValueError):
        ts.abs_diff(float("nan"), 1.0)


def test_worst_any_order():
    values = [62.0, 75.0, 88.5]
    for order in (values, values[::-1], [75.0, 88.5, 62.0]):
        assert ts.worst(order, 60.0, 90.0) == 88.5
        assert ts.worst(order, 60.0, None) == 62.0
        assert ts.worst(order, None, 90.0) == 88.5
        # furthest past a limit wins
        assert ts.worst(order, 65.0, 90.0) == 62.0
    assert ts.worst([1.2, 0.4], None, 2.0) == 1.2
    assert ts.worst([0.4, 1.2], None, 2.0) == 1.2
    assert ts.worst([2.5, 3.5], None, 2.0) == 3.5
    assert ts.worst([18.0, 24.0], 15.0, None) == 18.0
    assert ts.worst([24.0, 18.0], 15.0, None) == 18.0
    with pytest.raises(ValueError):
        ts.worst([1.0])
    with pytest.raises(ValueError):
        ts.worst([], 0.0, 1.0)


def test_recovery_periods_known_trace():
    times, values = ts.read_trace(CASES / "recovery.dat")
    loads = make_cases.load_instants(3)
    decs = ts.decisions(times, values, loads, VDD)
    assert decs == [True, True, False]
    periods = ts.recovery_periods(loads, decs, make_cases.RECOVERY_START, ts.PERIOD)
    assert periods == pytest.approx(make_cases.RECOVERY_PERIODS)
    assert periods == pytest.approx(15.5 / 8)


def test_recovery_periods_edges():
    loads = [1.0, 2.0, 3.0]
    assert ts.recovery_periods(loads, [False, True, False], 1.5, 1.0) == 1.5
    assert ts.recovery_periods(loads, [True, False, False], 0.0, 2.0) == 1.0
    with pytest.raises(TraceError):
        ts.recovery_periods(loads, [True, True, True], 0.0, 1.0)
    with pytest.raises(TraceError):
        ts.recovery_periods(loads, [False, True, True], 1.5, 1.0)


# ngspice

def ngspice_folder(tmp_path, deck):
    shutil.copy(CASES / deck, tmp_path / deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset numdgt=10\n")
    return tmp_path


def test_run_ngspice_rc(tmp_path):
    folder = ngspice_folder(tmp_path, "rc.sp")
    log = ts.run_ngspice("rc.sp", folder)
    assert "No. of Data Rows" in log
    times, (out, source) = ts.read_trace(folder / "rc.dat", columns=2)
    assert source.max() == pytest.approx(1.8)
    tau, rise, start = 10e3 * 10e-12, 10e-9, 10e-9
    for t in (0.3e-6, 0.6e-6, 1.0e-6):
        expected = 1.8 - 1.8 * tau / rise * math.exp(-(t - start) / tau) * (
            math.exp(rise / tau) - 1.0)
        assert np.interp(t, times, out) == pytest.approx(expected, abs=0.01)


def test_run_ngspice_error_deck(tmp_path):
    folder = ngspice_folder(tmp_path, "rc_error.sp")
    with pytest.raises(SimError, match="exit"):
        ts.run_ngspice("rc_error.sp", folder)


def test_run_ngspice_error_in_log_only(tmp_path):
    folder = ngspice_folder(tmp_path, "rc_vector.sp")
    with pytest.raises(SimError, match="no such vector"):
        ts.run_ngspice("rc_vector.sp", folder)


def test_run_ngspice_missing_deck(tmp_path):
    with pytest.raises(SimError):
        ts.run_ngspice("nothing.sp", tmp_path)


def test_log_errors():
    log = "\n".join([
        "Note: Compatibility modes selected: hs a",
        "Error: no such vector cmp",
        "doAnalyses: TRAN:  Timestep too small; time = 1.2e-05",
        "    Simulation interrupted due to error!",
        "Warning: singular matrix:  check node x",
        "fatal error in model",
        "Warning: vdd not found",
        "No. of Data Rows : 440",
    ])
    found = ts.log_errors(log)
    assert len(found) == 5
    assert ts.log_errors("Note: all fine\nNo. of Data Rows : 10") == []
