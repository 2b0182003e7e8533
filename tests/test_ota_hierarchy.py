# CTIA amplifier schematic with the layout's hierarchy
import pathlib
import re
import subprocess
import sys
import tomllib

import pytest

from inclay import library, spice

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "build" / "xschem" / "ota.spice"


@pytest.mark.parametrize("block", ["ota", "bandgap"])
def test_committed_schematic_is_the_writers(block):
    print(f"xschem/{block}.sch against what xschem/block_sch.py writes")
    done = subprocess.run([sys.executable, "xschem/block_sch.py", block], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout == (ROOT / "xschem" / f"{block}.sch").read_text()


def test_schematic_writer_refuses_an_unknown_block():
    done = subprocess.run([sys.executable, "xschem/block_sch.py", "unknown"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0 and "usage" in done.stderr


def test_committed_cell_symbols_are_the_writers():
    print("each symbol that xschem/cell_symbols.py types out against what it writes")
    sys.path.insert(0, str(ROOT / "xschem"))
    import cell_symbols
    for name in cell_symbols.SIDES:
        assert cell_symbols.symbol(name) == (ROOT / "xschem" / f"{name}.sym").read_text(), name


def test_schematic_places_every_cell_once():
    print("the amplifier's netlist instantiates each of its cells once and no kit device")
    assert SCHEMATIC.is_file(), f"{SCHEMATIC} is missing; run make"
    subcircuits, _ = spice.read(SCHEMATIC.read_text())
    instances = subcircuits["ota"].instances
    assert sorted(item.model for item in instances) == sorted(library.AMPLIFIER_CELLS)
    assert not any(item.model.startswith(spice.KIT_PREFIX) for item in instances)


def test_configuration_lists_every_cell():
    print("signoff/ota.toml lists the amplifier and each of its cells, with the symbol's ports")
    config = tomllib.loads((ROOT / "signoff" / "ota.toml").read_text())
    assert config["library"]["cells"] == ["ota", *library.AMPLIFIER_CELLS]
    ports = {cell["name"]: cell["ports"].split() for cell in config["cell"]}
    for name in library.AMPLIFIER_CELLS:
        text = (ROOT / "xschem" / f"{name}.sym").read_text()
        assert ports[name] == re.findall(r"^B 5 \S+ \S+ \S+ \S+ \{name=(\w+)", text, re.M), name
        assert ports[name] == library.CELLS[name]().netlist.split(".subckt ")[1].split("\n")[0].split()[1:], name


def test_op_bench_holds_the_cells_dummies():
    print("the op bench's --dummies is the count of MOSFET dummy fingers in the cells' netlists")
    config = tomllib.loads((ROOT / "signoff" / "ota.toml").read_text())
    command = next(bench["command"] for bench in config["bench"] if bench["name"] == "op")
    declared = int(re.search(r"--dummies (\d+)", command)[1])
    counted = 0
    for name in library.AMPLIFIER_CELLS:
        for line in library.CELLS[name]().netlist.splitlines():
            words = line.split()
            if words and words[0].lower().startswith("x") and spice.MOSFET.fullmatch(words[5]) \
                    and words[1] == words[2] == words[3]:
                nf = re.search(r"\bnf=(\d+)", line)
                counted += int(nf[1]) if nf else 1
    print(f"  {counted} dummy fingers in the cells, {declared} in the op bench")
    assert declared == counted
