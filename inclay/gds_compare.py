# GDS comparison of one cell
import collections
import pathlib
import sys

import klayout.db as db

from . import tech

# A GDS stream opens with a HEADER record of six bytes
HEADER = b"\x00\x06\x00\x02"
POLYGONS = db.Shapes.SBoxes | db.Shapes.SPolygons | db.Shapes.SPaths

# Polygons are compared in nm, whatever the files' database units
NM = 0.001


class CompareError(Exception):
    pass


def load(path, name):
    """Read one GDS file and return its layout and the cell called name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CompareError(f"{path} is missing")
    with path.open("rb") as stream:
        start = stream.read(len(HEADER))
    if start != HEADER:
        raise CompareError(f"{path} is not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CompareError(f"{path} is unreadable ({error})") from None
    if layout.cells() == 0:
        raise CompareError(f"{path} holds no cell")
    top = layout.cell(name)
    if top is None:
        raise CompareError(f"{path} holds no cell {name}")
    return layout, top


def shapes_of(path, name):
    """Merged polygons by (layer, datatype) and grid-snapped texts of a cell, flattened."""
    layout, top = load(path, name)
    regions = {}
    texts = collections.Counter()
    scale = db.CplxTrans(layout.dbu)
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        key = (info.layer, info.datatype)

        # gather polygons as an exact nm region
        shapes = top.begin_shapes_rec(index)
        shapes.shape_flags = POLYGONS
        region = db.Region(shapes).transformed(db.ICplxTrans(layout.dbu / NM))
        if not region.is_empty():
            regions[key] = (regions.get(key, db.Region()) + region).merged()

        # snap text positions to the grid
        found = top.begin_shapes_rec(index)
        found.shape_flags = db.Shapes.STexts
        while not found.at_end():
            text = found.shape().text.transformed(found.trans())
            position = scale * text.trans.disp
            texts[(text.string, key, round(position.x / tech.GRID), round(position.y / tech.GRID))] += 1
            found.next()
    if not regions and not texts:
        raise CompareError(f"{path}: cell {name} holds no shapes")
    return regions, texts


def layer_name(key):
    return f"{key[0]}/{key[1]}"


def text_name(text):
    string, key, x, y = text
    return f"text {string!r} on {layer_name(key)} at ({x * tech.GRID:.3f}, {y * tech.GRID:.3f}) um"


def compare(path_a, path_b, name):
    """Differences between cell name in two GDS files, empty when equal.

    A missing, unreadable or empty file, a missing cell or a cell with no
    layer raises CompareError.
    """
    return report(path_a, path_b, name)[0]


def report(path_a, path_b, name):
    """Differences, and the number of layers and of texts compared."""
    regions_a, texts_a = shapes_of(path_a, name)
    regions_b, texts_b = shapes_of(path_b, name)
    layers = sorted(set(regions_a) | set(regions_b))
    if not layers:
        raise CompareError(f"cell {name} holds no layer in either file")
    differences = []

    # compare each layer by XOR
    for key in layers:
        if key not in regions_b:
            differences.append(f"layer {layer_name(key)} only in A, {bounds(regions_a[key])}")
            continue
        if key not in regions_a:
            differences.append(f"layer {layer_name(key)} only in B, {bounds(regions_b[key])}")
            continue
        xor = regions_a[key] ^ regions_b[key]
        if not xor.is_empty():
            a_only = (regions_a[key] - regions_b[key]).area() * NM * NM
            b_only = (regions_b[key] - regions_a[key]).area() * NM * NM
            differences.append(f"layer {layer_name(key)} differs, XOR {bounds(xor)}, "
                               f"{a_only:.6f} um2 only in A and {b_only:.6f} um2 only in B")

    # compare texts as multisets
    for text, count in sorted((texts_a - texts_b).items()):
        differences.append(f"{text_name(text)} only in A ({count})")
    for text, count in sorted((texts_b - texts_a).items()):
        differences.append(f"{text_name(text)} only in B ({count})")
    return differences, len(layers), sum((texts_a | texts_b).values())


def bounds(region):
    box = region.bbox().to_dtype(NM)
    return f"area {region.area() * NM * NM:.6f} um2 in ({box.left:.3f}, {box.bottom:.3f}; {box.right:.3f}, {box.top:.3f}) um"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python -m inclay.gds_compare A.gds B.gds CELL", file=sys.stderr)
        return 2
    path_a, path_b, name = argv
    print(f"gds_compare: A {path_a}", flush=True)
    print(f"gds_compare: B {path_b}", flush=True)
    try:
        differences, layers, texts = report(path_a, path_b, name)
    except CompareError as error:
        print(f"gds_compare: {name}: error, {error}", file=sys.stderr)
        return 2
    for difference in differences:
        print(f"differ {difference}", flush=True)
    if differences:
        print(f"gds_compare: {name} differs, {len(differences)} found")
        return 1
    print(f"gds_compare: {name} equal, {layers} layers and {texts} texts")
    return 0


if __name__ == "__main__":
    sys.exit(main())
