# klayout writer tests
import json
import os
import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

from inclay import build, gds_compare, klayout_writer, netlist
from inclay.cell import Cell
from inclay.checks import geometry
from inclay.library import CELLS
from inclay.magic import Script

ROOT = pathlib.Path(__file__).resolve().parent.parent
RING_CELLS = ["ring_ptap", "ring_nwell", "rings_wired"]
WRITERS = ["magic", "klayout"]

# Layers with polygons that Magic writes for each cell, flattened
LAYERS = {
    "ring_ptap": {(65, 44), (94, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 16)},
    "ring_nwell": {(64, 20), (65, 44), (93, 44), (66, 44), (67, 20), (67, 44), (68, 20), (68, 16)},
    "rings_wired": {(64, 20), (65, 44), (93, 44), (94, 20), (66, 44), (67, 20), (67, 44), (68, 20),
                    (68, 44), (69, 20), (68, 16), (69, 16)},
}

# Texts of each top cell as Magic writes them, positions in nm
TEXTS = {
    "ring_ptap": {("ring", (68, 5), 170, 10165)},
    "ring_nwell": {("ring", (68, 5), 170, 10165)},
    "rings_wired": {("vdd", (69, 5), 3000, 6965), ("vss", (68, 5), -840, 7175)},
}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Each ring cell built once by each writer, in a folder for each writer."""
    folder = tmp_path_factory.mktemp("writers")
    for name in RING_CELLS:
        for writer in WRITERS:
            print(f"klayout_writer: build {name} with {writer}", flush=True)
            build.build(name, folder / writer, writer)
    return folder


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


def texts(layout, cell):
    found = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            found.add((shape.text_string, (info.layer, info.datatype), shape.text_pos.x, shape.text_pos.y))
    return found


def polygon_layers(path, name):
    layout = read(path)
    top = layout.cell(name)
    found = set()
    for index in layout.layer_indexes():
        shapes = top.begin_shapes_rec(index)
        shapes.shape_flags = gds_compare.POLYGONS
        if not shapes.at_end():
            info = layout.get_info(index)
            found.add((info.layer, info.datatype))
    return found


def hierarchy(layout):
    """Each structure's instances as (child, displacement, instance name)."""
    found = {}
    for cell in layout.each_cell():
        found[cell.name] = sorted((instance.cell.name, instance.trans.disp.x, instance.trans.disp.y,
                                   instance.property(klayout_writer.INSTANCE_NAME))
                                  for instance in cell.each_inst())
    return found


@pytest.mark.parametrize("name", RING_CELLS)
def test_writers_agree(built, name):
    print(f"klayout_writer: {name}, Magic GDS against klayout GDS")
    magic_gds = built / "magic" / "gds" / f"{name}.gds"
    klayout_gds = built / "klayout" / "gds" / f"{name}.gds"
    differences, layers, count = gds_compare.report(magic_gds, klayout_gds, name)
    print("\n".join(differences) or f"equal, {layers} layers and {count} texts")
    assert differences == []
    assert layers == len(LAYERS[name])
    for path in (magic_gds, klayout_gds):
        assert polygon_layers(path, name) == LAYERS[name]


@pytest.mark.parametrize("name", RING_CELLS)
def test_hierarchy_and_labels_as_magic(built, name):
    print(f"klayout_writer: {name}, structures, instances and texts")
    magic_layout = read(built / "magic" / "gds" / f"{name}.gds")
    klayout_layout = read(built / "klayout" / "gds" / f"{name}.gds")
    print(hierarchy(magic_layout))
    assert hierarchy(klayout_layout) == hierarchy(magic_layout)

    # check texts sit in the top cell only, exactly where Magic puts them
    for layout in (magic_layout, klayout_layout):
        assert texts(layout, layout.cell(name)) == TEXTS[name]
        for cell in layout.each_cell():
            if cell.name != name:
                assert texts(layout, cell) == set()


@pytest.mark.parametrize("writer", WRITERS)
@pytest.mark.parametrize("name", RING_CELLS)
def test_ring_check(built, name, writer):
    print(f"klayout_writer: ring check of {name} from {writer}")
    out = built / writer
    declaration = json.loads((out / "geometry" / f"{name}.json").read_text())
    assert pathlib.Path(declaration["gds"]) == (out / "gds" / f"{name}.gds").resolve()
    results = geometry.check_declaration(declaration)
    print("\n".join(message for _, message in results))
    assert len(results) == len(CELLS[name]().rings)
    assert all(ok for ok, _ in results)


@pytest.mark.parametrize("name", RING_CELLS)
def test_netlists_agree(built, name):
    print(f"klayout_writer: {name} netlist from each writer")
    magic_netlist = (built / "magic" / "netlist" / f"{name}.spice").read_text()
    assert (built / "klayout" / "netlist" / f"{name}.spice").read_text() == magic_netlist


def test_device_cell_refused():
    print("klayout_writer: ota_cc, and a cell that places it, need a device generator")
    with pytest.raises(klayout_writer.WriterError) as error:
        klayout_writer.draw(CELLS["ota_cc"]())
    print(error.value)
    assert str(error.value) == "ota_cc needs a device generator, which the klayout writer does not have"

    # refuse a device in a subcell, naming both cells
    script = Script()
    script.place_cell("ota_cc", "cc")
    parent = Cell(name="holder", tcl=script, netlist="", ports=[], bbox=(0, 0, 1, 1), subcells=[CELLS["ota_cc"]()])
    with pytest.raises(klayout_writer.WriterError) as error:
        klayout_writer.draw(parent)
    print(error.value)
    assert "holder needs a device generator" in str(error.value) and "ota_cc" in str(error.value)


def test_build_refuses_device_cell(tmp_path):
    print("klayout_writer: python -m inclay.build --writer klayout ota_cc")
    result = subprocess.run([sys.executable, "-m", "inclay.build", "--writer", "klayout", "ota_cc", "--out", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True, timeout=120,
                            env={**os.environ, "PYTHONPATH": str(ROOT)})
    print(result.stdout + result.stderr)
    assert result.returncode != 0
    assert "build: ota_cc needs a device generator, which the klayout writer does not have" in result.stderr
    assert not (tmp_path / "gds" / "ota_cc.gds").exists()


def painted(name, *paints):
    script = Script()
    for layer, rect in paints:
        script.paint(layer, rect)
    return Cell(name=name, tcl=script, netlist=netlist.subckt(name, [], []), ports=[], bbox=(0, 0, 1, 1))


REFUSED = [
    ("p-tap over n-tap", [("ntap", (0, 0, 1, 1)), ("ptap", (0.5, 0, 1.5, 1))], "overlap"),
    ("implant gap Magic bridges", [("ptap", (0, 0, 1, 1)), ("ptap", (1.5, 0, 2.5, 1))], "bridges"),
    ("contact area not a rectangle", [("mcon", (0, 0, 1, 0.3)), ("mcon", (0, 0, 0.3, 1))], "not a rectangle"),
]


@pytest.mark.parametrize("case, paints, words", REFUSED, ids=[case[0] for case in REFUSED])
def test_shapes_magic_resolves_are_refused(case, paints, words):
    print(f"klayout_writer: {case}")
    with pytest.raises(klayout_writer.WriterError) as error:
        klayout_writer.draw(painted("shapes", *paints))
    print(error.value)
    assert str(error.value).startswith("shapes: ") and words in str(error.value)


def test_interacting_subcells_refused():
    print("klayout_writer: two p-tap subcells whose implants Magic would bridge in the parent")
    first = painted("first", ("ptap", (0, 0, 1, 1)))
    second = painted("second", ("ptap", (0, 0, 1, 1)))
    script = Script()
    script.place_cell("first", "a", 0, 0)
    script.place_cell("second", "b", 1.5, 0)
    parent = Cell(name="parent", tcl=script, netlist="", ports=[], bbox=(0, 0, 1, 1), subcells=[first, second])
    with pytest.raises(klayout_writer.WriterError) as error:
        klayout_writer.draw(parent)
    print(error.value)
    assert str(error.value).startswith("parent: its cells interact")
