"""The sequencer's periods in a whole-circuit trace, from the first VALID load to
the trace's end: a run in which the sequencer slipped gives no figure.

rtl/seq.sv runs periods of 8 clock cycles: RESET in cycle 0, CLEAR in cycles 1
to 6, SAMPLE in cycle 7; VALID rises on the falling clock edge half a cycle
into the cycle 0 that follows the first sample.

    python3 tools/periods.py TRACE --names valid,reset,sample,clear[,samplep,clearp] \\
        --vdd 1.8 [--periods 2]
"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import modelfit as mf  # noqa: E402
import tripsearch as ts  # noqa: E402

CYCLE = 1.0 / 32768.0
CYCLES = 8
SLIP = 0.25  # cycles either way on every edge's place and every pulse's length
OVERLAP = 2e-9  # s: strobes that change on the same clock edge may cross this far apart
CLEAR_MIN = 4.5  # cycles of CLEAR in a period, of 6
REQUIRED = ("valid", "reset", "sample", "clear")


def read(path, names):
    """A wrdata trace whose vectors are names, in order: (times, {name: values})."""
    names = list(names)
    if not names or len(set(names)) != len(names):
        raise ValueError(f"names must be distinct and at least one: {names}")
    times, values = ts.read_trace(path, len(names))
    if len(names) == 1:
        values = [values]
    # read_trace checks that every line is as wide as the first, not how wide
    with open(path) as handle:
        width = next((len(line.split()) for line in handle if line.split()), 0)
    if width != 2 * len(names):
        raise ts.TraceError(f"{path}: {width} columns, expected {2 * len(names)} for "
                            f"{', '.join(names)}")
    return times, dict(zip(names, values))


def highs(times, values, level, name):
    """(start, end) of each stretch above level; one still high at either end of
    the trace starts or ends there."""
    ups = mf.crossings(times, values, level, rising=True)
    downs = mf.crossings(times, values, level, rising=False)
    if values[0] > level:
        ups = [times[0]] + ups
    if len(downs) < len(ups):
        downs = downs + [times[-1]]
    edges = [t for pair in zip(ups, downs) for t in pair]
    if len(ups) != len(downs) or any(b < a for a, b in zip(edges, edges[1:])):
        raise ts.TraceError(f"{name}'s crossings of {level:.3f} V out of order")
    return list(zip(ups, downs))


def inside(stretches, lo, hi):
    """Stretches cut to [lo, hi], those of no length dropped."""
    cut = [(max(a, lo), min(b, hi)) for a, b in stretches]
    return [(a, b) for a, b in cut if b > a]


def longest_together(one, other, lo, hi):
    """Longest time two signals' stretches are high together inside [lo, hi]."""
    both = [(max(a, c), min(b, d)) for a, b in inside(one, lo, hi) for c, d in other]
    return max([b - a for a, b in both if b > a], default=0.0)


def first_after(instants, t):
    return next((x for x in instants if x > t), None)


def us(t):
    return f"{t * 1e6:.3f} us"


def period(start, edges):
    """Check the period from the RESET rise at start; return the RESET rise that
    ends it. edges holds each signal's rises and falls, or its high stretches."""
    def cycles(t):
        return (t - start) / CYCLE

    # the next rise 8 cycles on: so exactly one RESET rise in the period
    end = first_after(edges["reset_rises"], start)
    if end is None:
        raise ts.TraceError("no RESET rise after it")
    if abs(cycles(end) - CYCLES) > SLIP:
        raise ts.TraceError(f"the next RESET rise {cycles(end):.3f} cycles on, "
                            f"not {CYCLES}")
    fall = first_after(edges["reset_falls"], start)
    if fall is None or abs(cycles(fall) - 1.0) > SLIP:
        raise ts.TraceError("RESET high " + ("to the end" if fall is None else
                                             f"{cycles(fall):.3f} cycles") + ", not 1")

    rose = [t for t in edges["sample_rises"] if start <= t < end]
    if len(rose) != 1:
        raise ts.TraceError(f"SAMPLE rose {len(rose)} times, not once")
    at = rose[0]
    if abs(cycles(at) - (CYCLES - 1)) > SLIP:
        raise ts.TraceError(f"SAMPLE rose {cycles(at):.3f} cycles on, not {CYCLES - 1}")
    fell = first_after(edges["sample_falls"], at)
    if fell is None or abs((fell - at) / CYCLE - 1.0) > SLIP:
        raise ts.TraceError("SAMPLE high " + ("to the end" if fell is None else
                                              f"{(fell - at) / CYCLE:.3f} cycles") +
                            ", not 1")
    # over the period and the RESET pulse that ends it, where SAMPLE falls
    both = longest_together(edges["sample"], edges["reset"], start, end + CYCLE)
    if both > OVERLAP:
        raise ts.TraceError(f"SAMPLE and RESET high together for {both * 1e9:.1f} ns")

    cleared = inside(edges["clear"], start, end)
    total = sum(b - a for a, b in cleared) / CYCLE
    if total < CLEAR_MIN:
        raise ts.TraceError(f"CLEAR high {total:.3f} cycles in all, less than {CLEAR_MIN}")
    # CLEAR falls on the clock edge that SAMPLE rises on, the same instant in a
    # co-simulated sequencer and after it by a gate in the transistor one
    if cleared[-1][1] > at + OVERLAP:
        raise ts.TraceError(f"CLEAR's last fall at {us(cleared[-1][1])}, after "
                            f"SAMPLE's rise at {us(at)}")
    # so CLEAR is high with SAMPLE for at most OVERLAP too
    both = longest_together(edges["clear"], edges["reset"], start, end)
    if both > OVERLAP:
        raise ts.TraceError(f"CLEAR and RESET high together for {both * 1e9:.1f} ns")

    # the front end's AND of SAMPLE and not CLEARP keeps these strictly apart
    if "clearp" in edges:
        rose = [t for t in edges["samplep_rises"] if start <= t < end]
        cleared = inside(edges["clearp"], start, end)
        if not rose or not cleared:
            raise ts.TraceError(f"SAMPLEP rose {len(rose)} times and CLEARP was high "
                                f"{len(cleared)} times")
        if not cleared[-1][1] < rose[0]:
            raise ts.TraceError(f"CLEARP's last fall at {us(cleared[-1][1])}, not "
                                f"before SAMPLEP's rise at {us(rose[0])}")
    return end


def check(times, signals, vdd, periods=2, where=None):
    """Every whole period from the RESET rise before VALID's first rise to the end
    of the trace in order, else ts.TraceError (its message led by where, the run's
    folder, when given). Returns the first VALID rise, the RESET rises that start
    and end the checked periods, and their count."""
    try:
        return check_periods(times, signals, vdd, periods)
    except ts.TraceError as error:
        if where is None:
            raise
        raise ts.TraceError(f"{where}: {error}") from None


def check_periods(times, signals, vdd, periods):
    if vdd <= 0 or periods < 1:
        raise ValueError(f"need vdd > 0 and periods >= 1, got {vdd} and {periods}")
    missing = [name for name in REQUIRED if name not in signals]
    if missing or ("samplep" in signals) != ("clearp" in signals):
        raise ValueError(f"signals need {', '.join(REQUIRED)} and samplep with clearp, "
                         f"got {', '.join(signals)}")
    level = 0.5 * vdd

    def rises(name):
        return mf.crossings(times, signals[name], level, rising=True)

    def falls(name):
        return mf.crossings(times, signals[name], level, rising=False)

    valid = rises("valid")
    if not valid:
        raise ts.TraceError("VALID never rose")
    tv = valid[0]
    late = first_after(falls("valid"), tv)
    if late is not None:
        raise ts.TraceError(f"VALID fell at {us(late)} after rising at {us(tv)}")

    reset_rises = rises("reset")
    before = [r for r in reset_rises if tv - 0.75 * CYCLE <= r <= tv - 0.25 * CYCLE]
    if not before:
        raise ts.TraceError(f"no RESET rise 0.25 to 0.75 cycle before VALID's first "
                            f"rise at {us(tv)}")
    r0 = before[0]
    # a whole period k reaches r0 + 8k + 1 cycles: the RESET pulse ending it is seen
    whole = int(((times[-1] - r0) / CYCLE - 1.0) // CYCLES)
    if whole < periods:
        raise ts.TraceError(f"{max(whole, 0)} whole periods after the RESET rise at "
                            f"{us(r0)}, need {periods}")

    edges = {"reset_rises": reset_rises, "reset_falls": falls("reset"),
             "sample_rises": rises("sample"), "sample_falls": falls("sample")}
    for name in ("reset", "sample", "clear", "clearp"):
        if name in signals:
            edges[name] = highs(times, signals[name], level, name.upper())
    if "samplep" in signals:
        edges["samplep_rises"] = rises("samplep")
    resets = [r0]
    for k in range(1, whole + 1):
        try:
            resets.append(period(resets[-1], edges))
        except ts.TraceError as error:
            raise ts.TraceError(f"period {k} from the RESET rise at {us(resets[-1])}: "
                                f"{error}") from None
    return {"valid_at": float(tv), "resets": [float(r) for r in resets], "periods": whole}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the sequencer's periods in a "
                                     "whole-circuit wrdata trace.")
    parser.add_argument("trace")
    parser.add_argument("--names", required=True,
                        help="the trace's vectors in order, e.g. valid,reset,sample,clear")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--periods", type=int, default=2,
                        help="whole periods the trace must hold after VALID")
    args = parser.parse_args(argv)
    names = args.names.split(",")
    if any(name not in names for name in REQUIRED) or \
            ("samplep" in names) != ("clearp" in names):
        parser.error(f"--names needs {', '.join(REQUIRED)}, and samplep with clearp")
    if args.vdd <= 0 or args.periods < 1:
        parser.error("--vdd must be positive and --periods at least 1")
    try:
        times, signals = read(args.trace, names)
        result = check(times, signals, args.vdd, args.periods)
    except ts.TraceError as error:
        print(f"periods: {error}", file=sys.stderr)
        return 1
    print(f"periods: {result['periods']} checked from RESET at "
          f"{result['resets'][0] * 1e6:.3f} us")
    return 0


if __name__ == "__main__":
    sys.exit(main())
