# Tap ring drawing shared by the n-well and p-tap rings
import math

from .. import netlist, tech
from ..cell import Cell, Port
from ..magic import Script

# A ring is one tap contact wide, with li and met1 over it enclosing the
# contact by li.5 on both sides.
CONTACT = tech.RULES["licon.1"]
MIN_WIDTH = tech.snap(CONTACT + 2 * tech.RULES["li.5"])
CORNER_GAP = 0.2


def bands(hole, width, inset=0.0, reach=None):
    """Four rectangles of a ring band around hole, starting inset from it.

    By default the sides meet at the corners. A contact band instead stops
    at reach (negative: inside the hole's extent), which keeps the contact
    rows of two sides apart by licon.2 and lets the tap enclose each row's
    end by licon.7.
    """
    x0, y0, x1, y1 = hole
    a, b = inset, inset + width
    if reach is None:
        top, side = b, a
    else:
        top, side = reach, reach
    return [
        (x0 - top, y1 + a, x1 + top, y1 + b),
        (x0 - top, y0 - b, x1 + top, y0 - a),
        (x0 - b, y0 - side, x0 - a, y1 + side),
        (x1 + a, y0 - side, x1 + b, y1 + side),
    ]


# Contacts stand at most PITCH apart along a ring's or a tap strip's middle
# instead of in a full row, under whole tap, li and met1 bands. A ring carries
# only its cell's leakage, so a contact every 2 um holds it at its supply as a
# full row does, and a block's RC extraction no longer meshes every contact of
# every ring into the supplies (see the amplifier's page, Bench cost).
PITCH = 2.0


def cuts(band):
    """Contact squares at most PITCH apart along a band one contact wide, from end to end."""
    x0, y0, x1, y1 = band
    along_x = (x1 - x0) >= (y1 - y0)
    start, length = (x0, x1 - x0) if along_x else (y0, y1 - y0)
    across = (y1 - y0) if along_x else (x1 - x0)
    if abs(across - CONTACT) > 1e-9:
        raise ValueError(f"band {band} is not one contact ({CONTACT} um) wide")
    gaps = math.ceil((length - CONTACT) / PITCH - 1e-9)
    step = (length - CONTACT) / gaps if gaps else 0.0
    squares = []
    for i in range(gaps + 1):
        a = tech.snap(start + i * step) if i < gaps else tech.snap(start + length - CONTACT)
        squares.append((a, y0, a + CONTACT, y1) if along_x else (x0, a, x1, a + CONTACT))
    return squares


def check(name, hole, width):
    x0, y0, x1, y1 = hole
    if width < MIN_WIDTH - 1e-9:
        raise ValueError(f"{name}: width {width} um is narrower than one tap contact ({MIN_WIDTH} um)")
    for value in (*hole, width):
        if not tech.on_grid(value):
            raise ValueError(f"{name}: {value} um is off the {tech.GRID} um grid")
    least = tech.snap(2 * CORNER_GAP + CONTACT)
    if x1 - x0 < least - 1e-9 or y1 - y0 < least - 1e-9:
        raise ValueError(f"{name}: hole {hole} is smaller than {least} um across, too small for a contact row on each side")


def draw(name, hole, width, tap, contact, well=None):
    check(name, hole, width)
    script = Script()
    x0, y0, x1, y1 = hole
    outer = (x0 - width, y0 - width, x1 + width, y1 + width)

    # well under the ring and its hole
    if well:
        margin = tech.RULES["difftap.10"]
        script.paint(well, (outer[0] - margin, outer[1] - margin, outer[2] + margin, outer[3] + margin))

    # tap, li and met1 bands
    for band in bands(hole, width):
        script.paint(tap, band)
        script.paint("li", band)
        script.paint("met1", band)

    # contact and mcon bands along the middle of the ring
    edge = (width - CONTACT) / 2
    for band in bands(hole, CONTACT, edge, reach=-CORNER_GAP):
        for cut in cuts(band):
            script.paint(contact, cut)
            script.paint("mcon", cut)

    top = bands(hole, width)[0]
    ports = [Port("ring", "met1", top)]
    text = netlist.subckt(name, ["ring"], [])
    implant = tech.RULES["psd.5b"]
    bbox = (outer[0] - implant, outer[1] - implant, outer[2] + implant, outer[3] + implant)
    return Cell(name=name, tcl=script, netlist=text, ports=ports, bbox=bbox)


def corner_pin(hole, width):
    """A 1 um met1 pin on the top left corner of a ring of width around hole."""
    left, top = hole[0] - width, hole[3] + width
    return (left, top - width, left + 1.0, top)
