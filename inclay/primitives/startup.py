# Start-up of the bias reference
from .. import netlist, tech
from ..cell import Cell, Port, Ring
from ..magic import Script
from . import _ring, _units
from ._units import STUB_END, UNIT_GAP
from .common_centroid_pair import STRIP_HALF, STUB, TRACK
from .mim_array import DEVICE as MIM
from .mim_array import EAST, GEN_TOP_INSET, SHIFT, SIDE_MAX, SIDE_MIN, WEST
from .mim_array import Unit as Plates
from .nwell_ring import nwell_ring
from .ptap_ring import ptap_ring

PORTS = ["n1", "pb", "vdd", "vss"]
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

# Placement (um)
TRACK_PITCH = 0.6
GATE_TRACK = 1.0                 # gate track above the top of the diffusion
STRAP = 0.4                      # met3 strap width
STRAP_PITCH = 1.0
RING_CLEARANCE = 0.5
WELL_CLEARANCE = 0.5             # nfet met1 to the n-well edge, beyond difftap.9 for the diffusion
WELL_TO_PTAP = 0.5
CAP_CLEARANCE = 1.4              # met3 off the bottom plate to the capacitor (capm.11 is 1.34)
TAB = 1.0                        # met4 from the via3 down to the top plate
VIA_STEP = 0.3                   # via1 and via2 of the vdd drop, either side of the ring's middle
PIN = 1.0

# met3 straps over the nfets, from left to right
STRAPS = ["n1", "pb", "su"]

# Magic draws a via3 as the cut with its border (0.2 + 2 x 0.06 um). Both
# landings enclose that by 0.06 um, beyond via3.5 and m4.3.
VIA3_DRAWN = 0.32
VIA3_PAD = VIA3_DRAWN / 2 + 0.06


def via3(script, x, y):
    """Draw one via3 cut centred at (x, y) with its met3 and met4 landing.

    tech.MAGIC names no via3, so the contact is painted by its Magic name here.
    """
    script.paint("met3", (x - VIA3_PAD, y - VIA3_PAD, x + VIA3_PAD, y + VIA3_PAD))
    script.paint("met4", (x - VIA3_PAD, y - VIA3_PAD, x + VIA3_PAD, y + VIA3_PAD))
    half = VIA3_DRAWN / 2
    cut = (x - half, y - half, x + half, y + half)
    script.box(cut)
    script.lines.append("paint via3")
    script.ops.append(("paint", "via3", cut))


def check(w21, l21, w23, l23, w24, l24, cap_w, cap_l, kit):
    tech.check_kit(kit)
    for number, device, width, length in (("21", PFET, w21, l21), ("23", NFET, w23, l23), ("24", NFET, w24, l24)):
        _units.check_width(f"w{number}", width, device)
        _units.check_length(f"l{number}", length, device)
    for name, side in (("cap_w", cap_w), ("cap_l", cap_l)):
        if side < SIDE_MIN - 1e-9:
            raise ValueError(f"{name}: {side} um is under the generator's least side {SIDE_MIN} um")
        if side > SIDE_MAX + 1e-9:
            raise ValueError(f"{name}: {side} um is over the generator's largest side {SIDE_MAX} um")
        if not tech.on_grid(side / 2):
            raise ValueError(f"{name}: {side} um must be a multiple of {2 * tech.GRID} um so that the "
                             "capacitor's centre is on grid")


def startup(name, w21, l21, w23, l23, w24, l24, cap_w, cap_l, kit="sky130A"):
    """Start-up of the beta-multiplier reference.

    su is coupled to vdd by C21 (cap_w x cap_l of cap_mim_m3_1, top plate on
    su) and pulled up by the leakage of M21 (an off pfet w21/l21, gate and
    source on vdd). While su is high M24 (w24/l24) injects current from pb
    into n1, and once the reference runs M23 (w23/l23, gate on n1) holds su
    at vss. M21 sits in an n-well ring on vdd, and the whole cell in a p-tap
    ring on vss.
    """
    check(w21, l21, w23, l23, w24, l24, cap_w, cap_l, kit)
    script = Script()
    width = _ring.MIN_WIDTH
    margin = tech.RULES["difftap.10"]

    # track heights relative to the row's gate centres
    half = max(w21, w23, w24) / 2
    above = {"su": half + GATE_TRACK, "n1": half + GATE_TRACK + TRACK_PITCH}
    below = {"su": -half - TRACK_PITCH, "pb": -half - 2 * TRACK_PITCH, "n1": -half - 3 * TRACK_PITCH,
             "vss": -half - 4 * TRACK_PITCH}

    # M23 and M24 side by side, then M21 in its n-well ring
    x23 = 0.0
    x24 = tech.snap(_units.strip(l23) + UNIT_GAP + _units.strip(l24))
    well_left = x24 + _units.reach(l24) + WELL_CLEARANCE
    x21 = tech.snap(well_left + margin + width + RING_CLEARANCE + _units.reach(l21))
    pfet = (x21 - _units.reach(l21), below["su"] - STUB_END,
            x21 + _units.strip(l21) + STRIP_HALF, _units.poly_top(PFET, w21))
    nhole = tuple(tech.snap(value) for value in (pfet[0] - RING_CLEARANCE, pfet[1] - RING_CLEARANCE,
                                                  pfet[2] + RING_CLEARANCE, pfet[3] + RING_CLEARANCE))
    nring = nwell_ring(f"{name}_nwell_ring", nhole, width)
    well = (nhole[0] - width - margin, nhole[1] - width - margin, nhole[2] + width + margin, nhole[3] + width + margin)
    strap_x = {net: tech.snap(x23 + (index - 1) * STRAP_PITCH) for index, net in enumerate(STRAPS)}
    strap_x["vdd"] = tech.snap(nhole[2] + width / 2)

    # Put C21 below the row with its bottom plate under the vdd strap. The su
    # strap ends in a via3 far enough above the capacitor for capm.11.
    via3_y = below["vss"] - TRACK_PITCH
    cap_top = tech.snap(via3_y - VIA3_PAD - CAP_CLEARANCE)
    cap_x = tech.snap(strap_x["vdd"] + STRAP / 2 - cap_w / 2 - EAST)
    cap_y = tech.snap(cap_top - cap_l / 2)
    plate = (cap_x - cap_w / 2 - WEST, cap_y - cap_l / 2 - WEST, cap_x + cap_w / 2 + EAST, cap_y + cap_l / 2 + WEST)

    # p-tap ring around everything
    via2_pad = tech.RULES["via2.1a"] / 2 + tech.RULES["via2.5"]
    inner = (min(x23 - _units.reach(l23), strap_x["n1"] - STRAP / 2, plate[0]) - RING_CLEARANCE,
             plate[1] - RING_CLEARANCE,
             max(well[2] + WELL_TO_PTAP, plate[2] + RING_CLEARANCE),
             max(above["n1"] + STUB_END + RING_CLEARANCE, well[3] + WELL_TO_PTAP))
    phole = tuple(tech.snap(value) for value in inner)
    pring = ptap_ring(f"{name}_ptap_ring", phole, width)
    bbox = pring.bbox

    script.comment("units")
    script.make_device("m23", NFET, w=w23, l=l23, nf=1, m=1, guard=0, topc=1, botc=0)
    script.make_device("m24", NFET, w=w24, l=l24, nf=1, m=1, guard=0, topc=1, botc=0)
    script.make_device("m21", PFET, w=w21, l=l21, nf=1, m=1, guard=0, topc=1, botc=0)
    _units.place(script, NFET, "m23", "m23", x23, 0.0)
    _units.place(script, NFET, "m24", "m24", x24, 0.0)
    _units.place(script, PFET, "m21", "m21", x21, 0.0)

    script.comment("M23 from su to vss, gate on n1")
    _units.gate_stub(script, NFET, x23, 0.0, w23, above["n1"])
    _units.strip_stub(script, x23 - _units.strip(l23), 0.0, w23, below["su"])
    _units.strip_stub(script, x23 + _units.strip(l23), 0.0, w23, below["vss"])

    script.comment("M24 from pb to n1, gate on su")
    _units.gate_stub(script, NFET, x24, 0.0, w24, above["su"])
    _units.strip_stub(script, x24 - _units.strip(l24), 0.0, w24, below["pb"])
    _units.strip_stub(script, x24 + _units.strip(l24), 0.0, w24, below["n1"])

    script.comment("M21 drain to su, gate and source up to the n-well ring")
    _units.tie(script, PFET, x21, 0.0, w21, l21, 1)
    script.paint("met1", (x21 - STUB / 2, _units.pad(PFET, 0.0, w21)[0], x21 + STUB / 2, nhole[3] + width / 2))
    _units.strip_stub(script, x21 - _units.strip(l21), 0.0, w21, below["su"])

    script.comment("tracks")
    ends = {
        ("su", "above"): [x24, strap_x["su"]],
        ("n1", "above"): [x23, strap_x["n1"]],
        ("su", "below"): [x23 - _units.strip(l23), x21 - _units.strip(l21), strap_x["su"]],
        ("pb", "below"): [x24 - _units.strip(l24), strap_x["pb"]],
        ("n1", "below"): [x24 + _units.strip(l24), strap_x["n1"]],
    }
    for (net, side), xs in ends.items():
        y = (above if side == "above" else below)[net]
        _units.track(script, y, xs)
        script.via2(strap_x[net], y)

    script.comment("vss track out over the p-tap ring")
    ring_left = phole[0] - width / 2
    source = x23 + _units.strip(l23)
    script.paint("met2", (ring_left - 0.2, below["vss"] - TRACK / 2, source + TRACK / 2 + _units.TRACK_OVERHANG,
                          below["vss"] + TRACK / 2))
    script.via1(ring_left, below["vss"])

    script.comment("vdd down from its strap to the n-well ring")
    middle = tech.snap((nhole[1] + nhole[3]) / 2)
    script.via1(strap_x["vdd"], middle + VIA_STEP)
    script.via2(strap_x["vdd"], middle - VIA_STEP)
    script.paint("met2", (strap_x["vdd"] - via2_pad, middle - VIA_STEP - via2_pad, strap_x["vdd"] + via2_pad,
                          middle + VIA_STEP + via2_pad))

    script.comment("C21, top plate on su")
    script.make_device("c21", MIM, w=cap_w, l=cap_l, nx=1, ny=1)
    script.place_device("c21", "c21", cap_x + SHIFT, cap_y)

    script.comment("su from its strap down to the top plate in met4")
    via3(script, strap_x["su"], via3_y)
    plate_left, plate_right = cap_x - cap_w / 2 + GEN_TOP_INSET, cap_x + cap_w / 2 - GEN_TOP_INSET
    tab = min(TAB, plate_right - plate_left)
    tab_x = min(max(strap_x["su"], plate_left + tab / 2), plate_right - tab / 2)
    script.paint("met4", (tab_x - tab / 2, cap_top - GEN_TOP_INSET - 0.2, tab_x + tab / 2, via3_y + VIA3_PAD))
    if abs(tab_x - strap_x["su"]) > 1e-9:
        script.paint("met4", (min(tab_x, strap_x["su"]) - VIA3_PAD, via3_y - VIA3_PAD,
                              max(tab_x, strap_x["su"]) + VIA3_PAD, via3_y + VIA3_PAD))

    script.comment("met3 straps to the pins")
    spans = {
        "n1": (below["n1"] - via2_pad, bbox[3]),
        "pb": (below["pb"] - via2_pad, bbox[3]),
        "su": (via3_y, above["su"] + via2_pad),
        "vdd": (plate[3] - WEST, bbox[3]),
    }
    ports = []
    for net, (low, high) in spans.items():
        x = strap_x[net]
        script.paint("met3", (x - STRAP / 2, low, x + STRAP / 2, high))
        if net != "su":
            ports.append(Port(net, "met3", (x - STRAP / 2, bbox[3] - PIN, x + STRAP / 2, bbox[3])))

    script.comment("rings")
    script.place_cell(nring.name, "nwell_ring")
    script.place_cell(pring.name, "ptap_ring")
    vss_pin = _ring.corner_pin(phole, width)
    script.paint("met1", vss_pin)
    ports.append(Port("vss", "met1", vss_pin))

    script.comment("pins")
    script.pins(ports, PORTS)

    devices = [
        netlist.Device("m21", PFET, "su", "vdd", "vdd", "vdd", w21, l21),
        Plates("c21", "su", "vdd", cap_w, cap_l),
        netlist.Device("m23", NFET, "su", "n1", "vss", "vss", w23, l23),
        netlist.Device("m24", NFET, "pb", "su", "n1", "vss", w24, l24),
    ]
    title = (f"{name}: start-up, M21 {netlist.fmt(w21)}/{netlist.fmt(l21)}, C21 {netlist.fmt(cap_w)} x "
             f"{netlist.fmt(cap_l)} um, M23 {netlist.fmt(w23)}/{netlist.fmt(l23)}, M24 {netlist.fmt(w24)}/{netlist.fmt(l24)}")
    return Cell(
        name=name,
        tcl=script,
        netlist=netlist.subckt(name, PORTS, devices, title=title),
        ports=ports,
        bbox=bbox,
        subcells=[nring, pring],
        rings=[Ring("nwell_ring", "ntap", "pfet_gates", label="vdd"),
               Ring("ptap_ring", "ptap", "nfet_gates", label="vss"),
               Ring("ptap_ring_nwell", "ptap", "nwell", label="vss"),
               Ring("ptap_ring_mim", "ptap", "mim_caps", label="vss")],
    )
