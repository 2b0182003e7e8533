# Bandgap stand-ins for the runner's rails tests
import pathlib

HERE = pathlib.Path(__file__).resolve().parent
INNER = {"pg": 0.79, "na": 0.63, "nb": 0.63, "ne": 0.58, "ta": 0.31, "tb": 0.31, "da": 1.16, "db": 1.16, "st": 0.0}
AMPLIFIER = {"pb": 1.04, "pc": 0.81, "n1": 0.45, "tail": 1.08, "d1": 0.54, "v1": 0.51, "nc": 0.51, "g9": 1.1,
             "pr": 1.59, "tailc": 1.58, "outc": 1.58, "nr": 0.048, "nm": 0.03}


def held(nodes, changes):
    lines = []
    for node, value in nodes.items():
        lines += [f"v{node} {node}_source vss {changes.get(node, value):g}", f"r{node} {node}_source {node} 1k"]
    return lines


def write(name, title, vref=1.2, changes=None):
    changes = changes or {}
    lines = [f"* {title}", "* Every main node is held by a source through 1 kOhm, since KLU refuses a nodeset on a node",
             "* that a source drives alone, and 10 kOhm loads vdd. Written by stand_ins.py.",
             ".subckt ota vdd vss inp inn out"]
    lines += held(AMPLIFIER, {key[5:]: value for key, value in changes.items() if key.startswith("xota.")})
    lines += [".ends ota", ".subckt bandgap vdd vss vref", "rload vdd vss 10k"]
    lines += held({"vref": vref, **INNER}, changes)
    lines += ["xota vdd vss tb ta pg ota", ".ends bandgap", ""]
    (HERE / name).write_text("\n".join(lines))


if __name__ == "__main__":
    write("rails_inside.spice", "Every main node within the rails")
    write("vref_above.spice", "vref above the supply, every other node within the rails", vref=2.5)
    write("na_below.spice", "Node A below vss, vref and every other node within the rails", changes={"na": -0.2})
    write("nr_above.spice", "The amplifier's R1 node far above the supply, every other node within the rails",
          changes={"xota.nr": 148})
