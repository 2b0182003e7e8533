# GDS comparison tests
import os
import pathlib
import random
import subprocess
import sys

import klayout.db as db
import pytest

from inclay import build, gds_compare, tech

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELL = "rings_wired"
STEP = round(tech.GRID / 0.001)


@pytest.fixture(scope="module")
def reference(tmp_path_factory):
    """rings_wired from the klayout writer, with two subcells, two pins and a via."""
    folder = tmp_path_factory.mktemp("compare")
    print(f"gds_compare: build {CELL} with the klayout writer", flush=True)
    build.build(CELL, folder, "klayout")
    return folder / "gds" / f"{CELL}.gds"


def mutate(source, target, change):
    """Read source, apply change to its layout and write the result to target."""
    layout = db.Layout()
    layout.read(str(source))
    change(layout)
    layout.write(str(target))
    return target


def move_shape(cell_name, layer):
    def change(layout):
        shapes = layout.cell(cell_name).shapes(layout.find_layer(*layer))
        shape = next(iter(shapes.each()))
        shape.transform(db.Trans(STEP, 0))
    return change


def edit_text(string, rename=None, move=None, drop=False):
    def change(layout):
        for index in layout.layer_indexes():
            shapes = layout.cell(CELL).shapes(index)
            for shape in list(shapes.each(db.Shapes.STexts)):
                if shape.text_string != string:
                    continue
                if drop:
                    shapes.erase(shape)
                elif rename:
                    shape.text_string = rename
                else:
                    shape.transform(db.Trans(*move))
    return change


def add_layer(layout):
    top = layout.cell(CELL)
    top.shapes(layout.layer(235, 4)).insert(db.Box(-1465, -1465, 7465, 7465))


def drop_layer(layout):
    layout.cell(CELL).shapes(layout.find_layer(*tech.GDS["via1"])).clear()


def run_main(arguments, capsys):
    status = gds_compare.main([str(argument) for argument in arguments])
    output = capsys.readouterr()
    print(output.out + output.err)
    return status, output.out + output.err


def test_equal_to_itself_and_a_rewritten_copy(reference, tmp_path, capsys):
    print("gds_compare: a GDS against itself and against a copy klayout wrote again")
    copy = mutate(reference, tmp_path / "copy.gds", lambda layout: None)
    assert gds_compare.compare(reference, reference, CELL) == []
    assert gds_compare.compare(reference, copy, CELL) == []
    status, output = run_main([reference, copy, CELL], capsys)
    assert status == 0
    assert f"gds_compare: {CELL} equal, 12 layers and 2 texts" in output


def test_command_line_module(reference):
    print("gds_compare: python -m inclay.gds_compare")
    result = subprocess.run([sys.executable, "-m", "inclay.gds_compare", str(reference), str(reference), CELL],
                            cwd=ROOT, capture_output=True, text=True, timeout=120, env={**os.environ, "PYTHONPATH": str(ROOT)})
    print(result.stdout + result.stderr)
    assert result.returncode == 0 and "equal" in result.stdout


CHANGES = [
    ("met2 wire moved one grid step", move_shape(CELL, tech.GDS["met2"]), ["layer 69/20 differs"]),
    ("licon cut in a subcell moved one grid step", move_shape(f"{CELL}_ptap_ring", tech.GDS["licon"]), ["layer 66/44 differs"]),
    ("label dropped", edit_text("vdd", drop=True), ["text 'vdd' on 69/5 at (3.000, 6.965) um only in A"]),
    ("label renamed", edit_text("vss", rename="vsx"), ["text 'vss' on 68/5", "only in A", "text 'vsx' on 68/5", "only in B"]),
    ("label moved one grid step", edit_text("vss", move=(0, STEP)),
     ["at (-0.840, 7.175) um only in A", "at (-0.840, 7.180) um only in B"]),
]


@pytest.mark.parametrize("case, change, words", CHANGES, ids=[case[0] for case in CHANGES])
def test_one_change_differs(reference, tmp_path, capsys, case, change, words):
    print(f"gds_compare: {case}")
    changed = mutate(reference, tmp_path / "changed.gds", change)
    differences = gds_compare.compare(reference, changed, CELL)
    print("\n".join(differences))
    assert differences
    for word in words:
        assert any(word in difference for difference in differences), word
    status, output = run_main([reference, changed, CELL], capsys)
    assert status == 1 and "equal" not in output


LAYER_CASES = [
    ("boundary layer added", add_layer, "layer 235/4 only in"),
    ("via1 layer removed", drop_layer, "layer 68/44 only in"),
]


@pytest.mark.parametrize("case, change, words", LAYER_CASES, ids=[case[0] for case in LAYER_CASES])
@pytest.mark.parametrize("changed_first", [False, True], ids=["changed second", "changed first"])
def test_layer_in_one_file_differs(reference, tmp_path, capsys, case, change, words, changed_first):
    changed = mutate(reference, tmp_path / "changed.gds", change)
    files = [changed, reference] if changed_first else [reference, changed]
    print(f"gds_compare: {case}, {'changed' if changed_first else 'reference'} file first")
    differences = gds_compare.compare(*files, CELL)
    print("\n".join(differences))
    holder = "A" if (change is add_layer) == changed_first else "B"
    assert any(f"{words} {holder}" in difference for difference in differences)
    status, output = run_main([*files, CELL], capsys)
    assert status == 1 and "equal" not in output


def empty_layout(path, cells=(), text=False):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in cells:
        cell = layout.create_cell(name)
        if text:
            cell.shapes(layout.layer(*tech.GDS["met1_label"])).insert(db.Text("vss", db.Trans(0, 0)))
    layout.write(str(path))
    return path


def broken_files(folder, reference):
    """Files that must never compare, each with words its error must hold."""
    empty = folder / "empty.gds"
    empty.write_bytes(b"")
    garbage = folder / "garbage.gds"
    garbage.write_bytes(random.Random(7).randbytes(4096))
    truncated = folder / "truncated.gds"
    truncated.write_bytes(reference.read_bytes()[:200])
    return [
        ("zero-byte file", empty, "not a GDS file"),
        ("garbage bytes", garbage, "not a GDS file"),
        ("truncated GDS", truncated, "unreadable"),
        ("GDS with no cell", empty_layout(folder / "no_cell.gds"), "holds no cell"),
        ("GDS with an empty cell", empty_layout(folder / "no_shapes.gds", [CELL]), "holds no shapes"),
        ("GDS with another cell", empty_layout(folder / "other.gds", ["other"], text=True), f"holds no cell {CELL}"),
        ("missing file", folder / "absent.gds", "is missing"),
    ]


@pytest.mark.parametrize("broken_first", [False, True], ids=["broken second", "broken first"])
def test_broken_file_is_an_error(reference, tmp_path, capsys, broken_first):
    for case, broken, words in broken_files(tmp_path, reference):
        print(f"gds_compare: {case}, {'broken' if broken_first else 'reference'} file first")
        files = [broken, reference] if broken_first else [reference, broken]
        with pytest.raises(gds_compare.CompareError) as error:
            gds_compare.compare(*files, CELL)
        print(error.value)
        assert words in str(error.value) and str(broken) in str(error.value)
        status, output = run_main([*files, CELL], capsys)
        assert status == 2 and "equal" not in output and words in output


def test_missing_cell_is_an_error(reference, capsys):
    print("gds_compare: a cell name neither file holds")
    with pytest.raises(gds_compare.CompareError, match="holds no cell other"):
        gds_compare.compare(reference, reference, "other")
    status, output = run_main([reference, reference, "other"], capsys)
    assert status == 2 and "equal" not in output


def test_no_layer_is_an_error(tmp_path, capsys):
    print("gds_compare: two files that hold one text and no layer")
    first = empty_layout(tmp_path / "first.gds", [CELL], text=True)
    second = empty_layout(tmp_path / "second.gds", [CELL], text=True)
    with pytest.raises(gds_compare.CompareError, match="no layer"):
        gds_compare.compare(first, second, CELL)
    status, output = run_main([first, second, CELL], capsys)
    assert status == 2 and "equal" not in output


def test_usage(capsys):
    print("gds_compare: wrong number of arguments")
    status, output = run_main(["a.gds"], capsys)
    assert status == 2 and "usage" in output
