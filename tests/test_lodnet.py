"""tools/lodnet.py on small layouts written here: a GDS of diffusion and poly
rectangles, the .ext device lines and ext2spice lines that Magic would give for
it (magic unit 0.005 um, GDS unit 0.001 um), and a schematic for the ports.
tests/cases/lodnet_garbled.ext ends a device line after its gate, and
tests/cases/lodnet_garbled.spice has no .ends."""

import re
import sys
from pathlib import Path

import pytest

db = pytest.importorskip("klayout.db")
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import lodnet  # noqa: E402

UNIT = 0.005
CASES = Path(__file__).parent / "cases"


def um(v):
    return round(v * 1000)


def write(tmp, diffs, gates, devices, lines=None, ports="D G S VSS"):
    """diffs and gates are (x1, y1, x2, y2) in um; devices are (gate index, d, g, s)
    in .ext order; lines, in the netlist's order, default to the devices'."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, boxes in (((65, 20), diffs), ((66, 20), gates)):
        index = layout.layer(*layer)
        for x1, y1, x2, y2 in boxes:
            top.shapes(index).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))
    layout.write(str(tmp / "top.gds"))
    ext = ["timestamp 1", "version 8.3", "tech sky130A", "scale 1000 1 500000"]
    nets = sorted({net for _, *three in devices for net in three} | {"VSS"})
    ext += [f'node "{net}" 0 0 0 0 ndif' for net in nets if net != "VSS"]
    ext.append('substrate "VSS" 0 0 0 0 ppd')
    spice = {}
    for n, (k, d, g, s) in enumerate(devices):
        px1, py1, px2, py2 = gates[k]
        a = next(a for a in diffs if a[0] < px2 and px1 < a[2] and a[1] < py2 and py1 < a[3])
        x1, y1, x2, y2 = (round(v / UNIT) for v in (max(px1, a[0]), max(py1, a[1]), min(px2, a[2]), min(py2, a[3])))
        along_x = py1 <= a[1] and py2 >= a[3]
        l, w = (x2 - x1, y2 - y1) if along_x else (y2 - y1, x2 - x1)
        ext.append(f'device msubckt sky130_fd_pr__nfet_01v8 {x1} {y1} {x1 + 1} {y1 + 1} l={l} w={w} '
                   f'"VSS" "{g}" {2 * l} 0 "{d}" {w} 0,0 "{s}" {w} 0,0')
        spice[n] = (f"X{n} {d} {g} {s} VSS sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0 ps=0 "
                    f"w={w * UNIT:g} l={l * UNIT:g}")
    order = range(len(devices)) if lines is None else lines
    body = [spice[n] if isinstance(n, int) else n for n in order]
    (tmp / "top.ext").write_text("\n".join(ext) + "\n")
    (tmp / "top.spice").write_text("* NGSPICE file created from top.ext\n\n.subckt top_flat\n"
                                   + "\n".join(body) + "\nC0 D VSS 1.5f $ **FLOATING\n.ends\n")
    (tmp / "top.unit").write_text(f"{UNIT}\n")
    (tmp / "schematic.spice").write_text(f".subckt top {ports}\n.ends top\n")
    return [str(tmp / name) for name in ("top.gds", "top.ext", "top.spice", "top.unit", "schematic.spice")]


def run(files):
    text, _ = lodnet.annotate(*files)
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            values = dict(re.findall(r"(\w+)=(\S+)", line))
            found[tuple(line.split()[1:4])] = (float(values["sa"]), float(values["sb"]), values["nf"])
    return text, found


def test_single_finger(tmp_path):
    # 6 um island, gate 1 um long centred: 2.5 um to each end
    files = write(tmp_path, [(0, 0, 6, 2)], [(2.5, -0.2, 3.5, 2.2)], [(0, "D", "G", "S")])
    text, found = run(files)
    assert found == {("D", "G", "S"): (2.5, 2.5, "1")}
    assert ".subckt top D G S VSS" in text and "C0 D VSS 1.5f" in text


def test_off_centre_sides(tmp_path):
    # sa is on the lower side: 1 um left of the gate, 4 um right
    files = write(tmp_path, [(0, 0, 6, 2)], [(1, -0.2, 2, 2.2)], [(0, "D", "G", "S")])
    assert run(files)[1] == {("D", "G", "S"): (1.0, 4.0, "1")}


def test_channel_along_y(tmp_path):
    # sa is the bottom side: 0.5 um below, 3 um above
    files = write(tmp_path, [(0, 0, 2, 4.5)], [(-0.2, 0.5, 2.2, 1.5)], [(0, "D", "G", "S")])
    assert run(files)[1] == {("D", "G", "S"): (0.5, 3.0, "1")}


def test_walk_across_dummy_and_shared_column(tmp_path):
    # end 0.5 | dummy 1 | 0.29 | A 1 | shared 0.29 | B 1 | 0.29 | dummy 1 | 0.5 end
    diff = [(0, 0, 5.87, 2)]
    poly = [(0.5, -0.2, 1.5, 2.2), (1.79, -0.2, 2.79, 2.2), (3.08, -0.2, 4.08, 2.2), (4.37, -0.2, 5.37, 2.2)]
    devices = [(0, "VSS", "VSS", "VSS"), (1, "S", "G", "D"), (2, "D", "G", "VSS"), (3, "VSS", "VSS", "VSS")]
    found = run(write(tmp_path, diff, poly, devices))[1]
    assert found[("S", "G", "D")] == pytest.approx((1.79, 3.08, "1"))
    assert found[("D", "G", "VSS")] == pytest.approx((3.08, 1.79, "1"))


def test_unlike_devices_not_swapped(tmp_path):
    # netlist order reversed from the .ext's: each line keeps its own gate
    diff = [(0, 0, 3, 2), (10, 0, 17, 4)]
    poly = [(1, -0.2, 2, 2.2), (13, -0.2, 14, 4.2)]
    devices = [(0, "D", "G", "S"), (1, "D", "G", "VSS")]
    files = write(tmp_path, diff, poly, devices, lines=[1, 0])
    text, found = run(files)
    assert found == {("D", "G", "S"): (1.0, 1.0, "1"), ("D", "G", "VSS"): (3.0, 3.0, "1")}
    assert text.index("X1 D G VSS") < text.index("X0 D G S")


def test_uneven_diffusion_end(tmp_path):
    # left end 1 um from the gate over the lower half of the width, 3 um over
    # the upper: 1 / (sa + 0.5) = 0.5 / 1.5 + 0.5 / 3.5, so sa = 1.6 um
    diff = [(1, 0, 6, 2), (-1, 1, 1, 2)]
    files = write(tmp_path, diff, [(2, -0.2, 3, 2.2)], [(0, "D", "G", "S")])
    assert run(files)[1][("D", "G", "S")] == pytest.approx((1.6, 3.0, "1"))


def test_parallel_devices_all_placed(tmp_path):
    # two fingers alike in nets and size share a group; both pairs are written
    diff = [(0, 0, 3, 2), (10, 0, 15, 2)]
    poly = [(1, -0.2, 2, 2.2), (12, -0.2, 13, 2.2)]
    found = run(write(tmp_path, diff, poly, [(0, "D", "G", "S"), (1, "D", "G", "S")]))[0]
    pairs = sorted(re.findall(r"sa=(\S+) sb=(\S+)", found))
    assert pairs == [("1", "1"), ("2", "2")]


def fails(files, pattern):
    with pytest.raises(lodnet.LodError, match=pattern):
        lodnet.annotate(*files)


def test_missing_and_garbled_inputs(tmp_path):
    files = write(tmp_path, [(0, 0, 6, 2)], [(2.5, -0.2, 3.5, 2.2)], [(0, "D", "G", "S")])
    fails([str(tmp_path / "none.gds"), *files[1:]], "no such GDS")
    (tmp_path / "garbled.gds").write_text("this is not a gds file\n")  # gds is never committed
    fails([str(tmp_path / "garbled.gds"), *files[1:]], "not a readable GDS")
    fails([files[0], str(tmp_path / "none.ext"), *files[2:]], "no such .ext")
    fails([files[0], str(CASES / "lodnet_garbled.ext"), *files[2:]], "unreadable device line")
    fails([*files[:2], str(tmp_path / "none.spice"), *files[3:]], "no such netlist")
    fails([*files[:2], str(CASES / "lodnet_garbled.spice"), *files[3:]], "not one .subckt")
    (tmp_path / "empty.unit").write_text("")
    fails([*files[:3], str(tmp_path / "empty.unit"), files[4]], "no magic unit")


def test_counts_must_agree(tmp_path):
    diff, poly = [(0, 0, 3, 2), (10, 0, 13, 2)], [(1, -0.2, 2, 2.2), (11, -0.2, 12, 2.2)]
    devices = [(0, "D", "G", "S"), (1, "D", "G", "S")]
    fails(write(tmp_path, diff, poly, devices, lines=[0]), "2 sky130_fd_pr__nfet_01v8 .* 1$")
    fails(write(tmp_path, diff, poly, devices, lines=[0, 1, 1]), "more lines in the netlist")
    fails(write(tmp_path, diff, poly, devices[:1], lines=[0]), "1 gates with no device")


def test_unmatched_device_or_node(tmp_path):
    files = write(tmp_path, [(0, 0, 6, 2)], [(2.5, -0.2, 3.5, 2.2)], [(0, "D", "G", "S")])
    ext = Path(files[1])
    good = ext.read_text()
    ext.write_text(good.replace(" 500 0 501 1 ", " 100 0 101 1 "))
    fails(files, "lies on 0 gates")
    ext.write_text(good.replace("l=200 w=400", "l=100 w=400"))
    fails(files, "magic's device")
    ext.write_text(good)
    Path(files[2]).write_text(Path(files[2]).read_text().replace("X0 D G S", "X0 D G Q"))
    fails(files, "node Q is not in")


def test_gate_without_diffusion_on_a_side(tmp_path):
    # poly ends on the diffusion's edge: no drain side
    files = write(tmp_path, [(0, 0, 3, 2)], [(2, -0.2, 3.5, 2.2)], [(0, "D", "G", "S")])
    fails(files, "not on two opposite sides")


def test_diffusion_over_part_of_the_width(tmp_path):
    # the source side covers only the lower half of the gate's width
    diff = [(2, 0, 6, 2), (0, 0, 2, 1)]
    fails(write(tmp_path, diff, [(2, -0.2, 3, 2.2)], [(0, "D", "G", "S")]), "no diffusion along its lower edge")


def test_floating_metal(tmp_path):
    # an unlabelled piece gets a path to ground; a labelled one is an open
    files = write(tmp_path, [(0, 0, 6, 2)], [(2.5, -0.2, 3.5, 2.2)], [(0, "D", "G", "S")])
    spice = Path(files[2])
    good = spice.read_text()
    spice.write_text(good.replace(".ends", "C1 a_10_n20# VSS 0.2f\n.ends"))
    assert "Rfloat0 a_10_n20# 0 1e15" in run(files)[0]
    spice.write_text(good.replace(".ends", "C1 VA VSS 0.2f\n.ends"))
    fails(files, "reaches no device .*: VA")


def test_missing_port(tmp_path):
    files = write(tmp_path, [(0, 0, 6, 2)], [(2.5, -0.2, 3.5, 2.2)], [(0, "D", "G", "S")], ports="D G S VSS EN")
    fails(files, "no net EN")


def test_command_fails_and_writes_nothing(tmp_path):
    files = write(tmp_path, [(0, 0, 6, 2)], [(2.5, -0.2, 3.5, 2.2)], [(0, "D", "G", "S")])
    out = tmp_path / "out.spice"
    args = [*files[:4], "--ports", files[4], "-o", str(out)]
    assert lodnet.main(args) == 0 and "sa=2.5 sb=2.5" in out.read_text()
    out.unlink()
    assert lodnet.main([str(tmp_path / "none.gds"), *args[1:]]) == 1
    assert not out.exists()
