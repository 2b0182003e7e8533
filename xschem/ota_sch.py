# CTIA amplifier schematic writer
"""Types out xschem/ota.sch: the amplifier as the cells that its layout places.

Run from the project's root: python3 xschem/ota_sch.py > xschem/ota.sch
"""
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from inclay.library import AMPLIFIER as INSTANCES  # noqa: E402
PIN = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)")

PORTS = [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "inp"), ("ipin", "inn"), ("opin", "out")]
PITCH = 500
NOTES = """CTIA amplifier: two-stage Miller OTA in weak inversion with its K = 4 beta-multiplier bias.
Each symbol is a cell of the library, whose netlist comes from inclay/library.py.
Every pfet current source is a 200/1 unit of the bias mirror: M44 the diode on pb, M33, M12, M5 eight, M7 nine.
M5 and M7 reach tail and out through cascodes, whose gate pc lies Rc 2 Iref and M46's VSG below vdd,
so that the output's and the inputs' swing no longer kicks pb.
M9's gate comes from M10 on M6R, the replica of M6 at M6's current density, so Rz tracks 1/gm6.
R1 is res_xhigh_po in series with res_generic_nd, whose positive coefficient flattens Iref over temperature.
Written by xschem/ota_sch.py; edit that script, not this file."""


def pins(cell):
    """Pin centres of a cell's symbol, in its pin order."""
    path = ROOT / "xschem" / f"{cell}.sym"
    if not path.is_file():
        raise SystemExit(f"ota_sch: no symbol {path}")
    found = []
    for line in path.read_text().splitlines():
        match = PIN.match(line)
        if match:
            x0, y0, x1, y1 = (float(value) for value in match.groups()[:4])
            found.append((match.group(5), (x0 + x1) / 2, (y0 + y1) / 2))
    if not found:
        raise SystemExit(f"ota_sch: {path} has no pins")
    return found


def number(value):
    return f"{value:g}"


def schematic():
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    lines.append(f"T {{{NOTES}}} -400 -700 0 0 0.3 0.3 {{}}")

    # ports
    for index, (kind, net) in enumerate(PORTS):
        lines.append(f"C {{devices/{kind}.sym}} -400 {-400 + 30 * index} 0 0 {{name=p{index + 1} lab={net}}}")

    # cells, each pin with a label of its net
    label = 0
    for position, (name, cell, nets) in enumerate(INSTANCES):
        x, y = PITCH * position, 0
        lines.append(f"C {{xschem/{cell}.sym}} {x} {y} 0 0 {{name={name}}}")
        found = pins(cell)
        if sorted(pin for pin, _, _ in found) != sorted(nets):
            raise SystemExit(f"ota_sch: {cell} has pins {[pin for pin, _, _ in found]}, the table names {sorted(nets)}")
        for pin, px, py in found:
            label += 1
            flip = 1 if px > 0 else 0
            lines.append(f"C {{devices/lab_pin.sym}} {number(x + px)} {number(y + py)} 0 {flip} "
                         f"{{name=l{label} sig_type=std_logic lab={nets[pin]}}}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.stdout.write(schematic())
