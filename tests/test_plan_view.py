# Plan view of a block
import argparse

import klayout.db as db
import pytest

from study import plan_view


def write_gds(path, layer=(68, 20)):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("block")
    index = layout.layer(*layer)
    cell.shapes(index).insert(db.DBox(0, 0, 10, 100))
    cell.shapes(index).insert(db.DBox(0, 95, 10, 100))
    layout.write(str(path))
    return path


@pytest.mark.parametrize("text", ["abc", "0", "-5", ""])
def test_garbled_depth_fails(text):
    print(f"plan view: a top edge {text!r} um deep is refused")
    with pytest.raises(argparse.ArgumentTypeError):
        plan_view.depth(text)


def test_depth_read():
    print("plan view: a top edge 71 um deep is read as 71.0")
    assert plan_view.depth("71") == 71.0


@pytest.mark.parametrize("top", [None, 20.0])
def test_png_of_the_whole_cell_and_its_top(tmp_path, top):
    print(f"plan view: a PNG of {'the whole cell' if top is None else 'the top 20 um'} at the size asked for")
    gds = write_gds(tmp_path / "block.gds")
    png = tmp_path / "block.png"
    plan_view.render(gds, png, 120, 80, top)
    picture = png.read_bytes()
    assert picture[:8] == b"\x89PNG\r\n\x1a\n"
    assert (int.from_bytes(picture[16:20], "big"), int.from_bytes(picture[20:24], "big")) == (120, 80)


def test_missing_gds_fails(tmp_path):
    print("plan view: a missing GDS stops the drawing")
    with pytest.raises(SystemExit, match="no GDS"):
        plan_view.render(tmp_path / "none.gds", tmp_path / "none.png", 120, 80)


def test_gds_without_drawing_layers_fails(tmp_path):
    print("plan view: a GDS with none of the drawing layers stops the drawing")
    gds = write_gds(tmp_path / "block.gds", layer=(235, 4))
    with pytest.raises(SystemExit, match="none of the drawing layers"):
        plan_view.render(gds, tmp_path / "block.png", 120, 80)
