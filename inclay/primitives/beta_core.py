# Beta-multiplier core
from .ratioed_mirror import ratioed_mirror

NFET = "sky130_fd_pr__nfet_01v8"


def beta_core(name, w, l, units, kit="sky130A", sink=None):
    """The nfet pair of a beta multiplier: a diode of one w/l unit on n1 with
    its source on vss, at the centre of one row of `units` equal units that
    mirror it into pb with their sources on nr. Ports: n1, pb, nr, vss.

    sink = (net, units) adds a plain mirror of the diode into net, its sources
    on vss, in the same row: a bias current that follows Iref. Ports: n1, pb,
    net, nr, vss.
    """
    if not isinstance(units, int) or isinstance(units, bool) or units < 2 or units % 2:
        raise ValueError(f"units: {units!r} must be even and at least 2, so that the units pair about the diode")
    outputs, sources = [("pb", units)], "nr"
    if sink is not None:
        net, count = sink
        if not isinstance(count, int) or isinstance(count, bool) or count < 2 or count % 2:
            raise ValueError(f"sink: {count!r} units must be even and at least 2, so that they pair about the diode")
        outputs.append((net, count))
        sources = {"pb": "nr", net: "vss"}
    return ratioed_mirror(name, NFET, w=w, l=l, nf=1, reference=1, outputs=outputs, rows=1, kit=kit,
                          reference_net="n1", output_source=sources)
