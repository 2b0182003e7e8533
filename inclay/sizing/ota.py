# CTIA amplifier sizing
import argparse
import cmath
import math
import os
import pathlib
import re
import sys
import tempfile
from dataclasses import dataclass

from .. import spice
from ..bench import BenchError, run_ngspice
from ..library import AMPLIFIER_CELLS
from .beta_multiplier import thermal_voltage

ROOT = pathlib.Path(__file__).resolve().parents[2]
SCHEMATIC = ROOT / "build" / "xschem" / "ota.spice"
NETLISTS = ROOT / "build" / "netlist"

# mu0 Cox of the kit's 1 to 2 um bins, from u0 and toxe of nshort_model.4 and
# pshort_model.4 (0.0337 m2/Vs at 4.148 nm, 9.79e-3 m2/Vs at 4.23 nm)
MU_COX = {"nfet": 280e-6, "pfet": 80e-6}

# Weak-inversion characteristic current, equation (5): I_D0 = mu Cox (W/L) VT^2 e^1.8
EMPIRICAL = math.exp(1.8)

# cap_mim_m3_1 at tt: sw_cap_mim_ca (F/um2) and sw_cap_mim_dw (um)
MIM_AREA = 2e-15
MIM_GROWTH = 0.15

# The plan's screen: each non-dominant pole at least this many times the unity-gain frequency
SCREEN = 2.5

QUANTITIES = ("id", "gm", "gds", "gmbs", "vds", "cgg", "cgs", "cgd", "cdg", "cdd", "cds", "cbg", "cbd", "cbs",
              "cgso", "cgdo", "capbd", "capbs")

# Nets that move in the loop; every other net is held at AC ground in the nodal model
SIGNAL_NETS = ("xdut.d1", "xdut.v1", "xdut.nc", "out", "xdut.tail")


class SizingError(ValueError):
    pass


@dataclass
class Target:
    """What the design steps start from, in SI units."""
    cl: float = 2e-12
    slew: float = 0.01e6
    vdd: float = 1.8
    temp: float = 27.0
    supply: float = 3.0e-6
    iref: float = 200e-9
    ugf: float = 500e3

    def __post_init__(self):
        for name in ("cl", "slew", "vdd", "supply", "iref", "ugf"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ValueError(f"{name}: {value!r} must be a positive number")
        if self.supply <= 2 * self.iref:
            raise ValueError(f"supply: {self.supply} A leaves nothing for the amplifier after 2 Iref = {2 * self.iref} A")
        thermal_voltage(self.temp)


def aspect_weak(current, kind, temp, overdrive=0.0, n=1.0):
    """W/L from equations (4) and (5) for a current at VGS - Vt = overdrive."""
    if kind not in MU_COX:
        raise ValueError(f"kind: {kind!r} is not one of {', '.join(MU_COX)}")
    if not current > 0:
        raise ValueError(f"current: {current} A must be positive")
    ut = thermal_voltage(temp)
    return current / (MU_COX[kind] * ut * ut * EMPIRICAL * math.exp(overdrive / (n * ut)))


def first_cut(target):
    """The low-noise OTA paper's design steps (Section II.E), in order."""
    ut = thermal_voltage(target.temp)
    cut = {}

    # Step 1: least Miller capacitance for 60 degrees
    cut["cc"] = 0.22 * target.cl

    # Step 2: bias current from the supply budget, less the reference's two branches
    cut["ibias"] = target.supply - 2 * target.iref

    # Step 3: first stage from the slew rate, second stage from the rest
    cut["i5"] = target.slew * cut["cc"]
    cut["i1"] = cut["i5"] / 2
    cut["i7"] = cut["ibias"] - cut["i5"]
    if cut["i7"] <= 0:
        raise SizingError(f"the slew rate needs {cut['i5']} A, more than the {cut['ibias']} A budget")

    # Steps 4 and 5: weak-inversion aspect ratios at VGS = Vt
    cut["s1"] = aspect_weak(cut["i1"], "pfet", target.temp)
    cut["s3"] = aspect_weak(cut["i1"], "nfet", target.temp)
    cut["s5"] = aspect_weak(cut["i5"], "pfet", target.temp)
    cut["gm1"] = cut["i1"] / ut

    # Step 6: output pole at 2.2 times the unity-gain frequency, equations (14) to (16)
    cut["gm6"] = 2.2 * cut["gm1"] * target.cl / cut["cc"]
    cut["gm4"] = cut["i1"] / ut
    cut["s6"] = cut["s3"] * cut["gm6"] / cut["gm4"]
    cut["s7"] = cut["s5"] * cut["i7"] / cut["i5"]

    # Step 8: Rz cancels the right-half-plane zero, equations (17) to (19) with M9's gate at vdd
    cut["rz"] = 1 / cut["gm6"]
    overdrive = target.vdd - 0.5
    cut["s9"] = 1 / (cut["rz"] * MU_COX["nfet"] * overdrive)
    cut["ugf"] = cut["gm1"] / (2 * math.pi * cut["cc"])
    return cut


def current_for_ugf(target, cc, n=1.3):
    """The pair current that a unity-gain frequency needs in weak inversion: gm1 = I1 / (n UT) = 2 pi f Cc."""
    return 2 * math.pi * target.ugf * cc * n * thermal_voltage(target.temp)


# Operating point of the drawn design

def cell_netlists(netlists=NETLISTS):
    """The netlists of every cell that the amplifier places, from the library's build."""
    texts = []
    for name in AMPLIFIER_CELLS:
        path = pathlib.Path(netlists) / f"{name}.spice"
        if not path.is_file():
            raise SizingError(f"no netlist at {path}; run 'make'")
        texts.append(path.read_text())
    return "\n".join(texts)


def resize(text, cell, drain, w, l):
    """A cell netlist with every unit of cell whose drain is drain set to w/l."""
    lines, inside, count = [], False, 0
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0].lower().startswith("x") and len(words) > 1 and words[1] == drain:
            line = re.sub(r"(?<=\s)w=\S+", f"w={w:g}", line)
            line = re.sub(r"(?<=\s)l=\S+", f"l={l:g}", line)
            count += 1
        lines.append(line)
    if not count:
        raise SizingError(f"no unit of {cell} has its drain on {drain}")
    return "\n".join(lines) + "\n"


def operating_point(schematic=SCHEMATIC, netlists=NETLISTS, folder=None, temp=27.0, vdd=1.8, vref=0.3, cl=2e-12,
                    cells=None):
    """Every MOSFET's operating point in unity feedback at tt, with the schematic's own sizes.

    cells replaces the cell netlists, for trying a size without editing the library.
    """
    if not pathlib.Path(schematic).is_file():
        raise SizingError(f"no netlist at {schematic}; run 'make'")
    root = os.environ.get("PDK_ROOT", "")
    library = pathlib.Path(root, "sky130A/libs.tech/combined/sky130.lib.spice")
    if not root or not library.is_file():
        raise SizingError(f"no sky130 model library under PDK_ROOT '{root}'")
    cells = (cells if cells is not None else cell_netlists(netlists)) + "\n" + pathlib.Path(schematic).read_text()
    top = [f"vdd vdd 0 {vdd}", f"vref inp 0 dc {vref} ac 1", "xdut vdd 0 inp out out ota", f"cl out 0 {cl}"]
    devices = spice.devices(cells + "\n" + "\n".join(top))
    lines = ["* ota operating point for sizing", f".lib {library} tt", f".temp {temp}", cells, *top, ".control", "op"]
    lines += ["print " + " ".join(device.vector(quantity) for quantity in QUANTITIES) for device in devices]
    lines += ["noise v(out) vref dec 10 1k 10k", "setplot noise1", "let en_1k_nv = inoise_spectrum[0]*1e9",
              "print en_1k_nv", ".endc", ".end"]

    with tempfile.TemporaryDirectory() as scratch:
        run_folder = pathlib.Path(folder or scratch)
        run_folder.mkdir(parents=True, exist_ok=True)
        deck = run_folder / "sizing.spice"
        deck.write_text("\n".join(lines) + "\n")
        try:
            output = run_ngspice(deck, run_folder)
        except BenchError as error:
            raise SizingError(str(error)) from None

    table = {}
    for device in devices:
        values = {}
        for quantity in QUANTITIES:
            match = re.search(re.escape(device.vector(quantity)) + r"\s*=\s*(\S+)", output, re.I)
            if not match:
                raise SizingError(f"ngspice printed no {quantity} for {device.name}")
            values[quantity] = float(match.group(1))
        values["nets"] = (device.drain, device.gate, device.source, device.body)
        table[device.name] = values
    match = re.search(r"^en_1k_nv\s*=\s*(\S+)", output, re.M)
    if not match:
        raise SizingError("ngspice printed no noise at 1 kHz")
    table["noise"] = {"en_1k_nv": float(match.group(1))}
    return table


# Small-signal model

@dataclass
class Model:
    """Hand-analysis quantities of the two-stage amplifier at one operating point."""
    gm1: float
    gm3: float
    gm6: float
    r1: float
    r2: float
    rz: float
    cc: float
    c1: float
    c2: float
    cm: float
    ct: float
    cin: float

    @property
    def gain(self):
        return self.gm1 * self.r1 * self.gm6 * self.r2

    @property
    def p1(self):
        return 1 / (2 * math.pi * self.r1 * (self.c1 + self.cc * (1 + self.gm6 * self.r2)))

    @property
    def p2(self):
        return self.gm6 * self.cc / (2 * math.pi * (self.c1 * self.c2 + self.cc * (self.c1 + self.c2)))

    @property
    def zero(self):
        """The left-half-plane zero of Rz and Cc (negative when it lies in the right half)."""
        return 1 / (2 * math.pi * self.cc * (self.rz - 1 / self.gm6))

    @property
    def p3(self):
        return 1 / (2 * math.pi * self.rz * self.c1)

    @property
    def mirror_pole(self):
        return self.gm3 / (2 * math.pi * self.cm)

    @property
    def tail_pole(self):
        return 2 * self.gm1 / (2 * math.pi * self.ct)

    @property
    def output_pole(self):
        """The plan's screen: gm6 over CL and the pair's gate in unity feedback."""
        return self.gm6 / (2 * math.pi * self.c2)

    @property
    def pair_ft(self):
        return self.gm1 / (2 * math.pi * self.cin)

    def loop(self, frequency):
        s = 2j * math.pi * frequency
        doublet = lambda pole: (1 + s / (2 * math.pi * 2 * pole)) / (1 + s / (2 * math.pi * pole))
        value = self.gain * (1 + s / (2 * math.pi * self.zero)) * doublet(self.mirror_pole) * doublet(self.tail_pole)
        return value / ((1 + s / (2 * math.pi * self.p1)) * (1 + s / (2 * math.pi * self.p2)) * (1 + s / (2 * math.pi * self.p3)))

    def crossover(self):
        """Unity-gain frequency and phase margin of the loop, by bisection on |T| = 1."""
        low, high = self.p1, 1e9
        if abs(self.loop(low)) < 1 or abs(self.loop(high)) > 1:
            raise SizingError("the loop gain does not cross 1 between the dominant pole and 1 GHz")
        for _ in range(200):
            middle = math.sqrt(low * high)
            low, high = (middle, high) if abs(self.loop(middle)) > 1 else (low, middle)
        frequency = math.sqrt(low * high)
        phase = self._phase(frequency)
        return frequency, 180 + phase

    def _phase(self, frequency):
        # Sum the phase of each factor, so that it is never wrapped
        s = 2j * math.pi * frequency
        lead = [self.zero, 2 * self.mirror_pole, 2 * self.tail_pole]
        lag = [self.p1, self.p2, self.p3, self.mirror_pole, self.tail_pole]
        degrees = lambda corner: math.degrees(cmath.phase(1 + s / (2 * math.pi * corner)))
        return sum(degrees(corner) for corner in lead) - sum(degrees(corner) for corner in lag)


def loop_gain(table, cc, cl, frequency, nets=SIGNAL_NETS):
    """Loop gain at one frequency from every device's operating-point conductances and capacitances.

    The loop is broken at M1's gate, as the probe breaks it at inn: a unit test voltage drives
    everything that M1's gate controls, and out carries M1's gate capacitance as its load.
    T = -v(out) / v(test).
    """
    index = {net: number for number, net in enumerate(nets)}
    size = len(nets)
    matrix = [[0j] * size for _ in range(size)]
    source = [0j] * size
    omega = 2 * math.pi * frequency
    test = "test"

    def stamp(row, column, value):
        """Current value * v(column) leaving net row into a device; the test net is a unit source."""
        if row not in index:
            return
        if column == test:
            source[index[row]] -= value
        elif column in index:
            matrix[index[row]][index[column]] += value

    def conductance(a, b, value):
        for one, other in ((a, b), (b, a)):
            stamp(one, one, value)
            stamp(one, other, -value)

    pair_a = [name for name in table if re.fullmatch(r"xdut\.xpair\.xa_\w+", name)]
    for name, values in table.items():
        if name == "noise":
            continue
        drain, gate, source_net, body = values["nets"]
        control = test if name in pair_a else gate
        terminals = {"g": control, "d": drain, "s": source_net, "b": body}

        # Drain current gm vgs + gds vds + gmbs vbs, leaving the drain node and entering the source node
        for net, sign in ((drain, 1), (source_net, -1)):
            for column, value in ((control, values["gm"]), (drain, values["gds"]), (body, values["gmbs"])):
                stamp(net, column, sign * value)
            stamp(net, source_net, -sign * (values["gm"] + values["gds"] + values["gmbs"]))

        # Intrinsic charge: BSIM4 gives dQ/dV of gate, drain and bulk, and the source takes the rest.
        # The matrix is not symmetric: the drain answers the gate (cdg) although the gate hardly sees the drain.
        rows = {}
        for row in "gdb":
            entries = {column: values[f"c{row}{column}"] for column in "gds"}
            entries["b"] = -sum(entries.values())
            rows[row] = entries
        rows["s"] = {column: -sum(rows[row][column] for row in "gdb") for column in "gdsb"}
        for row, entries in rows.items():
            if row == "g" and name in pair_a:
                continue
            for column, capacitance in entries.items():
                stamp(terminals[row], terminals[column], 1j * omega * capacitance)

        # Overlap and junction capacitances
        for row, column, capacitance in (("g", "s", values["cgso"]), ("g", "d", values["cgdo"]),
                                         ("d", "b", values["capbd"]), ("s", "b", values["capbs"])):
            for one, other in ((row, column), (column, row)):
                if one == "g" and name in pair_a:
                    continue
                stamp(terminals[one], terminals[one], 1j * omega * capacitance)
                stamp(terminals[one], terminals[other], -1j * omega * capacitance)

        # M1's gate still loads out
        if name in pair_a:
            conductance(gate, "0", 1j * omega * (values["cgg"] + values["cgso"] + values["cgdo"]))
    conductance("xdut.nc", "out", 1j * omega * cc)
    conductance("out", "0", 1j * omega * cl)

    voltages = _solve(matrix, source)
    return -voltages[index["out"]]


def _solve(matrix, vector):
    """Gaussian elimination with partial pivoting on a small complex system."""
    size = len(vector)
    rows = [row[:] + [vector[number]] for number, row in enumerate(matrix)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) == 0:
            raise SizingError("the nodal model is singular: a signal net has no path to AC ground")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            for entry in range(column, size + 1):
                rows[row][entry] -= factor * rows[column][entry]
    result = [0j] * size
    for row in reversed(range(size)):
        known = sum(rows[row][entry] * result[entry] for entry in range(row + 1, size))
        result[row] = (rows[row][size] - known) / rows[row][row]
    return result


def predict(table, cc, cl=2e-12):
    """Unity-gain frequency and phase margin of the nodal model, by bisection on |T| = 1."""
    low, high = 1.0, 1e9
    if abs(loop_gain(table, cc, cl, low)) < 1 or abs(loop_gain(table, cc, cl, high)) > 1:
        raise SizingError("the nodal loop gain does not cross 1 between 1 Hz and 1 GHz")
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop_gain(table, cc, cl, middle)) > 1 else (low, middle)
    frequency = math.sqrt(low * high)

    # Follow the phase up from 1 Hz in small steps, so that it is never wrapped
    phase, previous, steps = 0.0, loop_gain(table, cc, cl, 1.0), 400
    for step in range(1, steps + 1):
        current = loop_gain(table, cc, cl, frequency ** (step / steps))
        phase += math.degrees(cmath.phase(current / previous))
        previous = current
    return frequency, 180 + math.degrees(cmath.phase(loop_gain(table, cc, cl, 1.0))) + phase


# Devices of each role by their drain and gate nets, so that the roles hold in any hierarchy.
# M9 conducts both ways at VDS = 0, so its drain may be written on either side. M5 and M7 reach
# tail and out through cascodes, so the devices on those nets are the cascodes (gate pc), and M7's
# own units (M7S) sit under the output's cascode on outc.
ROLES = {"M3": ("xdut.d1", "xdut.d1"), "M4": ("xdut.v1", "xdut.d1"), "M5": ("xdut.tail", "xdut.pc"),
         "M6": ("out", "xdut.v1"), "M7": ("out", "xdut.pc"), "M7S": ("xdut.outc", "xdut.pb"),
         "M9": ("xdut.nc", "xdut.g9")}
EITHER_WAY = ("M9",)


def role(table, name):
    """The devices of one role, found by the nets that the operating point lists."""
    drain, gate = ROLES[name]
    found = []
    for device, values in table.items():
        if device == "noise":
            continue
        on_drain, on_gate, on_source, _ = values["nets"]
        if on_gate == gate and (on_drain == drain or (name in EITHER_WAY and on_source == drain)):
            found.append(device)
    return found


def _sum(table, names, quantity):
    if not names:
        raise SizingError(f"no device for {quantity}")
    return sum(abs(table[name][quantity]) for name in names)


def cascoded(table, cascode, source):
    """The output conductance of a current source under its cascode."""
    gds, gm = _sum(table, cascode, "gds"), _sum(table, cascode, "gm") + _sum(table, cascode, "gmbs")
    below = _sum(table, source, "gds")
    return gds * below / (gm + gds + below)


def model(table, cc, cl=2e-12):
    """The small-signal model from the operating point, by the roles of the schematic's devices."""
    pair_a, pair_b = [name for name in table if re.fullmatch(r"xdut\.xpair\.xa_\w+", name)], \
        [name for name in table if re.fullmatch(r"xdut\.xpair\.xb_\w+", name)]
    m3, m4, m5, m6, m7, m7s, m9 = (role(table, name) for name in ("M3", "M4", "M5", "M6", "M7", "M7S", "M9"))
    for name, found in (("M1", pair_a), ("M2", pair_b), ("M3", m3), ("M4", m4), ("M5", m5), ("M6", m6), ("M7", m7),
                        ("M7S", m7s), ("M9", m9)):
        if not found:
            raise SizingError(f"the schematic has no {name}")
    gate = lambda group: _sum(table, group, "cgg")

    # M9 sits at VDS = 0, so its output conductance is its triode conductance
    rz = 1 / _sum(table, m9, "gds")
    c1 = (_sum(table, m6, "cgs") + _sum(table, m4, "capbd") + _sum(table, m4, "cgd") + _sum(table, pair_b, "capbd")
          + _sum(table, pair_b, "cgd") + _sum(table, m9, "capbs") + gate(m9) / 2)
    cin = gate(pair_a)
    c2 = cl + cin + _sum(table, m6, "capbd") + _sum(table, m7, "capbd") + _sum(table, m7, "cgd")
    cm = gate(m3) + gate(m4) + _sum(table, m3, "capbd") + _sum(table, pair_a, "capbd") + _sum(table, pair_a, "cgd")
    ct = (_sum(table, m5, "capbd") + _sum(table, m5, "cgd") + _sum(table, pair_a + pair_b, "capbs")
          + _sum(table, pair_a + pair_b, "cgs"))
    return Model(
        gm1=_sum(table, pair_a, "gm"), gm3=_sum(table, m3, "gm"), gm6=_sum(table, m6, "gm"),
        r1=1 / (_sum(table, pair_b, "gds") + _sum(table, m4, "gds")),
        r2=1 / (_sum(table, m6, "gds") + cascoded(table, m7, m7s)),
        rz=rz, cc=cc, c1=c1, c2=c2, cm=cm, ct=ct, cin=cin)


def miller_capacitance(schematic=SCHEMATIC, netlists=NETLISTS, cells=None):
    """Cc: the cap_mim_m3_1 units between nc and out, at the kit's typical 2 fF/um2 with each side 0.15 um wider."""
    if not pathlib.Path(schematic).is_file():
        raise SizingError(f"no netlist at {schematic}; run 'make'")
    text = (cells if cells is not None else cell_netlists(netlists)) + "\n" + pathlib.Path(schematic).read_text()
    total = 0.0
    try:
        found = spice.kit_instances(text + "\nxdut vdd 0 inp out out ota\n")
    except spice.NetlistError as error:
        raise SizingError(str(error)) from None
    for _, item, nodes in found:
        if item.model == "sky130_fd_pr__cap_mim_m3_1" and {"xdut.nc", "out"} == set(nodes[:2]):
            total += MIM_AREA * (float(item.params["w"]) + MIM_GROWTH) * (float(item.params["l"]) + MIM_GROWTH)
    if not total:
        raise SizingError(f"{schematic} has no MiM capacitor between nc and out")
    return total


def screens(design, ugf):
    """The plan's three screens against the predicted unity-gain frequency: (name, frequency, ratio, met)."""
    found = []
    for name, frequency in (("output pole", design.output_pole), ("mirror pole", design.mirror_pole),
                            ("pair fT", design.pair_ft)):
        found.append((name, frequency, frequency / ugf, frequency >= SCREEN * ugf))
    return found


@dataclass
class LoadCheck:
    width: float
    length: float
    gmid: float
    mirror_pole: float
    screen: float
    noise: float
    margin: float
    reasons: list

    @property
    def accepted(self):
        return not self.reasons


def check_load(width, length, schematic=SCHEMATIC, netlists=NETLISTS, noise_limit=150.0, gmid_limit=20.0, folder=None):
    """M3 and M4 at width/length, judged at tt on gm/ID, noise and the phase margin that the mirror pole leaves.

    The plan's 2.5 times screen on the mirror pole is printed with the rest but does not refuse a load,
    because no load that meets the noise row passes it (see the design page).
    """
    if not (width > 0 and length > 0):
        raise ValueError(f"load: {width}/{length} um is not a size")
    # Each of M3 and M4 is two units of the load mirror
    cells = cell_netlists(netlists)
    for drain in ("ref", "out"):
        cells = resize(cells, "ota_load_mirror", drain, width / 2, length)
    table = operating_point(schematic, folder=folder, cells=cells)
    design = model(table, miller_capacitance(schematic, cells=cells))
    ugf, margin = predict(table, design.cc)
    m3 = role(table, "M3")
    gmid = _sum(table, m3, "gm") / _sum(table, m3, "id")
    noise = table["noise"]["en_1k_nv"]
    reasons = []
    if gmid < gmid_limit:
        reasons.append(f"gm/ID {gmid:.2f} S/A under {gmid_limit}")
    if noise > noise_limit:
        reasons.append(f"noise {noise:.1f} nV/rtHz over {noise_limit}")
    if margin < 55:
        reasons.append(f"predicted phase margin {margin:.1f} deg under 55")
    return LoadCheck(width, length, gmid, design.mirror_pole, design.mirror_pole / ugf, noise, margin, reasons)


def report(target, table, cc):
    cut = first_cut(target)
    design = model(table, cc, target.cl)
    estimate_ugf, estimate_margin = design.crossover()
    ugf, margin = predict(table, cc, target.cl)
    current = lambda names: sum(abs(table[name]["id"]) for name in table if re.fullmatch(names, name))
    noise = table["noise"]["en_1k_nv"]
    lines = ["CTIA amplifier sizing at tt, 27 C, 1.8 V, written by python3 -m inclay.sizing.ota", ""]
    lines.append(f"{'quantity':34s} {'document first cut':>20s} {'chosen':>14s}")
    rows = [
        ("Cc (pF)", cut["cc"] * 1e12, cc * 1e12),
        ("I5, tail (nA)", cut["i5"] * 1e9, _sum(table, role(table, "M5"), "id") * 1e9),
        ("I1 per side (nA)", cut["i1"] * 1e9, current(r"xdut\.xpair\.xa_\w+") * 1e9),
        ("I7, second stage (nA)", cut["i7"] * 1e9, _sum(table, role(table, "M7"), "id") * 1e9),
        ("gm1 (uS)", cut["gm1"] * 1e6, design.gm1 * 1e6),
        ("gm6 (uS)", cut["gm6"] * 1e6, design.gm6 * 1e6),
        ("Rz (kOhm)", cut["rz"] * 1e-3, design.rz * 1e-3),
        ("Rz gm6", cut["rz"] * cut["gm6"], design.rz * design.gm6),
        ("unity-gain frequency (kHz)", cut["ugf"] * 1e-3, ugf * 1e-3),
        ("phase margin (deg)", 60.0, margin),
    ]
    for name, paper, chosen in rows:
        lines.append(f"{name:34s} {paper:20.4g} {chosen:14.4g}")
    lines += ["", "The document's phase margin is its design goal (equation (9)); the chosen one is predicted below.",
              f"The pair current for {target.ugf * 1e-3:.0f} kHz with the chosen Cc is "
              f"{current_for_ugf(target, cc) * 1e9:.0f} nA per side.", ""]
    lines.append("prediction from the operating point")
    for name, value in (("DC gain (dB)", 20 * math.log10(design.gain)), ("dominant pole (Hz)", design.p1),
                        ("output pole with Cc (kHz)", design.p2 * 1e-3), ("zero of Rz and Cc (kHz)", design.zero * 1e-3),
                        ("pole of Rz and C1 (MHz)", design.p3 * 1e-6), ("mirror pole (kHz)", design.mirror_pole * 1e-3),
                        ("tail pole (MHz)", design.tail_pole * 1e-6), ("C1 at v1 (fF)", design.c1 * 1e15),
                        ("C2 at out (fF)", design.c2 * 1e15), ("Cm at d1 (fF)", design.cm * 1e15),
                        ("pole-zero estimate of the unity-gain frequency (kHz)", estimate_ugf * 1e-3),
                        ("pole-zero estimate of the phase margin (deg)", estimate_margin),
                        ("nodal model unity-gain frequency (kHz)", ugf * 1e-3), ("nodal model phase margin (deg)", margin),
                        ("noise at 1 kHz, simulated (nV/rtHz)", noise)):
        lines.append(f"  {name:52s} {value:12.4g}")
    lines += ["", f"screens, each at least {SCREEN} times the unity-gain frequency"]
    for name, frequency, ratio, met in screens(design, ugf):
        lines.append(f"  {name:52s} {frequency * 1e-3:9.4g} kHz {ratio:6.2f} x  {'met' if met else 'NOT MET'}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the CTIA amplifier's sizing report")
    parser.add_argument("--schematic", default=str(SCHEMATIC))
    parser.add_argument("--netlists", default=str(NETLISTS))
    args = parser.parse_args(argv)
    try:
        table = operating_point(args.schematic, args.netlists)
        print(report(Target(), table, miller_capacitance(args.schematic, args.netlists)), end="")
    except (SizingError, spice.NetlistError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
