# Cells that the library builds and signs off
from .primitives.beta_core import beta_core
from .primitives.common_centroid_pair import common_centroid_pair
from .primitives.inverter_startup import inverter_startup
from .primitives.mim_array import mim_array
from .primitives.pnp_array import pnp_array
from .primitives.ratioed_mirror import ratioed_mirror
from .primitives.resistor_array import Member, matched_resistor_array, resistor_array
from .primitives.ring_cells import single_ring, wired_rings
from .primitives.second_stage import second_stage
from .primitives.startup import startup


def ota_input_pair():
    """M1 and M2 of the CTIA amplifier, first cut: 500/1 per side."""
    return common_centroid_pair("ota_input_pair", w=500, l=1, rows=4, units=8)


def ota_input_pair_short():
    """The same pair at the least channel length and the same W/L, 75/0.15 per side."""
    return common_centroid_pair("ota_input_pair_short", w=75, l=0.15, rows=6, units=4)


def ota_cc():
    """Cc of the CTIA amplifier: a column of 4 units of 18 x 18 um, top plates
    on nc and bottom plates on out, to fit the 34 um strip."""
    return mim_array("ota_cc", w=18, l=18, columns=1, rows=4)


def ota_r1_po():
    """R1a of the CTIA amplifier, 0.69 x 16.26 um of res_xhigh_po split into 3 units of 5.42 um in series,
    a fifth of R1 at tt."""
    return resistor_array("ota_r1_po", "sky130_fd_pr__res_xhigh_po_0p69", l=5.42, units=3)


def ota_r1_nd():
    """R1b of the CTIA amplifier, 1.0 x 1740 um of res_generic_nd split into 20 units of 87 um in series,
    four fifths of R1 at tt.
    The kit widens or narrows a diffusion strip by the transistors' active-area bias (sw_activecd, 22.5 nm
    a side at ss and ff), so a strip of the least width (0.42 um) reads 9 % low at ss and 11 % high at ff
    against tt; at 1 um it reads 4 % low and 5 % high."""
    return resistor_array("ota_r1_nd", "sky130_fd_pr__res_generic_nd", w=1.0, l=87, units=20)


def ota_load_mirror():
    """M3 (the diode on d1) and M4 (v1) of the CTIA amplifier, 37/16 each as 2 units of 18.5/16,
    in a column of 4 rows that fits the 34 um strip. Every unit has the same 18.5/2 end dummies
    on both sides, since a full 18.5/16 dummy at each end would make the cell 52 um wide."""
    return ratioed_mirror("ota_load_mirror", "sky130_fd_pr__nfet_01v8", w=18.5, l=16, nf=1,
                          reference=2, outputs=[("out", 2)], rows=4, dummy_length=2)


def ota_bias_mirror():
    """M44 (the diode on pb), M5 (tailc, 8 x 200/1), M7 (outc, 9 x 200/1), M33 (n1) and
    M12 (g9) of the CTIA amplifier. Each 200/1 device is drawn as 2 units of 100/1, so
    that every group has an even count and sits in point-symmetric pairs. The 40 units
    fill 5 rows of 8. M5 and M7 reach tail and out through ota_cascode."""
    return ratioed_mirror("ota_bias_mirror", "sky130_fd_pr__pfet_01v8", w=100, l=1, nf=2,
                          reference=2, outputs=[("tail", 16), ("out", 18), ("n1", 2), ("g9", 2)], rows=5)


def ota_beta_core():
    """M11 (the diode on n1) and M22 (pb, 4 units of 20/2 with their sources on nr) of the
    CTIA amplifier's beta multiplier, in one row with M11 at the centre, and M47 (pc, 2 units
    with their sources on vss), which draws 2 Iref through the cascodes' bias."""
    return beta_core("ota_beta_core", w=20, l=2, units=4, sink=("pc", 2))


def ota_cascode():
    """The cascodes of the CTIA amplifier's tail (16 units) and second-stage (18 units) current
    sources, with their bias diode M46 (4 units on pc, its source on pr), pfet 50/0.5 units in
    one common-centroid grid. M46 carries 2 Iref from M47 through Rc, so each cascode runs at
    M46's density and holds its mirror unit's drain Rc 2 Iref below vdd."""
    return ratioed_mirror("ota_cascode", "sky130_fd_pr__pfet_01v8", w=50, l=0.5, nf=2, reference=4,
                          outputs=[("tail", 16), ("out", 18)], rows=4, reference_net="pc",
                          output_source={"tail": "tailc", "out": "outc"}, reference_source="pr")


def ota_rc():
    """Rc of the CTIA amplifier's cascode bias, 0.69 x 165 um of res_xhigh_po in 6 units of 27.5 um in series."""
    return resistor_array("ota_rc", "sky130_fd_pr__res_xhigh_po_0p69", l=27.5, units=6)


def ota_second_stage():
    """M6 (34.2/1 as 9 fingers of 3.8/1) of the CTIA amplifier with its replica M6R (3.8/1) on
    the fingers' centroid, the diode M10 (9/1) and the zero-nulling device M9 (10/1)."""
    return second_stage("ota_second_stage", finger=3.8, fingers=9, l=1, w10=9, l10=1, w9=12, l9=1)


def ota_startup():
    """The start-up of the CTIA amplifier's reference: M21 (pfet 1/0.5), C21 (10 x 10 um MiM),
    M23 (0.42/8) and M24 (1/1)."""
    return startup("ota_startup", w21=1, l21=0.5, w23=0.42, l23=8, w24=1, l24=1, cap_w=10, cap_l=10)


def bandgap_pnp():
    """The bandgap's 1:8 pnp_05v5 pair: one device at the centre of eight, in a ring of 16 dummies."""
    return pnp_array("bandgap_pnp", dummies=True)


def bandgap_mirror():
    """MA, MB and MO of the bandgap, pfet 40/8 each as 4 units of 10/8 in one row between end dummies,
    their gates on g and their drains on da, db and do, every centroid on the row's centre."""
    a, b, o = "da", "db", "do"
    return ratioed_mirror("bandgap_mirror", "sky130_fd_pr__pfet_01v8", w=10, l=8, nf=1, reference=4,
                          outputs=[(b, 4), (o, 4)], rows=1, reference_net="g", reference_drain=a,
                          order=[[a, b, o, o, b, a, a, b, o, o, b, a]])


def bandgap_ca():
    """CA of the bandgap, from node A to vss: 30 x 30 um of MiM as a column of 4 units of 15 x 15 um,
    which fits the 34 um strip where a 2 x 2 grid of the same units is 35.6 um wide."""
    return mim_array("bandgap_ca", w=15, l=15, columns=1, rows=4)


def bandgap_ct():
    """CTA and CTB of the bandgap, each across the upper part of one R2 string: 18 x 18 um of MiM
    as 2 x 2 units of 9 x 9 um. The two are the same capacitor, so the bandgap places this cell twice."""
    return mim_array("bandgap_ct", w=9, l=9, columns=2, rows=2)


def bandgap_startup():
    """The bandgap's start-up: MSU (pfet 0.42/20) and MSD (nfet 1/1), the inverter on vref, and MSP
    (nfet 0.42/4), which pulls the mirror's gate line low while vref is low."""
    return inverter_startup("bandgap_startup", wp=0.42, lp=20, wn=1, ln=1, wd=0.42, ld=4)


# The bandgap's resistors, one letter a unit from the top row down: R1 (1), R2a (A), R2b (B), R3 (3),
# R4a (X), R4b (Y) and spare dummies (.). The lower five rows are the upper five turned through
# 180 degrees, which centres every resistor's units outside the middle row. In the middle row R1
# sits on the centre, and R3's thirteen units and the three spares each sum to zero offset there,
# which the odd row length allows.
BANDGAP_UPPER = (
    ".AAAAAAABBBBBBB33333.",
    "AAAAABBBBB33333XXXYYY",
    "AAAAABBBBB33333XXXYYY",
    "AAAAAAABBBBB333XXXYYY",
    "AAAAABBBBBBB333XXXYYY",
)
BANDGAP_MIDDLE = ".333333311111.333.333"
BANDGAP_PATTERN = (*BANDGAP_UPPER, BANDGAP_MIDDLE, *(row[::-1] for row in reversed(BANDGAP_UPPER)))
BANDGAP_MEMBERS = (
    Member("r1", "1", 5),
    Member("r2a", "A", 58, taps=(28,)),
    Member("r2b", "B", 58, taps=(28,)),
    Member("r3", "3", 55),
    Member("r4a", "X", 24),
    Member("r4b", "Y", 24),
)


def bandgap_resistors():
    """R1 (5 units), R2a and R2b (58 each, tapped 28 units above b), R3 (55), R4a and R4b (24 each)
    of the bandgap, 0.69 x 21 um units of res_xhigh_po interleaved in 11 rows of 21."""
    return matched_resistor_array("bandgap_resistors", "sky130_fd_pr__res_xhigh_po_0p69", l=21,
                                  members=BANDGAP_MEMBERS, pattern=BANDGAP_PATTERN)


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
    "ota_beta_core": ota_beta_core,
    "ota_second_stage": ota_second_stage,
    "ota_startup": ota_startup,
    "ota_cascode": ota_cascode,
    "ota_rc": ota_rc,
    "bandgap_pnp": bandgap_pnp,
    "bandgap_mirror": bandgap_mirror,
    "bandgap_ca": bandgap_ca,
    "bandgap_ct": bandgap_ct,
    "bandgap_startup": bandgap_startup,
    "bandgap_resistors": bandgap_resistors,
    "ring_ptap": ring_ptap,
    "ring_nwell": ring_nwell,
    "rings_wired": rings_wired,
}


# The CTIA amplifier's instances in the order of its schematic: instance, cell and the net on each pin.
# The schematic writer and the block both read this table.
AMPLIFIER = [
    ("xstart", "ota_startup", {"n1": "n1", "pb": "pb", "vdd": "vdd", "vss": "vss"}),
    ("xcore", "ota_beta_core", {"n1": "n1", "pb": "pb", "pc": "pc", "nr": "nr", "vss": "vss"}),
    ("xrc", "ota_rc", {"a": "vdd", **{f"t{index}": f"rc{index}" for index in range(1, 6)}, "b": "pr", "vss": "vss"}),
    ("xr1po", "ota_r1_po", {"a": "nr", "t1": "nr1", "t2": "nr2", "b": "nm", "vss": "vss"}),
    ("xr1nd", "ota_r1_nd", {"a": "nm", **{f"t{index}": f"nd{index}" for index in range(1, 20)}, "b": "vss", "vss": "vss"}),
    ("xbias", "ota_bias_mirror", {"ref": "pb", "tail": "tailc", "out": "outc", "n1": "n1", "g9": "g9", "vdd": "vdd",
                                  "vss": "vss"}),
    ("xcasc", "ota_cascode", {"pc": "pc", "tail": "tail", "out": "out", "pr": "pr", "tailc": "tailc", "outc": "outc",
                              "vdd": "vdd", "vss": "vss"}),
    ("xpair", "ota_input_pair", {"ga": "inn", "gb": "inp", "da": "d1", "db": "v1", "tail": "tail", "vss": "vss"}),
    ("xload", "ota_load_mirror", {"ref": "d1", "out": "v1", "vss": "vss"}),
    ("xstage", "ota_second_stage", {"out": "out", "v1": "v1", "nc": "nc", "g9": "g9", "vss": "vss"}),
    ("xcc", "ota_cc", {"top": "nc", "bottom": "out", "vss": "vss"}),
]

# The cells that the CTIA amplifier places, in the order of its signoff configuration
AMPLIFIER_CELLS = ("ota_input_pair", "ota_load_mirror", "ota_bias_mirror", "ota_cascode", "ota_second_stage",
                   "ota_beta_core", "ota_startup", "ota_r1_po", "ota_r1_nd", "ota_rc", "ota_cc")


# The 1.2 V bandgap's instances in the order of its schematic: instance, cell and the net on each pin.
# QA is the single pnp on node A and QB the eight on ne, below R1. The amplifier holds the taps ta and
# tb equal and drives the mirror's gate line pg, and its + input is on the eight-pnp side.
BANDGAP = [
    ("xq", "bandgap_pnp", {"e1": "na", "e8": "ne", "b": "vss", "sub": "vss"}),
    ("xr", "bandgap_resistors", {"r1_a": "nb", "r1_b": "ne", "r2a_a": "na", "r2a_t": "ta", "r2a_b": "vss",
                                 "r2b_a": "nb", "r2b_t": "tb", "r2b_b": "vss", "r3_a": "vref", "r3_b": "vss",
                                 "r4a_a": "da", "r4a_b": "na", "r4b_a": "db", "r4b_b": "nb", "vss": "vss"}),
    ("xm", "bandgap_mirror", {"g": "pg", "da": "da", "db": "db", "do": "vref", "vdd": "vdd", "vss": "vss"}),
    ("xca", "bandgap_ca", {"top": "na", "bottom": "vss", "vss": "vss"}),
    ("xcta", "bandgap_ct", {"top": "ta", "bottom": "na", "vss": "vss"}),
    ("xctb", "bandgap_ct", {"top": "tb", "bottom": "nb", "vss": "vss"}),
    ("xsu", "bandgap_startup", {"vref": "vref", "gate": "pg", "pull": "st", "vdd": "vdd", "vss": "vss"}),
    ("xota", "ota", {"vdd": "vdd", "vss": "vss", "inp": "tb", "inn": "ta", "out": "pg"}),
]

# The cells that the bandgap places besides the amplifier
BANDGAP_CELLS = ("bandgap_pnp", "bandgap_resistors", "bandgap_mirror", "bandgap_ca", "bandgap_ct", "bandgap_startup")
