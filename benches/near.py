"""Whole circuit from power-up a little below and above the open-loop core's DC
fold, at the corner's supply and one TSEL: OVT after rst_n's release in the cold
run, and after the first VALID load in the hot run.

Run by signoff as a command bench from the project's root; prints "name = value".
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import fold  # noqa: E402
import modelfit as mf  # noqa: E402
import periods  # noqa: E402
import tripsearch as ts  # noqa: E402
import wholecircuit as wc  # noqa: E402

NAMES = ["ovt", "valid", "vdd"] + wc.SEQUENCER_NAMES
TRACE = "v(ovt) v(valid) v(vdd) " + wc.SEQUENCER_PROBES
CYCLE = ts.CLOCK_PERIOD
# either side of the dc fold; the sampled trip lies above it by the period
# term, <= 0.5 C by design
OFFSET_C = 2.5
RELEASE = 3.3 * CYCLE
STOP = 1.0e-3
# ovt and valid leave the same clock edge through their buffers
AFTER_VALID = 1e-6


def env(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"near: {name} is not set")
    return value


def deck(header, netlist, temp):
    """Circuit and stimulus of benches/whole.sp (the header's supply and TSEL),
    sequencer co-simulated, at temp; the trace goes to near_trace.txt."""
    return wc.power_up_deck("near trip: whole circuit from power-up, sequencer co-simulated",
                            header, netlist, True, TRACE, STOP, "near_trace.txt", temp)


# measures

def read_near_trace(path, stop):
    """OVT, VALID, the supply and the sequencer's nets against time; the trace
    must reach stop."""
    times, signals = periods.read(path, NAMES)
    if times[-1] < stop * (1.0 - 1e-6):
        raise ts.TraceError(f"{path}: trace ends at {times[-1]:.6g} s, before {stop:.6g} s")
    return times, signals


def first_valid_rise(times, valid, vdd):
    """First rise of VALID through vdd/2, interpolated."""
    found = mf.crossings(times, valid, 0.5 * vdd, rising=True)
    if not found:
        raise ts.TraceError("VALID never rose")
    return found[0]


def window(times, values, start):
    """Values from start to the end, the first interpolated at start."""
    if not times[0] <= start < times[-1]:
        raise ts.TraceError(f"start {start:.6g} s outside the trace "
                            f"[{times[0]:.6g}, {times[-1]:.6g}]")
    inside = values[times > start]
    return np.concatenate([[np.interp(start, times, values)], inside])


def cold_ovt_max_frac(times, ovt, valid, vdd, release):
    """Highest OVT after rst_n's release, over vdd; VALID must have risen, or the
    run never loaded a decision."""
    first_valid_rise(times, valid, vdd)
    return float(np.max(window(times, ovt, release))) / vdd


def hot_ovt_min_frac(times, ovt, valid, vdd):
    """Lowest OVT from AFTER_VALID after VALID's first rise, over vdd."""
    start = first_valid_rise(times, valid, vdd) + AFTER_VALID
    return float(np.min(window(times, ovt, start))) / vdd


# runs

def simulate(header, netlist, folder, temp, vdd):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "near.sp").write_text(deck(header, netlist, temp))
    log = ts.run_ngspice("near.sp", folder)
    if f"Doing analysis at TEMP = {temp:.6f}" not in log:
        raise ts.SimError(f"{folder}: log does not show the analysis at {temp} C")
    times, s = read_near_trace(folder / "near_trace.txt", STOP)
    supply = float(np.max(s["vdd"]))
    if abs(supply - vdd) > 1e-3 * vdd:
        raise ts.TraceError(f"{folder}: supply {supply:.4g} V, not the corner's {vdd} V")
    periods.check(times, s, supply, where=folder)
    return times, s["ovt"], s["valid"], supply


def main():
    header = Path(env("SIGNOFF_HEADER")).resolve()
    netlist = Path(env("SIGNOFF_NETLIST")).resolve()
    if not netlist.is_file() or netlist.stat().st_size == 0:
        raise SystemExit(f"near: netlist {netlist} missing or empty")
    folder = Path(env("SIGNOFF_DIR")).resolve()
    vdd = float(env("SIGNOFF_VDD"))
    tsel = float(env("SIGNOFF_TSEL"))
    if tsel not in (0.0, 1.0):
        raise SystemExit(f"near: SIGNOFF_TSEL must be 0 or 1, got {tsel}")
    tsel = int(tsel)
    try:
        fold_c = fold.fold_temperature(header, netlist, tsel, vdd, folder / "fold")
        cold_c = round(fold_c - OFFSET_C, 2)
        hot_c = round(fold_c + OFFSET_C, 2)
        with ThreadPoolExecutor(2) as pool:
            cold = pool.submit(simulate, header, netlist, folder / "cold", cold_c, vdd)
            hot = pool.submit(simulate, header, netlist, folder / "hot", hot_c, vdd)
            times, ovt, valid, supply = cold.result()
            cold_frac = cold_ovt_max_frac(times, ovt, valid, supply, RELEASE)
            cold_valid = first_valid_rise(times, valid, supply)
            times, ovt, valid, supply = hot.result()
            hot_frac = hot_ovt_min_frac(times, ovt, valid, supply)
            hot_valid = first_valid_rise(times, valid, supply)
    except (fold.FoldError, ts.SimError, ts.TraceError) as error:
        print(f"near: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"fold_c = {fold_c:.3f}")
    print(f"cold_temp_c = {cold_c:.2f}")
    print(f"hot_temp_c = {hot_c:.2f}")
    print(f"cold_ovt_max_frac = {cold_frac:.6g}")
    print(f"hot_ovt_min_frac = {hot_frac:.6g}")
    print(f"cold_valid_at_us = {1e6 * cold_valid:.2f}")
    print(f"hot_valid_at_us = {1e6 * hot_valid:.2f}")


if __name__ == "__main__":
    main()
