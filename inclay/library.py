# Cells that the library builds and signs off
from .primitives.common_centroid_pair import common_centroid_pair


def ota_input_pair():
    """M1 and M2 of the CTIA amplifier, first cut: 500/1 per side."""
    return common_centroid_pair("ota_input_pair", w=500, l=1, rows=4, units=8)


def ota_input_pair_short():
    """The same pair at the least channel length and the same W/L, 75/0.15 per side."""
    return common_centroid_pair("ota_input_pair_short", w=75, l=0.15, rows=6, units=4)


CELLS = {
    "ota_input_pair": ota_input_pair,
    "ota_input_pair_short": ota_input_pair_short,
}
