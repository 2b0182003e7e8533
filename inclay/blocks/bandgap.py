# Bandgap block
import math
import re

from .. import library, tech
from ..cell import Cell, Port
from ..magic import ORIENTATIONS, Script
from . import ota
from .ota import REACH, WIRE, Placed, RouteError, Router

NAME = "bandgap"
PORTS = ["vdd", "vss", "vref"]
PIN_KINDS = {"vdd": ("inout", "power"), "vss": ("inout", "ground"), "vref": ("output", "analog")}

# Strip of the reference, left of the amplifier (um)
SPINE = 1.0                  # met1 vss spine along the left edge
LEFT = 10.0                  # left edge of the reference's cells
CELL_GAP = 2.0
STARTUP_CHANNEL = 4.0
STARTUP_ROWS = {"vref": 0.7, "pg": 1.5, "vdd": 2.3}   # the farthest pin on the highest row
PNP_BOTTOM = 2.0
PNP_ROWS = {"vss": 0.9, "ne": 1.7, "na": 2.7}
MET2 = 0.32
RISER = 0.3                  # met3 risers, as wide as the resistors' pins

# Met4 trunks between the spine and the cells. pg runs between da and db, so that it
# couples into both drains alike, and na and ne run side by side down to the pnp at equal
# length, so that their wiring resistance cancels in the PTAT branch.
TRUNKS = {"vdd": 1.8, "vref": 2.8, "da": 4.0, "pg": 5.2, "db": 6.4, "ne": 7.6, "na": 8.6}

# Column between the resistors and the capacitors CTA and CTB, right of the resistors' edge
COLUMN_B = {"nb": 1.1, "na": 2.3}
CT_OFFSET = 3.5

# Column between the capacitors and the amplifier: the tap branches between vss tracks
COLUMN_C = ("vss", "ta", "vss", "tb", "vss")
COLUMN_PITCH = 1.0

# Rows of the resistors' channel (met2), above their top edge; the taps rise through them
CHANNEL_ROWS = {"vss": 0.6, "na": 1.4, "nb": 2.2, "ne": 3.0, "vref": 3.8, "da": 4.6, "db": 5.4}
CHANNEL = 6.7                # resistors' top edge below the amplifier's

# Rows above the amplifier's top edge (met4). ta and tb run side by side between two vss
# rows, and pg runs above the upper one, so that the output never runs beside a tap.
TAP_ROWS = {"shield_low": 0.75, "ta": 1.75, "tb": 2.75, "shield_high": 3.75, "pg": 4.95}
RAIL = 1.5
RAILS = {"vss": 5.95, "vdd": 7.95}
SHIELD_MARGIN = 0.8          # how far a shield runs past the tap's end
VIA_STEP = 1.5
VDD_TAP = 31.75              # where the amplifier's vdd rail is joined, between its own via1s

# Reference cells from the top of the strip down; the pnp takes the bottom corner, the farthest
# place from the amplifier's output stage. The mirror is turned with its pins towards the
# trunks, and CTA and CTB are flipped so that their top plates' pins face the tap column.
ORDER = ["xr", "xm", "xsu", "xca", "xq"]
COLUMN = ["xcta", "xctb"]
ORIENTATION = {"xm": "270", "xcta": "h", "xctb": "h"}


class Turned(Placed):
    """A cell placed turned or flipped about its origin, the origin at (x, y)."""

    def __init__(self, instance, cell, nets, x, y, orientation="0"):
        super().__init__(instance, cell, nets, x, y)
        self.nets = dict(zip(ports_of(cell), nets.split()))
        self.orientation = orientation

    def box(self, rect):
        turn = ORIENTATIONS[self.orientation]
        x0, y0, x1, y1 = rect
        (ax, ay), (bx, by) = turn(x0, y0), turn(x1, y1)
        return (min(ax, bx) + self.x, min(ay, by) + self.y, max(ax, bx) + self.x, max(ay, by) + self.y)

    @property
    def bbox(self):
        return self.box(self.cell.bbox)

    def pin(self, name):
        port = self.pins[name]
        return Port(name, port.layer, self.box(port.rect))


def ports_of(cell):
    """A cell's ports in the order of its own subcircuit, which a block's netlist holds after its cells'."""
    match = re.search(rf"^\.subckt\s+{re.escape(cell.name)}\s+(.*)$", cell.netlist, re.MULTILINE)
    if not match:
        raise RouteError(f"{NAME}: the netlist of {cell.name} holds no subcircuit {cell.name}")
    return match.group(1).split()


def cells():
    """Every cell of the bandgap's table, the amplifier's block among them."""
    return {name: ota.CELLS[name]() for _, name, _ in library.BANDGAP}


def instances(cells):
    """Instances of the table with their nets in each cell's port order."""
    return [(instance, name, " ".join(nets[port] for port in ports_of(cells[name])))
            for instance, name, nets in library.BANDGAP]


def origin(cell, orientation, left, top):
    """Origin that puts a turned cell's bounding box at the given left and top edges."""
    probe = Turned("probe", cell, " ".join(ports_of(cell)), 0.0, 0.0, orientation)
    x0, _, _, y1 = probe.bbox
    return tech.snap(left - x0), tech.snap(top - y1)


def place(cells):
    """Place the amplifier and the reference's cells; return the placements and the outline's key heights."""
    nets = {instance: text for instance, _, text in instances(cells)}
    names = {instance: name for instance, name, _ in library.BANDGAP}
    placed = {}

    def put(instance, left, top):
        cell = cells[names[instance]]
        orientation = ORIENTATION.get(instance, "0")
        x, y = origin(cell, orientation, left, top)
        placed[instance] = Turned(instance, cell, nets[instance], x, y, orientation)
        return placed[instance].bbox

    # the reference's cells from the top down, the pnp at the bottom
    amplifier = cells["ota"]
    resistors_top = tech.snap(amplifier.bbox[3] - CHANNEL)
    box = put("xr", LEFT, resistors_top)
    resistors_right = box[2]
    box = put("xm", LEFT, box[1] - CELL_GAP)
    box = put("xsu", LEFT, box[1] - STARTUP_CHANNEL)
    box = put("xca", LEFT, box[1] - CELL_GAP)
    pnp = cells[names["xq"]]
    put("xq", LEFT, PNP_BOTTOM + pnp.height)
    if placed["xq"].bbox[3] + CELL_GAP > box[1]:
        raise RouteError(f"{NAME}: the pnp array reaches CA ({placed['xq'].bbox[3]:.3f} against {box[1]:.3f} um)")

    # CTA over CTB right of the resistors, then the tap column and the amplifier
    ct_left = tech.snap(resistors_right + CT_OFFSET)
    box = put("xcta", ct_left, resistors_top)
    box = put("xctb", ct_left, box[1] - CELL_GAP)
    column_c = [tech.snap(box[2] + COLUMN_PITCH * (index + 1)) for index in range(len(COLUMN_C))]
    amplifier_x = tech.snap(column_c[-1] + COLUMN_PITCH)
    placed["xota"] = Turned("xota", amplifier, nets["xota"], amplifier_x, 0.0)

    top = amplifier.bbox[3]
    outline = {
        "resistors_top": resistors_top,
        "column_b": {net: tech.snap(resistors_right + offset) for net, offset in COLUMN_B.items()},
        "column_c": column_c,
        "amplifier_top": top,
        "width": tech.snap(amplifier_x + amplifier.width),
        "height": tech.snap(top + RAILS["vdd"] + RAIL),
    }
    return placed, outline


def distance(first, second):
    """Distance between the centres of two placed cells' bounding boxes."""
    (a0, b0, a1, b1), (c0, d0, c1, d1) = first.bbox, second.bbox
    return math.hypot((a0 + a1 - c0 - c1) / 2, (b0 + b1 - d0 - d1) / 2)


def output_stage(placed):
    """The amplifier's second stage as placed in the bandgap."""
    amplifier = placed["xota"]
    stage_cells = {name: library.CELLS[name]() for _, name, _ in ota.INSTANCES}
    inner, _ = ota.place(stage_cells)
    stage = inner["xstage"]
    return Placed("xota.xstage", stage.cell, " ".join(ports_of(stage.cell)),
                  amplifier.x + stage.x, amplifier.y + stage.y)


class Wiring(Router):
    """The amplifier's router with the jogs and ties of the reference's strip."""

    def stack(self, x, y):
        """Join a met2 row to a met4 trunk."""
        self.supply_stack(x, y)

    def jog(self, net, trunk, row, placed, port, layer="met3"):
        """Leave a met4 trunk at height row on met3 and drop into a pin on the cell's top edge."""
        self.script.via3(trunk, row)
        if layer == "met2":
            x = self.drop(net, placed, port, row, layer="met2")
            self.script.via2(x, row)
        else:
            x = self.drop(net, placed, port, row)
        self.horizontal("met3", trunk, x, row)

    def into_side(self, net, trunk, placed, port):
        """Leave a met4 trunk on met3 into a pin on the cell's side; a met4 pin takes a via3 inside its box."""
        pin = placed.pin(port)
        y = placed.centre(port)[1]
        self.script.via3(trunk, y)
        if pin.layer == "met3":
            self.side(net, placed, port, trunk, "met3")
            return
        x0, _, x1, _ = pin.rect
        x = x1 - REACH if trunk > x1 else x0 + REACH
        pad = tech.RULES["via3.1"] / 2 + tech.RULES["via3.5"]
        self.land(net, placed, port, "met4", (x - pad, y - pad, x + pad, y + pad))
        self.horizontal("met3", trunk, x, y)
        self.script.via3(x, y)

    def tie(self, placed, port, x):
        """Run met1 from x into a met1 pin on the cell's left or right side, as wide as the pin."""
        pin = placed.pin(port)
        x0, y0, x1, y1 = pin.rect
        reach = min(REACH, x1 - x0)
        end = (x0, y0, x0 + reach, y1) if x < x0 else (x1 - reach, y0, x1, y1)
        self.rect("met1", min(x, end[0]), y0, max(x, end[2]), y1)
        self.land("vss", placed, port, "met1", end)
        return (y0 + y1) / 2

    def down_to_met1(self, x, y):
        """Join met3 to met1 at (x, y)."""
        self.script.via2(x, y)
        self.script.via1(x, y)


def schematic(cells):
    """The cells' netlists, the amplifier's and the bandgap's subcircuit, which is what LVS compares against."""
    seen, texts = set(), []
    for _, name, _ in library.BANDGAP:
        if name not in seen:
            seen.add(name)
            texts.append(cells[name].netlist)
    lines = ["* bandgap: 1.2 V reference built from its cells and the amplifier", f".subckt {NAME} {' '.join(PORTS)}"]
    lines += [f"{instance} {nets} {name}" for instance, name, nets in instances(cells)]
    lines.append(f".ends {NAME}")
    return "".join(texts) + "\n".join(lines) + "\n"


def bandgap_block():
    """The 1.2 V bandgap: the amplifier's block as signed, and the reference's cells in a strip to its left."""
    parts = cells()
    placed, outline = place(parts)
    script = Script()
    route = Wiring(script, NAME)
    ports = []
    res, mirror, start, ca, pnp = (placed[instance] for instance in ("xr", "xm", "xsu", "xca", "xq"))
    cta, ctb, amp = placed["xcta"], placed["xctb"], placed["xota"]
    top_a = outline["amplifier_top"]
    width, top = outline["width"], outline["height"]
    rows = {net: outline["resistors_top"] + offset for net, offset in CHANNEL_ROWS.items()}
    taps = {name: top_a + offset for name, offset in TAP_ROWS.items()}
    column_b, column_c = outline["column_b"], outline["column_c"]
    shields = [x for x, net in zip(column_c, COLUMN_C) if net == "vss"]
    branch = {net: x for x, net in zip(column_c, COLUMN_C) if net != "vss"}

    script.comment("cells")
    for instance in ["xota", *ORDER, *COLUMN]:
        cell = placed[instance]
        if cell.orientation == "0":
            script.place_cell(cell.cell.name, instance, cell.x, cell.y)
        else:
            script.place_turned(cell.cell.name, instance, cell.x, cell.y, cell.orientation)

    script.comment("rails over the whole width")
    rails = {net: (0.0, top_a + bottom, width, top_a + bottom + RAIL) for net, bottom in RAILS.items()}
    middles = {net: (rail[1] + rail[3]) / 2 for net, rail in rails.items()}
    for rail in rails.values():
        script.paint("met1", rail)
        script.paint("met2", rail)
        x = 0.5
        while x < width - 0.5:
            script.via1(x, (rail[1] + rail[3]) / 2)
            x += VIA_STEP
    ports.append(Port("vdd", "met1", rails["vdd"]))
    ports.append(Port("vss", "met1", rails["vss"]))

    script.comment("vss spine and the rings of the reference's cells")
    spine_bottom = pnp.bbox[3] - 1.0
    route.rect("met1", 0.0, spine_bottom, SPINE, rails["vss"][3])
    for instance in ORDER:
        route.tie(placed[instance], "vss" if instance != "xq" else "sub", 0.0)

    script.comment("vss of the resistors along the channel's lowest row")
    row = rows["vss"]
    ends = []
    for port in ("r3_b", "r2b_b", "r2a_b"):
        x = route.drop("vss", res, port, row, width=RISER)
        script.via2(x, row)
        ends.append(x)
    route.horizontal("met2", SPINE / 2, max(ends), row, MET2)
    script.via1(SPINE / 2, row)

    script.comment("the resistors' nets along the channel to their trunks")
    reaches = {"na": (["r2a_a", "r4a_b"], [TRUNKS["na"], column_b["na"]]),
               "nb": (["r4b_b", "r2b_a", "r1_a"], [column_b["nb"]]),
               "ne": (["r1_b"], [TRUNKS["ne"]]),
               "vref": (["r3_a"], [TRUNKS["vref"]]),
               "da": (["r4a_a"], [TRUNKS["da"]]),
               "db": (["r4b_a"], [TRUNKS["db"]])}
    for net, (pins, trunks) in reaches.items():
        row = rows[net]
        xs = []
        for port in pins:
            x = route.drop(net, res, port, row, width=RISER)
            script.via2(x, row)
            xs.append(x)
        for trunk in trunks:
            route.stack(trunk, row)
        route.horizontal("met2", min(xs + trunks), max(xs + trunks), row, MET2)

    script.comment("vdd from its rail down to the mirror and the start-up")
    route.supply_stack(TRUNKS["vdd"], middles["vdd"])
    route.vertical("met4", TRUNKS["vdd"], middles["vdd"], start.bbox[3] + STARTUP_ROWS["vdd"])

    script.comment("mirror: each pin from its trunk on met3")
    for net, port in (("db", "db"), ("pg", "g"), ("da", "da"), ("vref", "do"), ("vdd", "vdd")):
        route.into_side(net, TRUNKS[net], mirror, port)

    script.comment("start-up: vref, pg and vdd from their trunks")
    start_top = start.bbox[3]
    for net, port in (("vref", "vref"), ("pg", "gate"), ("vdd", "vdd")):
        route.jog(net, TRUNKS[net], start_top + STARTUP_ROWS[net], start, port)

    script.comment("vref, da and db trunks from the channel to the mirror and the start-up")
    route.vertical("met4", TRUNKS["vref"], top - WIRE / 2, start_top + STARTUP_ROWS["vref"])
    route.vertical("met4", TRUNKS["da"], rows["da"], mirror.centre("da")[1])
    route.vertical("met4", TRUNKS["db"], rows["db"], mirror.centre("db")[1])

    script.comment("vref to its pin on the top edge")
    ports.append(Port("vref", "met4", (TRUNKS["vref"] - WIRE / 2, top - 1.0, TRUNKS["vref"] + WIRE / 2, top)))

    script.comment("na and ne side by side down to the pnp, na by CA on the way")
    pnp_top = pnp.bbox[3]
    for net in ("na", "ne"):
        route.vertical("met4", TRUNKS[net], rows[net], pnp_top + PNP_ROWS[net])
    route.into_side("na", TRUNKS["na"], ca, "top")
    route.jog("ne", TRUNKS["ne"], pnp_top + PNP_ROWS["ne"], pnp, "e8", layer="met2")
    route.jog("na", TRUNKS["na"], pnp_top + PNP_ROWS["na"], pnp, "e1")

    script.comment("vss to the pnp's base and CA's bottom plate")
    row = pnp_top + PNP_ROWS["vss"]
    x = route.drop("vss", pnp, "b", row, layer="met2")
    script.via1(x, row)
    route.rect("met1", 0.0, row - WIRE / 2, x, row + WIRE / 2)
    y = ca.centre("bottom")[1]
    x = ca.bbox[2] + 1.2
    route.side("vss", ca, "bottom", x, "met3")
    row = ca.bbox[1] - 1.0
    route.vertical("met3", x, y, row)
    route.horizontal("met3", SPINE / 2, x, row)
    route.down_to_met1(SPINE / 2, row)

    script.comment("na and nb down the column to the bottom plates of CTA and CTB")
    for net, cap in (("na", cta), ("nb", ctb)):
        trunk = column_b[net]
        route.vertical("met4", trunk, rows[net], cap.centre("bottom")[1])
        route.into_side(net, trunk, cap, "bottom")

    # The taps rise from the resistors straight to their rows over the channel, ta to the
    # lower; tb's row then passes over ta's riser and never crosses it, and at the
    # amplifier ta ends left of tb's riser, so the two never cross on the way.
    script.comment("taps from the resistors to the amplifier's inputs")
    ends = {}
    for net, port, amp_port in (("ta", "r2a_t", "inn"), ("tb", "r2b_t", "inp")):
        row = taps[net]
        start_x = route.drop(net, res, port, row, width=RISER)
        script.via3(start_x, row)
        end_x = route.drop(net, amp, amp_port, row)
        script.via3(end_x, row)
        route.horizontal("met4", start_x, end_x, row)
        ends[net] = (start_x, end_x)

    script.comment("taps down the column to the top plates of CTA and CTB")
    for net, cap in (("ta", cta), ("tb", ctb)):
        x = branch[net]
        y = cap.centre("top")[1]
        script.via3(x, taps[net])
        route.vertical("met3", x, taps[net], y)
        script.via3(x, y)
        route.side(net, cap, "top", x, "met4")

    script.comment("vss rows either side of the taps")
    left = ends["tb"][0] - SHIELD_MARGIN
    right = max(ends["ta"][1], ends["tb"][1]) + SHIELD_MARGIN
    for y in (taps["shield_low"], taps["shield_high"]):
        route.horizontal("met4", left, right, y)
        script.via3(right, y)
    route.vertical("met3", right, taps["shield_low"], middles["vss"])
    script.via2(right, middles["vss"])

    script.comment("vss tracks either side of the tap branches, tied to the caps' rings and the amplifier")
    low_bottom = ctb.centre("top")[1] - 1.0
    for x in shields:
        script.via3(x, taps["shield_low"])
        route.vertical("met3", x, taps["shield_low"], low_bottom)
    for cap in (cta, ctb):
        y = route.tie(cap, "vss", shields[0])
        route.down_to_met1(shields[0], y)
    pin = amp.pin("vss")
    y = (pin.rect[1] + pin.rect[3]) / 2
    route.rect("met1", shields[-1], pin.rect[1], pin.rect[0] + REACH, pin.rect[3])
    route.land("vss", amp, "vss", "met1", (pin.rect[0], pin.rect[1], pin.rect[0] + REACH, pin.rect[3]))
    route.down_to_met1(shields[-1], y)

    script.comment("pg from the amplifier's output over the shield and down to the mirror and the start-up")
    row = taps["pg"]
    x = route.drop("pg", amp, "out", row)
    script.via3(x, row)
    route.horizontal("met4", TRUNKS["pg"], x, row)
    route.vertical("met4", TRUNKS["pg"], row, start_top + STARTUP_ROWS["pg"])

    script.comment("the amplifier's vdd up to the rail")
    pin = amp.pin("vdd")
    x = pin.rect[0] + VDD_TAP
    y = (pin.rect[1] + pin.rect[3]) / 2
    pad = tech.VIA1_DRAWN / 2 + tech.RULES["via.5a"] - tech.RULES["via.4a"]
    route.land("vdd", amp, "vdd", "met1", (x - pad, y - pad, x + pad, y + pad))
    script.via1(x, y)
    script.via2(x, y)
    route.vertical("met3", x, y, middles["vdd"])
    script.via2(x, middles["vdd"])

    script.comment("pins")
    script.pins(ports, PORTS, PIN_KINDS)

    return Cell(
        name=NAME,
        tcl=script,
        netlist=schematic(parts),
        ports=ports,
        bbox=(0.0, 0.0, width, top),
        subcells=[placed[instance].cell for instance in ["xota", *ORDER, "xcta"]],
    )


CELLS = {**ota.CELLS, NAME: bandgap_block}
