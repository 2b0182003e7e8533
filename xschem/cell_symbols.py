# Symbol writer for typed-out cell symbols
"""Types out xschem/NAME.sym for every cell in SIDES (ota_cascode, ota_rc, ota_r1_nd, bandgap_mirror
and bandgap_resistors): a box with the cell's pins in its port order, signal pins on the sides and vss at the bottom.

Run from the project's root: python3 xschem/cell_symbols.py
"""
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from inclay.library import CELLS  # noqa: E402

# Each symbol's pins on its left and right sides, from the top down; vss is at the bottom
SIDES = {
    "ota_cascode": (["pc", "pr", "tailc", "outc", "vdd"], ["tail", "out"]),
    "ota_rc": (["a", "t1", "t2", "t3", "t4", "t5", "b"], []),
    "ota_r1_nd": (["a", *(f"t{index}" for index in range(1, 11))], [*(f"t{index}" for index in range(11, 20)), "b"]),
    "bandgap_mirror": (["g", "vdd"], ["da", "db", "do"]),
    "bandgap_resistors": (["r1_a", "r1_b", "r2a_a", "r2a_t", "r2a_b", "r2b_a", "r2b_t", "r2b_b"],
                          ["r3_a", "r3_b", "r4a_a", "r4a_b", "r4b_a", "r4b_b"]),
}


def heights(count):
    return [-20 * (count - 1) + 40 * index for index in range(count)]


def symbol(name):
    left, right = SIDES[name]
    half = max(60, 20 + 20 * max(len(left), len(right)))
    order = [port.name for port in CELLS[name]().ports]
    if sorted(order) != sorted(left + right + ["vss"]):
        raise SystemExit(f"cell_symbols: {name} has ports {order}, the symbol {left + right + ['vss']}")
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {type=primitive",
             f'format="@name @pinlist {name}"', 'template="name=x1"', "}", "V {}", "S {}", "E {}",
             f"L 4 -80 -{half} 80 -{half} {{}}", f"L 4 80 -{half} 80 {half} {{}}",
             f"L 4 80 {half} -80 {half} {{}}", f"L 4 -80 {half} -80 -{half} {{}}"]
    boxes, texts = {}, []
    for pins, x, lead, flip in ((left, -100, -80, 0), (right, 100, 80, 1)):
        for pin, y in zip(pins, heights(len(pins))):
            lines.append(f"L 4 {min(x, lead)} {y} {max(x, lead)} {y} {{}}")
            boxes[pin] = f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={pin} dir=inout}}"
            texts.append(f"T {{{pin}}} {75 if flip else -75} {y - 6} 0 {flip} 0.2 0.2 {{}}")
    lines.append(f"L 4 0 {half} 0 {half + 20} {{}}")
    boxes["vss"] = f"B 5 -2.5 {half + 17.5} 2.5 {half + 22.5} {{name=vss dir=inout}}"
    texts.append(f"T {{vss}} 5 {half - 17} 0 0 0.2 0.2 {{}}")
    lines += [boxes[pin] for pin in order] + texts
    lines.append(f"T {{{name}}} -10 -40 1 0 0.25 0.25 {{}}" if not right else f"T {{{name}}} -60 0 0 0 0.25 0.25 {{}}")
    lines.append(f"T {{@name}} 85 -{half + 20} 0 0 0.2 0.2 {{}}")
    lines.append(f"T {{Written by xschem/cell_symbols.py}} -80 {half + 30} 0 0 0.15 0.15 {{}}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    for name in SIDES:
        (ROOT / "xschem" / f"{name}.sym").write_text(symbol(name))
