# klayout.db GDS writer
import pathlib

import klayout.db as db

from . import tech

DBU = 0.001
GRID = round(tech.GRID / DBU)
INSTANCE_NAME = 61
DEVICE_OPS = ("device", "place_device", "fixed_device")

# Magic planes of each paint type
PLANES = {
    "nwell": ("well",),
    "ptap": ("active",),
    "ntap": ("active",),
    "ptap_contact": ("active", "li"),
    "ntap_contact": ("active", "li"),
    "li": ("li",),
    "mcon": ("li", "metal1"),
    "met1": ("metal1",),
    "via1": ("metal1", "metal2"),
    "met2": ("metal2",),
    "via2": ("metal2", "metal3"),
    "met3": ("metal3",),
    "met4": ("metal4",),
}

# contact residues, by plane
RESIDUES = {
    "ptap_contact": {"active": "ptap", "li": "li"},
    "ntap_contact": {"active": "ntap", "li": "li"},
    "mcon": {"li": "li", "metal1": "met1"},
    "via1": {"metal1": "met1", "metal2": "met2"},
    "via2": {"metal2": "met2", "metal3": "met3"},
}

# GDS layers of the cifoutput style and the paint types under each
DRAWN = {
    "nwell": ("nwell",),
    "tap": ("ptap", "ntap", "ptap_contact", "ntap_contact"),
    "li": ("li", "ptap_contact", "ntap_contact", "mcon"),
    "met1": ("met1", "mcon", "via1"),
    "met2": ("met2", "via1", "via2"),
    "met3": ("met3", "via2"),
    "met4": ("met4",),
}

# Cut arrays as squares-grid border, size and separation (nm)
CUTS = {
    "licon": (("ptap_contact", "ntap_contact"), 0, 170, 170),
    "mcon": (("mcon",), 0, 170, 190),
    "via1": (("via1",), 55, 150, 170),
    "via2": (("via2",), 40, 200, 200),
}

# Implants over the taps, grown by psd.5b, then grown and shrunk (nm)
IMPLANTS = {"psdm": ("ptap", "ptap_contact"), "nsdm": ("ntap", "ntap_contact")}
IMPLANT_GROW = 125
IMPLANT_MERGE = 185

# The style bridges implant gaps below 380 nm with shapes of its own, which
# this writer does not draw, so it refuses a cell with such a gap. The
# style's close rule is left out because Magic 8.3 was seen to keep every
# hole open that passes this check, down to 0.38 x 0.38 um.
IMPLANT_BRIDGE = 380

# Text and pin layers of each label layer
LABELS = {
    "li": ("li_label", "li_pin"),
    "met1": ("met1_label", "met1_pin"),
    "met2": ("met2_label", "met2_pin"),
    "met3": ("met3_label", "met3_pin"),
    "met4": ("met4_label", "met4_pin"),
}


class WriterError(Exception):
    pass


def units(value):
    """A length in um, snapped to the grid as the Magic script writes it, in database units."""
    return round(tech.snap(value) / DBU)


def box(rect):
    x0, y0, x1, y1 = (units(value) for value in rect)
    return db.Box(x0, y0, x1, y1)


def check(cell):
    """Refuse a cell, or a subcell of it, that this writer cannot draw."""
    parts = [cell] + cell.children()
    for part in parts:
        where = "" if part is cell else f" (in its subcell {part.name})"
        if any(op[0] in DEVICE_OPS for op in part.tcl.ops):
            raise WriterError(f"{cell.name} needs a device generator{where}, which the klayout writer does not have")

    # check every operation is one this writer draws
    for part in parts:
        where = "" if part is cell else f" (in its subcell {part.name})"
        for op in part.tcl.ops:
            if op[0] not in ("paint", "label", "place_cell"):
                raise WriterError(f"{cell.name}: operation {op[0]!r}{where} is unknown to the klayout writer")
            if op[0] == "paint" and op[1] not in PLANES:
                raise WriterError(f"{cell.name}: paint type {op[1]!r}{where} is unknown to the klayout writer")
            if op[0] == "label" and op[2] not in LABELS:
                raise WriterError(f"{cell.name}: label {op[1]} on {op[2]}{where} is not on li or metal")


def paint_regions(part):
    """Merged region of every paint type a cell draws itself."""
    regions = {}
    for op in part.tcl.ops:
        if op[0] == "paint":
            regions.setdefault(op[1], db.Region()).insert(box(op[2]))
    return {kind: region.merged() for kind, region in regions.items()}


def compatible(first, second, plane):
    """Whether Magic keeps both of two overlapping types on one plane."""
    if RESIDUES.get(first, {}).get(plane) == second or RESIDUES.get(second, {}).get(plane) == first:
        return True
    return first in RESIDUES and second in RESIDUES and PLANES[first] != PLANES[second]


def check_overlaps(name, regions):
    """Refuse types that Magic would paint over one another.

    Magic replaces one type by the other where they overlap on a plane,
    which a union of shapes does not show.
    """
    kinds = sorted(regions)
    for index, first in enumerate(kinds):
        for second in kinds[index + 1:]:
            for plane in set(PLANES[first]) & set(PLANES[second]):
                if compatible(first, second, plane):
                    continue
                overlap = regions[first] & regions[second]
                if not overlap.is_empty():
                    where = overlap.bbox().to_dtype(DBU)
                    raise WriterError(f"{name}: {first} and {second} overlap at {where} um, which Magic paints over")


def cut_starts(low, high, border, size, separation):
    """Lower edges of one row of cuts between low and high, centred on the grid."""
    first = -(-(low + border) // GRID) * GRID
    last = (high - border) // GRID * GRID
    pitch = size + separation
    count = max(0, (last - first + separation) // pitch)
    spare = (last - first) - (count * pitch - separation)
    start = first + spare // (2 * GRID) * GRID
    return [start + index * pitch for index in range(count)]


def cut_array(name, layer, area, border, size, separation):
    """Cuts of a squares-grid rule in each rectangle of area."""
    cuts = db.Region()
    for polygon in area.each_merged():
        if not polygon.is_box():
            where = polygon.bbox().to_dtype(DBU)
            raise WriterError(f"{name}: {layer} area at {where} um is not a rectangle, the klayout writer fills rectangles only")
        extent = polygon.bbox()
        for x in cut_starts(extent.left, extent.right, border, size, separation):
            for y in cut_starts(extent.bottom, extent.top, border, size, separation):
                cuts.insert(db.Box(x, y, x + size, y + size))
    return cuts


def implant(name, layer, tap):
    grown = tap.sized(IMPLANT_GROW)
    gaps = grown.space_check(IMPLANT_BRIDGE, False, db.Region.Square)
    if not gaps.is_empty():
        where = gaps.bbox().to_dtype(DBU)
        raise WriterError(f"{name}: {layer} gap below {IMPLANT_BRIDGE} nm at {where} um, which Magic bridges")
    return grown.sized(IMPLANT_MERGE).sized(-IMPLANT_MERGE)


def mask_layers(name, regions):
    """GDS layers that Magic's cifoutput style writes for the paint regions."""
    def union(kinds):
        found = db.Region()
        for kind in kinds:
            found += regions.get(kind, db.Region())
        return found.merged()

    layers = {layer: union(kinds) for layer, kinds in DRAWN.items()}
    for layer, kinds in IMPLANTS.items():
        layers[layer] = implant(name, layer, union(kinds))
    for layer, (kinds, border, size, separation) in CUTS.items():
        layers[layer] = cut_array(name, layer, union(kinds), border, size, separation)
    return {layer: region for layer, region in layers.items() if not region.is_empty()}


def placements(part, parts):
    for op in part.tcl.ops:
        if op[0] == "place_cell":
            if op[1] not in parts:
                raise WriterError(f"{part.name} places {op[1]}, which is not among its subcells")
            yield parts[op[1]], op[2], db.Trans(units(op[3]), units(op[4]))


def flat_regions(part, parts):
    """Paint regions of a cell with its subcells' drawn in place."""
    regions = paint_regions(part)
    for child, _, trans in placements(part, parts):
        for kind, region in flat_regions(child, parts).items():
            regions[kind] = (regions.get(kind, db.Region()) + region.transformed(trans)).merged()
    return regions


def placed_layers(part, parts, own):
    """Mask layers of a cell and its subcells, each drawn in its own cell, flattened."""
    layers = {layer: region.dup() for layer, region in own[part.name].items()}
    for child, _, trans in placements(part, parts):
        for layer, region in placed_layers(child, parts, own).items():
            layers[layer] = (layers.get(layer, db.Region()) + region.transformed(trans)).merged()
    return layers


def check_hierarchy(cell, parts, own):
    """Refuse a cell whose subcells and own shapes interact.

    Magic writes extra shapes in the parent where the flat result differs
    from the cells drawn one by one, and this writer does not.
    """
    try:
        flat = flat_regions(cell, parts)
        check_overlaps(cell.name, flat)
        whole = mask_layers(cell.name, flat)
    except WriterError as error:
        reason = str(error).removeprefix(f"{cell.name}: ")
        raise WriterError(f"{cell.name}: its cells interact, drawn flat {reason}") from None
    placed = placed_layers(cell, parts, own)
    for layer in sorted(set(whole) | set(placed)):
        difference = whole.get(layer, db.Region()) ^ placed.get(layer, db.Region())
        if not difference.is_empty():
            where = difference.bbox().to_dtype(DBU)
            raise WriterError(f"{cell.name}: its cells interact on {layer} at {where} um, which Magic resolves in the parent")


def draw(cell):
    """A klayout.db Layout of cell with one structure for it and each subcell."""
    check(cell)
    layout = db.Layout()
    layout.dbu = DBU
    parts = {part.name: part for part in cell.children()}
    parts[cell.name] = cell

    # draw each cell's own masks
    own = {}
    for part in parts.values():
        regions = paint_regions(part)
        check_overlaps(part.name, regions)
        own[part.name] = mask_layers(part.name, regions)
    check_hierarchy(cell, parts, own)

    # write shapes and labels into a structure for each cell
    structures = {}
    for part in cell.children() + [cell]:
        structure = layout.create_cell(part.name)
        structures[part.name] = structure
        for layer, region in own[part.name].items():
            index = layout.layer(*tech.GDS[layer])
            structure.shapes(index).insert(region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids))
        for op in part.tcl.ops:
            if op[0] == "label":
                draw_label(layout, structure, *op[1:])

        # place subcells, named as Magic names instances
        for child, instance, trans in placements(part, parts):
            placed = structure.insert(db.CellInstArray(structures[child.name].cell_index(), trans))
            placed.set_property(INSTANCE_NAME, instance)
    return layout, structures[cell.name]


def draw_label(layout, structure, name, layer, rect, port):
    """Text at the centre of rect, with rect on the pin layer for a port and on the text layer otherwise."""
    text_layer, pin_layer = LABELS[layer]
    shape = box(rect)
    structure.shapes(layout.layer(*tech.GDS[text_layer])).insert(db.Text(name, db.Trans(centre(shape))))
    structure.shapes(layout.layer(*tech.GDS[pin_layer if port is not None else text_layer])).insert(shape)


def centre(shape):
    """Centre of a box as Magic writes a label, halved toward zero in nm."""
    def half(low, high):
        total = low + high
        return total // 2 if total >= 0 else -(-total // 2)

    return db.Vector(half(shape.left, shape.right), half(shape.bottom, shape.top))


def save(layout, path):
    """Write a drawn layout to the GDS file at path, named after its top cell."""
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_libname = layout.top_cell().name
    options.gds2_write_timestamps = False
    layout.write(str(path), options)
    return pathlib.Path(path)


def write(cell, path):
    """Draw cell and write it to the GDS file at path."""
    layout, _ = draw(cell)
    return save(layout, path)
