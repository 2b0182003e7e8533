# Cell description
from dataclasses import dataclass, field

from .magic import Script


@dataclass
class Port:
    name: str
    layer: str
    rect: tuple


@dataclass
class Ring:
    """A guard ring that the geometry check must find closed around a group.

    kind is "ntap" or "ptap"; group names what must lie in the ring's hole:
    "pfet_gates", "nfet_gates", "nwell" or, for a ring cell with nothing
    inside, "hole", the drawn hole (x0, y0, x1, y1) in um. A label, where
    given, is the port that must reach the ring's tap, and no other ring's
    label may share its net.
    """
    name: str
    kind: str
    group: str
    hole: list = None
    label: str = None


@dataclass
class Pair:
    """Two device halves whose gate-area centroids must coincide."""
    name: str
    device: str
    gate_a: str
    gate_b: str


@dataclass
class Mirror:
    """A reference group and output groups, found from their drain labels,
    whose gate-area centroids must coincide."""
    name: str
    device: str
    reference: str
    outputs: list


@dataclass
class Emitters:
    """A single bipolar device and a group of the same device, found from
    their emitter labels, whose emitter-area centroids must coincide."""
    name: str
    device: str
    single: str
    group: str


@dataclass
class Centred:
    """A resistor of an array, found from a label on one of its pins, whose
    body-area centroid must lie on the centre of every resistor body in the
    cell, dummies included."""
    name: str
    label: str


@dataclass
class Cell:
    name: str
    tcl: Script
    netlist: str
    ports: list
    bbox: tuple
    subcells: list = field(default_factory=list)
    rings: list = field(default_factory=list)
    pairs: list = field(default_factory=list)
    mirrors: list = field(default_factory=list)
    emitters: list = field(default_factory=list)
    centred: list = field(default_factory=list)
    dummies: int = 0

    def children(self):
        """Subcells in the order in which they must be drawn."""
        ordered = []
        for child in self.subcells:
            for grandchild in child.children():
                if grandchild.name not in [c.name for c in ordered]:
                    ordered.append(grandchild)
            if child.name not in [c.name for c in ordered]:
                ordered.append(child)
        return ordered

    @property
    def width(self):
        return self.bbox[2] - self.bbox[0]

    @property
    def height(self):
        return self.bbox[3] - self.bbox[1]

    def declaration(self, gds_path):
        """What the geometry check needs to know of this cell."""
        return {
            "cell": self.name,
            "gds": str(gds_path),
            "rings": [{key: value for key, value in vars(ring).items() if value is not None} for ring in self.rings],
            "pairs": [vars(pair) for pair in self.pairs],
            "mirrors": [vars(mirror) for mirror in self.mirrors],
            "emitters": [vars(emitters) for emitters in self.emitters],
            "centred": [vars(resistor) for resistor in self.centred],
        }
