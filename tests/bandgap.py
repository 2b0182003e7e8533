# Bandgap benches outside signoff
import os
import pathlib
import re
import subprocess
import sys

import ngspice
from inclay.library import AMPLIFIER_CELLS, BANDGAP_CELLS
from inclay.sizing.bandgap import kit_header

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCHEMATICS = [ROOT / "build" / "xschem" / f"{name}.spice" for name in ("ota", "bandgap")]
NETLISTS = [ROOT / "build" / "netlist" / f"{name}.spice" for name in (*AMPLIFIER_CELLS, *BANDGAP_CELLS)]
CORNERS = {"tt": ("tt", "typ", 27.0, 1.8), "ss_cold": ("ss", "high", -40.0, 1.62), "ss_hot": ("ss", "high", 85.0, 1.62)}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# The survey's nodeset on the bandgap's own nodes, for decks that the runner does not write
NODESET = (".nodeset v(vref)=1.2 v(xdut.pg)=0.8 v(xdut.na)=0.65 v(xdut.nb)=0.65 v(xdut.ta)=0.32 v(xdut.tb)=0.32 "
           "v(xdut.da)=1.2 v(xdut.db)=1.2 v(xdut.ne)=0.6")


def netlist():
    """The bandgap's schematic with every cell it places, as signoff hands it to a command bench."""
    for path in (*NETLISTS, *SCHEMATICS):
        assert path.is_file(), f"{path} is missing; run 'make'"
    return "\n".join(path.read_text() for path in (*NETLISTS, *SCHEMATICS))


def write_inputs(folder, corner="tt", cells=None):
    process, res, temp, vdd = CORNERS[corner]
    header = folder / "header.spice"
    header.write_text(kit_header(process, res, temp, vdd))
    cells_path = folder / "cells.spice"
    cells_path.write_text(cells if cells is not None else netlist())
    return header, cells_path, temp, res


def run_bench(name, folder, figures, extra=(), corner="tt", cells=None, header=None):
    """Run inclay.bandgap_bench as signoff runs a command bench; its figures, or RuntimeError with its message."""
    folder.mkdir(parents=True, exist_ok=True)
    header_path, cells_path, temp, res = write_inputs(folder, corner, cells)
    if header is not None:
        header_path.write_text(header)
    environment = dict(os.environ, SIGNOFF_NETLIST=str(cells_path), SIGNOFF_HEADER=str(header_path),
                       SIGNOFF_DIR=str(folder), SIGNOFF_TEMP=str(temp), SIGNOFF_RES=res, PYTHONPATH=str(ROOT))
    done = subprocess.run([sys.executable, "-m", "inclay.bandgap_bench", name, "--figures", ",".join(figures), *extra],
                          cwd=ROOT, env=environment, capture_output=True, text=True)
    print(done.stderr.strip())
    if done.returncode:
        raise RuntimeError(f"bench {name} exit {done.returncode}: {done.stderr.strip()[-800:]}")
    return {key: float(value) for key, value in re.findall(rf"(?m)^(\w+) = ({NUMBER})$", done.stdout)}


def run_deck(folder, name, body, corner="tt", cells=None, temp=None):
    """A deck of the bandgap's netlist at a corner, optionally at another temperature, and its printed figures."""
    folder.mkdir(parents=True, exist_ok=True)
    process, res, corner_temp, vdd = CORNERS[corner]
    header = folder / "header.spice"
    header.write_text(kit_header(process, res, corner_temp if temp is None else temp, vdd))
    cells_path = folder / "cells.spice"
    cells_path.write_text(cells if cells is not None else netlist())
    deck = folder / f"{name}.spice"
    deck.write_text(f"* {name}\n.include {header}\n.include {cells_path}\n{body}\n.end\n")
    output = ngspice.run(deck, folder)
    return {key.lower(): float(value) for key, value in re.findall(rf"(?m)^(\w+)\s*=\s*({NUMBER})\s*$", output)}
