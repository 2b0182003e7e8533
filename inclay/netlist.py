# SPICE writer for cell netlists
from dataclasses import dataclass

from . import tech

# Source and drain length of a unit (um), as in the kit's schematic symbols
DIFFUSION = 0.29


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
        # Give each unit the drain and source of a single-finger device, so that the schematic
        # carries junctions as the layout does
        area = f"{self.w * DIFFUSION:.6g}"
        perimeter = f"{2 * (self.w + DIFFUSION):.6g}"
        return (f"X{self.name} {self.drain} {self.gate} {self.source} {self.body} {self.model} "
                f"w={fmt(self.w)} l={fmt(self.l)} ad={area} as={area} pd={perimeter} ps={perimeter}")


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
