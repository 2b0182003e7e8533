# Ratioed mirror and beta core tests
import math
import re
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

import ngspice
from inclay import library
from inclay.checks import geometry
from inclay.primitives.beta_core import beta_core
from inclay.primitives.ratioed_mirror import pattern, ratioed_mirror

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "build" / "benches" / "mirror.spice"
NAMES = ("ota_load_mirror", "ota_bias_mirror", "ota_beta_core", "ota_cascode", "bandgap_mirror")
CELLS = {name: ROOT / "build" / "netlist" / f"{name}.spice" for name in NAMES}
FIGURES = ["load", "tail", "out", "n1", "g9", "core", "pc", "cascode_tail", "cascode_out", "bandgap_ab", "bandgap_ao",
           "bandgap_bo"]
STRIP = 34.0
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
MIRROR = dict(device=NFET, w=2, l=0.5, nf=1, reference=2, outputs=[("out", 2)], rows=1)
WIDTH_STEP = 1.02


def mirror(**changes):
    return ratioed_mirror("test_mirror", **{**MIRROR, **changes})


# refused just past each limit, accepted just inside
MIRROR_LIMITS = [
    ("l", dict(l=0.14), dict(l=0.15)),
    ("l", dict(l=0.25, nf=2, w=4), dict(l=0.26, nf=2, w=4)),
    ("l", dict(l=0.505), dict(l=0.51)),
    ("w", dict(w=0.41), dict(w=0.42)),
    ("w", dict(w=0.83, nf=2), dict(w=0.84, nf=2)),
    ("w", dict(w=100.01), dict(w=100)),
    ("w", dict(w=200.02, nf=2), dict(w=200, nf=2)),
    ("w", dict(w=0.425), dict(w=0.43)),
    ("nf", dict(nf=0), dict(nf=1)),
    ("nf", dict(nf=3, w=3), dict(nf=2, w=3)),
    ("nf", dict(nf=2.0), dict(nf=2)),
    ("reference", dict(reference=0), dict(reference=1, outputs=[("out", 2)])),
    ("outputs", dict(outputs=[("out", 0)]), dict(outputs=[("out", 1)], reference=2)),
    ("outputs", dict(outputs=[]), dict(outputs=[("out", 2)])),
    ("outputs", dict(outputs=[("ref", 2)]), dict(outputs=[("tail", 2)])),
    ("outputs", dict(outputs=[("out", 2), ("out", 2)]), dict(outputs=[("out", 2), ("tail", 2)])),
    ("outputs", dict(l=0.15, rows=8, outputs=[("a", 2), ("b", 2), ("c", 2)]),
     dict(l=0.15, rows=6, outputs=[("a", 2), ("b", 2)])),
    ("rows", dict(rows=0), dict(rows=1)),
    ("rows", dict(rows=17, reference=2, outputs=[("out", 16)]), dict(rows=16, reference=2, outputs=[("out", 16)])),
    ("rows", dict(rows=5), dict(rows=4)),
    ("rows", dict(rows=2, reference=1, outputs=[("out", 2)]), dict(rows=1, reference=1, outputs=[("out", 2)])),
    ("rows", dict(reference=1, outputs=[("out", 1)]), dict(reference=1, outputs=[("out", 2)])),
    ("rows", dict(reference=2, outputs=[("out", 16)]), dict(reference=2, outputs=[("out", 14)])),
    ("device", dict(device="sky130_fd_pr__nfet_01v8_lvt"), dict(device=NFET)),
    ("device", dict(device="nokit_nfet"), dict(device=PFET)),
    ("kit", dict(kit="nokit"), dict(kit="sky130A")),
    ("reference_net", dict(reference_net="vss"), dict(reference_net="n1")),
    ("reference_net", dict(reference_net="N1"), dict(reference_net="n1")),
    ("reference_net", dict(reference_net="out"), dict(reference_net="n1")),
    ("output_source", dict(output_source="vss"), dict(output_source="nr")),
    ("output_source", dict(output_source="out"), dict(output_source="nr")),
    ("output_source", dict(output_source="ref"), dict(output_source="nr")),
    ("outputs", dict(output_source="nr", outputs=[("nr", 2)]), dict(output_source="nr", outputs=[("pb", 2)])),
    ("output_source", dict(output_source={"nokit": "nr"}), dict(output_source={"out": "nr"})),
    ("output_source", dict(output_source={"out": "out"}), dict(output_source={"out": "nr"})),
    ("output_source", dict(reference_source="out"), dict(reference_source="pr")),
    ("output_source", dict(reference_source="vdd"), dict(reference_source="pr")),
    ("dummy_length", dict(dummy_length=0.14), dict(dummy_length=0.15)),
    ("dummy_length", dict(dummy_length=0.155), dict(dummy_length=0.16)),
    ("dummy_length", dict(dummy_length="2"), dict(dummy_length=2)),
    ("reference_drain", dict(reference_drain="vdd"), dict(reference_drain="da")),
    ("reference_drain", dict(reference_drain="ref"), dict(reference_drain="da")),
    ("reference_drain", dict(reference_drain="out"), dict(reference_drain="da")),
    ("reference_drain", dict(reference_drain="Da"), dict(reference_drain="da")),
    ("output_source", dict(reference_drain="nr", output_source="nr"), dict(reference_drain="da", output_source="nr")),
    ("order", dict(order=[["ref", "out", "ref", "out"]]), dict(order=[["out", "ref", "ref", "out"]])),
    ("order", dict(order=[["out", "ref", "ref", "out", "out"]]), dict(order=[["out", "ref", None, "ref", "out"]])),
    ("order", dict(order=[["out", "ref", "ref", "tail"]]), dict(order=[["out", "ref", "ref", "out"]])),
    ("order", dict(order=[["out", "ref"], ["ref", "out"]]), dict(rows=2, order=[["out", "ref"], ["ref", "out"]])),
    ("order", dict(rows=2, order=[["out", "ref"], ["ref", "out", None]]),
     dict(rows=2, order=[["out", "ref", None], [None, "ref", "out"]])),
    ("order", dict(order=[[None] * 7 + ["out", "ref", "ref", "out"] + [None] * 6]),
     dict(order=[[None] * 6 + ["out", "ref", "ref", "out"] + [None] * 6])),
    ("order", dict(order="out ref ref out"), dict(order=[("out", "ref", "ref", "out")])),
    ("order", dict(reference_drain="da", order=[["out", "ref", "ref", "out"]]),
     dict(reference_drain="da", order=[["out", "da", "da", "out"]])),
]


@pytest.mark.parametrize("parameter, refused, accepted", MIRROR_LIMITS)
def test_mirror_limits(parameter, refused, accepted):
    print(f"mirror: {parameter} refused at {refused}, accepted at {accepted}")
    with pytest.raises(ValueError, match=parameter):
        mirror(**refused)
    assert mirror(**accepted).name == "test_mirror"


def grid_centroids(grid):
    """Centroid of each group in grid steps, from the positions alone."""
    positions = {}
    for row, line in enumerate(grid):
        for column, group in enumerate(line):
            if group is not None:
                positions.setdefault(group, []).append((column, row))
    return {group: (sum(x for x, _ in cells) / len(cells), sum(y for _, y in cells) / len(cells))
            for group, cells in positions.items()}


@pytest.mark.parametrize("name, reference, outputs, names, rows", [
    ("ota_load_mirror", 2, [2], ["out"], 4),
    ("ota_bias_mirror", 2, [16, 18, 2, 2], ["tail", "out", "n1", "g9"], 5),
    ("ota_beta_core", 1, [4, 2], ["pb", "pc"], 1),
    ("ota_cascode", 4, [16, 18], ["tail", "out"], 4),
])
def test_signed_off_patterns(name, reference, outputs, names, rows):
    print(f"{name}: pattern centroids and unit counts")
    grid = pattern(rows, reference, outputs)
    for line in reversed(grid):
        print(f"{name}:   " + " ".join("." if group is None else "R" if group == 0 else str(group) for group in line))
    found = grid_centroids(grid)
    print(f"{name}: centroids {found}")
    assert sorted(found) == list(range(len(outputs) + 1))
    for group in found:
        assert found[group] == pytest.approx(found[0], abs=1e-12)
    counts = [sum(line.count(group) for line in grid) for group in range(len(outputs) + 1)]
    assert counts == [reference] + outputs

    # the cell draws that grid: one device line per unit and a dummy at each row end
    cell = library.CELLS[name]()
    lines = [line for line in cell.netlist.splitlines() if line.startswith("X")]
    spare = sum(line.count(None) for line in grid)
    assert len(lines) == sum(counts) + spare + 2 * rows
    assert cell.dummies == spare + 2 * rows
    reference_net = {"ota_beta_core": "n1", "ota_cascode": "pc"}.get(name, "ref")
    assert [(mirror.reference, mirror.outputs) for mirror in cell.mirrors] == [(reference_net, names)]


def test_bias_mirror_pattern():
    print("ota_bias_mirror: its 40 units fill 5 rows of 8")
    grid = pattern(5, 2, [16, 18, 2, 2])
    assert len(grid) == 5 and all(len(line) == 8 for line in grid)
    spare = [(row, column) for row, line in enumerate(grid) for column, group in enumerate(line) if group is None]
    print(f"ota_bias_mirror: dummies at {spare}")
    assert spare == []

    # every group is point-symmetric about the centre
    for row, line in enumerate(grid):
        for column, group in enumerate(line):
            assert grid[4 - row][7 - column] == group


def test_beta_core_pattern():
    print("ota_beta_core: M11 at the centre of one row of M22 and M47 units")
    grid = pattern(1, 1, [4, 2])
    print(f"ota_beta_core: {grid}")
    assert grid == [[1, 2, 1, 0, 1, 2, 1]]
    cell = library.ota_beta_core()
    units = [line.split()[0] for line in cell.netlist.splitlines() if line.startswith("X")]
    assert units == ["Xd_r0c0", "Xpb_r0c1", "Xpc_r0c2", "Xpb_r0c3", "Xn1_r0c4", "Xpb_r0c5", "Xpc_r0c6", "Xpb_r0c7",
                     "Xd_r0c8"]


def test_load_mirror_pattern():
    print("ota_load_mirror: one column, the reference in the middle rows, short end dummies")
    assert pattern(4, 2, [2]) == [[1], [0], [0], [1]]
    cell = library.ota_load_mirror()
    dummies = [line for line in cell.netlist.splitlines() if line.startswith("Xd_")]
    assert len(dummies) == 8
    assert all(" w=18.5 l=2 nf=1 " in line and line.split()[1:5] == ["vss"] * 4 for line in dummies)


BANDGAP_ORDER = ["da", "db", "do", "do", "db", "da", "da", "db", "do", "do", "db", "da"]


def test_bandgap_mirror_row():
    print("bandgap_mirror: A B O O B A A B O O B A between two 10/8 end dummies, no diode")
    cell = library.bandgap_mirror()
    units = [line.split() for line in cell.netlist.splitlines() if line.startswith("X")]
    names = [words[0] for words in units]
    print(f"bandgap_mirror: {' '.join(names)}")
    assert names == ["Xd_r0c0"] + [f"X{net}_r0c{column + 1}" for column, net in enumerate(BANDGAP_ORDER)] + ["Xd_r0c13"]
    assert cell.dummies == 2
    assert all(words[1:5] == ["vdd"] * 4 for words in units if words[0].startswith("Xd_"))
    assert all(words[2:5] == ["g", "vdd", "vdd"] for words in units if not words[0].startswith("Xd_"))
    assert all(" w=10 l=8 nf=1 " in line for line in cell.netlist.splitlines() if line.startswith("X"))
    assert cell.netlist.splitlines()[1] == ".subckt bandgap_mirror g da db do vdd vss"
    assert [port.name for port in cell.ports] == ["g", "da", "db", "do", "vdd", "vss"]
    assert [port.layer for port in cell.ports] == ["met3"] * 5 + ["met1"]
    assert [ring.name for ring in cell.rings] == ["nwell_ring", "ptap_ring"]
    assert cell.declaration("x.gds")["mirrors"] == [
        {"name": "bandgap_mirror", "device": PFET, "reference": "da", "outputs": ["db", "do"]}]

    # every group's positions sum to zero about the row's centre
    offsets = {}
    for column, net in enumerate(BANDGAP_ORDER):
        offsets.setdefault(net, []).append(2 * column - (len(BANDGAP_ORDER) - 1))
    print(f"bandgap_mirror: doubled offsets {offsets}")
    assert all(sum(values) == 0 and len(values) == 4 for values in offsets.values())


SMALL_PLAIN = """\
* small_plain: 2:2 mirror of 2/0.5 units, nf = 1
.subckt small_plain g a b vss
Xd_r0c0 vss vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xa_r0c1 a g vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xb_r0c2 b g vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xb_r0c3 b g vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xa_r0c4 a g vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xd_r0c5 vss vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends small_plain
"""


def test_plain_gate_netlist_text():
    print("mirror: a mirror with a plain gate pin and the reference drain a port of its own")
    cell = ratioed_mirror("small_plain", NFET, w=2, l=0.5, nf=1, reference=2, outputs=[("b", 2)], rows=1,
                          reference_net="g", reference_drain="a", order=[["a", "b", "b", "a"]])
    assert cell.netlist == SMALL_PLAIN
    assert [port.name for port in cell.ports] == ["g", "a", "b", "vss"]
    assert cell.declaration("x.gds")["mirrors"] == [
        {"name": "small_plain", "device": NFET, "reference": "a", "outputs": ["b"]}]

    # the searched pattern serves the plain form too, the reference at the centre
    searched = ratioed_mirror("small_plain", NFET, w=2, l=0.5, nf=1, reference=2, outputs=[("b", 2)], rows=1,
                              reference_net="g", reference_drain="a")
    units = [line.split()[0] for line in searched.netlist.splitlines() if line.startswith("X")]
    assert units == ["Xd_r0c0", "Xb_r0c1", "Xa_r0c2", "Xa_r0c3", "Xb_r0c4", "Xd_r0c5"]


def test_bandgap_gate_is_its_own_net():
    print("geometry: in the built bandgap_mirror the g label and each drain label are on separate nets")
    gds = ROOT / "build" / "gds" / "bandgap_mirror.gds"
    assert gds.is_file(), f"{gds} is missing; run 'make layout'"
    layout, top = geometry.load({"cell": "bandgap_mirror", "gds": str(gds)})
    l2n, shapes, _, _ = geometry.connectivity(layout, top, PFET)
    nets = {label: set(geometry.label_nets(layout, top, l2n, shapes, label)) for label in ("g", "da", "db", "do")}
    print(f"bandgap_mirror: nets {nets}")
    for first in nets:
        for second in nets:
            if first < second:
                assert not nets[first] & nets[second], f"{first} and {second} share a net"


@pytest.mark.parametrize("name, widths, length, sources", [
    ("ota_load_mirror", {"ref": 37, "out": 37}, "16", {"ref": "vss", "out": "vss"}),
    ("ota_bias_mirror", {"ref": 200, "tail": 1600, "out": 1800, "n1": 200, "g9": 200}, "1",
     {net: "vdd" for net in ("ref", "tail", "out", "n1", "g9")}),
    ("ota_beta_core", {"n1": 20, "pb": 80, "pc": 40}, "2", {"n1": "vss", "pb": "nr", "pc": "vss"}),
    ("ota_cascode", {"pc": 200, "tail": 800, "out": 900}, "0.5", {"pc": "pr", "tail": "tailc", "out": "outc"}),
    ("bandgap_mirror", {"da": 40, "db": 40, "do": 40}, "8", {"da": "vdd", "db": "vdd", "do": "vdd"}),
])
def test_signed_off_sizes(name, widths, length, sources):
    print(f"{name}: total width, length and source of each group against xschem/ota.sch")
    cell = library.CELLS[name]()
    totals = {}
    for line in cell.netlist.splitlines():
        if line.startswith("X") and not line.startswith("Xd_"):
            drain, _, source, _ = line.split()[1:5]
            totals[drain] = totals.get(drain, 0) + float(re.search(r"\bw=(\S+)", line)[1])
            assert re.search(r"\bl=(\S+)", line)[1] == length
            assert source == sources[drain]
    print(f"{name}: {totals}")
    assert totals == pytest.approx(widths)


@pytest.mark.parametrize("name, ports, rings", [
    ("ota_load_mirror", ["ref", "out", "vss"], ["ptap_ring"]),
    ("ota_bias_mirror", ["ref", "tail", "out", "n1", "g9", "vdd", "vss"], ["nwell_ring", "ptap_ring"]),
    ("ota_beta_core", ["n1", "pb", "pc", "nr", "vss"], ["ptap_ring"]),
    ("ota_cascode", ["pc", "tail", "out", "pr", "tailc", "outc", "vdd", "vss"], ["nwell_ring", "ptap_ring"]),
])
def test_cells_fit_the_strip(name, ports, rings):
    print(f"{name}: width with its rings and implant against the {STRIP:g} um strip, and its pins")
    cell = library.CELLS[name]()
    print(f"{name}: {cell.width:.2f} x {cell.height:.2f} um")
    assert cell.width <= STRIP
    assert [ring.name for ring in cell.rings] == rings
    assert [port.name for port in cell.ports] == ports
    assert cell.netlist.splitlines()[1] == f".subckt {name} {' '.join(ports)}"

    # met3 pins on the top edge, vss on the ring's top left corner inside the implant
    for port in cell.ports:
        assert port.layer == ("met1" if port.name == "vss" else "met3")
        top = cell.bbox[3] - (0.125 if port.name == "vss" else 0.0)
        assert port.rect[3] == pytest.approx(top)
    vss = cell.ports[-1].rect
    assert vss[0] == pytest.approx(cell.bbox[0] + 0.125)


@pytest.mark.parametrize("name", NAMES)
def test_symbol_pin_order(name):
    print(f"{name}: pins of xschem/{name}.sym in the cell's port order")
    text = (ROOT / "xschem" / f"{name}.sym").read_text()
    pins = re.findall(r"(?m)^B 5 .*\{name=(\w+) dir=inout\}$", text)
    cell = library.CELLS[name]()
    print(f"{name}: symbol {pins}")
    assert pins == [port.name for port in cell.ports]
    assert f'format="@name @pinlist {name}"' in text


def test_beta_core_limits():
    print("beta core: units refused when odd or under 2, accepted at 2")
    for units in (0, 1, 3, 2.0, True):
        with pytest.raises(ValueError, match="units"):
            beta_core("test_core", w=2, l=0.5, units=units)
    assert beta_core("test_core", w=2, l=0.5, units=2).name == "test_core"
    with pytest.raises(ValueError, match="l:"):
        beta_core("test_core", w=2, l=0.14, units=2)
    for count in (0, 1, 3, True):
        with pytest.raises(ValueError, match="sink"):
            beta_core("test_core", w=2, l=0.5, units=2, sink=("pc", count))
    assert [port.name for port in beta_core("test_core", w=2, l=0.5, units=2, sink=("pc", 2)).ports] == \
        ["n1", "pb", "pc", "nr", "vss"]


SMALL = """\
* small_mirror: 1:2 mirror of 2/0.5 units, nf = 2
.subckt small_mirror ref out vss
Xd_r0c0 vss vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xout_r0c1 out ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
Xref_r0c2 ref ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
Xout_r0c3 out ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
Xd_r0c4 vss vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends small_mirror
"""


def test_mirror_netlist_text():
    print("mirror: netlist of a 1:2 nfet mirror of two-finger units against the expected text")
    cell = ratioed_mirror("small_mirror", NFET, w=2, l=0.5, nf=2, reference=1, outputs=[("out", 2)], rows=1)
    assert cell.netlist == SMALL
    assert "m=" not in cell.netlist
    assert cell.declaration("x.gds")["mirrors"] == [
        {"name": "small_mirror", "device": NFET, "reference": "ref", "outputs": ["out"]}]
    assert [ring.kind for ring in cell.rings] == ["ptap"]


SMALL_CORE = """\
* small_core: 1:2 mirror of 2/0.5 units, nf = 1
.subckt small_core n1 pb nr vss
Xd_r0c0 vss vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpb_r0c1 pb n1 nr vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn1_r0c2 n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpb_r0c3 pb n1 nr vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xd_r0c4 vss vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends small_core
"""

SHORT_DUMMIES = """\
* short_dummies: 1:2 mirror of 2/4 units, nf = 1
.subckt short_dummies ref out vss
Xd_r0c0 vss vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xout_r0c1 out ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xd_r0c2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xd_r1c0 vss vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xref_r1c1 ref ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xd_r1c2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xd_r2c0 vss vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xout_r2c1 out ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xd_r2c2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends short_dummies
"""


def test_beta_core_netlist_text():
    print("beta core: netlist of a 1:2 core against the expected text")
    cell = beta_core("small_core", w=2, l=0.5, units=2)
    assert cell.netlist == SMALL_CORE
    assert "m=" not in cell.netlist
    assert cell.declaration("x.gds")["mirrors"] == [
        {"name": "small_core", "device": NFET, "reference": "n1", "outputs": ["pb"]}]
    assert [port.name for port in cell.ports] == ["n1", "pb", "nr", "vss"]


def test_short_dummies_netlist_text():
    print("mirror: end dummies of their own length, and a narrower cell for them")
    cell = ratioed_mirror("short_dummies", NFET, w=2, l=4, nf=1, reference=1, outputs=[("out", 2)], rows=3,
                          dummy_length=1)
    assert cell.netlist == SHORT_DUMMIES
    full = ratioed_mirror("full_dummies", NFET, w=2, l=4, nf=1, reference=1, outputs=[("out", 2)], rows=3)
    print(f"mirror: {cell.width:.2f} um against {full.width:.2f} um with full dummies")
    assert full.width - cell.width == pytest.approx(2 * (4 - 1))
    assert cell.dummies == full.dummies == 6


def test_pfet_mirror_ports():
    print("mirror: a pfet mirror has vdd on its sources and a vss ring outside")
    cell = ratioed_mirror("small_pmirror", PFET, w=2, l=0.5, nf=1, reference=1, outputs=[("a", 2), ("b", 4)], rows=3)
    assert cell.netlist.splitlines()[1] == ".subckt small_pmirror ref a b vdd vss"
    assert all(line.split()[3:5] == ["vdd", "vdd"] for line in cell.netlist.splitlines() if line.startswith("X"))
    assert [ring.kind for ring in cell.rings] == ["ntap", "ptap"]


def test_cascode_row_sources():
    print("mirror: a cascode row, its diode's source on pr and each output's source on its own net")
    cell = ratioed_mirror("small_cascode", PFET, w=2, l=0.5, nf=1, reference=2, outputs=[("tail", 2), ("out", 2)],
                          rows=2, reference_net="pc", output_source={"tail": "tailc", "out": "outc"},
                          reference_source="pr")
    assert cell.netlist.splitlines()[1] == ".subckt small_cascode pc tail out pr tailc outc vdd vss"
    units = [line.split() for line in cell.netlist.splitlines() if line.startswith("X") and not line.startswith("Xd_")]
    terminals = {(words[1], words[2], words[3], words[4]) for words in units}
    assert terminals == {("pc", "pc", "pr", "vdd"), ("tail", "pc", "tailc", "vdd"), ("out", "pc", "outc", "vdd")}
    assert [port.name for port in cell.ports][:-1] == ["pc", "tail", "out", "pr", "tailc", "outc", "vdd"]


def test_mirror_with_one_output_on_the_supply():
    print("mirror: an nfet mirror with one output's source on nr and another's on vss")
    cell = ratioed_mirror("small_split", NFET, w=2, l=0.5, nf=1, reference=1, outputs=[("pb", 2), ("pc", 2)], rows=1,
                          reference_net="n1", output_source={"pb": "nr", "pc": "vss"})
    assert cell.netlist.splitlines()[1] == ".subckt small_split n1 pb pc nr vss"
    sources = {words[1]: words[3] for words in (line.split() for line in cell.netlist.splitlines())
               if words and words[0].startswith("X") and not words[0].startswith("Xd_")}
    assert sources == {"n1": "vss", "pb": "nr", "pc": "vss"}


class BenchError(RuntimeError):
    pass


def run_bench(folder, cells=None, deck=DECK):
    """Run the mirror deck at tt on the cells' schematic netlists; returns the
    signed figures by name and the list of printed ratio_err_pct values."""
    cells = cells or CELLS
    if not deck.is_file():
        raise BenchError(f"no deck at {deck}")
    try:
        output = ngspice.run_with_cells(deck.read_text(), folder, cells.values())
    except ngspice.SimulationError as error:
        raise BenchError(str(error)) from None

    # read the figures
    signed = {name: float(value) for name, value in re.findall(rf"(?m)^ratio_signed_pct_(\w+) = ({NUMBER})\s*$", output)}
    errors = [float(value) for value in re.findall(rf"(?m)^ratio_err_pct = ({NUMBER})\s*$", output)]
    if sorted(signed) != sorted(FIGURES) or len(errors) != len(FIGURES):
        raise BenchError(f"expected {len(FIGURES)} signed figures and {len(FIGURES)} ratio_err_pct lines, "
                         f"read {signed} and {errors}")
    if not all(math.isfinite(value) for value in [*signed.values(), *errors]):
        raise BenchError("a figure is not finite")
    return signed, errors


def widen(text, prefix, factor):
    changed = 0
    lines = []
    for line in text.splitlines():
        if line.startswith(prefix):
            line = re.sub(r"\bw=(" + NUMBER + ")", lambda match: f"w={float(match[1]) * factor:.6g}", line)
            changed += 1
        lines.append(line)
    return "\n".join(lines) + "\n", changed


@pytest.fixture(scope="module")
def schematic_cells():
    assert DECK.is_file(), f"{DECK} is missing; run 'make netlists'"
    for path in CELLS.values():
        assert path.is_file(), f"{path} is missing; run 'make layout'"
    return {name: path.read_text() for name, path in CELLS.items()}


def test_matched_mirrors_read_zero(schematic_cells, tmp_path):
    print("mirror bench: schematic netlists at tt")
    signed, errors = run_bench(tmp_path)
    print(f"mirror bench: signed {signed}, ratio_err_pct {errors}")
    assert all(abs(value) < 1e-4 for value in signed.values())
    assert errors == pytest.approx([abs(signed[name]) for name in FIGURES], rel=1e-4, abs=1e-9)


@pytest.mark.parametrize("cell, prefix, count, figure", [
    ("ota_load_mirror", "Xout_", 2, "load"),
    ("ota_bias_mirror", "Xtail_", 16, "tail"),
    ("ota_bias_mirror", "Xn1_", 2, "n1"),
    ("ota_bias_mirror", "Xg9_", 2, "g9"),
    ("ota_bias_mirror", "Xref_", 2, None),
    ("ota_beta_core", "Xpb_", 4, "core"),
    ("ota_beta_core", "Xn1_", 1, None),
    ("ota_beta_core", "Xpc_", 2, "pc"),
    ("ota_cascode", "Xtail_", 16, "cascode_tail"),
    ("ota_cascode", "Xout_", 18, "cascode_out"),
    ("ota_cascode", "Xpc_", 4, None),
])
def test_wider_units(schematic_cells, tmp_path, cell, prefix, count, figure):
    print(f"mirror bench: {cell} units {prefix}* {100 * (WIDTH_STEP - 1):g} % wider")
    text, changed = widen(schematic_cells[cell], prefix, WIDTH_STEP)
    assert changed == count
    (tmp_path / f"{cell}.spice").write_text(text)
    signed, errors = run_bench(tmp_path, {**CELLS, cell: tmp_path / f"{cell}.spice"})
    print(f"mirror bench: signed {signed}, ratio_err_pct {errors}")

    # In weak inversion the current follows W: a wider output reads +2 %, a
    # wider reference takes its share and every output reads 1/1.02 - 1.
    expected = {name: 0.0 for name in signed}
    if figure:
        expected[figure] = 100 * (WIDTH_STEP - 1)
    else:
        followers = {"ota_beta_core": ["core", "pc"], "ota_cascode": ["cascode_tail", "cascode_out"]}.get(
            cell, ["tail", "out", "n1", "g9"])
        expected.update({name: 100 * (1 / WIDTH_STEP - 1) for name in followers})
    print(f"mirror bench: expected {expected}")
    for name, value in expected.items():
        assert signed[name] == pytest.approx(value, abs=0.15)
    assert errors == pytest.approx([abs(signed[name]) for name in FIGURES], rel=1e-4, abs=1e-9)


@pytest.mark.parametrize("prefix, expected", [
    ("Xda_", {"bandgap_ab": 100 * (1 / WIDTH_STEP - 1), "bandgap_ao": 100 * (1 / WIDTH_STEP - 1), "bandgap_bo": 0.0}),
    ("Xdb_", {"bandgap_ab": 100 * (WIDTH_STEP - 1), "bandgap_ao": 0.0, "bandgap_bo": 100 * (1 / WIDTH_STEP - 1)}),
    ("Xdo_", {"bandgap_ab": 0.0, "bandgap_ao": 100 * (WIDTH_STEP - 1), "bandgap_bo": 100 * (WIDTH_STEP - 1)}),
])
def test_bandgap_wider_units(schematic_cells, tmp_path, prefix, expected):
    print(f"mirror bench: bandgap_mirror units {prefix}* {100 * (WIDTH_STEP - 1):g} % wider")
    text, changed = widen(schematic_cells["bandgap_mirror"], prefix, WIDTH_STEP)
    assert changed == 4
    (tmp_path / "bandgap_mirror.spice").write_text(text)
    signed, errors = run_bench(tmp_path, {**CELLS, "bandgap_mirror": tmp_path / "bandgap_mirror.spice"})
    print(f"mirror bench: signed {signed}")

    # The gate comes from the bench's own diode, so only the widened group's pairs move. At 10/8 and
    # 0.33 uA the model's current follows about 0.9 of a change in width, so 2 % wider reads about 1.8 %.
    for name in FIGURES:
        assert signed[name] == pytest.approx(expected.get(name, 0.0), abs=0.25)
        assert abs(signed[name]) < 1e-3 or signed[name] * expected.get(name, 0.0) > 0
    assert errors == pytest.approx([abs(signed[name]) for name in FIGURES], rel=1e-4, abs=1e-9)


def mirror_limit():
    """The mirror_ratio row's limit in % from the locked primitives limits."""
    limits = tomllib.loads((ROOT / "signoff" / "primitives.limits.toml").read_text())
    rows = [row for row in limits["spec"] if row["name"] == "mirror_ratio"]
    assert len(rows) == 1 and rows[0]["figure"] == "mirror.ratio_err_pct"
    return rows[0]["max"]


@pytest.mark.parametrize("factor, past", [(1.011, True), (1 / 1.011, True), (1.009, False), (1 / 1.009, False)])
def test_beta_core_at_the_limit(schematic_cells, tmp_path, factor, past):
    limit = mirror_limit()
    print(f"mirror bench: M22 units {100 * (factor - 1):+.2f} % in width against the {limit:g} % row")
    text, changed = widen(schematic_cells["ota_beta_core"], "Xpb_", factor)
    assert changed == 4
    (tmp_path / "ota_beta_core.spice").write_text(text)
    signed, errors = run_bench(tmp_path, {**CELLS, "ota_beta_core": tmp_path / "ota_beta_core.spice"})
    print(f"mirror bench: core {signed['core']:+.4f} %, worst ratio_err_pct {max(errors):.4f} %")

    # the core's figure alone moves, and it decides the row
    assert signed["core"] == pytest.approx(100 * (factor - 1), abs=0.05)
    assert max(errors) == pytest.approx(abs(signed["core"]), rel=1e-4)
    assert (max(errors) > limit) == past


# A unit's current follows about 0.9 of a change in its width here, so the cases past the 1 % row
# widen by 1.25 % and those under it by 0.95 %.
@pytest.mark.parametrize("prefix, factor, past", [
    ("Xda_", 1.0125, True), ("Xda_", 1 / 1.0125, True), ("Xda_", 1.0095, False), ("Xda_", 1 / 1.0095, False),
    ("Xdb_", 1.0125, True), ("Xdo_", 1 / 1.0125, True), ("Xdb_", 1.0095, False), ("Xdo_", 1 / 1.0095, False),
])
def test_bandgap_at_the_limit(schematic_cells, tmp_path, prefix, factor, past):
    limit = mirror_limit()
    print(f"mirror bench: bandgap_mirror units {prefix}* {100 * (factor - 1):+.2f} % in width against the {limit:g} % row")
    text, changed = widen(schematic_cells["bandgap_mirror"], prefix, factor)
    assert changed == 4
    (tmp_path / "bandgap_mirror.spice").write_text(text)
    signed, errors = run_bench(tmp_path, {**CELLS, "bandgap_mirror": tmp_path / "bandgap_mirror.spice"})
    pairs = {name: signed[name] for name in ("bandgap_ab", "bandgap_ao", "bandgap_bo")}
    print(f"mirror bench: bandgap pairs {pairs}, worst ratio_err_pct {max(errors):.4f} %")

    # two of the three pairs hold the changed group and read the change; the bandgap decides the row
    moved = sorted(abs(value) for value in pairs.values())
    assert moved[0] == pytest.approx(0, abs=0.02)
    assert max(errors) == pytest.approx(moved[-1], rel=1e-4)
    assert (max(errors) > limit) == past


@pytest.mark.parametrize("damage, reason", [
    ("unknown cell", "ngspice exit"),
    ("cut short", "ngspice exit"),
    ("figure renamed", "expected 12"),
    ("core figure dropped", "expected 12"),
    ("bandgap figure dropped", "expected 12"),
    ("bandgap figure renamed", "expected 12"),
    ("empty", "is empty"),
])
def test_damaged_deck_raises(schematic_cells, tmp_path, damage, reason):
    print(f"mirror bench: damaged deck, {damage}")
    text = DECK.read_text()
    if damage == "unknown cell":
        text = re.sub(r"(?m) ota_bias_mirror$", " ota_bias_mirror_missing", text)
    elif damage == "cut short":
        text = text[: text.index(".control")]
    elif damage == "figure renamed":
        text = text.replace("print ratio_signed_pct_tail", "print ratio_signed_pct_missing")
    elif damage == "core figure dropped":
        text = text.replace("let ratio_err_pct = abs(ratio_signed_pct_core)\nprint ratio_err_pct\n", "")
    elif damage == "bandgap figure dropped":
        text = text.replace("let ratio_err_pct = abs(ratio_signed_pct_bandgap_bo)\nprint ratio_err_pct\n", "")
    elif damage == "bandgap figure renamed":
        text = text.replace("print ratio_signed_pct_bandgap_ao", "print ratio_signed_pct_bandgap_missing")
    else:
        text = ""
    deck = tmp_path / "damaged.spice"
    deck.write_text(text)
    with pytest.raises(BenchError, match=reason):
        run_bench(tmp_path, deck=deck)


def test_missing_deck_raises(tmp_path):
    print("mirror bench: missing deck")
    with pytest.raises(BenchError, match="no deck"):
        run_bench(tmp_path, deck=tmp_path / "absent.spice")


def moved_layout(tmp_path, name, unit, dx, dy):
    """The built GDS of a cell with one placed unit moved by (dx, dy) um."""
    cell = library.CELLS[name]()
    places = {op[2]: (op[3], op[4]) for op in cell.tcl.ops if op[0] == "place_device"}
    x, y = places[unit]
    gds = ROOT / "build" / "gds" / f"{name}.gds"
    assert gds.is_file(), f"{gds} is missing; run 'make layout'"
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(name)
    found = [inst for inst in top.each_inst()
             if abs(inst.dcplx_trans.disp.x - x) < 1e-3 and abs(inst.dcplx_trans.disp.y - y) < 1e-3]
    assert len(found) == 1, f"{len(found)} instances at ({x}, {y}) for {unit}"
    found[0].dcplx_trans = db.DCplxTrans(1, 0, False, x + dx, y + dy)
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return cell.declaration(path)


def mirror_outcome(declaration, name):
    results = geometry.check_declaration(declaration)
    for ok, message in results:
        print(f"geometry: {'pass' if ok else 'FAIL'} {message}")
    lines = [(ok, message) for ok, message in results if message.startswith(f"{name}: {name}")]
    assert len(lines) == 1, results
    return lines[0]


@pytest.mark.parametrize("name", NAMES)
def test_built_centroids(tmp_path, name):
    print(f"geometry: {name} as built, every group on the reference's centroid")
    declaration = library.CELLS[name]().declaration(ROOT / "build" / "gds" / f"{name}.gds")
    assert Path(declaration["gds"]).is_file(), f"{declaration['gds']} is missing; run 'make layout'"
    ok, message = mirror_outcome(declaration, name)
    assert ok, message


@pytest.mark.parametrize("name, unit, dx, dy, failed", [
    ("ota_beta_core", "pb_r0c1", 0.1, 0.0, "pb differs from n1 in x"),
    ("ota_beta_core", "n1_r0c4", 0.0, 0.05, "pb differs from n1 in y"),
    ("ota_load_mirror", "out_r3c1", 0.0, 0.02, "out differs from ref in y"),
    ("ota_bias_mirror", "g9_r1c3", 0.02, 0.0, "g9 differs from ref in x"),
    ("ota_bias_mirror", "n1_r2c3", 0.0, -0.02, "n1 differs from ref in y"),
    ("ota_cascode", "out_r0c1", 0.2, 0.0, "out differs from pc in x"),
    ("bandgap_mirror", "db_r0c2", 0.02, 0.0, "db differs from da in x"),
    ("bandgap_mirror", "do_r0c9", 0.0, -0.02, "do differs from da in y"),
    ("bandgap_mirror", "da_r0c12", -0.02, 0.0, "db differs from da in x, do differs from da in x"),
])
def test_moved_unit_fails(tmp_path, name, unit, dx, dy, failed):
    print(f"geometry: {name} with {unit} moved by ({dx}, {dy}) um")
    ok, message = mirror_outcome(moved_layout(tmp_path, name, unit, dx, dy), name)
    assert not ok
    assert failed in message
