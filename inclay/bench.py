# Amplifier bench runner
import argparse
import dataclasses
import math
import os
import pathlib
import re
import subprocess
import sys
import threading
import tomllib

from . import card, spice
from .checks import operating_point

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ("sim", "card")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^(\w+)\s*=\s*({NUMBER})\s*$", re.M)
# A warning that one stepping method failed is no error when the next one completes; a failed
# operating point ends in an aborted simulation and no figures
ERROR = re.compile(r"(?i)^\s*(error|fatal)\b|simulation\(s\) aborted|iteration limit reached|timestep too small|"
                   r"no such vector|could not find a valid modelname|unable to open|undefined parameter|"
                   r"^(?!\s*warning:).*failed!?\s*$")
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset numdgt=10\n"
# Once gmin and source stepping have failed, ngspice tries a transient operating point, which
# did not end in an hour under KLU, so that warning stops the run at once
STUCK = re.compile(r"source stepping failed", re.I)
KLU = re.compile(r"(?im)^\s*\.options?\b.*\bklu\b")
SPARSE = (".control\n* KLU found no operating point, so this run solves with SPARSE, from gmin stepping\n"
          "option sparse noopiter\n.endc")
# Newton's first attempt at an operating point can throw a res_xhigh_po body's voltage-coefficient
# expression out of range on the extracted block under SPARSE too (a mismatch sample of the offset
# bench did); starting from gmin stepping instead finds the same state
OVERFLOW = re.compile(r"out of range for \^")
# From the all-zero start, KLU can land on a false root of the extracted amplifier's reference
# (pb below ground, n1 near vdd, milliamps drawn), which depends on the extraction's node order.
# A nodeset near the running state avoids it; ngspice releases it before the final solution.
AMPLIFIER_DUT = re.compile(r"(?im)^xdut\s.*\sota\s*$")
AMPLIFIER_CELL = re.compile(r"(?ims)^\.subckt\s+ota\s(.*?)^\.ends")
NODESET = ".nodeset v(xdut.pb)={vdd-0.8} v(xdut.n1)=0.5"


def holds_reference(body, netlist):
    """Whether the bench's dut is the amplifier and its netlist has the reference's nets pb and n1."""
    cell = AMPLIFIER_CELL.search(netlist)
    if not AMPLIFIER_DUT.search(body) or not cell:
        return False
    nets = set(re.findall(r"[^\s=()]+", cell.group(1).lower()))
    return {"pb", "n1"} <= nets
NOOPITER = (".control\n* Newton's first attempt threw an expression out of range, so this run starts from\n"
            "* gmin stepping\noption noopiter\n.endc")


class BenchError(RuntimeError):
    pass


def progress(text):
    print(f"bench: {text}", file=sys.stderr, flush=True)


def deck_body(path):
    """The bench deck less its title, its .end and the subcircuits that xschem copied in.

    The cells come from signoff's netlist, so a bench never simulates its own copy of them.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"no bench deck at {path}; run 'make netlists'")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise BenchError(f"{path} holds no circuit")
    kept, depth = [], 0
    for line in lines[1:]:
        first = line.split()[0].lower() if line.split() else ""
        if first == ".subckt":
            depth += 1
        elif first == ".ends":
            if not depth:
                raise BenchError(f"{path}: .ends with no .subckt")
            depth -= 1
        elif not depth and first != ".end":
            kept.append(line)
    if depth:
        raise BenchError(f"{path}: a .subckt has no .ends")
    return "\n".join(kept)


def limits(path, seen=()):
    """For each figure of the specification, the bounds of its rows, with those of the file
    that it includes (a path from the project's root, as signoff reads it)."""
    path = pathlib.Path(path)
    if path.resolve() in seen:
        raise BenchError(f"{path} includes itself")
    try:
        spec = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"can't read the specification {path}: {error}") from None
    included = spec.get("include")
    if included is not None and not isinstance(included, str):
        raise BenchError(f"{path}: include must name one file")
    bounds = limits(ROOT / included, seen + (path.resolve(),)) if included else {}
    for row in spec.get("spec", []):
        figure, low_bound, high_bound = row.get("figure"), row.get("min", -math.inf), row.get("max", math.inf)
        if not isinstance(figure, str) or not all(isinstance(value, (int, float)) for value in (low_bound, high_bound)):
            raise BenchError(f"{path}: the row {row.get('name', '?')} needs a figure and numeric bounds")
        name = figure.split(".", 1)[-1]
        low, high = bounds.get(name, (-math.inf, math.inf))
        bounds[name] = (max(low, low_bound), min(high, high_bound))
    return bounds


def margin(value, bounds):
    """Distance to the nearer bound, in units of that bound, so that the worse case has the smaller margin."""
    low, high = bounds
    margins = [(value - low) / abs(low or 1) if math.isfinite(low) else math.inf,
               (high - value) / abs(high or 1) if math.isfinite(high) else math.inf]
    return min(margins)


def worse(name, values, bounds, larger_worse=()):
    """The case whose figure lies nearer its bound; a figure with no row keeps its value as simulated,
    or takes the larger value where it is one of larger_worse (an error, a settling time)."""
    if name not in bounds:
        return max(values.values()) if name in larger_worse else values["sim"]
    return min(values.values(), key=lambda value: margin(value, bounds[name]))


def run_ngspice(deck, folder, log="run.log", stop_when_stuck=False):
    """Run one deck in batch in its own folder and return its output, refusing any failed run.

    ngspice writes its warnings to stderr, which is read line by line for the end of every
    stepping method, while a thread collects stdout, where the figures are.
    """
    if "SPICE_USERINIT_DIR" not in os.environ:
        (folder / ".spiceinit").write_text(SPICEINIT)
    try:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=subprocess.PIPE,
                                   stderr=subprocess.PIPE, text=True, env=dict(os.environ, OMP_NUM_THREADS="1"),
                                   stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    printed = []
    reader = threading.Thread(target=lambda: printed.append(process.stdout.read()))
    reader.start()
    warnings, stuck = [], False
    for line in process.stderr:
        warnings.append(line)
        if stop_when_stuck and STUCK.search(line):
            stuck = True
            process.kill()
            break
    process.stderr.close()
    code = process.wait()
    reader.join()
    process.stdout.close()
    stdout = "".join(printed)
    output = stdout + "".join(warnings)
    (folder / log).write_text(output)
    if stuck:
        raise BenchError(f"ngspice found no operating point in {folder}: every stepping method failed")
    errors = [line.strip() for line in output.splitlines() if ERROR.search(line)]
    if code or errors:
        raise BenchError(f"ngspice exit {code} in {folder}: {'; '.join(errors[:3])}")
    return stdout


def device_block(devices):
    """A control block that prints the operating point of every MOSFET."""
    lines = [".control"]
    for device in devices:
        lines.append("print " + " ".join(device.vector(quantity) for quantity in ("id", "gm", "vds", "vgs")))
    return "\n".join([*lines, ".endc"])


def device_table(output, devices):
    rows = []
    for device in devices:
        values = {}
        for quantity in ("id", "gm", "vds", "vgs"):
            pattern = re.escape(device.vector(quantity)) + rf"\s*=\s*({NUMBER})"
            match = re.search(pattern, output, re.I)
            if not match:
                raise BenchError(f"ngspice printed no {quantity} for {device.name}")
            values[quantity] = float(match.group(1))
        fingers = device.params.get("nf", "1")
        if not re.fullmatch(r"\d+", fingers) or int(fingers) < 1:
            raise BenchError(f"{device.name} has nf={fingers}, not a count of fingers")
        rows.append(operating_point.Row(device.name, device.model, device.drain, device.gate, device.source,
                                        device.body, **values, fingers=int(fingers)))
    return rows


def port_nets(text):
    """The top-level net on each port of each subcircuit instance, keyed by the port's name inside the instance."""
    subcircuits, top = spice.read(text)
    ports = {}

    def walk(instances, path, nets):
        for item in instances:
            if item.model.startswith(spice.KIT_PREFIX) or item.model not in subcircuits:
                continue
            if len(path) > 20:
                raise spice.NetlistError(f"{item.name}: the hierarchy is deeper than 20 levels")
            part = subcircuits[item.model]
            if len(part.ports) != len(item.nodes):
                raise spice.NetlistError(f"{item.name} gives {len(item.nodes)} nodes to {part.name}, which has {len(part.ports)} ports")
            mapped = [node if node == "0" else nets.get(node, ".".join([*path, node]) if path else node) for node in item.nodes]
            inner = [*path, item.name]
            ports.update({".".join([*inner, port]): net for port, net in zip(part.ports, mapped)})
            walk(part.instances, inner, dict(zip(part.ports, mapped)))

    walk(top, [], {})
    return ports


def rooted(node, ports):
    """A node named as a piece of its top-level net.

    Extraction names a piece after the port of its own cell, so a piece xdut.xpair.tail__label4xt46
    of the port tail, which xpair wires to xdut.tail, becomes xdut.tail__xdut.xpair.tail__label4xt46.
    Every other node keeps its name.
    """
    path, dot, local = node.rpartition(".")
    base, mark, _ = local.partition("__")
    net = ports.get(f"{path}.{base}") if dot and mark and base else None
    return f"{rooted(net, ports)}__{node}" if net is not None else node


def root_pieces(devices, text):
    """The devices of the netlist text with their terminals named as in rooted."""
    ports = port_nets(text)
    return [dataclasses.replace(device, **{terminal: rooted(getattr(device, terminal), ports)
                                           for terminal in ("drain", "gate", "source", "body")}) for device in devices]


def reference_block(devices, net):
    """A control block that names the reference current for the bench's own control block.

    iref is the sum of the drain currents of the diode-connected devices on the reference net,
    and iref_save lists their vectors, for a bench that saves them before a transient or sweep.
    ngspice gives a MOSFET's id in its direction of conduction, whichever side the netlist calls
    the drain, so a finger that extraction turned round adds with the same sign as the others.
    """
    diodes = [device for device in devices if operating_point.diode_connected(device.gate, device.drain, device.source, net)]
    if not diodes:
        raise BenchError(f"no diode-connected device on the reference net {net}")
    vectors = [device.vector("id") for device in diodes]
    # a list variable, so that save gets each vector as its own word
    return "\n".join([".control", f'set iref = "({"+".join(vectors)})"', f'set iref_save = ( {" ".join(vectors)} )', ".endc"])


def run_case(name, case, netlist, header, body, folder, options):
    """One run of the bench on the netlist as it is or at the card's coefficient."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(netlist)
    parts = [f"* {name} bench, R1 {'at the card coefficient' if case == 'card' else 'as simulated'}",
             f'.include "{header}"', '.include "cells.spice"']
    if holds_reference(body, netlist):
        parts.append(NODESET)
    text = netlist + "\n" + body
    devices = root_pieces(spice.devices(text), text) if name == "op" or options.reference else []
    if options.reference:
        parts.append(reference_block(devices, options.reference))
    parts.append(body)
    if name == "op":
        parts.append(device_block(devices))
    deck = folder / f"{name}.spice"
    deck.write_text("\n".join(parts) + "\n.end\n")
    klu = bool(KLU.search(pathlib.Path(header).read_text()))

    def from_gmin_stepping(error):
        """Run once more from gmin stepping where Newton's first attempt overflowed, else fail."""
        if not OVERFLOW.search(str(error)):
            raise error
        progress(f"{case}: {error}; running again from gmin stepping")
        (folder / "run.log").rename(folder / "run_overflow.log")
        parts.insert(3, NOOPITER)
        deck.write_text("\n".join(parts) + "\n.end\n")
        return run_ngspice(deck, folder)

    try:
        output = run_ngspice(deck, folder, stop_when_stuck=klu)
    except BenchError as error:
        # KLU has no absolute pivot tolerance and fails at some corners of the extracted block
        # where SPARSE converges
        if not klu:
            output = from_gmin_stepping(error)
        else:
            progress(f"{case}: {error}; running again with SPARSE")
            (folder / "run.log").rename(folder / "run_klu.log")
            parts.insert(3, SPARSE)
            deck.write_text("\n".join(parts) + "\n.end\n")
            try:
                output = run_ngspice(deck, folder)
            except BenchError as second:
                output = from_gmin_stepping(second)
    figures = {key: float(value) for key, value in FIGURE.findall(output)}
    if name == "op":
        rows = device_table(output, devices)
        operating_point.write_table(folder / "devices.tsv", rows)
        result = operating_point.judge(rows, options.temp, operating_point.reference_current(rows, options.reference))
        operating_point.hold_counts(result, options.dummies, options.idle)
        figures["iref_na"] = result.iref * 1e9
        figures["gmid_min"] = result.gmid_min
        figures["vds_ut_min"] = result.vds_ut_min
        figures["idle_na"] = sum(abs(row.id) for row in result.idle) * 1e9
        for row in result.idle:
            progress(f"{case}: idle {row.device} ({row.model}) carries {abs(row.id):.3g} A, "
                     f"{100 * abs(row.id) / result.iref:.2g} % of Iref")
        progress(f"{case}: least gm/ID {result.gmid_min:.2f} S/A ({result.gmid_device}), "
                 f"least |VDS|/UT {result.vds_ut_min:.2f} ({result.vds_device}), "
                 f"{len(result.biased)} biased, {len(result.idle)} idle, {len(result.dummies)} dummies")
    return figures


def signoff_environment():
    """The netlist, header, folder, temperature and resistor corner that signoff gives a command bench."""
    try:
        return {key: os.environ[f"SIGNOFF_{key.upper()}"] for key in ("netlist", "header", "dir", "temp", "res")}
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set; signoff sets it for a command bench") from None


def parse_cases(text):
    """The R1 cases named in a comma-separated list."""
    cases = [case for case in text.split(",") if case]
    if not cases or any(case not in CASES for case in cases) or len(set(cases)) != len(cases):
        raise BenchError(f"--cases must name sim, card or both, not {text!r}")
    return cases


def report(bench, wanted, results, bounds, larger_worse=()):
    """Print the worse case under each figure's name and each case under its own, and return the exit code.

    results holds each case's figures; a figure missing or not finite in any case fails the bench.
    """
    cases = list(results)
    for name in wanted:
        values = {case: results[case].get(name, math.nan) for case in cases}
        if not all(math.isfinite(value) for value in values.values()):
            print(f"bench: {bench} printed no finite {name} in every case: {values}", file=sys.stderr)
            return 1
        if len(cases) == 1:
            print(f"{name} = {values[cases[0]]:.6g}")
            continue
        print(f"{name} = {worse(name, values, bounds, larger_worse):.6g}")
        for case in cases:
            print(f"{name}_{case} = {values[case]:.6g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run an amplifier bench on the netlist as it is and with R1 at the card's coefficient")
    parser.add_argument("bench")
    parser.add_argument("--deck", help="bench deck (default build/benches/BENCH.spice)")
    parser.add_argument("--spec", default=str(ROOT / "signoff" / "ota.toml"),
                        help="configuration whose rows, and those of the file it includes, bound the figures")
    parser.add_argument("--figures", required=True, help="figures the bench must print, comma-separated")
    parser.add_argument("--cases", default=",".join(CASES),
                        help="R1 cases to run: sim (as simulated), card (at the card's coefficient), or both")
    parser.add_argument("--larger-worse", default="",
                        help="figures with no row whose larger value is the worse case, comma-separated")
    parser.add_argument("--reference", help="the net of the reference's diode-connected pfet, which op, startup and bias read")
    parser.add_argument("--dummies", type=int, help="op: dummy devices in the design")
    parser.add_argument("--idle", type=int, help="op: idle devices in the design")
    options = parser.parse_args(argv)

    try:
        environment = signoff_environment()
    except BenchError as error:
        print(f"bench: {error}", file=sys.stderr)
        return 2
    if options.bench == "op" and None in (options.reference, options.dummies, options.idle):
        print("bench: op needs --reference, --dummies and --idle", file=sys.stderr)
        return 2
    wanted = [name for name in options.figures.split(",") if name]
    try:
        cases = parse_cases(options.cases)
    except BenchError as error:
        print(f"bench: {error}", file=sys.stderr)
        return 2

    try:
        options.temp = float(environment["temp"])
        bounds = limits(options.spec)
        body = deck_body(options.deck or ROOT / "build" / "benches" / f"{options.bench}.spice")
        netlist = pathlib.Path(environment["netlist"]).read_text()
        texts = {"sim": netlist}
        if "card" in cases:
            texts["card"], changed = card.scale(netlist, options.temp, environment["res"])
            if not changed:
                raise BenchError("the netlist holds no res_xhigh_po or res_generic_nd to scale")
            progress(f"{options.bench} at {options.temp:g} C, {changed} resistors scaled for the card case")
        results = {}
        for case in cases:
            folder = pathlib.Path(environment["dir"]) / case
            results[case] = run_case(options.bench, case, texts[case], environment["header"], body, folder, options)
    except (BenchError, card.CardError, spice.NetlistError, operating_point.OperatingPointError, OSError) as error:
        print(f"bench: {options.bench}: {error}", file=sys.stderr)
        return 1

    return report(options.bench, wanted, results, bounds, options.larger_worse.split(","))


if __name__ == "__main__":
    sys.exit(main())
