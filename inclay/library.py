# Cells that the library builds and signs off
from .primitives.common_centroid_pair import common_centroid_pair


def ota_input_pair():
    """M1 and M2 of the CTIA amplifier, first cut: 500/1 per side."""
    return common_centroid_pair("ota_input_pair", w=500, l=1, rows=4, units=8)


CELLS = {
    "ota_input_pair": ota_input_pair,
}
