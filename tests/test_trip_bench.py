import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))

import trip  # noqa: E402

CYCLE = 1.0 / 32768.0


@pytest.fixture
def bench(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt x a\n.ends\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return trip.Bench()


def pulse(text, name):
    match = re.search(rf"^v{name} {name}src 0 pulse\(0 \S+ (\S+) \S+ \S+ (\S+) (\S+)\)",
                      text, re.M)
    assert match, f"no {name} pulse"
    delay, width, period = (float(x) for x in match.groups())
    return delay, width + 10e-9, period


def stop_time(text):
    return float(re.search(r"^tran \S+ (\S+)", text, re.M).group(1))


@pytest.mark.parametrize("start", ["cold", "hot"])
def test_loads_fall_half_a_cycle_into_each_reset(bench, start):
    text, instants = bench.deck_front(80.0, 1.8, 0, start)
    reset_at, reset_width, period = pulse(text, "reset")
    sample_at, sample_width, _ = pulse(text, "sample")
    assert period == pytest.approx(8 * CYCLE, rel=1e-6)
    assert reset_width == pytest.approx(CYCLE, rel=1e-6)
    assert sample_width == pytest.approx(CYCLE, rel=1e-6)
    # sample ends where the next reset starts
    turns = (sample_at + sample_width - reset_at) / period
    assert turns == pytest.approx(round(turns), abs=1e-6)
    assert len(instants) == 4
    for k, instant in enumerate(instants, 1):
        assert instant == pytest.approx(reset_at + k * period + 0.5 * CYCLE, rel=1e-6)
    assert instants[-1] < stop_time(text)


def test_a_longer_run_keeps_every_load(bench):
    text, instants = bench.deck_front(80.0, 1.8, 0, "cold", loads=7)
    assert len(instants) == 7
    assert instants[-1] < stop_time(text)


def test_recovery_starts_with_the_core_collapsed_after_a_reset(bench):
    text, instants = bench.deck_front(70.0, 1.8, 1, "recover")
    reset_at, _, period = pulse(text, "reset")
    assert reset_at == pytest.approx(7 * CYCLE, rel=1e-6)
    assert "v(vb)=0" in text and "v(vh)=0" in text
    assert instants[0] == pytest.approx(7.5 * CYCLE, rel=1e-6)
    # recovery lands on the second load, 15.5 cycles from the start
    assert instants[1] / period == pytest.approx(1.9375, rel=1e-6)
    assert instants[-1] < stop_time(text)


def test_cold_and_hot_starts_differ(bench):
    cold, _ = bench.deck_front(80.0, 1.8, 0, "cold")
    hot, _ = bench.deck_front(80.0, 1.8, 0, "hot")
    assert "v(cmp)=0" in cold and "v(vh)=0.9" in cold
    assert "v(cmp)=1.8" in hot and "v(vb)=0" in hot


def test_tsel_reaches_the_front_end(bench):
    text, _ = bench.deck_front(80.0, 1.62, 1, "cold")
    assert re.search(r"^vtsel tselsrc 0 1.62$", text, re.M)
    text, _ = bench.deck_front(80.0, 1.62, 0, "cold")
    assert re.search(r"^vtsel tselsrc 0 0.0$", text, re.M)


def test_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "h.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        trip.Bench()


def test_the_core_nodes_go_to_their_own_trace(bench):
    text, _ = bench.deck_front(80.0, 1.8, 0, "cold", nodes=True)
    line = re.search(r"^wrdata nodes.txt (.*)$", text, re.M).group(1)
    assert line.split() == ["v(vb)", "v(xf.xcore.pg)", "v(xf.xcore.va)",
                            "v(xf.xcore.vc)", "v(xf.xcore.vd)"]
    plain, _ = bench.deck_front(80.0, 1.8, 0, "cold")
    assert "nodes.txt" not in plain


LEVELS = {"vb": 0.6, "pg": 1.0, "va": 0.25, "vc": 0.3, "vd": 0.05}


def test_drain_voltages_from_known_nodes():
    vds = trip.drain_voltages(LEVELS, 1.8, 0)
    assert vds == pytest.approx({"m1": 1.2, "m2": 0.8, "m3": 0.35, "m5": 0.25,
                                 "m4": 0.7, "m6": 0.25})
    assert trip.drain_voltages(LEVELS, 1.8, 1) == vds


def test_a_missing_node_fails():
    levels = dict(LEVELS)
    del levels["vc"]
    with pytest.raises(KeyError):
        trip.drain_voltages(levels, 1.8, 0)


def test_margin_is_the_least_vds_less_four_thermal_voltages():
    # 4kT/q is 103.4 mV at 27 C and 136.7 mV at 123.5 C
    margin, device = trip.least_margin_mv({"m4": 0.3, "m6": 0.2}, 27.0)
    assert device == "m6"
    assert margin == pytest.approx(200.0 - 103.4, abs=0.1)
    margin, device = trip.least_margin_mv({"m6": 0.3, "m4": 0.2}, 123.5)
    assert device == "m4"
    assert margin == pytest.approx(200.0 - 136.7, abs=0.1)


def test_a_margin_can_be_negative():
    margin, _ = trip.least_margin_mv({"m6": 0.05}, 27.0)
    assert margin == pytest.approx(50.0 - 103.4, abs=0.1)
    with pytest.raises(ValueError):
        trip.least_margin_mv({}, 27.0)


def test_rising_widens_to_the_range(bench):
    # a trip far under the window (as with the wrong TSEL group) is still found
    calls = []

    def probe(temp, vdd, tsel, start):
        calls.append(temp)
        return temp > 41.3

    bench.probe = probe
    assert abs(bench.rising(1.62, 1, *trip.WINDOW[1]) - 41.3) <= 0.5
    assert calls[:5] == [85.0, 75.0, 65.0, 55.0, 45.0]
    calls.clear()
    bench.probe = lambda temp, vdd, tsel, start: calls.append(temp) or temp > -25.0
    with pytest.raises(trip.ts.BracketError, match="lowest bound"):
        bench.rising(1.62, 1, *trip.WINDOW[1])
    assert calls[-1] == trip.RANGE[0]


def test_rising_takes_known_runs(bench):
    calls = []
    bench.probe = lambda temp, vdd, tsel, start: calls.append(temp) or temp > 76.1
    known = [(75.25, False), (75.75, False), (76.25, True), (76.75, True)]
    rise = bench.rising(1.8, 0, 75.25, 76.75, 3.0, known=known)
    assert abs(rise - 76.1) <= 0.5
    assert not set(calls) & {t for t, _ in known}
