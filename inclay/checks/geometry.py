# Ring and centroid check
import json
import pathlib
import sys

import klayout.db as db

from .. import tech


class CheckError(Exception):
    pass


RING_KINDS = {"ntap": ("tap", "nwell"), "ptap": ("tap",)}
GROUPS = {"pfet_gates": ("poly", "diff", "nwell"), "nfet_gates": ("poly", "diff"), "nwell": ("nwell",),
          "mim_caps": ("capm",), "resistor_bodies": ("poly_res", "diff_res")}

# Conductors from poly up to met4, each with the cut above it
STACK = [("poly", "licon"), ("li", "mcon"), ("met1", "via1"), ("met2", "via2"), ("met3", "via3"), ("met4", None)]
LABELS = {"li_label": "li", "met1_label": "met1", "met2_label": "met2", "met3_label": "met3", "met4_label": "met4"}


def load(decl):
    """Read the declared GDS and return its flattened top cell."""
    name = decl.get("cell")
    path = decl.get("gds")
    if not isinstance(name, str) or not isinstance(path, str):
        raise CheckError("declaration needs a cell name and a gds path")
    if not pathlib.Path(path).is_file():
        raise CheckError(f"GDS file {path} is missing")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"GDS file {path} is unreadable ({error})") from None
    top = layout.cell(name)
    if top is None:
        raise CheckError(f"no cell {name} in {path}")
    top.flatten(True)
    return layout, top


def region(layout, top, name):
    index = layout.find_layer(*tech.GDS[name])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def layers(layout, top, names):
    """Merged regions of the named layers. A layer without shapes is an error."""
    regions = {}
    for name in names:
        regions[name] = region(layout, top, name)
        if regions[name].is_empty():
            raise CheckError(f"no {name} shapes in the layout")
    return regions


def group_region(layout, top, group):
    if group not in GROUPS:
        raise CheckError(f"unknown group {group!r}, expected one of {', '.join(GROUPS)}")
    # A resistor array draws one kind, so either marker may be empty
    if group == "resistor_bodies":
        return region(layout, top, "poly_res") + region(layout, top, "diff_res")
    found = layers(layout, top, GROUPS[group])
    if group == "nwell":
        return found["nwell"]
    if group == "mim_caps":
        return found["capm"]
    gates = found["poly"] & found["diff"]
    if group == "pfet_gates":
        return gates & found["nwell"]
    return gates - region(layout, top, "nwell")


def hole_region(layout, hole):
    """The declared hole of a ring cell with nothing inside, as a region."""
    if (not isinstance(hole, list) or len(hole) != 4
            or not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in hole)):
        raise CheckError(f"hole {hole!r} is not four numbers x0 y0 x1 y1 in um")
    x0, y0, x1, y1 = hole
    if x1 <= x0 or y1 <= y0:
        raise CheckError(f"hole {hole!r} is empty")
    return db.Region(db.DBox(x0, y0, x1, y1).to_itype(layout.dbu))


def tap_connectivity(layout, top):
    """Nets from the tap layer up to met4."""
    l2n, shapes, taps = connect_up(layout, top, ["tap"], lambda shapes: shapes["tap"])
    return l2n, shapes


def check_ring_label(layout, top, ring, polygon, rings):
    """The ring's label reaches its tap polygon, and no other ring's label shares its net."""
    label = ring.get("label")
    l2n, shapes = tap_connectivity(layout, top)
    nets = label_nets(layout, top, l2n, shapes, label)
    reached = db.Region()
    for net in nets.values():
        reached += l2n.shapes_of_net(net, shapes["tap"], True)
    if reached.interacting(db.Region(polygon)).is_empty():
        raise CheckError(f"label {label} does not reach the ring's tap")
    for other in rings:
        other_label = other.get("label") if isinstance(other, dict) else None
        if other_label in (None, label):
            continue
        if set(nets) & set(label_nets(layout, top, l2n, shapes, other_label)):
            raise CheckError(f"labels {label} and {other_label} are on one net")
    return label


def check_ring(layout, top, ring, rings=()):
    name, kind, group = ring.get("name"), ring.get("kind"), ring.get("group")
    if kind not in RING_KINDS:
        raise CheckError(f"unknown ring kind {kind!r}, expected one of {', '.join(RING_KINDS)}")
    found = layers(layout, top, RING_KINDS[kind])
    taps = found["tap"] & found["nwell"] if kind == "ntap" else found["tap"] - region(layout, top, "nwell")
    inside = hole_region(layout, ring.get("hole")) if group == "hole" else group_region(layout, top, group)
    if inside.is_empty():
        raise CheckError(f"group {group} is empty")
    if taps.is_empty():
        raise CheckError(f"no {kind} shapes, the ring is not drawn")

    # The ring is the outermost merged tap polygon whose bounding box holds
    # the group's. Tap polygons inside it, such as the collector rings of
    # bipolar devices, belong to what it guards. Two such polygons that do
    # not nest fail.
    span = inside.bbox()
    candidates = [polygon for polygon in taps.each() if polygon.bbox().contains(span.p1) and polygon.bbox().contains(span.p2)]
    if not candidates:
        raise CheckError(f"no {kind} polygon spans {group}")
    outer = [polygon for polygon in candidates
             if all(polygon.bbox().contains(other.bbox().p1) and polygon.bbox().contains(other.bbox().p2)
                    for other in candidates)]
    if len(outer) != 1:
        raise CheckError(f"{len(candidates)} {kind} polygons span {group} and none holds the others")
    polygon = outer[0]
    if polygon.holes() == 0:
        raise CheckError(f"open, the {kind} polygon around {group} has no hole")
    if polygon.holes() > 1:
        raise CheckError(f"{polygon.holes()} holes in the {kind} polygon around {group}, expected one")

    # find the group outside the hole
    hole = db.Region(db.Polygon(list(polygon.each_point_hole(0))))
    outside = inside - hole
    if not outside.is_empty():
        box = outside.bbox().to_dtype(layout.dbu)
        raise CheckError(f"{group} reaches outside the hole, at {box} um")
    if ring.get("label") is not None:
        label = check_ring_label(layout, top, ring, polygon, rings)
        return f"{name} closed around {group}, on {label}"
    return f"{name} closed around {group}"


def moments(points):
    """Signed area and first moments of one contour (shoelace)."""
    area = moment_x = moment_y = 0
    for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
        cross = x0 * y1 - x1 * y0
        area += cross
        moment_x += (x0 + x1) * cross
        moment_y += (y0 + y1) * cross
    return area, moment_x, moment_y


def centroid(gates, dbu):
    """Area-weighted centroid of a region in um."""
    area = moment_x = moment_y = 0
    for polygon in gates.merged().each():
        hull = [(point.x, point.y) for point in polygon.each_point_hull()]
        contours = [hull] + [[(point.x, point.y) for point in polygon.each_point_hole(index)]
                             for index in range(polygon.holes())]
        sign = 1 if moments(hull)[0] > 0 else -1
        for contour in contours:
            a, mx, my = moments(contour)
            area += sign * a
            moment_x += sign * mx
            moment_y += sign * my
    if area == 0:
        raise CheckError("centroid of an empty region")
    return (moment_x / (3 * area) * dbu, moment_y / (3 * area) * dbu)


def coincide(a, b, limit=tech.GRID):
    """Whether two centroids lie less than one grid step apart in x and in y."""
    return [abs(a[axis] - b[axis]) < limit - 1e-9 for axis in (0, 1)]


def connect_stack(l2n, shapes, stack):
    """Join each conductor of stack to its cut and the cut to the conductor above."""
    for (conductor, cut), (above, _) in zip(stack, stack[1:] + [(None, None)]):
        l2n.connect(shapes[conductor])
        if cut:
            l2n.connect(shapes[cut])
            l2n.connect(shapes[conductor], shapes[cut])
            if above:
                l2n.connect(shapes[cut], shapes[above])


def connect_up(layout, top, bottom_layers, bottom):
    """Nets from a bottom conductor through licon and li up to met4.

    bottom_layers are the GDS layers to read besides the stack, and
    bottom(shapes) returns the region that licon lands on.
    """
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    shapes = {name: l2n.make_layer(layout.layer(*tech.GDS[name]), name)
              for name in list(bottom_layers) + ["licon"] + [layer for pairing in STACK[1:] for layer in pairing if layer]}
    base = bottom(shapes)
    # a layer read from the file is registered already
    if not any(base is layer for layer in shapes.values()):
        l2n.register(base, "bottom")
    l2n.connect(base)
    l2n.connect(shapes["licon"])
    l2n.connect(base, shapes["licon"])
    l2n.connect(shapes["licon"], shapes["li"])
    connect_stack(l2n, shapes, STACK[1:])
    l2n.extract_netlist()
    return l2n, shapes, base


def connectivity(layout, top, device):
    """Nets from poly and diffusion up to met4, with the device's gates and
    source and drain diffusion as layers of their own."""
    if device not in tech.MOSFETS:
        raise CheckError(f"unknown device {device!r}, expected one of {', '.join(tech.MOSFETS)}")
    layers(layout, top, ["poly", "diff"] + (["nwell"] if tech.MOSFETS[device]["well"] == "nwell" else []))

    # extract nets from poly up to met4
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    shapes = {}
    for name in ["diff", "nwell"] + [layer for pairing in STACK for layer in pairing if layer]:
        shapes[name] = l2n.make_layer(layout.layer(*tech.GDS[name]), name)
    gates = shapes["poly"] & shapes["diff"]
    gates = gates & shapes["nwell"] if tech.MOSFETS[device]["well"] == "nwell" else gates - shapes["nwell"]
    l2n.register(gates, "gates")

    # Leave poly and diff apart since they overlap at every gate. Source and
    # drain diffusion reaches li through licon off the poly only.
    source_drain = shapes["diff"] - shapes["poly"]
    l2n.register(source_drain, "source_drain")
    l2n.connect(gates)
    l2n.connect(gates, shapes["poly"])
    l2n.connect(source_drain)
    l2n.connect(source_drain, shapes["licon"])
    connect_stack(l2n, shapes, STACK)
    l2n.extract_netlist()
    return l2n, shapes, gates, source_drain


def label_nets(layout, top, l2n, shapes, label):
    """Nets under every text of one label, by cluster id. A missing label or
    one on no conductor is an error."""
    if not isinstance(label, str) or not label:
        raise CheckError(f"label {label!r} is not a name")
    nets = {}
    for label_layer, conductor in LABELS.items():
        index = layout.find_layer(*tech.GDS[label_layer])
        if index is None:
            continue
        for shape in top.shapes(index).each(db.Shapes.STexts):
            if shape.text_string != label:
                continue
            point = shape.text_pos
            net = l2n.probe_net(shapes[conductor], point)
            if net is None:
                raise CheckError(f"label {label} at {point.to_dtype(layout.dbu)} sits on no {conductor}")
            nets[net.cluster_id] = net
    if not nets:
        raise CheckError(f"no label {label}")
    return nets


def gate_sets(layout, top, pair):
    """Gate regions reached from the labels gate_a and gate_b."""
    device = pair.get("device")
    l2n, shapes, gates, _ = connectivity(layout, top, device)
    return label_pair(layout, top, l2n, shapes, gates, (pair.get("gate_a"), pair.get("gate_b")), f"{device} gate")


def label_pair(layout, top, l2n, shapes, layer, labels, what):
    """The shapes of layer reached from each of two labels, which must be on two nets."""
    found = []
    for label in labels:
        nets = label_nets(layout, top, l2n, shapes, label)
        reached = db.Region()
        for net in nets.values():
            reached += l2n.shapes_of_net(net, layer, True)
        if reached.is_empty():
            raise CheckError(f"label {label} reaches no {what}")
        found.append((set(nets), reached.merged()))
    (nets_first, first), (nets_second, second) = found
    if nets_first & nets_second:
        raise CheckError(f"labels {labels[0]} and {labels[1]} are on one net")
    return first, second


def drain_groups(layout, top, mirror):
    """Gate regions of the reference and of each output, by drain label.

    A gate belongs to a group when a source or drain diffusion next to it
    reaches the label's net, so a diode's gates join the reference by their
    drains and not by their gate poly.
    """
    device = mirror.get("device")
    reference, outputs = mirror.get("reference"), mirror.get("outputs")
    if not isinstance(outputs, list) or not outputs:
        raise CheckError(f"outputs {outputs!r} is not a list of labels")
    l2n, shapes, _, source_drain = connectivity(layout, top, device)
    all_gates = region(layout, top, "poly") & region(layout, top, "diff")
    nwell = region(layout, top, "nwell")
    all_gates = all_gates & nwell if tech.MOSFETS[device]["well"] == "nwell" else all_gates - nwell
    groups = []
    owners = {}
    for label in [reference] + outputs:
        nets = label_nets(layout, top, l2n, shapes, label)
        for cluster in nets:
            if cluster in owners:
                raise CheckError(f"labels {owners[cluster]} and {label} are on one net")
            owners[cluster] = label
        diffusion = db.Region()
        for net in nets.values():
            diffusion += l2n.shapes_of_net(net, source_drain, True)
        # gates abut their diffusion, so grow it by one database unit to touch them
        found = all_gates.interacting(diffusion.merged().sized(1)) if not diffusion.is_empty() else db.Region()
        if found.is_empty():
            raise CheckError(f"label {label} reaches no {device} gate by a source or drain")
        groups.append((label, found.merged()))
    return groups


def check_mirror(layout, top, mirror):
    groups = drain_groups(layout, top, mirror)
    (reference, gates_r), outputs = groups[0], groups[1:]
    r = centroid(gates_r, layout.dbu)
    parts = [f"{reference} {gates_r.count()} gates ({r[0]:.4f}, {r[1]:.4f}) um"]
    failures = []
    for label, found in outputs:
        o = centroid(found, layout.dbu)
        difference = (o[0] - r[0], o[1] - r[1])
        parts.append(f"{label} {found.count()} gates ({o[0]:.4f}, {o[1]:.4f}) um, "
                     f"difference ({difference[0]:.4f}, {difference[1]:.4f}) um")
        axes = [axis for axis, ok in zip("xy", coincide(r, o)) if not ok]
        if axes:
            failures.append(f"{label} differs from {reference} in {' and '.join(axes)}")
    text = "; ".join(parts)
    if failures:
        raise CheckError(f"{', '.join(failures)} by {tech.GRID} um or more, {text}")
    return f"{mirror.get('name')} centroids coincide, {text}"


def emitter_sets(layout, top, emitters):
    """Emitter regions reached from the labels of the single device and of
    the group. An emitter is p+ diffusion in an n-well base, reached from a
    label through its contacts."""
    device = emitters.get("device")
    if device not in tech.PNPS:
        raise CheckError(f"unknown device {device!r}, expected one of {', '.join(tech.PNPS)}")
    layers(layout, top, ["diff", "nwell"])

    # extract nets from the emitters up to met4
    l2n, shapes, emitter = connect_up(layout, top, ["diff", "nwell"], lambda shapes: shapes["diff"] & shapes["nwell"])

    return label_pair(layout, top, l2n, shapes, emitter, (emitters.get("single"), emitters.get("group")),
                      f"{device} emitter")


def compare_centroids(name, first, second, dbu):
    """Judge two (label, region, what) groups: their area-weighted centroids must lie
    less than one grid step apart in x and in y."""
    (label_a, region_a, what), (label_b, region_b, _) = first, second
    a = centroid(region_a, dbu)
    b = centroid(region_b, dbu)
    difference = (a[0] - b[0], a[1] - b[1])
    text = (f"{label_a} {region_a.count()} {what} ({a[0]:.4f}, {a[1]:.4f}) um, "
            f"{label_b} {region_b.count()} {what} ({b[0]:.4f}, {b[1]:.4f}) um, "
            f"difference ({difference[0]:.4f}, {difference[1]:.4f}) um")
    axes = [axis for axis, ok in zip("xy", coincide(a, b)) if not ok]
    if axes:
        raise CheckError(f"centroids differ in {' and '.join(axes)} by {tech.GRID} um or more, {text}")
    return f"{name} centroids coincide, {text}"


def check_emitters(layout, top, emitters):
    single, group = emitter_sets(layout, top, emitters)
    return compare_centroids(emitters.get("name"), (emitters.get("single"), single, "emitters"),
                             (emitters.get("group"), group, "emitters"), layout.dbu)


def body_connectivity(layout, top):
    """Nets from poly and diffusion up to met4, each resistor body a conductor
    between its heads, so that a string of units in series is one net.
    Diffusion under poly is left out, so that no transistor's channel joins
    its source to its drain."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    shapes = {name: l2n.make_layer(layout.layer(*tech.GDS[name]), name)
              for name in ["diff"] + [layer for pairing in STACK for layer in pairing if layer]}
    shapes["diff"] = shapes["diff"] - shapes["poly"]
    l2n.register(shapes["diff"], "open_diff")
    l2n.connect(shapes["diff"])
    l2n.connect(shapes["diff"], shapes["licon"])
    connect_stack(l2n, shapes, STACK)
    l2n.extract_netlist()
    return l2n, shapes


def resistor_bodies(layout, top):
    """Every resistor body of the cell, poly and diffusion, as one region."""
    bodies = region(layout, top, "poly_res") + region(layout, top, "diff_res")
    if bodies.is_empty():
        raise CheckError("no resistor bodies (poly_res or diff_res) in the layout")
    return bodies.merged()


def check_centred(layout, top, resistor, resistors=()):
    """The bodies on the net of the resistor's label have their area centroid
    on the centre of the box around every resistor body of the cell."""
    name, label = resistor.get("name"), resistor.get("label")
    if not isinstance(name, str) or not name:
        raise CheckError(f"name {name!r} is not a name")
    everything = resistor_bodies(layout, top)
    l2n, shapes = body_connectivity(layout, top)
    conductors = {"poly": ("poly", "poly_res"), "diff": ("diff", "diff_res")}
    nets = label_nets(layout, top, l2n, shapes, label)
    for other in resistors:
        other_label = other.get("label") if isinstance(other, dict) else None
        if other_label in (None, label):
            continue
        if set(nets) & set(label_nets(layout, top, l2n, shapes, other_label)):
            raise CheckError(f"labels {label} and {other_label} are on one net")
    bodies = db.Region()
    for conductor, marker in conductors.values():
        reached = db.Region()
        for net in nets.values():
            reached += l2n.shapes_of_net(net, shapes[conductor], True)
        bodies += region(layout, top, marker) & reached
    if bodies.is_empty():
        raise CheckError(f"label {label} reaches no resistor body")

    # judge against the centre of the array's box
    box = everything.bbox()
    centre = ((box.left + box.right) / 2 * layout.dbu, (box.bottom + box.top) / 2 * layout.dbu)
    found = centroid(bodies, layout.dbu)
    difference = (found[0] - centre[0], found[1] - centre[1])
    text = (f"{label} {bodies.count()} bodies ({found[0]:.4f}, {found[1]:.4f}) um, centre of "
            f"{everything.count()} bodies ({centre[0]:.4f}, {centre[1]:.4f}) um, "
            f"difference ({difference[0]:.4f}, {difference[1]:.4f}) um")
    axes = [axis for axis, ok in zip("xy", coincide(found, centre)) if not ok]
    if axes:
        raise CheckError(f"centroid off the centre in {' and '.join(axes)} by {tech.GRID} um or more, {text}")
    return f"{name} on the centre, {text}"


def check_pair(layout, top, pair):
    gates_a, gates_b = gate_sets(layout, top, pair)
    return compare_centroids(pair.get("name"), ("A", gates_a, "gates"), ("B", gates_b, "gates"), layout.dbu)


def results(decl):
    """Yield (ok, message) for each declared property of one cell."""
    cell = decl.get("cell", "?") if isinstance(decl, dict) else "?"
    try:
        if not isinstance(decl, dict):
            raise CheckError("declaration is not a JSON object")
        rings = decl.get("rings") or []
        pairs = decl.get("pairs") or []
        mirrors = decl.get("mirrors") or []
        emitters = decl.get("emitters") or []
        centred = decl.get("centred") or []
        if not isinstance(centred, list):
            raise CheckError(f"centred {centred!r} is not a list")
        if not rings:
            raise CheckError("no rings declared")
        layout, top = load(decl)
    except Exception as error:
        yield False, f"{cell}: {error}"
        return

    def ring_check(layout, top, ring):
        return check_ring(layout, top, ring, rings)

    def centred_check(layout, top, resistor):
        return check_centred(layout, top, resistor, centred)

    checks = ([(ring, ring_check) for ring in rings] + [(pair, check_pair) for pair in pairs]
              + [(mirror, check_mirror) for mirror in mirrors] + [(item, check_emitters) for item in emitters]
              + [(item, centred_check) for item in centred])
    for item, check in checks:
        name = item.get("name", "?") if isinstance(item, dict) else "?"
        try:
            if not isinstance(item, dict):
                raise CheckError(f"declared entry {item!r} is not a JSON object")
            yield True, f"{cell}: {check(layout, top, item)}"
        except CheckError as error:
            yield False, f"{cell}: {name}: {error}"
        except Exception as error:
            yield False, f"{cell}: {name}: check crashed, {type(error).__name__}: {error}"


def check_declaration(decl):
    return list(results(decl))


def read_declaration(path):
    try:
        return json.loads(pathlib.Path(path).read_text())
    except (OSError, ValueError) as error:
        raise CheckError(f"declaration {path} is unreadable ({error})") from None


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print("usage: python -m inclay.checks.geometry DECL.json [DECL.json ...]", file=sys.stderr)
        return 2
    passed = failed = 0
    for path in argv:
        try:
            lines = results(read_declaration(path))
        except CheckError as error:
            lines = [(False, f"{pathlib.Path(path).stem}: {error}")]
        for ok, message in lines:
            print(f"{'pass' if ok else 'FAIL'} {message}", flush=True)
            passed += ok
            failed += not ok

    print(f"geometry: {passed} passed, {failed} failed")
    return 0 if failed == 0 and passed > 0 else 1


if __name__ == "__main__":
    sys.exit(main())
