# SPICE netlist reading
import re
from dataclasses import dataclass, field

KIT_PREFIX = "sky130_fd_pr__"
MOSFET = re.compile(r"sky130_fd_pr__[np]fet_\w+")


class NetlistError(ValueError):
    pass


@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    params: dict


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list = field(default_factory=list)


@dataclass
class Device:
    """A kit MOSFET reached through the hierarchy, with its nets named at the top level."""
    path: list
    model: str
    drain: str
    gate: str
    source: str
    body: str
    params: dict

    @property
    def name(self):
        return ".".join(self.path)

    def vector(self, quantity):
        """ngspice's name for an operating-point quantity of this device."""
        return f"@m.{self.name}.m{self.model}[{quantity}]"


def lines(text):
    """Whole logical lines in lower case, without comments or continuations."""
    joined = []
    for raw in text.splitlines():
        line = re.sub(r"(\s\$\s.*|;.*)$", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"continuation with nothing to continue: {raw.strip()}")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return [line.lower() for line in joined]


def instance(line):
    words = re.findall(r"""(?:'[^']*'|"[^"]*"|\{[^}]*\}|\S)+""", re.sub(r"\s*=\s*", "=", line))
    words = [word for word in words if word != "params:"]
    plain = [word for word in words[1:] if "=" not in word]
    params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    if len(plain) < 2:
        raise NetlistError(f"instance with no nodes or no subcircuit: {line}")
    return Instance(words[0], plain[:-1], plain[-1], params)


def read(text):
    """Subcircuits by name, and the instances at the top level, outside any control block."""
    subcircuits, top, inside, control = {}, [], [], False
    for line in lines(text):
        first = line.split()[0]
        if first == ".control":
            control = True
        elif first == ".endc":
            control = False
        if control or first == ".endc":
            continue
        if first == ".subckt":
            words = line.split()
            if len(words) < 2:
                raise NetlistError(f"unnamed subcircuit: {line}")
            inside.append(Subcircuit(words[1], [word for word in words[2:] if "=" not in word and word != "params:"]))
        elif first == ".ends":
            if not inside:
                raise NetlistError(".ends with no .subckt")
            part = inside.pop()
            # ngspice keeps the first definition, so this does too
            subcircuits.setdefault(part.name, part)
        elif first.startswith("x"):
            (inside[-1].instances if inside else top).append(instance(line))
    if inside:
        raise NetlistError(f".subckt {inside[-1].name} has no .ends")
    return subcircuits, top


def devices(text):
    """Every kit MOSFET under the top-level instances, in netlist order."""
    found = []
    for path, item, mapped in kit_instances(text):
        if MOSFET.fullmatch(item.model):
            if len(mapped) != 4:
                raise NetlistError(f"{item.name} has {len(mapped)} nodes, a MOSFET has 4")
            found.append(Device(path, item.model, *mapped, item.params))
    return found


def kit_instances(text):
    """Every kit device under the top-level instances as (path, instance, nodes),
    with its nodes named at the top level, in netlist order."""
    subcircuits, top = read(text)
    found = []

    def walk(instances, path, nets):
        for item in instances:
            mapped = [node if node == "0" else nets.get(node, ".".join([*path, node]) if path else node) for node in item.nodes]
            if item.model.startswith(KIT_PREFIX):
                found.append(([*path, item.name], item, mapped))
            elif item.model in subcircuits:
                part = subcircuits[item.model]
                if len(part.ports) != len(mapped):
                    raise NetlistError(f"{item.name} gives {len(mapped)} nodes to {part.name}, which has {len(part.ports)} ports")
                if len(path) > 20:
                    raise NetlistError(f"{item.name}: the hierarchy is deeper than 20 levels")
                walk(part.instances, [*path, item.name], dict(zip(part.ports, mapped)))
            else:
                raise NetlistError(f"{item.name} instantiates {item.model}, which is neither a kit device nor a subcircuit here")

    walk(top, [], {})
    return found


def edit(text, edits):
    """The netlist with each edit made, as whole lines.

    ("size", NAME, {KEY: VALUE}) sets parameters of one instance; ("units", PREFIX, N) keeps the
    first N of the instances PREFIXa, PREFIXb ... (or PREFIX1, PREFIX2 ...) or repeats the first up to N.
    Names and keys are matched without regard to case.
    """
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    first = lambda line: line.split()[0].lower() if line.split() else ""
    for kind, name, value in edits:
        if kind == "size":
            found = [index for index, line in enumerate(lines) if first(line) == name.lower()]
            if len(found) != 1:
                raise NetlistError(f"no instance named {name} in the netlist")
            line = lines[found[0]]
            for key, number in value.items():
                line, count = re.subn(rf"(?i)(?<=\s){key}=\S+", f"{key}={number}", line)
                if count != 1:
                    raise NetlistError(f"{name} has no single {key}=")
            lines[found[0]] = line
        elif kind == "units":
            pattern = re.compile(rf"(?i){re.escape(name)}([a-z]|\d+)")
            group = [index for index, line in enumerate(lines) if pattern.fullmatch(first(line))]
            if not group:
                raise NetlistError(f"no unit group {name} in the netlist")
            template = lines[group[0]]
            digits = template.split()[0][len(name):].isdigit()
            units = [lines[index] for index in group][:value]
            while len(units) < value:
                suffix = str(len(units) + 1) if digits else chr(ord("a") + len(units))
                units.append(template.split()[0][:len(name)] + suffix + template[len(template.split()[0]):])
            lines = lines[:group[0]] + units + [line for index, line in enumerate(lines) if index > group[0] and index not in group]
        else:
            raise NetlistError(f"unknown edit {kind}")
    return "\n".join(lines) + "\n"
