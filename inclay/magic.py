# Magic Tcl writer
from . import tech

# The pin classes and uses that Magic's port command takes, which lef write turns into
# DIRECTION and USE
PORT_CLASSES = ("input", "output", "inout", "tristate", "feedthrough")
PORT_USES = ("signal", "analog", "power", "ground", "clock")

# Cell orientations, as a point (x, y) of the child lands in the parent about the child's origin
ORIENTATIONS = {
    "0": lambda x, y: (x, y),
    "90": lambda x, y: (y, -x),
    "180": lambda x, y: (-x, -y),
    "270": lambda x, y: (-y, x),
    "h": lambda x, y: (-x, y),
    "v": lambda x, y: (x, -y),
}


def um(value):
    return f"{tech.snap(value):.3f}um"


class Script:
    """A cell's drawing, kept both as Magic Tcl lines and as operations.

    ops holds one tuple for each shape, label, placement or device call, in
    drawing order, so that a second writer can draw the same cell:
    ("paint", layer, rect), ("label", name, layer, rect, port),
    ("place_cell", cell, instance, x, y), ("place_turned", cell, instance, x,
    y, orientation), ("device", variable, device, params),
    ("place_device", variable, instance, x, y) and ("fixed_device", device,
    instance, x, y).
    """

    def __init__(self):
        self.lines = []
        self.devices = []
        self.ops = []

    def text(self):
        return "\n".join(self.lines) + "\n"

    def comment(self, words):
        self.lines.append(f"# {words}")

    def raw(self, line):
        """A Tcl line that draws nothing, kept out of ops."""
        self.lines.append(line)

    def box(self, rect):
        x0, y0, x1, y1 = rect
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"box {rect} is empty")
        self.lines.append(f"box values {um(x0)} {um(y0)} {um(x1)} {um(y1)}")

    def paint(self, layer, rect):
        self.box(rect)
        self.lines.append(f"paint {tech.MAGIC[layer]}")
        self.ops.append(("paint", layer, tuple(rect)))

    def via1(self, x, y):
        """Draw one via1 cut centred at (x, y) with its met1 and met2 landing."""
        half = tech.VIA1_DRAWN / 2
        pad = half + tech.RULES["via.5a"] - tech.RULES["via.4a"]
        self.paint("met1", (x - pad, y - pad, x + pad, y + pad))
        self.paint("met2", (x - pad, y - pad, x + pad, y + pad))
        self.paint("via1", (x - half, y - half, x + half, y + half))

    def via2(self, x, y):
        """Draw one via2 cut centred at (x, y) with its met2 and met3 landing."""
        half = tech.VIA2_DRAWN / 2
        pad = tech.RULES["via2.1a"] / 2 + tech.RULES["via2.5"]
        self.paint("met2", (x - pad, y - pad, x + pad, y + pad))
        self.paint("met3", (x - pad, y - pad, x + pad, y + pad))
        self.paint("via2", (x - half, y - half, x + half, y + half))

    def via3(self, x, y):
        """Draw one via3 cut centred at (x, y) with its met3 and met4 landing."""
        half = tech.VIA3_DRAWN / 2
        pad = tech.RULES["via3.1"] / 2 + tech.RULES["via3.5"]
        self.paint("met3", (x - pad, y - pad, x + pad, y + pad))
        self.paint("met4", (x - pad, y - pad, x + pad, y + pad))
        self.paint("via3", (x - half, y - half, x + half, y + half))

    def label(self, name, layer, rect, port=None, kind=None):
        """Place a label on metal; a port number makes it a pin, and kind gives
        the pin's LEF direction and use, as ("input", "analog")."""
        self.box(rect)
        self.lines.append(f"label {name} c {tech.MAGIC[layer]}")
        if port is not None:
            self.lines.append(f"port make {port}")
            if kind is not None:
                direction, use = kind
                if direction not in PORT_CLASSES or use not in PORT_USES:
                    raise ValueError(f"pin {name}: no LEF direction {direction!r} or use {use!r}")
                self.lines.append(f"port class {direction}")
                self.lines.append(f"port use {use}")
        self.ops.append(("label", name, layer, tuple(rect), port))

    def pins(self, ports, order, kinds=None):
        """Sort ports into the order of their names and label each as a numbered pin,
        with its direction and use from kinds where it names the pin."""
        ports.sort(key=lambda port: order.index(port.name))
        for index, port in enumerate(ports, start=1):
            self.label(port.name, port.layer, port.rect, port=index, kind=(kinds or {}).get(port.name))

    def make_device(self, variable, device, **params):
        """Generate one device cell and keep its name in a Tcl variable."""
        words = " ".join(f"{key} {value}" for key, value in params.items())
        self.devices.append(variable)
        self.lines.append(f"set {variable} [magic::gencell_makecell sky130::{device} {words}]")
        self.ops.append(("device", variable, device, dict(params)))

    def place_device(self, variable, instance, x, y):
        """Place a generated device with its origin at (x, y)."""
        self.lines.append(f"getcell ${variable} child 0 0 parent {um(x)} {um(y)}")
        self.lines.append(f"identify {instance}")
        self.ops.append(("place_device", variable, instance, x, y))

    def place_fixed(self, device, instance, x, y):
        """Place one of the kit's fixed-layout devices from Magic's generator,
        its lower left corner at (x, y). The generator reads the device from
        the kit at build time."""
        self.lines.append(f"box values {um(x)} {um(y)} {um(x)} {um(y)}")
        self.lines.append(f"magic::gencell sky130::{device} {instance} nx 1 ny 1")
        self.lines.append(f"identify {instance}")
        self.ops.append(("fixed_device", device, instance, x, y))

    def place_cell(self, cell_name, instance, x=0.0, y=0.0):
        """Place a saved cell with its origin at (x, y)."""
        self.lines.append(f"getcell {cell_name} child 0 0 parent {um(x)} {um(y)}")
        self.lines.append(f"identify {instance}")
        self.ops.append(("place_cell", cell_name, instance, x, y))

    def place_turned(self, cell_name, instance, x, y, orientation):
        """Place a saved cell turned or flipped about its origin, the origin at (x, y).
        orientation is Magic's: "90" turns clockwise, "270" anticlockwise, "h" flips left to right."""
        if orientation not in ORIENTATIONS:
            raise ValueError(f"{instance}: no orientation {orientation!r}; Magic's are {', '.join(ORIENTATIONS)}")
        self.lines.append(f"getcell {cell_name} {orientation} child 0 0 parent {um(x)} {um(y)}")
        self.lines.append(f"identify {instance}")
        self.ops.append(("place_turned", cell_name, instance, x, y, orientation))


def cell_script(cell, gds_path, lef_path=None):
    """Whole Magic batch script for a cell and the subcells it places.

    Magic runs it in the folder that takes the .mag files, so that the
    generated device cells are saved beside the cell.
    """
    script = Script()
    script.raw("drc off")
    for child in cell.children():
        script.comment(f"cell {child.name}")
        script.raw(f"cellname create {child.name}")
        script.raw(f"load {child.name}")
        script.lines.extend(child.tcl.lines)
        script.raw(f"save {child.name}")
    script.comment(f"cell {cell.name}")
    script.raw(f"cellname create {cell.name}")
    script.raw(f"load {cell.name}")
    script.lines.extend(cell.tcl.lines)
    script.raw("select top cell")
    for variable in cell.tcl.devices:
        script.raw(f"writeall force ${variable}")
    script.raw(f"save {cell.name}")
    script.raw(f"gds write {gds_path}")
    if lef_path is not None:
        script.raw(f"lef write {lef_path}")
    script.raw("quit -noprompt")
    return script.text()
