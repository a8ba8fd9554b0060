"""DC fold of the open-loop core: the temperature at which the on-state of the
beta multiplier vanishes.

VG is forced and swept down from the on-state with RESETB high; the fold of
one sweep is the largest vb - vg on the upper branch (modelfit.fold_point).
Above the fold temperature that largest gap is negative: no on-state is left.
A coarse temperature grid brackets the crossing, a fine one inside the bracket
finds it by linear interpolation.
"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np  # noqa: E402

import modelfit as mf  # noqa: E402
import tripsearch as ts  # noqa: E402

COARSE_STEP = 4.0
FINE_STEP = 0.25
GATE_TOP = 0.95
GATE_BOTTOM = 0.30
COARSE_GATE_STEP = 0.01
FINE_GATE_STEP = 0.002
# the fine sweeps span this much either side of the coarse fold's gate voltage
FINE_GATE_SPAN = 0.05
# search ranges by tsel, wider than the trip windows
RANGES = {0: (40.0, 120.0), 1: (60.0, 152.0)}


class FoldError(Exception):
    """No fold in the range, or a sweep that can't be read."""


def deck(header, netlist, tsel, vdd, temps, gates, stem):
    """One deck: a gate sweep at each temperature, written to STEM_INDEX.txt."""
    lines = [
        "open-loop core: dc fold",
        f".include {header}",
        f".include {netlist}",
        f"vdd vdd 0 {vdd}",
        f"vrb resetb 0 {vdd}",
        f"vts tsel 0 {vdd * tsel}",
        f"vg vg 0 {gates[0]:.4f}",
        "xc vdd 0 resetb tsel vb vg ctscore",
        "* the beta multiplier alone is bistable: start on its on-state",
        f".nodeset v(vb)=0.8 v(xc.va)=0.35 v(xc.pg)={vdd - 0.6:.3f}",
        ".control",
        "set num_threads=1",
        "save v(vb)",
    ]
    for index, temp in enumerate(temps):
        lines += [f"option temp={temp:.4f}",
                  f"dc vg {gates[0]:.4f} {gates[1]:.4f} {-gates[2]:.4f}",
                  f"wrdata {stem}_{index}.txt v(vb)",
                  "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def sweeps(header, netlist, tsel, vdd, temps, gates, folder, stem):
    """(vg, vb) of one gate sweep at each temperature, gates = (top, bottom, step)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = f"{stem}.sp"
    (folder / name).write_text(deck(header, netlist, tsel, vdd, temps, gates, stem))
    log = ts.run_ngspice(name, folder)
    for temp in temps:
        if f"Doing analysis at TEMP = {temp:.6f}" not in log:
            raise FoldError(f"{folder / name}: log does not show the analysis at {temp} C")
    found = []
    for index, _ in enumerate(temps):
        try:
            vg, (vb,) = mf.read_columns(folder / f"{stem}_{index}.txt", 1)
        except mf.FitError as error:
            raise FoldError(str(error))
        found.append((vg, vb))
    return found


def window_peak(vg, vb):
    """Largest vb - vg of a sweep that brackets the fold, refined by a parabola;
    an error when the largest point sits at either end of the window."""
    gap = vb - vg
    j = int(gap.argmax())
    if j == 0 or j == len(gap) - 1:
        raise FoldError(f"the fold lies outside the gate window {vg[0]:.3f} to {vg[-1]:.3f} V")
    a, b, c = np.polyfit(vg[j - 1:j + 2], gap[j - 1:j + 2], 2)
    if a >= 0.0:
        raise FoldError(f"no peak of vb - vg near vg = {vg[j]:.3f} V")
    v_star = -b / (2.0 * a)
    return float(v_star), float(np.polyval([a, b, c], v_star))


def crossing(temps, values):
    """First fall of the gap through zero; a missing value counts as no
    on-state. None when the gap never falls through zero."""
    for (t1, g1), (t2, g2) in zip(zip(temps, values), zip(temps[1:], values[1:])):
        if g1 is None or g1 <= 0.0:
            continue
        if g2 is None:
            return (t1, t2, None)
        if g2 <= 0.0:
            return (t1, t2, t1 + (t2 - t1) * g1 / (g1 - g2))
    return None


def fold_temperature(header, netlist, tsel, vdd, folder, lo=None, hi=None):
    """Fold temperature in C, to about 0.01 C, searched over RANGES[tsel] unless
    lo and hi are given."""
    if lo is None or hi is None:
        lo, hi = RANGES[tsel]
    if hi <= lo:
        raise FoldError(f"empty range {lo} to {hi} C")
    count = int(round((hi - lo) / COARSE_STEP)) + 1
    temps = [lo + COARSE_STEP * k for k in range(count)]
    coarse = sweeps(header, netlist, tsel, vdd, temps,
                    (GATE_TOP, GATE_BOTTOM, COARSE_GATE_STEP), folder, f"coarse_t{tsel}")
    points = [mf.fold_point(vg, vb) for vg, vb in coarse]
    values = [None if point is None else point[1] for point in points]
    if values[0] is None or values[0] <= 0.0:
        raise FoldError(f"TSEL={tsel}: no on-state at {lo} C, the fold lies below the range")
    found = crossing(temps, values)
    if found is None:
        raise FoldError(f"TSEL={tsel}: on-state up to {hi} C, the fold lies above the range")
    t1, t2, _ = found
    v_star = points[temps.index(t1)][0]
    count = int(round((t2 - t1) / FINE_STEP)) + 1
    temps = [t1 + FINE_STEP * k for k in range(count)]
    gates = (v_star + FINE_GATE_SPAN, v_star - FINE_GATE_SPAN, FINE_GATE_STEP)
    fine = sweeps(header, netlist, tsel, vdd, temps, gates, folder, f"fine_t{tsel}")
    values = [window_peak(vg, vb)[1] for vg, vb in fine]
    found = crossing(temps, values)
    if found is None or found[2] is None:
        raise FoldError(f"TSEL={tsel}: the fine sweep from {t1} to {t2} C "
                        "shows no clean crossing")
    return found[2]


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("header")
    parser.add_argument("netlist")
    parser.add_argument("--tsel", type=int, choices=(0, 1), nargs="+", default=[0, 1])
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--folder", type=Path, default=Path("build/fold"))
    parser.add_argument("--lo", type=float)
    parser.add_argument("--hi", type=float)
    args = parser.parse_args()
    for tsel in args.tsel:
        temp = fold_temperature(Path(args.header).resolve(), Path(args.netlist).resolve(),
                                tsel, args.vdd, args.folder, args.lo, args.hi)
        print(f"fold_t{tsel}_c = {temp:.3f}")


if __name__ == "__main__":
    main()
