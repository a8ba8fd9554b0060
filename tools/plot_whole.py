"""Plot the whole circuit's OVT, VALID, VB and VH from a run of benches/whole.sp
or benches/power.sp.

usage: python3 tools/plot_whole.py RUN_FOLDER [RUN_FOLDER ...] -o doc/whole.png
Each folder holds the whole_trace.txt that the deck writes; the folder's name labels it.
"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import periods  # noqa: E402
import wholecircuit as wc  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", nargs="+")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--title", default="")
    args = parser.parse_args()

    figure, axes = plt.subplots(len(args.runs), 1, figsize=(7, 2.2 * len(args.runs)),
                                sharex=True, squeeze=False)
    for axis, run in zip(axes[:, 0], args.runs):
        times, s = periods.read(Path(run) / "whole_trace.txt", wc.WHOLE_TRACE)
        ovt, valid, vb, vh = s["ovt"], s["valid"], s["vb"], s["vh"]
        us = times * 1e6
        axis.plot(us, vb, label="VB", linewidth=0.8)
        axis.plot(us, vh, label="VH", linewidth=0.8)
        axis.plot(us, ovt, label="OVT", linewidth=1.2)
        axis.plot(us, valid, label="VALID", linewidth=1.0, linestyle="--")
        axis.set_ylabel("V")
        axis.set_title(Path(run).name, fontsize=9)
        axis.legend(fontsize=7, loc="upper left", ncol=4)
        axis.grid(alpha=0.3)
    axes[-1, 0].set_xlabel("time (us)")
    if args.title:
        figure.suptitle(args.title, fontsize=10)
    figure.tight_layout()
    figure.savefig(args.output, dpi=90)


if __name__ == "__main__":
    main()
