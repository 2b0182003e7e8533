# Wiring capacitance that a block's routes add
import argparse
import pathlib
import re
import sys

from inclay import spice
from inclay.library import AMPLIFIER, BANDGAP

ROOT = pathlib.Path(__file__).resolve().parents[1]
BLOCK = ROOT / "build" / "signoff" / "ota" / "netlists" / "ota.spice"
CELLS = ROOT / "build" / "signoff" / "primitives" / "netlists"
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
SCALE = {"f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9}

# The loop's budget for the block's own routes (fF): to ground or supply, and coupling into inn
BUDGET = {"v1": 100.0, "d1": 100.0, "nc": 50.0, "tail": None, "out": None}
COUPLING_BUDGET = {("out", "inn"): 5.0, ("nc", "inn"): 5.0, ("v1", "d1"): None}

# The bandgap's taps, nodes A and B and the gate line, and what couples into the taps from the
# amplifier's output and the supply. The plan sets no budget for them.
BANDGAP_NETS = {"ta": None, "tb": None, "na": None, "nb": None, "pg": None}
BANDGAP_COUPLINGS = {("pg", "ta"): None, ("pg", "tb"): None, ("vdd", "ta"): None, ("vdd", "tb"): None,
                     ("ta", "tb"): None}

# Each block's table of instances, nets and pairs
DESIGNS = {
    "ota": (AMPLIFIER, BUDGET, COUPLING_BUDGET),
    "bandgap": (BANDGAP, BANDGAP_NETS, BANDGAP_COUPLINGS),
}


class ParasiticError(ValueError):
    pass


def farads(text):
    """A capacitor's value in farads; SPICE scale letters f, p, a and n are read, anything else refused."""
    match = re.fullmatch(rf"({NUMBER.pattern})([fpan]?)f?", text.lower())
    if not match:
        raise ParasiticError(f"capacitance {text!r} is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def net(node):
    """The net of an extracted node: Magic names a piece of net NET as NET__..."""
    return node.split("__", 1)[0]


def capacitors(text, subcircuit):
    """(net, net, fF) for every capacitor of one subcircuit, with each node taken to its net."""
    found, inside, seen = [], False, False
    for line in spice.lines(text):
        words = line.split()
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == subcircuit
            seen = seen or inside
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("c"):
            if len(words) < 4:
                raise ParasiticError(f"capacitor line with no value: {line}")
            found.append((net(words[1]), net(words[2]), farads(words[3]) * 1e15))
    if not seen:
        raise ParasiticError(f"no subcircuit {subcircuit} in the netlist")
    return found


def totals(caps, nets, pairs):
    """Capacitance on each net to every other net, and between each pair of nets, in fF."""
    on = {name: 0.0 for name in nets}
    between = {pair: 0.0 for pair in pairs}
    for first, second, value in caps:
        if first == second:
            continue
        for name in (first, second):
            if name in on:
                on[name] += value
        for pair in pairs:
            if {first, second} == set(pair):
                between[pair] += value
    return on, between


def cells_alone(folder, table=AMPLIFIER):
    """The cells' own extracted capacitors, with each cell's port nets renamed to the block's nets
    and its inner nets kept apart under the instance's name."""
    caps = []
    for instance, cell, nets in table:
        path = pathlib.Path(folder) / f"{cell}.spice"
        if not path.is_file():
            raise ParasiticError(f"{path} is missing; extract it with 'signoff extract'")
        for first, second, value in capacitors(path.read_text(), cell):
            caps.append((nets.get(first, f"{instance}.{first}"), nets.get(second, f"{instance}.{second}"), value))
    return caps


def study(block_text, cells_folder, design="ota"):
    """Rows of (net, block, cells, routes, budget) and of (pair, block, cells, routes, budget)."""
    if design not in DESIGNS:
        raise ParasiticError(f"no block {design!r}; the study knows {', '.join(DESIGNS)}")
    table, budget, coupling_budget = DESIGNS[design]
    pairs = list(coupling_budget)
    block_on, block_between = totals(capacitors(block_text, design), budget, pairs)
    cell_on, cell_between = totals(cells_alone(cells_folder, table), budget, pairs)
    nets = [(name, block_on[name], cell_on[name], block_on[name] - cell_on[name], budget[name]) for name in budget]
    couplings = [(pair, block_between[pair], cell_between[pair], block_between[pair] - cell_between[pair],
                  coupling_budget[pair]) for pair in pairs]
    for name, block, _, _, _ in nets:
        if block <= 0:
            raise ParasiticError(f"the block's netlist has no capacitance on {name}")
    return nets, couplings


def over(routes, budget):
    # a millionth of a femtofarad absorbs the rounding of the unit conversion
    return budget is not None and routes - budget > 1e-6


def table(nets, couplings, command, digits=1):
    """The rows as an rST list table; the budget columns are left out when no row has a budget."""
    rows = [(f"``{name}``", *values) for name, *values in nets]
    rows += [(f"``{first}`` to ``{second}``", *values) for (first, second), *values in couplings]
    budgets = any(row[4] is not None for row in rows)
    lines = [f".. Generated by '{command}'; edit study/parasitics.py, not this file.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Net or pair", "     - Block (fF)", "     - Cells alone (fF)", "     - Routes add (fF)"]
    if budgets:
        lines += ["     - Budget (fF)", "     - Within"]
    for label, block, cells, routes, budget in rows:
        lines += [f"   * - {label}", f"     - {block:.{digits}f}", f"     - {cells:.{digits}f}",
                  f"     - {routes:.{digits}f}"]
        if budgets:
            within = "" if budget is None else ("no" if over(routes, budget) else "yes")
            lines += [f"     - {'' if budget is None else f'{budget:g}'}", f"     - {within}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="List the wiring capacitance that a block's routes add")
    parser.add_argument("--design", choices=list(DESIGNS), default="ota", help="the block (default: ota)")
    parser.add_argument("--block", default=str(BLOCK), help="the block's extracted netlist")
    parser.add_argument("--cells", default=str(CELLS), help="folder of the cells' extracted netlists")
    parser.add_argument("--digits", type=int, default=1, help="decimals of each figure (default: 1)")
    args = parser.parse_args(argv)
    try:
        block = pathlib.Path(args.block)
        if not block.is_file():
            raise ParasiticError(f"{block} is missing; extract it with 'signoff extract'")
        nets, couplings = study(block.read_text(), args.cells, args.design)
    except (ParasiticError, spice.NetlistError, OSError) as error:
        print(f"parasitics: {error}", file=sys.stderr)
        return 1
    command = " ".join(["python3 -m study.parasitics", *(argv if argv is not None else sys.argv[1:])])
    print(table(nets, couplings, command, args.digits), end="")
    for name, _, _, routes, budget in nets:
        if over(routes, budget):
            print(f"parasitics: {name} is {routes - budget:.1f} fF over its budget", file=sys.stderr)
    for (first, second), _, _, routes, budget in couplings:
        if over(routes, budget):
            print(f"parasitics: {first} to {second} is {routes - budget:.1f} fF over its budget", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
