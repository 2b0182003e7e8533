# Block schematic writer
"""Types out xschem/BLOCK.sch for the amplifier (ota) or the bandgap: the block as the cells that
its layout places, from the library's table of instances.

Run from the project's root: python3 xschem/block_sch.py ota > xschem/ota.sch
"""
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from inclay.library import AMPLIFIER, BANDGAP  # noqa: E402
PIN = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)")

PITCH = 500
AMPLIFIER_NOTES = """CTIA amplifier: two-stage Miller OTA in weak inversion with its K = 4 beta-multiplier bias.
Each symbol is a cell of the library, whose netlist comes from inclay/library.py.
Every pfet current source is a 200/1 unit of the bias mirror: M44 the diode on pb, M33, M12, M5 eight, M7 nine.
M5 and M7 reach tail and out through cascodes, whose gate pc lies Rc 2 Iref and M46's VSG below vdd,
so that the output's and the inputs' swing no longer kicks pb.
M9's gate comes from M10 on M6R, the replica of M6 at M6's current density, so Rz tracks 1/gm6.
R1 is res_xhigh_po in series with res_generic_nd, whose positive coefficient flattens Iref over temperature.
Written by xschem/block_sch.py; edit that script, not this file."""
BANDGAP_NOTES = """1.2 V current-mode (Banba) bandgap around the CTIA amplifier.
MA, MB and MO are one gate line pg. QA (one pnp) sits on node A, QB (eight) below R1 on node B.
The amplifier holds the taps ta and tb of R2a and R2b equal, so each branch carries VBE/R2 + dVBE/R1,
and MO drives the same current into R3 to make vref. R4a and R4b hold the core drains near vref.
CA keeps node A slower than node B, CTA and CTB bypass the upper R2 parts against the amplifier's
input capacitance, and the start-up pulls pg low while vref is low.
Written by xschem/block_sch.py; edit that script, not this file."""

BLOCKS = {
    "ota": (AMPLIFIER, [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "inp"), ("ipin", "inn"), ("opin", "out")],
            AMPLIFIER_NOTES),
    "bandgap": (BANDGAP, [("iopin", "vdd"), ("iopin", "vss"), ("opin", "vref")], BANDGAP_NOTES),
}


def pins(cell):
    """Pin centres of a cell's symbol, in its pin order."""
    path = ROOT / "xschem" / f"{cell}.sym"
    if not path.is_file():
        raise SystemExit(f"block_sch: no symbol {path}")
    found = []
    for line in path.read_text().splitlines():
        match = PIN.match(line)
        if match:
            x0, y0, x1, y1 = (float(value) for value in match.groups()[:4])
            found.append((match.group(5), (x0 + x1) / 2, (y0 + y1) / 2))
    if not found:
        raise SystemExit(f"block_sch: {path} has no pins")
    return found


def number(value):
    return f"{value:g}"


def schematic(block):
    instances, ports, notes = BLOCKS[block]
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    lines.append(f"T {{{notes}}} -400 -700 0 0 0.3 0.3 {{}}")

    # ports
    for index, (kind, net) in enumerate(ports):
        lines.append(f"C {{devices/{kind}.sym}} -400 {-400 + 30 * index} 0 0 {{name=p{index + 1} lab={net}}}")

    # cells, each pin with a label of its net
    label = 0
    for position, (name, cell, nets) in enumerate(instances):
        x, y = PITCH * position, 0
        lines.append(f"C {{xschem/{cell}.sym}} {x} {y} 0 0 {{name={name}}}")
        found = pins(cell)
        if sorted(pin for pin, _, _ in found) != sorted(nets):
            raise SystemExit(f"block_sch: {cell} has pins {[pin for pin, _, _ in found]}, the table names {sorted(nets)}")
        for pin, px, py in found:
            label += 1
            flip = 1 if px > 0 else 0
            lines.append(f"C {{devices/lab_pin.sym}} {number(x + px)} {number(y + py)} 0 {flip} "
                         f"{{name=l{label} sig_type=std_logic lab={nets[pin]}}}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BLOCKS:
        raise SystemExit(f"usage: block_sch.py {'|'.join(BLOCKS)}")
    sys.stdout.write(schematic(sys.argv[1]))
