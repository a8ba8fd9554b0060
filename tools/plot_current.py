"""Plot the whole circuit's supply current against temperature for both TSEL.

usage: python3 tools/plot_current.py SWEEP [SWEEP ...] --report REPORT -o doc/current_tt.png

Each SWEEP folder holds run folders of benches/power.sp (run.sp, run.log and
post.log, the figures of benches/whole_post.py), as `signoff sim
benches/datasheet.toml current` leaves them in OUT/spec/current. The current is
the run's power over its supply: the mean over a settled reset period, every
block and the routed sequencer as transistors. The trips marked are the whole-circuit trips (whole_trip) of the report.
"""

import argparse
import json
import math
import re
import sys
from pathlib import Path

TSELS = (0, 1)
FIGURES = ("power_uw", "ovt_max_frac", "ovt_min_frac")
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")
TITLE = re.compile(r"^\*\s*run at (\S+),")
# a run this far from the trip must read the settled state
SETTLED_C = 1.0


class CurrentError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise CurrentError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise CurrentError(f"{where}: {text!r} is not finite")
    return value


def agreed(pattern, text, where, what):
    """The value that every matching line gives (signoff repeats the params)."""
    found = set(re.findall(pattern, text, flags=re.MULTILINE))
    if len(found) != 1:
        raise CurrentError(f"{where}: {what} given as {sorted(found) or 'nothing'}")
    return found.pop()


def read_run(folder):
    """Corner, temperature, supply, TSEL and figures of one run of the deck."""
    folder = Path(folder)
    deck, log, post = folder / "run.sp", folder / "run.log", folder / "post.log"
    for path in (deck, log, post):
        if not path.is_file():
            raise CurrentError(f"{path}: missing")
    deck_text, log_text, post_text = deck.read_text(), log.read_text(), post.read_text()
    title = TITLE.match(deck_text.splitlines()[0] if deck_text else "")
    if not title:
        raise CurrentError(f"{deck}: no corner in the title line")
    temp = number(agreed(r"^\.temp\s+(\S+)\s*$", deck_text, deck, ".temp"), deck)
    vdd = number(agreed(r"^\.param vdd=(\S+)\s*$", deck_text, deck, "vdd"), deck)
    tsel = number(agreed(r"^\.param tsel=(\S+)\s*$", deck_text, deck, "tsel"), deck)
    if tsel not in TSELS:
        raise CurrentError(f"{deck}: tsel {tsel} is neither 0 nor 1")
    if vdd <= 0:
        raise CurrentError(f"{deck}: vdd {vdd}")
    if f"Doing analysis at TEMP = {temp:.6f}" not in log_text:
        raise CurrentError(f"{log}: no analysis at {temp} C")
    errors = [line for line in log_text.splitlines() if line.startswith("Error")]
    if errors:
        raise CurrentError(f"{log}: {errors[0]}")
    # the figures come from the deck's post script, after its period check
    figures = {}
    for count, line in enumerate(post_text.splitlines(), 1):
        match = FIGURE.match(line)
        if match and match.group(1) in FIGURES:
            name = match.group(1)
            if name in figures:
                raise CurrentError(f"{post}:{count}: {name} printed twice")
            figures[name] = number(match.group(2), f"{post}:{count}")
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise CurrentError(f"{post}: no {', '.join(missing)}")
    if figures["power_uw"] <= 0:
        raise CurrentError(f"{post}: power_uw {figures['power_uw']} is not positive")
    if figures["ovt_min_frac"] >= 0.9:
        state = "hot"
    elif figures["ovt_max_frac"] <= 0.1:
        state = "cold"
    else:
        state = "changing"
    return {"folder": folder, "corner": title.group(1), "temp": temp, "vdd": vdd,
            "tsel": int(tsel), "current_na": figures["power_uw"] / vdd * 1e3,
            "state": state}


def read_sweeps(folders):
    runs = []
    for folder in folders:
        folder = Path(folder)
        if not folder.is_dir():
            raise CurrentError(f"{folder}: no sweep folder")
        found = sorted(path.parent for path in folder.glob("*/run.sp"))
        if not found:
            raise CurrentError(f"{folder}: no runs")
        runs += [read_run(path) for path in found]
    corners = {run["corner"] for run in runs}
    supplies = {run["vdd"] for run in runs}
    if len(corners) != 1 or len(supplies) != 1:
        raise CurrentError(f"runs at more than one corner or supply: "
                           f"{sorted(corners)}, {sorted(supplies)}")
    series = {}
    for tsel in TSELS:
        chosen = sorted((run for run in runs if run["tsel"] == tsel),
                        key=lambda run: run["temp"])
        if len(chosen) < 2:
            raise CurrentError(f"TSEL={tsel}: {len(chosen)} runs, at least 2 needed")
        temps = [run["temp"] for run in chosen]
        if len(set(temps)) != len(temps):
            raise CurrentError(f"TSEL={tsel}: two runs at one temperature")
        series[tsel] = chosen
    return corners.pop(), supplies.pop(), series


def read_report_trips(path, corner):
    """Whole-circuit rising trips of the report, which must be at this corner."""
    path = Path(path)
    if not path.is_file():
        raise CurrentError(f"{path}: no report")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CurrentError(f"{path}: {error}") from None
    figures = report.get("figures", {})
    items = {item.get("name"): item.get("text", "")
             for item in report.get("checks", {}).get("spec", {}).get("items", [])}
    trips = {}
    for tsel in TSELS:
        row = f"function_trip_t{tsel}"
        if f"spec.{row}" not in figures:
            raise CurrentError(f"{path}: no figure spec.{row}")
        value = figures[f"spec.{row}"]
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise CurrentError(f"{path}: spec.{row} is {value!r}")
        if not re.search(rf"\bat {re.escape(corner)}\b", items.get(row, "")):
            raise CurrentError(f"{path}: row {row} is not at {corner}: "
                               f"{items.get(row)!r}")
        trips[tsel] = float(value)
    return trips


def check_states(series, trips):
    """Runs clear of the trip must read cold below it and hot above it."""
    for tsel, runs in series.items():
        for run in runs:
            below = run["temp"] < trips[tsel] - SETTLED_C
            above = run["temp"] > trips[tsel] + SETTLED_C
            if (below and run["state"] != "cold") or (above and run["state"] != "hot"):
                raise CurrentError(
                    f"{run['folder']}: OVT reads {run['state']} at {run['temp']} C, "
                    f"against the trip at {trips[tsel]} C")


def segments(runs):
    """Runs split where OVT changes state: no line is drawn across a trip."""
    groups = []
    for run in runs:
        if groups and groups[-1][-1]["state"] == run["state"]:
            groups[-1].append(run)
        else:
            groups.append([run])
    return groups


def plot(corner, vdd, series, trips, output):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    colours = {0: "tab:blue", 1: "tab:red"}
    figure, axis = plt.subplots(figsize=(8, 5))
    for tsel, runs in series.items():
        colour = colours[tsel]
        for index, segment in enumerate(segments(runs)):
            axis.plot([run["temp"] for run in segment],
                      [run["current_na"] for run in segment], "-", color=colour,
                      linewidth=1.0, label=None if index else f"TSEL={tsel}")
        for state, marker, fill in (("cold", "o", "none"), ("hot", "o", "full"),
                                    ("changing", "s", "none")):
            chosen = [run for run in runs if run["state"] == state]
            if chosen:
                axis.plot([run["temp"] for run in chosen],
                          [run["current_na"] for run in chosen], marker,
                          color=colour, fillstyle=fill, markersize=6,
                          linestyle="none")
        axis.axvline(trips[tsel], color=colour, linestyle="--", linewidth=0.8)
        axis.annotate(f"trip {trips[tsel]:.2f} C", (trips[tsel], 0.02),
                      xycoords=("data", "axes fraction"), rotation=90,
                      fontsize=8, color=colour, ha="right", va="bottom")
    axis.plot([], [], "--", color="gray", linewidth=0.8, label="whole-circuit trip")
    axis.plot([], [], "o", color="gray", fillstyle="none", label="OVT low")
    axis.plot([], [], "o", color="gray", label="OVT high")
    if any(run["state"] == "changing" for runs in series.values() for run in runs):
        axis.plot([], [], "s", color="gray", fillstyle="none", label="OVT changing")
    axis.set_xlabel("temperature (C)", fontsize=9)
    axis.set_ylabel("mean supply current (nA)", fontsize=9)
    axis.set_ylim(bottom=0)
    axis.set_title(f"whole circuit, {corner}, {vdd:g} V: mean over a settled "
                   "reset period", fontsize=9)
    axis.tick_params(labelsize=8)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    figure.savefig(output, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("sweeps", nargs="+")
    parser.add_argument("--report", required=True)
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        corner, vdd, series = read_sweeps(args.sweeps)
        trips = read_report_trips(args.report, corner)
        check_states(series, trips)
    except CurrentError as error:
        print(f"plot_current: {error}", file=sys.stderr)
        return 1
    for tsel, runs in series.items():
        print(f"TSEL={tsel}, trip {trips[tsel]:.2f} C: " + ", ".join(
            f"{run['temp']:g} C {run['current_na']:.1f} nA {run['state']}"
            for run in runs))
    plot(corner, vdd, series, trips, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
