"""Trip searches over short transients of the front end or of the whole circuit.

Run by signoff as a command bench from the project's root; prints "name = value".
"""

import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import periods  # noqa: E402
import tripsearch as ts  # noqa: E402
import wholecircuit as wc  # noqa: E402

CYCLE = ts.CLOCK_PERIOD
PERIOD = ts.PERIOD
EDGE = 10e-9
SOURCE_OHMS = "10k"
WINDOW = {0: (60.0, 90.0), 1: (85.0, 115.0)}
MC_CENTRE = {0: 77.0, 1: 100.0}
# the specification's temperature range: a rising search widens to its ends
RANGE = (-20.0, 125.0)
# whole-circuit scan around the front end's trip, run at once: 0.5 C apart
WHOLE_SCAN = (-0.75, -0.25, 0.25, 0.75)
# two at a time for each TSEL: four ngspice beside signoff's other jobs
SCAN_WORKERS = 2
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
# the core's levels are read this long before SAMPLE's closing edge
BEFORE_SAMPLE_EDGE = 0.2e-6
# core nodes that set the drain-source voltages of m1 to m6
CORE_NODES = ("vb", "pg", "va", "vc", "vd")
# the whole circuit's trace: OVT, VALID and the sequencer's nets
WHOLE_NAMES = ["ovt", "valid"] + wc.SEQUENCER_NAMES


def env(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"trip: {name} is not set")
    return value


class Bench:
    def __init__(self, whole=False, prefix="run", cycles=ts.CYCLES, netlist=None,
                 lenient=False):
        """cycles: clock cycles a reset period (RESET in the first, SAMPLE in the
        last); netlist: cells in place of $SIGNOFF_NETLIST; lenient: a load that
        catches CMP mid-swing reads it against vdd/2."""
        self.header = Path(env("SIGNOFF_HEADER")).resolve()
        self.netlist = Path(netlist or env("SIGNOFF_NETLIST")).resolve()
        if not self.netlist.is_file() or self.netlist.stat().st_size == 0:
            raise SystemExit(f"trip: netlist {self.netlist} missing or empty")
        self.folder = Path(env("SIGNOFF_DIR")).resolve()
        self.whole = whole
        self.prefix = prefix
        self.count = 0
        if int(cycles) != cycles or cycles < 3:
            raise ValueError(f"a period needs at least 3 whole cycles, got {cycles}")
        if whole and cycles != ts.CYCLES:
            raise ValueError("the whole circuit's period is the sequencer's")
        self.lenient = lenient
        self.cycles = int(cycles)
        self.period = PERIOD if cycles == ts.CYCLES else cycles * CYCLE

    def preamble(self, title, temp, vdd, tsel, tsel_node):
        return (f"trip probe, {title}\n"
                f".include {self.header}\n"
                f".include {self.netlist}\n"
                f".include {ROOT / 'top' / 'spelter_trip.spice'}\n"
                f".temp {temp}\n"
                f"vdd vdd 0 {vdd}\n"
                f"vtsel tselsrc 0 {vdd * tsel}\n"
                f"rtsel tselsrc {tsel_node} {SOURCE_OHMS}\n")

    def pulse(self, name, node, vdd, delay, width, period):
        return (f"v{name} {name}src 0 pulse(0 {vdd} {delay:.6e} {EDGE} {EDGE} "
                f"{width - EDGE:.6e} {period:.6e})\n"
                f"r{name} {name}src {node} {SOURCE_OHMS}\n")

    def deck_front(self, temp, vdd, tsel, start, loads=4, nodes=False, held=None,
                   waves=False):
        """Front end driven as the sequencer drives it; cycle 0 at t = 0 (cold or hot
        start) or at 7 cycles with the core collapsed (recovery start). With nodes,
        the core's inner nodes go to nodes.txt as well. Start "held" presets only
        the held voltage and CMP, from held = (volts, hot); with waves, vb and vh
        go to waves.txt."""
        cycles = self.cycles
        if start == "recover":
            if cycles != ts.CYCLES:
                raise ValueError("the recovery start is laid out for 8 cycles")
            reset_at, sample_at, stop_cycles = 7 * CYCLE, 6 * CYCLE, 24
            first_load = 7.5 * CYCLE
            ic = ".ic v(vb)=0 v(vh)=0 v(cmp)={vdd}\n".format(vdd=vdd)
        else:
            reset_at, sample_at = 0.0, (cycles - 1) * CYCLE
            stop_cycles = cycles * loads + 1
            first_load = (cycles + 0.5) * CYCLE
            if start == "cold":
                ic = ".ic v(vh)={h} v(cmp)=0\n".format(h=0.5 * vdd)
            elif start == "hot":
                ic = ".ic v(vb)=0 v(vh)=0 v(cmp)={vdd}\n".format(vdd=vdd)
            elif start == "held":
                volts, hot = held if held is not None else (None, None)
                if volts is None or not 0.0 <= volts <= vdd or hot not in (0, 1):
                    raise ValueError(f"held start needs (0 to vdd, hot), got {held}")
                ic = f".ic v(vh)={volts} v(cmp)={vdd if hot else 0}\n"
            else:
                raise ValueError(f"unknown start {start!r}")
        probes = [core_node(name) for name in CORE_NODES] if nodes else []
        saved = " ".join(f"v({name})" for name in probes)
        text = (
            self.preamble("front end", temp, vdd, tsel, "tsel_q")
            + self.pulse("reset", "reset", vdd, reset_at, CYCLE, self.period)
            + self.pulse("sample", "sample", vdd, sample_at, CYCLE, self.period)
            + self.pulse("clear", "clear", vdd, (reset_at + CYCLE) % self.period,
                         (cycles - 2) * CYCLE, self.period)
            + "xf vdd 0 reset sample clear tsel_q cmp vb vh spelter_front\n"
            "* the sequencer's input stands as the comparator's load\n"
            "xload cmp 0 0 vdd vdd cmpload sky130_fd_sc_hd__inv_1\n"
            + ic
            + ".control\n"
            f"save v(cmp) v(vb) v(vh) {saved}\n"
            f"tran 0.25u {stop_cycles * CYCLE:.6e}\n"
            "wrdata trace.txt v(cmp)\n"
            + (f"wrdata nodes.txt {saved}\n" if probes else "")
            + ("wrdata waves.txt v(vb) v(vh)\n" if waves else "")
            + ".endc\n.end\n"
        )
        instants = [t for t in ts.load_instants(first_load, self.period, loads)
                    if t < stop_cycles * CYCLE]
        return text, instants

    def deck_whole(self, temp, vdd, tsel, loads=3):
        """Whole circuit, sequencer co-simulated: supply on, rst_n released after
        two cycles, then loads; the sequencer's nets go to the trace for the
        period check."""
        release = 2.3 * CYCLE
        stop = (14.2 + 8 * (loads - 1)) * CYCLE
        text = (
            self.preamble("whole circuit", temp, vdd, tsel, "tsel")
            + f"vrst rstsrc 0 pwl(0 0 {release:.6e} 0 {release + EDGE:.6e} {vdd})\n"
            f"rrst rstsrc rst_n {SOURCE_OHMS}\n"
            + self.pulse("clk", "clk", vdd, 0.5 * CYCLE, 0.5 * CYCLE, CYCLE)
            + wc.top(cosim=True)
            + "cov ovt 0 20f\ncva valid 0 20f\n"
            f".ic v(xtop.vh)={0.5 * vdd}\n"
            ".control\n"
            f"save v(ovt) v(valid) {wc.SEQUENCER_PROBES}\n"
            + wc.tran("0.25u", stop, cosim=True)
            + f"wrdata trace.txt v(ovt) v(valid) {wc.SEQUENCER_PROBES}\n"
            ".endc\n.end\n"
        )
        return text, stop

    def run(self, text, temp):
        self.count += 1
        folder = self.folder / f"{self.prefix}{self.count:03d}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "probe.sp").write_text(text)
        log = ts.run_ngspice("probe.sp", folder)
        if f"Doing analysis at TEMP = {temp:.6f}" not in log:
            raise ts.SimError(f"{folder}: log does not show the analysis at {temp} C")
        return folder

    def probe(self, temp, vdd, tsel, start):
        """Hot or cold once the last two loads agree. Near the trip the first
        loads still carry the start state, so an unsettled run is repeated once
        with more periods before it counts as a failure."""
        temp = round(float(temp), 3)
        if start == "recover":
            instants, decs = self.decide(temp, vdd, tsel, start, 3)
            return ts.recovery_periods(instants, decs, 0.0, PERIOD)
        for attempt, loads in enumerate((4, 7) if not self.whole else (3, 5)):
            _, decs = self.decide(temp, vdd, tsel, start, loads)
            try:
                hot = ts.settled(decs)
                break
            except ts.TraceError:
                if attempt:
                    raise
                print(f"# {temp} C tsel={tsel} {start}: not settled after "
                      f"{loads} loads, run again longer", file=sys.stderr)
        print(f"# run {self.count}: {temp} C tsel={tsel} {start}: "
              f"{'hot' if hot else 'cold'}", file=sys.stderr)
        return hot

    def decide(self, temp, vdd, tsel, start, loads):
        if self.whole:
            text, stop = self.deck_whole(temp, vdd, tsel, loads)
            folder = self.run(text, temp)
            times, signals = periods.read(folder / "trace.txt", WHOLE_NAMES)
            checked = periods.check(times, signals, vdd, periods=loads - 1, where=folder)
            first = checked["valid_at"] + 0.5 * CYCLE
            instants = [t for t in ts.load_instants(first, PERIOD, loads) if t < stop]
            return instants, ts.decisions(times, signals["ovt"], instants, vdd)
        text, instants = self.deck_front(temp, vdd, tsel, start, loads)
        folder = self.run(text, temp)
        times, cmp = ts.read_trace(folder / "trace.txt")
        try:
            return instants, ts.decisions(times, cmp, instants, vdd)
        except ts.TraceError as error:
            if not self.lenient:
                raise
            print(f"# {folder.name}: {error}; read against vdd/2", file=sys.stderr)
        return instants, ts.decisions(times, cmp, instants, vdd, at_half=True)

    def headroom(self, vdd, tsel, temp, loads=4):
        """Drain-source voltages of m1 to m6 at the last SAMPLE instant of a cold
        start at temp, which must still read cold."""
        temp = round(float(temp), 3)
        text, instants = self.deck_front(temp, vdd, tsel, "cold", loads, nodes=True)
        folder = self.run(text, temp)
        times, cmp = ts.read_trace(folder / "trace.txt")
        if ts.settled(ts.decisions(times, cmp, instants, vdd)):
            raise ts.TraceError(f"{folder}: reads hot at {temp} C, below the trip")
        times, levels = ts.read_trace(folder / "nodes.txt", columns=len(CORE_NODES))
        # the last period's SAMPLE ends with it; read just before that edge
        instant = self.cycles * loads * CYCLE - BEFORE_SAMPLE_EDGE
        at = {name: float(np.interp(instant, times, level))
              for name, level in zip(CORE_NODES, levels)}
        return drain_voltages(at, vdd, tsel)

    def rising(self, vdd, tsel, lo, hi, step=10.0, resolution=0.5, max_runs=16,
               known=()):
        """Rising trip; a missing end widens by step as far as the temperature
        range. known: (temperature, hot) runs already made at this vdd and tsel."""
        probe = ts.Recorder(lambda t: self.probe(t, vdd, tsel, "cold"))
        probe.memory.update(dict(known))
        steps = math.ceil(max(lo - RANGE[0], RANGE[1] - hi) / step)
        lo, hi = ts.widen(probe, lo, hi, step, steps, bounds=RANGE)
        return ts.bisect(probe, lo, hi, resolution, max_runs)

    def falling(self, vdd, tsel, rise, resolution=0.5, max_runs=16):
        probe = ts.Recorder(lambda t: self.probe(t, vdd, tsel, "hot"))
        lo, hi = ts.widen(probe, rise - 4.0, rise + 1.0, 3.0, 3)
        return ts.bisect_falling(probe, lo, hi, resolution, max_runs)


def core_node(name):
    return "vb" if name == "vb" else f"xf.xcore.{name}"


def drain_voltages(at, vdd, tsel):
    """Vds of m1 to m6 from the core's node voltages. Every m6 unit sits
    between vc and vd; tsel switches m5 units, whose vds is va as diodes."""
    vds = {
        "m1": vdd - at["vb"],
        "m2": vdd - at["pg"],
        "m3": at["vb"] - at["va"],
        "m5": at["va"],
        "m4": at["pg"] - at["vc"],
        "m6": at["vc"] - at["vd"],
    }
    return vds


def least_margin_mv(vds, temp):
    """Least Vds less 4kT/q, in mV, and the device that sets it."""
    if not vds:
        raise ValueError("no drain-source voltages")
    four_vt = 4.0 * BOLTZMANN * (float(temp) + 273.15) / CHARGE
    device = min(vds, key=vds.get)
    return (vds[device] - four_vt) * 1000.0, device


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["trip", "supply", "mc", "whole", "headroom"])
    args = parser.parse_args()
    bench = Bench()

    if args.mode == "supply":
        for tsel in (0, 1):
            low = bench.rising(1.62, tsel, *WINDOW[tsel])
            high = bench.rising(1.98, tsel, *WINDOW[tsel])
            print(f"rise_low_t{tsel}_c = {low:.2f}")
            print(f"rise_high_t{tsel}_c = {high:.2f}")
            print(f"shift_t{tsel}_c = {ts.abs_diff(low, high):.2f}")
        return

    vdd = float(env("SIGNOFF_VDD"))
    if args.mode == "mc":
        for tsel in (0, 1):
            centre = MC_CENTRE[tsel]
            rise = bench.rising(vdd, tsel, centre - 8.0, centre + 8.0, 8.0)
            print(f"rise_t{tsel}_c = {rise:.2f}")
        return

    if args.mode == "headroom":
        # m6 leaves saturation first near the fold: read 1 c below each trip
        for tsel in (0, 1):
            rise = bench.rising(vdd, tsel, *WINDOW[tsel])
            temp = rise - 1.0
            vds = bench.headroom(vdd, tsel, temp)
            margin, device = least_margin_mv(vds, temp)
            print(f"rise_t{tsel}_c = {rise:.2f}")
            for name, value in vds.items():
                print(f"vds_t{tsel}_{name}_mv = {1000 * value:.1f}")
            print(f"# tsel={tsel}: least margin at {device}", file=sys.stderr)
            print(f"margin_t{tsel}_mv = {margin:.2f}")
        return

    if args.mode == "whole":
        # the front end's trip brackets the whole circuit's; both tsel at once
        def search(tsel):
            front = Bench(prefix=f"front{tsel}_")
            guess = front.rising(vdd, tsel, *WINDOW[tsel])
            # the whole circuit's trip lay within 0.3 C of the front end's at tt: four
            # runs 0.5 C apart, two at a time, each in its own folder; a miss goes on
            # serially
            points = [round(guess + offset, 3) for offset in WHOLE_SCAN]
            wholes = [Bench(whole=True, prefix=f"whole{tsel}_{k}_")
                      for k in range(len(points))]
            by_point = dict(zip(points, wholes))
            runs = []
            try:
                rise = ts.scan(lambda t: by_point[t].probe(t, vdd, tsel, "cold"),
                               points, SCAN_WORKERS, runs)
            except ts.BracketError as error:
                runs = error.runs
                if len({hot for _, hot in runs}) != 1:
                    raise
                print(f"# tsel={tsel}: {error}; serial search", file=sys.stderr)
                whole = Bench(whole=True, prefix=f"whole{tsel}_")
                rise = whole.rising(vdd, tsel, points[0], points[-1], 3.0, known=runs)
                wholes.append(whole)
            return guess, rise, front.count + sum(w.count for w in wholes)

        with ThreadPoolExecutor(max_workers=2) as pool:
            results = list(pool.map(search, (0, 1)))
        for tsel, (guess, rise, count) in enumerate(results):
            print(f"front_rise_t{tsel}_c = {guess:.2f}")
            print(f"rise_t{tsel}_c = {rise:.2f}")
            print(f"runs_t{tsel} = {count}")
        return

    rises = {}
    failed = []
    for tsel in (0, 1):
        rises[tsel] = bench.rising(vdd, tsel, *WINDOW[tsel])
        print(f"rise_t{tsel}_c = {rises[tsel]:.2f}")
    print(f"step_c = {rises[1] - rises[0]:.2f}")
    for tsel in (0, 1):
        fall = bench.falling(vdd, tsel, rises[tsel])
        print(f"fall_t{tsel}_c = {fall:.2f}")
        print(f"hyst_t{tsel}_c = {ts.abs_diff(rises[tsel], fall):.2f}")
    for tsel in (0, 1):
        temp = rises[tsel] - 5.0
        try:
            periods = bench.probe(temp, vdd, tsel, "recover")
        except ts.TraceError as error:
            failed.append(f"recovery tsel={tsel} at {temp} C: {error}")
            continue
        print(f"recover_t{tsel}_periods = {periods:.3f}")
    print(f"runs = {bench.count}")
    if failed:
        print("\n".join(failed), file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (ts.SimError, ts.TraceError, ts.BracketError) as error:
        print(f"trip: {error}", file=sys.stderr)
        sys.exit(1)
