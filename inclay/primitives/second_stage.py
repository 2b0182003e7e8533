# Second stage with its nulling bias
import itertools

from .. import netlist, tech
from ..cell import Cell, Pair, Port, Ring
from ..magic import Script
from . import _ring, _units
from ._units import STUB_END, UNIT_GAP
from .common_centroid_pair import TRACK
from .ptap_ring import ptap_ring

PORTS = ["out", "v1", "nc", "g9", "vss"]
DEVICE = "sky130_fd_pr__nfet_01v8"

# Driver finger counts that the row search serves
MIN_FINGERS = 2
MAX_FINGERS = 16
# Dummies that the search may put inside the driver row
MAX_INNER_DUMMIES = 4

# Placement (um)
TRACK_PITCH = 0.6
GATE_TRACK = 1.0                 # gate track above the top of the diffusion
ROW_GAP = 0.28                   # met1 between the tap strip of one row and the gate stubs of the next
STRAP = 0.4                      # met3 strap width
STRAP_PITCH = 1.0
RING_CLEARANCE = 0.5
PIN = 1.0
LABEL = 0.4                      # length of the s10 label on its strap

# met3 straps from left to right
STRAPS = ["out", "nc", "g9", "s10", "v1"]


def pattern(fingers):
    """Driver row as a string of D (driver finger), R (replica) and d (dummy).

    The shortest row in which the drivers' positions average exactly to the
    replica's wins. Among rows of that length a replica between two drivers
    comes first, then dummies far from the replica, then the replica nearer
    the left end. Returns None when no row with few enough dummies exists.
    """
    for length in range(fingers + 1, fingers + 2 + MAX_INNER_DUMMIES):
        best = None
        for replica in range(length):
            others = [position for position in range(length) if position != replica]
            for dummies in itertools.combinations(others, length - fingers - 1):
                if sum(position for position in others if position not in dummies) != fingers * replica:
                    continue
                flanked = all(0 <= replica + step < length and replica + step not in dummies for step in (-1, 1))
                spread = sum(abs(position - replica) for position in dummies)
                score = (not flanked, -spread, replica)
                if best is None or score < best[0]:
                    best = (score, replica, dummies)
        if best is not None:
            _, replica, dummies = best
            return "".join("R" if position == replica else "d" if position in dummies else "D"
                           for position in range(length))
    return None


def check(finger, fingers, l, w10, l10, w9, l9, kit):
    tech.check_kit(kit)
    for name, width in (("finger", finger), ("w10", w10), ("w9", w9)):
        _units.check_width(name, width, DEVICE)
    for name, length in (("l", l), ("l10", l10), ("l9", l9)):
        _units.check_length(name, length, DEVICE)
    if (not isinstance(fingers, int) or isinstance(fingers, bool)
            or fingers < MIN_FINGERS or fingers > MAX_FINGERS):
        raise ValueError(f"fingers: {fingers!r} must be a whole number from {MIN_FINGERS} to {MAX_FINGERS}, "
                         "so that the replica can sit on the drivers' centroid")
    row = pattern(fingers)
    if row is None:
        raise ValueError(f"fingers: no row of {fingers} drivers and at most {MAX_INNER_DUMMIES} inner dummies "
                         "puts the replica on the drivers' centroid")
    return row


def columns(units):
    """Gate centres of units (w, l) placed left to right, outer strips UNIT_GAP apart."""
    xs = []
    for index, (_, l) in enumerate(units):
        if index == 0:
            xs.append(0.0)
        else:
            previous = units[index - 1][1]
            xs.append(tech.snap(xs[-1] + _units.strip(previous) + UNIT_GAP + _units.strip(l)))
    return xs


def second_stage(name, finger, fingers, l, w10, l10, w9, l9, kit="sky130A"):
    """Second-stage driver M6 with its replica M6R, the bias diode M10 and the
    zero-nulling device M9, all nfet_01v8 in one p-tap ring on vss.

    M6 is fingers single-finger units of finger/l with drains on out and gates
    on v1. M6R is one more unit of the same size in M6's row, placed on the
    drivers' centroid, diode-connected on the internal net s10. M10 (w10/l10,
    diode on g9, source on s10) and M9 (w9/l9, drain nc, gate g9, source v1)
    stand side by side in a second row. Every row has a dummy at each end.
    """
    row = check(finger, fingers, l, w10, l10, w9, l9, kit)
    script = Script()

    # driver row (A) above the bias row (B)
    kinds_a = ["d"] + list(row) + ["d"]
    units_b = [("d", w10, l10), ("M10", w10, l10), ("M9", w9, l9), ("d", w9, l9)]
    xs_a = columns([(finger, l)] * len(kinds_a))
    centre = (xs_a[0] + xs_a[-1]) / 2
    xs_b = columns([(w, length) for _, w, length in units_b])
    shift = centre - (xs_b[0] + xs_b[-1]) / 2
    xs_b = [tech.snap(x + shift) for x in xs_b]

    # track heights relative to each row's gate centre
    half_a = finger / 2
    half_b = max(w10, w9) / 2
    tracks_a = {"v1": half_a + GATE_TRACK, "out": -half_a - TRACK_PITCH,
                "s10": -half_a - 2 * TRACK_PITCH, "vss": -half_a - 3 * TRACK_PITCH}
    tracks_b = {"g9": half_b + GATE_TRACK, "s10": -half_b - TRACK_PITCH, "v1": -half_b - 2 * TRACK_PITCH,
                "nc": -half_b - 3 * TRACK_PITCH, "vss": -half_b - 4 * TRACK_PITCH}
    y_b = 0.0
    y_a = tech.snap(-tracks_a["vss"] + _ring.MIN_WIDTH / 2 + ROW_GAP + STUB_END + tracks_b["g9"])

    # array extent in met1 and diffusion
    left = min(xs_a[0] - _units.reach(l), xs_b[0] - _units.reach(l10))
    right = max(xs_a[-1] + _units.reach(l), xs_b[-1] + _units.reach(l9))
    array = (left, y_b + tracks_b["vss"] - _ring.MIN_WIDTH / 2, right, y_a + tracks_a["v1"] + STUB_END)
    hole = tuple(tech.snap(value) for value in (array[0] - RING_CLEARANCE, array[1] - RING_CLEARANCE,
                                                 array[2] + RING_CLEARANCE, array[3] + RING_CLEARANCE))
    width = _ring.MIN_WIDTH
    ring = ptap_ring(f"{name}_ptap_ring", hole, width)
    bbox = ring.bbox
    strap_x = {net: tech.snap(centre + (index - (len(STRAPS) - 1) / 2) * STRAP_PITCH)
               for index, net in enumerate(STRAPS)}

    script.comment("units")
    script.make_device("finger", DEVICE, w=finger, l=l, nf=1, m=1, guard=0, topc=1, botc=0)
    script.make_device("bias", DEVICE, w=w10, l=l10, nf=1, m=1, guard=0, topc=1, botc=0)
    script.make_device("null", DEVICE, w=w9, l=l9, nf=1, m=1, guard=0, topc=1, botc=0)
    devices = []
    dummies = 0

    # driver row
    reached = {net: [] for net in tracks_a}
    for column, (kind, x) in enumerate(zip(kinds_a, xs_a)):
        instance = {"D": "m6", "R": "m6r", "d": "d"}[kind] + f"_a{column}"
        _units.place(script, DEVICE, "finger", instance, x, y_a)
        drain, source = x - _units.strip(l), x + _units.strip(l)
        if kind == "D":
            _units.gate_stub(script, DEVICE, x, y_a, finger, y_a + tracks_a["v1"])
            reached["v1"].append(x)
            _units.strip_stub(script, drain, y_a, finger, y_a + tracks_a["out"])
            reached["out"].append(drain)
            devices.append(netlist.Device(instance, DEVICE, "out", "v1", "vss", "vss", finger, l))
        elif kind == "R":
            _units.tie(script, DEVICE, x, y_a, finger, l, -1)
            _units.strip_stub(script, drain, y_a, finger, y_a + tracks_a["s10"])
            reached["s10"].append(drain)
            devices.append(netlist.Device(instance, DEVICE, "s10", "s10", "vss", "vss", finger, l))
        else:
            _units.tie(script, DEVICE, x, y_a, finger, l, -1)
            _units.strip_stub(script, drain, y_a, finger, y_a + tracks_a["vss"])
            _units.join_strips(script, x, l, y_a + tracks_a["vss"])
            devices.append(netlist.Device(instance, DEVICE, "vss", "vss", "vss", "vss", finger, l))
            dummies += 1
        _units.strip_stub(script, source, y_a, finger, y_a + tracks_a["vss"])

    script.comment("driver row tracks")
    for net in ("v1", "out", "s10"):
        _units.track(script, y_a + tracks_a[net], reached[net] + [strap_x[net]])
        script.via2(strap_x[net], y_a + tracks_a[net])

    # bias row
    reached = {net: [] for net in tracks_b}
    for column, ((kind, w, length), x) in enumerate(zip(units_b, xs_b)):
        variable = "bias" if column < 2 else "null"
        instance = f"{kind.lower()}_b{column}"
        _units.place(script, DEVICE, variable, instance, x, y_b)
        drain, source = x - _units.strip(length), x + _units.strip(length)
        if kind == "d":
            _units.tie(script, DEVICE, x, y_b, w, length, -1)
            for strip_x in (drain, source):
                _units.strip_stub(script, strip_x, y_b, w, y_b + tracks_b["vss"])
            _units.join_strips(script, x, length, y_b + tracks_b["vss"])
            devices.append(netlist.Device(instance, DEVICE, "vss", "vss", "vss", "vss", w, length))
            dummies += 1
            continue
        _units.gate_stub(script, DEVICE, x, y_b, w, y_b + tracks_b["g9"])
        reached["g9"].append(x)
        if kind == "M10":
            _units.tie(script, DEVICE, x, y_b, w, length, -1)
            _units.strip_stub(script, source, y_b, w, y_b + tracks_b["s10"])
            reached["s10"].append(source)
            devices.append(netlist.Device(instance, DEVICE, "g9", "g9", "s10", "vss", w, length))
        else:
            _units.strip_stub(script, drain, y_b, w, y_b + tracks_b["nc"])
            _units.strip_stub(script, source, y_b, w, y_b + tracks_b["v1"])
            reached["nc"].append(drain)
            reached["v1"].append(source)
            devices.append(netlist.Device(instance, DEVICE, "nc", "g9", "v1", "vss", w, length))

    script.comment("bias row tracks")
    for net in ("g9", "s10", "v1", "nc"):
        _units.track(script, y_b + tracks_b[net], reached[net] + [strap_x[net]])
        script.via2(strap_x[net], y_b + tracks_b[net])

    # A tap under each vss track keeps every diffusion within 15 um of a tap
    # (LU.2, LU.3), and the track runs out over the ring on both sides.
    ring_middle = (hole[0] - width / 2, hole[2] + width / 2)
    for y in (y_a + tracks_a["vss"], y_b + tracks_b["vss"]):
        script.comment("vss track and tap strip")
        script.paint("met2", (ring_middle[0] - 0.2, y - TRACK / 2, ring_middle[1] + 0.2, y + TRACK / 2))
        for ring_x in ring_middle:
            script.via1(ring_x, y)
        strip = (array[0], y - width / 2, array[2], y + width / 2)
        script.paint("ptap", strip)
        script.paint("li", strip)
        script.paint("met1", strip)
        cut = (strip[0] + _ring.CORNER_GAP, y - _ring.CONTACT / 2, strip[2] - _ring.CORNER_GAP, y + _ring.CONTACT / 2)
        for square in _ring.cuts(cut):
            script.paint("ptap_contact", square)
            script.paint("mcon", square)

    script.comment("met3 straps to the pins")
    ports = []
    pad = tech.RULES["via2.1a"] / 2 + tech.RULES["via2.5"]
    spans = {
        "v1": (y_b + tracks_b["v1"], bbox[3]),
        "out": (bbox[1], y_a + tracks_a["out"]),
        "nc": (bbox[1], y_b + tracks_b["nc"]),
        "g9": (bbox[1], y_b + tracks_b["g9"]),
        "s10": (y_b + tracks_b["s10"], y_a + tracks_a["s10"]),
    }
    for net, (low, high) in spans.items():
        x = strap_x[net]
        script.paint("met3", (x - STRAP / 2, low - (pad if low > bbox[1] else 0),
                              x + STRAP / 2, high + (pad if high < bbox[3] else 0)))
        if net == "v1":
            ports.append(Port(net, "met3", (x - STRAP / 2, bbox[3] - PIN, x + STRAP / 2, bbox[3])))
        elif net != "s10":
            ports.append(Port(net, "met3", (x - STRAP / 2, bbox[1], x + STRAP / 2, bbox[1] + PIN)))

    script.comment("ring")
    script.place_cell(ring.name, "ptap_ring")
    vss_pin = _ring.corner_pin(hole, width)
    script.paint("met1", vss_pin)
    ports.append(Port("vss", "met1", vss_pin))

    # The internal net s10 carries a plain label, which the geometry check
    # follows to the replica's gate.
    script.comment("labels")
    middle = tech.snap((spans["s10"][0] + spans["s10"][1]) / 2)
    script.label("s10", "met3", (strap_x["s10"] - STRAP / 2, middle - LABEL / 2,
                                 strap_x["s10"] + STRAP / 2, middle + LABEL / 2))
    script.pins(ports, PORTS)

    title = (f"{name}: second stage, {fingers} x {netlist.fmt(finger)}/{netlist.fmt(l)} driver with its replica "
             f"on the drivers' centroid, bias {netlist.fmt(w10)}/{netlist.fmt(l10)}, "
             f"nulling {netlist.fmt(w9)}/{netlist.fmt(l9)}")
    return Cell(
        name=name,
        tcl=script,
        netlist=netlist.subckt(name, PORTS, devices, title=title),
        ports=ports,
        bbox=bbox,
        subcells=[ring],
        rings=[Ring("ptap_ring", "ptap", "nfet_gates", label="vss")],
        pairs=[Pair("replica", DEVICE, "v1", "s10")],
        dummies=dummies,
    )
