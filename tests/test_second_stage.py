# Second stage cell
import re

import klayout.db as db
import pytest

from inclay import build, library, tech
from inclay.checks import geometry
from inclay.primitives import second_stage as stage

NAME = "ota_second_stage"
NFET = "sky130_fd_pr__nfet_01v8"
SMALL = dict(finger=1, fingers=2, l=0.5, w10=2, l10=0.5, w9=2, l9=0.5)


def small(**changes):
    return stage.second_stage("test_stage", **{**SMALL, **changes})


# Cell

@pytest.mark.parametrize("fingers", range(stage.MIN_FINGERS, stage.MAX_FINGERS + 1))
def test_replica_on_the_drivers_centroid(fingers):
    row = stage.pattern(fingers)
    print(f"second_stage: {fingers} drivers in {row}")
    drivers = [position for position, kind in enumerate(row) if kind == "D"]
    assert len(drivers) == fingers and row.count("R") == 1
    assert sum(drivers) == fingers * row.index("R")


def test_signed_off_pattern():
    print("ota_second_stage: nine drivers, the replica between two of them and two dummies in the row")
    assert stage.pattern(9) == "DDDDDRDdDdDD"
    assert stage.pattern(8) == "DDDDRDDDD"


EXPECTED = """\
* test_stage: second stage, 2 x 1/0.5 driver with its replica on the drivers' centroid, bias 2/0.5, nulling 2/0.5
.subckt test_stage out v1 nc g9 vss
Xd_a0 vss vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xm6_a1 out v1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xm6r_a2 s10 s10 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xm6_a3 out v1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xd_a4 vss vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xd_b0 vss vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xm10_b1 g9 g9 s10 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xm9_b2 nc g9 v1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xd_b3 vss vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends test_stage
"""


def test_netlist_text():
    print("second_stage: netlist of a two-finger stage against the expected text")
    cell = small()
    assert cell.netlist == EXPECTED
    assert "m=" not in cell.netlist
    assert cell.dummies == 4


def test_signed_off_sizes():
    print("ota_second_stage: devices against M6, M6R, M10 and M9 of xschem/ota.sch")
    cell = library.CELLS[NAME]()
    groups = {}
    for line in cell.netlist.splitlines():
        if not line.startswith("X") or line.startswith("Xd_"):
            continue
        words = line.split()
        w = float(re.search(r"\bw=(\S+)", line)[1])
        l = float(re.search(r"\bl=(\S+)", line)[1])
        if words[0].startswith("Xm6"):
            assert w == 3.8
        key = (*words[1:5], l)
        groups[key] = groups.get(key, 0) + w
    print(f"ota_second_stage: {groups}")

    # drain gate source body and L from the schematic, with the total W of each device
    assert groups == pytest.approx({
        ("out", "v1", "vss", "vss", 1.0): 34.2,
        ("s10", "s10", "vss", "vss", 1.0): 3.8,
        ("g9", "g9", "s10", "vss", 1.0): 9.0,
        ("nc", "g9", "v1", "vss", 1.0): 12.0,
    })
    lines = [line for line in cell.netlist.splitlines() if line.startswith("X")]
    assert len(lines) == 9 + 1 + 1 + 1 + cell.dummies
    assert cell.dummies == 6


def test_signed_off_size_and_pins():
    print("ota_second_stage: size with ring and implant, and the pins on their edges")
    cell = library.CELLS[NAME]()
    print(f"ota_second_stage: {cell.width:.2f} x {cell.height:.2f} um")
    assert cell.width <= 34.0
    assert (round(cell.width, 2), round(cell.height, 2)) == (28.09, 24.84)
    assert [port.name for port in cell.ports] == stage.PORTS
    ports = {port.name: port for port in cell.ports}
    assert ports["v1"].layer == "met3" and ports["v1"].rect[3] == pytest.approx(cell.bbox[3])
    for name in ("out", "nc", "g9"):
        assert ports[name].layer == "met3" and ports[name].rect[1] == pytest.approx(cell.bbox[1])
    assert ports["vss"].layer == "met1"


def test_declaration():
    print("ota_second_stage: one p-tap ring and the replica against the drivers")
    declaration = library.CELLS[NAME]().declaration("x.gds")
    assert declaration["rings"] == [{"name": "ptap_ring", "kind": "ptap", "group": "nfet_gates", "label": "vss"}]
    assert declaration["pairs"] == [{"name": "replica", "device": NFET, "gate_a": "v1", "gate_b": "s10"}]
    assert declaration["mirrors"] == []


# refused just past each limit, accepted just inside
LIMITS = [
    ("finger", dict(finger=0.41), dict(finger=0.42)),
    ("finger", dict(finger=100.01), dict(finger=100)),
    ("finger", dict(finger=1.005), dict(finger=1.01)),
    ("fingers", dict(fingers=1), dict(fingers=2)),
    ("fingers", dict(fingers=17), dict(fingers=16)),
    ("fingers", dict(fingers=2.0), dict(fingers=2)),
    ("fingers", dict(fingers=True), dict(fingers=3)),
    ("w10", dict(w10=0.41), dict(w10=0.42)),
    ("w10", dict(w10=100.01), dict(w10=100)),
    ("w10", dict(w10=2.005), dict(w10=2.01)),
    ("w9", dict(w9=0.41), dict(w9=0.42)),
    ("w9", dict(w9=100.01), dict(w9=100)),
    ("w9", dict(w9=2.005), dict(w9=2.01)),
    ("l", dict(l=0.14), dict(l=0.15)),
    ("l", dict(l=0.505), dict(l=0.51)),
    ("l10", dict(l10=0.14), dict(l10=0.15)),
    ("l10", dict(l10=0.505), dict(l10=0.51)),
    ("l9", dict(l9=0.14), dict(l9=0.15)),
    ("l9", dict(l9=0.505), dict(l9=0.51)),
    ("kit", dict(kit="nokit"), dict(kit="sky130A")),
]


@pytest.mark.parametrize("parameter, refused, accepted", LIMITS)
def test_limits(parameter, refused, accepted):
    print(f"second_stage: {parameter} refused at {refused}, accepted at {accepted}")
    with pytest.raises(ValueError, match=parameter):
        small(**refused)
    assert small(**accepted).name == "test_stage"


# Geometry check of the built cell

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("second_stage")
    print(f"ota_second_stage: build into {folder}", flush=True)
    build.build(NAME, folder)
    return folder / "gds" / f"{NAME}.gds"


def check(path):
    results = geometry.check_declaration(library.CELLS[NAME]().declaration(path))
    print("\n".join(message for _, message in results))
    return results


def edited(built, tmp_path, change):
    """A copy of the built cell after change(layout, top)."""
    layout = db.Layout()
    layout.read(str(built))
    change(layout, layout.cell(NAME))
    path = tmp_path / f"{NAME}.gds"
    layout.write(str(path))
    return path


def driver_row(layout, top):
    """Instances of the driver row's units, left to right."""
    height = max(instance.dcplx_trans.disp.y for instance in top.each_inst())
    row = [instance for instance in top.each_inst() if abs(instance.dcplx_trans.disp.y - height) < 1e-6]
    assert len(row) == len(stage.pattern(9)) + 2
    return sorted(row, key=lambda instance: instance.dcplx_trans.disp.x)


def moved(built, tmp_path, kinds, dx, dy):
    """The built cell with every driver-row unit of the given kinds moved by (dx, dy) um."""
    kinds_row = "d" + stage.pattern(9) + "d"

    def move(layout, top):
        for kind, instance in zip(kinds_row, driver_row(layout, top)):
            if kind in kinds:
                instance.transform(db.DTrans(dx, dy))
    return edited(built, tmp_path, move)


def test_built_cell_passes(built):
    print("ota_second_stage: ring closed, replica on the drivers' gate centroid")
    results = check(built)
    assert len(results) == 2 and all(ok for ok, _ in results)
    assert "A 9 gates" in results[1][1] and "B 1 gates" in results[1][1]
    assert "difference (0.0000, 0.0000)" in results[1][1]


@pytest.mark.parametrize("dx, dy, axis", [(tech.GRID, 0, "x"), (0, tech.GRID, "y"), (-tech.GRID, 0, "x")])
def test_replica_moved_one_step_fails(built, tmp_path, dx, dy, axis):
    print(f"ota_second_stage: the replica moved by ({dx}, {dy}) um must fail in {axis}")
    results = check(moved(built, tmp_path, "R", dx, dy))
    assert results[0][0]
    assert not results[1][0] and f"differ in {axis}" in results[1][1]


def test_drivers_moved_fail(built, tmp_path):
    print("ota_second_stage: every driver moved by one step in x must fail")
    results = check(moved(built, tmp_path, "D", tech.GRID, 0))
    assert not results[1][0] and "differ in x" in results[1][1]


def test_ring_removed_fails(built, tmp_path):
    print("ota_second_stage: without its p-tap ring the tap strips alone must not pass as a ring")
    def remove(layout, top):
        for instance in list(top.each_inst()):
            if layout.cell(instance.cell_index).name == f"{NAME}_ptap_ring":
                instance.delete()
    results = check(edited(built, tmp_path, remove))
    assert not results[0][0] and "ptap_ring" in results[0][1]


def test_missing_replica_label_fails(built, tmp_path):
    print("ota_second_stage: without the s10 label the replica check must fail")
    def drop(layout, top):
        for shape in list(top.shapes(layout.find_layer(*tech.GDS["met3_label"])).each(db.Shapes.STexts)):
            if shape.text_string == "s10":
                shape.delete()
    results = check(edited(built, tmp_path, drop))
    assert not results[1][0] and "no label s10" in results[1][1]
