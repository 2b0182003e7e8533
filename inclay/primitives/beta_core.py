# Beta-multiplier core
from .ratioed_mirror import ratioed_mirror

NFET = "sky130_fd_pr__nfet_01v8"


def beta_core(name, w, l, units, kit="sky130A"):
    """The nfet pair of a beta multiplier: a diode of one w/l unit on n1 with
    its source on vss, at the centre of one row of `units` equal units that
    mirror it into pb with their sources on nr. Ports: n1, pb, nr, vss.
    """
    if not isinstance(units, int) or isinstance(units, bool) or units < 2 or units % 2:
        raise ValueError(f"units: {units!r} must be even and at least 2, so that the units pair about the diode")
    return ratioed_mirror(name, NFET, w=w, l=l, nf=1, reference=1, outputs=[("pb", units)], rows=1, kit=kit,
                          reference_net="n1", output_source="nr")
