# Guard ring cells for the second writer
from .. import netlist, tech
from ..cell import Cell, Port, Ring
from ..magic import Script
from . import _ring
from .nwell_ring import nwell_ring
from .ptap_ring import ptap_ring

# n-well edge to the p-tap ring around it, and the wire out of the inner ring
WELL_TO_PTAP = 0.5
WIRE = 0.5
PIN = 1.0


def single_ring(name, kind, hole, width=_ring.MIN_WIDTH):
    """One ring with its met1 pin ring on the top left corner.

    The ring cell is placed in a top cell of its own, so that the label is
    drawn in the top cell as sign-off reads it.
    """
    draw = {"ptap": ptap_ring, "ntap": nwell_ring}[kind]
    ring = draw(f"{name}_ring", tuple(tech.snap(v) for v in hole), width)
    script = Script()
    script.comment("ring")
    script.place_cell(ring.name, "ring")
    pin = _ring.corner_pin(hole, width)
    ports = [Port("ring", "met1", pin)]
    script.comment("pins")
    script.pins(ports, ["ring"])
    text = netlist.subckt(name, ["ring"], [], title=f"{name}: {kind} ring around a {hole[2] - hole[0]:g} x {hole[3] - hole[1]:g} um hole")
    bbox = ring.bbox
    if kind == "ntap":
        margin = tech.RULES["difftap.10"]
        bbox = (hole[0] - width - margin, hole[1] - width - margin, hole[2] + width + margin, hole[3] + width + margin)
    return Cell(name=name, tcl=script, netlist=text, ports=ports, bbox=bbox, subcells=[ring],
                rings=[Ring("ring", kind, "hole", hole=list(hole), label="ring")])


def wired_rings(name, hole, width=_ring.MIN_WIDTH):
    """An n-well ring inside a p-tap ring, each wired out to its own pin.

    The n-well ring's wire leaves on met2 over the p-tap ring to the top
    edge (vdd); the p-tap ring carries its pin on its top left corner (vss).
    """
    hole = tuple(tech.snap(v) for v in hole)
    nring = nwell_ring(f"{name}_nwell_ring", hole, width)
    margin = tech.RULES["difftap.10"]
    well = (hole[0] - width - margin, hole[1] - width - margin, hole[2] + width + margin, hole[3] + width + margin)
    phole = tuple(tech.snap(v) for v in (well[0] - WELL_TO_PTAP, well[1] - WELL_TO_PTAP,
                                          well[2] + WELL_TO_PTAP, well[3] + WELL_TO_PTAP))
    pring = ptap_ring(f"{name}_ptap_ring", phole, width)
    bbox = pring.bbox
    script = Script()

    script.comment("rings")
    script.place_cell(nring.name, "nwell_ring")
    script.place_cell(pring.name, "ptap_ring")

    script.comment("vdd wire from the n-well ring to the top edge")
    x = tech.snap((hole[0] + hole[2]) / 2)
    ring_y = tech.snap(hole[3] + width / 2)
    script.via1(x, ring_y)
    script.paint("met2", (x - WIRE / 2, ring_y - WIRE / 2, x + WIRE / 2, bbox[3]))
    vdd_pin = (x - WIRE / 2, bbox[3] - PIN, x + WIRE / 2, bbox[3])

    script.comment("pins")
    vss_pin = _ring.corner_pin(phole, width)
    ports = [Port("vdd", "met2", vdd_pin), Port("vss", "met1", vss_pin)]
    script.pins(ports, ["vdd", "vss"])
    text = netlist.subckt(name, ["vdd", "vss"], [], title=f"{name}: n-well ring in a p-tap ring, wired to two pins")
    return Cell(name=name, tcl=script, netlist=text, ports=ports, bbox=bbox, subcells=[nring, pring],
                rings=[Ring("nwell_ring", "ntap", "hole", hole=list(hole), label="vdd"),
                       Ring("ptap_ring", "ptap", "nwell", label="vss")])
