# Start-up cell
import klayout.db as db
import pytest

from inclay import build, library, tech
from inclay.checks import geometry
from inclay.primitives import startup as start

NAME = "ota_startup"
SIZES = dict(w21=1, l21=0.5, w23=0.42, l23=8, w24=1, l24=1, cap_w=10, cap_l=10)


def small(**changes):
    return start.startup("test_startup", **{**SIZES, **changes})


# Cell

EXPECTED = """\
* ota_startup: start-up, M21 1/0.5, C21 10 x 10 um, M23 0.42/8, M24 1/1
.subckt ota_startup n1 pb vdd vss
Xm21 su vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xc21 su vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xm23 su n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xm24 pb su n1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ota_startup
"""


def test_netlist_text():
    # the devices of xschem/ota.sch, with C21's top plate on su first as LVS reads it
    print("ota_startup: netlist against M21, C21, M23 and M24 of the schematic")
    cell = library.CELLS[NAME]()
    assert cell.netlist == EXPECTED
    assert "m=" not in cell.netlist
    assert cell.dummies == 0


def test_size_and_pins():
    print("ota_startup: size with rings and implant, and the pins on the top edge")
    cell = library.CELLS[NAME]()
    print(f"ota_startup: {cell.width:.2f} x {cell.height:.2f} um")
    assert cell.width <= 34.0
    assert (round(cell.width, 2), round(cell.height, 2)) == (15.99, 19.49)
    assert [port.name for port in cell.ports] == start.PORTS
    for port in cell.ports[:3]:
        assert port.layer == "met3" and port.rect[3] == pytest.approx(cell.bbox[3])
    assert cell.ports[3].layer == "met1"


def test_declaration():
    print("ota_startup: n-well ring on vdd, p-tap ring on vss around the nfets, the n-well and C21")
    rings = library.CELLS[NAME]().declaration("x.gds")["rings"]
    assert rings == [
        {"name": "nwell_ring", "kind": "ntap", "group": "pfet_gates", "label": "vdd"},
        {"name": "ptap_ring", "kind": "ptap", "group": "nfet_gates", "label": "vss"},
        {"name": "ptap_ring_nwell", "kind": "ptap", "group": "nwell", "label": "vss"},
        {"name": "ptap_ring_mim", "kind": "ptap", "group": "mim_caps", "label": "vss"},
    ]


@pytest.mark.parametrize("changes", [dict(cap_w=2, cap_l=2), dict(cap_w=30, cap_l=30), dict(l23=0.15, l24=0.15)])
def test_other_sizes_draw(changes):
    print(f"startup: {changes} draws, with the su tab on the top plate")
    cell = small(**changes)
    assert cell.netlist.count("\nX") == 4
    assert any(op[:2] == ("paint", "via3") for op in cell.tcl.ops)


# refused just past each limit, accepted just inside
LIMITS = [
    ("w21", dict(w21=0.41), dict(w21=0.42)),
    ("w21", dict(w21=100.01), dict(w21=100)),
    ("w21", dict(w21=1.005), dict(w21=1.01)),
    ("l21", dict(l21=0.14), dict(l21=0.15)),
    ("l21", dict(l21=0.505), dict(l21=0.51)),
    ("w23", dict(w23=0.41), dict(w23=0.42)),
    ("w23", dict(w23=100.01), dict(w23=100)),
    ("w23", dict(w23=0.425), dict(w23=0.43)),
    ("l23", dict(l23=0.14), dict(l23=0.15)),
    ("l23", dict(l23=8.005), dict(l23=8.01)),
    ("w24", dict(w24=0.41), dict(w24=0.42)),
    ("w24", dict(w24=100.01), dict(w24=100)),
    ("w24", dict(w24=1.005), dict(w24=1.01)),
    ("l24", dict(l24=0.14), dict(l24=0.15)),
    ("l24", dict(l24=1.005), dict(l24=1.01)),
    ("cap_w", dict(cap_w=1.99), dict(cap_w=2)),
    ("cap_w", dict(cap_w=30.01), dict(cap_w=30)),
    ("cap_w", dict(cap_w=10.005), dict(cap_w=10.01)),
    ("cap_l", dict(cap_l=1.99), dict(cap_l=2)),
    ("cap_l", dict(cap_l=30.01), dict(cap_l=30)),
    ("cap_l", dict(cap_l=10.005), dict(cap_l=10.01)),
    ("kit", dict(kit="nokit"), dict(kit="sky130A")),
]


@pytest.mark.parametrize("parameter, refused, accepted", LIMITS)
def test_limits(parameter, refused, accepted):
    print(f"startup: {parameter} refused at {refused}, accepted at {accepted}")
    with pytest.raises(ValueError, match=parameter):
        small(**refused)
    assert small(**accepted).name == "test_startup"


# Geometry check of the built cell

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("startup")
    print(f"ota_startup: build into {folder}", flush=True)
    build.build(NAME, folder)
    return folder / "gds" / f"{NAME}.gds"


def check(path):
    results = geometry.check_declaration(library.CELLS[NAME]().declaration(path))
    print("\n".join(message for _, message in results))
    return {message.split(": ")[1].split(" ")[0].rstrip(":"): ok for ok, message in results}, results


def edited(built, tmp_path, change):
    """A copy of the built cell after change(layout, top)."""
    layout = db.Layout()
    layout.read(str(built))
    change(layout, layout.cell(NAME))
    path = tmp_path / f"{NAME}.gds"
    layout.write(str(path))
    return path


def instances(layout, top, prefix):
    found = [instance for instance in top.each_inst() if layout.cell(instance.cell_index).name.startswith(prefix)]
    assert len(found) == 1
    return found[0]


def test_built_cell_passes(built):
    print("ota_startup: both rings closed around what they guard, each on its own net")
    passed, results = check(built)
    assert passed == {"nwell_ring": True, "ptap_ring": True, "ptap_ring_nwell": True, "ptap_ring_mim": True}


def test_nwell_ring_removed_fails(built, tmp_path):
    print("ota_startup: without the n-well ring the pfet is unguarded")
    def remove(layout, top):
        instances(layout, top, f"{NAME}_nwell_ring").delete()
    passed, results = check(edited(built, tmp_path, remove))
    assert not passed["nwell_ring"] and passed["ptap_ring"]
    assert any("not drawn" in message for _, message in results)


def test_ptap_ring_removed_fails(built, tmp_path):
    print("ota_startup: without the p-tap ring nothing on vss guards the cell")
    def remove(layout, top):
        instances(layout, top, f"{NAME}_ptap_ring").delete()
    passed, _ = check(edited(built, tmp_path, remove))
    assert not passed["ptap_ring"] and not passed["ptap_ring_nwell"] and not passed["ptap_ring_mim"]


def test_capacitor_outside_fails(built, tmp_path):
    print("ota_startup: C21 moved 20 um right, out of the p-tap ring")
    def move(layout, top):
        instances(layout, top, "sky130_fd_pr__cap_mim_m3_1").transform(db.DTrans(20.0, 0.0))
    passed, results = check(edited(built, tmp_path, move))
    assert not passed["ptap_ring_mim"] and passed["ptap_ring"]
    assert any("no ptap polygon spans mim_caps" in message for _, message in results)


def test_vdd_drop_cut_fails(built, tmp_path):
    print("ota_startup: without the via2 from the vdd strap the n-well ring is off vdd")
    cell = library.CELLS[NAME]()
    cuts = [op[2] for op in cell.tcl.ops if op[:2] == ("paint", "via2")]

    def cut(layout, top):
        index = layout.find_layer(*tech.GDS["via2"])
        vdd = next(port for port in cell.ports if port.name == "vdd")
        x = (vdd.rect[0] + vdd.rect[2]) / 2
        box = next(db.DBox(*rect) for rect in cuts if abs((rect[0] + rect[2]) / 2 - x) < 1e-6)
        removed = 0
        for shape in list(top.shapes(index).each()):
            if box.contains(shape.dbbox().center()):
                shape.delete()
                removed += 1
        assert removed
    passed, results = check(edited(built, tmp_path, cut))
    assert not passed["nwell_ring"]
    assert any("label vdd does not reach the ring's tap" in message for _, message in results)
