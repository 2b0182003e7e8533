# Resistor array of unit strips
from dataclasses import dataclass

from .. import netlist, tech
from ..cell import Cell, Centred, Port, Ring
from ..magic import Script
from . import _channels, _ring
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
    if connection not in CONNECTIONS:
        raise ValueError(f"connection: {connection!r} is not one of {', '.join(CONNECTIONS)}")
    if not isinstance(units, int) or isinstance(units, bool) or units < 2:
        raise ValueError(f"units: {units!r} must be a whole number of at least 2")
    return check_unit(device, w, l, kit)


def check_unit(device, w, l, kit):
    tech.check_kit(kit)
    if device not in KINDS:
        raise ValueError(f"device: {device!r} is not one of {', '.join(KINDS)}")
    kind = KINDS[device]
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


# Matched array of several resistors

SPARE = "."
TRACK_PITCH = 0.6
TRACK_MARGIN = 0.45              # pad band to the nearest track's centre
TRACK_WIDTH = 0.3
JOG_WIDTH = 0.32
JOG_OVERLAP = 0.3                # jog reach into its pad
VERTICAL_WIDTH = 0.3
# A channel of 1.5 um keeps the xhigh_po marker (urpm) of two rows 0.84 um
# apart (urpm.2).
LEAST_CHANNEL = 1.5
TOP, BOTTOM = 1, -1


@dataclass(frozen=True)
class Member:
    """One resistor of a matched array: its pin prefix, its letter in the
    pattern, its unit count and its taps, each a count of units above b."""
    name: str
    letter: str
    units: int
    taps: tuple = ()

    def pins(self):
        taps = ([f"{self.name}_t"] if len(self.taps) == 1
                else [f"{self.name}_t{index}" for index in range(1, len(self.taps) + 1)])
        return [f"{self.name}_a", *taps, f"{self.name}_b"]


def check_pattern(members, pattern):
    if not isinstance(pattern, (list, tuple)) or not pattern or not all(isinstance(row, str) for row in pattern):
        raise ValueError(f"pattern: {pattern!r} must be a list of rows of letters")
    columns = len(pattern[0])
    if any(len(row) != columns for row in pattern):
        raise ValueError(f"pattern: rows of {sorted({len(row) for row in pattern})} positions, not of one length")

    # An even count of positions puts every one a half step off the centre,
    # and an odd number of half steps never sums to zero.
    for what, count in (("rows", len(pattern)), ("positions in a row", columns)):
        if count % 2 == 0:
            raise ValueError(f"pattern: {count} {what}; every dimension needs an odd count, "
                             "so that a resistor with an odd unit count can be centred")

    if not members:
        raise ValueError("members: no resistor given")
    letters = [member.letter for member in members]
    names = [member.name for member in members]
    if len(set(letters)) != len(letters) or len(set(names)) != len(names):
        raise ValueError(f"members: letters {letters} and names {names} must each be unique")
    for member in members:
        if len(member.letter) != 1 or member.letter == SPARE or not member.name.isidentifier():
            raise ValueError(f"members: {member.name!r} needs a name and one letter other than {SPARE!r}")
        if not isinstance(member.units, int) or isinstance(member.units, bool) or member.units < 1:
            raise ValueError(f"members: {member.name} has {member.units!r} units, not a whole number of at least 1")
        if any(not isinstance(tap, int) or not 0 < tap < member.units for tap in member.taps):
            raise ValueError(f"members: {member.name}'s taps {member.taps} must lie between 1 and {member.units - 1}")
        if len(set(member.taps)) != len(member.taps):
            raise ValueError(f"members: {member.name} names a tap twice")
        found = sum(row.count(member.letter) for row in pattern)
        if found != member.units:
            raise ValueError(f"pattern: {found} positions of {member.letter!r} for {member.name}, "
                             f"which has {member.units} units")
    unknown = set("".join(pattern)) - set(letters) - {SPARE}
    if unknown:
        raise ValueError(f"pattern: letters {sorted(unknown)} belong to no member")


def runs(text, letter):
    """First and last column of each run of letter in one row."""
    found, start = [], None
    for column, char in enumerate(text + " "):
        if char == letter and start is None:
            start = column
        elif char != letter and start is not None:
            found.append((start, column - 1))
            start = None
    return found


def nearest(found, column):
    """The run of found with an end nearest to column, as (near end, far end)."""
    def distance(run):
        return min(abs(run[0] - column), abs(run[1] - column)), run[0]
    first, last = min(found, key=distance)
    return (first, last) if abs(first - column) <= abs(last - column) else (last, first)


def chain(pattern, letter):
    """A member's units in series order as (row, column, entry side).

    Rows are taken from the top, and within a row the run with the end
    nearest to the last exit comes next, entered at that end. A unit is
    entered on one end and left on the other, so the straps inside a run
    alternate between the bands, and a run's exit lies on its entry side
    when its length is even.
    """
    units = []
    last = None
    for row, text in enumerate(pattern):
        left = runs(text, letter)
        while left:
            if last is None:
                first, end = left[0]
                side = TOP
            else:
                first, end = nearest(left, last[1])
                side = last[2] if last[0] == row else TOP
            left.remove((min(first, end), max(first, end)))
            step = 1 if end >= first else -1
            for column in range(first, end + step, step):
                units.append((row, column, side))
                side = -side
            last = (row, end, side)
    return units


def terminal(row, column, side):
    """The channel terminal of a pad: the top pad faces the channel above its row."""
    if side == TOP:
        return _channels.Terminal(row, column, above=False)
    return _channels.Terminal(row + 1, column, above=True)


def matched_resistor_array(name, device, l, members, pattern, w=None, kit="sky130A"):
    """Several resistors of one unit, interleaved by pattern, inside a p-tap
    ring on vss, every pin on the top edge.

    pattern lists the rows from the top, one letter a position: a member's
    letter or SPARE for a dummy. A dummy closes each row at both ends. Each
    member's units are joined in series from a (the top row's end) to b,
    with a pin at each tap. Ports: every member's a, taps and b in the
    members' order, then vss.
    """
    w, l = check_unit(device, w, l, kit)
    check_pattern(members, pattern)
    kind = KINDS[device]
    script = Script()
    rows, columns = len(pattern), len(pattern[0])
    centre = (columns - 1) / 2

    # measure a unit about its centre
    half_width = max(w / 2 + kind.widening, kind.least_half_width)
    pitch = tech.snap(2 * half_width + kind.spacing)
    body = l / 2 + kind.length_delta
    pad_low, pad_high = tech.snap(body + kind.pad[0]), tech.snap(body + kind.pad[1])
    reach = body + kind.end

    def x(column):
        return tech.snap((column - centre) * pitch)

    # chain each member and name its nodes
    nets, straps, devices, ports = [], [], [], []
    chains = {member.name: chain(pattern, member.letter) for member in members}
    for member in members:
        units = chains[member.name]
        pins = member.pins()
        nodes = [pins[0]] + [f"{member.name}_{index}" for index in range(1, member.units)] + [pins[-1]]
        taps = {member.units - tap: pin for tap, pin in zip(member.taps, pins[1:-1])}
        for index, pin in taps.items():
            nodes[index] = pin
        for index in range(1, member.units + 1):
            devices.append(Resistor(f"{member.name}_{index}", device, nodes[index - 1], nodes[index], "vss",
                                    w, l, kind.w_fixed))

        # join each node by a strap inside a run or by a route between runs
        nets.append(_channels.Net(nodes[0], [terminal(*units[0])], pin=True))
        for index in range(1, member.units):
            (row, column, side), (next_row, next_column, next_side) = units[index - 1], units[index]
            exit_side = -side
            if row == next_row and abs(column - next_column) == 1 and exit_side == next_side:
                straps.append((row, min(column, next_column), exit_side))
                if index in taps:
                    nets.append(_channels.Net(nodes[index], [terminal(row, column, exit_side)], pin=True))
            else:
                nets.append(_channels.Net(nodes[index], [terminal(row, column, exit_side),
                                                         terminal(next_row, next_column, next_side)],
                                          pin=index in taps))
        row, column, side = units[-1]
        nets.append(_channels.Net(nodes[-1], [terminal(row, column, -side)], pin=True))
        ports += pins

    # tie spare dummies to the end dummies, through the channels where no band reaches them
    ends = {}
    vss = {}
    for row, text in enumerate(pattern):
        low_end, high_end = -1, columns
        for first, last in runs(text, SPARE):
            straps += [(row, column, side) for column in range(first, last) for side in (TOP, BOTTOM)]
            if first == 0:
                low_end = last
            elif last == columns - 1:
                high_end = first
            else:
                end = -1 if first + last < 2 * centre else columns
                column = first if end < 0 else last
                for side in (TOP, BOTTOM):
                    for point in (terminal(row, column, side), terminal(row, end, side)):
                        vss.setdefault((point.channel, end), []).append(point)
        ends[row] = (low_end, high_end)
    for (channel, end), points in vss.items():
        nets.append(_channels.Net(f"vss_{channel}_{'left' if end < 0 else 'right'}", list(dict.fromkeys(points))))

    # route, then size each channel to its tracks, equal in point-symmetric pairs
    plan = _channels.plan(nets, list(range(-1, columns + 1)))
    heights = [max(LEAST_CHANNEL, 2 * TRACK_MARGIN + (plan.tracks(channel) - 1) * TRACK_PITCH)
               for channel in range(rows + 1)]
    heights = [tech.snap(max(height, heights[rows - channel])) for channel, height in enumerate(heights)]
    middle = rows // 2
    y = {middle: 0.0}
    for row in range(middle - 1, -1, -1):
        y[row] = tech.snap(y[row + 1] + 2 * pad_high + heights[row + 1])
    for row in range(middle + 1, rows):
        y[row] = tech.snap(y[row - 1] - 2 * pad_high - heights[row])

    # keep the generator's guard-ring clearance around the array
    top = max(y[0] + pad_high + heights[0], y[0] + reach + kind.clearance)
    bottom = min(y[rows - 1] - pad_high - heights[rows], y[rows - 1] - reach - kind.clearance)
    hole = tuple(tech.snap(value) for value in (x(-1) - half_width - kind.clearance, bottom,
                                                x(columns) + half_width + kind.clearance, top))
    ring_width = _ring.MIN_WIDTH
    ring = ptap_ring(f"{name}_ptap_ring", hole, ring_width)
    bbox = ring.bbox

    def band(row, side):
        if side == TOP:
            return y[row] + pad_low, y[row] + pad_high
        return y[row] - pad_high, y[row] - pad_low

    def channel_edges(channel):
        upper = y[channel - 1] - pad_high if channel > 0 else hole[3]
        lower = y[channel] + pad_high if channel < rows else hole[1]
        return lower, upper

    def track_y(channel, track):
        return tech.snap(channel_edges(channel)[1] - TRACK_MARGIN - track * TRACK_PITCH)

    script.comment("units and dummies")
    parameters = {"w": w, "l": l, "m": 1, "nx": 1, "guard": 0}
    script.make_device("unit", device, **parameters)
    owners = {}
    for member in members:
        for index, (row, column, _) in enumerate(chains[member.name], start=1):
            owners[(row, column)] = f"{member.name}_{index}"
    for row in range(rows):
        for column in range(-1, columns + 1):
            instance = owners.get((row, column), f"dummy_r{row}c{column + 1}")
            script.place_device("unit", instance, x(column), y[row])
            if instance.startswith("dummy"):
                devices.append(Resistor(instance, device, "vss", "vss", "vss", w, l, kind.w_fixed))

    script.comment("straps between neighbours")
    for row, column, side in straps:
        low, high = band(row, side)
        script.paint("met1", (x(column), low, x(column + 1), high))

    script.comment("end dummies and the spares beside them tied to the ring")
    ring_middle = (hole[0] - ring_width / 2, hole[2] + ring_width / 2)
    for row, (low_end, high_end) in ends.items():
        for side in (TOP, BOTTOM):
            low, high = band(row, side)
            script.paint("met1", (ring_middle[0], low, x(low_end), high))
            script.paint("met1", (x(high_end), low, ring_middle[1], high))

    script.comment("jogs, tracks and bars in the channels")
    for channel, wires in sorted(plan.channels.items()):
        lower, upper = channel_edges(channel)
        for wire in wires:
            if wire.bar:
                column = wire.jogs[0].column
                script.paint("met1", (x(column) - JOG_WIDTH / 2, lower - JOG_OVERLAP,
                                      x(column) + JOG_WIDTH / 2, upper + JOG_OVERLAP))
                continue
            level = track_y(channel, wire.track)
            first, last = wire.span
            script.paint("met2", (x(first) - TRACK_WIDTH / 2, level - TRACK_WIDTH / 2,
                                  x(last) + TRACK_WIDTH / 2, level + TRACK_WIDTH / 2))
            for point in wire.jogs:
                edge = upper + JOG_OVERLAP if point.above else lower - JOG_OVERLAP
                script.paint("met1", (x(point.column) - JOG_WIDTH / 2, min(edge, level),
                                      x(point.column) + JOG_WIDTH / 2, max(edge, level)))
                script.via1(x(point.column), level)
            for column in wire.vias:
                script.via2(x(column), level)

    script.comment("met3 verticals between channels and up to the pins")
    pins = []
    levels = {(wire.net, channel): track_y(channel, wire.track)
              for channel, wires in plan.channels.items() for wire in wires if not wire.bar}
    for vertical in plan.verticals:
        ends_y = [levels[(vertical.net, channel)] for channel in vertical.channels]
        pin = vertical.top == _channels.TOP
        left = x(vertical.column) - VERTICAL_WIDTH / 2
        high = bbox[3] if pin else max(ends_y) + VERTICAL_WIDTH / 2
        script.paint("met3", (left, min(ends_y) - VERTICAL_WIDTH / 2, left + VERTICAL_WIDTH, high))
        if pin:
            pins.append(Port(vertical.net, "met3", (tech.snap(left), tech.snap(bbox[3] - PIN_LENGTH),
                                                    tech.snap(left + VERTICAL_WIDTH), tech.snap(bbox[3]))))

    script.comment("ring")
    script.place_cell(ring.name, "ptap_ring")
    vss_pin = _ring.corner_pin(hole, ring_width)
    script.paint("met1", vss_pin)
    pins.append(Port("vss", "met1", vss_pin))
    ports.append("vss")

    script.comment("pins")
    script.pins(pins, ports)

    dummies = rows * (columns + 2) - sum(member.units for member in members)
    title = (f"{name}: {len(members)} resistors of {device} {netlist.fmt(w)}/{netlist.fmt(l)} units "
             f"interleaved in {rows} rows of {columns}, a dummy at each row end")
    return Cell(
        name=name,
        tcl=script,
        netlist=netlist.subckt(name, ports, devices, title=title),
        ports=pins,
        bbox=bbox,
        subcells=[ring],
        rings=[Ring("ptap_ring", "ptap", "resistor_bodies", label="vss")],
        centred=[Centred(member.name, member.pins()[0]) for member in members],
        dummies=dummies,
    )
