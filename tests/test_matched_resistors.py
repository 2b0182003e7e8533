# Matched resistor array: pattern, netlist, routing and the bandgap's cell
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

from inclay import library, tech
from inclay.checks import geometry
from inclay.primitives import _channels
from inclay.primitives.resistor_array import Member, chain, matched_resistor_array

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PO = "sky130_fd_pr__res_xhigh_po_0p69"
SMALL_MEMBERS = (Member("p", "P", 3), Member("q", "Q", 10, taps=(4,)))
SMALL_PATTERN = ("QQ.QQ", "QPPPQ", "QQ.QQ")
LEFT_OUT = {"build", ".venv", ".git", "__pycache__", ".pytest_cache"}
SWAP = ROOT / "tests" / "faults" / "resistor_unit_swapped.patch"


def small(**changes):
    arguments = {"device": PO, "l": 2, "members": SMALL_MEMBERS, "pattern": SMALL_PATTERN, **changes}
    return matched_resistor_array("small_matched", **arguments)


# refused just past each limit, accepted just inside
LIMIT_CASES = [
    ("pattern", dict(pattern=("QQ.QQ", "QPPPQ")), dict(pattern=SMALL_PATTERN)),
    ("pattern", dict(pattern=("QQ.Q", "PPPQ", "QQ.Q"), members=(Member("p", "P", 3), Member("q", "Q", 6))),
     dict(pattern=("QQ.QQ", "QPPPQ", "QQ.QQ"))),
    ("pattern", dict(pattern=("QQ.QQ", "QPPPQ", "QQ.Q")), dict(pattern=SMALL_PATTERN)),
    ("pattern", dict(pattern=("QQ.QQ", "QPPPQ", "QQ.QZ")), dict(pattern=SMALL_PATTERN)),
    ("pattern", dict(pattern=("QQQQQ", "QPPPQ", "QQ.QQ")), dict(pattern=SMALL_PATTERN)),
    ("pattern", dict(pattern=[]), dict(pattern=list(SMALL_PATTERN))),
    ("members", dict(members=(Member("p", "P", 3), Member("q", "P", 10))), dict(members=SMALL_MEMBERS)),
    ("members", dict(members=(Member("p", "P", 3), Member("q", "Q", 10, taps=(10,)))),
     dict(members=(Member("p", "P", 3), Member("q", "Q", 10, taps=(9,))))),
    ("members", dict(members=(Member("p", "P", 3), Member("q", "Q", 10, taps=(0,)))),
     dict(members=(Member("p", "P", 3), Member("q", "Q", 10, taps=(1,))))),
    ("members", dict(members=(Member("p", "P", 3), Member("q", "Q", 10, taps=(4, 4)))),
     dict(members=(Member("p", "P", 3), Member("q", "Q", 10, taps=(4, 5))))),
    ("members", dict(members=(Member("p", ".", 3), Member("q", "Q", 10))), dict(members=SMALL_MEMBERS)),
    ("members", dict(members=()), dict(members=SMALL_MEMBERS)),
    ("l", dict(l=0.5), dict(l=0.51)),
    ("w", dict(w=0.70), dict(w=0.69)),
    ("device", dict(device="sky130_fd_pr__res_xhigh_po_1p41"), dict(device=PO)),
    ("kit", dict(kit="nokit"), dict(kit="sky130A")),
]


@pytest.mark.parametrize("parameter, refused, accepted", LIMIT_CASES)
def test_limits(parameter, refused, accepted):
    print(f"matched array: {parameter} refused at {refused}, accepted at {accepted}")
    with pytest.raises(ValueError, match=f"^{parameter}:"):
        small(**refused)
    assert small(**accepted).netlist.startswith("* small_matched")


def test_even_dimension_is_refused_with_its_reason():
    print("matched array: an even row length is refused as uncentrable")
    with pytest.raises(ValueError, match="4 positions in a row; every dimension needs an odd count"):
        small(pattern=("QQQQ", "QPPP", "QQQ."), members=(Member("p", "P", 3), Member("q", "Q", 8)))


def test_small_netlist_text():
    print("matched array: netlist of a 3 x 5 array with a tapped string against the expected text")
    cell = small()
    expected = (CASES / "netlist" / "small_matched.spice").read_text()
    assert cell.netlist == expected
    assert [port.name for port in cell.ports] == ["p_a", "p_b", "q_a", "q_t", "q_b", "vss"]
    assert cell.dummies == 8


def test_chain_visits_every_unit_once():
    print("matched array: each bandgap resistor's chain against its pattern positions")
    for member in library.BANDGAP_MEMBERS:
        units = chain(library.BANDGAP_PATTERN, member.letter)
        positions = [(row, column) for row, text in enumerate(library.BANDGAP_PATTERN)
                     for column, letter in enumerate(text) if letter == member.letter]
        assert sorted((row, column) for row, column, _ in units) == sorted(positions)
        assert units[0][2] == 1, "the chain enters its first unit from the top"

        # a unit is entered on the side that the one before it left
        for (row, column, side), (next_row, next_column, next_side) in zip(units, units[1:]):
            if next_row == row and abs(next_column - column) == 1:
                assert next_side == -side
        print(f"{member.name}: {len(units)} units in series")


def offsets(pattern, letter):
    rows, columns = len(pattern), len(pattern[0])
    found = [(row - rows // 2, column - columns // 2) for row, text in enumerate(pattern)
             for column, char in enumerate(text) if char == letter]
    return found


def test_bandgap_pattern_centres_every_resistor():
    print("bandgap_resistors: sum of each resistor's row and column offsets from the centre position")
    pattern = library.BANDGAP_PATTERN
    assert len(pattern) % 2 == 1 and len(pattern[0]) % 2 == 1
    for member in library.BANDGAP_MEMBERS:
        found = offsets(pattern, member.letter)
        sums = (sum(row for row, _ in found), sum(column for _, column in found))
        print(f"{member.name}: {len(found)} units, offset sums {sums}")
        assert len(found) == member.units
        assert sums == (0, 0)
    assert sum(member.units for member in library.BANDGAP_MEMBERS) == 224


def test_swapped_pattern_is_off_centre():
    print("bandgap_resistors: the pattern with R1's first unit and the R3 unit beside it swapped")
    middle = library.BANDGAP_MIDDLE.replace("31", "13", 1)
    pattern = (*library.BANDGAP_UPPER, middle, *(row[::-1] for row in reversed(library.BANDGAP_UPPER)))
    r1 = offsets(pattern, "1")
    r3 = offsets(pattern, "3")
    assert sum(column for _, column in r1) == -1 and sum(column for _, column in r3) == 1


def test_bandgap_netlist():
    print("bandgap_resistors: units, taps, dummies and ports of the netlist")
    cell = library.bandgap_resistors()
    lines = [line.split() for line in cell.netlist.splitlines() if line.startswith("X")]
    assert "m=" not in cell.netlist
    assert len(lines) == 11 * 23
    assert all(words[4] == PO and words[5] == "l=21" for words in lines)
    for member in library.BANDGAP_MEMBERS:
        units = [words for words in lines if re.fullmatch(rf"X{member.name}_\d+", words[0])]
        assert len(units) == member.units
        assert units[0][1] == f"{member.name}_a" and units[-1][2] == f"{member.name}_b"
        for tap in member.taps:
            # the tap node joins the unit tap units above b to the one above it
            assert units[member.units - tap - 1][2] == f"{member.name}_t"
            assert units[member.units - tap][1] == f"{member.name}_t"
    dummies = [words for words in lines if words[0].startswith("Xdummy")]
    assert len(dummies) == cell.dummies == 29
    assert all(words[1:4] == ["vss", "vss", "vss"] for words in dummies)
    assert [port.name for port in cell.ports] == ["r1_a", "r1_b", "r2a_a", "r2a_t", "r2a_b", "r2b_a", "r2b_t",
                                                  "r2b_b", "r3_a", "r3_b", "r4a_a", "r4a_b", "r4b_a", "r4b_b", "vss"]


def test_bandgap_cell_fits_a_strip_with_pins_on_top():
    print("bandgap_resistors: size and pins on the top edge")
    cell = library.bandgap_resistors()
    print(f"bandgap_resistors: {cell.width:.2f} x {cell.height:.2f} um")
    assert cell.width <= 34.0 and 200.0 <= cell.height <= 400.0
    # vss is the ring's corner, whose metal stops at the implant margin inside the box
    for port in cell.ports:
        top = cell.bbox[3] - (tech.RULES["psd.5b"] if port.name == "vss" else 0)
        assert port.rect[3] == pytest.approx(top), port
    xs = [port.rect[0] for port in cell.ports]
    assert len(set(xs)) == len(xs)


# Channel router

def test_jog_from_above_takes_the_higher_track():
    print("channels: two nets meeting in one column, in both orders of their names")
    for upper, lower in (("n1", "n2"), ("n2", "n1")):
        wires = [_channels.Wire(upper, jogs=[_channels.Terminal(3, 2, True), _channels.Terminal(3, 5, False)]),
                 _channels.Wire(lower, jogs=[_channels.Terminal(3, 0, True), _channels.Terminal(3, 2, False)])]
        _channels.assign_tracks(3, wires)
        tracks = {wire.net: wire.track for wire in wires}
        print(f"channels: {tracks}")
        assert tracks[upper] < tracks[lower]


def wire(net, first, last):
    return _channels.Wire(net, jogs=[_channels.Terminal(1, first, True), _channels.Terminal(1, last, True)])


def test_disjoint_spans_share_a_track():
    print("channels: spans 0-2 and 3-5 share a track, 0-3 and 3-5 do not")
    for first, shared in (((0, 2), True), ((0, 3), False)):
        wires = [wire("n1", *first), wire("n2", 3, 5)]
        _channels.assign_tracks(1, wires)
        print(f"channels: {first} and (3, 5) on tracks {[item.track for item in wires]}")
        assert (wires[0].track == wires[1].track) == shared


def test_crossed_jogs_are_refused():
    print("channels: each net above the other in one column")
    wires = [_channels.Wire("n1", jogs=[_channels.Terminal(1, 1, True), _channels.Terminal(1, 4, False)]),
             _channels.Wire("n2", jogs=[_channels.Terminal(1, 1, False), _channels.Terminal(1, 4, True)])]
    with pytest.raises(_channels.RouteError, match="cycle"):
        _channels.assign_tracks(1, wires)


def test_verticals_keep_apart():
    print("channels: two pins wanting one column, a link below one pin and a link touching it")
    pin = _channels.Net("a", [_channels.Terminal(4, 2, True)], pin=True)
    rival = _channels.Net("b", [_channels.Terminal(2, 2, False)], pin=True)
    below = _channels.Net("c", [_channels.Terminal(5, 2, True), _channels.Terminal(6, 2, False)])
    touching = _channels.Net("d", [_channels.Terminal(4, 2, False), _channels.Terminal(6, 2, True)])
    plan = _channels.plan([pin, rival, below], [0, 1, 2, 3])
    columns = {vertical.net: vertical.column for vertical in plan.verticals}
    print(f"channels: {columns}")
    assert columns == {"a": 2, "b": 1, "c": 2}
    plan = _channels.plan([pin, touching], [2, 3])
    assert {vertical.net: vertical.column for vertical in plan.verticals} == {"a": 2, "d": 3}
    with pytest.raises(_channels.RouteError, match="no free column"):
        _channels.plan([pin, rival], [2])
    with pytest.raises(_channels.RouteError, match="no free column"):
        _channels.plan([pin, touching], [2])


# The built cell against the geometry check, as drawn and with a swapped unit

def test_built_cell_is_centred():
    print("bandgap_resistors: geometry check of the built cell")
    gds = ROOT / "build" / "gds" / "bandgap_resistors.gds"
    assert gds.is_file(), f"{gds} is missing; run make layout"
    results = geometry.check_declaration(library.bandgap_resistors().declaration(gds))
    print("\n".join(message for _, message in results))
    assert len(results) == 7 and all(ok for ok, _ in results)


def test_swapped_unit_fails_the_geometry_check(tmp_path):
    print("bandgap_resistors: the swapped-unit patch, built in a copy and checked")
    copy = tmp_path / "project"
    shutil.copytree(ROOT, copy, ignore=lambda _, names: [name for name in names if name in LEFT_OUT])
    done = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch", "-i", str(SWAP)], cwd=copy,
                          capture_output=True, text=True)
    assert done.returncode == 0, f"{SWAP.name} does not apply: {done.stdout}{done.stderr}"
    # the hunk may move when other cells are added to the library, but must apply as written
    assert "fuzz" not in done.stdout, done.stdout

    environment = {"PYTHONPATH": str(copy), "PATH": subprocess.os.environ["PATH"],
                   "HOME": subprocess.os.environ.get("HOME", str(tmp_path)),
                   "PDK_ROOT": subprocess.os.environ.get("PDK_ROOT", "")}
    build = subprocess.run([sys.executable, "-m", "inclay.build", "bandgap_resistors", "--out", "build"], cwd=copy,
                           capture_output=True, text=True, env=environment)
    assert build.returncode == 0, build.stdout + build.stderr
    check = subprocess.run([sys.executable, "-m", "inclay.checks.geometry", "build/geometry/bandgap_resistors.json"],
                           cwd=copy, capture_output=True, text=True, env=environment)
    print(check.stdout)
    assert check.returncode == 1
    assert "FAIL bandgap_resistors: r1: centroid off the centre in x" in check.stdout
    assert "FAIL bandgap_resistors: r3: centroid off the centre in x" in check.stdout
    assert "geometry: 5 passed, 2 failed" in check.stdout
