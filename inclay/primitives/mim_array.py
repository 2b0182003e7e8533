# MiM capacitor array
from .. import netlist, tech
from ..cell import Cell, Port, Ring
from ..magic import Script
from . import _ring
from .ptap_ring import ptap_ring

PORTS = ["top", "bottom", "vss"]

# LVS reads a MiM's top plate first, so the cell names which port it is
TOP_PLATE = "top"
BOTTOM_PLATE = "bottom"

DEVICE = "sky130_fd_pr__cap_mim_m3_1"

# Unit sizes that Magic's generator draws (its wmin, wmax, lmin and lmax)
SIDE_MIN = 2.0
SIDE_MAX = 30.0

# Up to 16 x 16 units, the 256 MiM units that Magic's RC extraction takes
# two to three minutes for
GRID_MAX = 16

# Where the generator puts a unit's parts, relative to the capacitor's edges
# (bot_surround, end_spacing, contact_size and end_surround of its ruleset)
GEN_BOTTOM_SURROUND = 0.2
GEN_END_SPACING = 1.2
GEN_CONTACT = 0.32
GEN_END_SURROUND = 0.1
GEN_TOP_INSET = 0.195              # cap_surround less top_surround
GEN_CONTACT_METAL = 0.08           # met4 around the bottom-plate contact
GEN_CONTACT_OVERHANG = 0.14        # met4 of that contact beyond the capacitor's ends
EAST = GEN_BOTTOM_SURROUND + GEN_END_SPACING + GEN_CONTACT / 2 + GEN_END_SURROUND   # 1.66
WEST = GEN_BOTTOM_SURROUND
# The generator centres the unit on its met3, so the capacitor sits left of the origin
SHIFT = (EAST - WEST) / 2          # 0.73

# Wiring (um)
BUS = 1.0                          # met4 top-plate bus in the gap between two rows
BUS_CLEARANCE = 0.4                # bus to the bottom-plate contacts' met4 (m4.2 is 0.3)
TAB = 2.0                          # met4 tab from a top plate to its bus
STRAP = 1.0                        # met3 bridge between rows and the bottom-plate pin
SPINE = 1.0                        # met4 joining the buses left of the array
PIN = 1.0
RING_CLEARANCE = 0.5


def check(w, l, columns, rows, dummy, kit):
    tech.check_kit(kit)
    for name, side in (("w", w), ("l", l)):
        if side < SIDE_MIN - 1e-9:
            raise ValueError(f"{name}: {side} um is under the generator's least side {SIDE_MIN} um")
        if side > SIDE_MAX + 1e-9:
            raise ValueError(f"{name}: {side} um is over the generator's largest side {SIDE_MAX} um")
        if not tech.on_grid(side / 2):
            raise ValueError(f"{name}: {side} um must be a multiple of {2 * tech.GRID} um so that the unit's centre is on grid")
    for name, count in (("columns", columns), ("rows", rows)):
        if not isinstance(count, int) or isinstance(count, bool):
            raise ValueError(f"{name}: {count!r} is not a whole number of units")
        if count < 1 or count > GRID_MAX:
            raise ValueError(f"{name}: {count} is outside 1 to {GRID_MAX} units")
    if columns * rows < 2:
        raise ValueError(f"columns: {columns} x {rows} rows is one unit, an array needs at least 2")
    if not isinstance(dummy, bool):
        raise ValueError(f"dummy: {dummy!r} must be True or False")


class Unit:
    """One cap_mim_m3_1 line of the LVS netlist, top plate first."""

    def __init__(self, name, top, bottom, w, l):
        self.name, self.top, self.bottom, self.w, self.l = name, top, bottom, w, l

    def line(self):
        return f"X{self.name} {self.top} {self.bottom} {DEVICE} w={netlist.fmt(self.w)} l={netlist.fmt(self.l)}"


def bus_gaps(rows):
    """Rows with a top-plate bus above them: the gap between rows 2k and
    2k+1 takes one, and an odd last row has its own."""
    return list(range(0, rows, 2))


def mim_array(name, w, l, columns, rows, dummy=False, kit="sky130A"):
    """columns x rows units of cap_mim_m3_1, w x l each, with top plates joined
    on met4 and bottom plates on met3, inside a p-tap ring on vss. With dummy,
    a ring of dummy units with both plates on the bottom plate surrounds them.

    Ports: top (met4, top plates), bottom (met3, bottom plates), vss (p-tap ring).
    """
    check(w, l, columns, rows, dummy, kit)
    script = Script()
    pitch_x = tech.snap(w + WEST + EAST)
    pitch_y = tech.snap(l + 2 * (GEN_CONTACT_OVERHANG + BUS_CLEARANCE) + BUS)
    half_w, half_l = w / 2, l / 2
    border = 1 if dummy else 0
    first, last_column, last_row = -border, columns - 1 + border, rows - 1 + border

    # array extent in met3, capacitor centres at multiples of the pitch
    met3 = (first * pitch_x - half_w - WEST, first * pitch_y - half_l - WEST,
            last_column * pitch_x + half_w + EAST, last_row * pitch_y + half_l + WEST)
    spine = (met3[0] - RING_CLEARANCE - SPINE, met3[0] - RING_CLEARANCE)
    gaps = bus_gaps(rows)
    if len(gaps) > 1:
        array = (spine[0], met3[1], met3[2], met3[3])
    else:
        array = met3
    if rows % 2:
        # the last row's bus runs above it
        array = (array[0], array[1], array[2], max(array[3], (rows - 1) * pitch_y + pitch_y / 2 + BUS / 2))

    # ring
    hole = tuple(tech.snap(v) for v in (array[0] - RING_CLEARANCE, array[1] - RING_CLEARANCE,
                                          array[2] + RING_CLEARANCE, array[3] + RING_CLEARANCE))
    ring_width = _ring.MIN_WIDTH
    pring = ptap_ring(f"{name}_ptap_ring", hole, ring_width)
    bbox = pring.bbox

    script.comment("units")
    script.make_device("unit", DEVICE, w=w, l=l, nx=1, ny=1)
    units = []
    for row in range(first, last_row + 1):
        for column in range(first, last_column + 1):
            x, y = column * pitch_x, row * pitch_y
            active = 0 <= row < rows and 0 <= column < columns
            instance = f"{'c' if active else 'd'}_r{row + border}c{column + border}"
            script.place_device("unit", instance, x + SHIFT, y)
            if active:
                units.append(Unit(instance, TOP_PLATE, BOTTOM_PLATE, w, l))
                continue

            # tie a dummy's top plate to its own bottom-plate contact
            contact = x + half_w + GEN_BOTTOM_SURROUND + GEN_END_SPACING - GEN_CONTACT / 2 - GEN_CONTACT_METAL
            script.paint("met4", (x + half_w - GEN_TOP_INSET - 1.0, y - half_l + GEN_TOP_INSET,
                                  contact + 0.2, y + half_l - GEN_TOP_INSET))
            units.append(Unit(instance, BOTTOM_PLATE, BOTTOM_PLATE, w, l))

    script.comment("met3 bridges between rows, under the bottom-plate contacts")
    for column in range(first, last_column + 1):
        right = column * pitch_x + half_w + EAST
        script.paint("met3", (right - STRAP, met3[1], right, met3[3]))

    script.comment("met4 top-plate buses, each between two rows")
    # a tab no wider than the top plate keeps m4.2 to the bottom-plate contact
    tab = min(TAB, w - 2 * GEN_TOP_INSET)
    left, right = bbox[0], (columns - 1) * pitch_x + tab / 2
    bus_heights = []
    for row in gaps:
        height = row * pitch_y + pitch_y / 2
        bus_heights.append(height)
        script.paint("met4", (left, height - BUS / 2, right, height + BUS / 2))
        for column in range(columns):
            x = column * pitch_x
            script.paint("met4", (x - tab / 2, row * pitch_y + half_l - GEN_TOP_INSET - 0.2, x + tab / 2, height))
            if row + 1 < rows:
                script.paint("met4", (x - tab / 2, height, x + tab / 2, (row + 1) * pitch_y - half_l + GEN_TOP_INSET + 0.2))
    if len(bus_heights) > 1:
        script.paint("met4", (spine[0], bus_heights[0] - BUS / 2, spine[1], bus_heights[-1] + BUS / 2))

    script.comment("bottom-plate pin strap out to the right edge")
    # a single row has its bus above the met3, so its strap leaves at the row's centre
    strap_y = bus_heights[0] if rows > 1 else 0.0
    script.paint("met3", (met3[2] - STRAP, strap_y - STRAP / 2, bbox[2], strap_y + STRAP / 2))

    ports = [
        Port(TOP_PLATE, "met4", (bbox[0], bus_heights[0] - BUS / 2, bbox[0] + PIN, bus_heights[0] + BUS / 2)),
        Port(BOTTOM_PLATE, "met3", (bbox[2] - PIN, strap_y - STRAP / 2, bbox[2], strap_y + STRAP / 2)),
    ]

    script.comment("ring")
    script.place_cell(pring.name, "ptap_ring")
    vss_pin = _ring.corner_pin(hole, ring_width)
    script.paint("met1", vss_pin)
    ports.append(Port("vss", "met1", vss_pin))

    script.comment("pins")
    script.pins(ports, PORTS)

    title = f"{name}: MiM array, {columns} x {rows} units of {netlist.fmt(w)} x {netlist.fmt(l)} um"
    if dummy:
        title += f" in a ring of {len(units) - columns * rows} dummies"
    text = netlist.subckt(name, PORTS, units, title=title)
    return Cell(
        name=name,
        tcl=script,
        netlist=text,
        ports=ports,
        bbox=bbox,
        subcells=[pring],
        rings=[Ring("ptap_ring", "ptap", "mim_caps")],
        dummies=len(units) - columns * rows,
    )
