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
