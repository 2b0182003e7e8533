# Ratioed mirror parameters, pattern, netlist and bench
import math
import re
from pathlib import Path

import pytest

import ngspice
from inclay import library
from inclay.primitives.ratioed_mirror import pattern, ratioed_mirror

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "build" / "benches" / "mirror.spice"
CELLS = {name: ROOT / "build" / "netlist" / f"{name}.spice" for name in ("ota_load_mirror", "ota_bias_mirror")}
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
    ("ota_load_mirror", 2, [2], ["out"], 2),
    ("ota_bias_mirror", 2, [12, 18], ["tail", "out"], 4),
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
    assert [(mirror.reference, mirror.outputs) for mirror in cell.mirrors] == [("ref", names)]


@pytest.mark.parametrize("name, widths", [
    ("ota_load_mirror", {"ref": 37, "out": 37}),
    ("ota_bias_mirror", {"ref": 200, "tail": 1200, "out": 1800}),
])
def test_signed_off_sizes(name, widths):
    print(f"{name}: total width of each group against xschem/ota.sch")
    cell = library.CELLS[name]()
    totals = {}
    for line in cell.netlist.splitlines():
        if line.startswith("X") and not line.startswith("Xd_"):
            drain = line.split()[1]
            totals[drain] = totals.get(drain, 0) + float(re.search(r"\bw=(\S+)", line)[1])
            assert re.search(r"\bl=(\S+)", line)[1] == ("16" if name == "ota_load_mirror" else "1")
    print(f"{name}: {totals}")
    assert totals == pytest.approx(widths)


def test_bias_mirror_fits_the_strip():
    print("ota_bias_mirror: width with both rings against the 34 um strip")
    cell = library.ota_bias_mirror()
    print(f"ota_bias_mirror: {cell.width:.2f} x {cell.height:.2f} um")
    assert cell.width <= 34.0
    assert [ring.name for ring in cell.rings] == ["nwell_ring", "ptap_ring"]
    assert [port.name for port in cell.ports] == ["ref", "tail", "out", "vdd", "vss"]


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


def test_pfet_mirror_ports():
    print("mirror: a pfet mirror has vdd on its sources and a vss ring outside")
    cell = ratioed_mirror("small_pmirror", PFET, w=2, l=0.5, nf=1, reference=1, outputs=[("a", 2), ("b", 4)], rows=3)
    assert cell.netlist.splitlines()[1] == ".subckt small_pmirror ref a b vdd vss"
    assert all(line.split()[3:5] == ["vdd", "vdd"] for line in cell.netlist.splitlines() if line.startswith("X"))
    assert [ring.kind for ring in cell.rings] == ["ntap", "ptap"]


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
    if sorted(signed) != ["load", "out", "tail"] or len(errors) != 3:
        raise BenchError(f"expected three signed figures and three ratio_err_pct lines, read {signed} and {errors}")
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
    assert errors == pytest.approx([abs(signed[name]) for name in ("load", "tail", "out")], rel=1e-4, abs=1e-9)


@pytest.mark.parametrize("cell, prefix, count, figure", [
    ("ota_load_mirror", "Xout_", 2, "load"),
    ("ota_bias_mirror", "Xtail_", 12, "tail"),
    ("ota_bias_mirror", "Xref_", 2, None),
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
    if figure:
        expected = {name: 0.0 for name in signed}
        expected[figure] = 100 * (WIDTH_STEP - 1)
    else:
        expected = {"load": 0.0, "tail": 100 * (1 / WIDTH_STEP - 1), "out": 100 * (1 / WIDTH_STEP - 1)}
    print(f"mirror bench: expected {expected}")
    for name, value in expected.items():
        assert signed[name] == pytest.approx(value, abs=0.15)
    assert errors == pytest.approx([abs(signed[name]) for name in ("load", "tail", "out")], rel=1e-4, abs=1e-9)


@pytest.mark.parametrize("damage, reason", [
    ("unknown cell", "ngspice exit"),
    ("cut short", "ngspice exit"),
    ("figure renamed", "expected three"),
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
