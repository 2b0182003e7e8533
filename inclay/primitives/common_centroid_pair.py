# Common-centroid differential pair
from .. import netlist, tech
from ..cell import Cell, Pair, Port, Ring
from ..magic import Script
from . import _ring
from .nwell_ring import nwell_ring
from .ptap_ring import ptap_ring

PORTS = ["ga", "gb", "da", "db", "tail", "vss"]

# Unit placement (um). The pitch clears difftap.3 between neighbouring
# diffusions and leaves room for the met3 straps between units.
PITCH = 2.0
STUB = 0.32                      # met1 stub width, encloses a via1 cut by via.5a
TRACK = 0.37                     # met2 track width, encloses a via2 cut by via2.5
TRACK_PITCH = 0.6
STRAP = 0.4                      # met3 strap width
RING_CLEARANCE = 0.5             # array met1 and diffusion to the n-well ring
WELL_TO_PTAP = 0.5               # n-well edge to the p-tap ring

# Where the generator puts a unit's parts, relative to its gate centre
PAD_LOW = tech.GEN_GATE_TO_POLYCONT - tech.GEN_CONTACT / 2 - tech.RULES["m1.4"]
PAD_HIGH = tech.GEN_GATE_TO_POLYCONT + tech.GEN_CONTACT / 2 + tech.RULES["m1.4"]
STRIP_HALF = tech.GEN_CONTACT / 2 + tech.RULES["m1.4"]


def _origin_offset():
    """Distance from a unit's gate centre up to the origin Magic gives it.

    The generator centres a device on the extent of its poly. With the gate
    contact on top only, that extent runs from the bottom gate extension to
    the top of the contact's poly, and Magic rounds the centre to its
    internal grid (half the manufacturing grid) away from zero.
    """
    top = tech.GEN_GATE_TO_POLYCONT + tech.GEN_CONTACT / 2 + tech.GEN_POLY_SURROUND
    bottom = tech.GEN_GATE_EXTENSION
    half_grid = tech.GRID / 2
    steps = (top - bottom) / 2 / half_grid
    return int(steps + 0.5) * half_grid


def pattern(rows, units):
    """Interdigitated rows: ABBA repeated, every other row starting with B."""
    rows_out = []
    for row in range(rows):
        first, second = ("A", "B") if row % 2 == 0 else ("B", "A")
        rows_out.append((first + second + second + first) * (units // 4))
    return rows_out


def check(device, w, l, rows, units, kit):
    tech.check_kit(kit)
    if device not in tech.MOSFETS:
        raise ValueError(f"device: {device!r} is not one of {', '.join(tech.MOSFETS)}")
    if device != "sky130_fd_pr__pfet_01v8":
        raise ValueError(f"device: the pair draws sky130_fd_pr__pfet_01v8 only, not {device!r}")
    limits = tech.MOSFETS[device]
    if units < 4 or units % 4:
        raise ValueError(f"units: {units} per row does not make whole ABBA groups (a multiple of 4, at least 4)")
    if rows < 2 or rows % 2:
        raise ValueError(f"rows: {rows} must be even and at least 2, so that A and B share every track position")
    if l < limits["l_min"] - 1e-9:
        raise ValueError(f"l: {l} um is under the least channel length {limits['l_min']} um (poly.1a)")
    if not tech.on_grid(l / 2):
        raise ValueError(f"l: {l} um must be a multiple of {2 * tech.GRID} um so that the gate centre is on grid")
    w_unit = w / (rows * units / 2)
    if w_unit < limits["w_min"] - 1e-9:
        raise ValueError(f"w: {w} um gives {w_unit:.4g} um per unit, under the least width {limits['w_min']} um (difftap.2)")
    if w_unit > tech.W_UNIT_MAX + 1e-9:
        raise ValueError(f"w: {w} um gives {w_unit:.4g} um per unit, over the widest model bin {tech.W_UNIT_MAX} um")
    if not tech.on_grid(w_unit / 2):
        raise ValueError(f"w: {w} um gives {w_unit:.6g} um per unit, which is not a multiple of {2 * tech.GRID} um")
    return tech.snap(w_unit)


def common_centroid_pair(name, w, l, rows, units, device="sky130_fd_pr__pfet_01v8", kit="sky130A"):
    """Pair of w/l per side in rows of ABBA units with a dummy at each row end,
    inside an n-well ring tied to the common source and an outer p-tap ring.

    Ports: ga, gb (gates), da, db (drains), tail (sources and n-well), vss
    (p-tap ring).
    """
    w_unit = check(device, w, l, rows, units, kit)
    script = Script()
    half_w = w_unit / 2
    offset = _origin_offset()
    sd = l / 2 + tech.GEN_GATE_TO_DIFFCONT
    columns = units + 2
    row_pitch = tech.snap(w_unit + 4.2)
    layout = pattern(rows, units)

    # track heights relative to a row's gate centre
    gate_near = half_w + 1.0
    gate_far = gate_near + TRACK_PITCH
    drain_near = -half_w - 0.6
    drain_far = drain_near - TRACK_PITCH
    source_track = drain_far - TRACK_PITCH
    stub_end = tech.VIA1_DRAWN / 2 + tech.RULES["via.5a"] - tech.RULES["via.4a"]

    # array extent in met1 and diffusion
    x_first, x_last = 0.0, (columns - 1) * PITCH
    y_first, y_last = 0.0, (rows - 1) * row_pitch
    reach = sd + STUB / 2
    array = (x_first - reach, y_first + source_track - stub_end,
             x_last + reach, y_last + gate_far + stub_end)

    # rings
    hole = (array[0] - RING_CLEARANCE, array[1] - RING_CLEARANCE,
            array[2] + RING_CLEARANCE, array[3] + RING_CLEARANCE)
    ring_width = _ring.MIN_WIDTH
    nring = nwell_ring(f"{name}_nwell_ring", tuple(tech.snap(v) for v in hole), ring_width)
    margin = tech.RULES["difftap.10"]
    well = (hole[0] - ring_width - margin, hole[1] - ring_width - margin,
            hole[2] + ring_width + margin, hole[3] + ring_width + margin)
    phole = tuple(tech.snap(v) for v in (well[0] - WELL_TO_PTAP, well[1] - WELL_TO_PTAP,
                                          well[2] + WELL_TO_PTAP, well[3] + WELL_TO_PTAP))
    pring = ptap_ring(f"{name}_ptap_ring", phole, ring_width)
    bbox = pring.bbox

    script.comment("n-well over the array")
    script.paint("nwell", well)

    script.comment("units")
    script.make_device("unit", device, w=tech.snap(w_unit), l=l, nf=1, m=1, guard=0, topc=1, botc=0)
    devices = []
    nets = {"A": ("da", "ga"), "B": ("db", "gb")}
    for row, letters in enumerate(layout):
        y = y_first + row * row_pitch
        # tracks alternate between rows so that A and B see the same positions
        swap = row % 2 == 1
        gate_y = {"A": gate_far if swap else gate_near, "B": gate_near if swap else gate_far}
        drain_y = {"A": drain_far if swap else drain_near, "B": drain_near if swap else drain_far}
        for column in range(columns):
            x = x_first + column * PITCH
            dummy = column in (0, columns - 1)
            letter = None if dummy else letters[column - 1]
            instance = f"{'d' if dummy else letter.lower()}_r{row}c{column}"
            script.place_device("unit", instance, x, y + offset)
            drain_x, source_x = x - sd, x + sd

            # Run the source and drain stubs down to the tracks at the strips'
            # own width, so that at the least L a via pad on one strip still
            # clears the other strip by m1.2.
            drain_end = (source_track if dummy else drain_far) - stub_end
            script.paint("met1", (drain_x - STRIP_HALF, y + drain_end, drain_x + STRIP_HALF, y - half_w + 0.1))
            script.paint("met1", (source_x - STRIP_HALF, y + source_track - stub_end,
                                  source_x + STRIP_HALF, y - half_w + 0.1))
            script.via1(source_x, y + source_track)
            if dummy:
                # join both strips on the source track, leaving no narrow m1 gap
                script.via1(drain_x, y + source_track)
                script.paint("met1", (drain_x, y + source_track - stub_end, source_x, y + source_track + stub_end))

                # tie the gate pad to the outer strip above the inner one
                outer = drain_x if column == 0 else source_x
                script.paint("met1", (outer - STRIP_HALF, y + half_w - 0.1, outer + STRIP_HALF, y + half_w + PAD_HIGH))
                script.paint("met1", (min(outer, x), y + half_w + PAD_LOW, max(outer, x), y + half_w + PAD_HIGH))
                devices.append(netlist.Device(instance, device, "tail", "tail", "tail", "tail", w_unit, l))
                continue

            script.via1(drain_x, y + drain_y[letter])
            # gate stub up to the far track
            script.paint("met1", (x - STUB / 2, y + half_w + PAD_LOW, x + STUB / 2, y + gate_far + stub_end))
            script.via1(x, y + gate_y[letter])
            drain, gate = nets[letter]
            devices.append(netlist.Device(instance, device, drain, gate, "tail", "tail", w_unit, l))

        script.comment(f"row {row} tracks")
        left, right = x_first - PITCH / 2, x_last + PITCH / 2
        for height in (gate_near, gate_far, drain_near, drain_far):
            script.paint("met2", (left, y + height - TRACK / 2, right, y + height + TRACK / 2))
        # source track runs out over the n-well ring on both sides
        ring_mid = (hole[0] - ring_width / 2, hole[2] + ring_width / 2)
        script.paint("met2", (ring_mid[0] - 0.2, y + source_track - TRACK / 2,
                              ring_mid[1] + 0.2, y + source_track + TRACK / 2))
        for ring_x in ring_mid:
            script.via1(ring_x, y + source_track)

    script.comment("met3 straps between units, A and B mirrored about the centre")
    centre = (columns - 1) / 2
    straps = {
        "tail": centre,
        "ga": centre - 1,
        "gb": centre + 1,
        "da": centre - 3,
        "db": centre + 3,
    }
    bottom = array[1]
    top = bbox[3]
    ports = []
    for net, position in straps.items():
        x = x_first + position * PITCH
        script.paint("met3", (x - STRAP / 2, bottom, x + STRAP / 2, top))
        for row in range(rows):
            y = y_first + row * row_pitch
            swap = row % 2 == 1
            heights = {
                "tail": source_track,
                "ga": gate_far if swap else gate_near,
                "gb": gate_near if swap else gate_far,
                "da": drain_far if swap else drain_near,
                "db": drain_near if swap else drain_far,
            }
            script.via2(x, y + heights[net])
        pin = (x - STRAP / 2, top - 1.0, x + STRAP / 2, top)
        ports.append(Port(net, "met3", pin))

    script.comment("rings")
    script.place_cell(nring.name, "nwell_ring")
    script.place_cell(pring.name, "ptap_ring")
    vss_pin = _ring.corner_pin(phole, ring_width)
    script.paint("met1", vss_pin)
    ports.append(Port("vss", "met1", vss_pin))

    script.comment("pins")
    script.pins(ports, PORTS)

    text = netlist.subckt(name, PORTS, devices, title=f"{name}: common-centroid pair, {w}/{l} per side")
    return Cell(
        name=name,
        tcl=script,
        netlist=text,
        ports=ports,
        bbox=bbox,
        subcells=[nring, pring],
        rings=[Ring("nwell_ring", "ntap", "pfet_gates"), Ring("ptap_ring", "ptap", "nwell")],
        pairs=[Pair(name, device, "ga", "gb")],
        dummies=2 * rows,
    )
