# Resistor array of unit strips
from dataclasses import dataclass

from .. import netlist, tech
from ..cell import Cell, Port, Ring
from ..magic import Script
from . import _ring
from .ptap_ring import ptap_ring

CONNECTIONS = ("series", "parallel")
STUB = 0.32                      # met2 stub width, the via1 landing
PIN_LENGTH = 0.5


@dataclass(frozen=True)
class Kind:
    """What Magic's generator draws for one resistor, about the unit's centre.

    The body is drawn l + 2 length_delta long. The met1 pad at each end spans
    pad (from, to) beyond the body's end, and the unit reaches end beyond it.
    Sideways it reaches w / 2 + widening, and at least least_half_width. The
    generator's own arrays keep spacing between units and clearance to their
    guard ring, and this array does the same.
    """
    w_min: float
    w_fixed: bool
    l_min: float
    length_delta: float
    pad: tuple
    end: float
    widening: float
    least_half_width: float
    spacing: float
    clearance: float
    w_rule: str
    l_rule: str


# Values read from the generator's cells in sky130A.tcl (res_xhigh_po_0p69
# and res_generic_nd, guard 0). The nd pad is taller at w = 0.42 um, where
# Magic grows it to the least met1 area, so its band is the part common to
# every width. The generator accepts an xhigh_po body of l = 0.5 um, which
# Magic's rules refuse, because it draws the body 0.16 um shorter than l.
KINDS = {
    "sky130_fd_pr__res_xhigh_po_0p69": Kind(
        w_min=0.69, w_fixed=True, l_min=0.51, length_delta=-0.08, pad=(0.025, 2.135), end=2.16,
        widening=0.0, least_half_width=0.345, spacing=0.48, clearance=0.6,
        w_rule="fixed by the model name", l_rule="P+ poly.1a, a drawn body of 0.35 um"),
    "sky130_fd_pr__res_generic_nd": Kind(
        w_min=0.42, w_fixed=False, l_min=2.1, length_delta=0.0, pad=(0.055, 0.485), end=0.515,
        widening=0.02, least_half_width=0.23, spacing=0.30, clearance=0.5,
        w_rule="difftap.2", l_rule="the generator's least length"),
}


@dataclass
class Resistor:
    name: str
    model: str
    plus: str
    minus: str
    body: str
    w: float
    l: float
    fixed_width: bool

    def line(self):
        width = "" if self.fixed_width else f"w={netlist.fmt(self.w)} "
        return f"X{self.name} {self.plus} {self.minus} {self.body} {self.model} {width}l={netlist.fmt(self.l)}"


def ports(units, connection):
    if connection == "parallel":
        return ["a", "b", "vss"]
    return ["a", *[f"t{index}" for index in range(1, units)], "b", "vss"]


def check(device, w, l, units, connection, kit):
    tech.check_kit(kit)
    if device not in KINDS:
        raise ValueError(f"device: {device!r} is not one of {', '.join(KINDS)}")
    kind = KINDS[device]
    if connection not in CONNECTIONS:
        raise ValueError(f"connection: {connection!r} is not one of {', '.join(CONNECTIONS)}")
    if not isinstance(units, int) or isinstance(units, bool) or units < 2:
        raise ValueError(f"units: {units!r} must be a whole number of at least 2")
    if w is None:
        w = kind.w_min
    if kind.w_fixed and abs(w - kind.w_min) > 1e-9:
        raise ValueError(f"w: {w} um differs from {kind.w_min} um, which is {kind.w_rule}")
    if w < kind.w_min - 1e-9:
        raise ValueError(f"w: {w} um is under the least width {kind.w_min} um ({kind.w_rule})")
    if not tech.on_grid(w / 2):
        raise ValueError(f"w: {w} um must be a multiple of {2 * tech.GRID} um so that the strip is centred on grid")
    if l < kind.l_min - 1e-9:
        raise ValueError(f"l: {l} um is under the least length {kind.l_min} um ({kind.l_rule})")
    if not tech.on_grid(l / 2):
        raise ValueError(f"l: {l} um must be a multiple of {2 * tech.GRID} um so that the strip is centred on grid")
    return tech.snap(w), tech.snap(l)


def resistor_array(name, device, l, units, w=None, connection="series", kit="sky130A"):
    """Units of one resistor side by side with a dummy at each side, joined
    in series or in parallel on met1, inside a p-tap ring on vss.

    Ports: a, t1 ... t(units - 1), b, vss in series; a, b, vss in parallel.
    """
    w, l = check(device, w, l, units, connection, kit)
    kind = KINDS[device]
    script = Script()

    # measure a unit about its centre
    half_width = max(w / 2 + kind.widening, kind.least_half_width)
    pitch = tech.snap(2 * half_width + kind.spacing)
    body = l / 2 + kind.length_delta
    pad_low, pad_high = body + kind.pad[0], body + kind.pad[1]
    pad_middle = tech.snap((pad_low + pad_high) / 2)
    reach = body + kind.end
    columns = range(-1, units + 1)

    # keep the generator's guard-ring clearance around the array
    array = (-pitch - half_width, -reach, units * pitch + half_width, reach)
    hole = tuple(tech.snap(value) for value in (array[0] - kind.clearance, array[1] - kind.clearance,
                                                array[2] + kind.clearance, array[3] + kind.clearance))
    ring_width = _ring.MIN_WIDTH
    ring = ptap_ring(f"{name}_ptap_ring", hole, ring_width)
    bbox = ring.bbox

    script.comment("units and dummies")
    parameters = {"w": w, "l": l, "m": 1, "nx": 1, "guard": 0}
    script.make_device("unit", device, **parameters)
    for column in columns:
        dummy = column in (-1, units)
        instance = f"dummy{0 if column < 0 else 1}" if dummy else f"u{column + 1}"
        script.place_device("unit", instance, column * pitch, 0.0)

    def band(side):
        return (pad_low, pad_high) if side > 0 else (-pad_high, -pad_low)

    def join(first, last, side):
        low, high = band(side)
        script.paint("met1", (first * pitch, low, last * pitch, high))

    # collect the met2 stubs as (net, x, side), side +1 at the top
    terminals = []
    devices = []
    nets = ports(units, connection)
    if connection == "series":
        script.comment("series joints, alternating bottom and top")
        for index in range(1, units):
            side = -1 if index % 2 else 1
            join(index - 1, index, side)
            terminals.append((f"t{index}", (index - 0.5) * pitch, side))
        terminals.insert(0, ("a", 0.0, 1))
        terminals.append(("b", (units - 1) * pitch, 1 if units % 2 == 0 else -1))
        chain = nets[:-1]
        for index in range(1, units + 1):
            # run odd units from top to bottom and even ones back up
            devices.append(Resistor(f"u{index}", device, chain[index - 1], chain[index], "vss", w, l, kind.w_fixed))
    else:
        script.comment("parallel bars along both ends")
        join(0, units - 1, 1)
        join(0, units - 1, -1)
        centre = (units - 1) * pitch / 2
        terminals = [("a", centre, 1), ("b", centre, -1)]
        for index in range(1, units + 1):
            devices.append(Resistor(f"u{index}", device, "a", "b", "vss", w, l, kind.w_fixed))

    script.comment("dummies tied to the ring at both ends")
    ring_middle = (hole[0] - ring_width / 2, hole[2] + ring_width / 2)
    for column, ring_x in ((-1, ring_middle[0]), (units, ring_middle[1])):
        x = column * pitch
        for side in (1, -1):
            low, high = band(side)
            script.paint("met1", (min(x, ring_x), low, max(x, ring_x), high))
    for index in range(2):
        devices.append(Resistor(f"dummy{index}", device, "vss", "vss", "vss", w, l, kind.w_fixed))

    script.comment("met2 stubs out to the cell edge")
    pins = []
    for net, x, side in terminals:
        y = pad_middle * side
        script.via1(x, y)
        edge = bbox[3] if side > 0 else bbox[1]
        script.paint("met2", (x - STUB / 2, min(y, edge), x + STUB / 2, max(y, edge)))
        pin = (x - STUB / 2, edge - PIN_LENGTH, x + STUB / 2, edge) if side > 0 else \
              (x - STUB / 2, edge, x + STUB / 2, edge + PIN_LENGTH)
        pins.append(Port(net, "met2", tuple(tech.snap(value) for value in pin)))

    script.comment("ring")
    script.place_cell(ring.name, "ptap_ring")
    vss_pin = _ring.corner_pin(hole, ring_width)
    script.paint("met1", vss_pin)
    pins.append(Port("vss", "met1", vss_pin))

    script.comment("pins")
    script.pins(pins, nets)

    title = (f"{name}: {units} units of {device} {netlist.fmt(w)}/{netlist.fmt(l)} in {connection}, "
             "a dummy at each side")
    return Cell(
        name=name,
        tcl=script,
        netlist=netlist.subckt(name, nets, devices, title=title),
        ports=pins,
        bbox=bbox,
        subcells=[ring],
        rings=[Ring("ptap_ring", "ptap", "resistor_bodies")],
        dummies=2,
    )
