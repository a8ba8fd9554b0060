"""Near-trip bench: measures on hand-written traces (tests/cases/near_*.dat,
wrdata columns of OVT, VALID, the supply and RESET, VDD = 1.8 V); the bench's
own trace adds SAMPLE, CLEAR and the front end's SAMPLEP and CLEARP, whose
periods tools/periods.py checks (tests/test_periods.py).

near_hot.dat: VALID rises through vdd/2 at 424.5 us; OVT passes 0.6 V at 425 us
(inside the first microsecond), then dips to 1.71 V at 800 us. near_cold.dat:
OVT at 1.8 V at 50 us, before rst_n's release, and 0.09 V at 425 us after it.
RESET rises every 8 cycles from 164.59 us. near_no_valid.dat has VALID low throughout,
near_garbled.dat a non-numeric field, near_short.dat ends at 600 us.
"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

import near  # noqa: E402
import periods  # noqa: E402
import tripsearch as ts  # noqa: E402


def trace(name):
    """Times, OVT, VALID and the highest supply of a four-column case."""
    times, (ovt, valid, supply, _) = ts.read_trace(CASES / name, 4)
    return times, ovt, valid, float(supply.max())


def write_near_trace(path, times, signals):
    """A trace in the bench's column order."""
    with open(path, "w") as handle:
        for k, t in enumerate(times):
            handle.write(" ".join(f"{t:.9e} {signals[name][k]:.6e}" for name in near.NAMES)
                         + "\n")


def test_valid_rise_interpolated():
    times, _, valid, vdd = trace("near_hot.dat")
    assert vdd == pytest.approx(1.8)
    assert near.first_valid_rise(times, valid, vdd) == pytest.approx(424.5e-6, abs=1e-12)


def test_hot_lowest_ovt_after_the_first_microsecond():
    times, ovt, valid, vdd = trace("near_hot.dat")
    assert near.hot_ovt_min_frac(times, ovt, valid, vdd) == pytest.approx(0.95, abs=1e-9)


def test_cold_highest_ovt_after_release():
    times, ovt, valid, vdd = trace("near_cold.dat")
    assert near.RELEASE == pytest.approx(100.708e-6, abs=1e-9)
    assert near.cold_ovt_max_frac(times, ovt, valid, vdd, near.RELEASE) == \
        pytest.approx(0.05, abs=1e-9)


def test_without_valid_both_runs_fail():
    times, ovt, valid, vdd = trace("near_no_valid.dat")
    with pytest.raises(ts.TraceError):
        near.hot_ovt_min_frac(times, ovt, valid, vdd)
    with pytest.raises(ts.TraceError):
        near.cold_ovt_max_frac(times, ovt, valid, vdd, near.RELEASE)


def good_sequencer():
    """The period cases' good trace, OVT low and the supply at 1.8 V."""
    times, signals = periods.read(CASES / "periods_good.dat",
                                  ["valid", "reset", "sample", "clear", "samplep", "clearp"])
    signals["ovt"] = 0.0 * times
    signals["vdd"] = 0.0 * times + 1.8
    return times, signals


def test_the_bench_reads_its_own_trace(tmp_path):
    times, signals = good_sequencer()
    write_near_trace(tmp_path / "t.dat", times, signals)
    read_times, read = near.read_near_trace(tmp_path / "t.dat", near.STOP)
    assert read_times == pytest.approx(times)
    assert set(read) == set(near.NAMES)


def test_a_trace_that_stops_early_fails(tmp_path):
    times, signals = good_sequencer()
    keep = times < 0.9 * near.STOP
    write_near_trace(tmp_path / "t.dat", times[keep], {k: v[keep] for k, v in signals.items()})
    with pytest.raises(ts.TraceError, match="before"):
        near.read_near_trace(tmp_path / "t.dat", near.STOP)


@pytest.mark.parametrize("name", ["near_garbled.dat", "near_short.dat", "near_missing.dat",
                                  "near_hot.dat"])
def test_bad_traces_fail(name):
    """Garbled, missing, or too few columns (near_short.dat and near_hot.dat
    have the four of the cases above)."""
    with pytest.raises(ts.TraceError):
        near.read_near_trace(CASES / name, near.STOP)


def test_deck_sets_its_temperature_after_the_header():
    text = near.deck(Path("/h.spice"), Path("/n.spice"), 72.31)
    lines = text.splitlines()
    assert lines.index(".include /h.spice") < lines.index(".temp 72.31")
    assert f".include {near.wc.STIMULUS}" in lines
    assert "xtop vdd 0 clk rst_n tsel ovt valid spelter_trip_cosim" in lines
    assert not any(line.startswith(".option") for line in lines)
    assert "tran 0.25u 1.000000e-03" in lines
    assert f"wrdata near_trace.txt {near.TRACE}" in lines


def test_run_at_another_temperature_fails(tmp_path, monkeypatch):
    times, signals = good_sequencer()

    def fake(deck, folder):
        write_near_trace(Path(folder) / "near_trace.txt", times, signals)
        return "Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\n"

    monkeypatch.setattr(near.ts, "run_ngspice", fake)
    near.simulate(Path("/h"), Path("/n"), tmp_path / "a", 125.0, 1.8)
    with pytest.raises(ts.SimError):
        near.simulate(Path("/h"), Path("/n"), tmp_path / "b", 72.5, 1.8)


def test_a_slipped_sequencer_voids_the_run(tmp_path, monkeypatch):
    times, signals = periods.read(CASES / "periods_slip7.dat",
                                  ["valid", "reset", "sample", "clear", "samplep", "clearp"])
    signals["ovt"] = 0.0 * times
    signals["vdd"] = 0.0 * times + 1.8

    def fake(deck, folder):
        write_near_trace(Path(folder) / "near_trace.txt", times, signals)
        return "Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\n"

    monkeypatch.setattr(near.ts, "run_ngspice", fake)
    with pytest.raises(ts.TraceError, match="a"):
        near.simulate(Path("/h"), Path("/n"), tmp_path / "a", 125.0, 1.8)
