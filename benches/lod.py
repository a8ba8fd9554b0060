"""DC fold of the open-loop core with each device's diffusion lengths as drawn,
against the same netlist at the models' reference geometry (sa, sb and sd
removed). Run by signoff as a command bench from the project's root; prints
"name = value".
"""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import fold  # noqa: E402
import tripsearch as ts  # noqa: E402

STRESS = re.compile(r"\s+(sa|sb|sd)\s*=\s*[^\s]+", re.IGNORECASE)
MOS = re.compile(r"sky130_fd_pr__[np]fet_01v8\b", re.IGNORECASE)


class StressError(Exception):
    """The netlist states no diffusion lengths to compare."""


def logical_lines(text):
    """SPICE lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def stressed_devices(text):
    """MOS instance lines that state sa and sb."""
    found = []
    for line in logical_lines(text):
        if line.lstrip().startswith("*") or not MOS.search(line):
            continue
        keys = {match.group(1).lower() for match in STRESS.finditer(line)}
        if {"sa", "sb"} <= keys:
            found.append(line)
    return found


def reference_netlist(text):
    """The netlist with every sa, sb and sd removed; an error when it has none."""
    if not stressed_devices(text):
        raise StressError("no MOS device in the netlist states sa and sb")
    return "\n".join(STRESS.sub("", line) for line in logical_lines(text)) + "\n"


def env(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"lod: {name} is not set")
    return value


def main():
    header = Path(env("SIGNOFF_HEADER")).resolve()
    netlist = Path(env("SIGNOFF_NETLIST")).resolve()
    vdd = float(env("SIGNOFF_VDD"))
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve() / "lod"
    folder.mkdir(parents=True, exist_ok=True)
    text = netlist.read_text()
    reference = folder / "reference.spice"
    reference.write_text(reference_netlist(text))
    print(f"stressed_devices = {len(stressed_devices(text))}")

    jobs = [(tsel, name, path) for tsel in (0, 1)
            for name, path in (("drawn", netlist), ("reference", reference))]

    def find(job):
        tsel, name, path = job
        return fold.fold_temperature(header, path, tsel, vdd, folder / f"{name}_t{tsel}")

    with ThreadPoolExecutor(max_workers=2) as pool:
        folds = dict(zip([(tsel, name) for tsel, name, _ in jobs], pool.map(find, jobs)))
    for tsel in (0, 1):
        drawn = folds[tsel, "drawn"]
        plain = folds[tsel, "reference"]
        print(f"fold_t{tsel}_c = {drawn:.3f}")
        print(f"fold_reference_t{tsel}_c = {plain:.3f}")
        print(f"shift_t{tsel}_c = {ts.abs_diff(drawn, plain):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ts.SimError, fold.FoldError, StressError, OSError) as error:
        print(f"lod: {error}", file=sys.stderr)
        sys.exit(1)
