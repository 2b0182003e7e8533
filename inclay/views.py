# Pins of a block's views: its LEF, its xschem symbol and its sign-off configuration
import pathlib
import re
import sys
import tomllib

# xschem's pin directions for each LEF direction
SYMBOL_DIRECTION = {"INPUT": "in", "OUTPUT": "out", "INOUT": "inout"}


class ViewError(RuntimeError):
    pass


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ViewError(f"no file {path}")
    return path.read_text()


def lef_pins(path, macro):
    """The macro's pins in the LEF's order, each with its DIRECTION."""
    text = read(path)
    found = re.search(rf"^MACRO\s+{re.escape(macro)}\s*$(.*?)^END\s+{re.escape(macro)}\s*$", text, re.M | re.S)
    if not found:
        raise ViewError(f"{path} holds no MACRO {macro}")
    pins = []
    for name, body in re.findall(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", found.group(1), re.M | re.S):
        directions = re.findall(r"^\s*DIRECTION\s+(\w+)\s*;", body, re.M)
        if len(directions) != 1:
            raise ViewError(f"{path}: pin {name} has {len(directions)} DIRECTION lines, not one")
        if directions[0] not in SYMBOL_DIRECTION:
            raise ViewError(f"{path}: pin {name} has the direction {directions[0]}, which no symbol pin has")
        pins.append((name, directions[0]))
    if not pins:
        raise ViewError(f"{path}: MACRO {macro} has no PIN")
    return pins


def symbol_pins(path):
    """The symbol's pins in its order (the order xschem netlists them), each with its dir."""
    pins = []
    for line in read(path).splitlines():
        if not line.startswith("B 5 "):
            continue
        attributes = re.search(r"\{(.*)\}\s*$", line)
        if not attributes:
            raise ViewError(f"{path}: can't read the pin line {line!r}")
        name = re.search(r"(?:^|\s)name=(\S+)", attributes.group(1))
        direction = re.search(r"(?:^|\s)dir=(\S+)", attributes.group(1))
        if not name or not direction:
            raise ViewError(f"{path}: the pin line {line!r} needs a name and a dir")
        pins.append((name.group(1), direction.group(1)))
    if not pins:
        raise ViewError(f"{path} has no pin")
    return pins


def config_ports(path, cell):
    """The ports of one cell of a sign-off configuration, in its order."""
    try:
        config = tomllib.loads(read(path))
    except tomllib.TOMLDecodeError as error:
        raise ViewError(f"can't read {path}: {error}") from None
    entries = [entry for entry in config.get("cell", []) if entry.get("name") == cell]
    if len(entries) != 1 or not isinstance(entries[0].get("ports"), str):
        raise ViewError(f"{path} has {len(entries)} [[cell]] entries for {cell} with ports, not one")
    return entries[0]["ports"].split()


def compare(lef, symbol, ports):
    """Every difference between the three lists of pins; none when they agree."""
    problems = []
    names = {"LEF": [name for name, _ in lef], "symbol": [name for name, _ in symbol]}
    for view, listed in names.items():
        if len(set(listed)) != len(listed):
            problems.append(f"the {view} names a pin twice: {' '.join(listed)}")
        if listed != ports:
            missing = [name for name in ports if name not in listed]
            extra = [name for name in listed if name not in ports]
            if missing or extra:
                problems.append(f"the {view}'s pins {' '.join(listed)} miss {' '.join(missing) or 'none'} and add "
                                f"{' '.join(extra) or 'none'} against the configuration's {' '.join(ports)}")
            else:
                problems.append(f"the {view}'s pins run {' '.join(listed)}, not in the configuration's order {' '.join(ports)}")
    directions = dict(symbol)
    for name, direction in lef:
        if name in directions and directions[name] != SYMBOL_DIRECTION[direction]:
            problems.append(f"pin {name} is {direction} in the LEF and dir={directions[name]} in the symbol")
    return problems


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(description="Compare a block's LEF, symbol and configured ports")
    parser.add_argument("cell")
    parser.add_argument("--lef", required=True)
    parser.add_argument("--symbol", required=True)
    parser.add_argument("--config", required=True)
    options = parser.parse_args(argv)
    try:
        problems = compare(lef_pins(options.lef, options.cell), symbol_pins(options.symbol),
                           config_ports(options.config, options.cell))
    except ViewError as error:
        print(f"views: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"views: {problem}", file=sys.stderr)
    if not problems:
        print(f"views: {options.cell}'s LEF, symbol and configuration name the same pins in the same order")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
