"""The co-simulated sequencer against the transistor one, on the same deck.

The circuit and stimulus of benches/whole.sp and benches/power.sp (the header's
supply, temperature and TSEL) run twice: once with the sequencer's gate netlist
co-simulated (spelter_trip_cosim, ngspice's default tolerances), once with the
routed sequencer as the kit's transistors (spelter_trip, gear, reltol 1e-5 and a
100 ns maximum step). Both must keep the sequencer's periods
(tools/periods.py); then

    edge_diff_us        largest time between matching RESET, SAMPLE and CLEAR
                        edges over two periods after VALID
    ovt_diff_frac       largest difference of OVT over VDD at the loads after
                        VALID, 1 us after each load
    valid_diff_cycles   VALID's first rise, difference in clock cycles
    cpu_ratio           the co-simulated run's CPU time over the transistor run's

Run by signoff as a command bench from the project's root; prints "name = value".
"""

import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import modelfit as mf  # noqa: E402
import periods  # noqa: E402
import tripsearch as ts  # noqa: E402
import wholecircuit as wc  # noqa: E402

STOP = 0.95e-3
CYCLE = periods.CYCLE
NAMES = ["ovt", "valid", "vdd", "idd"] + wc.SEQUENCER_NAMES
TRACE = "v(ovt) v(valid) v(vdd) i(vdd) " + wc.SEQUENCER_PROBES
COMPARED = ("reset", "sample", "clear")
COMPARED_PERIODS = 2
# OVT and VALID leave the same clock edge through their buffers
AFTER_LOAD = 1e-6


def env(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"cosim: {name} is not set")
    return value


def deck(header, netlist, cosim):
    title = "whole circuit from power-up, sequencer " + (
        "co-simulated" if cosim else "as transistors")
    return wc.power_up_deck(title, header, netlist, cosim, TRACE, STOP, "trace.txt")


def simulate(header, netlist, folder, cosim):
    """One run; its trace, the period check's result and its CPU seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "whole.sp").write_text(deck(header, netlist, cosim))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    ts.run_ngspice("whole.sp", folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    times, signals = periods.read(folder / "trace.txt", NAMES)
    vdd = float(np.max(signals["vdd"]))
    checked = periods.check(times, signals, vdd, where=folder)
    return times, signals, vdd, checked, cpu


def edges(times, values, vdd, start, stop):
    """Rising and falling crossings of vdd/2 in [start, stop], in time order."""
    found = (mf.crossings(times, values, 0.5 * vdd, rising=True)
             + mf.crossings(times, values, 0.5 * vdd, rising=False))
    return sorted(t for t in found if start <= t <= stop)


def compare(cosim, transistor):
    """The figures above from the two runs."""
    t_c, s_c, vdd_c, c_c, _ = cosim
    t_t, s_t, vdd_t, c_t, _ = transistor
    # two periods from the RESET rise before VALID, with the RESET pulse that
    # closes them
    start = c_t["resets"][0] - 0.5 * CYCLE
    stop = c_t["resets"][0] + (8 * COMPARED_PERIODS + 1.5) * CYCLE
    worst = 0.0
    for name in COMPARED:
        a = edges(t_c, s_c[name], vdd_c, start, stop)
        b = edges(t_t, s_t[name], vdd_t, start, stop)
        if len(a) != len(b) or not a:
            raise ts.TraceError(f"{name}: {len(a)} edges co-simulated against "
                                f"{len(b)} as transistors from {start * 1e6:.1f} "
                                f"to {stop * 1e6:.1f} us")
        worst = max(worst, max(abs(x - y) for x, y in zip(a, b)))
    loads = [c_t["valid_at"] + AFTER_LOAD + k * 8 * CYCLE for k in range(3)]
    loads = [t for t in loads if t <= min(t_c[-1], t_t[-1])]
    ovt = max(abs(np.interp(t, t_c, s_c["ovt"]) / vdd_c - np.interp(t, t_t, s_t["ovt"]) / vdd_t)
              for t in loads)
    valid = abs(c_c["valid_at"] - c_t["valid_at"]) / CYCLE
    return worst, float(ovt), valid


def main():
    header = Path(env("SIGNOFF_HEADER")).resolve()
    netlist = Path(env("SIGNOFF_NETLIST")).resolve()
    if not netlist.is_file() or netlist.stat().st_size == 0:
        raise SystemExit(f"cosim: netlist {netlist} missing or empty")
    folder = Path(env("SIGNOFF_DIR")).resolve()
    try:
        # one after the other, so that each run's CPU time is its own
        cosim = simulate(header, netlist, folder / "cosim", cosim=True)
        transistor = simulate(header, netlist, folder / "transistor", cosim=False)
        edge, ovt, valid = compare(cosim, transistor)
    except (ts.SimError, ts.TraceError) as error:
        print(f"cosim: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"edge_diff_us = {edge * 1e6:.4f}")
    print(f"ovt_diff_frac = {ovt:.4g}")
    print(f"valid_diff_cycles = {valid:.4f}")
    print(f"valid_cosim_us = {cosim[3]['valid_at'] * 1e6:.3f}")
    print(f"valid_transistor_us = {transistor[3]['valid_at'] * 1e6:.3f}")
    print(f"cpu_cosim_s = {cosim[4]:.2f}")
    print(f"cpu_transistor_s = {transistor[4]:.2f}")
    print(f"cpu_ratio = {cosim[4] / transistor[4]:.4f}")


if __name__ == "__main__":
    main()
