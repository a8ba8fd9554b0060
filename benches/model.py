"""Real-number model against the transistors at one corner: block simulations,
fit, the model's rising trip in Icarus and the transistors' own.

Run by signoff as a command bench from the project's root; prints "name = value".
"""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

import modelfit as mf  # noqa: E402
import periods  # noqa: E402
import tripsearch as ts  # noqa: E402
import wholecircuit as wc  # noqa: E402
import trip  # noqa: E402

SOURCES = [ROOT / "model" / "spelter_trip.sv", ROOT / "rtl" / "seq.sv",
           ROOT / "tb" / "model_probe.sv"]
TOP = ROOT / "top" / "spelter_trip.spice"
# the sequencer's nets in the logic-alone deck, for the period check
LOGIC_PROBES = ("v(xlogic.reset) v(xlogic.sample) v(xlogic.clear) "
                "v(xlogic.samplep) v(xlogic.clearp)")
CYCLE = ts.CLOCK_PERIOD
PERIOD = ts.PERIOD
THREADS = 2
SOURCE_OHMS = "10k"
EDGE = 10e-9

SWEEP_TEMPS = [40.0 + 5.0 * k for k in range(20)]
# gate sweep from the on-state down past the fold; ngspice's hsa mode costs
# some ms a point here, so the step is coarse
GATE_SWEEP = (0.95, 0.35, -0.005)
# transients for c_vb, degrees above each measured fold
BEYOND_FOLD = (0.5, 1.0, 2.0)
# the collapse is compared down to this far under the falling threshold; the
# floor that leakage sets lies below it and plays no part in the decision
BELOW_THRESHOLD = 0.03
# collapse compared from this far into the period to just before SAMPLE
FIT_FROM_CYCLES = 1.5
FIT_TO_CYCLES = 6.95
# comparator: a slow triangle on its input, flat at both ends for the current
TRIANGLE = [(0.0, 0.2), (50e-6, 0.2), (1.05e-3, 0.9), (1.15e-3, 0.9),
            (2.15e-3, 0.2), (2.25e-3, 0.2)]
PULL_UP_AT = 0.6
WHOLE_STOP = 1.25e-3
RELEASE_CYCLES = 3.3
# the late reset (the probe's +late_reset=1): RST_N high from time 0, asserted
# 1 us later for three cycles; the loads are read at room temperature and this
# far above the model's own rising trip
LATE_RESET_COLD = 27.0
LATE_RESET_ABOVE = 5.0
LATE_RESET_LOADS = 4


class ModelError(Exception):
    """The model did not compile, run or decide."""


def env(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"model: {name} is not set")
    return value


def fmt(value):
    return f"{value:.6g}"


def per_temperature(temps, *analyses):
    """Control lines that run each (analysis, file stem, vectors) at each
    temperature, writing STEM_TEMP.txt."""
    text = ""
    for temp in temps:
        text += f"option temp={temp}\n"
        for analysis, stem, vectors in analyses:
            text += f"{analysis}\nwrdata {stem}_{temp:g}.txt {vectors}\ndestroy all\n"
    return text


# block simulations

class Blocks:
    def __init__(self, folder, vdd):
        self.header = Path(env("SIGNOFF_HEADER")).resolve()
        self.netlist = Path(env("SIGNOFF_NETLIST")).resolve()
        if not self.netlist.is_file() or self.netlist.stat().st_size == 0:
            raise SystemExit(f"model: netlist {self.netlist} missing or empty")
        self.folder = folder
        self.vdd = vdd

    def deck(self, title, body, top=False):
        return (f"{title}\n"
                f".include {self.header}\n"
                f".include {self.netlist}\n"
                + (f".include {TOP}\n" if top else "")
                + body + ".end\n")

    def run(self, name, text, temps):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "deck.sp").write_text(text)
        log = ts.run_ngspice("deck.sp", folder)
        for temp in temps:
            if f"Doing analysis at TEMP = {temp:.6f}" not in log:
                raise ts.SimError(f"{folder}: log does not show the analysis at {temp} C")
        return folder

    def open_loop(self, tsel):
        """VG forced, RESETB high: vb and the supply current against vg, one sweep
        a temperature, from the on-state down."""
        vdd = self.vdd
        body = (f"vdd vdd 0 {vdd}\n"
                f"vrb resetb 0 {vdd}\n"
                f"vts tsel 0 {vdd * tsel}\n"
                "vg vg 0 0.95\n"
                "xc vdd 0 resetb tsel vb vg ctscore\n"
                "* the beta multiplier alone is bistable: start on its on-state\n"
                f".nodeset v(vb)=0.8 v(xc.va)=0.35 v(xc.pg)={vdd - 0.6:.3f}\n"
                ".control\nset num_threads=1\n"
                "save v(vb) i(vdd) v(xc.vd)\n")
        start, stop, step = GATE_SWEEP
        # the second sweep reads the leakage, with m7 off
        body += per_temperature(SWEEP_TEMPS,
                                (f"dc vg {start} {stop} {step}", "sweep",
                                 "v(vb) i(vdd) v(xc.vd)"),
                                ("dc vg 0 0.002 0.001", "leak", "i(vdd)"))
        body += ".endc\n"
        folder = self.run(f"open_loop_t{tsel}", self.deck("open-loop core", body), SWEEP_TEMPS)
        sweeps = {}
        for temp in SWEEP_TEMPS:
            vg, (vb, supply, vd) = mf.read_columns(folder / f"sweep_{temp:g}.txt", 3)
            _, (leak,) = mf.read_columns(folder / f"leak_{temp:g}.txt", 1)
            sweeps[tsel, temp] = {"vg": vg, "vb": vb, "idd": -supply, "vd": vd,
                                  "leak": -float(leak[0])}
        return sweeps

    def comparator(self, temps):
        """Thresholds and static current of the Schmitt comparator under a slow
        triangle, loaded by an inverter as in the sequencer."""
        vdd = self.vdd
        points = " ".join(f"{t:.6g} {v}" for t, v in TRIANGLE)
        body = (f"vdd vdd 0 {vdd}\n"
                f"vload vload 0 {vdd}\n"
                f"vin src 0 pwl({points})\n"
                f"rin src in {SOURCE_OHMS}\n"
                "xc vdd 0 in out schmitt\n"
                "xl out 0 0 vload vload outb sky130_fd_sc_hd__inv_1\n"
                ".control\nset num_threads=1\nsave v(in) v(out) i(vdd)\n")
        body += per_temperature(temps, (f"tran 1u {TRIANGLE[-1][0]:.6g}", "comparator",
                                        "v(in) v(out) i(vdd)"))
        body += ".endc\n"
        folder = self.run("comparator", self.deck("comparator", body), temps)
        rows = []
        for temp in temps:
            times, (vin, vout, supply) = mf.read_columns(
                folder / f"comparator_{temp:g}.txt", 3)
            v_rise, v_fall = mf.comparator_thresholds(times, vin, vout, vdd)
            on = mf.average(times, -supply, TRIANGLE[3][0] - 50e-6, TRIANGLE[3][0])
            off = mf.average(times, -supply, TRIANGLE[5][0] - 50e-6, TRIANGLE[5][0])
            rows.append({"temp": temp, "v_rise": v_rise, "v_fall": v_fall,
                         "i_cmp_on": on, "i_cmp_off": off})
        return rows

    def pull_up(self, temps):
        """Reset pull-up current: VB forced, RESETB low less RESETB high."""
        vdd = self.vdd
        body = (f"vdd vdd 0 {vdd}\n"
                "vron ron 0 0\n"
                f"vroff roff 0 {vdd}\n"
                "vts tsel 0 0\n"
                "vbon bon 0 0.6\n"
                "eboff boff 0 bon 0 1\n"
                "xon vdd 0 ron tsel bon bon ctscore\n"
                "xoff vdd 0 roff tsel boff boff ctscore\n"
                ".control\nset num_threads=1\nsave i(vbon) i(eboff)\n")
        body += per_temperature(temps, ("dc vbon 0.3 1.0 0.05", "pull_up", "i(vbon) i(eboff)"))
        body += ".endc\n"
        folder = self.run("pull_up", self.deck("reset pull-up", body), temps)
        rows = []
        for temp in temps:
            vb, (on, off) = mf.read_columns(folder / f"pull_up_{temp:g}.txt", 2)
            current = float(np.interp(PULL_UP_AT, vb, on - off))
            if current <= 0.0:
                raise mf.FitError(f"no pull-up current at {temp} C: {current:.3g} A")
            rows.append({"temp": temp, "i_reset": current})
        return rows

    def supply_deck(self, tsel, logic):
        """Whole circuit, or its logic alone, from power-up: VALID and the supply
        current."""
        vdd = self.vdd
        temp = float(env("SIGNOFF_TEMP"))
        if logic:
            cells = logic_netlist(TOP.read_text())
            dut = (cells + "xlogic vdd 0 clk rst_n tsel cmp ovt valid spelter_logic\n"
                   "* the comparator's output held cold\n"
                   f"vcmp cmpsrc 0 0\nrcmp cmpsrc cmp {SOURCE_OHMS}\n")
        else:
            dut = wc.top(cosim=False)
        probes = LOGIC_PROBES if logic else wc.SEQUENCER_PROBES
        release = RELEASE_CYCLES * CYCLE
        body = (f".temp {temp}\n"
                f"vdd vdd 0 pwl(0 0 10u {vdd})\n"
                f"vclk clksrc 0 pulse(0 {vdd} 12u {EDGE} {EDGE} "
                f"{0.5 * CYCLE - EDGE:.6e} {CYCLE:.6e})\n"
                f"rclk clksrc clk {SOURCE_OHMS}\n"
                f"vrst rstsrc 0 pwl(0 0 {release:.6e} 0 {release + EDGE:.6e} {vdd})\n"
                f"rrst rstsrc rst_n {SOURCE_OHMS}\n"
                f"vtsel tselsrc 0 {vdd * tsel}\n"
                f"rtsel tselsrc tsel {SOURCE_OHMS}\n"
                + dut +
                "cov ovt 0 20f\ncva valid 0 20f\n"
                + ("" if not logic else wc.TRANSISTOR_OPTIONS)
                + ".control\nset num_threads=1\n"
                f"save v(valid) i(vdd) {probes}\n"
                + wc.tran("0.25u", WHOLE_STOP, cosim=False)
                + f"wrdata supply.txt v(valid) i(vdd) {probes}\n"
                ".endc\n")
        name = f"logic_t{tsel}" if logic else f"whole_t{tsel}"
        folder = self.run(name, self.deck(name.replace("_", " "), body, top=True), [temp])
        times, signals = periods.read(folder / "supply.txt",
                                      ["valid", "idd"] + wc.SEQUENCER_NAMES)
        periods.check(times, signals, vdd, where=folder)
        return settled_current(times, signals["valid"], -signals["idd"], vdd)


def settled_current(times, valid, supply, vdd):
    """Average supply current over the third period after VALID rises."""
    rises = mf.crossings(times, valid, 0.5 * vdd, rising=True)
    if not rises:
        raise ts.TraceError("VALID never rose")
    start = rises[0] + 2 * PERIOD
    return mf.average(times, supply, start, start + PERIOD)


def logic_netlist(text):
    """The kit cells, the sequencer and the wire loads of spelter_front and
    spelter_trip as one subcircuit, spelter_logic, without the analog blocks."""
    joined = re.sub(r"\n\+", " ", text)
    blocks = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)\n(.*?)^\.ends",
                             joined, re.M | re.S | re.I):
        blocks[match.group(1).lower()] = (match.group(2).split(), match.group(3))
    for name in ("spelter_front", "spelter_trip"):
        if name not in blocks:
            raise ts.SimError(f"{TOP}: no subcircuit {name}")
    front_ports = [p.lower() for p in blocks["spelter_front"][0]]
    cells, loads = [], []
    front_seen = False
    for name in ("spelter_front", "spelter_trip"):
        for line in blocks[name][1].splitlines():
            fields = line.split()
            if not fields or fields[0].startswith("*"):
                continue
            kind = fields[0][0].lower()
            last = fields[-1].lower()
            if kind == "x" and last == "spelter_front":
                if [f.lower() for f in fields[1:-1]] != front_ports:
                    raise ts.SimError(f"{TOP}: {fields[0]} does not wire spelter_front "
                                      "by its port names")
                front_seen = True
            elif kind == "x" and (last.startswith("sky130_fd_sc_hd__") or last == "seq"):
                cells.append(fields)
            elif kind == "c":
                loads.append(fields)
    if not front_seen:
        raise ts.SimError(f"{TOP}: spelter_trip has no spelter_front")
    # wire loads only on nets that a kept cell drives or reads
    nets = {net.lower() for fields in cells for net in fields[1:-1]}
    kept = [" ".join(fields) for fields in cells]
    kept += [" ".join(fields) for fields in loads
             if {fields[1].lower(), fields[2].lower()} <= nets]
    return (".subckt spelter_logic VDD VSS CLK RST_N TSEL CMP OVT VALID\n"
            + "\n".join(kept) + "\n.ends spelter_logic\n")


# fits of the node, hold and comparator

def dynamics(params, waves, folds_data, folds_model):
    """c_vb for each k, the hold's share and the pedestal from front-end transients a
    little above each fold: the model's own collapse, at the same distance
    above its own fold, against the measured VB from 1.5 cycles into the
    second period to just before SAMPLE, while VB is above the comparator's
    falling threshold less BELOW_THRESHOLD."""
    values = {}
    ratios, pedestals = [], []
    grid = np.arange(FIT_FROM_CYCLES * CYCLE, FIT_TO_CYCLES * CYCLE, 0.5e-6)
    for tsel, runs in waves.items():
        k = mf.UNITS[tsel]
        targets, masks, temps = [], [], []
        for temp, (times, vb, vh) in runs:
            measured = np.interp(PERIOD + grid, times, vb)
            targets.append(measured)
            masks.append(measured > params.law("v_fall", temp) - BELOW_THRESHOLD)
            temps.append(temp - folds_data[tsel] + folds_model[tsel])
            sample_start = PERIOD + (ts.CYCLES - 1) * CYCLE
            ratios.append(mf.kick_ratio(times, vb, vh, sample_start))
            sample_end = 2 * PERIOD
            pedestals.append(float(np.interp(sample_end + 1e-6, times, vh)
                                   - np.interp(sample_end - 0.25e-6, times, vb)))
        mask = np.concatenate(masks)
        if mask.sum() < 10:
            raise mf.FitError(f"TSEL={tsel}: VB under the comparator in every collapse run")

        def simulate(c_vb):
            out = []
            for temp in temps:
                at = params.at(temp, tsel)
                at.update(c_vb=c_vb, hold_share=0.0, v_pedestal=0.0)
                times, vb, _ = mf.simulate_front(at, FIT_TO_CYCLES * CYCLE, 1.0)
                out.append(np.interp(grid, times, vb))
            return np.concatenate(out)[mask]

        c_vb, rms = mf.fit_capacitance(simulate, np.concatenate(targets)[mask])
        values[f"c_vb_k{k}"] = c_vb
        print(f"# c_vb_k{k}: rms {1000 * rms:.2f} mV over {int(mask.sum())} points",
              file=sys.stderr)
    values["hold_share"] = float(np.mean(ratios))
    values["v_pedestal"] = float(np.mean(pedestals))
    return values


def laws(rows, names, temp0):
    values = {}
    for name in names:
        slope, intercept = mf.fit_line([r["temp"] - temp0 for r in rows],
                                       [r[name] for r in rows])
        values[f"{name}_0"], values[f"{name}_1"] = intercept, slope
    return values


# the model in icarus

class Model:
    def __init__(self, folder, params=None):
        self.folder = folder
        folder.mkdir(parents=True, exist_ok=True)
        self.binary = folder / "probe.vvp"
        defines = []
        if params is not None:
            (folder / "corner.svh").write_text(params.defparams(
                "dut.front", "benches/model.py", {"i_logic": "dut"}))
            defines = ["-DSPELTER_TRIP_CORNER", f"-I{folder}"]
        command = (["iverilog", "-g2012", *defines, "-s", "spelter_trip_probe",
                    "-o", str(self.binary)] + [str(s) for s in SOURCES])
        try:
            result = subprocess.run(command, capture_output=True, text=True)
        except OSError as error:
            raise ModelError(f"cannot start iverilog: {error}")
        (folder / "compile.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or not self.binary.is_file():
            raise ModelError(f"iverilog exit {result.returncode}: {result.stderr.strip()}")
        self.count = 0

    def run(self, *arguments):
        self.count += 1
        log = self.folder / f"run{self.count:03d}.log"
        try:
            result = subprocess.run(["vvp", "-n", str(self.binary), *arguments],
                                    capture_output=True, text=True)
        except OSError as error:
            raise ModelError(f"cannot start vvp: {error}")
        log.write_text(" ".join(arguments) + "\n" + result.stdout + result.stderr)
        if result.returncode != 0 or "$finish called" not in result.stdout:
            raise ModelError(f"{log}: vvp exit {result.returncode}")
        return result.stdout

    def decisions(self, temp, tsel, vdd, loads, *extra):
        text = self.run(f"+temp={temp}", f"+tsel={tsel}", f"+vdd={vdd}", f"+loads={loads}",
                        *extra)
        return read_loads(text)

    def probe(self, temp, tsel, vdd):
        """Hot or cold once the last two loads agree, as the transistors' probe."""
        for attempt, loads in enumerate((4, 7)):
            decs = self.decisions(temp, tsel, vdd, loads)
            try:
                return ts.settled(decs)
            except ts.TraceError:
                if attempt:
                    raise

    def rising(self, tsel, vdd, lo, hi, step=10.0, resolution=0.5, max_runs=16):
        probe = ts.Recorder(lambda t: self.probe(round(float(t), 3), tsel, vdd))
        lo, hi = ts.widen(probe, lo, hi, step, 3)
        return ts.bisect(probe, lo, hi, resolution, max_runs)

    def late_reset(self, temp, tsel, vdd):
        """OVT at each load after VALID with RST_N asserted only 1 us after
        the start."""
        return self.decisions(temp, tsel, vdd, LATE_RESET_LOADS, "+late_reset=1")

    def trip_c(self, tsel, vdd):
        return read_figure(self.run("+temp=27", f"+tsel={tsel}", f"+vdd={vdd}",
                                    "+loads=2"), "trip_c")

    def average_idd(self, temp, tsel, vdd):
        text = self.run(f"+temp={temp}", f"+tsel={tsel}", f"+vdd={vdd}", "+loads=4",
                        "+average=1")
        return read_figure(text, "idd_na")


def read_loads(text):
    """OVT at each load after VALID rose, from the probe's "load TIME OVT VALID"
    lines."""
    decs = []
    for line in text.splitlines():
        if not line.startswith("load "):
            continue
        fields = line.split()
        if len(fields) != 4 or fields[2] not in "01" or fields[3] not in "01":
            raise ModelError(f"garbled load line: {line!r}")
        if fields[3] == "1":
            decs.append(fields[2] == "1")
    if len(decs) < 2:
        raise ModelError(f"{len(decs)} valid loads in the model's output")
    return decs


def wrong_loads(decisions, hot):
    """Loads that read other than hot (True) or cold (False)."""
    return sum(1 for decision in decisions if decision != hot)


def late_reset_misses(model, rises, vdd):
    """Loads read and loads read wrong under the late reset, each TSEL at
    room temperature and above the model's own rising trip."""
    read = wrong = 0
    for tsel in (0, 1):
        for temp, hot in ((LATE_RESET_COLD, False),
                          (round(rises[tsel] + LATE_RESET_ABOVE, 3), True)):
            decisions = model.late_reset(temp, tsel, vdd)
            read += len(decisions)
            wrong += wrong_loads(decisions, hot)
    return read, wrong


def read_figure(text, name):
    match = re.search(rf"^{name} = (\S+)$", text, re.M)
    if not match:
        raise ModelError(f"no line '{name} = number' in the model's output")
    value = float(match.group(1))
    if not math.isfinite(value):
        raise ModelError(f"{name} is {value}")
    return value


# the bench

def parallel(jobs, workers=THREADS):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(job) for job in jobs]
        return [future.result() for future in futures]


def fit_corner(blocks):
    sweeps = {}
    for part in parallel([lambda: blocks.open_loop(0), lambda: blocks.open_loop(1)]):
        sweeps.update(part)
    values, table = mf.fit_core(sweeps)
    folds = table["folds"]
    for tsel in (0, 1):
        print(f"dc_fold_t{tsel}_c = {folds[tsel]:.2f}")

    temp0 = values["temp0_c"]
    comparator_temps = [round(folds[0] - 5.0, 1), temp0, round(folds[1] + 5.0, 1)]
    pull_up_temps = [27.0, round(folds[0], 1), round(folds[1], 1)]
    comparator, pull_up = parallel([lambda: blocks.comparator(comparator_temps),
                                    lambda: blocks.pull_up(pull_up_temps)])
    values.update(laws(comparator, ["v_rise", "v_fall", "i_cmp_on"], temp0))
    values["i_cmp_off"] = float(np.mean([r["i_cmp_off"] for r in comparator]))
    values.update(laws(pull_up, ["i_reset"], temp0))
    values = mf.refine_folds(values, table)

    params = mf.Params(values)
    folds_model = {tsel: mf.model_fold(params, tsel) for tsel in (0, 1)}

    def waves(tsel, temp):
        bench = trip.Bench(prefix=f"collapse_t{tsel}_{temp:g}_")
        temp = round(temp, 3)
        text, _ = bench.deck_front(temp, blocks.vdd, tsel, "cold", loads=2, waves=True)
        folder = bench.run(text, temp)
        times, (vb, vh) = ts.read_trace(folder / "waves.txt", columns=2)
        return tsel, temp, (times, vb, vh)

    jobs = [lambda t=tsel, d=delta: waves(t, folds[t] + d)
            for tsel in (0, 1) for delta in BEYOND_FOLD]
    runs = {}
    for tsel, temp, trace in parallel(jobs):
        runs.setdefault(tsel, []).append((temp, trace))
    values.update(dynamics(params, runs, folds, folds_model))
    return mf.Params(values), folds, folds_model


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--check", action="store_true",
                        help="model alone with its typical defaults")
    parser.add_argument("--folder", default="build/model")
    args = parser.parse_args()

    if args.check:
        model = Model(Path(args.folder).resolve())
        for tsel in (0, 1):
            trip_c = model.trip_c(tsel, 1.8)
            cold = model.probe(round(trip_c - 3.0, 3), tsel, 1.8)
            hot = model.probe(round(trip_c + 3.0, 3), tsel, 1.8)
            print(f"trip_t{tsel}_c = {trip_c:.2f}")
            if cold or not hot:
                raise ModelError(f"TSEL={tsel}: {'hot' if cold else 'cold'} 3 C "
                                 f"{'below' if cold else 'above'} its trip {trip_c:.2f} C")
        print("model check: cold 3 C below and hot 3 C above each trip")
        return

    folder = Path(env("SIGNOFF_DIR")).resolve()
    vdd = float(env("SIGNOFF_VDD"))
    corner = env("SIGNOFF_CORNER")
    blocks = Blocks(folder, vdd)

    params, folds, folds_model = fit_corner(blocks)
    for line in params.lines():
        print(line)
    for tsel in (0, 1):
        print(f"model_fold_t{tsel}_c = {folds_model[tsel]:.2f}")

    model = Model(folder / "model", params)
    rises = {}
    for tsel in (0, 1):
        print(f"model_trip_t{tsel}_c = {model.trip_c(tsel, vdd):.2f}")
        rises[tsel] = model.rising(tsel, vdd, *trip.WINDOW[tsel])
        print(f"model_rise_t{tsel}_c = {rises[tsel]:.2f}")
    read, wrong = late_reset_misses(model, rises, vdd)
    print(f"late_reset_loads = {read}")
    print(f"late_reset_wrong_loads = {wrong}")
    print(f"model_runs = {model.count}")

    def transistors(tsel):
        bench = trip.Bench(prefix=f"trip_t{tsel}_")
        return bench.rising(vdd, tsel, *trip.WINDOW[tsel]), bench.count

    results = parallel([lambda: transistors(0), lambda: transistors(1)])
    for tsel, (rise, count) in enumerate(results):
        print(f"rise_t{tsel}_c = {rise:.2f}")
        print(f"err_t{tsel}_c = {ts.abs_diff(rises[tsel], rise):.2f}")
        print(f"transistor_runs_t{tsel} = {count}")

    if corner != "tt":
        return
    # supply current at the corner's own temperature: the model with the
    # logic's constant against the whole circuit
    temp = float(env("SIGNOFF_TEMP"))
    # the three long transients run together: only the typical corner has them
    logic, *wholes = parallel([lambda: blocks.supply_deck(0, logic=True),
                               lambda: blocks.supply_deck(0, logic=False),
                               lambda: blocks.supply_deck(1, logic=False)], workers=3)
    params.values["i_logic"] = logic
    print(f"i_logic = {logic:.6g}")
    model = Model(folder / "model_supply", params)
    for tsel, whole in enumerate(wholes):
        modelled = model.average_idd(temp, tsel, vdd)
        print(f"model_idd_t{tsel}_na = {modelled:.2f}")
        print(f"whole_idd_t{tsel}_na = {1e9 * whole:.2f}")
        print(f"idd_ratio_t{tsel} = {modelled / (1e9 * whole):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ts.SimError, ts.TraceError, ts.BracketError, mf.FitError, ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
