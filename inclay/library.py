# Cells that the library builds and signs off
from .primitives.common_centroid_pair import common_centroid_pair
from .primitives.mim_array import mim_array
from .primitives.pnp_array import pnp_array
from .primitives.ratioed_mirror import ratioed_mirror
from .primitives.resistor_array import resistor_array
from .primitives.ring_cells import single_ring, wired_rings


def ota_input_pair():
    """M1 and M2 of the CTIA amplifier, first cut: 500/1 per side."""
    return common_centroid_pair("ota_input_pair", w=500, l=1, rows=4, units=8)


def ota_input_pair_short():
    """The same pair at the least channel length and the same W/L, 75/0.15 per side."""
    return common_centroid_pair("ota_input_pair_short", w=75, l=0.15, rows=6, units=4)


def ota_cc():
    """Cc of the CTIA amplifier: 4 units of 18 x 18 um, top plates on nc and
    bottom plates on out. Every unit of a 2 x 2 array is a corner unit, so the
    units see the same surroundings without a ring of dummies."""
    return mim_array("ota_cc", w=18, l=18, columns=2, rows=2)


def ota_r1_po():
    """R1a of the CTIA amplifier, 0.69 x 30 um of res_xhigh_po split into 3 units of 10 um in series."""
    return resistor_array("ota_r1_po", "sky130_fd_pr__res_xhigh_po_0p69", l=10, units=3)


def ota_r1_nd():
    """R1b of the CTIA amplifier, 0.42 x 590 um of res_generic_nd split into 10 units of 59 um in series."""
    return resistor_array("ota_r1_nd", "sky130_fd_pr__res_generic_nd", w=0.42, l=59, units=10)


def ota_load_mirror():
    """M3 (the diode on d1) and M4 (v1) of the CTIA amplifier, 37/16 each as 2 units of 18.5/16."""
    return ratioed_mirror("ota_load_mirror", "sky130_fd_pr__nfet_01v8", w=18.5, l=16, nf=1,
                          reference=2, outputs=[("out", 2)], rows=2)


def ota_bias_mirror():
    """M44 (the diode on pb), M5 (tail, 6 x 200/1) and M7 (out, 9 x 200/1) of the CTIA
    amplifier. Each 200/1 device is drawn as 2 units of 100/1, so that every group
    has an even count and sits in point-symmetric pairs."""
    return ratioed_mirror("ota_bias_mirror", "sky130_fd_pr__pfet_01v8", w=100, l=1, nf=2,
                          reference=2, outputs=[("tail", 12), ("out", 18)], rows=4)


def bandgap_pnp():
    """The bandgap's 1:8 pnp_05v5 pair: one device at the centre of eight, in a ring of 16 dummies."""
    return pnp_array("bandgap_pnp", dummies=True)


def ring_ptap():
    """A p-tap ring around a 10 x 10 um hole."""
    return single_ring("ring_ptap", "ptap", (0, 0, 10, 10))


def ring_nwell():
    """An n-well ring around a 10 x 10 um hole."""
    return single_ring("ring_nwell", "ntap", (0, 0, 10, 10))


def rings_wired():
    """An n-well ring around a 6 x 6 um hole inside a p-tap ring, each wired to its pin."""
    return wired_rings("rings_wired", (0, 0, 6, 6))


CELLS = {
    "ota_input_pair": ota_input_pair,
    "ota_input_pair_short": ota_input_pair_short,
    "ota_cc": ota_cc,
    "ota_r1_po": ota_r1_po,
    "ota_r1_nd": ota_r1_nd,
    "ota_load_mirror": ota_load_mirror,
    "ota_bias_mirror": ota_bias_mirror,
    "bandgap_pnp": bandgap_pnp,
    "ring_ptap": ring_ptap,
    "ring_nwell": ring_nwell,
    "rings_wired": rings_wired,
}
