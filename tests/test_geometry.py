# Ring and centroid check tests
import json
import random

import klayout.db as db
import pytest

from inclay import tech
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
