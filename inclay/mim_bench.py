# MiM array bench
import argparse
import os
import pathlib
import re
import sys

from . import bench

DEVICE = "sky130_fd_pr__cap_mim_m3_1"
FREQUENCY = 1e6
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class BenchError(RuntimeError):
    pass


def progress(text):
    print(f"mim_bench: {text}", file=sys.stderr, flush=True)


def number(word):
    """A SPICE number with an optional scale suffix, such as 18, 1.5e-15 or 0.3f."""
    match = re.fullmatch(rf"({NUMBER})(meg|[fpnumkg])?", word.strip().lower())
    if match is None:
        raise BenchError(f"{word!r} is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def net(node):
    """The net of an extracted node: RC extraction names a net's pieces NET__*."""
    return node.split("__", 1)[0]


def read_cell(text, cell):
    """The ports and MiM units of one subcircuit of an extracted netlist.

    Returns (ports, units), each unit as (name, top node, bottom node, w, l).
    Every line of the subcircuit must be a comment, a wire resistor or
    capacitor, or a MiM unit; anything else stops the bench.
    """
    lines = []
    for index, raw in enumerate(text.splitlines(), start=1):
        if raw.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + raw[1:])
        else:
            lines.append((index, raw))

    ports, units, inside, found = None, [], False, False
    for line_number, raw in lines:
        words = raw.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise BenchError(f"line {line_number}: .subckt without a name")
            inside = words[1] == cell
            if inside:
                if found:
                    raise BenchError(f"line {line_number}: a second subcircuit {cell}")
                found, ports = True, words[2:]
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside:
            continue

        if head[0] in "rc" and len(words) == 4:
            number(words[3])
            continue
        if head[0] == "x" and DEVICE in words:
            index = words.index(DEVICE)
            if index != 3:
                raise BenchError(f"line {line_number}: a MiM unit needs two plate nodes: {raw.strip()}")
            values = {}
            for word in words[index + 1:]:
                key, equals, value = word.partition("=")
                if not equals:
                    raise BenchError(f"line {line_number}: parameter {word!r} has no value")
                values[key.lower()] = number(value)
            if "w" not in values or "l" not in values:
                raise BenchError(f"line {line_number}: a MiM unit without w and l: {raw.strip()}")
            units.append((words[0], words[1], words[2], values["w"], values["l"]))
            continue
        raise BenchError(f"line {line_number}: not a MiM unit, wire resistor or capacitor: {raw.strip()}")

    if not found:
        raise BenchError(f"no subcircuit {cell} in the netlist")
    return ports, units


def active(units):
    """Units whose plates are on two nets; a dummy has both on one."""
    return [unit for unit in units if net(unit[1]) != net(unit[2])]


def deviations(values):
    """Each value's deviation from the mean of all, in percent."""
    if len(values) < 2:
        raise BenchError(f"{len(values)} MiM unit{'s' * (len(values) != 1)}, at least 2 are needed")
    mean = sum(values) / len(values)
    if not mean > 0:
        raise BenchError(f"mean unit capacitance {mean} F is not positive")
    return [100 * (value - mean) / mean for value in values]


def worst(values):
    return max(abs(deviation) for deviation in deviations(values))


def simulate(name, deck, folder):
    """Run one ngspice deck in its own folder and return its 'name = number' lines."""
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    path = run / f"{name}.spice"
    path.write_text(deck)
    try:
        output = bench.run_ngspice(path, run)
    except bench.BenchError as error:
        raise BenchError(str(error)) from None
    return {name.lower(): float(value) for name, value in re.findall(rf"(?m)^(\w+)\s*=\s*({NUMBER})\s*$", output)}


def control(measures):
    lines = [".control", "set num_threads=1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    for name, source in measures:
        lines.append(f"let {name} = abs(i({source})) / (2 * pi * {FREQUENCY:g})")
        lines.append(f"print {name}")
    return lines + [".endc", ".end"]


def unit_deck(header, units):
    """Every unit alone, each with its own 1 V AC source on its top plate."""
    lines = ["* MiM units alone", f'.include "{header}"']
    measures = []
    for index, (_, _, _, w, l) in enumerate(units):
        lines.append(f"vunit{index} plate{index} 0 dc 0 ac 1")
        lines.append(f"xunit{index} plate{index} 0 {DEVICE} w={w:g} l={l:g}")
        measures.append((f"cunit{index}", f"vunit{index}"))
    return "\n".join(lines + control(measures)) + "\n"


def cell_deck(header, netlist, cell, ports, top, bottom):
    """The whole extracted cell, 1 V AC on the top plate, current read at the bottom plate."""
    nodes = {port: ("top" if port == top else "bottom" if port == bottom else "0") for port in ports}
    lines = ["* MiM cell between its plates", f'.include "{header}"', f'.include "{netlist}"',
             "vtop top 0 dc 0 ac 1", "vbottom bottom 0 dc 0",
             f"xcell {' '.join(nodes[port] for port in ports)} {cell}"]
    return "\n".join(lines + control([("ctotal", "vbottom")])) + "\n"


def measure(netlist, header, folder, cell, top, bottom):
    """Figures of one extracted cell, and each unit's name, capacitance (F) and deviation (%)."""
    netlist, header, folder = pathlib.Path(netlist), pathlib.Path(header), pathlib.Path(folder)
    for path in (netlist, header):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    folder.mkdir(parents=True, exist_ok=True)

    # read the units
    ports, units = read_cell(netlist.read_text(), cell)
    for port in (top, bottom):
        if port not in ports:
            raise BenchError(f"{cell} has no port {port} (ports: {' '.join(ports)})")
    signal = active(units)
    progress(f"{len(units)} MiM units in {cell}, {len(units) - len(signal)} of them dummies")
    if len(signal) < 2:
        raise BenchError(f"{len(signal)} MiM units with separate plates in {cell}, at least 2 are needed")

    # simulate each unit alone, then the whole cell
    progress(f"AC at {FREQUENCY:g} Hz on each unit alone")
    found = simulate("units", unit_deck(header.resolve(), signal), folder)
    try:
        values = [found[f"cunit{index}"] for index in range(len(signal))]
    except KeyError as missing:
        raise BenchError(f"ngspice printed no {missing.args[0]}") from None
    progress(f"AC at {FREQUENCY:g} Hz on the whole cell")
    found = simulate("cell", cell_deck(header.resolve(), netlist.resolve(), cell, ports, top, bottom), folder)
    if "ctotal" not in found:
        raise BenchError("ngspice printed no ctotal")

    spread = deviations(values)
    for (name, *_), value, deviation in zip(signal, values, spread):
        progress(f"{name} {value * 1e15:.3f} fF, {deviation:+.4f} %")
    figures = {"unit_err_pct": worst(values), "unit_pf": sum(values) / len(values) * 1e12,
               "drawn_pf": sum(values) * 1e12, "total_pf": found["ctotal"] * 1e12}
    return figures, [(unit[0], value, deviation) for unit, value, deviation in zip(signal, values, spread)]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Unit spread and plate-to-plate capacitance of extracted MiM arrays")
    parser.add_argument("--cell", action="append", help="a cell to measure, once for each cell (default: ota_cc)")
    parser.add_argument("--top", default="top", help="the cell's top-plate port")
    parser.add_argument("--bottom", default="bottom", help="the cell's bottom-plate port")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    if not args.netlist or not args.header:
        print("mim_bench: give --netlist and --header, or run under signoff", file=sys.stderr)
        return 2
    cells = args.cell or ["ota_cc"]
    if len(set(cells)) != len(cells):
        print(f"mim_bench: a cell is named twice in {' '.join(cells)}", file=sys.stderr)
        return 2

    # measure every cell before printing, so that a failure prints no figure
    results = []
    for cell in cells:
        folder = pathlib.Path(args.dir) / cell if len(cells) > 1 else args.dir
        try:
            figures, _ = measure(args.netlist, args.header, folder, cell, args.top, args.bottom)
        except BenchError as failure:
            print(f"mim_bench: {cell}: {failure}", file=sys.stderr)
            return 1
        results.append((cell, figures))
    for cell, figures in results:
        print(f"mim {cell}", flush=True)
        for name, value in figures.items():
            print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
