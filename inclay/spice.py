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
    subcircuits, top = read(text)
    found = []

    def walk(instances, path, nets):
        for item in instances:
            mapped = [node if node == "0" else nets.get(node, ".".join([*path, node]) if path else node) for node in item.nodes]
            if MOSFET.fullmatch(item.model):
                if len(mapped) != 4:
                    raise NetlistError(f"{item.name} has {len(mapped)} nodes, a MOSFET has 4")
                found.append(Device([*path, item.name], item.model, *mapped, item.params))
            elif item.model.startswith(KIT_PREFIX):
                continue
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
