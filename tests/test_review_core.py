import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))

import review_core as rc  # noqa: E402
import trip  # noqa: E402

CYCLE = 1.0 / 32768.0

NETLIST = """* cells
.subckt ctscore VDD VSS RESETB TSEL VB VG
XM1 VB PG VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=1 nf=1
XM3 VB VB VA VSS sky130_fd_pr__nfet_01v8 w=22 l=1 nf=1
XM6A VC VA VD VSS sky130_fd_pr__nfet_01v8 w=25 l=1 nf=1
XM6B VC VA VS VSS sky130_fd_pr__nfet_01v8 w=25 l=1 nf=1
XM5 VA VA VSS VSS sky130_fd_pr__nfet_01v8 w=25 l=1 nf=1
.ends ctscore
.subckt schmitt VDD VSS VIN VOUT
XMN1 sense VIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1
.ends schmitt
"""


@pytest.fixture
def bench(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return trip.Bench


def pulse(text, name):
    match = re.search(rf"^v{name} {name}src 0 pulse\(0 \S+ (\S+) \S+ \S+ (\S+) (\S+)\)",
                      text, re.M)
    delay, width, period = (float(x) for x in match.groups())
    return delay, width + 10e-9, period


# periods and starts

def test_eight_cycles_is_the_default_deck(bench):
    for start in ("cold", "hot", "recover"):
        assert bench(cycles=8).deck_front(80.0, 1.8, 0, start) == \
            bench().deck_front(80.0, 1.8, 0, start)


def test_sixteen_cycles_sample_in_the_last(bench):
    text, instants = bench(cycles=16).deck_front(80.0, 1.8, 0, "cold")
    reset_at, reset_width, period = pulse(text, "reset")
    sample_at, sample_width, _ = pulse(text, "sample")
    assert period == pytest.approx(16 * CYCLE, rel=1e-6)
    assert reset_at == 0 and reset_width == pytest.approx(CYCLE, rel=1e-6)
    assert sample_at == pytest.approx(15 * CYCLE, rel=1e-6)
    assert instants[0] == pytest.approx(16.5 * CYCLE, rel=1e-6)
    assert instants[1] - instants[0] == pytest.approx(16 * CYCLE, rel=1e-6)
    stop = float(re.search(r"^tran \S+ (\S+)", text, re.M).group(1))
    assert stop == pytest.approx(65 * CYCLE, rel=1e-6)


def test_bad_periods_fail(bench):
    with pytest.raises(ValueError):
        bench(cycles=2)
    with pytest.raises(ValueError):
        bench(cycles=8.5)
    with pytest.raises(ValueError):
        bench(cycles=16).deck_front(80.0, 1.8, 0, "recover")


def test_held_start_sets_vh_and_cmp(bench):
    low, _ = bench().deck_front(80.0, 1.8, 0, "held", held=(0.0, 1))
    assert re.search(r"^\.ic .*$", low, re.M).group(0) == ".ic v(vh)=0.0 v(cmp)=1.8"
    high, _ = bench().deck_front(80.0, 1.62, 0, "held", held=(0.7, 0))
    assert re.search(r"^\.ic .*$", high, re.M).group(0) == ".ic v(vh)=0.7 v(cmp)=0"
    for held in (None, (-0.1, 0), (2.0, 1), (0.5, 2), (0.5, None)):
        with pytest.raises(ValueError):
            bench().deck_front(80.0, 1.8, 0, "held", held=held)
    with pytest.raises(ValueError):
        bench().deck_front(80.0, 1.8, 0, "warm")


def test_waves_only_when_asked(bench):
    plain, _ = bench().deck_front(80.0, 1.8, 0, "cold")
    waves, _ = bench().deck_front(80.0, 1.8, 0, "cold", waves=True)
    assert "waves.txt" not in plain
    assert "wrdata waves.txt v(vb) v(vh)\n" in waves


def test_other_netlist(bench, tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(NETLIST)
    text, _ = bench(netlist=other).deck_front(80.0, 1.8, 0, "cold")
    assert f".include {other}\n" in text
    with pytest.raises(SystemExit):
        bench(netlist=tmp_path / "absent.spice")


# gate offsets

def test_offset_moves_the_gate_and_keeps_the_rest():
    text, devices = rc.offset_netlist(NETLIST, "ctscore", ("XM3",), 0.005)
    assert "XM3 VB goffset VA VSS sky130_fd_pr__nfet_01v8 w=22 l=1 nf=1\n" in text
    # gate 5 mV above vb, inside the core
    core = text.split(".ends ctscore")[0]
    assert core.rstrip().endswith("vgoffset goffset VB 0.005")
    assert devices == [("nfet_01v8", 22.0, 1.0)]
    assert text.count("goffset") == 3
    assert "XMN1 sense VIN VSS" in text


def test_offset_on_every_unit_and_negative():
    text, devices = rc.offset_netlist(NETLIST, "ctscore", ("XM6A", "XM6B"), -0.005)
    assert "XM6A VC goffset VD" in text and "XM6B VC goffset VS" in text
    assert "vgoffset goffset VA -0.005\n" in text
    assert "XM5 VA VA VSS" in text
    assert len(devices) == 2


def test_offset_in_the_comparator():
    text, _ = rc.offset_netlist(NETLIST, "schmitt", ("XMN1",), 0.005)
    assert "vgoffset goffset VIN 0.005\n.ends schmitt" in text


def test_offset_faults_fail():
    with pytest.raises(rc.ReviewError):
        rc.offset_netlist(NETLIST, "ctscore", ("XM9",), 0.005)
    with pytest.raises(rc.ReviewError):
        rc.offset_netlist(NETLIST, "sh", ("XM1",), 0.005)
    with pytest.raises(rc.ReviewError):
        rc.offset_netlist(NETLIST, "ctscore", ("XM1", "XM3"), 0.005)
    with pytest.raises(rc.ReviewError):
        rc.offset_netlist(NETLIST.replace(".ends ctscore", ""), "ctscore", ("XM1",), 0.005)


# kit mismatch

KIT = {"nfet_01v8": 3.356e-3, "pfet_01v8": 5.856e-3}


def test_sigma_known_answers():
    # 3.356 mV um / 5 um, scaled 1.031 by the kit at 25 x 1 um
    assert rc.sigma_vth("nfet_01v8", 25, 1, KIT) == pytest.approx(0.6918e-3, rel=1e-3)
    assert rc.sigma_vth("pfet_01v8", 60, 1, KIT) == pytest.approx(0.7560e-3, rel=1e-3)
    # narrow long m7: the width term alone is 1.455
    assert rc.sigma_vth("nfet_01v8", 0.5, 20, KIT) == pytest.approx(1.544e-3, rel=2e-3)
    with pytest.raises(ValueError):
        rc.sigma_vth("nfet_01v8_lvt", 1, 1, KIT)


def test_kit_constants_from_the_models():
    if not (rc.MODELS / "models_global.spice").is_file():
        pytest.skip("kit not installed")
    assert rc.kit_constants() == KIT


def test_kit_without_constants_fails(tmp_path):
    (tmp_path / "models_global.spice").write_text("* nothing\n")
    (tmp_path / "models_fet.spice").write_text("* nothing\n")
    with pytest.raises(rc.ReviewError):
        rc.kit_constants(tmp_path)


# waveforms

def triangle(rise, fall, vdd=1.8):
    up, top, down, end = rc.RAMP
    times = np.linspace(0, end, 8801)
    vin = np.interp(times, [0, up, top, down, end], [0.1, 0.1, 0.8, 0.8, 0.1])
    going_up = times <= down
    high = np.where(going_up, vin < rise, vin < fall)
    return times, vin, np.where(high, vdd, 0.0)


def test_thresholds_known_answer():
    times, vin, out = triangle(0.55, 0.50)
    rise, fall = rc.thresholds(times, vin, out, 1.8)
    assert rise == pytest.approx(0.55, abs=1e-3)
    assert fall == pytest.approx(0.50, abs=1e-3)


def test_comparator_that_never_switches_fails():
    times, vin, _ = triangle(0.55, 0.50)
    with pytest.raises(rc.ReviewError):
        rc.thresholds(times, vin, np.full_like(times, 1.8), 1.8)


def test_kick_sign_and_size():
    times = np.linspace(0, 20e-6, 2001)
    edge = 10e-6
    vb = np.where(times < edge, 0.6, 0.6 - 0.02 * np.exp(-(times - edge) / 1e-6))
    assert rc.kick(times, vb, edge) == pytest.approx(-0.02, abs=1e-4)
    assert rc.kick(times, 1.2 - vb, edge) == pytest.approx(0.02, abs=1e-4)
    with pytest.raises(rc.ReviewError):
        rc.kick(times, vb, 30e-6)


def test_level_outside_trace_fails():
    with pytest.raises(rc.ReviewError):
        rc.level_at(np.array([0.0, 1.0]), np.array([0.0, 1.0]), 2.0)


# a load that catches cmp mid-swing

def test_midswing_load_reads_against_half_only_when_asked():
    import tripsearch as ts
    times = np.array([0.0, 1.0, 2.0, 3.0])
    cmp = np.array([0.0, 0.6, 1.8, 1.0])
    assert ts.decisions(times, cmp, [0.0, 1.0, 2.0, 3.0], 1.8, at_half=True) == \
        [False, False, True, True]
    for instant in (1.0, 3.0):
        with pytest.raises(ts.TraceError):
            ts.decisions(times, cmp, [instant], 1.8)


# run tables

def test_review_table_reads_figures_and_counts(tmp_path):
    import review_table as rt
    for name, text in (("s_1", "rise = 80.0\nhyst = 0.2\n# hyst = 9\n"),
                       ("s_2", "rise = 81.5\nhyst = 1.4\nbad = x\n"),
                       ("s_10", "review_core: failed\n")):
        (tmp_path / name).mkdir()
        (tmp_path / name / "command.log").write_text(text)
    rows = rt.collect(tmp_path)
    assert [run for run, _ in rows] == ["s_1", "s_2", "s_10"]
    assert rows[0][1] == {"rise": 80.0, "hyst": 0.2}
    assert rt.within(rows, "hyst", 1.0) == (1, 2, 1.4, ["s_10"])


def test_review_table_without_runs_fails(tmp_path):
    import review_table as rt
    with pytest.raises(SystemExit):
        rt.collect(tmp_path)
