# Resistor bodies at the kit card's temperature coefficients
import re

# res_xhigh_po body (model resbody in the kit's sky130_fd_pr__res_xhigh_po):
# tc1 = -1.47e-3 - 5e-7 * sheet resistance, tc2 = 2.7e-6, tnom = 25 C.
# ngspice writes the body as an expression of v(t1, t2), so it never applies them.
XHIGH_TC1_BASE = -1.47e-3
XHIGH_TC1_PER_OHM = -5e-7
XHIGH_TC2 = 2.7e-6
XHIGH_TNOM = 25.0
XHIGH_SHEET = {"typ": 2000.0, "high": 2300.0, "low": 1700.0}

# The body length is the drawn length less this (leff in the same subcircuit)
XHIGH_LENGTH_CUT = 0.0592

# res_generic_nd body (model rndiff): tc1rsn and tc2rsn against tref = 30 C,
# which ngspice ignores in favour of its own 27 C.
ND_TC1 = 1.422e-3
ND_TC2 = 6.569e-7
ND_TREF = 30.0
NGSPICE_TNOM = 27.0

XHIGH = re.compile(r"sky130_fd_pr__res_xhigh_po(_\d+p\d+)?$")
ND = re.compile(r"sky130_fd_pr__res_generic_nd$")
LENGTH = re.compile(r"(?i)(?<=\s)l\s*=\s*(\S+)")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class CardError(ValueError):
    pass


def xhigh_factor(temp, res):
    """res_xhigh_po body at temp over its simulated value, for the corner's resistors."""
    if res not in XHIGH_SHEET:
        raise CardError(f"resistor corner {res!r} is not one of {', '.join(XHIGH_SHEET)}")
    tc1 = XHIGH_TC1_BASE + XHIGH_TC1_PER_OHM * XHIGH_SHEET[res]
    delta = temp - XHIGH_TNOM
    return 1 + tc1 * delta + XHIGH_TC2 * delta * delta


def nd_factor(temp):
    """res_generic_nd body against tref = 30 C over the same against ngspice's 27 C."""
    def body(reference):
        delta = temp - reference
        return 1 + ND_TC1 * delta + ND_TC2 * delta * delta
    return body(ND_TREF) / body(NGSPICE_TNOM)


def scale(text, temp, res):
    """The netlist with every resistor body at the card's coefficient, and the count of resistors changed.

    A res_xhigh_po's body length (l less 0.0592 um) is scaled by its factor, and a
    res_generic_nd's length by the ratio of its factors at 30 C and 27 C.
    """
    xhigh = xhigh_factor(temp, res)
    nd = nd_factor(temp)
    out, changed = [], 0
    logical = re.sub(r"\n\+", " ", text).split("\n")
    for line in logical:
        words = line.split()
        model = next((word for word in words[1:] if "=" not in word and word.lower().startswith("sky130_fd_pr__res")), "")
        if words and words[0][0] in "xXrR" and model:
            if XHIGH.match(model.lower()):
                line = _new_length(line, lambda length: XHIGH_LENGTH_CUT + xhigh * (length - XHIGH_LENGTH_CUT))
                changed += 1
            elif ND.match(model.lower()):
                line = _new_length(line, lambda length: nd * length)
                changed += 1
        out.append(line)
    return "\n".join(out), changed


def _new_length(line, rule):
    found = LENGTH.findall(line)
    if len(found) != 1:
        raise CardError(f"no single length l= on the resistor line: {line.strip()}")

    # The kit's models take plain numbers in um
    if not NUMBER.fullmatch(found[0]) or float(found[0]) <= XHIGH_LENGTH_CUT:
        raise CardError(f"resistor length {found[0]} is not a plain length in um: {line.strip()}")
    return LENGTH.sub(f"l={rule(float(found[0])):.6g}", line)
