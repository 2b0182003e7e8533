# Primitive parameters and netlists
import pathlib

import klayout.db as db
import pytest

from inclay import library
from inclay.primitives import _ring
from inclay.primitives.common_centroid_pair import common_centroid_pair
from inclay.primitives.nwell_ring import nwell_ring
from inclay.primitives.ptap_ring import ptap_ring

CASES = pathlib.Path(__file__).parent / "cases"
PAIR = dict(w=500, l=1, rows=4, units=8)


def pair(**changes):
    return common_centroid_pair("test_pair", **{**PAIR, **changes})


# refused just past each limit, accepted just inside
PAIR_LIMITS = [
    ("l", dict(l=0.14), dict(l=0.15)),
    ("w", dict(w=1.66, rows=2, units=4), dict(w=1.68, rows=2, units=4)),
    ("w", dict(w=400.04, rows=2, units=4), dict(w=400, rows=2, units=4)),
    ("w", dict(w=500.08), dict(w=500.16)),
    ("units", dict(units=6), dict(units=4)),
    ("units", dict(units=0, w=480), dict(units=12, w=480)),
    ("rows", dict(rows=3), dict(rows=2)),
    ("rows", dict(rows=0, w=480), dict(rows=6, w=480)),
    ("kit", dict(kit="nokit"), dict(kit="sky130A")),
    ("device", dict(device="sky130_fd_pr__nfet_01v8"), dict(device="sky130_fd_pr__pfet_01v8")),
    ("device", dict(device="nokit_pfet"), dict(device="sky130_fd_pr__pfet_01v8")),
]


@pytest.mark.parametrize("parameter, refused, accepted", PAIR_LIMITS)
def test_pair_limits(parameter, refused, accepted):
    print(f"pair: {parameter} refused at {refused}, accepted at {accepted}")
    with pytest.raises(ValueError, match=parameter):
        pair(**refused)
    assert pair(**accepted).name == "test_pair"


@pytest.mark.parametrize("ring", [nwell_ring, ptap_ring])
def test_ring_limits(ring):
    print(f"{ring.__name__}: width and hole limits")
    hole = (0.0, 0.0, 5.0, 5.0)
    with pytest.raises(ValueError, match="width"):
        ring("test_ring", hole, width=0.325)
    # hole, two ring widths and the implant that Magic adds around the tap
    assert ring("test_ring", hole, width=0.33).width == pytest.approx(5.0 + 2 * 0.33 + 2 * 0.125)
    with pytest.raises(ValueError, match="hole"):
        ring("test_ring", (0.0, 0.0, 0.565, 5.0))
    assert ring("test_ring", (0.0, 0.0, 0.57, 5.0)).height == pytest.approx(5.91)
    with pytest.raises(ValueError, match="grid"):
        ring("test_ring", (0.0, 0.0, 5.0, 5.002))


def test_pair_netlist_text():
    print("pair: netlist of a two-row pair against the expected text")
    cell = common_centroid_pair("small_pair", w=4, l=0.5, rows=2, units=4)
    expected = (CASES / "netlist/small_pair.spice").read_text()
    assert cell.netlist == expected
    assert "m=" not in cell.netlist


def test_pair_pattern_balance():
    print("pair: equal A and B units in every row, dummies at the row ends")
    cell = common_centroid_pair("small_pair", w=8, l=0.5, rows=4, units=8)
    lines = [line for line in cell.netlist.splitlines() if line.startswith("X")]
    for row in range(4):
        names = [line.split()[0] for line in lines if f"_r{row}c" in line.split()[0]]
        letters = [name[1] for name in names]
        assert letters[0] == letters[-1] == "d"
        assert letters.count("a") == letters.count("b") == 4
    assert cell.dummies == 8


def test_signed_off_pair_fits_the_strip():
    print("ota_input_pair: width with both rings within the 34 um strip")
    cell = library.ota_input_pair()
    assert cell.width <= 34.0
    assert [ring.name for ring in cell.rings] == ["nwell_ring", "ptap_ring"]
    widths = [float(line.split("w=")[1].split()[0]) for line in cell.netlist.splitlines()
              if line.startswith("Xa_")]
    assert sum(widths) == pytest.approx(500.0)


@pytest.mark.parametrize("name", sorted(library.CELLS))
def test_built_extent_matches_the_library(name):
    print(f"{name}: GDS extent against the library's bounding box")
    gds = pathlib.Path(__file__).parents[1] / f"build/gds/{name}.gds"
    assert gds.is_file(), f"{gds} is missing; run make layout"
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.cell(name).dbbox()
    cell = library.CELLS[name]()
    print(f"{name}: GDS {box.width():.3f} x {box.height():.3f} um, library {cell.width:.3f} x {cell.height:.3f} um")
    assert (box.left, box.bottom, box.right, box.top) == pytest.approx(cell.bbox, abs=0.001)


# A band just short of two pitches takes two contacts, one just past it three,
# along either axis, and a band shorter than a contact is refused.
CUT_CASES = [
    ((0.0, 0.0, 2.17, 0.17), [0.0, 2.0]),
    ((0.0, 0.0, 2.175, 0.17), [0.0, 1.0025, 2.005]),
    ((0.0, 0.0, 0.17, 2.17), [0.0, 2.0]),
    ((0.0, 0.0, 0.17, 2.175), [0.0, 1.0025, 2.005]),
    ((0.0, 0.0, 0.17, 0.17), [0.0]),
]


@pytest.mark.parametrize("band, starts", CUT_CASES)
def test_ring_contacts_along_a_band(band, starts):
    print(f"ring contacts on {band}: expected starts {starts}")
    along_x = band[2] - band[0] >= band[3] - band[1]
    got = [square[0] if along_x else square[1] for square in _ring.cuts(band)]
    print(f"ring contacts on {band}: got {got}")
    assert got == pytest.approx(starts, abs=0.003)
    for square in _ring.cuts(band):
        size = (square[2] - square[0], square[3] - square[1])
        assert size == pytest.approx((_ring.CONTACT, _ring.CONTACT))


@pytest.mark.parametrize("band", [(0.0, 0.0, 0.165, 0.17), (0.0, 0.0, 0.17, 0.165), (0.0, 0.0, 2.0, 0.34),
                                  (0.0, 0.0, 0.175, 2.0)])
def test_ring_contacts_refuse_a_band_not_one_contact_wide(band):
    print(f"ring contacts on {band}: refused")
    with pytest.raises(ValueError, match="not one contact"):
        _ring.cuts(band)


def test_built_ring_contacts_stand_at_most_a_pitch_apart():
    print("ring_ptap: licon cuts along each side of the built ring")
    gds = pathlib.Path(__file__).parents[1] / "build/gds/ring_ptap.gds"
    assert gds.is_file(), f"{gds} is missing; run make layout"
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell("ring_ptap")
    licon = layout.layer(66, 44)
    boxes = [item.shape().dbbox().transformed(item.dtrans()) for item in cell.begin_shapes_rec(licon).each()]
    assert boxes, "no licon in ring_ptap"
    sides = {}
    for box in boxes:
        centre = box.center()
        sides.setdefault(("x", round(centre.y, 3)), []).append(centre.x)
        sides.setdefault(("y", round(centre.x, 3)), []).append(centre.y)
    # the ring's four sides are the lines holding more than two cuts
    lines = {key: sorted(values) for key, values in sides.items() if len(values) > 2}
    print(f"ring_ptap: {len(boxes)} cuts on {len(lines)} lines")
    assert len(lines) == 4
    for key, values in lines.items():
        gaps = [b - a for a, b in zip(values, values[1:])]
        print(f"ring_ptap: line {key}: {len(values)} cuts, largest gap {max(gaps):.3f} um")
        assert max(gaps) <= _ring.PITCH + 0.005
        assert min(gaps) >= _ring.CONTACT + 0.17
