"""Design-review runs on the core and front end, outside CI: collapse at the fold and
the 16-cycle period (R2), gate-offset sensitivity (R5), sample-and-hold kick (R10),
falling trip under mismatch and the comparator's margin to the on-state (D3).

Run by signoff as a command bench from the project's root; prints "name = value".
"""

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))

import trip  # noqa: E402
import tripsearch as ts  # noqa: E402

CYCLE = ts.CLOCK_PERIOD
WINDOW = trip.WINDOW
# read just before a sample edge, as the headroom bench does
BEFORE_EDGE = trip.BEFORE_SAMPLE_EDGE
KICK_WINDOW = 5e-6
COLLAPSE_STEPS = (0.5, 1.0, 2.0)
OFFSET_MV = 5.0
# offset devices: (subcircuit, instances); m6 is every unit, the comparator's
# second input mn2 conducts while the held voltage is high
DEVICES = {
    "m1": ("ctscore", ("XM1",)),
    "m2": ("ctscore", ("XM2",)),
    "m3": ("ctscore", ("XM3",)),
    "m4": ("ctscore", ("XM4",)),
    "m5": ("ctscore", ("XM5",)),
    "m6": ("ctscore", tuple(f"XM6{unit}" for unit in "ABCDEFGHIJKL")),
    "m7": ("ctscore", ("XM7",)),
    "mn1": ("schmitt", ("XMN1",)),
    "mn2": ("schmitt", ("XMN2",)),
}
# m6 units that conduct: three always, nine more with tsel
M6_ACTIVE = {0: 3, 1: 12}
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/continuous"
# the kit scales the nfet_01v8 vth0 shift, mismatch included, by this
NFET_DELVTO = "delvto = {swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)}"


class ReviewError(Exception):
    """A review run gave no usable figure."""


# waveforms

def level_at(times, values, instant):
    if not times[0] <= instant <= times[-1]:
        raise ReviewError(f"instant {instant:.6g} s outside the trace "
                          f"[{times[0]:.6g}, {times[-1]:.6g}]")
    return float(np.interp(instant, times, values))


def crossing(times, x, y, level, falling, t_from, t_to):
    """x where y first crosses level (downward if falling) within [t_from, t_to]."""
    times, x, y = (np.asarray(a, dtype=float) for a in (times, x, y))
    inside = np.nonzero((times >= t_from) & (times <= t_to))[0]
    for i, j in zip(inside[:-1], inside[1:]):
        a, b = y[i] - level, y[j] - level
        if (a > 0 >= b) if falling else (a < 0 <= b):
            share = a / (a - b)
            return float(x[i] + share * (x[j] - x[i]))
    raise ReviewError(f"no {'falling' if falling else 'rising'} crossing of {level} "
                      f"between {t_from:.6g} and {t_to:.6g} s")


def kick(times, vb, edge):
    """Largest move of vb from its level just before edge, within KICK_WINDOW after
    it, with its sign."""
    before = level_at(times, vb, edge - BEFORE_EDGE)
    inside = (times >= edge) & (times <= edge + KICK_WINDOW)
    if np.count_nonzero(inside) < 2:
        raise ReviewError(f"too few points after the edge at {edge:.6g} s")
    moves = np.asarray(vb)[inside] - before
    return float(moves[np.argmax(np.abs(moves))])


# comparator

# a tenth of the schmitt_dc bench's rate: its 0.35 mV/us puts the starved
# comparator's delay, ~3.5 mV, on each threshold
RAMP = (2e-3, 22e-3, 24e-3, 44e-3)


def deck_comparator(bench, temp, vdd):
    up, top, down, end = RAMP
    return (f"comparator thresholds\n"
            f".include {bench.header}\n"
            f".include {bench.netlist}\n"
            f".temp {temp}\n"
            f"vdd vdd 0 {vdd}\n"
            "* 0.1 -> 0.8 -> 0.1 V at 35 uV/us\n"
            f"vtri tri 0 pwl(0 0.1 {up} 0.1 {top} 0.8 {down} 0.8 {end} 0.1)\n"
            "rin tri in 100k\n"
            "xcmp vdd 0 in cmp schmitt\n"
            "xload cmp 0 0 vdd vdd cmpload sky130_fd_sc_hd__inv_1\n"
            ".control\n"
            "save v(in) v(cmp)\n"
            f"tran 5u {end} 0 20u\n"
            "wrdata thresholds.txt v(in) v(cmp)\n"
            ".endc\n.end\n")


def thresholds(times, vin, out, vdd):
    """Rising threshold (vin going up, out falling) and falling threshold."""
    up, top, down, end = RAMP
    rise = crossing(times, vin, out, 0.5 * vdd, True, up, top)
    fall = crossing(times, vin, out, 0.5 * vdd, False, down, end)
    return rise, fall


def comparator(bench, temp, vdd):
    temp = round(float(temp), 3)
    folder = bench.run(deck_comparator(bench, temp, vdd), temp)
    times, (vin, out) = ts.read_trace(folder / "thresholds.txt", columns=2)
    return thresholds(times, vin, out, vdd)


# front-end transients with vb and vh

def transient(bench, temp, vdd, tsel, start, held=None, loads=4):
    """Decisions at each load, vb at each sample instant, vh at each load and the
    kick on vb as the first sample opens."""
    temp = round(float(temp), 3)
    text, instants = bench.deck_front(temp, vdd, tsel, start, loads, held=held,
                                      waves=True)
    folder = bench.run(text, temp)
    times, cmp = ts.read_trace(folder / "trace.txt")
    decs = ts.decisions(times, cmp, instants, vdd, at_half=True)
    wtimes, (vb, vh) = ts.read_trace(folder / "waves.txt", columns=2)
    period = bench.cycles * CYCLE
    closes = [(k + 1) * period - BEFORE_EDGE for k in range(len(instants))]
    opens = (bench.cycles - 1) * CYCLE
    return {
        "decisions": decs,
        "vb_sample": [level_at(wtimes, vb, t) for t in closes],
        "vh_load": [level_at(wtimes, vh, t) for t in instants],
        "vb_before": level_at(wtimes, vb, opens - BEFORE_EDGE),
        "kick": kick(wtimes, vb, opens),
    }


def settled_or_none(decs):
    try:
        return ts.settled(decs)
    except ts.TraceError:
        return None


def flag(hot):
    return -1 if hot is None else int(hot)


# mismatch figures of the kit

def kit_constants(models=MODELS):
    """Matching constants (V um) from models_global.spice; checks that the kit's
    nfet_01v8 still scales its shift as NFET_DELVTO says."""
    text = (Path(models) / "models_global.spice").read_text()
    found = {}
    for flavour in ("nfet_01v8", "pfet_01v8"):
        match = re.search(rf"sw_mm_vth0_sky130_fd_pr__{flavour}\s*=\s*([0-9.eE+-]+)", text)
        if not match:
            raise ReviewError(f"no matching constant for {flavour} in the kit")
        found[flavour] = float(match.group(1))
    fets = (Path(models) / "models_fet.spice").read_text()
    start = fets.find(".subckt  sky130_fd_pr__nfet_01v8  ")
    if start < 0 or NFET_DELVTO not in fets[start:start + 2000]:
        raise ReviewError("the kit's nfet_01v8 threshold scaling is not the one expected")
    return found


def sigma_vth(flavour, w, l, constants):
    """One device's threshold sigma in V (w, l in um), as the kit draws it."""
    if flavour not in ("nfet_01v8", "pfet_01v8"):
        raise ValueError(f"no mismatch figure for {flavour}")
    base = constants[flavour] / math.sqrt(w * l)
    if flavour == "nfet_01v8":
        return base * (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * \
            (0.001 * 56 / (w * l) + 0.999)
    return base


# gate offsets

def subckt_span(lines, name):
    start = next((i for i, line in enumerate(lines)
                  if re.match(rf"\.subckt\s+{re.escape(name)}\s", line, re.I)), None)
    if start is None:
        raise ReviewError(f"no subcircuit {name}")
    end = next((i for i in range(start + 1, len(lines))
                if re.match(r"\.(ends|subckt)\b", lines[i], re.I)), None)
    if end is None or not re.match(r"\.ends\b", lines[end], re.I):
        raise ReviewError(f"subcircuit {name} has no .ends")
    return start, end


def offset_netlist(text, subckt, instances, volts, node="goffset"):
    """The netlist with the gates of instances in subckt moved to node, which a
    source holds volts above their old gate net. Returns (text, devices) with each
    device's (model, w, l)."""
    lines = text.splitlines(keepends=True)
    start, end = subckt_span(lines, subckt)
    wanted = {name.lower() for name in instances}
    gates, devices = set(), []
    for i in range(start + 1, end):
        fields = lines[i].split()
        if not fields or fields[0].lower() not in wanted:
            continue
        wanted.discard(fields[0].lower())
        gates.add(fields[2])
        sizes = dict(f.lower().split("=", 1) for f in fields[6:] if "=" in f)
        devices.append((fields[5].removeprefix("sky130_fd_pr__"),
                        float(sizes["w"]), float(sizes["l"])))
        fields[2] = node
        lines[i] = " ".join(fields) + "\n"
    if wanted:
        raise ReviewError(f"no instance {', '.join(sorted(wanted))} in {subckt}")
    if len(gates) != 1:
        raise ReviewError(f"instances in {subckt} have gates on {sorted(gates)}")
    lines.insert(end, f"v{node} {node} {gates.pop()} {volts:.6g}\n")
    return "".join(lines), devices


# runs

def pool_map(function, items, threads):
    with ThreadPoolExecutor(max_workers=threads) as pool:
        return list(pool.map(function, items))


def collapse(vdd, tsel, resolution, threads):
    """R2: rising trip with 8- and 16-cycle periods, then vb at the last sample of
    cold starts above the trip against the comparator's falling threshold."""
    def search(cycles):
        bench = trip.Bench(lenient=True, prefix=f"p{cycles}_", cycles=cycles)
        return bench.rising(vdd, tsel, *WINDOW[tsel], resolution=resolution,
                            max_runs=24)

    rise8, rise16 = pool_map(search, (8, 16), threads)
    print(f"rise8_t{tsel}_c = {rise8:.3f}")
    print(f"rise16_t{tsel}_c = {rise16:.3f}")
    print(f"period_shift_t{tsel}_c = {rise16 - rise8:.3f}")
    print(f"period_diff_t{tsel}_c = {ts.abs_diff(rise8, rise16):.3f}")

    def above(step):
        tag = f"{step:g}".replace(".", "p")
        bench = trip.Bench(lenient=True, prefix=f"above{tag}_")
        temp = rise8 + step
        run = transient(bench, temp, vdd, tsel, "cold")
        vth_rise, vth_fall = comparator(bench, temp, vdd)
        return tag, run, vth_fall

    for tag, run, vth_fall in pool_map(above, COLLAPSE_STEPS, threads):
        vb, vh = run["vb_sample"][-1], run["vh_load"][-1]
        print(f"vb_sample_p{tag}_v = {vb:.4f}")
        print(f"vh_load_p{tag}_v = {vh:.4f}")
        print(f"vth_fall_p{tag}_v = {vth_fall:.4f}")
        print(f"below_fall_p{tag}_mv = {1000 * (vth_fall - vb):.1f}")
        print(f"vh_below_fall_p{tag}_mv = {1000 * (vth_fall - vh):.1f}")
        print(f"hot_p{tag} = {flag(settled_or_none(run['decisions']))}")


def sensitivity(vdd, resolution, threads):
    """R5: rising trip with +-OFFSET_MV on each device's gate, both tsel."""
    bench = trip.Bench(lenient=True, prefix="nominal_")
    netlist = bench.netlist.read_text()
    folder = bench.folder / "netlists"
    folder.mkdir(parents=True, exist_ok=True)
    constants = kit_constants()
    copies, sigmas = {}, {}
    for name, (subckt, instances) in DEVICES.items():
        for sign in (1, -1):
            text, devices = offset_netlist(netlist, subckt, instances,
                                           sign * OFFSET_MV / 1000.0)
            path = folder / f"{name}_{'plus' if sign > 0 else 'minus'}.spice"
            path.write_text(text)
            copies[(name, sign)] = path
        flavour, w, l = devices[0]
        if any(device != devices[0] for device in devices):
            raise ReviewError(f"{name}: units differ: {devices}")
        sigmas[name] = sigma_vth(flavour, w, l, constants)

    def nominal(tsel):
        own = trip.Bench(lenient=True, prefix=f"nominal_t{tsel}_")
        return own.rising(vdd, tsel, *WINDOW[tsel], resolution=resolution,
                          max_runs=24)

    rises = dict(zip((0, 1), pool_map(nominal, (0, 1), threads)))

    def shifted(task):
        name, sign, tsel = task
        tag = f"{name}_{'plus' if sign > 0 else 'minus'}_t{tsel}_"
        own = trip.Bench(lenient=True, prefix=tag, netlist=copies[(name, sign)])
        centre = rises[tsel]
        return own.rising(vdd, tsel, centre - 2.5, centre + 2.5, step=2.5,
                          resolution=resolution, max_runs=24)

    tasks = [(name, sign, tsel) for tsel in (0, 1) for name in DEVICES
             for sign in (1, -1)]
    found = dict(zip(tasks, pool_map(shifted, tasks, threads)))
    for name, sigma in sigmas.items():
        print(f"sigma_vth_{name}_mv = {1000 * sigma:.3f}")
    for tsel in (0, 1):
        print(f"rise_t{tsel}_c = {rises[tsel]:.3f}")
        total = 0.0
        for name in DEVICES:
            plus, minus = found[(name, 1, tsel)], found[(name, -1, tsel)]
            slope = (plus - minus) / (2 * OFFSET_MV)
            sigma = sigmas[name]
            if name == "m6":
                sigma /= math.sqrt(M6_ACTIVE[tsel])
            part = abs(slope) * 1000 * sigma
            total += part ** 2
            print(f"rise_t{tsel}_{name}_plus_c = {plus:.3f}")
            print(f"rise_t{tsel}_{name}_minus_c = {minus:.3f}")
            print(f"slope_t{tsel}_{name}_c_per_mv = {slope:.4f}")
            print(f"sigma_t{tsel}_{name}_c = {part:.3f}")
        print(f"sigma_t{tsel}_listed_c = {math.sqrt(total):.3f}")


def kick_runs(vdd, threads, held_below=(0.0, 1), held_above=(0.7, 0)):
    """R10: decisions at trip - 1 C with vh preset low (cmp high), and at trip + 1 C
    with vh preset high (cmp low), against the cold and hot starts."""
    def one(tsel):
        bench = trip.Bench(lenient=True, prefix=f"t{tsel}_")
        rise = bench.rising(vdd, tsel, *WINDOW[tsel])
        out = {"rise": rise}
        for side, step, held in (("below", -1.0, held_below), ("above", 1.0, held_above)):
            temp = rise + step
            out[side] = {start: transient(bench, temp, vdd, tsel, start, held)
                         for start in ("cold", "hot", "held")}
        return out

    for tsel, out in enumerate(pool_map(one, (0, 1), threads)):
        print(f"rise_t{tsel}_c = {out['rise']:.2f}")
        for side in ("below", "above"):
            runs = out[side]
            settled = {start: settled_or_none(run["decisions"])
                       for start, run in runs.items()}
            for start, run in runs.items():
                decs = "".join("h" if hot else "c" for hot in run["decisions"])
                print(f"# tsel={tsel} {side} {start}: loads {decs}", file=sys.stderr)
                print(f"hot_t{tsel}_{side}_{start} = {flag(settled[start])}")
                print(f"vh_first_t{tsel}_{side}_{start}_v = {run['vh_load'][0]:.4f}")
            held = runs["held"]
            print(f"first_t{tsel}_{side}_held = {flag(held['decisions'][0])}")
            print(f"first_t{tsel}_{side}_cold = {flag(runs['cold']['decisions'][0])}")
            print(f"vb_before_t{tsel}_{side}_v = {held['vb_before']:.4f}")
            print(f"kick_t{tsel}_{side}_mv = {1000 * held['kick']:.2f}")
            print(f"kick_cold_t{tsel}_{side}_mv = {1000 * runs['cold']['kick']:.2f}")
            # what the history leaves on the held voltage at the first load
            carried = held["vh_load"][0] - runs["cold"]["vh_load"][0]
            print(f"carried_t{tsel}_{side}_mv = {1000 * carried:.2f}")
            same = None not in settled.values() and len(set(settled.values())) == 1
            print(f"same_t{tsel}_{side} = {int(same)}")


def fall_mc(vdd, resolution):
    """D3: rising and falling trip of one mismatch sample, both tsel."""
    bench = trip.Bench(lenient=True)
    for tsel in (0, 1):
        rise = bench.rising(vdd, tsel, *WINDOW[tsel], resolution=resolution,
                            max_runs=24)
        fall = bench.falling(vdd, tsel, rise, resolution=resolution, max_runs=24)
        hyst = ts.abs_diff(rise, fall)
        print(f"rise_t{tsel}_c = {rise:.3f}")
        print(f"fall_t{tsel}_c = {fall:.3f}")
        print(f"hyst_t{tsel}_c = {hyst:.3f}")
        print(f"hyst_within_1c_t{tsel} = {int(hyst <= 1.0)}")
    print(f"runs = {bench.count}")


def margin(vdd, resolution, threads):
    """D3: on-state vb at the sample instant 0.5 C below the rising trip against
    the comparator's rising threshold at that temperature."""
    def one(tsel):
        bench = trip.Bench(lenient=True, prefix=f"t{tsel}_")
        rise = bench.rising(vdd, tsel, *WINDOW[tsel], resolution=resolution,
                            max_runs=24)
        temp = rise - 0.5
        run = transient(bench, temp, vdd, tsel, "cold")
        return rise, run, comparator(bench, temp, vdd)

    for tsel, (rise, run, (vth_rise, vth_fall)) in enumerate(
            pool_map(one, (0, 1), threads)):
        vb, vh = run["vb_sample"][-1], run["vh_load"][-1]
        print(f"rise_t{tsel}_c = {rise:.3f}")
        print(f"hot_t{tsel}_below = {flag(settled_or_none(run['decisions']))}")
        print(f"vb_on_t{tsel}_v = {vb:.4f}")
        print(f"vh_on_t{tsel}_v = {vh:.4f}")
        print(f"vth_rise_t{tsel}_v = {vth_rise:.4f}")
        print(f"vth_fall_t{tsel}_v = {vth_fall:.4f}")
        print(f"margin_t{tsel}_mv = {1000 * (vb - vth_rise):.1f}")
        print(f"margin_vh_t{tsel}_mv = {1000 * (vh - vth_rise):.1f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["collapse", "sensitivity", "kick", "fall",
                                         "margin"])
    parser.add_argument("--tsel", type=int, choices=[0, 1], default=0)
    parser.add_argument("--resolution", type=float, default=0.1)
    parser.add_argument("--threads", type=int, default=1)
    args = parser.parse_args()
    if not 1 <= args.threads <= 3:
        raise SystemExit("review_core: 1 to 3 threads")
    vdd = float(trip.env("SIGNOFF_VDD"))
    if args.mode == "collapse":
        collapse(vdd, args.tsel, args.resolution, args.threads)
    elif args.mode == "sensitivity":
        sensitivity(vdd, args.resolution, args.threads)
    elif args.mode == "kick":
        kick_runs(vdd, args.threads)
    elif args.mode == "fall":
        fall_mc(vdd, args.resolution)
    else:
        margin(vdd, args.resolution, args.threads)


if __name__ == "__main__":
    try:
        main()
    except (ts.SimError, ts.TraceError, ts.BracketError, ReviewError) as error:
        print(f"review_core: {error}", file=sys.stderr)
        sys.exit(1)
