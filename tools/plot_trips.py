"""Plot the rising and falling trips of a signoff run by corner and supply.

usage: python3 tools/plot_trips.py build/signoff/spelter_trip/report.json -o doc/trips.png

The report gives each row's range over its runs; the trip bench's own log in each
run folder (spec/trip/CORNER_vdd_V/command.log) gives rise_tN_c, fall_tN_c and
hyst_tN_c, and the limits file gives the corners, supplies and windows.
"""

import argparse
import json
import math
import re
import sys
import tomllib
from pathlib import Path

TSELS = (0, 1)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
RANGE = re.compile(r";\s*(\d+) values from (\S+) to (\S+)\s*$")
# figures are printed to 0.01 C, so a difference of two is good to 0.015 C
PRINTED = 0.011
DIFFERENCE = 0.016


class TripError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise TripError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise TripError(f"{where}: {text!r} is not finite")
    return value


def read_limits(path):
    """Corners, supplies of the rising-trip rows, and the windows of each TSEL."""
    path = Path(path)
    if not path.is_file():
        raise TripError(f"{path}: no limits file")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise TripError(f"{path}: {error}") from None
    corners = [corner["name"] for corner in data.get("corner", [])]
    if not corners:
        raise TripError(f"{path}: no [[corner]]")
    rows = {row.get("name"): row for row in data.get("spec", [])}
    windows, hysteresis, stretches, supplies = {}, {}, {}, None
    for tsel in TSELS:
        rise = rows.get(f"trip_rise_t{tsel}")
        fall = rows.get(f"trip_fall_t{tsel}")
        if rise is None or fall is None or "min" not in rise or "max" not in rise \
                or "max" not in fall:
            raise TripError(f"{path}: rows trip_rise_t{tsel} and trip_fall_t{tsel} "
                            "with their limits are needed")
        windows[tsel] = (float(rise["min"]), float(rise["max"]))
        hysteresis[tsel] = float(fall["max"])
        stretch = rows.get(f"hyst_t{tsel}", {})
        if "max" in stretch:
            stretches[tsel] = float(stretch["max"])
        vdd = rise.get("at", {}).get("vdd")
        if not isinstance(vdd, list) or not vdd:
            raise TripError(f"{path}: trip_rise_t{tsel} names no supplies in at")
        if supplies is not None and vdd != supplies:
            raise TripError(f"{path}: the two TSEL rows name other supplies")
        supplies = vdd
    return {"corners": corners, "supplies": supplies, "windows": windows,
            "hysteresis": hysteresis, "stretches": stretches}


def read_figures(path):
    """name = number lines of a bench's log; '#' lines are the search's trace."""
    path = Path(path)
    if not path.is_file():
        raise TripError(f"{path}: no bench log")
    figures = {}
    for count, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = FIGURE.match(line)
        if not match:
            continue
        name, text = match.groups()
        if name in figures:
            raise TripError(f"{path}:{count}: {name} printed twice")
        figures[name] = number(text, f"{path}:{count}")
    return figures


def report_range(report, row):
    """(count, least, greatest) from the report's item text of a row."""
    items = report.get("checks", {}).get("spec", {}).get("items")
    if not isinstance(items, list):
        raise TripError("the report has no spec items")
    for item in items:
        if item.get("name") == row:
            match = RANGE.search(item.get("text", ""))
            if not match:
                raise TripError(f"row {row}: no range in {item.get('text')!r}")
            count, least, greatest = match.groups()
            return int(count), number(least, row), number(greatest, row)
    raise TripError(f"the report has no row {row}")


def read_trips(report_path, limits):
    """{(corner, vdd): {tsel: (rise, fall, hyst)}} for every corner and supply."""
    report_path = Path(report_path)
    if not report_path.is_file():
        raise TripError(f"{report_path}: no report")
    try:
        report = json.loads(report_path.read_text())
    except json.JSONDecodeError as error:
        raise TripError(f"{report_path}: {error}") from None
    runs = report_path.parent / "spec" / "trip"
    trips = {}
    for corner in limits["corners"]:
        for vdd in limits["supplies"]:
            log = runs / f"{corner}_vdd_{vdd}" / "command.log"
            figures = read_figures(log)
            trips[corner, vdd] = {}
            for tsel in TSELS:
                names = [f"{kind}_t{tsel}_c" for kind in ("rise", "fall", "hyst")]
                missing = [name for name in names if name not in figures]
                if missing:
                    raise TripError(f"{log}: no {', '.join(missing)}")
                rise, fall, hyst = (figures[name] for name in names)
                if abs(abs(rise - fall) - hyst) > DIFFERENCE:
                    raise TripError(f"{log}: hyst_t{tsel}_c {hyst} is not "
                                    f"abs({rise} - {fall})")
                trips[corner, vdd][tsel] = (rise, fall, hyst)
    # the run folders must be those of the report
    for tsel in TSELS:
        checks = ((f"trip_rise_t{tsel}", [t[tsel][0] for t in trips.values()]),
                  (f"trip_fall_t{tsel}", [t[tsel][2] for t in trips.values()]))
        for row, values in checks:
            count, least, greatest = report_range(report, row)
            if count != len(values) or abs(least - min(values)) > PRINTED \
                    or abs(greatest - max(values)) > PRINTED:
                raise TripError(
                    f"row {row}: the report has {count} values from {least} to "
                    f"{greatest}, the run folders {len(values)} from {min(values)} "
                    f"to {max(values)}")
    return trips


def panel(trips, limits, tsel):
    """Per supply: vdd, x (corner index, offset by supply), rise, fall, fall - rise."""
    corners, supplies = limits["corners"], limits["supplies"]
    spread = 0.12 * (len(supplies) - 1)
    series = []
    for index, vdd in enumerate(supplies):
        offset = -spread + 2 * spread * index / max(1, len(supplies) - 1)
        rise = [trips[corner, vdd][tsel][0] for corner in corners]
        fall = [trips[corner, vdd][tsel][1] for corner in corners]
        series.append((vdd, [position + offset for position in range(len(corners))],
                       rise, fall, [f - r for r, f in zip(rise, fall)]))
    return series


def plot(trips, limits, output):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    corners = limits["corners"]
    colours = ["tab:blue", "tab:red", "tab:green", "tab:purple"]
    figure, axes = plt.subplots(2, 2, figsize=(8, 5), sharex=True,
                                gridspec_kw={"height_ratios": [3, 1]})
    positions = range(len(corners))
    for column, tsel in enumerate(TSELS):
        top, bottom = axes[0, column], axes[1, column]
        low, high = limits["windows"][tsel]
        top.axhspan(low, high, color="tab:green", alpha=0.08, linewidth=0)
        for edge in (low, high):
            top.axhline(edge, color="tab:green", linewidth=0.8)
        hyst = limits["hysteresis"][tsel]
        for edge in (-hyst, hyst):
            bottom.axhline(edge, color="tab:green", linewidth=0.8)
        stretch = limits["stretches"].get(tsel)
        if stretch is not None:
            for edge in (-stretch, stretch):
                bottom.axhline(edge, color="tab:green", linewidth=0.8, linestyle=":")
        bottom.axhline(0, color="black", linewidth=0.5)
        rises = []
        for index, (vdd, x, rise, fall, difference) in enumerate(
                panel(trips, limits, tsel)):
            rises += rise
            colour = colours[index % len(colours)]
            top.plot(x, rise, "^", color=colour, markersize=6,
                     label=f"rising, {vdd} V")
            top.plot(x, fall, "v", color=colour, markersize=6, fillstyle="none",
                     label=f"falling, {vdd} V")
            bottom.plot(x, difference, "o", color=colour, markersize=4)
        top.set_ylim(low - 5, high + 5)
        top.set_title(f"TSEL={tsel}: rising {min(rises):.2f} to {max(rises):.2f} C "
                      f"(window {low:g} to {high:g} C)", fontsize=8.5)
        top.grid(alpha=0.3)
        bottom.grid(alpha=0.3)
        bottom.set_ylim(-1.15 * hyst, 1.15 * hyst)
        bottom.set_xticks(list(positions))
        bottom.set_xticklabels(corners, fontsize=8)
        top.tick_params(labelsize=8)
        bottom.tick_params(labelsize=8)
    axes[0, 0].set_ylabel("trip (C)", fontsize=9)
    axes[1, 0].set_ylabel("fall - rise (C)", fontsize=9)
    axes[0, 0].legend(fontsize=7, loc="upper left", ncol=2)
    figure.tight_layout()
    figure.savefig(output, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("report")
    parser.add_argument("--limits", default="signoff/spelter_trip.limits.toml")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        limits = read_limits(args.limits)
        trips = read_trips(args.report, limits)
    except TripError as error:
        print(f"plot_trips: {error}", file=sys.stderr)
        return 1
    for (corner, vdd), values in trips.items():
        print(f"{corner:8s} {vdd} V  " + "  ".join(
            f"t{tsel} rise {rise:6.2f} fall {fall:6.2f}"
            for tsel, (rise, fall, _) in values.items()))
    plot(trips, limits, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
