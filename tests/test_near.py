"""Near-trip bench: measures on hand-written traces (tests/cases/near_*.dat,
wrdata columns of OVT, VALID, the supply and RESET, VDD = 1.8 V).

near_hot.dat: VALID rises through vdd/2 at 424.5 us; OVT passes 0.6 V at 425 us
(inside the first microsecond), then dips to 1.71 V at 800 us. near_cold.dat:
OVT at 1.8 V at 50 us, before rst_n's release, and 0.09 V at 425 us after it.
RESET rises every 8 cycles from 164.59 us; in near_slipped.dat the first
period is 7 cycles. near_no_valid.dat has VALID low throughout,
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
import tripsearch as ts  # noqa: E402


def trace(name):
    return near.read_near_trace(CASES / name, near.STOP)[:4]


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


def test_reset_periods_known():
    times, _, _, vdd, reset = near.read_near_trace(CASES / "near_hot.dat", near.STOP)
    assert near.reset_periods(times, reset, vdd) == pytest.approx([8.0, 8.0, 8.0], abs=1e-6)
    near.check_periods(times, reset, vdd)


def test_a_slipped_period_voids_the_run():
    times, _, _, vdd, reset = near.read_near_trace(CASES / "near_slipped.dat", near.STOP)
    assert near.reset_periods(times, reset, vdd) == pytest.approx([7.0, 8.0, 8.0], abs=1e-6)
    with pytest.raises(ts.TraceError):
        near.check_periods(times, reset, vdd)
    with pytest.raises(ts.TraceError):
        near.check_periods(times[:12], reset[:12], vdd)


@pytest.mark.parametrize("name", ["near_garbled.dat", "near_short.dat", "near_missing.dat"])
def test_bad_traces_fail(name):
    with pytest.raises(ts.TraceError):
        trace(name)


def test_deck_sets_its_temperature_after_the_header():
    text = near.deck(Path("/h.spice"), Path("/n.spice"), 72.31, 1.98, 1)
    lines = text.splitlines()
    assert lines.index(".include /h.spice") < lines.index(".temp 72.31")
    assert ".option reltol=1e-5 method=gear" in lines
    assert "vtsel tselsrc 0 pwl(0 0 10u 1.98)" in lines
    assert "tran 0.25u 1.000000e-03 0 100n" in lines
    assert "wrdata near_trace.txt v(ovt) v(valid) v(vdd) v(xtop.reset)" in lines


def test_run_at_another_temperature_fails(tmp_path, monkeypatch):
    trace_text = (CASES / "near_hot.dat").read_text()

    def fake(deck, folder):
        (Path(folder) / "near_trace.txt").write_text(trace_text)
        return "Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\n"

    monkeypatch.setattr(near.ts, "run_ngspice", fake)
    near.simulate(Path("/h"), Path("/n"), tmp_path / "a", 125.0, 1.8, 0)
    with pytest.raises(ts.SimError):
        near.simulate(Path("/h"), Path("/n"), tmp_path / "b", 72.5, 1.8, 0)
