# Single-finger MOSFET units and their stubs
from .. import tech
from .common_centroid_pair import STRIP_HALF, STUB, TRACK

# Gate to poly-contact centre in Magic's generator. The nfet_01v8 keeps the
# ruleset's 0.275 um, and only the pfet_01v8 overrides it.
GATE_TO_POLYCONT = {"sky130_fd_pr__nfet_01v8": 0.275, "sky130_fd_pr__pfet_01v8": 0.32}

# Diffusion beyond a strip's centre, the contact half width and its diffusion surround
DIFFUSION_BEYOND_STRIP = tech.GEN_CONTACT / 2 + 0.06
# met1 of the gate pad around its contact, above and below
PAD_HALF = tech.GEN_CONTACT / 2 + tech.RULES["m1.4"]
TRACK_OVERHANG = 0.2
UNIT_GAP = 0.6                   # outer strip to outer strip of neighbouring units
STUB_END = tech.VIA1_DRAWN / 2 + tech.RULES["via.5a"] - tech.RULES["via.4a"]


def check_width(name, width, device):
    """Refuse a unit width that the kit cannot draw or that leaves the diffusion off grid."""
    limits = tech.MOSFETS[device]
    if width < limits["w_min"] - 1e-9:
        raise ValueError(f"{name}: {width} um is under the least width {limits['w_min']} um (difftap.2)")
    if width > tech.W_UNIT_MAX + 1e-9:
        raise ValueError(f"{name}: {width} um is over the widest model bin {tech.W_UNIT_MAX} um")
    if not tech.on_grid(width / 2):
        raise ValueError(f"{name}: {width} um must be a multiple of {2 * tech.GRID} um so that the "
                         "diffusion is centred on grid")


def check_length(name, length, device):
    """Refuse a channel length under poly.1a or one that leaves the gate centre off grid."""
    limits = tech.MOSFETS[device]
    if length < limits["l_min"] - 1e-9:
        raise ValueError(f"{name}: {length} um is under the least channel length {limits['l_min']} um (poly.1a)")
    if not tech.on_grid(length / 2):
        raise ValueError(f"{name}: {length} um must be a multiple of {2 * tech.GRID} um so that the gate "
                         "centre is on grid")


def strip(l):
    """Distance from a unit's gate centre to the centre of each of its two strips.

    The generator puts the drain strip at minus this distance and the source
    strip at plus it.
    """
    return l / 2 + tech.GEN_GATE_TO_DIFFCONT


def reach(l):
    """Half width of a unit in met1, out to a via pad on either strip."""
    return strip(l) + STUB / 2


def poly_top(device, w):
    """Top of a unit's poly above its gate centre, with the gate contact on top."""
    return w / 2 + GATE_TO_POLYCONT[device] + tech.GEN_CONTACT / 2 + tech.GEN_POLY_SURROUND


def origin_offset(device):
    """Distance from a unit's gate centre up to the origin Magic gives it.

    The generator centres the device on its poly, which runs from the bottom
    gate extension to the top of the gate contact's poly.
    """
    return tech.snap((poly_top(device, 0) - tech.GEN_GATE_EXTENSION) / 2)


def pad(device, y, w):
    """Bottom and top of the generator's gate pad of a unit whose gate centre is at y."""
    centre = y + w / 2 + GATE_TO_POLYCONT[device]
    return (centre - PAD_HALF, centre + PAD_HALF)


def place(script, device, variable, instance, x, y):
    """Place a generated unit with its gate centre at (x, y)."""
    script.place_device(variable, instance, x, y + origin_offset(device))


def gate_stub(script, device, x, y, w, track_y):
    """Run the gate pad up to a met2 track."""
    script.paint("met1", (x - STUB / 2, pad(device, y, w)[0], x + STUB / 2, track_y + STUB_END))
    script.via1(x, track_y)


def strip_stub(script, x, y, w, track_y):
    """Run a strip down to a met2 track at the strip's own width."""
    script.paint("met1", (x - STRIP_HALF, track_y - STUB_END, x + STRIP_HALF, y - w / 2 + 0.1))
    script.via1(x, track_y)


def tie(script, device, x, y, w, l, side):
    """Join the gate pad to the drain strip (side -1) or the source strip (side 1).

    The met1 runs from the strip to the gate centre, clear of the other strip
    by m1.2 at any length.
    """
    at = side * strip(l)
    clear = 2 * strip(l) - STRIP_HALF - tech.RULES["m1.2"]
    low = max(min(0.0, at - STRIP_HALF), at - clear)
    high = min(max(0.0, at + STRIP_HALF), at + clear)
    script.paint("met1", (x + low, y + w / 2 - 0.1, x + high, pad(device, y, w)[1]))


def join_strips(script, x, l, track_y):
    """Join the via pads of both strips of one unit on one track, which at short
    lengths would otherwise stand closer than m1.2."""
    half = strip(l)
    script.paint("met1", (x - half, track_y - STUB_END, x + half, track_y + STUB_END))


def track(script, y, xs):
    """A met2 track at height y over the given x positions."""
    low, high = min(xs) - TRACK / 2 - TRACK_OVERHANG, max(xs) + TRACK / 2 + TRACK_OVERHANG
    script.paint("met2", (low, y - TRACK / 2, high, y + TRACK / 2))
