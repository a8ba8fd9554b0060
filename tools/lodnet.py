"""Magic's flat extraction of a drawn cell with each MOS finger's sa and sb as drawn.

Magic writes no diffusion lengths, so a netlist from it simulates the models'
reference (saref = sbref = 3 um). For every gate (poly over diffusion, the
layout flattened) sa and sb are the distances from its two edges to the end of
its continuous diffusion along the channel, across any other gates on that
diffusion (BSIM4). sa is on the lower side (left for a channel along x, bottom
along y); for one finger the models' stress terms are symmetric in sa and sb.
Where the diffusion end is not straight across the width, the effective value
is BSIM4's: 1 / (sa + l/2) = sum over width segments of (w_i / w) / (sa_i + l/2).

Each device of Magic's .ext file is tied to its gate by the point that the .ext
gives (a corner of the gate's lowest tile), and to a line of ext2spice's netlist
by model, gate, source and drain, body, w and l: devices alike in these are in
parallel, so which of them gets which measured pair leaves the circuit as it is.
Every gate, device and line must be matched, or nothing is written.

    lodnet.py GDS EXT SPICE UNIT --ports SCHEMATIC -o OUT [--table TXT]
"""

import argparse
import dataclasses
import re
import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

DIFF = (65, 20)
POLY = (66, 20)
MOS = re.compile(r"sky130_fd_pr__(special_)?[np]fet_\w+")


class LodError(Exception):
    pass


@dataclasses.dataclass
class Gate:
    box: db.Box  # dbu
    along_x: bool  # channel direction
    l: float  # um
    w: float
    sa: float
    sb: float

    def place(self, dbu):
        c = self.box.center()
        return f"({c.x * dbu:.3f}, {c.y * dbu:.3f}) um"


@dataclasses.dataclass
class Device:
    model: str
    box: tuple  # magic units
    gate: str
    terms: tuple
    body: str
    w: int  # magic units
    l: int


# gds

def _side(strip, gate, lower, dbu, where):
    """Distance from a gate edge to the diffusion end, walked along x, over the gate's width.

    strip is the diffusion cut to the gate's width on one side of it; lower
    says it lies at lower x. Returns [(width, distance)] in dbu."""
    edge = gate.left if lower else gate.right
    ys = sorted({gate.bottom, gate.top} | {y for e in strip.edges().each() for y in (e.y1, e.y2)
                                           if gate.bottom < y < gate.top})
    reach = strip.bbox() + gate
    segments = []
    for y0, y1 in zip(ys, ys[1:]):
        band = strip & db.Region(db.Box(reach.left, y0, reach.right, y1))
        touching = [p.bbox() for p in band.each_merged()
                    if (p.bbox().right if lower else p.bbox().left) == edge]
        if len(touching) != 1 or touching[0].bottom != y0 or touching[0].top != y1:
            raise LodError(f"gate at {where}: no diffusion along its {'lower' if lower else 'upper'} "
                           f"edge over {y0 * dbu:.3f} to {y1 * dbu:.3f} um")
        b = touching[0]
        segments.append((y1 - y0, edge - b.left if lower else b.right - edge))
    return segments


def _effective(segments, length, dbu):
    """BSIM4's sa of an edge whose diffusion end varies across the width, in um."""
    width = sum(w for w, _ in segments)
    if len({d for _, d in segments}) == 1:
        return segments[0][1] * dbu
    inverse = sum(w / width / (d * dbu + length / 2) for w, d in segments)
    return 1 / inverse - length / 2


def gates(gds, cell=None):
    """Every gate of the flattened cell with its l, w, sa and sb. Returns (gates, dbu, top cell's name)."""
    path = Path(gds)
    if not path.is_file() or path.stat().st_size == 0:
        raise LodError(f"{gds}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LodError(f"{gds}: not a readable GDS file: {str(error).splitlines()[0]}") from None
    if cell is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LodError(f"{gds}: {len(tops)} top cells, name one")
        top = tops[0]
    elif layout.has_cell(cell):
        top = layout.cell(cell)
    else:
        raise LodError(f"{gds}: no cell {cell}")
    dbu = layout.dbu

    def region(layer):
        index = layout.find_layer(*layer)
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()

    diff, poly = region(DIFF), region(POLY)
    if any(e.dx() and e.dy() for e in diff.edges().each()):
        raise LodError(f"{gds}: diffusion with a slanted edge")
    found = []
    for shape in (diff & poly).merged().each():
        box = shape.bbox()
        where = f"({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f}) um"
        if not shape.is_box():
            raise LodError(f"gate at {where} is not a rectangle")
        beyond = {
            "left": db.Box(box.left - 1, box.bottom, box.left, box.top),
            "right": db.Box(box.right, box.bottom, box.right + 1, box.top),
            "bottom": db.Box(box.left, box.bottom - 1, box.right, box.bottom),
            "top": db.Box(box.left, box.top, box.right, box.top + 1),
        }
        sides = {name for name, strip in beyond.items() if not (diff & db.Region(strip)).is_empty()}
        if sides == {"left", "right"}:
            along_x, flip = True, db.Trans()
        elif sides == {"bottom", "top"}:
            along_x, flip = False, db.Trans(db.Trans.M45)  # swaps x and y
        else:
            raise LodError(f"gate at {where}: diffusion beyond its {', '.join(sorted(sides)) or 'no'} side(s), "
                           "not on two opposite sides")
        island = diff.interacting(db.Region(box)).transformed(flip)
        g = flip * box
        l, w = g.width() * dbu, g.height() * dbu
        far = island.bbox()
        lower = island & db.Region(db.Box(far.left, g.bottom, g.left, g.top))
        upper = island & db.Region(db.Box(g.right, g.bottom, far.right, g.top))
        sa = _effective(_side(lower, g, True, dbu, where), l, dbu)
        sb = _effective(_side(upper, g, False, dbu, where), l, dbu)
        found.append(Gate(box, along_x, l, w, sa, sb))
    if not found:
        raise LodError(f"{gds}: no gate (poly {POLY[0]}/{POLY[1]} over diffusion {DIFF[0]}/{DIFF[1]})")
    return found, dbu, top.name


# magic

def _words(line):
    return [a if a else b for a, b in re.findall(r'"([^"]*)"|(\S+)', line)]


def read_ext(path):
    """MOS devices of a flat .ext file, and {node name: canonical name} from its equiv and merge lines."""
    path = Path(path)
    if not path.is_file():
        raise LodError(f"{path}: no such .ext file")
    text = path.read_text(errors="replace")
    if not re.search(r"^tech \S+", text, re.M):
        raise LodError(f"{path}: not a Magic .ext file (no tech line)")
    parent = {}

    def find(name):
        parent.setdefault(name, name)
        while parent[name] != name:
            parent[name] = parent[parent[name]]
            name = parent[name]
        return name

    devices = []
    for n, line in enumerate(text.splitlines(), 1):
        words = _words(line)
        if not words:
            continue
        if words[0] in ("node", "substrate"):
            find(words[1])
        elif words[0] in ("equiv", "merge"):
            if len(words) < 3:
                raise LodError(f"{path}:{n}: unreadable {words[0]} line")
            parent[find(words[1])] = find(words[2])
        elif words[0] == "fet":
            raise LodError(f"{path}:{n}: an old-style fet line")
        elif words[0] == "device":
            if len(words) < 3 or not (words[1] == "msubckt" or MOS.fullmatch(words[2])):
                continue  # capacitors, resistors, diodes
            if words[1] != "msubckt" or not MOS.fullmatch(words[2]):
                raise LodError(f"{path}:{n}: device {words[1]} {words[2]} is not a MOS of the kit")
            try:
                box = tuple(int(v) for v in words[3:7])
                rest = words[7:]
                params = {}
                while rest and "=" in rest[0]:
                    key, value = rest.pop(0).split("=", 1)
                    params[key] = int(value)
                body, gate = rest[0], rest[1]
                terms = tuple(rest[4::3])
                if len(rest) != 4 + 3 * len(terms):
                    raise ValueError
                w, l = params["w"], params["l"]
            except (ValueError, IndexError, KeyError):
                raise LodError(f"{path}:{n}: unreadable device line") from None
            if len(terms) != 2:
                raise LodError(f"{path}:{n}: a MOS with {len(terms)} source/drain terminals")
            devices.append(Device(words[2], box, gate, terms, body, w, l))
    if not devices:
        raise LodError(f"{path}: no MOS device")
    return devices, {name: find(name) for name in list(parent)}


def read_spice(path):
    """ext2spice's netlist: (header lines, subcircuit name, element lines)."""
    path = Path(path)
    if not path.is_file():
        raise LodError(f"{path}: no such netlist")
    lines = path.read_text(errors="replace").splitlines()
    starts = [n for n, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [n for n, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise LodError(f"{path}: not one .subckt ... .ends")
    if any(line.startswith("+") for line in lines):
        raise LodError(f"{path}: continuation lines are not read")
    return lines[:starts[0]], lines[starts[0]].split()[1], lines[starts[0] + 1:ends[0]]


def ports_of(path, name):
    path = Path(path)
    if not path.is_file():
        raise LodError(f"{path}: no such schematic")
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            return [word for word in words[2:] if "=" not in word]
    raise LodError(f"{path}: no .subckt {name}")


# matching

def _um(text, where):
    match = re.fullmatch(r"([0-9.eE+-]+)(u?)", text)
    if not match:
        raise LodError(f"{where}: unreadable size {text}")
    return float(match[1]) * (1 if match[2] or float(match[1]) > 1e-3 else 1e6)


def annotate(gds, ext, spice, unit, ports_file, cell=None):
    """The netlist with sa, sb and nf on every MOS line, and a table of the gates."""
    found, dbu, name = gates(gds, cell)
    devices, canon = read_ext(ext)
    header, _, body = read_spice(spice)
    try:
        unit = float(Path(unit).read_text().split()[0])
    except (OSError, IndexError, ValueError):
        raise LodError(f"{unit}: no magic unit in it") from None
    ports = ports_of(ports_file, name)
    grid = round(unit / dbu)
    if grid < 1 or abs(unit / dbu - grid) > 1e-4:
        raise LodError(f"magic's unit {unit} um is no multiple of the GDS's {dbu} um")

    def nm(size):
        return round(size * 1000)

    # each .ext device to the gate under its point
    index = {}
    claimed = {}
    for n, device in enumerate(devices):
        x0, y0, x1, y1 = (v * grid for v in device.box)
        probe = db.Box(x0, y0, x1, y1)
        under = [k for k, gate in enumerate(found) if (gate.box & probe).area() > 0]
        if len(under) != 1:
            raise LodError(f"the {device.model} at ({x0 * dbu:.3f}, {y0 * dbu:.3f}) um lies on {len(under)} gates")
        k = under[0]
        if k in claimed:
            raise LodError(f"two devices on the gate at {found[k].place(dbu)}")
        claimed[k] = n
        gate = found[k]
        if (nm(gate.w), nm(gate.l)) != (nm(device.w * unit), nm(device.l * unit)):
            raise LodError(f"the gate at {gate.place(dbu)} is {gate.w:g} x {gate.l:g} um, "
                           f"magic's device w={device.w * unit:g} l={device.l * unit:g}")
        index[n] = k
    lost = [gate.place(dbu) for k, gate in enumerate(found) if k not in claimed]
    if lost:
        raise LodError(f"{len(lost)} gates with no device in {ext}, the first at {lost[0]}")

    def net(node, where):
        if node not in canon:
            raise LodError(f"{where}: node {node} is not in {ext}")
        return canon[node]

    def key(model, d, g, s, b, w, l, where):
        return (model, net(g, where), tuple(sorted((net(d, where), net(s, where)))), net(b, where), nm(w), nm(l))

    groups = defaultdict(list)
    for n, one in enumerate(devices):
        d, s = one.terms
        groups[key(one.model, d, one.gate, s, one.body, one.w * unit, one.l * unit, ext)].append(index[n])
    lines, table, counts = [], [], defaultdict(int)
    for line in body:
        words = line.split("$")[0].split()
        plain = [w for w in words[1:] if "=" not in w]
        if not plain or not MOS.fullmatch(plain[-1]):
            lines.append(line)
            continue
        where = f"{spice}: {words[0]}"
        values = {k.lower(): v for k, v in (w.split("=", 1) for w in words[1:] if "=" in w)}
        if len(plain) != 5 or words[0][0] not in "Xx" or "w" not in values or "l" not in values:
            raise LodError(f"{where}: not a MOS line of four nodes, a model, w and l")
        if {"sa", "sb", "sd", "nf"} & set(values):
            raise LodError(f"{where}: already has sa, sb, sd or nf")
        d, g, s, b, model = plain
        k = key(model, d, g, s, b, _um(values["w"], where), _um(values["l"], where), where)
        taken = counts[k]
        if taken >= len(groups.get(k, [])):
            raise LodError(f"{where}: {len(groups.get(k, []))} such devices in {ext}, more lines in the netlist")
        counts[k] += 1
        gate = found[groups[k][taken]]
        code, dollar, comment = line.partition("$")
        lines.append(f"{code.rstrip()} nf=1 sa={gate.sa:.6g} sb={gate.sb:.6g}" + (f" ${comment}" if dollar else ""))
        c = gate.box.center()
        table.append(f"{words[0]} {d} {g} {s} {b} {model} w={gate.w:g} l={gate.l:g} "
                     f"x={c.x * dbu:.3f} y={c.y * dbu:.3f} {'x' if gate.along_x else 'y'} sa={gate.sa:.6g} sb={gate.sb:.6g}")
    short = [k for k, members in groups.items() if counts[k] != len(members)]
    if short:
        k = short[0]
        raise LodError(f"{ext} has {len(groups[k])} {k[0]} on gate {k[1]} and sides {' '.join(k[2])}, "
                       f"{spice} {counts[k]}")
    nodes, wired = set(), set()
    for line in lines:
        plain = [w for w in line.split("$")[0].split()[1:] if "=" not in w]
        if line[:1] in "Xx":
            wired |= set(plain[:-1])
        nodes |= set(plain[:-1] if line[:1] in "Xx" else plain[:2])
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise LodError(f"{spice} has no net {', '.join(missing)} (ports of {name} in {ports_file})")
    # metal on no device: magic names an unlabelled piece a_X_Y#; a label on
    # one is an open, and a bench probing that name would read it
    loose = sorted(nodes - wired - set(ports) - {"0"})
    named = [node for node in loose if not node.endswith("#")]
    if named:
        raise LodError(f"labels on metal that reaches no device (an open): {', '.join(named)}")
    lines += [f"Rfloat{n} {node} 0 1e15" for n, node in enumerate(loose)]
    text = [f"* {name}: magic's flat extraction with each MOS finger's sa and sb as drawn (tools/lodnet.py)",
            *[line for line in header if not line.startswith("*")],
            f".subckt {name} {' '.join(ports)}", *lines, f".ends {name}", ""]
    return "\n".join(text), table


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("gds")
    parser.add_argument("ext", help="magic's flat .ext file")
    parser.add_argument("spice", help="ext2spice's netlist of that .ext file")
    parser.add_argument("unit", help="file holding magic's unit in um (cif scale out)")
    parser.add_argument("--ports", required=True, help="schematic whose .subckt line gives the port order")
    parser.add_argument("--cell", help="top cell (default: the GDS's only one)")
    parser.add_argument("-o", "--out", required=True)
    parser.add_argument("--table", help="one line a MOS: nets, size, gate centre, sa, sb")
    args = parser.parse_args(argv)
    try:
        text, table = annotate(args.gds, args.ext, args.spice, args.unit, args.ports, args.cell)
    except LodError as error:
        print(f"lodnet: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    if args.table:
        Path(args.table).write_text("\n".join(table) + "\n")
    print(f"lodnet: {len(table)} MOS with sa and sb in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
