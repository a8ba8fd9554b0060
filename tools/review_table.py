"""Figures of a command bench's runs, one row a run folder, from their command.log.

python3 tools/review_table.py build/review/d3_fall_mc/spec/fall_mc \
    --figures rise_t0_c fall_t0_c hyst_t0_c --within hyst_t0_c=1
"""

import argparse
import math
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


def read_figures(log):
    """name -> value for every "name = number" line of a log."""
    found = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        if math.isfinite(value):
            found[match.group(1)] = value
    return found


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def collect(folder):
    runs = sorted((p for p in Path(folder).iterdir() if (p / "command.log").is_file()),
                  key=lambda p: natural(p.name))
    if not runs:
        raise SystemExit(f"review_table: no run folder with a command.log in {folder}")
    return [(run.name, read_figures(run / "command.log")) for run in runs]


def within(rows, name, limit):
    """(runs at or under limit, runs with the figure, largest value, runs without)."""
    values = [figures[name] for _, figures in rows if name in figures]
    missing = [run for run, figures in rows if name not in figures]
    if not values:
        return 0, 0, math.nan, missing
    return sum(v <= limit for v in values), len(values), max(values), missing


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder")
    parser.add_argument("--figures", nargs="+", required=True)
    parser.add_argument("--within", nargs="*", default=[], metavar="NAME=LIMIT")
    args = parser.parse_args()
    rows = collect(args.folder)
    print("| run | " + " | ".join(args.figures) + " |")
    print("|---" * (len(args.figures) + 1) + "|")
    for run, figures in rows:
        cells = [f"{figures[n]:g}" if n in figures else "-" for n in args.figures]
        print(f"| {run} | " + " | ".join(cells) + " |")
    for item in args.within:
        name, _, limit = item.partition("=")
        passed, count, largest, missing = within(rows, name, float(limit))
        print(f"{name}: {passed} of {count} at or under {limit}, largest {largest:g}"
              + (f"; no figure from {', '.join(missing)}" if missing else ""))


if __name__ == "__main__":
    sys.exit(main())
