# Plan view of a block from its GDS
import argparse
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

# drawing layers and their colours: well, diffusion, tap, poly, li, metals, MiM
COLOURS = {(64, 20): 0x9fd69f, (65, 20): 0xc08040, (65, 44): 0x6060ff, (66, 20): 0xff4040, (67, 20): 0xa0a0a0,
           (68, 20): 0x3030ff, (69, 20): 0xd040d0, (70, 20): 0x20b0b0, (71, 20): 0xe0a000, (89, 44): 0x705030}


def depth(text):
    """A height in um above zero."""
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"height {text!r} is not a number of um") from None
    if value <= 0:
        raise argparse.ArgumentTypeError(f"height {text!r} is not above zero")
    return value


def render(gds, png, width, height, top=None):
    """Write a PNG of the GDS's top cell, every level shown, at width by height pixels, of the
    whole cell or of its top edge, top um deep and as wide as the cell."""
    if not pathlib.Path(gds).is_file():
        raise SystemExit(f"plan_view: no GDS at {gds}")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.max_hier()
    shown = 0
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        key = (properties.source_layer, properties.source_datatype)
        properties.visible = key in COLOURS
        if properties.visible:
            properties.fill_color = properties.frame_color = COLOURS[key]
            shown += 1
        view.set_layer_properties(layer, properties)
        layer.next()
    if not shown:
        raise SystemExit(f"plan_view: {gds} holds none of the drawing layers")
    if top is None:
        view.zoom_fit()
    else:
        box = view.active_cellview().cell.dbbox()
        view.zoom_box(db.DBox(box.left, box.top - top, box.right, box.top))
    view.save_image(str(png), width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw a block's plan view from its GDS")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=240)
    parser.add_argument("--height", type=int, default=1200)
    parser.add_argument("--top", type=depth, help="draw only the top edge, this many um deep (default: the whole cell)")
    args = parser.parse_args(argv)
    print(f"plan_view: {args.gds} -> {args.png}", file=sys.stderr)
    render(args.gds, args.png, args.width, args.height, args.top)
    return 0


if __name__ == "__main__":
    sys.exit(main())
