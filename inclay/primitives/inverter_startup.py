# Inverter start-up of a current reference
from .. import netlist, tech
from ..cell import Cell, Port, Ring
from ..magic import Script
from . import _ring, _units
from ._units import STUB_END, UNIT_GAP
from .common_centroid_pair import STRIP_HALF
from .nwell_ring import nwell_ring
from .ptap_ring import ptap_ring

PORTS = ["vref", "gate", "pull", "vdd", "vss"]
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

# Placement (um)
TRACK_PITCH = 0.6
GATE_TRACK = 1.0                 # first gate track above the top of the diffusion
STRAP = 0.4                      # met3 strap width
STRAP_PITCH = 1.0
RING_CLEARANCE = 0.5
WELL_CLEARANCE = 0.5             # nfet met1 to the n-well edge, beyond difftap.9 for the diffusion
WELL_TO_PTAP = 0.5
VIA_STEP = 0.3                   # via1 and via2 of the vdd drop, either side of the ring's middle
PIN = 1.0

# met3 straps left of the nfets, from left to right; vdd drops onto the n-well ring
STRAPS = ["vref", "pull", "gate"]


def check(wp, lp, wn, ln, wd, ld, kit):
    tech.check_kit(kit)
    for suffix, device, width, length in (("p", PFET, wp, lp), ("n", NFET, wn, ln), ("d", NFET, wd, ld)):
        _units.check_width(f"w{suffix}", width, device)
        _units.check_length(f"l{suffix}", length, device)


def inverter_startup(name, wp, lp, wn, ln, wd, ld, kit="sky130A"):
    """Start-up of a reference whose output is vref and whose pfet mirror
    shares the gate line gate.

    MSU (pfet wp/lp) and MSD (nfet wn/ln) form an inverter on vref with its
    output on pull, and MSP (nfet wd/ld, gate on pull) pulls gate to vss
    while vref is below the inverter's trip point. The nfets stand in one
    row and MSU above them in an n-well ring on vdd, with everything inside
    a p-tap ring on vss.
    """
    check(wp, lp, wn, ln, wd, ld, kit)
    script = Script()
    width = _ring.MIN_WIDTH
    margin = tech.RULES["difftap.10"]
    via2_pad = tech.RULES["via2.1a"] / 2 + tech.RULES["via2.5"]

    # straps, then MSD and MSP to their right
    strap_x = {net: tech.snap(index * STRAP_PITCH) for index, net in enumerate(STRAPS)}
    xn = tech.snap(strap_x[STRAPS[-1]] + STRAP_PITCH / 2 + _units.reach(ln))
    xd = tech.snap(xn + _units.strip(ln) + UNIT_GAP + _units.strip(ld))

    # nfet tracks relative to the row's gate centres
    half = max(wn, wd) / 2
    above = {"vref": half + GATE_TRACK, "pull": half + GATE_TRACK + TRACK_PITCH}
    below = {"pull": -half - TRACK_PITCH, "gate": -half - 2 * TRACK_PITCH, "vss": -half - 3 * TRACK_PITCH}

    # MSU above the row in its n-well ring, its left end over the vref strap
    left = strap_x[STRAPS[0]] - STRAP / 2
    xp = tech.snap(left + _units.reach(lp))
    well_bottom = above["pull"] + STUB_END + WELL_CLEARANCE
    hole_bottom = tech.snap(well_bottom + margin + width)
    pull_p = tech.snap(hole_bottom + RING_CLEARANCE + STUB_END)
    yp = tech.snap(pull_p + TRACK_PITCH + wp / 2)
    vref_p = tech.snap(yp + wp / 2 + GATE_TRACK)
    # a short MSU still takes the ring past the straps, so that vdd drops right of them
    right = max(xp + _units.reach(lp), strap_x[STRAPS[-1]] + STRAP_PITCH)
    nhole = tuple(tech.snap(value) for value in (left - RING_CLEARANCE, hole_bottom, right + RING_CLEARANCE,
                                                  vref_p + STUB_END + RING_CLEARANCE))
    nring = nwell_ring(f"{name}_nwell_ring", nhole, width)
    well = (nhole[0] - width - margin, nhole[1] - width - margin, nhole[2] + width + margin, nhole[3] + width + margin)
    strap_x["vdd"] = tech.snap(nhole[2] + width / 2)

    # p-tap ring around everything
    inner = (min(well[0] - WELL_TO_PTAP, left - RING_CLEARANCE),
             below["vss"] - STUB_END - RING_CLEARANCE,
             max(well[2] + WELL_TO_PTAP, xd + _units.reach(ld) + RING_CLEARANCE),
             well[3] + WELL_TO_PTAP)
    phole = tuple(tech.snap(value) for value in inner)
    pring = ptap_ring(f"{name}_ptap_ring", phole, width)
    bbox = pring.bbox

    script.comment("units")
    script.make_device("msd", NFET, w=wn, l=ln, nf=1, m=1, guard=0, topc=1, botc=0)
    script.make_device("msp", NFET, w=wd, l=ld, nf=1, m=1, guard=0, topc=1, botc=0)
    script.make_device("msu", PFET, w=wp, l=lp, nf=1, m=1, guard=0, topc=1, botc=0)
    _units.place(script, NFET, "msd", "msd", xn, 0.0)
    _units.place(script, NFET, "msp", "msp", xd, 0.0)
    _units.place(script, PFET, "msu", "msu", xp, yp)

    script.comment("MSD from pull to vss, gate on vref")
    _units.gate_stub(script, NFET, xn, 0.0, wn, above["vref"])
    _units.strip_stub(script, xn - _units.strip(ln), 0.0, wn, below["pull"])
    _units.strip_stub(script, xn + _units.strip(ln), 0.0, wn, below["vss"])

    script.comment("MSP from gate to vss, gate on pull")
    _units.gate_stub(script, NFET, xd, 0.0, wd, above["pull"])
    _units.strip_stub(script, xd - _units.strip(ld), 0.0, wd, below["gate"])
    _units.strip_stub(script, xd + _units.strip(ld), 0.0, wd, below["vss"])

    script.comment("MSU from pull to vdd, gate on vref, source down to the n-well ring")
    _units.gate_stub(script, PFET, xp, yp, wp, vref_p)
    _units.strip_stub(script, xp - _units.strip(lp), yp, wp, pull_p)
    source = xp + _units.strip(lp)
    script.paint("met1", (source - STRIP_HALF, nhole[1] - width / 2, source + STRIP_HALF, yp - wp / 2 + 0.1))

    script.comment("tracks")
    ends = {
        ("vref", above["vref"]): [xn, strap_x["vref"]],
        ("pull", above["pull"]): [xd, strap_x["pull"]],
        ("pull", below["pull"]): [xn - _units.strip(ln), strap_x["pull"]],
        ("gate", below["gate"]): [xd - _units.strip(ld), strap_x["gate"]],
        ("vref", vref_p): [xp, strap_x["vref"]],
        ("pull", pull_p): [xp - _units.strip(lp), strap_x["pull"]],
    }
    for (net, y), xs in ends.items():
        _units.track(script, y, xs)
        script.via2(strap_x[net], y)

    script.comment("vss track out over the p-tap ring")
    ring_left = phole[0] - width / 2
    script.paint("met2", (ring_left - 0.2, below["vss"] - _units.TRACK / 2,
                          xd + _units.strip(ld) + _units.TRACK / 2 + _units.TRACK_OVERHANG,
                          below["vss"] + _units.TRACK / 2))
    script.via1(ring_left, below["vss"])

    script.comment("vdd down from its strap to the n-well ring")
    middle = tech.snap((nhole[1] + nhole[3]) / 2)
    script.via1(strap_x["vdd"], middle + VIA_STEP)
    script.via2(strap_x["vdd"], middle - VIA_STEP)
    script.paint("met2", (strap_x["vdd"] - via2_pad, middle - VIA_STEP - via2_pad, strap_x["vdd"] + via2_pad,
                          middle + VIA_STEP + via2_pad))

    script.comment("met3 straps to the pins")
    spans = {
        "vref": above["vref"] - via2_pad,
        "pull": below["pull"] - via2_pad,
        "gate": below["gate"] - via2_pad,
        "vdd": middle - VIA_STEP - via2_pad,
    }
    ports = []
    for net, low in spans.items():
        x = strap_x[net]
        script.paint("met3", (x - STRAP / 2, low, x + STRAP / 2, bbox[3]))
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
        netlist.Device("msu", PFET, "pull", "vref", "vdd", "vdd", wp, lp),
        netlist.Device("msd", NFET, "pull", "vref", "vss", "vss", wn, ln),
        netlist.Device("msp", NFET, "gate", "pull", "vss", "vss", wd, ld),
    ]
    title = (f"{name}: inverter start-up, MSU {netlist.fmt(wp)}/{netlist.fmt(lp)}, MSD {netlist.fmt(wn)}/"
             f"{netlist.fmt(ln)}, MSP {netlist.fmt(wd)}/{netlist.fmt(ld)}")
    return Cell(
        name=name,
        tcl=script,
        netlist=netlist.subckt(name, PORTS, devices, title=title),
        ports=ports,
        bbox=bbox,
        subcells=[nring, pring],
        rings=[Ring("nwell_ring", "ntap", "pfet_gates", label="vdd"),
               Ring("ptap_ring", "ptap", "nfet_gates", label="vss"),
               Ring("ptap_ring_nwell", "ptap", "nwell", label="vss")],
    )
