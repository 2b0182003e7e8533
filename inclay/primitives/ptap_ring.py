# P-tap guard ring
from . import _ring


def ptap_ring(name, hole, width=_ring.MIN_WIDTH):
    """Closed ring of substrate tap around hole (x0, y0, x1, y1)."""
    return _ring.draw(name, hole, width, "ptap", "ptap_contact")
