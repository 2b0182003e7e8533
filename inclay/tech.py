# SKY130 technology values

KIT = "sky130A"
KITS = ("sky130A",)

# manufacturing grid (x.1b), um
GRID = 0.005

# GDS layers as (layer, datatype)
GDS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "psdm": (94, 20),
    "nsdm": (93, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "li_label": (67, 5),
    "li_pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "via1": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "met3_pin": (70, 16),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4_label": (71, 5),
    "met4_pin": (71, 16),
    "capm": (89, 44),
    "poly_res": (66, 13),
    "diff_res": (65, 13),
}

# Magic paint types
MAGIC = {
    "nwell": "nwell",
    "ntap": "nsubdiff",
    "ntap_contact": "nsubdiffcont",
    "ptap": "psubdiff",
    "ptap_contact": "psubdiffcont",
    "li": "locali",
    "mcon": "viali",
    "met1": "metal1",
    "via1": "via1",
    "met2": "metal2",
    "via2": "via2",
    "met3": "metal3",
    "via3": "via3",
    "met4": "metal4",
}

# MOSFETs that the library draws, with their least drawn W and L (um)
MOSFETS = {
    "sky130_fd_pr__pfet_01v8": {"well": "nwell", "w_min": 0.42, "l_min": 0.15},
    "sky130_fd_pr__nfet_01v8": {"well": "pwell", "w_min": 0.42, "l_min": 0.15},
}

# Bipolar devices whose emitters the geometry check finds as p+ diffusion in the n-well base
PNPS = ("sky130_fd_pr__pnp_05v5_W3p40L3p40",)

# Largest unit that one gencell call draws, chosen to keep a finger inside the
# kit's widest model bin (wmax = 100 um).
W_UNIT_MAX = 100.0

# Rule values (um), keyed by the rule names of the kit's periphery rules
RULES = {
    "poly.1a": 0.15,      # poly width (least channel length)
    "difftap.2": 0.42,    # diffusion width of a transistor (least channel width)
    "difftap.1": 0.15,    # tap width
    "difftap.3": 0.27,    # diff or tap to diff or tap spacing
    "difftap.8": 0.18,    # nwell enclosure of p+ diffusion
    "difftap.9": 0.34,    # n+ diffusion to nwell spacing
    "difftap.10": 0.18,   # nwell enclosure of n+ tap
    "difftap.11": 0.13,   # p+ tap to nwell spacing
    "psd.5b": 0.125,      # implant enclosure of tap, which Magic adds to every tap
    "nwell.1": 0.84,      # nwell width
    "nwell.2a": 1.27,     # nwell spacing
    "licon.1": 0.17,      # licon size
    "licon.7": 0.12,      # tap enclosure of licon, one direction
    "li.1": 0.17,         # li width
    "li.3": 0.17,         # li spacing
    "li.5": 0.08,         # li enclosure of licon, one direction
    "ct.1_a": 0.17,       # mcon size
    "ct.2": 0.19,         # mcon spacing
    "m1.1": 0.14,         # met1 width
    "m1.2": 0.14,         # met1 spacing
    "m1.4": 0.03,         # met1 enclosure of mcon
    "m1.5": 0.06,         # met1 enclosure of mcon, two adjacent edges
    "via.1a": 0.15,       # via1 size
    "via.2": 0.17,        # via1 spacing
    "via.4a": 0.055,      # met1 enclosure of via1
    "via.5a": 0.085,      # met1 enclosure of via1, two adjacent edges
    "m2.1": 0.14,         # met2 width
    "m2.2": 0.14,         # met2 spacing
    "m2.4": 0.055,        # met2 enclosure of via1
    "m2.5": 0.085,        # met2 enclosure of via1, two adjacent edges
    "via2.1a": 0.20,      # via2 size
    "via2.2": 0.20,       # via2 spacing
    "via2.4": 0.04,       # met2 enclosure of via2
    "via2.5": 0.085,      # met3 enclosure of via2, two adjacent edges
    "m3.1": 0.30,         # met3 width
    "m3.2": 0.30,         # met3 spacing
    "m3.4": 0.065,        # met3 enclosure of via2
    "via3.1": 0.20,       # via3 size
    "via3.4": 0.06,       # met3 enclosure of via3
    "via3.5": 0.09,       # met3 enclosure of via3, one direction
    "m4.1": 0.30,         # met4 width
    "m4.2": 0.30,         # met4 spacing
    "m4.3": 0.065,        # met4 enclosure of via3
}

# Magic draws a via as its cut plus the lower metal's enclosure, so the
# painted square is larger than the cut.
VIA1_DRAWN = RULES["via.1a"] + 2 * RULES["via.4a"]     # 0.26
VIA2_DRAWN = RULES["via2.1a"] + 2 * RULES["via2.4"]    # 0.28
VIA3_DRAWN = RULES["via3.1"] + 2 * RULES["via3.4"]     # 0.32

# Gate-contact geometry of Magic's MOSFET generator (sky130A.tcl ruleset)
GEN_GATE_TO_POLYCONT = 0.32   # pfet_01v8 and nfet_01v8 override of 0.275
GEN_CONTACT = 0.17
GEN_POLY_SURROUND = 0.08
GEN_GATE_EXTENSION = 0.13
GEN_GATE_TO_DIFFCONT = 0.145


def snap(value):
    """Round a length in um to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 3)


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


def check_kit(kit):
    if kit not in KITS:
        raise ValueError(f"kit: {kit!r} is not on this machine; the library draws for {', '.join(KITS)}")
    return kit
