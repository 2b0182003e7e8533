# Bandgap bench runner
import argparse
import math
import pathlib
import re
import sys
import time
from dataclasses import dataclass

from . import bench, card, spice
from .bench import BenchError, progress

ROOT = bench.ROOT
BENCHES = ("vref", "tempco", "line", "noise", "startup")
DECKS = {"op": "bandgap_op", "noise": "bandgap_noise", "startup": "bandgap_startup"}
TEMPERATURES = (-40.0, -15.0, 10.0, 27.0, 50.0, 85.0)
SUPPLIES = (1.62, 1.98)

# Starting values near the running state at tt for the bandgap's nodes and the amplifier's. The
# resistor model's voltage coefficient gives Newton false roots kilovolts away, and with the
# amplifier's nodes set as well Newton converges without gmin stepping at tt.
NODESET = {
    "vref": 1.2, "xdut.pg": 0.8, "xdut.na": 0.65, "xdut.nb": 0.65, "xdut.ne": 0.6, "xdut.ta": 0.32, "xdut.tb": 0.32,
    "xdut.da": 1.2, "xdut.db": 1.2, "xdut.xota.pb": 1.04, "xdut.xota.pc": 0.81, "xdut.xota.n1": 0.45,
    "xdut.xota.tail": 1.08, "xdut.xota.d1": 0.54, "xdut.xota.v1": 0.51, "xdut.xota.nc": 0.51, "xdut.xota.g9": 1.1,
    "xdut.xota.pr": 1.59, "xdut.xota.tailc": 1.58, "xdut.xota.outc": 1.58,
}

# Every node that must lie within the rails at each operating point: the nodeset's, the start-up's
# and the amplifier's R1 string, where a false root once put 148 V
MAIN_NODES = (*NODESET, "xdut.st", "xdut.xota.nr", "xdut.xota.nm")
RAIL_MARGIN = 0.05

# Each operating point is solved twice under KLU. From the nodeset above at reltol=1e-5, gmin stepping
# walked to a false root at ff_cold (vref 2.99 V, na -4545 V) where the default tolerance found the
# running state, and from a nodeset at that state KLU converges at 1e-5 without stepping. So the first
# run finds the state at the default tolerance, and the second starts from every main node of the first.
SEED_OPTIONS = ".options klu"
POINT_OPTIONS = ".options klu reltol=1e-5"
SEED_AGREEMENT = 0.02

TEMP_LINE = re.compile(r"(?im)^\s*\.temp\s+\S+\s*$")
VDD_LINE = re.compile(r"(?im)^\s*\.param\s+vdd\s*=\s*\S+\s*$")
NODE_VALUE = re.compile(rf"^v\(([\w.]+)\)\s*=\s*({bench.NUMBER})\s*$", re.M | re.I)


@dataclass
class Point:
    """One point of a bench: its deck, temperature and supply, and whether it is an operating point."""
    label: str
    deck: str
    temp: float
    vdd: float
    operating_point: bool = True


def point_header(text, temp, vdd):
    """signoff's header with its temperature and supply replaced by the point's own."""
    for pattern, what in ((TEMP_LINE, ".temp"), (VDD_LINE, ".param vdd")):
        found = len(pattern.findall(text))
        if found != 1:
            raise BenchError(f"the header holds {found} {what} lines, not one")
    text = TEMP_LINE.sub(f".temp {temp:g}", text)
    return VDD_LINE.sub(f".param vdd={vdd:g}", text)


def nodeset_line(nodes=NODESET):
    return ".nodeset " + " ".join(f"v({node})={value:.10g}" for node, value in nodes.items())


def rails_block(nodes=MAIN_NODES):
    """A control block that prints the main nodes of the first operating point that the deck solved."""
    return "\n".join([".control", "setplot op1", "print " + " ".join(f"v({node})" for node in nodes), ".endc"])


def check_rails(output, vdd, nodes=MAIN_NODES, margin=RAIL_MARGIN):
    """Refuse a point where a main node is missing or lies more than margin outside 0 V to vdd."""
    printed = {node.lower(): float(value) for node, value in NODE_VALUE.findall(output)}
    missing = [node for node in nodes if node.lower() not in printed]
    if missing:
        raise BenchError(f"ngspice printed no voltage for {', '.join(missing)}")
    outside = [f"{node} at {printed[node.lower()]:.6g} V" for node in nodes
               if not -margin <= printed[node.lower()] <= vdd + margin]
    if outside:
        raise BenchError(f"outside the rails (0 to {vdd:g} V, {margin * 1e3:g} mV margin): {', '.join(outside)}")
    return printed


def check_ramp_end(end, vdd, margin=RAIL_MARGIN):
    """vref at the end of the start-up ramp, refused outside the rails: the resistor model's false
    state once held vref at 2.8 V on a 1.98 V supply after a transient under too long a step."""
    if not math.isfinite(end) or not -margin <= end <= vdd + margin:
        raise BenchError(f"vref at {end:g} V after the ramp, outside the rails (0 to {vdd:g} V, "
                         f"{margin * 1e3:g} mV margin)")
    return end


def box_tempco(values):
    """Box-method drift in ppm/C: (max - min) / (mean x temperature span), from vref at each temperature."""
    if len(values) < 2:
        raise BenchError(f"the box method needs two temperatures or more, not {len(values)}")
    if not all(math.isfinite(value) for value in [*values, *values.values()]):
        raise BenchError(f"a temperature or vref is not a number: {values}")
    span = max(values) - min(values)
    mean = sum(values.values()) / len(values)
    if mean <= 0:
        raise BenchError(f"vref averages {mean:g} V over temperature, not a positive voltage")
    return (max(values.values()) - min(values.values())) / (mean * span) * 1e6


def line_slope(values):
    """vref's change per volt of supply in mV/V, from its values at the lowest and highest supply."""
    if len(values) < 2:
        raise BenchError(f"the line slope needs two supplies or more, not {len(values)}")
    if not all(math.isfinite(value) for value in [*values, *values.values()]):
        raise BenchError(f"a supply or vref is not a number: {values}")
    low, high = min(values), max(values)
    return (values[high] - values[low]) / (high - low) * 1e3


def points(name, temp, vdd, temperatures=TEMPERATURES, supplies=SUPPLIES):
    """The runs of one bench at a corner of temperature temp and supply vdd."""
    if name == "vref":
        return [Point("op", "op", temp, vdd)]
    if name == "tempco":
        return [Point(f"t{value:g}", "op", value, vdd) for value in temperatures]
    if name == "line":
        return [Point(f"v{value:g}", "op", temp, value) for value in supplies]
    if name == "noise":
        return [Point("noise", "noise", temp, vdd)]
    if name == "startup":
        return [Point("op", "op", temp, vdd), Point("ramp", "startup", temp, vdd, operating_point=False)]
    raise BenchError(f"no bench {name!r}; the bandgap's benches are {', '.join(BENCHES)}")


def circuit(body):
    """The bench deck's circuit without its control blocks."""
    kept, inside = [], False
    for line in body.splitlines():
        first = line.split()[0].lower() if line.split() else ""
        if first == ".control":
            inside = True
        elif first == ".endc":
            inside = False
        elif not inside:
            kept.append(line)
    return "\n".join(kept)


def write_deck(folder, name, title, options, nodeset, body, header, netlist, checked):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(netlist)
    parts = [title, '.include "header.spice"', *options, *nodeset, '.include "cells.spice"', body]
    if checked:
        parts.append(rails_block())
    deck = folder / f"{name}.spice"
    deck.write_text("\n".join(parts) + "\n.end\n")
    return deck


def run_point(name, case, point, netlist, header, body, folder, start=None):
    """One point of a bench, with the resistor bodies of the card case scaled at its temperature, and the
    main nodes' state that it ends in (None for a point that is no operating point).

    An operating point is first solved alone at the default tolerance, from the nodeset or from start, the
    state of another point of the bench, and the bench's deck then runs at reltol=1e-5 from a nodeset at
    that state; both must keep every main node within the rails, and the second must agree with the first.
    """
    header = point_header(header, point.temp, point.vdd)
    title = (f"* {name} bench, {point.label}, {point.temp:g} C, {point.vdd:g} V, "
             f"R1 {'at the card coefficient' if case == 'card' else 'as simulated'}")
    if not point.operating_point:
        deck = write_deck(folder, name, title, [], [], body, header, netlist, checked=False)
        output = bench.run_ngspice(deck, folder)
        return {key: float(value) for key, value in bench.FIGURE.findall(output)}, None

    # Find the state at the default tolerance
    seed_body = "\n".join([circuit(body), ".control", "op", ".endc"])
    first = nodeset_line(start) if start else nodeset_line()
    deck = write_deck(folder / "seed", name, title + ", seed", [SEED_OPTIONS], [first], seed_body, header,
                      netlist, checked=True)
    seed = check_rails(bench.run_ngspice(deck, folder / "seed", stop_when_stuck=True), point.vdd)

    # Solve the bench from there
    start = nodeset_line({node: seed[node.lower()] for node in MAIN_NODES})
    deck = write_deck(folder, name, title, [POINT_OPTIONS], [start], body, header, netlist, checked=True)
    output = bench.run_ngspice(deck, folder, stop_when_stuck=True)
    final = check_rails(output, point.vdd)
    moved = [f"{node} {seed[node.lower()]:.6g} to {final[node.lower()]:.6g} V" for node in MAIN_NODES
             if abs(final[node.lower()] - seed[node.lower()]) > SEED_AGREEMENT]
    if moved:
        raise BenchError(f"the point left the state of its first run by more than {SEED_AGREEMENT * 1e3:g} mV: "
                         + ", ".join(moved))
    state = {node: final[node.lower()] for node in MAIN_NODES}
    return {key: float(value) for key, value in bench.FIGURE.findall(output)}, state


def run_points(name, case, chosen, netlist_for, header, decks, folder):
    """Every point of a bench in one R1 case, each from the nodeset first.

    A point that fails from the nodeset (a false root outside the rails, or an expression of the resistor
    model thrown out of range) runs once more from the state of the nearest point of the same bench that
    ran, in its own folder LABEL.from_OTHER; it fails the bench if that fails too, or if no other point ran.
    """
    results, states, failed = {}, {}, {}
    for point in chosen:
        try:
            results[point.label], states[point.label] = run_point(
                name, case, point, netlist_for(point), header, decks[point.deck], folder / point.label)
        except BenchError as error:
            if not point.operating_point:
                raise
            failed[point.label] = error
    order = [point.label for point in chosen]
    for point in chosen:
        if point.label not in failed:
            continue
        ran = [label for label in order if states.get(label)]
        if not ran:
            raise BenchError(f"{point.label}: {failed[point.label]}; no other point ran to start from")
        place = order.index(point.label)
        other = min(ran, key=lambda label: (abs(order.index(label) - place), order.index(label) > place))
        progress(f"{case}: {point.label} failed from the nodeset ({failed[point.label]}); again from {other}'s state")
        try:
            results[point.label], states[point.label] = run_point(
                name, case, point, netlist_for(point), header, decks[point.deck],
                folder / f"{point.label}.from_{other}", start=states[other])
        except BenchError as error:
            raise BenchError(f"{point.label}: {failed[point.label]}; from {other}'s state: {error}") from None
    return results


def figure(found, key, where):
    if key not in found or not math.isfinite(found[key]):
        raise BenchError(f"{where} printed no finite {key}")
    return found[key]


def run_case(name, case, environment, decks, temperatures=TEMPERATURES, supplies=SUPPLIES):
    """Every point of a bench in one R1 case, and the bench's figures from them."""
    temp, res = float(environment["temp"]), environment["res"]
    header = pathlib.Path(environment["header"]).read_text()
    vdd_match = VDD_LINE.search(header)
    if not vdd_match:
        raise BenchError("the header holds no .param vdd line")
    vdd = float(vdd_match.group(0).split("=", 1)[1])
    netlist = pathlib.Path(environment["netlist"]).read_text()
    started = time.monotonic()

    def netlist_for(point):
        if case != "card":
            return netlist
        text, changed = card.scale(netlist, point.temp, res)
        if not changed:
            raise BenchError("the netlist holds no res_xhigh_po or res_generic_nd to scale")
        return text

    results = run_points(name, case, points(name, temp, vdd, temperatures, supplies), netlist_for, header, decks,
                         pathlib.Path(environment["dir"]) / case)
    progress(f"{case}: {len(results)} points in {time.monotonic() - started:.1f} s")

    # Derive the bench's figures from its points
    if name in ("vref", "noise"):
        return results[name if name == "noise" else "op"]
    if name == "tempco":
        values = {point.temp: figure(results[point.label], "vref_v", f"tempco at {point.temp:g} C")
                  for point in points(name, temp, vdd, temperatures, supplies)}
        progress(f"{case}: vref " + ", ".join(f"{value:.6f} V at {key:g} C" for key, value in values.items()))
        return {"tc_ppm": box_tempco(values), "vref_spread_mv": (max(values.values()) - min(values.values())) * 1e3}
    if name == "line":
        values = {point.vdd: figure(results[point.label], "vref_v", f"line at {point.vdd:g} V")
                  for point in points(name, temp, vdd, temperatures, supplies)}
        progress(f"{case}: vref " + ", ".join(f"{value:.6f} V at {key:g} V" for key, value in values.items()))
        slope = line_slope(values)
        return {"line_mv_v": abs(slope), "line_slope_mv_v": slope}
    reference = figure(results["op"], "vref_v", "startup's operating point")
    end = check_ramp_end(figure(results["ramp"], "vref_end", "startup's ramp"), vdd)
    progress(f"{case}: vref {end:.6f} V after the ramp, {reference:.6f} V at the operating point")
    return {"vref_ratio": end / reference, "vref_end_v": end}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a bandgap bench on the netlist as it is and with its resistor "
                                                 "bodies at the card's coefficient, point by point")
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("--figures", required=True, help="figures the bench must print, comma-separated")
    parser.add_argument("--spec", default=str(ROOT / "signoff" / "bandgap.toml"),
                        help="configuration whose rows, and those of the file it includes, bound the figures")
    parser.add_argument("--cases", default=",".join(bench.CASES),
                        help="R1 cases to run: sim (as simulated), card (at the card's coefficient), or both")
    parser.add_argument("--larger-worse", default="",
                        help="figures with no row whose larger value is the worse case, comma-separated")
    parser.add_argument("--temps", default=",".join(f"{value:g}" for value in TEMPERATURES),
                        help="tempco: temperatures in C")
    parser.add_argument("--supplies", default=",".join(f"{value:g}" for value in SUPPLIES), help="line: supplies in V")
    for kind, stem in DECKS.items():
        parser.add_argument(f"--{kind}-deck", default=str(ROOT / "build" / "benches" / f"{stem}.spice"),
                            help=f"the {kind} deck")
    options = parser.parse_args(argv)

    try:
        environment = bench.signoff_environment()
        cases = bench.parse_cases(options.cases)
        temperatures = [float(value) for value in options.temps.split(",")]
        supplies = [float(value) for value in options.supplies.split(",")]
        for values, what in ((temperatures, "--temps"), (supplies, "--supplies")):
            if len(set(values)) != len(values) or not all(math.isfinite(value) for value in values):
                raise BenchError(f"{what} must list distinct numbers")
    except (BenchError, ValueError) as error:
        print(f"bench: {error}", file=sys.stderr)
        return 2
    wanted = [name for name in options.figures.split(",") if name]

    try:
        bounds = bench.limits(options.spec)
        kinds = {point.deck for point in points(options.bench, 27.0, 1.8, temperatures, supplies)}
        decks = {kind: bench.deck_body(getattr(options, f"{kind}_deck")) for kind in kinds}
        results = {case: run_case(options.bench, case, environment, decks, temperatures, supplies) for case in cases}
    except (BenchError, card.CardError, spice.NetlistError, OSError) as error:
        print(f"bench: {options.bench}: {error}", file=sys.stderr)
        return 1
    return bench.report(options.bench, wanted, results, bounds, options.larger_worse.split(","))


if __name__ == "__main__":
    sys.exit(main())
