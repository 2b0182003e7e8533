# Bandgap sizing
import argparse
import math
import os
import pathlib
import re
import sys
import tempfile
from dataclasses import dataclass

from ..bench import NUMBER, BenchError, run_ngspice
from ..library import BANDGAP_MEMBERS
from .beta_multiplier import BOLTZMANN_OVER_Q, thermal_voltage

UNIT = "sky130_fd_pr__res_xhigh_po_0p69"
PNP = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
UNIT_LENGTH = 21.0
RATIO = 8
RESCAP = {"typ": ("nom", "res_typical__cap_typical"), "high": ("high", "res_high__cap_high"),
          "low": ("low", "res_low__cap_low")}


class SizingError(ValueError):
    pass


@dataclass
class Target:
    """What the sizing starts from: branch current (A), output (V), the amplifier's input limit at
    ss_cold (V) and the margin kept under it, and the temperature range (C)."""
    branch: float = 0.33e-6
    vref: float = 1.2
    tap_limit: float = 0.4
    tap_margin: float = 0.025
    cold: float = -40.0
    hot: float = 85.0

    def __post_init__(self):
        for name in ("branch", "vref", "tap_limit"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ValueError(f"{name}: {value!r} must be a positive number")
        if not 0 <= self.tap_margin < self.tap_limit:
            raise ValueError(f"tap_margin: {self.tap_margin} V must lie between 0 and the tap limit")
        if not self.cold < 27.0 < self.hot:
            raise ValueError(f"cold, hot: {self.cold} and {self.hot} C must lie either side of 27 C")
        thermal_voltage(self.cold)


@dataclass
class Device:
    """What the kit's models give at one process and resistor corner: the unit's resistance (ohm) and
    VBE of the single pnp at the current current (V), each by temperature."""
    current: float
    unit: dict
    vbe: dict

    def vbe_at(self, current, temp):
        """VBE at another current, from the simulated one by kT/q ln of the ratio."""
        if not current > 0:
            raise SizingError(f"the pnp current {current} A is not positive")
        return self.vbe[temp] + thermal_voltage(temp) * math.log(current / self.current)


def kit_header(process, res, temp, vdd=1.8):
    """A header for the kit's models at a corner, in the form that signoff writes."""
    if res not in RESCAP:
        raise SizingError(f"resistor corner {res!r} is not one of {', '.join(RESCAP)}")
    root = os.environ.get("PDK_ROOT", "")
    library = pathlib.Path(root, "sky130A/libs.tech/combined")
    if not root or not library.is_dir():
        raise SizingError(f"no sky130 combined models under PDK_ROOT '{root}'")
    parameters, rescap = RESCAP[res]
    lines = [f"* {process} {res}", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {library}/continuous/parameters_fet_{process}.spice",
             f".include {library}/continuous/parameters_res_{parameters}.spice",
             f".include {library}/continuous/parameters_cap_{parameters}.spice"]
    lines += [f".include {library}/continuous/models_{part}.spice"
              for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {library}/corners/{process}.spice", f".include {library}/corners/{process}/specialized_cells.spice",
              f".include {library}/rescap/{rescap}.spice", f".include {library}/rescap/{rescap}__lin.spice",
              ".option seed=1", f".temp {temp:g}", f".param vdd={vdd:g}"]
    return "\n".join(lines) + "\n"


def simulate_device(process, res, temperatures, current, folder=None):
    """One 21 um unit driven by 1 uA and one pnp fed at current, at each temperature."""
    lines = [f"* bandgap sizing: one resistor unit and one pnp at {process} {res}",
             kit_header(process, res, 27.0),
             "iunit 0 unit 1u", f"xunit unit 0 0 {UNIT} l={UNIT_LENGTH:g}",
             f"iemitter 0 emitter {current:g}", f"xpnp 0 0 emitter {PNP}", ".control"]
    for index, temp in enumerate(temperatures):
        lines += [f"option temp={temp:g}", "op", f"let unit_{index} = v(unit)/1u", f"let vbe_{index} = v(emitter)",
                  f"print unit_{index} vbe_{index}"]
    lines += [".endc", ".end"]
    with tempfile.TemporaryDirectory() as scratch:
        run_folder = pathlib.Path(folder or scratch)
        run_folder.mkdir(parents=True, exist_ok=True)
        deck = run_folder / "device.spice"
        deck.write_text("\n".join(lines) + "\n")
        try:
            output = run_ngspice(deck, run_folder)
        except BenchError as error:
            raise SizingError(str(error)) from None
    unit, vbe = {}, {}
    for index, temp in enumerate(temperatures):
        for name, table in (("unit", unit), ("vbe", vbe)):
            match = re.search(rf"(?m)^{name}_{index}\s*=\s*({NUMBER})\s*$", output)
            if not match:
                raise SizingError(f"ngspice printed no {name} at {temp:g} C")
            table[temp] = float(match.group(1))
    return Device(current, unit, vbe)


def ptat_current(r1_units, device, temp):
    """The current that dVBE of the 1:8 pair drives through R1: kT/q ln 8 / R1."""
    return thermal_voltage(temp) * math.log(RATIO) / (r1_units * device.unit[temp])


def branch_current(r1_units, r2_units, device, temp):
    """The branch current: the PTAT part through R1 and the pnps, and VBE over R2."""
    ptat = ptat_current(r1_units, device, temp)
    return ptat + device.vbe_at(ptat, temp) / (r2_units * device.unit[temp])


def hand_vref(r1_units, r2_units, r3_units, device, temp=27.0):
    """vref = R3 (kT/q ln 8 / R1 + VBE / R2), with an ideal mirror."""
    for name, value in (("R1", r1_units), ("R2", r2_units), ("R3", r3_units)):
        if not value > 0:
            raise SizingError(f"{name}: {value} units is not a resistor")
    return r3_units * device.unit[temp] * branch_current(r1_units, r2_units, device, temp)


def vbe_slope(device, target):
    """VBE's drift (V/K) from cold to hot where the pnp carries a current proportional to T."""
    def vbe(temp):
        scale = (temp + 273.15) / 300.15
        return device.vbe_at(device.current * scale, temp)
    return (vbe(target.hot) - vbe(target.cold)) / (target.hot - target.cold)


def size(target, device, chosen):
    """The hand figures, each step from the chosen values of the steps before it.

    chosen holds the schematic's units: r1, r2, r2_tap (units above vss), r3 and r4.
    """
    figures = {}

    # R2/R1 that cancels VBE's drift against the PTAT term's, k/q ln 8
    figures["ratio"] = -vbe_slope(device, target) / (BOLTZMANN_OVER_Q * math.log(RATIO))

    # R1 from the branch current: I = (kT/q ln 8 + VBE / ratio) / R1
    ut = thermal_voltage(27.0)
    r1 = (ut * math.log(RATIO) + device.vbe[27.0] / figures["ratio"]) / target.branch
    for _ in range(20):
        ptat = ut * math.log(RATIO) / r1
        r1 = (ut * math.log(RATIO) + device.vbe_at(ptat, 27.0) / figures["ratio"]) / target.branch
    figures["r1"] = r1 / device.unit[27.0]
    figures["r2"] = figures["ratio"] * chosen["r1"]

    # R3 for the target and R4 for the core drains at vref, at the chosen R1 and R2
    current = branch_current(chosen["r1"], chosen["r2"], device, 27.0)
    figures["branch"] = current
    figures["ptat"] = ptat_current(chosen["r1"], device, 27.0)
    figures["r3"] = target.vref / (current * device.unit[27.0])
    node = device.vbe_at(figures["ptat"], 27.0)
    figures["node"] = node
    figures["r4"] = (target.vref - node) / (current * device.unit[27.0])
    figures["vref"] = hand_vref(chosen["r1"], chosen["r2"], chosen["r3"], device)
    return figures


def tap(target, cold_device, chosen):
    """The largest tap, in units above vss, that keeps the amplifier's input under the limit less the
    margin at ss_cold, and the input there for each tap near it."""
    ptat = ptat_current(chosen["r1"], cold_device, target.cold)
    node = cold_device.vbe_at(ptat, target.cold)
    inputs = {units: node * units / chosen["r2"] for units in range(1, chosen["r2"])}
    allowed = [units for units, value in inputs.items() if value <= target.tap_limit - target.tap_margin]
    if not allowed:
        raise SizingError(f"no tap keeps the input under {target.tap_limit - target.tap_margin:.3f} V")
    return max(allowed), node, inputs


def chosen_units():
    """The schematic's units, from the library's table of the bandgap's resistors."""
    members = {member.name: member for member in BANDGAP_MEMBERS}
    for name in ("r1", "r2a", "r2b", "r3", "r4a", "r4b"):
        if name not in members:
            raise SizingError(f"the bandgap's resistors have no {name}")
    if (members["r2a"].units, members["r2a"].taps) != (members["r2b"].units, members["r2b"].taps):
        raise SizingError("R2a and R2b differ in units or taps")
    if len(members["r2a"].taps) != 1:
        raise SizingError("R2a needs exactly one tap")
    return {"r1": members["r1"].units, "r2": members["r2a"].units, "r2_tap": members["r2a"].taps[0],
            "r3": members["r3"].units, "r4": members["r4a"].units}


def report(target, device, cold_device, chosen):
    figures = size(target, device, chosen)
    best_tap, cold_node, inputs = tap(target, cold_device, chosen)
    lines = ["Bandgap sizing at tt, 27 C, written by python3 -m inclay.sizing.bandgap", ""]
    lines.append(f"one {UNIT_LENGTH:g} um unit of res_xhigh_po_0p69 at tt: {device.unit[27.0] / 1e3:.2f} kOhm")
    lines.append(f"VBE of one pnp at {device.current * 1e6:.3f} uA: "
                 + ", ".join(f"{device.vbe[temp]:.4f} V at {temp:g} C" for temp in sorted(device.vbe)))
    lines.append(f"VBE drift with a current proportional to T, {target.cold:g} to {target.hot:g} C: "
                 f"{vbe_slope(device, target) * 1e3:.3f} mV/K")
    lines += ["", "Each hand figure takes the schematic's values of the rows above it.", ""]
    lines.append(f"{'quantity':44s} {'hand':>10s} {'schematic':>10s}")
    rows = [
        ("R2/R1 for zero drift", figures["ratio"], chosen["r2"] / chosen["r1"]),
        (f"R1 (units) for {target.branch * 1e6:.2f} uA a branch", figures["r1"], chosen["r1"]),
        ("R2 (units)", figures["r2"], chosen["r2"]),
        (f"R3 (units) for {target.vref:g} V", figures["r3"], chosen["r3"]),
        ("R4 (units) for the core drains at vref", figures["r4"], chosen["r4"]),
        (f"R2 tap (units above vss) for {target.tap_limit:g} V less {target.tap_margin * 1e3:.0f} mV",
         best_tap, chosen["r2_tap"]),
    ]
    for name, hand, schematic in rows:
        lines.append(f"{name:44s} {hand:10.3f} {schematic:10.4g}")
    lines += ["", "with the schematic's units"]
    for name, value in (("PTAT current (uA)", figures["ptat"] * 1e6), ("branch current (uA)", figures["branch"] * 1e6),
                        ("node A, VBE of the single pnp (V)", figures["node"]),
                        ("vref by hand (V)", figures["vref"]),
                        (f"node A at ss_cold, {target.cold:g} C (V)", cold_node)):
        lines.append(f"  {name:52s} {value:10.4f}")
    lines += ["", "amplifier input at ss_cold against the tap"]
    for units in range(chosen["r2_tap"] - 2, chosen["r2_tap"] + 3):
        if units in inputs:
            mark = "schematic" if units == chosen["r2_tap"] else ""
            lines.append(f"  {units:3d} of {chosen['r2']} units {inputs[units]:8.4f} V  {mark}".rstrip())
    return "\n".join(lines) + "\n"


def devices(target, folder=None):
    """The device figures at tt over temperature and at ss_cold with high resistors."""
    current = target.branch / 2
    device = simulate_device("tt", "typ", (target.cold, 27.0, target.hot), current, folder)
    cold_device = simulate_device("ss", "high", (target.cold,), current, folder)
    return device, cold_device


def main(argv=None):
    argparse.ArgumentParser(description="Print the bandgap's sizing report").parse_args(argv)
    target = Target()
    try:
        device, cold_device = devices(target)
        print(report(target, device, cold_device, chosen_units()), end="")
    except SizingError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
