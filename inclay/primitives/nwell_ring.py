# N-well guard ring
from . import _ring


def nwell_ring(name, hole, width=_ring.MIN_WIDTH):
    """Closed ring of n-well tap around hole (x0, y0, x1, y1), in its own n-well."""
    return _ring.draw(name, hole, width, "ntap", "ntap_contact", well="nwell")
