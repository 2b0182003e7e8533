# SPICE writer for cell netlists
from dataclasses import dataclass

from . import tech


@dataclass
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    w: float
    l: float

    def line(self):
        return (f"X{self.name} {self.drain} {self.gate} {self.source} {self.body} {self.model} "
                f"w={fmt(self.w)} l={fmt(self.l)}")


def fmt(value):
    text = f"{tech.snap(value):.3f}".rstrip("0").rstrip(".")
    return text or "0"


def subckt(name, ports, devices, title=None):
    lines = []
    if title:
        lines.append(f"* {title}")
    lines.append(f".subckt {name} {' '.join(ports)}")
    lines.extend(device.line() for device in devices)
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
