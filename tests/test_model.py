import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
# the distribution's icarus (12 on debian bookworm) rejects some syntax that
# later versions take
DISTRIBUTION = Path("/usr/bin")
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

import modelfit as mf  # noqa: E402
import model as bench  # noqa: E402
import tripsearch as ts  # noqa: E402
from modelfit import FitError  # noqa: E402

# k = 12 runs m5 at a quarter of its width and m7 at twice its length
CORE = {"temp0_c": 87.0, "n_0": 1.58, "n_1": 4e-4, "v0_k3_0": 0.53, "v0_k3_1": -3.2e-3,
        "v0_k12_0": 0.60, "v0_k12_1": -3.2e-3,
        "vth7_0": 0.483, "kappa7": 8.5e-4, "beta7_k3_0": 4.3e-6, "beta7_k3_exp": -1.1,
        "beta7_k12_0": 2.1e-6, "beta7_k12_exp": -1.2,
        "n7_k3": 1.32, "n7_k12": 1.18, "nd_k3_0": 1.155, "nd_k3_1": 1e-3,
        "nd_k12_0": 1.10, "nd_k12_1": 1e-3, "i_reset_0": 6e-7, "i_reset_1": 0.0,
        "c_vb_k3": 1.3e-12, "c_vb_k12": 1.0e-12, "hold_share": 0.05,
        "v_pedestal": -0.01}


# stack and m7 laws

@pytest.mark.parametrize("n", [1.3, 2.6])
def test_stack_slope_and_offset(n):
    vt = float(mf.thermal_voltage(80.0))
    current = np.geomspace(2e-9, 60e-9, 25)
    vb = 0.55 + 2.0 * n * vt * np.log(current / mf.I_REF)
    fitted_n, fitted_v0 = mf.fit_stack(vb, current, vt)
    assert fitted_n == pytest.approx(n, rel=1e-9)
    assert fitted_v0 == pytest.approx(0.55, abs=1e-12)


def test_stack_slope_of_the_other_sign_is_not_flipped():
    vt = float(mf.thermal_voltage(80.0))
    current = np.geomspace(2e-9, 60e-9, 25)
    vb = 0.55 - 2.0 * 1.3 * vt * np.log(current / mf.I_REF)
    assert mf.fit_stack(vb, current, vt)[0] == pytest.approx(-1.3, rel=1e-9)


def test_stack_offsets_for_each_k_share_one_slope():
    vt = float(mf.thermal_voltage(90.0))
    sets = []
    for k, v0, low in ((12, 0.61, 5e-9), (3, 0.54, 2e-9)):
        current = np.geomspace(low, 80e-9, 20)
        sets.append((k, v0 + 2.0 * 1.45 * vt * np.log(current / mf.I_REF), current))
    n, offsets = mf.fit_stacks(sets, vt)
    assert n == pytest.approx(1.45, rel=1e-9)
    assert offsets[3] == pytest.approx(0.54, abs=1e-12)
    assert offsets[12] == pytest.approx(0.61, abs=1e-12)
    with pytest.raises(FitError):
        mf.fit_stacks([(3, [], [])], vt)


def test_stack_needs_positive_currents():
    with pytest.raises(FitError):
        mf.fit_stack([0.5, 0.6], [1e-9, -1e-9], 0.03)


def test_stack_current_inverts_stack_voltage():
    vt = float(mf.thermal_voltage(60.0))
    v = mf.stack_voltage(17e-9, 1.5, 0.6, vt)
    assert mf.stack_current(v, 1.5, 0.6, vt) == pytest.approx(17e-9, rel=1e-12)


def test_m7_strong_inversion_limit():
    vt = float(mf.thermal_voltage(27.0))
    beta7, vth7, n7, vd = 4e-6, 0.45, 1.3, 0.03
    vg = 1.6
    expected = beta7 * (vg - vth7 - n7 * vd / 2.0) * vd
    assert mf.m7_current(vg, vd, beta7, vth7, n7, vt) == pytest.approx(expected, rel=1e-3)
    assert mf.m7_current(vg, 2 * vd, beta7, vth7, n7, vt) > 1.9 * expected


def test_m7_weak_inversion_slope():
    vt = float(mf.thermal_voltage(27.0))
    low = mf.m7_current(0.20, 0.05, 4e-6, 0.45, 1.3, vt)
    high = mf.m7_current(0.21, 0.05, 4e-6, 0.45, 1.3, vt)
    assert math.log(high / low) == pytest.approx(0.01 / (1.3 * vt), rel=0.02)


def test_m7_drain_slope_matches_difference():
    at = mf.Params(CORE).at(80.0, 0)
    step = 1e-7
    for v in (0.45, 0.6, 0.8):
        def current(vd):
            return mf.m7_current(v, vd, at["beta7"], at["vth7"], at["n7"], at["vt"])
        numeric = (current(0.04 + step) - current(0.04 - step)) / (2 * step)
        assert mf.m7_drain_slope(v, 0.04, at) == pytest.approx(numeric, rel=1e-5)


def test_reset_current_raises_m6_source():
    at = mf.Params(CORE).at(27.0, 0)
    v = 1.0
    current = mf.reset_current(v, at)
    stack = mf.stack_current(v, at["n"], at["v0"], at["vt"])
    nd = at["vd"] / (at["vt"] * math.log(3))
    vd = nd * at["vt"] * math.log(3 * stack / current)
    assert current == pytest.approx(
        mf.m7_current(v, vd, at["beta7"], at["vth7"], at["n7"], at["vt"]), rel=1e-8)
    assert vd > 1.5 * at["vd"]
    # where the stack carries exactly M7's current, the drain is the plain law's
    at_eq = dict(at)
    v_on = 0.8
    at_eq["v0"] = v_on - 2 * at["n"] * at["vt"] * math.log(
        mf.right_current(v_on, at) / mf.I_REF)
    assert mf.reset_current(v_on, at_eq) == pytest.approx(mf.right_current(v_on, at), rel=1e-8)


def test_fit_m7_recovers_parameters():
    vt = float(mf.thermal_voltage(85.0))
    sets = []
    # m7 is twice as long with k = 12
    for k, n7, vd, beta7 in ((3, 1.33, 0.038, 4.2e-6), (12, 1.17, 0.085, 2.1e-6)):
        vg = np.linspace(0.52, 0.70, 40)
        vds = np.full_like(vg, vd)
        sets.append((k, vg, vds, mf.m7_current(vg, vds, beta7, 0.487, n7, vt)))
    fit = mf.fit_m7(sets, vt)
    assert fit["beta7_k3"] == pytest.approx(4.2e-6, rel=1e-4)
    assert fit["beta7_k12"] == pytest.approx(2.1e-6, rel=1e-4)
    assert fit["vth7"] == pytest.approx(0.487, abs=1e-5)
    assert fit["n7_k3"] == pytest.approx(1.33, rel=1e-4)
    assert fit["n7_k12"] == pytest.approx(1.17, rel=1e-4)
    held = mf.fit_m7(sets, vt, {3: 1.33, 12: 1.17})
    assert held["vth7"] == pytest.approx(0.487, abs=1e-5)


def test_fit_line_needs_two_points():
    assert mf.fit_line([1.0, 3.0], [2.0, 6.0]) == pytest.approx((2.0, 0.0))
    with pytest.raises(FitError):
        mf.fit_line([1.0, 1.0], [2.0, 3.0])


# folds

def synthetic_sweep(v_star, gap, curvature=4.0, leakage=False):
    vg = np.linspace(0.35, 0.95, 121)
    vb = vg + gap - curvature * (vg - v_star) ** 2
    if leakage:
        # the collapsed branch rises again toward low vg
        vb += 2.0 * np.maximum(0.42 - vg, 0.0) ** 2 * 40.0
    return vg, vb


def test_fold_point_known_tangency():
    vg, vb = synthetic_sweep(0.6013, 0.0123)
    v_star, gap = mf.fold_point(vg, vb)
    assert v_star == pytest.approx(0.6013, abs=1e-9)
    assert gap == pytest.approx(0.0123, abs=1e-9)


def test_fold_point_takes_the_upper_branch():
    vg, vb = synthetic_sweep(0.6, 0.01, leakage=True)
    assert vb[0] - vg[0] > 0.01
    assert mf.fold_point(vg, vb)[0] == pytest.approx(0.6, abs=1e-6)


def test_fold_point_none_without_a_maximum():
    vg = np.linspace(0.35, 0.95, 121)
    assert mf.fold_point(vg, 0.5 * vg) is None
    assert mf.fold_point(vg, 1.5 * vg) is None


def test_zero_crossing_any_order_and_direction():
    temps = [70.0, 75.0, 80.0, 65.0]
    gaps = [5e-3, -2.5e-3, -10e-3, 12.5e-3]
    assert mf.zero_crossing(temps, gaps) == pytest.approx(73.3333333, abs=1e-6)
    with pytest.raises(FitError):
        mf.zero_crossing(temps, [-g for g in gaps])
    with pytest.raises(FitError):
        mf.zero_crossing([70.0, 75.0], [1e-3, 2e-3])


def test_model_fold_is_where_the_gap_vanishes():
    params = mf.Params(CORE)
    for tsel in (0, 1):
        fold = mf.model_fold(params, tsel)
        assert mf.model_gap(params.at(fold - 0.5, tsel))[0] > 0.0
        assert mf.model_gap(params.at(fold + 0.5, tsel))[0] < 0.0
    assert mf.model_fold(params, 1) > mf.model_fold(params, 0) + 10.0


def test_model_gap_tangent_point():
    at = mf.Params(CORE).at(80.0, 0)
    gap, v_star = mf.model_gap(at)
    step = 1e-4
    slope = (mf.loop_gain_voltage(v_star + step, at)
             - mf.loop_gain_voltage(v_star - step, at)) / (2 * step)
    assert slope == pytest.approx(1.0, abs=1e-3)
    for v in (v_star - 0.02, v_star + 0.02):
        assert mf.loop_gain_voltage(v, at) - v < gap


def test_fit_core_on_its_own_equations():
    """Sweeps made from the model's own laws give back its folds."""
    params = mf.Params(CORE)
    sweeps = {}
    for tsel in (0, 1):
        for temp in np.arange(40.0, 136.0, 5.0):
            at = params.at(temp, tsel)
            vg = np.linspace(0.35, 0.95, 121)
            current = mf.right_current(vg, at)
            vb = mf.stack_voltage(current, at["n"], at["v0"], at["vt"])
            sweeps[tsel, float(temp)] = {"vg": vg, "vb": vb, "idd": 2 * current + 1e-12,
                                         "vd": np.full_like(vg, at["vd"]), "leak": 1e-12}
    values, table = mf.fit_core(sweeps)
    fitted = mf.Params(mf.refine_folds(values, table))
    for tsel in (0, 1):
        fold = mf.model_fold(params, tsel)
        assert table["folds"][tsel] == pytest.approx(fold, abs=0.1)
        assert mf.model_fold(fitted, tsel) == pytest.approx(fold, abs=0.1)
    assert values["n7_k3"] == pytest.approx(1.32, rel=1e-3)
    assert values["kappa7"] == pytest.approx(8.5e-4, rel=1e-2)
    assert values["beta7_k12_0"] / values["beta7_k3_0"] == pytest.approx(
        params.law("beta7_k12", values["temp0_c"]) / params.law("beta7_k3", values["temp0_c"]),
        rel=2e-2)


# the node in time

def test_simulate_front_collapses_only_above_the_fold():
    params = mf.Params(CORE)
    fold = mf.model_fold(params, 0)
    end = {}
    for offset in (-3.0, 5.0):
        at = params.at(fold + offset, 0)
        times, vb, vh = mf.simulate_front(at, 8 * mf.CLOCK_PERIOD, 1.0)
        end[offset] = vb[-1]
        # hold cleared in cycles 1 to 6, following vb in the last
        middle = np.searchsorted(times, 4 * mf.CLOCK_PERIOD)
        assert vh[middle] == 0.0
        assert vh[-2] == pytest.approx(vb[-2])
    # the on-state lies above the tangent point; the collapse falls through it
    assert end[-3.0] > mf.model_gap(params.at(fold - 3.0, 0))[1]
    assert end[5.0] < mf.model_gap(params.at(fold + 5.0, 0))[1] - 0.05


def test_simulate_front_kick_share():
    params = mf.Params(CORE)
    at = params.at(mf.model_fold(params, 0) - 10.0, 0)
    times, vb, _ = mf.simulate_front(at, 8 * mf.CLOCK_PERIOD, 1.0)
    start = 7 * mf.CLOCK_PERIOD
    before = float(np.interp(start - 1e-6, times, vb))
    after = float(np.interp(start + 0.5e-6, times, vb))
    assert (before - after) / before == pytest.approx(0.05, abs=0.005)


def test_fit_capacitance_finds_the_minimum():
    target = np.array([1.0, 2.0, 3.0])
    c0 = 0.7e-12
    found, rms = mf.fit_capacitance(lambda c: target * (c / c0), target)
    assert found == pytest.approx(c0, rel=1e-3)
    assert rms < 1e-3
    with pytest.raises(FitError):
        mf.fit_capacitance(lambda c: target * (c / 50e-12), target)


def test_period_term_grows_with_capacitance():
    params = mf.Params(CORE)
    fold = mf.model_fold(params, 0)
    small = mf.period_term(params, 0, fold, 7 * mf.CLOCK_PERIOD)
    heavy = mf.Params(dict(CORE, c_vb_k3=2 * CORE["c_vb_k3"]))
    large = mf.period_term(heavy, 0, fold, 7 * mf.CLOCK_PERIOD)
    assert small > 0.0
    assert large == pytest.approx(4.0 * small, rel=1e-6)


# measurements

def triangle(v_rise, v_fall, vdd=1.8):
    times = np.linspace(0.0, 2e-3, 4001)
    vin = np.where(times < 1e-3, 0.2 + 0.7 * times / 1e-3, 0.9 - 0.7 * (times - 1e-3) / 1e-3)
    vout = np.empty_like(times)
    high = True
    for k, v in enumerate(vin):
        if v > v_rise:
            high = False
        elif v < v_fall:
            high = True
        vout[k] = vdd if high else 0.0
    return times, vin, vout


def test_comparator_thresholds_known():
    times, vin, vout = triangle(0.53, 0.48)
    v_rise, v_fall = mf.comparator_thresholds(times, vin, vout, 1.8)
    assert v_rise == pytest.approx(0.53, abs=1e-3)
    assert v_fall == pytest.approx(0.48, abs=1e-3)


def test_comparator_that_never_switches_fails():
    times, vin, _ = triangle(0.53, 0.48)
    with pytest.raises(FitError):
        mf.comparator_thresholds(times, vin, np.full_like(vin, 1.8), 1.8)


def test_comparator_with_inverted_output_fails():
    times, vin, vout = triangle(0.53, 0.48)
    with pytest.raises(FitError):
        mf.comparator_thresholds(times, vin, 1.8 - vout, 1.8)


def test_crossings_by_direction():
    times = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 2.0, 0.0, 2.0])
    assert mf.crossings(times, values, 1.0, rising=True) == pytest.approx([0.5, 2.5])
    assert mf.crossings(times, values, 1.0, rising=False) == pytest.approx([1.5])


def test_average_known_answer():
    times = np.array([0.0, 1.0, 3.0])
    values = np.array([0.0, 2.0, 2.0])
    assert mf.average(times, values, 0.0, 1.0) == pytest.approx(1.0)
    assert mf.average(times, values, 0.5, 2.5) == pytest.approx((0.75 + 3.0) / 2.0)
    with pytest.raises(FitError):
        mf.average(times, values, 2.0, 4.0)


def test_kick_ratio_known_step():
    times = np.array([0.0, 10e-6, 10.01e-6, 20e-6])
    vb = np.array([0.6, 0.6, 0.57, 0.57])
    vh = np.array([0.0, 0.0, 0.57, 0.57])
    assert mf.kick_ratio(times, vb, vh, 10e-6) == pytest.approx(0.05, rel=1e-3)
    with pytest.raises(FitError):
        mf.kick_ratio(times, vh, vb, 10e-6)


def test_settled_current_third_period_after_valid():
    period = ts.PERIOD
    times = np.linspace(0.0, 5 * period, 5001)
    valid = np.where(times > 0.5 * period, 1.8, 0.0)
    supply = np.where(times > 2.3 * period, 300e-9, 100e-9)
    value = bench.settled_current(times, valid, supply, 1.8)
    assert value == pytest.approx(300e-9, rel=1e-6)
    with pytest.raises(ts.TraceError):
        bench.settled_current(times, np.zeros_like(times), supply, 1.8)


# block data

def test_read_columns_sorts_a_falling_sweep():
    vg, (vb, supply, vd) = mf.read_columns(CASES / "model_sweep.txt", 3)
    assert list(vg) == [0.6, 0.7, 0.8, 0.9]
    assert list(vb) == [0.6, 0.65, 0.7, 0.75]
    assert supply[0] == pytest.approx(-5e-8)
    assert vd[-1] == pytest.approx(0.037)


@pytest.mark.parametrize("name", ["model_sweep_garbled.txt", "model_sweep_ragged.txt",
                                  "model_missing.txt"])
def test_read_columns_refuses_bad_files(name):
    with pytest.raises(FitError):
        mf.read_columns(CASES / name, 3)


def test_read_columns_refuses_wrong_width():
    with pytest.raises(FitError):
        mf.read_columns(CASES / "model_sweep.txt", 2)


def test_read_loads_only_after_valid():
    assert bench.read_loads((CASES / "model_probe.log").read_text()) == [
        False, True, True, True]
    assert bench.read_figure((CASES / "model_probe.log").read_text(),
                             "trip_c") == pytest.approx(76.753)


@pytest.mark.parametrize("name", ["model_probe_garbled.log", "model_probe_invalid.log"])
def test_read_loads_refuses_bad_output(name):
    with pytest.raises(bench.ModelError):
        bench.read_loads((CASES / name).read_text())


class FakeModel:
    """Stands in for the Icarus model: reads hot above a fixed temperature,
    or hot everywhere when poisoned."""

    def __init__(self, trip, poisoned=False):
        self.trip = trip
        self.poisoned = poisoned
        self.calls = []

    def late_reset(self, temp, tsel, vdd):
        self.calls.append((temp, tsel, vdd))
        return [self.poisoned or temp > self.trip[tsel]] * bench.LATE_RESET_LOADS


def test_wrong_loads_counts_against_the_expected_reading():
    assert bench.wrong_loads([False, False, True], hot=False) == 1
    assert bench.wrong_loads([False, False, True], hot=True) == 2
    assert bench.wrong_loads([], hot=True) == 0


def test_late_reset_reads_cold_and_hot_at_each_tsel():
    model = FakeModel({0: 75.0, 1: 100.0})
    read, wrong = bench.late_reset_misses(model, {0: 75.2, 1: 99.8}, 1.8)
    assert (read, wrong) == (4 * bench.LATE_RESET_LOADS, 0)
    assert sorted(model.calls) == [(27.0, 0, 1.8), (27.0, 1, 1.8),
                                   (80.2, 0, 1.8), (104.8, 1, 1.8)]


def test_late_reset_counts_a_model_hot_at_room_temperature():
    model = FakeModel({0: 75.0, 1: 100.0}, poisoned=True)
    read, wrong = bench.late_reset_misses(model, {0: 75.2, 1: 99.8}, 1.8)
    assert (read, wrong) == (4 * bench.LATE_RESET_LOADS, 2 * bench.LATE_RESET_LOADS)


def test_read_figure_missing():
    with pytest.raises(bench.ModelError):
        bench.read_figure("load 1 0 1\n", "idd_na")


TOP = """* top
.subckt spelter_front VDD VSS RESET CMP VB
XIRST RESET VSS VSS VDD VDD RESETB sky130_fd_sc_hd__inv_1
XCORE VDD VSS RESETB VB VB ctscore
XCMP VDD VSS VB CMP schmitt
CWRB RESETB VSS 2f
CWVH VB VSS 1f
.ends spelter_front
.subckt spelter_trip VDD VSS CLK RST_N TSEL OVT VALID
XSEQ CLK RST_N TSEL CMP RESET OVT VALID VDD VSS seq
XFRONT VDD VSS RESET CMP VB spelter_front
.ends spelter_trip
"""


def test_logic_netlist_drops_the_analog_blocks():
    text = bench.logic_netlist(TOP)
    assert "XIRST" in text and "XSEQ" in text and "CWRB" in text
    assert "XCORE" not in text and "XCMP" not in text and "XFRONT" not in text
    # the wire load of a net that only analog blocks touch would float
    assert "CWVH" not in text


def test_logic_netlist_refuses_a_miswired_front():
    with pytest.raises(ts.SimError):
        bench.logic_netlist(TOP.replace("XFRONT VDD VSS RESET CMP VB", "XFRONT VDD VSS CMP RESET VB"))
    with pytest.raises(ts.SimError):
        bench.logic_netlist(TOP.replace(".subckt spelter_front", ".subckt other"))


# simulators

def icarus_version(tool):
    result = subprocess.run([str(tool), "-V"], capture_output=True, text=True)
    first = (result.stdout + result.stderr).strip().splitlines()
    assert first and "version" in first[0], f"{tool} -V: no version"
    return first[0].split("version", 1)[1].strip()


@pytest.fixture(params=["path", "distribution"])
def icarus(request, tmp_path_factory, monkeypatch):
    """iverilog and vvp as the model bench calls them: the pair on PATH, or
    the distribution's pair put first on PATH. The distribution's must exist."""
    found = {tool: shutil.which(tool) for tool in ("iverilog", "vvp")}
    for tool, where in found.items():
        assert where, f"{tool} not on PATH"
    if request.param == "distribution":
        for tool in found:
            assert (DISTRIBUTION / tool).is_file(), \
                f"{DISTRIBUTION / tool} missing: install the distribution's iverilog"
        if icarus_version(DISTRIBUTION / "iverilog") == icarus_version(found["iverilog"]):
            pytest.skip("the iverilog on PATH is the distribution's version: "
                        "the path case covers it")
        shims = tmp_path_factory.mktemp("distribution_icarus")
        for tool in found:
            (shims / tool).symlink_to(DISTRIBUTION / tool)
        monkeypatch.setenv("PATH", f"{shims}{os.pathsep}{os.environ['PATH']}")
        for tool in found:
            assert icarus_version(shutil.which(tool)) == icarus_version(DISTRIBUTION / tool)
    return icarus_version(shutil.which("iverilog"))


def test_block_run_checks_the_temperature(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt unused a\nr1 a 0 1k\n.ends\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    blocks = bench.Blocks(tmp_path, 1.8)
    text = blocks.deck("divider", "v1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n"
                       ".control\noption temp=50\nop\n.endc\n")
    blocks.run("good", text, [50.0])
    with pytest.raises(ts.SimError):
        blocks.run("other", text, [60.0])
    with pytest.raises(ts.SimError):
        blocks.run("broken", text.replace("r2 b 0 1k", "r2 b 0 nomodel"), [50.0])


def test_icarus_trip_near_its_own_trip_c(tmp_path, icarus):
    model = bench.Model(tmp_path)
    for tsel in (0, 1):
        trip_c = model.trip_c(tsel, 1.8)
        rise = model.rising(tsel, 1.8, trip_c - 3.0, trip_c + 3.0, step=3.0,
                            resolution=0.25)
        assert rise == pytest.approx(trip_c, abs=0.5)
    assert model.trip_c(1, 1.8) > model.trip_c(0, 1.8) + 10.0


def test_icarus_idd_counts_the_branches(tmp_path, icarus):
    model = bench.Model(tmp_path)
    low = model.average_idd(27.0, 0, 1.8)
    high = model.average_idd(27.0, 1, 1.8)
    assert 50.0 < low < high


def sv_defaults():
    """The front model's parameter defaults, read from its source."""
    import re
    text = (ROOT / "model" / "spelter_trip.sv").read_text()
    front = text[text.index("module spelter_front_model"):text.index("endmodule")]
    values = {name: float(value) for name, value in
              re.findall(r"parameter real (\w+)\s*=\s*([^;]+);", front)}
    assert len(values) > 20
    return values


def test_icarus_and_numpy_collapse_alike(tmp_path, icarus):
    """The same equations in both: VB as SAMPLE closes, just above the fold,
    where the collapse is most sensitive."""
    params = mf.Params(sv_defaults())
    model = bench.Model(tmp_path)
    for tsel in (0, 1):
        temp = round(mf.model_fold(params, tsel) + 0.3, 2)
        text = model.run(f"+temp={temp}", f"+tsel={tsel}", "+loads=2", "+trace=1")
        samples = [float(line.split()[2]) for line in text.splitlines()
                   if line.startswith("sample ")]
        assert len(samples) >= 2
        times, vb, _ = mf.simulate_front(params.at(temp, tsel), 7 * mf.CLOCK_PERIOD, 1.0)
        assert samples[-1] == pytest.approx(vb[-1], abs=2e-3)
