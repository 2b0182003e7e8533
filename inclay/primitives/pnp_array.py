# 1:8 pnp array
from .. import netlist, tech
from ..cell import Cell, Emitters, Port, Ring
from ..magic import Script
from . import _ring
from .ptap_ring import ptap_ring

PORTS = ["e1", "e8", "b", "sub"]
DEVICE = "sky130_fd_pr__pnp_05v5_W3p40L3p40"

# Where the kit's fixed device has its parts, from its lower left corner (um).
# At the generator's array pitch the collector taps of neighbours abut and
# their n-well bases sit exactly nwell.2a apart.
SIZE = 6.70
PITCH = 6.44
COLLECTOR_EDGE = 0.13
BASE_BAND = (0.945, 1.305)
EMITTER_METAL = (1.825, 4.875)
CENTRE = SIZE / 2

# Wiring (um)
BASE_LINE = 0.29                   # met1 over each row's lower base band
BASE_CONTACTS = [1.6 + 0.5 * index for index in range(8)]
SPINE = (6.2, 6.5)                 # met1 joining the base lines, over the last column's collector
BUS = 1.0                          # met2 emitter loop, met3 e1 strap
VIA1_OFFSETS = (-0.8, 0.0, 0.8)
VIA2_OFFSETS = (-0.6, 0.0, 0.6)
DUMMY_STRAP = 0.8                  # met1 from a dummy's emitter to its base line
RING_GAP = 0.3                     # array collector tap to the guard ring (difftap.3 is 0.27)
BRIDGE = 1.0                       # li from the array's collector to the guard ring


def check(dummies, kit):
    tech.check_kit(kit)
    if not isinstance(dummies, bool):
        raise ValueError(f"dummies: {dummies!r} must be True or False")


class Transistor:
    """One pnp line of the LVS netlist, in the kit's c b e order."""

    def __init__(self, name, collector, base, emitter):
        self.name, self.collector, self.base, self.emitter = name, collector, base, emitter

    def line(self):
        return f"X{self.name} {self.collector} {self.base} {self.emitter} {DEVICE}"


def pnp_array(name, dummies=True, kit="sky130A"):
    """Nine pnp_05v5_W3p40L3p40 in a 3 x 3 grid, the centre device alone on e1
    and the other eight on e8, all bases on b, inside a p-tap guard ring on
    sub, the collector. With dummies a ring of sixteen more devices, emitter
    on base, surrounds the grid.

    Ports: e1 (met3), e8 (met2), b (met2), sub (met1 on the guard ring).
    """
    check(dummies, kit)
    script = Script()
    border = 1 if dummies else 0
    count = 3 + 2 * border
    centre = border + 1

    def origin(index):
        return index * PITCH

    def middle(index):
        return origin(index) + CENTRE

    # array extent in tap, then the guard ring
    tap = (COLLECTOR_EDGE, COLLECTOR_EDGE, origin(count - 1) + SIZE - COLLECTOR_EDGE,
           origin(count - 1) + SIZE - COLLECTOR_EDGE)
    hole = tuple(tech.snap(v) for v in (tap[0] - RING_GAP, tap[1] - RING_GAP, tap[2] + RING_GAP, tap[3] + RING_GAP))
    ring_width = _ring.MIN_WIDTH
    pring = ptap_ring(f"{name}_ptap_ring", hole, ring_width)
    bbox = pring.bbox

    script.comment("devices")
    devices = []
    for row in range(count):
        for column in range(count):
            active = border <= row < count - border and border <= column < count - border
            single = row == centre and column == centre
            instance = f"{'q' if active else 'd'}_r{row}c{column}"
            script.place_fixed(DEVICE, instance, origin(column), origin(row))
            emitter = ("e1" if single else "e8") if active else "b"
            devices.append(Transistor(instance, "sub", "b", emitter))

    script.comment("base lines over each row's lower base band")
    spine = (origin(count - 1) + SPINE[0], origin(count - 1) + SPINE[1])
    base_y = (BASE_BAND[0] + BASE_BAND[1]) / 2
    half = tech.RULES["ct.1_a"] / 2
    for row in range(count):
        y = origin(row) + base_y
        script.paint("met1", (BASE_BAND[0], y - BASE_LINE / 2, spine[1], y + BASE_LINE / 2))
        for column in range(count):
            for x in BASE_CONTACTS:
                cx = origin(column) + x
                script.paint("mcon", (cx - half, y - half, cx + half, y + half))
    spine_top = tap[3]
    script.paint("met1", (spine[0], base_y - BASE_LINE / 2, spine[1], spine_top))

    script.comment("emitter contacts")
    for row in range(count):
        for column in range(count):
            x, y = middle(column), middle(row)
            active = border <= row < count - border and border <= column < count - border
            if not active:
                # tie a dummy's emitter to its base line
                script.paint("met1", (x - DUMMY_STRAP / 2, origin(row) + base_y, x + DUMMY_STRAP / 2,
                                      origin(row) + EMITTER_METAL[0] + 0.2))
                continue
            script.paint("met2", (origin(column) + EMITTER_METAL[0], origin(row) + EMITTER_METAL[0],
                                  origin(column) + EMITTER_METAL[1], origin(row) + EMITTER_METAL[1]))
            for dx in VIA1_OFFSETS:
                for dy in VIA1_OFFSETS:
                    script.via1(x + dx, y + dy)

    script.comment("e8 loop on met2 through the eight outer emitters")
    low, high = middle(border), middle(count - 1 - border)
    for y in (low, high):
        script.paint("met2", (low - BUS / 2, y - BUS / 2, high + BUS / 2, y + BUS / 2))
    for x in (low, high):
        script.paint("met2", (x - BUS / 2, low - BUS / 2, x + BUS / 2, high + BUS / 2))
    script.paint("met2", (low - BUS / 2, high, low + BUS / 2, bbox[3]))

    script.comment("e1 up to met3 and out over the top row")
    single_x = single_y = middle(centre)
    for dx in VIA2_OFFSETS:
        for dy in VIA2_OFFSETS:
            script.via2(single_x + dx, single_y + dy)
    # one met3 plate over the via2 landings leaves no narrow gaps between them
    pad = VIA2_OFFSETS[-1] + tech.RULES["via2.1a"] / 2 + tech.RULES["via2.5"]
    script.paint("met3", (single_x - pad, single_y - pad, single_x + pad, single_y + pad))
    script.paint("met3", (single_x - BUS / 2, single_y, single_x + BUS / 2, bbox[3]))

    script.comment("base out on met2 from the spine's top")
    spine_x = (spine[0] + spine[1]) / 2
    via_y = spine_top - tech.VIA1_DRAWN
    script.via1(spine_x, via_y)
    script.paint("met2", (spine_x - BUS / 2 + 0.2, via_y - 0.2, spine_x + BUS / 2 - 0.2, bbox[3]))

    script.comment("collector taps joined to the guard ring in li")
    mid = (tap[0] + tap[2]) / 2
    ring_mid = (hole[0] - ring_width / 2, hole[2] + ring_width / 2)
    reach = COLLECTOR_EDGE + 0.3
    script.paint("li", (ring_mid[0], mid - BRIDGE / 2, tap[0] + reach, mid + BRIDGE / 2))
    script.paint("li", (tap[2] - reach, mid - BRIDGE / 2, ring_mid[1], mid + BRIDGE / 2))
    script.paint("li", (mid - BRIDGE / 2, ring_mid[0], mid + BRIDGE / 2, tap[1] + reach))

    script.comment("guard ring")
    script.place_cell(pring.name, "ptap_ring")
    sub_pin = _ring.corner_pin(hole, ring_width)
    script.paint("met1", sub_pin)

    script.comment("pins")
    top = bbox[3]
    ports = [
        Port("e1", "met3", (single_x - BUS / 2, top - 1.0, single_x + BUS / 2, top)),
        Port("e8", "met2", (low - BUS / 2, top - 1.0, low + BUS / 2, top)),
        Port("b", "met2", (spine_x - BUS / 2 + 0.2, top - 1.0, spine_x + BUS / 2 - 0.2, top)),
        Port("sub", "met1", sub_pin),
    ]
    script.pins(ports, PORTS)

    title = f"{name}: 1:8 pnp array, 3 x 3 {DEVICE}"
    if dummies:
        title += f" in a ring of {count * count - 9} dummies"
    text = netlist.subckt(name, PORTS, devices, title=title)
    return Cell(
        name=name,
        tcl=script,
        netlist=text,
        ports=ports,
        bbox=bbox,
        subcells=[pring],
        rings=[Ring("ptap_ring", "ptap", "nwell", label="sub")],
        emitters=[Emitters(name, DEVICE, "e1", "e8")],
        dummies=count * count - 9,
    )
