# CTIA amplifier block
import re

from .. import library, tech
from ..cell import Cell, Port
from ..magic import Script

NAME = "ota"
PORTS = ["vdd", "vss", "inp", "inn", "out"]
# Each pin's LEF direction and use, which the symbol's pins repeat
PIN_KINDS = {"vdd": ("inout", "power"), "vss": ("inout", "ground"), "inp": ("input", "analog"),
             "inn": ("input", "analog"), "out": ("output", "analog")}


def subckt_ports(text):
    match = re.search(r"^\.subckt\s+\S+\s+(.*)$", text, re.MULTILINE)
    return match.group(1).split()


# Instances of the amplifier's schematic, with their nets in each cell's port order
INSTANCES = [(instance, cell, " ".join(nets[port] for port in subckt_ports(library.CELLS[cell]().netlist)))
             for instance, cell, nets in library.AMPLIFIER]

# Strip and wiring (um)
WIDTH = 34.0
RAIL = 1.5
RAIL_GAP = 0.5
SPINE = 0.6                  # met1 vss spine along the left edge
LEFT = 1.0                   # left edge of the cells, clear of the spine
WIRE = 0.4                   # met3 jogs and met4 trunks
MET2 = 0.32                  # met2 jogs, as wide as the resistor pins
SUPPLY = 0.8                 # vdd trunk
REACH = 0.5                  # how far a route end runs into a pin box
VIA_STEP = 1.5               # via1 pitch along the rails
BOTTOM_GAP = 1.0             # vss rail to the lowest cell
STACK_MET3 = 0.6

# Trunks right of the narrow cells, from the pair outwards. The vss shield
# runs between tail and out from the top rail down to Cc, so that out never
# runs beside a net of the pair.
TRUNK_TAIL = 26.2
TRUNK_SHIELD = 27.6
TRUNK_OUT = 29.0
TRUNK_G9 = 30.4
TRUNK_VDD = 32.8
TRUNK_NC = 0.3               # left of Cc, over the vss spine
TRUNK_PC = 20.5              # pc down past the start-up's capacitor, right of the pb and n1 trunks

# Routing channel above each cell
CHANNELS = {
    "xr1nd": 2.0,
    "xr1po": 2.5,
    "xcore": 4.5,
    "xstart": 4.0,
    "xbias": 6.0,
    "xcasc": 6.0,
    "xrc": 2.5,
    "xcc": 4.0,
    "xstage": 2.0,
    "xload": 1.5,
    "xpair": 3.0,
}

# Strip order from the bottom edge up. The pair sits at the top edge for the
# shortest inn and inp, the load mirror right under its drains, then the second
# stage and Cc, whose pins face each other across one channel. Rc, the cascodes
# and the bias mirror follow with their pins up towards tail, out and g9, and
# the DC cells of the reference take the bottom, far from out.
ORDER = ["xr1nd", "xr1po", "xcore", "xstart", "xbias", "xcasc", "xrc", "xcc", "xstage", "xload", "xpair"]

# Rows of the channel above the cascodes, from the bottom up. A net's met3 drops into its pin
# across the rows below its own, so every lower row's met3 keeps clear of the drops above it;
# outc turns on met4.
CASCODE_ROWS = {"outc": 1.0, "vdd": 2.0, "tailc": 3.0, "tail": 4.0, "out": 5.0}


class RouteError(ValueError):
    pass


class Placed:
    """A cell placed with its origin at (x, y), its ports mapped to nets."""

    def __init__(self, instance, cell, nets, x, y):
        self.instance, self.cell, self.x, self.y = instance, cell, x, y
        self.nets = dict(zip(subckt_ports(cell.netlist), nets.split()))
        self.pins = {port.name: port for port in cell.ports}

    @property
    def bbox(self):
        x0, y0, x1, y1 = self.cell.bbox
        return (x0 + self.x, y0 + self.y, x1 + self.x, y1 + self.y)

    def pin(self, name):
        port = self.pins[name]
        x0, y0, x1, y1 = port.rect
        return Port(name, port.layer, (x0 + self.x, y0 + self.y, x1 + self.x, y1 + self.y))

    def centre(self, name):
        x0, y0, x1, y1 = self.pin(name).rect
        return (x0 + x1) / 2, (y0 + y1) / 2


class Router:
    def __init__(self, script, block=NAME):
        self.script = script
        self.block = block

    def rect(self, layer, x0, y0, x1, y1):
        self.script.paint(layer, tuple(tech.snap(v) for v in (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))))

    def horizontal(self, layer, x0, x1, y, width=WIRE):
        low, high = min(x0, x1), max(x0, x1)
        self.rect(layer, low - width / 2, y - width / 2, high + width / 2, y + width / 2)

    def vertical(self, layer, x, y0, y1, width=WIRE):
        low, high = min(y0, y1), max(y0, y1)
        self.rect(layer, x - width / 2, low - width / 2, x + width / 2, high + width / 2)

    def land(self, net, placed, port, layer, end):
        """Stop the build when a route end is not inside the pin box it was meant for."""
        if placed.nets.get(port) != net:
            raise RouteError(f"{self.block}: net {net} is routed to {placed.instance}.{port}, which is on {placed.nets.get(port)}")
        pin = placed.pin(port)
        x0, y0, x1, y1 = pin.rect
        inside = (end[0] >= x0 - 1e-6 and end[1] >= y0 - 1e-6 and end[2] <= x1 + 1e-6 and end[3] <= y1 + 1e-6)
        if pin.layer != layer or not inside:
            raise RouteError(f"{self.block}: net {net} misses pin {placed.instance}.{port} "
                             f"({layer} {tuple(round(v, 3) for v in end)} against {pin.layer} {tuple(round(v, 3) for v in pin.rect)})")

    def drop(self, net, placed, port, y, layer="met3", width=WIRE):
        """Run a vertical wire from height y into a pin on the cell's top or bottom edge."""
        x = placed.centre(port)[0]
        box = placed.bbox
        if y > box[3]:
            end = (x - width / 2, box[3] - REACH, x + width / 2, box[3])
            self.rect(layer, end[0], end[1], end[2], y + width / 2)
        else:
            end = (x - width / 2, box[1], x + width / 2, box[1] + REACH)
            self.rect(layer, end[0], y - width / 2, end[2], end[3])
        self.land(net, placed, port, layer, end)
        return x

    def branch(self, net, placed, port, trunk, row):
        """Leave a met4 trunk at height row through a via3 and run on met3 into a pin on the cell's edge."""
        self.script.via3(trunk, row)
        x = self.drop(net, placed, port, row)
        self.horizontal("met3", x, trunk, row)

    def via_on_pin(self, net, placed, port):
        """Put a via3 inside a met3 pin on the cell's top edge and return its centre."""
        x = placed.centre(port)[0]
        y = placed.bbox[3] - REACH
        pad = tech.RULES["via3.1"] / 2 + tech.RULES["via3.5"]
        self.land(net, placed, port, "met3", (x - pad, y - pad, x + pad, y + pad))
        self.script.via3(x, y)
        return x, y

    def side(self, net, placed, port, x, layer):
        """Run a horizontal wire from x into a pin on the cell's left or right edge."""
        y = placed.centre(port)[1]
        box = placed.bbox
        if x < box[0]:
            end = (box[0], y - WIRE / 2, box[0] + REACH, y + WIRE / 2)
            self.rect(layer, x - WIRE / 2, end[1], end[2], end[3])
        else:
            end = (box[2] - REACH, y - WIRE / 2, box[2], y + WIRE / 2)
            self.rect(layer, end[0], end[1], x + WIRE / 2, end[3])
        self.land(net, placed, port, layer, end)
        return y

    def supply_stack(self, x, y):
        """Join a met4 trunk to a met2 rail."""
        self.script.via2(x, y)
        self.script.via3(x, y)

        # The stack's met3 alone is under the least area of m3.6 (0.24 um2), so widen it
        half = STACK_MET3 / 2
        self.rect("met3", x - half, y - half, x + half, y + half)


def place(cells):
    """Stack the cells bottom up and return the placements and the strip's height."""
    nets = {instance: text for instance, _, text in INSTANCES}
    names = {instance: name for instance, name, _ in INSTANCES}
    placed = {}
    y = 2 * RAIL + RAIL_GAP + BOTTOM_GAP

    # centre the load mirror's pins under the pair's tail strap
    load = cells["ota_load_mirror"]
    pair = cells["ota_input_pair"]
    load_x = LEFT - load.bbox[0]
    pins = {port.name: port for port in load.ports}
    middle = load_x + (pins["ref"].rect[0] + pins["out"].rect[2]) / 2
    tail = next(port for port in pair.ports if port.name == "tail")
    pair_x = middle - (tail.rect[0] + tail.rect[2]) / 2
    offsets = {"xload": load_x, "xpair": pair_x}

    for instance in ORDER:
        cell = cells[names[instance]]
        x = offsets.get(instance, LEFT - cell.bbox[0])
        origin_y = y - cell.bbox[1]
        placed[instance] = Placed(instance, cell, nets[instance], tech.snap(x), tech.snap(origin_y))
        if placed[instance].bbox[2] > WIDTH + 1e-6:
            raise RouteError(f"{NAME}: {instance} ({cell.name}) reaches x = {placed[instance].bbox[2]:.3f} um, past the {WIDTH} um strip")
        y = placed[instance].bbox[3] + CHANNELS[instance]
    top = y + RAIL + RAIL_GAP + RAIL
    return placed, tech.snap(top)


def schematic(cells):
    """The cells' netlists and the amplifier's subcircuit, which is what LVS compares against."""
    texts = [cells[name].netlist for _, name, _ in INSTANCES]
    lines = ["* ota: CTIA amplifier built from its cells", f".subckt {NAME} {' '.join(PORTS)}"]
    lines += [f"{instance} {nets} {name}" for instance, name, nets in INSTANCES]
    lines.append(f".ends {NAME}")
    return "".join(texts) + "\n".join(lines) + "\n"


def ota_block():
    """The CTIA amplifier as one 34 um strip of its eleven cells, routed on met3 and met4."""
    cells = {name: library.CELLS[name]() for _, name, _ in INSTANCES}
    placed, top = place(cells)
    script = Script()
    route = Router(script)
    ports = []
    cell = {instance: placed[instance] for instance in placed}
    pair, load, stage, cc, bias = cell["xpair"], cell["xload"], cell["xstage"], cell["xcc"], cell["xbias"]
    start, core, r1po, r1nd = cell["xstart"], cell["xcore"], cell["xr1po"], cell["xr1nd"]
    casc, rc = cell["xcasc"], cell["xrc"]

    script.comment("cells")
    for instance in ORDER:
        script.place_cell(placed[instance].cell.name, instance, placed[instance].x, placed[instance].y)

    script.comment("rails")
    rails = {
        "vdd_bottom": (0.0, 0.0, WIDTH, RAIL),
        "vss_bottom": (0.0, RAIL + RAIL_GAP, WIDTH, 2 * RAIL + RAIL_GAP),
        "vss_top": (0.0, top - 2 * RAIL - RAIL_GAP, WIDTH, top - RAIL - RAIL_GAP),
        "vdd_top": (0.0, top - RAIL, WIDTH, top),
    }
    for rail in rails.values():
        script.paint("met1", rail)
        script.paint("met2", rail)
        middle = (rail[1] + rail[3]) / 2
        x = LEFT
        while x < WIDTH - LEFT:
            script.via1(x, middle)
            x += VIA_STEP
    middles = {name: (rail[1] + rail[3]) / 2 for name, rail in rails.items()}
    ports.append(Port("vdd", "met1", rails["vdd_top"]))
    ports.append(Port("vss", "met1", rails["vss_top"]))

    script.comment("vss spine and every cell's ring")
    route.rect("met1", 0.0, rails["vss_bottom"][1], SPINE, rails["vss_top"][3])
    for instance in ORDER:
        placed_cell = placed[instance]
        pin = placed_cell.pin("vss")
        end = (pin.rect[0], pin.rect[1], pin.rect[0] + REACH, pin.rect[3])
        route.rect("met1", 0.0, end[1], end[2], end[3])
        route.land("vss", placed_cell, "vss", "met1", end)

    script.comment("vdd trunk from rail to rail")
    route.vertical("met4", TRUNK_VDD, middles["vdd_bottom"], middles["vdd_top"], SUPPLY)
    route.supply_stack(TRUNK_VDD, middles["vdd_bottom"])
    route.supply_stack(TRUNK_VDD, middles["vdd_top"])

    script.comment("inputs from the pair to the top edge")
    for net, port in (("inn", "ga"), ("inp", "gb")):
        x = route.drop(net, pair, port, top - WIRE / 2)
        ports.append(Port(net, "met3", (x - WIRE / 2, top - 1.0, x + WIRE / 2, top)))

    # d1 and v1 leave the pair's drains at equal length and run side by side
    # down the pair's centre to the load mirror's pins below it
    script.comment("d1 and v1 along the pair")
    pair_top = pair.bbox[3]
    drain_row = pair_top + 1.0
    trunk_d1 = load.centre("ref")[0]
    trunk_v1 = load.centre("out")[0]
    da_x = route.drop("d1", pair, "da", drain_row)
    db_x = route.drop("v1", pair, "db", drain_row)
    if abs((trunk_d1 - da_x) - (db_x - trunk_v1)) > tech.GRID:
        raise RouteError(f"{NAME}: nets d1 and v1 leave the pair at unequal length")
    for net, x, trunk, port in (("d1", da_x, trunk_d1, "ref"), ("v1", db_x, trunk_v1, "out")):
        script.via3(x, drain_row)
        route.horizontal("met4", x, trunk, drain_row)
        _, pin_y = route.via_on_pin(net, load, port)
        route.vertical("met4", trunk, drain_row, pin_y)

    script.comment("v1 on to the second stage")
    v1_row = stage.bbox[3] + CHANNELS["xstage"] / 2
    route.vertical("met4", trunk_v1, load.bbox[3] - REACH, v1_row)
    route.branch("v1", stage, "v1", trunk_v1, v1_row)

    script.comment("tail from the pair to its cascodes")
    tail_row = pair_top + 2.0
    x = route.drop("tail", pair, "tail", tail_row)
    script.via3(x, tail_row)
    route.horizontal("met4", x, TRUNK_TAIL, tail_row)
    bias_top, casc_top = bias.bbox[3], casc.bbox[3]
    tail_low = casc_top + CASCODE_ROWS["tail"]
    route.vertical("met4", TRUNK_TAIL, tail_row, tail_low)
    route.branch("tail", casc, "tail", TRUNK_TAIL, tail_low)

    script.comment("vss shield between out and tail")
    route.supply_stack(TRUNK_SHIELD, middles["vss_top"])
    route.vertical("met4", TRUNK_SHIELD, middles["vss_top"], cc.bbox[1])

    script.comment("out from the top edge to the stage, Cc and the bias mirror")
    out_row = pair_top + 2.0
    route.vertical("met3", TRUNK_OUT, out_row, top - WIRE / 2)
    ports.append(Port("out", "met3", (TRUNK_OUT - WIRE / 2, top - 1.0, TRUNK_OUT + WIRE / 2, top)))
    script.via3(TRUNK_OUT, out_row)
    out_low = casc_top + CASCODE_ROWS["out"]
    route.vertical("met4", TRUNK_OUT, out_row, out_low)
    cc_top = cc.bbox[3]
    stage_row = cc_top + 1.0
    route.branch("out", stage, "out", TRUNK_OUT, stage_row)
    y = route.side("out", cc, "bottom", TRUNK_OUT, "met3")
    script.via3(TRUNK_OUT, y)
    route.branch("out", casc, "out", TRUNK_OUT, out_low)

    # tailc and outc rise over the cascodes on met4 from the bias mirror's pins. Their pins
    # come in the other order on the cascodes, so outc stays on met4 into its pin, below
    # tailc's row, and only tailc drops on met3.
    script.comment("tailc and outc from the bias mirror up to the cascodes")
    trunk, _ = route.via_on_pin("tailc", bias, "tail")
    row = casc_top + CASCODE_ROWS["tailc"]
    route.vertical("met4", trunk, bias_top - REACH, row)
    route.branch("tailc", casc, "tailc", trunk, row)
    trunk, _ = route.via_on_pin("outc", bias, "out")
    row = casc_top + CASCODE_ROWS["outc"]
    route.vertical("met4", trunk, bias_top - REACH, row)
    x, pin_y = route.via_on_pin("outc", casc, "outc")
    route.horizontal("met4", trunk, x, row)
    route.vertical("met4", x, pin_y, row)

    # pc runs down on met4 from the cascodes, turns right on met3 under them, and runs down
    # right of the pb and n1 trunks, clear of the start-up's capacitor, to M47 in the core
    script.comment("pc from the cascodes to the core")
    x, pin_y = route.via_on_pin("pc", casc, "pc")
    jog_row = bias_top + 5.2
    route.vertical("met4", x, pin_y, jog_row)
    script.via3(x, jog_row)
    route.horizontal("met3", x, TRUNK_PC, jog_row)
    script.via3(TRUNK_PC, jog_row)
    pc_row = core.bbox[3] + 3.0
    route.vertical("met4", TRUNK_PC, jog_row, pc_row)
    route.branch("pc", core, "pc", TRUNK_PC, pc_row)

    script.comment("pr from the cascodes up to Rc, and Rc's other end to vdd")
    rc_top = rc.bbox[3]
    pr_row, rc_vdd_row = rc_top + 1.5, rc_top + 0.8
    trunk, pin_y = route.via_on_pin("pr", casc, "pr")
    route.vertical("met4", trunk, pin_y, pr_row)
    script.via3(trunk, pr_row)
    x = route.drop("pr", rc, "b", pr_row, layer="met2", width=MET2)
    route.horizontal("met3", x, trunk, pr_row)
    script.via2(x, pr_row)
    script.via3(TRUNK_VDD, rc_vdd_row)
    x = route.drop("vdd", rc, "a", rc_vdd_row, layer="met2", width=MET2)
    route.horizontal("met3", x, TRUNK_VDD, rc_vdd_row)
    script.via2(x, rc_vdd_row)

    # nc turns to met4 at once so that it crosses the stage's out drop
    script.comment("nc from the stage to the top plates of Cc")
    nc_row = cc_top + 2.0
    x = route.drop("nc", stage, "nc", nc_row)
    script.via3(x, nc_row)
    route.horizontal("met4", x, TRUNK_NC, nc_row)
    y = route.side("nc", cc, "top", TRUNK_NC, "met4")
    route.vertical("met4", TRUNK_NC, nc_row, y)

    script.comment("g9 from the stage to the bias mirror")
    g9_row = cc_top + 3.0
    g9_low = bias_top + 4.0
    x = route.drop("g9", stage, "g9", g9_row)
    route.horizontal("met3", x, TRUNK_G9, g9_row)
    script.via3(TRUNK_G9, g9_row)
    route.vertical("met4", TRUNK_G9, g9_row, g9_low)
    script.via3(TRUNK_G9, g9_low)
    x = route.drop("g9", bias, "g9", g9_low)
    route.horizontal("met3", x, TRUNK_G9, g9_low)

    script.comment("vdd to the bias mirror, the cascodes and the start-up")
    for placed_cell, row in ((bias, bias_top + 1.0), (casc, casc_top + CASCODE_ROWS["vdd"]), (start, start.bbox[3] + 1.0)):
        script.via3(TRUNK_VDD, row)
        x = route.drop("vdd", placed_cell, "vdd", row)
        route.horizontal("met3", x, TRUNK_VDD, row)

    script.comment("pb and n1 down the bias mirror to the start-up and the core")
    start_top, core_top = start.bbox[3], core.bbox[3]
    rows = {"n1": (start_top + 3.0, core_top + 2.0), "pb": (start_top + 2.0, core_top + 1.0)}
    for net, port in (("pb", "ref"), ("n1", "n1")):
        trunk, pin_y = route.via_on_pin(net, bias, port)
        route.vertical("met4", trunk, pin_y, rows[net][1])
        for placed_cell, row in ((start, rows[net][0]), (core, rows[net][1])):
            script.via3(trunk, row)
            x = route.drop(net, placed_cell, net, row)
            route.horizontal("met3", x, trunk, row)

    script.comment("nr from the core to R1a")
    trunk, pin_y = route.via_on_pin("nr", core, "nr")
    nr_row = r1po.bbox[3] + 1.5
    route.vertical("met4", trunk, pin_y, nr_row)
    script.via3(trunk, nr_row)
    x = route.drop("nr", r1po, "a", nr_row, layer="met2", width=MET2)
    route.horizontal("met3", x, trunk, nr_row)
    script.via2(x, nr_row)

    script.comment("nm from R1a to R1b, and the end of R1b to vss")
    r1nd_top = r1nd.bbox[3]
    nm_row = r1nd_top + 1.3
    start_x = route.drop("nm", r1po, "b", nm_row, layer="met2", width=MET2)
    end_x = route.drop("nm", r1nd, "a", nm_row, layer="met2", width=MET2)
    route.horizontal("met2", start_x, end_x, nm_row, MET2)
    tie_row = r1nd_top + 0.5
    x = route.drop("vss", r1nd, "b", tie_row, layer="met2", width=MET2)
    script.via1(x, tie_row)
    route.rect("met1", 0.0, tie_row - WIRE / 2, x, tie_row + WIRE / 2)

    script.comment("pins")
    script.pins(ports, PORTS, PIN_KINDS)

    return Cell(
        name=NAME,
        tcl=script,
        netlist=schematic(cells),
        ports=ports,
        bbox=(0.0, 0.0, WIDTH, top),
        subcells=[placed[instance].cell for instance in ORDER],
    )


CELLS = {**library.CELLS, NAME: ota_block}
