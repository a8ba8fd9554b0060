"""Figures of the sequencer's routed flow, from the detailed router's log and DRC
report and the timing reports of flow/sta.tcl, one Liberty corner each.

python3 tools/flowreport.py --route-log 5_2_route.log --drc 5_route_drc.rpt \
    --sta slow=sta_slow.log --sta fast=sta_fast.log
"""

import argparse
import re
import sys
from pathlib import Path

SECTIONS = ("checks", "setup", "hold", "antennas")
HEADER = re.compile(r"^== (\w+) ==$")
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)$")
PATH_TYPE = re.compile(r"^Path Type: (max|min)$")
ANTENNA = re.compile(r"^\[INFO ANT-\d+\] Found (\d+) (net|pin) violations\.$")
ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
DRC_ENTRY = "violation type:"


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    return path.read_text(errors="replace").splitlines()


def sections(lines, source):
    """name -> lines under each '== name ==' header of a timing report."""
    found = {}
    current = None
    for line in lines:
        match = HEADER.match(line.strip())
        if match:
            current = match.group(1)
            if current in found:
                raise ReportError(f"{source}: section {current} appears twice")
            found[current] = []
        elif current is not None:
            found[current].append(line)
    missing = [name for name in SECTIONS if name not in found]
    if missing:
        raise ReportError(f"{source}: no section {', '.join(missing)}")
    return found


def worst_slack(lines, path_type, source):
    """Least slack over the paths of a report_checks section."""
    slacks = []
    for line in lines:
        match = PATH_TYPE.match(line.strip())
        if match and match.group(1) != path_type:
            raise ReportError(f"{source}: a {match.group(1)} path in the {path_type} section")
        if "slack" not in line:
            continue
        match = SLACK.match(line.rstrip())
        if not match:
            raise ReportError(f"{source}: unparsed slack line: {line.strip()}")
        value = float(match.group(1))
        if (match.group(2) == "MET") != (value >= 0):
            raise ReportError(f"{source}: slack {value} marked {match.group(2)}")
        slacks.append(value)
    if not slacks:
        raise ReportError(f"{source}: no timed path")
    return min(slacks)


def antennas(lines, source):
    """Violating pins or nets of check_antennas, whichever is more."""
    counts = {}
    for line in lines:
        if not line.strip():
            continue
        match = ANTENNA.match(line.strip())
        if not match:
            raise ReportError(f"{source}: unparsed antenna line: {line.strip()}")
        counts[match.group(2)] = int(match.group(1))
    if set(counts) != {"net", "pin"}:
        raise ReportError(f"{source}: antenna net or pin count missing")
    return max(counts.values())


def timing(path):
    """(worst setup slack, worst hold slack, antenna violations) of one corner."""
    parts = sections(read(path), path)
    unconstrained = [line.strip() for line in parts["checks"] if line.strip()]
    if unconstrained:
        raise ReportError(f"{path}: check_setup: {unconstrained[0]}")
    return (worst_slack(parts["setup"], "max", f"{path} setup"),
            worst_slack(parts["hold"], "min", f"{path} hold"),
            antennas(parts["antennas"], f"{path} antennas"))


def route_violations(log, drc):
    """The detailed router's last count, checked against its DRC report."""
    lines = read(log)
    counts = [int(m.group(1)) for m in map(ROUTE_COUNT.match, (l.strip() for l in lines)) if m]
    if not counts:
        raise ReportError(f"{log}: no violation count of the detailed router")
    if ROUTE_DONE not in (line.strip() for line in lines):
        raise ReportError(f"{log}: detailed routing did not complete")
    entries = 0
    for line in read(drc):
        if not line.strip() or line[0].isspace():
            continue
        if not line.startswith(DRC_ENTRY):
            raise ReportError(f"{drc}: unparsed line: {line.strip()}")
        entries += 1
    if entries != counts[-1]:
        raise ReportError(f"{drc}: {entries} violations against {counts[-1]} in {log}")
    return counts[-1]


def figures(route_log, drc, reports):
    """Figure lines in the bench's order; reports maps slow and fast to a timing report."""
    if set(reports) != {"slow", "fast"}:
        raise ReportError("timing reports for slow and fast are needed")
    result = {}
    antenna = []
    for corner in ("slow", "fast"):
        setup, hold, count = timing(reports[corner])
        result[f"setup_slack_{corner}_ns"] = f"{setup:.4f}"
        result[f"hold_slack_{corner}_ns"] = f"{hold:.4f}"
        antenna.append(count)
    result["route_violations"] = str(route_violations(route_log, drc))
    result["antenna_violations"] = str(max(antenna))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--drc", required=True)
    parser.add_argument("--sta", action="append", required=True, metavar="CORNER=REPORT")
    args = parser.parse_args(argv)
    try:
        reports = dict(item.split("=", 1) for item in args.sta)
        for name, value in figures(args.route_log, args.drc, reports).items():
            print(f"{name} = {value}")
    except (ReportError, ValueError) as error:
        print(f"flowreport: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
