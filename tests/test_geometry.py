# Ring and centroid check tests
import json
import pathlib
import random

import klayout.db as db
import pytest

from inclay import library, tech
from inclay.checks import geometry

# ABBA row of 1 um x 2 um gates, lower left corners in um
ROW = [("A", 0.0, 0.0), ("B", 2.5, 0.0), ("B", 5.0, 0.0), ("A", 7.5, 0.0)]
RINGS = [{"name": "nwell_ring", "kind": "ntap", "group": "pfet_gates"},
         {"name": "ptap_ring", "kind": "ptap", "group": "nwell"}]
PAIR = {"name": "pair", "device": "sky130_fd_pr__pfet_01v8", "gate_a": "ga", "gate_b": "gb"}
NTAP_HOLE = (-2.0, -2.0, 12.0, 5.5)
NWELL = (-3.0, -3.0, 13.0, 6.5)
PTAP_HOLE = (-4.0, -8.0, 14.0, 10.0)
WIDTH = 0.5


def paint(cell, name, box):
    cell.shapes(cell.layout().layer(*tech.GDS[name])).insert(db.DBox(*box))


def contact(cell, x, y):
    for name, half in (("licon", 0.085), ("li", 0.2), ("mcon", 0.085), ("met1", 0.2)):
        paint(cell, name, (x - half, y - half, x + half, y + half))


def ring(top, name, hole, gap=False, bar=False, notch=False):
    cell = top.layout().create_cell(name)
    x0, y0, x1, y1 = hole
    sides = [(x0 - WIDTH, y1, x1 + WIDTH, y1 + WIDTH), (x0 - WIDTH, y0 - WIDTH, x1 + WIDTH, y0), (x0 - WIDTH, y0, x0, y1)]
    middle = (y0 + y1) / 2

    # cut the right side
    if gap:
        sides += [(x1, y0, x1 + WIDTH, middle - 0.25), (x1, middle + 0.25, x1 + WIDTH, y1)]
    else:
        sides.append((x1, y0, x1 + WIDTH, y1))

    # split the hole, or push a tap tongue over the first gate
    if bar:
        sides.append((x0, y1 - 0.7, x1, y1 - 0.7 + WIDTH))
    if notch:
        sides.append((x0, 0.0, 0.5, 1.0))

    for side in sides:
        paint(cell, "tap", side)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans()))


def build(tmp_path, gates=ROW, drawn=("nwell_ring", "ptap_ring"), **faults):
    """A p-channel row inside an n-tap ring, n-well and p-tap ring, written to GDS."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    paint(top, "nwell", NWELL)
    if "nwell_ring" in drawn:
        ring(top, "top_nwell_ring", NTAP_HOLE, **faults)
    if "ptap_ring" in drawn:
        ring(top, "top_ptap_ring", PTAP_HOLE)

    # Draw gates with a contact above (A) or below (B). Neighbouring diffusions
    # abut, so a check that joins poly to diff shorts A to B.
    for letter, x, y in gates:
        paint(top, "diff", (x - 0.75, y, x + 1.75, y + 2.0))
        paint(top, "poly", (x, y - 1.0, x + 1.0, y + 3.0))
        pad = y + 2.6 if letter == "A" else y - 0.6
        rail = 7.0 if letter == "A" else -4.5
        contact(top, x + 0.5, pad)
        paint(top, "met1", (x + 0.3, min(pad, rail), x + 0.7, max(pad, rail)))

    # join each side on a met1 rail with its label
    for text, rail in (("ga", 7.0), ("gb", -4.5)):
        paint(top, "met1", (-1.0, rail - 0.2, 11.0, rail + 0.2))
        top.shapes(layout.layer(*tech.GDS["met1_label"])).insert(db.DText(text, 5.0, rail))

    path = tmp_path / "top.gds"
    layout.write(str(path))
    return path


def declaration(gds, rings=RINGS, pairs=(PAIR,), cell="top"):
    return {"cell": cell, "gds": str(gds), "rings": list(rings), "pairs": list(pairs)}


def outcome(results, name):
    """The one result line of a named ring or pair."""
    lines = [(ok, message) for ok, message in results if message.startswith(f"top: {name}")]
    assert len(lines) == 1, results
    return lines[0]


def moved(dx=0.0, dy=0.0):
    """The ABBA row with its second B gate moved."""
    row = list(ROW)
    letter, x, y = row[2]
    row[2] = (letter, x + dx, y + dy)
    return row


def swapped(pair):
    return {**pair, "gate_a": pair["gate_b"], "gate_b": pair["gate_a"]}


def test_closed_rings_and_pair_pass(tmp_path):
    print("geometry: closed n-tap ring around the p-channel gates, p-tap ring around the n-well")
    results = geometry.check_declaration(declaration(build(tmp_path)))
    print("\n".join(message for _, message in results))
    assert outcome(results, "nwell_ring")[0]
    assert outcome(results, "ptap_ring")[0]
    assert outcome(results, "pair")[0]
    assert len(results) == 3


RING_FAULTS = [
    ("ring with one gap", dict(gap=True), "no hole"),
    ("ring with two holes", dict(bar=True), "2 holes"),
    ("group partly outside the hole", dict(notch=True), "outside the hole"),
    ("deleted ring", dict(drawn=("ptap_ring",)), "not drawn"),
]


@pytest.mark.parametrize("case, fault, words", RING_FAULTS, ids=[case[0] for case in RING_FAULTS])
def test_ring_faults(tmp_path, case, fault, words):
    print(f"geometry: {case}")
    results = geometry.check_declaration(declaration(build(tmp_path, **fault)))
    ok, message = outcome(results, "nwell_ring")
    print(message)
    assert not ok
    assert "nwell_ring" in message and words in message
    assert outcome(results, "ptap_ring")[0]


DECLARATION_FAULTS = [
    ("unknown ring kind", [{"name": "nwell_ring", "kind": "xtap", "group": "pfet_gates"}], "unknown ring kind"),
    ("unknown group", [{"name": "nwell_ring", "kind": "ntap", "group": "gates"}], "unknown group"),
    ("empty group", [{"name": "nwell_ring", "kind": "ntap", "group": "nfet_gates"}], "empty"),
]


@pytest.mark.parametrize("case, rings, words", DECLARATION_FAULTS, ids=[case[0] for case in DECLARATION_FAULTS])
def test_declared_ring_faults(tmp_path, case, rings, words):
    print(f"geometry: {case}")
    results = geometry.check_declaration(declaration(build(tmp_path), rings=rings, pairs=()))
    ok, message = outcome(results, "nwell_ring")
    print(message)
    assert not ok and words in message


PAIR_FAULTS = [
    ("B gate 10 nm right", dict(dx=0.010), "x"),
    ("B gate 10 nm up", dict(dy=0.010), "y"),
]


@pytest.mark.parametrize("order", ["a_b", "b_a"])
@pytest.mark.parametrize("case, shift, axis", PAIR_FAULTS, ids=[case[0] for case in PAIR_FAULTS])
def test_pair_offset_fails(tmp_path, case, shift, axis, order):
    # Moving one of two equal B gates moves the B centroid by half as much,
    # so 10 nm puts the centroids one 5 nm grid step apart.
    print(f"geometry: {case}, declared {order}")
    pair = PAIR if order == "a_b" else swapped(PAIR)
    results = geometry.check_declaration(declaration(build(tmp_path, gates=moved(**shift)), pairs=[pair]))
    ok, message = outcome(results, "pair")
    print(message)
    assert not ok
    assert f"differ in {axis} by" in message
    assert "0.0050" in message


def test_centroid_against_calculation(tmp_path):
    print("geometry: A centroid of a four-gate row against a calculation")
    gates = [("A", 0.0, 0.0), ("B", 2.5, 0.0), ("B", 5.0, 0.0), ("A", 7.5, 0.5)]
    layout = db.Layout()
    layout.read(str(build(tmp_path, gates=gates)))
    gates_a, gates_b = geometry.gate_sets(layout, layout.cell("top"), PAIR)
    assert gates_a.count() == 2 and gates_b.count() == 2

    # A gates are 1 x 2 um with centres (0.5, 1.0) and (8.0, 1.5), equal
    # areas of 2 um2, so x = (0.5 + 8.0) / 2 = 4.25 and y = (1.0 + 1.5) / 2 = 1.25
    assert geometry.centroid(gates_a, layout.dbu) == pytest.approx((4.25, 1.25), abs=1e-9)
    # B centres (3.0, 1.0) and (5.5, 1.0), so x = 4.25 and y = 1.0
    assert geometry.centroid(gates_b, layout.dbu) == pytest.approx((4.25, 1.0), abs=1e-9)

    results = geometry.check_declaration(declaration(tmp_path / "top.gds"))
    ok, message = outcome(results, "pair")
    print(message)
    assert "A 2 gates (4.2500, 1.2500) um" in message
    assert not ok and "differ in y" in message


@pytest.mark.parametrize("order", ["a_b", "b_a"])
@pytest.mark.parametrize("axis", ["x", "y"])
def test_pair_limit(tmp_path, axis, order):
    print(f"geometry: centroid difference of half and one grid step in {axis}, declared {order}")
    pair = PAIR if order == "a_b" else swapped(PAIR)
    for step, passes in ((0.005, True), (0.010, False)):
        # half the move of one of two B gates
        shift = {"dx" if axis == "x" else "dy": step}
        results = geometry.check_declaration(declaration(build(tmp_path, gates=moved(**shift)), pairs=[pair]))
        ok, message = outcome(results, "pair")
        print(message)
        assert ok == passes


def test_coincide_limit():
    print("geometry: comparison at 0.0025 and 0.005 um in both orders")
    origin = (1.0, 2.0)
    for offset, passes in ((0.0025, True), (0.005, False)):
        for shifted in ((1.0 + offset, 2.0), (1.0 - offset, 2.0), (1.0, 2.0 + offset), (1.0, 2.0 - offset)):
            expected = [passes or shifted[0] == 1.0, passes or shifted[1] == 2.0]
            assert geometry.coincide(origin, shifted) == expected
            assert geometry.coincide(shifted, origin) == expected


def test_missing_and_broken_inputs(tmp_path):
    print("geometry: missing GDS, no tap layer, garbled GDS, missing cell, no rings")
    gds = build(tmp_path)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(random.Random(1).randbytes(4096))
    cases = [
        ("missing GDS", declaration(tmp_path / "absent.gds"), "missing"),
        ("garbled GDS", declaration(garbled), "unreadable"),
        ("missing top cell", declaration(gds, cell="other"), "no cell other"),
        ("no rings", declaration(gds, rings=()), "no rings"),
    ]
    for case, decl, words in cases:
        print(f"geometry: {case}")
        results = geometry.check_declaration(decl)
        print(results)
        assert len(results) == 1
        ok, message = results[0]
        assert not ok and message.startswith(f"{decl['cell']}: ") and words in message

    print("geometry: GDS without the tap layer")
    results = geometry.check_declaration(declaration(build(tmp_path, drawn=()), pairs=()))
    print(results)
    assert all(not ok and "no tap shapes" in message for ok, message in results)
    assert len(results) == 2


def test_pair_label_faults(tmp_path):
    print("geometry: missing label and a label that reaches no gate")
    gds = build(tmp_path)
    for label, words in (("gx", "no label gx"), ("gb", "one net")):
        results = geometry.check_declaration(declaration(gds, pairs=[{**PAIR, "gate_a": label}]))
        ok, message = outcome(results, "pair")
        print(message)
        assert not ok and words in message

    # labels on the rails, with the gates drawn but not contacted
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("top")
    top.shapes(layout.layer(*tech.GDS["licon"])).clear()
    layout.write(str(gds))
    results = geometry.check_declaration(declaration(gds))
    ok, message = outcome(results, "pair")
    print(message)
    assert not ok and "reaches no" in message


def test_command_line(tmp_path, capsys):
    print("geometry: command line exit status")
    good = tmp_path / "good.json"
    good.write_text(json.dumps(declaration(build(tmp_path))))
    bad = tmp_path / "bad.json"
    bad.write_text("{not json")
    assert geometry.main([str(good)]) == 0
    assert geometry.main([str(good), str(bad)]) == 1
    assert geometry.main([str(tmp_path / "absent.json")]) == 1
    assert geometry.main([]) == 2
    output = capsys.readouterr().out
    assert "pass top: nwell_ring closed around pfet_gates" in output
    assert "FAIL bad: declaration" in output and "FAIL absent: declaration" in output


# Mirror rows of nfet units: each unit a 2.5 x 2 um diffusion under a 0.5 um gate,
# drain on the left, source on the right, gate contact above. Every gate is on
# the ref rail, and the reference's drains are too.
MIRROR_RINGS = [{"name": "ptap_ring", "kind": "ptap", "group": "nfet_gates"}]
UNIT_PITCH = 3.0


def mirror_row(tmp_path, letters, outputs=("a", "b"), moves=None):
    """An nfet mirror row written to GDS; letters give each unit's group (R the
    reference), and moves shifts named units {index: (dx, dy)} in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    moves = moves or {}
    right = UNIT_PITCH * len(letters)
    rails = {"ref": 3.0}
    for index, name in enumerate(outputs):
        rails[name] = -1.0 - 0.6 * index
    rails["vss"] = -1.0 - 0.6 * len(outputs)

    def via(x, y):
        paint(top, "met1", (x - 0.2, y - 0.2, x + 0.2, y + 0.2))
        paint(top, "via1", (x - 0.075, y - 0.075, x + 0.075, y + 0.075))

    # draw each unit with its stubs to the rails
    for index, letter in enumerate(letters):
        dx, dy = moves.get(index, (0.0, 0.0))
        x0, y0 = index * UNIT_PITCH + dx, dy
        paint(top, "diff", (x0, y0, x0 + 2.5, y0 + 2.0))
        paint(top, "poly", (x0 + 1.0, y0 - 0.3, x0 + 1.5, y0 + 3.3))
        drain, source, gate = (x0 + 0.5, y0 + 1.0), (x0 + 2.0, y0 + 1.0), (x0 + 1.25, y0 + 3.0)
        for point in (drain, source, gate):
            contact(top, *point)
        paint(top, "met1", (gate[0] - 0.2, gate[1], gate[0] + 0.2, rails["ref"]))
        via(gate[0], rails["ref"])
        net = "ref" if letter == "R" else letter
        low, high = sorted((drain[1], rails[net]))
        paint(top, "met1", (drain[0] - 0.2, low, drain[0] + 0.2, high))
        via(drain[0], rails[net])
        paint(top, "met1", (source[0] - 0.2, rails["vss"], source[0] + 0.2, source[1]))
        via(source[0], rails["vss"])

    # rails on met2 with their labels
    for net, y in rails.items():
        paint(top, "met2", (-1.0, y - 0.2, right, y + 0.2))
        top.shapes(layout.layer(*tech.GDS["met2_label"])).insert(db.DText(net, -0.8, y))
    ring(top, "top_ptap_ring", (-2.0, rails["vss"] - 1.0, right + 1.0, 4.5))
    path = tmp_path / "top.gds"
    layout.write(str(path))
    return path


def mirror_declaration(gds, reference="ref", outputs=("a", "b"), device="sky130_fd_pr__nfet_01v8"):
    mirror = {"name": "mirror", "device": device, "reference": reference, "outputs": list(outputs)}
    return {"cell": "top", "gds": str(gds), "rings": MIRROR_RINGS, "mirrors": [mirror]}


# b a b R b a b: one reference unit, two of a, four of b, all centred on the reference
UNEQUAL = "babRbab"


def test_mirror_passes(tmp_path):
    print("geometry: mirror of 1, 2 and 4 units with one centroid")
    results = geometry.check_declaration(mirror_declaration(mirror_row(tmp_path, UNEQUAL)))
    print("\n".join(message for _, message in results))
    assert outcome(results, "ptap_ring")[0]
    ok, message = outcome(results, "mirror")
    assert ok
    # the output gates sit on the ref net by their poly, but only the drain counts
    assert "ref 1 gates (10.2500, 1.0000) um" in message
    assert "a 2 gates (10.2500, 1.0000) um" in message and "b 4 gates (10.2500, 1.0000) um" in message


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("moved, unit, step", [("a", 1, 0.010), ("b", 0, 0.020)])
def test_mirror_offset_fails(tmp_path, order, axis, moved, unit, step):
    # Moving one of two a units by 10 nm, or one of four b units by 20 nm,
    # moves that group's centroid by one 5 nm grid step.
    print(f"geometry: one {moved} unit moved {1000 * step:g} nm in {axis}, outputs declared {order}")
    shift = (step, 0.0) if axis == "x" else (0.0, step)
    gds = mirror_row(tmp_path, UNEQUAL, moves={unit: shift})
    ok, message = outcome(geometry.check_declaration(mirror_declaration(gds, outputs=order)), "mirror")
    print(message)
    assert not ok
    assert f"{moved} differs from ref in {axis} by" in message
    other = "b" if moved == "a" else "a"
    assert f"{other} differs" not in message


@pytest.mark.parametrize("axis", ["x", "y"])
def test_mirror_limit(tmp_path, axis):
    print(f"geometry: output centroid half and one grid step off in {axis}")
    for step, passes in ((0.005, True), (0.010, False)):
        shift = (step, 0.0) if axis == "x" else (0.0, step)
        gds = mirror_row(tmp_path, UNEQUAL, moves={1: shift})
        ok, message = outcome(geometry.check_declaration(mirror_declaration(gds)), "mirror")
        print(message)
        assert ok == passes


def test_mirror_reference_moved(tmp_path):
    print("geometry: reference unit moved one grid step, both outputs fail")
    gds = mirror_row(tmp_path, UNEQUAL, moves={3: (0.005, 0.0)})
    ok, message = outcome(geometry.check_declaration(mirror_declaration(gds)), "mirror")
    print(message)
    assert not ok and "a differs from ref in x" in message and "b differs from ref in x" in message


def test_mirror_declaration_faults(tmp_path):
    print("geometry: missing, garbled and clashing mirror declarations")
    gds = mirror_row(tmp_path, UNEQUAL)

    # an extra label on a met2 island reaches no gate; one off any metal sits on no net
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("top")
    paint(top, "met2", (30.0, 0.0, 31.0, 1.0))
    labels = top.shapes(layout.layer(*tech.GDS["met2_label"]))
    labels.insert(db.DText("island", 30.5, 0.5))
    labels.insert(db.DText("nowhere", 40.0, 40.0))
    labels.insert(db.DText("a_again", 15.0, -1.0))
    layout.write(str(gds))

    cases = [
        ("missing label", dict(outputs=("a", "x")), "no label x"),
        ("label on no metal", dict(outputs=("a", "nowhere")), "sits on no met2"),
        ("group with no gates", dict(outputs=("a", "island")), "reaches no sky130_fd_pr__nfet_01v8 gate"),
        ("two labels on one net", dict(outputs=("a", "a_again")), "labels a and a_again are on one net"),
        ("output on the reference's net", dict(outputs=("ref",)), "labels ref and ref are on one net"),
        ("no outputs", dict(outputs=()), "not a list of labels"),
        ("no reference", dict(reference=None), "is not a name"),
        ("unknown device", dict(device="nokit_nfet"), "unknown device"),
        ("pfet declared over nfets", dict(device="sky130_fd_pr__pfet_01v8"), "no nwell shapes"),
    ]
    for case, changes, words in cases:
        ok, message = outcome(geometry.check_declaration(mirror_declaration(gds, **changes)), "mirror")
        print(f"geometry: {case}: {message}")
        assert not ok and words in message

    print("geometry: mirror entry that is not an object")
    decl = mirror_declaration(gds)
    decl["mirrors"] = ["mirror"]
    results = geometry.check_declaration(decl)
    assert any(not ok and "is not a JSON object" in message for ok, message in results)


# Rings around other tap polygons and around a declared hole

def taps_cell(tmp_path, outer=True, inner_holes=2, open_outside=False, cup=False):
    """A p-tap ring around a tap mesh with inner_holes openings, each over an n-well."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    cell = layout.create_cell("mesh")
    paint(cell, "tap", (0.0, 0.0, 2.0 + 3.0 * inner_holes, 4.0))
    for index in range(inner_holes):
        x = 1.0 + 3.0 * index
        paint(top, "nwell", (x + 0.2, 1.2, x + 1.8, 2.8))
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans()))
    region = db.Region(cell.begin_shapes_rec(layout.layer(*tech.GDS["tap"])))
    for index in range(inner_holes):
        x = 1.0 + 3.0 * index
        region -= db.Region(db.DBox(x, 1.0, x + 2.0, 3.0).to_itype(layout.dbu))
    cell.clear(layout.layer(*tech.GDS["tap"]))
    cell.shapes(layout.layer(*tech.GDS["tap"])).insert(region)
    if outer:
        ring(top, "top_ptap_ring", (-1.0, -1.0, 3.0 + 3.0 * inner_holes, 5.0))
    if open_outside:
        # an open tap ring around the closed one is the outermost polygon
        ring(top, "top_open_ring", (-2.0, -2.0, 4.0 + 3.0 * inner_holes, 6.0), gap=True)
    if cup:
        # a U of tap around the ring's lower part, lower than the ring's top
        right = 5.0 + 3.0 * inner_holes
        for box in ((-3.0, -3.0, right, -2.5), (-3.0, -3.0, -2.5, 5.2), (right - 0.5, -3.0, right, 5.2)):
            paint(top, "tap", box)
    path = tmp_path / "top.gds"
    layout.write(str(path))
    return path


RING = [{"name": "ptap_ring", "kind": "ptap", "group": "nwell"}]


def test_ring_around_a_tap_mesh_passes(tmp_path):
    print("geometry: the outer p-tap ring is judged, not the collector mesh inside it")
    results = geometry.check_declaration(declaration(taps_cell(tmp_path), rings=RING, pairs=()))
    print("\n".join(message for _, message in results))
    assert outcome(results, "ptap_ring")[0]


@pytest.mark.parametrize("case, options, words", [
    ("mesh without its outer ring", dict(outer=False), "2 holes"),
    ("mesh with one opening and no ring", dict(outer=False, inner_holes=1), None),
    ("open ring around the closed one", dict(open_outside=True), "no hole"),
    ("tap cup that neither holds nor sits in the ring", dict(cup=True), "none holds the others"),
])
def test_ring_around_a_tap_mesh_faults(tmp_path, case, options, words):
    print(f"geometry: {case}")
    results = geometry.check_declaration(declaration(taps_cell(tmp_path, **options), rings=RING, pairs=()))
    ok, message = outcome(results, "ptap_ring")
    print(message)
    if words is None:
        # a mesh with exactly one opening is a closed ring of its own, which passes
        assert ok
    else:
        assert not ok and words in message


def hole_ring(hole):
    return [{"name": "nwell_ring", "kind": "ntap", "group": "hole", "hole": hole}]


@pytest.mark.parametrize("case, hole, words", [
    ("declared hole inside the drawn one", [-2.0, -2.0, 12.0, 5.5], None),
    ("declared hole 5 nm wider than the drawn one", [-2.0, -2.0, 12.005, 5.5], "outside the hole"),
    ("declared hole of three numbers", [-2.0, -2.0, 12.0], "four numbers"),
    ("declared hole empty", [12.0, -2.0, -2.0, 5.5], "empty"),
    ("no declared hole", None, "four numbers"),
])
def test_ring_around_a_declared_hole(tmp_path, case, hole, words):
    print(f"geometry: {case}")
    results = geometry.check_declaration(declaration(build(tmp_path), rings=hole_ring(hole), pairs=()))
    ok, message = outcome(results, "nwell_ring")
    print(message)
    if words is None:
        assert ok
    else:
        assert not ok and words in message


# Ring labels on the built wired ring cell

def wired(tmp_path, change=None):
    """The built rings_wired cell, changed by change(layout, top), and its declaration."""
    gds = pathlib.Path(__file__).resolve().parent.parent / "build/gds/rings_wired.gds"
    assert gds.is_file(), f"{gds} is missing; run make layout"
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("rings_wired")
    if change:
        change(layout, top)
    path = tmp_path / "rings_wired.gds"
    layout.write(str(path))
    return geometry.check_declaration(library.CELLS["rings_wired"]().declaration(path))


def rename(old, new):
    def change(layout, top):
        for index in layout.layer_indexes():
            for shape in list(top.shapes(index).each(db.Shapes.STexts)):
                if shape.text_string == old:
                    shape.text_string = new
    return change


def short(layout, top):
    # a met1 bar from the n-well ring over to the p-tap ring on the left
    top.shapes(layout.layer(*tech.GDS["met1"])).insert(db.DBox(-1.3, 2.0, 0.0, 2.4))


def test_wired_rings_on_their_labels(tmp_path):
    print("geometry: rings_wired as built, each ring on its own label")
    results = wired(tmp_path)
    print("\n".join(message for _, message in results))
    assert [ok for ok, _ in results] == [True, True]
    assert "on vdd" in results[0][1] and "on vss" in results[1][1]


@pytest.mark.parametrize("case, change, ring, words", [
    ("vdd and vss shorted in met1", short, 0, "labels vdd and vss are on one net"),
    ("vdd label renamed", rename("vdd", "vddx"), 0, "no label vdd"),
    ("labels swapped", lambda layout, top: (rename("vdd", "t")(layout, top), rename("vss", "vdd")(layout, top),
                                            rename("t", "vss")(layout, top)), 0, "does not reach"),
])
def test_wired_ring_label_faults(tmp_path, case, change, ring, words):
    print(f"geometry: rings_wired with {case}")
    results = wired(tmp_path, change)
    print("\n".join(message for _, message in results))
    ok, message = results[ring]
    assert not ok and words in message


# Resistor rows: each unit a 0.4 x 4 um poly strip with a 3 um body marker (3.1 um
# on the end dummies) and a contact at each end. The top contact of every unit of one letter reaches
# that letter's met2 line, whose label names it, so the letter's units are one
# net through their bodies.
RESISTOR_PITCH = 1.0
RESISTOR_RING = [{"name": "ptap_ring", "kind": "ptap", "group": "resistor_bodies"}]
CENTRED = [{"name": name, "label": name.lower()} for name in ("A", "B", "C")]
# A at -4, 0 and 4, B at -3, -1, 1 and 3, C at -2 and 2, inside a dummy at each end
RESISTOR_ROW = "dABCBABCBAd"


def resistor_row(tmp_path, letters=RESISTOR_ROW, moves=None, shorted=False, markers=True, body="poly"):
    """A row of poly (or diffusion) resistors written to GDS; moves shifts units {index: (dx, dy)} in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    moves = moves or {}
    names = sorted(set(letters))
    levels = {letter: 2.8 + 0.6 * index for index, letter in enumerate(names)}
    middle = (len(letters) - 1) / 2
    for index, letter in enumerate(letters):
        dx, dy = moves.get(index, (0.0, 0.0))
        x, y = (index - middle) * RESISTOR_PITCH + dx, dy
        paint(top, body, (x - 0.2, y - 2.0, x + 0.2, y + 2.0))
        # the end dummies' longer bodies set the box, so that a unit moved along its length leaves the centre
        if markers:
            half = 1.55 if letter == "d" else 1.5
            paint(top, f"{body}_res", (x - 0.2, y - half, x + 0.2, y + half))
        contact(top, x, y + 1.75)
        contact(top, x, y - 1.75)
        paint(top, "met1", (x - 0.15, y + 1.75, x + 0.15, levels[letter] + 0.15))
        for name, half in (("via1", 0.075), ("met2", 0.15)):
            paint(top, name, (x - half, levels[letter] - half, x + half, levels[letter] + half))

    # join each letter's units on its met2 line and label it
    left, right = -middle - 1.0, middle + 1.0
    for letter, level in levels.items():
        paint(top, "met2", (left, level - 0.1, right, level + 0.1))
        top.shapes(layout.layer(*tech.GDS["met2_label"])).insert(db.DText(letter.lower(), left + 0.2, level))
    if shorted:
        paint(top, "met2", (left, levels["A"], left + 0.3, levels["B"]))
    ring(top, "top_ptap_ring", (left - 1.0, -3.0, right + 1.0, max(levels.values()) + 1.0))
    path = tmp_path / "resistors.gds"
    layout.write(str(path))
    return path


def centred_declaration(gds, centred=CENTRED):
    return {"cell": "top", "gds": str(gds), "rings": RESISTOR_RING, "centred": centred}


@pytest.mark.parametrize("body", ["poly", "diff"])
def test_centred_resistors_pass(tmp_path, body):
    print(f"geometry: three {body} resistors interleaved about the row's centre")
    results = geometry.check_declaration(centred_declaration(resistor_row(tmp_path, body=body)))
    print("\n".join(message for _, message in results))
    assert len(results) == 4 and all(ok for ok, _ in results)
    assert "a 3 bodies (0.0000, 0.0000) um, centre of 11 bodies (0.0000, 0.0000) um" in outcome(results, "A")[1]


def test_swapped_unit_fails(tmp_path):
    print("geometry: one A unit swapped with the B unit beside it")
    results = geometry.check_declaration(centred_declaration(resistor_row(tmp_path, "dBACBABCBAd")))
    print("\n".join(message for _, message in results))
    for name, passes in (("A", False), ("B", False), ("C", True)):
        ok, message = outcome(results, name)
        assert ok == passes
    # A moves one pitch in three units, B one in four
    assert "difference (0.3333, 0.0000)" in outcome(results, "A")[1]
    assert "difference (-0.2500, 0.0000)" in outcome(results, "B")[1]


@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("sign", [1, -1])
def test_centred_limit(tmp_path, axis, sign):
    print(f"geometry: A's middle unit moved so that A's centroid lies 3.3 and 5 nm off in {axis}, sign {sign}")
    for step, passes in ((0.010, True), (0.015, False)):
        # one of A's three equal bodies, so A's centroid moves a third as far
        shift = (sign * step, 0.0) if axis == "x" else (0.0, sign * step)
        results = geometry.check_declaration(centred_declaration(resistor_row(tmp_path, moves={5: shift})))
        ok, message = outcome(results, "A")
        print(message)
        assert ok == passes
        assert outcome(results, "B")[0] and outcome(results, "C")[0]
        if not passes:
            assert f"off the centre in {axis} by" in message


def test_centre_is_the_box_of_every_body(tmp_path):
    print("geometry: the right end dummy moved 30 nm right moves the centre 15 nm")
    results = geometry.check_declaration(centred_declaration(resistor_row(tmp_path, moves={10: (0.030, 0.0)})))
    print("\n".join(message for _, message in results))
    for name in ("A", "B", "C"):
        ok, message = outcome(results, name)
        assert not ok and "centre of 11 bodies (0.0150, 0.0000) um" in message


CENTRED_FAULTS = [
    ("label missing", dict(centred=[{"name": "A", "label": "x"}]), {}, "no label x"),
    ("labels on one net", dict(centred=CENTRED), dict(shorted=True), "on one net"),
    ("no label given", dict(centred=[{"name": "A"}]), {}, "not a name"),
    ("no name given", dict(centred=[{"label": "a"}]), {}, "not a name"),
    ("entry not an object", dict(centred=["a"]), {}, "not a JSON object"),
    ("no body markers", dict(centred=CENTRED[:1]), dict(markers=False), "no resistor bodies"),
]


@pytest.mark.parametrize("case, declared, drawn, words", CENTRED_FAULTS, ids=[case[0] for case in CENTRED_FAULTS])
def test_centred_faults(tmp_path, case, declared, drawn, words):
    print(f"geometry: {case}")
    results = geometry.check_declaration(centred_declaration(resistor_row(tmp_path, **drawn), **declared))
    print("\n".join(message for _, message in results))
    failed = [message for ok, message in results if not ok and words in message]
    assert failed, results


def test_label_on_no_body_fails(tmp_path):
    print("geometry: a label on a met2 line that no unit reaches")
    gds = resistor_row(tmp_path)
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("top")
    paint(top, "met2", (-6.0, 6.0, 6.0, 6.2))
    top.shapes(layout.layer(*tech.GDS["met2_label"])).insert(db.DText("stray", 0.0, 6.1))
    layout.write(str(gds))
    results = geometry.check_declaration(centred_declaration(gds, [{"name": "S", "label": "stray"}]))
    ok, message = outcome(results, "S")
    print(message)
    assert not ok and "reaches no resistor body" in message


def test_centred_not_a_list_fails(tmp_path):
    print("geometry: a centred entry that is not a list")
    results = geometry.check_declaration(centred_declaration(resistor_row(tmp_path), centred={"name": "A"}))
    print(results)
    assert results == [(False, "top: centred {'name': 'A'} is not a list")]
