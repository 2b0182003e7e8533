# Amplifier benches outside signoff
import os
import pathlib
import re
import subprocess
import sys
import tomllib

import ngspice
from inclay.library import AMPLIFIER_CELLS

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "build" / "xschem" / "ota.spice"
NETLISTS = [ROOT / "build" / "netlist" / f"{name}.spice" for name in AMPLIFIER_CELLS]
CORNERS = {"tt": ("tt", 1.8, 27.0, "typ"), "ss_cold": ("ss", 1.62, -40.0, "high")}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def op_counts():
    """The op bench's --dummies and --idle arguments, as signoff/ota.toml gives them."""
    command = next(bench["command"] for bench in tomllib.loads((ROOT / "signoff" / "ota.toml").read_text())["bench"]
                   if bench["name"] == "op")
    return [word for name in ("dummies", "idle") for word in (f"--{name}", re.search(rf"--{name} (\d+)", command)[1])]


def write_inputs(folder, corner="tt", cells=None):
    """The header and netlist that signoff would hand a command bench at a corner with typical passives."""
    process, vdd, temp, res = CORNERS[corner]
    if res != "typ":
        raise ValueError("only typical passives are written here")
    for path in (SCHEMATIC, *NETLISTS):
        assert path.is_file(), f"{path} is missing; run 'make'"
    header = folder / "header.spice"
    header.write_text(f".lib {ngspice.kit_library()} {process}\n.temp {temp}\n.param vdd={vdd}\n.param cl=2e-12 vref=0.3\n")
    netlist = folder / "cells.spice"
    netlist.write_text(cells if cells is not None else "\n".join(path.read_text() for path in (*NETLISTS, SCHEMATIC)))
    return header, netlist, temp, res


def run_bench(name, folder, figures, extra=(), corner="tt", cells=None):
    """Run inclay.bench as signoff runs a command bench, and return its figures."""
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist, temp, res = write_inputs(folder, corner, cells)
    environment = dict(os.environ, SIGNOFF_NETLIST=str(netlist), SIGNOFF_HEADER=str(header), SIGNOFF_DIR=str(folder),
                       SIGNOFF_TEMP=str(temp), SIGNOFF_RES=res, PYTHONPATH=str(ROOT))
    done = subprocess.run([sys.executable, "-m", "inclay.bench", name, "--figures", ",".join(figures), *extra],
                          cwd=ROOT, env=environment, capture_output=True, text=True)
    if done.returncode:
        raise RuntimeError(f"bench {name} exit {done.returncode}: {done.stderr.strip()[-500:]}")
    return {key: float(value) for key, value in re.findall(rf"(?m)^(\w+) = ({NUMBER})$", done.stdout)}


def run_deck(folder, name, body):
    """A deck at tt on the schematic, with the kit's models and the amplifier's netlist, and its printed figures."""
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist, _, _ = write_inputs(folder)
    deck = folder / f"{name}.spice"
    deck.write_text(f"* {name}\n.include {header}\n.include {netlist}\n{body}\n.end\n")
    output = ngspice.run(deck, folder)
    return {key.lower(): float(value) for key, value in re.findall(rf"(?m)^(\S+)\s*=\s*({NUMBER})\s*$", output)}
