"""Trip-temperature search over short ngspice transients.

A probe is any callable T -> bool (True = hot). Rising trip: the run starts cold and
turns hot above the trip. Falling trip: the run starts hot and cools back below it.
Both searches take the cold end as lo and the hot end as hi.
"""

import math
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

CLOCK_HZ = 32768.0
CYCLES = 8
CLOCK_PERIOD = 1.0 / CLOCK_HZ
PERIOD = CYCLES / CLOCK_HZ  # 244.14 us
HIGH_FRACTION = 0.9
LOW_FRACTION = 0.1


class TraceError(Exception):
    """A trace is missing, garbled, or gives no clean decision."""


class SimError(Exception):
    """ngspice failed or its log reports an error."""


class BracketError(Exception):
    """A search bracket does not hold the trip, or the run budget is spent."""

    def __init__(self, message, runs=()):
        super().__init__(message)
        self.runs = list(runs)


# traces

def read_trace(path, columns=1):
    """Read a wrdata file: time value [time value ...] per line.

    Returns (times, values) for columns=1, else (times, [values, ...]).
    """
    if columns < 1:
        raise ValueError(f"columns must be >= 1, got {columns}")
    path = Path(path)
    if not path.is_file():
        raise TraceError(f"{path}: no such trace")
    fields_per_line = 2 * columns
    width = None
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) < fields_per_line:
                raise TraceError(f"{path}:{number}: short line, {len(fields)} of "
                                 f"{fields_per_line} fields")
            if width is None:
                width = len(fields)
            if len(fields) != width:
                raise TraceError(f"{path}:{number}: {len(fields)} fields after "
                                 f"{width} on the first line")
            try:
                row = [float(field) for field in fields[:fields_per_line]]
            except ValueError:
                raise TraceError(f"{path}:{number}: not a number: {line.strip()!r}")
            if not all(math.isfinite(x) for x in row):
                raise TraceError(f"{path}:{number}: NaN or infinity")
            rows.append(row)
    if len(rows) < 2:
        raise TraceError(f"{path}: {len(rows)} points, need at least 2")
    data = np.array(rows)
    times = data[:, 0]
    # wrdata repeats the scale before every vector
    for k in range(1, columns):
        if not np.array_equal(data[:, 2 * k], times):
            raise TraceError(f"{path}: time column {k + 1} differs from the first")
    steps = np.diff(times)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0)) + 1
        raise TraceError(f"{path}: time not strictly increasing at point {index + 1} "
                         f"(t = {times[index]:.6g})")
    signals = [data[:, 2 * k + 1] for k in range(columns)]
    if columns == 1:
        return times, signals[0]
    return times, signals


def load_instants(t_first, period, count):
    """OVT load instants: t_first is the CLK falling edge in the first cycle 0."""
    if period <= 0 or count < 0:
        raise ValueError(f"period {period} and count {count} must be positive")
    return [t_first + k * period for k in range(count)]


def decisions(times, values, instants, vdd, at_half=False):
    """Hot (True) or cold (False) at each instant, from the interpolated level.
    A level between the two fractions (the comparator still switching at the
    load) raises, or with at_half is read against vdd/2, as a flip-flop would."""
    if vdd <= 0:
        raise ValueError(f"vdd must be positive, got {vdd}")
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    result = []
    for instant in instants:
        if not times[0] <= instant <= times[-1]:
            raise TraceError(f"load instant {instant:.6g} s outside the trace "
                             f"[{times[0]:.6g}, {times[-1]:.6g}]")
        level = float(np.interp(instant, times, values))
        if level > HIGH_FRACTION * vdd:
            result.append(True)
        elif level < LOW_FRACTION * vdd:
            result.append(False)
        elif at_half:
            result.append(level > 0.5 * vdd)
        else:
            raise TraceError(f"CMP at {level:.3f} V at {instant:.6g} s: neither high "
                             f"nor low (vdd {vdd} V)")
    return result


def settled(decs):
    """The last decision, once the last two agree."""
    decs = list(decs)
    if len(decs) < 2:
        raise TraceError(f"{len(decs)} decisions, need at least 2")
    if decs[-1] != decs[-2]:
        raise TraceError(f"not settled: last decisions {decs[-2]} then {decs[-1]}")
    return decs[-1]


def recovery_periods(load_times, decs, t_start, period):
    """Periods from t_start to the first load instant at or after it that reads cold."""
    if len(load_times) != len(decs):
        raise ValueError(f"{len(load_times)} instants against {len(decs)} decisions")
    for instant, hot in zip(load_times, decs):
        if instant >= t_start and not hot:
            return (instant - t_start) / period
    raise TraceError("CMP never read cold after the start: no recovery")


# ngspice

LOG_PHRASES = ("fatal", "singular matrix", "timestep too small", "simulation interrupted")


def log_errors(text):
    """Lines of an ngspice log that report a failure."""
    found = []
    for line in text.splitlines():
        lower = line.strip().lower()
        if lower.startswith("error") or any(phrase in lower for phrase in LOG_PHRASES):
            found.append(line.strip())
    return found


def run_ngspice(deck, folder):
    """Run `ngspice -b deck -o log` in folder; return the log text or raise SimError.

    No timeout: run time is bounded by the benches' run counts.
    """
    folder = Path(folder)
    deck = Path(deck)
    if not (folder / deck).is_file():
        raise SimError(f"{folder / deck}: no such deck")
    log = folder / (deck.stem + ".log")
    if log.exists():
        log.unlink()
    try:
        process = subprocess.run(["ngspice", "-b", str(deck), "-o", log.name],
                                 cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise SimError(f"cannot start ngspice: {error}")
    if not log.is_file():
        raise SimError(f"{deck}: no log written (exit {process.returncode})\n"
                       f"{process.stderr.strip()}")
    text = log.read_text(errors="replace")
    if process.returncode != 0:
        raise SimError(f"{deck}: ngspice exit {process.returncode}\n"
                       + "\n".join(log_errors(text + process.stderr)))
    errors = log_errors(text + "\n" + process.stdout + "\n" + process.stderr)
    if errors:
        raise SimError(f"{deck}: " + "\n".join(errors))
    return text


# searches

def _probe(probe, temperature, runs):
    hot = probe(temperature)
    if not isinstance(hot, (bool, np.bool_)):
        raise TypeError(f"probe({temperature}) gave {hot!r}, not a bool")
    runs.append((temperature, bool(hot)))
    return bool(hot)


def _search(probe, lo, hi, resolution, max_runs, runs, what):
    if runs is None:
        runs = []
    if not (math.isfinite(lo) and math.isfinite(hi) and lo < hi):
        raise ValueError(f"bracket [{lo}, {hi}] must be finite with lo < hi")
    if resolution <= 0:
        raise ValueError(f"resolution must be positive, got {resolution}")
    if max_runs < 2:
        raise ValueError(f"max_runs must be >= 2, got {max_runs}")
    start = len(runs)
    cold_at_lo = not _probe(probe, lo, runs)
    hot_at_hi = _probe(probe, hi, runs)
    if not (cold_at_lo and hot_at_hi):
        misses = []
        if not cold_at_lo:
            misses.append(f"hot at lo = {lo} C")
        if not hot_at_hi:
            misses.append(f"cold at hi = {hi} C")
        raise BracketError(f"{what} not in [{lo}, {hi}]: " + ", ".join(misses), runs)
    while hi - lo > resolution:
        if len(runs) - start >= max_runs:
            raise BracketError(f"{what}: {max_runs} runs spent with [{lo}, {hi}] "
                               f"wider than {resolution} C", runs)
        middle = 0.5 * (lo + hi)
        if _probe(probe, middle, runs):
            hi = middle
        else:
            lo = middle
    return 0.5 * (lo + hi)


def bisect(probe, lo, hi, resolution=0.5, max_runs=12, runs=None):
    """Rising trip: probe started cold, cold at lo and hot at hi.

    Halves until hi - lo <= resolution and returns the middle. Every (T, hot) run is
    appended to runs when a list is given; max_runs counts both end checks.
    """
    return _search(probe, lo, hi, resolution, max_runs, runs, "rising trip")


def bisect_falling(probe, lo, hi, resolution=0.5, max_runs=12, runs=None):
    """Falling trip: probe started hot, cooled back (False) at lo, still hot at hi.

    The falling trip lies at or below the rising one, so hi = rising trip is a
    natural upper end.
    """
    return _search(probe, lo, hi, resolution, max_runs, runs, "falling trip")


def widen(probe, lo, hi, step, max_steps, runs=None, bounds=None):
    """Check both ends and move a missing end outward by step, up to max_steps each.

    bounds = (lowest, highest): an end moves no further out than these (the last step
    is cut short to land on one), and a bound that still misses ends the search.
    """
    if runs is None:
        runs = []
    if not lo < hi or step <= 0 or max_steps < 0:
        raise ValueError(f"need lo < hi, step > 0, max_steps >= 0: {lo}, {hi}, "
                         f"{step}, {max_steps}")
    lowest, highest = bounds if bounds is not None else (-math.inf, math.inf)
    if not lowest <= lo < hi <= highest:
        raise ValueError(f"[{lo}, {hi}] is not inside the bounds [{lowest}, {highest}]")
    for _ in range(max_steps + 1):
        if not _probe(probe, lo, runs):
            break
        if lo <= lowest:
            raise BracketError(f"still hot at lo = {lo} C, the lowest bound", runs)
        lo = max(lo - step, lowest)
    else:
        raise BracketError(f"still hot at lo = {lo + step} C after {max_steps} steps",
                           runs)
    for _ in range(max_steps + 1):
        if _probe(probe, hi, runs):
            break
        if hi >= highest:
            raise BracketError(f"still cold at hi = {hi} C, the highest bound", runs)
        hi = min(hi + step, highest)
    else:
        raise BracketError(f"still cold at hi = {hi - step} C after {max_steps} steps",
                           runs)
    return lo, hi


def scan(probe, temperatures, workers, runs=None):
    """Run probe at every temperature at once (a thread each, up to workers) and
    return the rising trip: the middle between the highest cold point and the lowest
    hot one above it. The temperatures must ascend. A scan that is cold or hot at
    every point, or cold above a hot point, raises BracketError with its runs."""
    if runs is None:
        runs = []
    points = [float(t) for t in temperatures]
    if len(points) < 2 or any(b <= a for a, b in zip(points, points[1:])):
        raise ValueError(f"scan needs at least two ascending temperatures: {points}")
    if workers < 1:
        raise ValueError(f"workers must be at least 1, got {workers}")
    done = []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        hots = list(pool.map(lambda t: _probe(probe, t, done), points))
    runs.extend(sorted(done))
    if not any(hots):
        raise BracketError(f"rising trip: cold at every point up to {points[-1]} C", runs)
    if all(hots):
        raise BracketError(f"rising trip: hot at every point from {points[0]} C", runs)
    first_hot = hots.index(True)
    if not all(hots[first_hot:]):
        raise BracketError("rising trip: cold above a hot point: "
                           + ", ".join(f"{t} C {'hot' if h else 'cold'}"
                                       for t, h in zip(points, hots)), runs)
    return 0.5 * (points[first_hot - 1] + points[first_hot])


class Recorder:
    """A probe that keeps every run and answers a repeated temperature from memory."""

    def __init__(self, probe):
        self.probe = probe
        self.runs = []
        self.memory = {}

    def __call__(self, temperature):
        if temperature not in self.memory:
            hot = self.probe(temperature)
            self.runs.append((temperature, hot))
            self.memory[temperature] = hot
        return self.memory[temperature]


# figures

def abs_diff(a, b):
    """Magnitude of a difference (hysteresis, supply shift, model error)."""
    value = abs(float(a) - float(b))
    if math.isnan(value):
        raise ValueError(f"abs_diff of {a} and {b} is not a number")
    return value


def worst(values, limit_lo=None, limit_hi=None):
    """The value nearest to leaving [limit_lo, limit_hi], or furthest outside it."""
    values = [float(v) for v in values]
    if not values:
        raise ValueError("worst of no values")
    if limit_lo is None and limit_hi is None:
        raise ValueError("worst needs at least one limit")
    if any(math.isnan(v) for v in values):
        raise ValueError(f"worst of values with NaN: {values}")

    def margin(value):
        margins = []
        if limit_lo is not None:
            margins.append(value - limit_lo)
        if limit_hi is not None:
            margins.append(limit_hi - value)
        return min(margins)

    return min(values, key=margin)
