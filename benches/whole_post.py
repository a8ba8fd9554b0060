#!/usr/bin/env python3
"""Figures of a whole-circuit run from its trace, after the sequencer's periods.

Runs after each run of the `whole`, `power` and `startup` decks (signoff's
post script), in the run's folder $SIGNOFF_DIR. The deck writes its trace and no
figure; this script first checks that RESET, SAMPLE and CLEAR keep their
eight-cycle periods in order after VALID (tools/periods.py). When they don't, it
prints periods_failed = 1 and no figure of the circuit, so that every row on the
run counts an error and the periods rows fail; a missing or garbled trace gives
no figure at all and exits 1.

    python3 benches/whole_post.py whole     # whole_trace.txt, co-simulated: OVT, VALID
    python3 benches/whole_post.py power     # whole_trace.txt, transistors: power too
    python3 benches/whole_post.py startup   # startup_trace.txt: held VB, OVT
    python3 benches/whole_post.py tsel      # tsel_trace.txt: the check alone
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import modelfit as mf  # noqa: E402
import periods  # noqa: E402
import tripsearch as ts  # noqa: E402
import wholecircuit as wc  # noqa: E402

CYCLE = periods.CYCLE
RELEASE = 3.3 * CYCLE       # rst_n's release in benches/power_up.inc and startup.sp
AFTER_LOAD = 1e-6           # OVT and VALID leave the same clock edge through their buffers

WHOLE = wc.WHOLE_TRACE
STARTUP = ["ovt", "valid", "vdd", "vh", "reset", "sample", "clear", "samplep", "clearp"]


def supply():
    """The run's supply where the trace has none."""
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise ts.TraceError("no supply in the trace and no SIGNOFF_VDD") from None


def at(times, values, when):
    if not times[0] <= when <= times[-1]:
        raise ts.TraceError(f"{when * 1e6:.2f} us lies outside the trace")
    return float(np.interp(when, times, values))


def highest_after(times, values, start):
    return max(at(times, values, start), float(np.max(values[times > start])))


def lowest_after(times, values, start):
    return min(at(times, values, start), float(np.min(values[times > start])))


def whole_figures(times, s, vdd, checked):
    """Power over the second period after the first load, OVT either side."""
    tv = checked["valid_at"]
    power = -mf.average(times, s["idd"], tv + 8 * CYCLE, tv + 16 * CYCLE) * vdd
    # the RESET cycle that begins the second period after the first load (the
    # third RESET of the run)
    reset_cycle = -mf.average(times, s["idd"], checked["resets"][1],
                              checked["resets"][1] + CYCLE)
    return {
        "power_uw": power * 1e6,
        "ovt_max_frac": highest_after(times, s["ovt"], RELEASE) / vdd,
        "ovt_min_frac": lowest_after(times, s["ovt"], tv + AFTER_LOAD) / vdd,
        "reset_cycle_na": reset_cycle * 1e9,
        "valid_at_us": tv * 1e6,
    }


def cosim_figures(times, s, vdd, checked):
    """As whole_figures; the supply's figures leave out the co-simulated
    logic's own current, so they carry other names."""
    figures = whole_figures(times, s, vdd, checked)
    figures["power_without_logic_uw"] = figures.pop("power_uw")
    figures["reset_cycle_without_logic_na"] = figures.pop("reset_cycle_na")
    return figures


def startup_figures(times, s, vdd, checked):
    """Held VB at the first load against the third; OVT after rst_n's release."""
    tv = checked["valid_at"]
    first = at(times, s["vh"], tv)
    third = at(times, s["vh"], tv + 16 * CYCLE)
    return {
        "held_ratio": first / third,
        "ovt_max_frac": highest_after(times, s["ovt"], RELEASE) / vdd,
        "held_first_v": first,
        "held_third_v": third,
    }


TSEL_STEP = ["clk", "tsel", "tsel_q", "reset", "sample", "vb", "vh", "ovt", "valid",
             "clear", "samplep", "clearp"]


def no_figures(times, s, vdd, checked):
    """The deck prints its own figures; the check alone decides the run."""
    return {}


MODES = {
    "whole": ("whole_trace.txt", WHOLE, cosim_figures),
    "power": ("whole_trace.txt", WHOLE, whole_figures),
    "startup": ("startup_trace.txt", STARTUP, startup_figures),
    "tsel": ("tsel_trace.txt", TSEL_STEP, no_figures),
}


def main(argv):
    if len(argv) != 2 or argv[1] not in MODES:
        print(f"usage: whole_post.py {'|'.join(MODES)}", file=sys.stderr)
        return 2
    name, names, figures = MODES[argv[1]]
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / name
    try:
        times, signals = periods.read(path, names)
        vdd = float(np.max(signals["vdd"])) if "vdd" in signals else supply()
    except ts.TraceError as error:
        print(f"whole_post: {path}: {error}; no figures", file=sys.stderr)
        return 1
    try:
        checked = periods.check(times, signals, vdd)
    except ts.TraceError as error:
        # the sequencer out of its periods: the one figure that says so, and
        # none that a row about the circuit could take
        print(f"whole_post: {path}: {error}; no figures of the circuit", file=sys.stderr)
        print("periods_failed = 1")
        return 0
    try:
        values = figures(times, signals, vdd, checked)
    except (ts.TraceError, mf.FitError) as error:
        print(f"whole_post: {path}: {error}; no figures", file=sys.stderr)
        return 1
    print("periods_failed = 0")
    print(f"periods_checked = {checked['periods']}")
    for key, value in values.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
