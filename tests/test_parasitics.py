# Parasitic study of the amplifier's routes
import pathlib
import shutil
import subprocess

import pytest

from inclay.blocks import ota
from inclay import library
from study import parasitics

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "parasitics"
BLOCK = (CASES / "block.spice").read_text()

# The small block and cells by hand: the block's own sums, the cells' sums, the routes' share
EXPECTED = {
    "v1": (60.5, 37.5, 23.0),
    "d1": (45.0, 20.0, 25.0),
    "nc": (12.0, 3.0, 9.0),
    "tail": (60.0, 40.0, 20.0),
    "out": (12.0, 12.0, 0.0),
}
EXPECTED_PAIRS = {("out", "inn"): (4.0, 0.0, 4.0), ("nc", "inn"): (4.0, 0.0, 4.0), ("v1", "d1"): (10.0, 5.0, 5.0)}


def test_small_block_against_hand_sums():
    print("parasitics: the small block's nets and pairs against sums by hand")
    nets, couplings = parasitics.study(BLOCK, CASES / "cells")
    for name, block, cells, routes, _ in nets:
        assert (block, cells, routes) == pytest.approx(EXPECTED[name]), name
    for pair, block, cells, routes, _ in couplings:
        assert (block, cells, routes) == pytest.approx(EXPECTED_PAIRS[pair]), pair


def test_coupling_counts_both_orders():
    print("parasitics: out to inn is found whichever node a capacitor names first")
    _, between = parasitics.totals([("out", "inn", 1.0), ("inn", "out", 2.0), ("out", "vss", 5.0)], ["out"],
                                   [("out", "inn")])
    assert between[("out", "inn")] == pytest.approx(3.0)


@pytest.mark.parametrize("value, within", [("107.0f", "yes"), ("107.1f", "no")])
def test_budget_edge(value, within):
    print(f"parasitics: v1's routes at {value} for Cw0 are {'within' if within == 'yes' else 'over'} 100 fF")
    nets, couplings = parasitics.study(BLOCK.replace("v1__a1 vss__t1 30f", f"v1__a1 vss__t1 {value}"), CASES / "cells")
    row = next(row for row in nets if row[0] == "v1")
    text = parasitics.table([row], [], "test")
    assert text.rstrip().splitlines()[-1].strip() == f"- {within}"


@pytest.mark.parametrize("value", ["abc", "3x", "1e-15e"])
def test_garbled_value_fails(value):
    print(f"parasitics: a capacitor of {value!r} is refused")
    with pytest.raises(parasitics.ParasiticError, match="not a number"):
        parasitics.study(BLOCK.replace("35e-15", value), CASES / "cells")


def test_capacitor_without_value_fails():
    print("parasitics: a capacitor line with two nodes and no value is refused")
    with pytest.raises(parasitics.ParasiticError, match="no value"):
        parasitics.study(BLOCK.replace("Cw5 tail__e1 vdd 60f", "Cw5 tail__e1 vdd"), CASES / "cells")


def test_missing_cell_fails(tmp_path):
    print("parasitics: a missing cell netlist is refused with its path")
    shutil.copytree(CASES / "cells", tmp_path / "cells")
    (tmp_path / "cells" / "ota_cc.spice").unlink()
    with pytest.raises(parasitics.ParasiticError, match="ota_cc.spice is missing"):
        parasitics.study(BLOCK, tmp_path / "cells")


def test_wrong_subcircuit_fails():
    print("parasitics: a netlist without the ota subcircuit is refused")
    with pytest.raises(parasitics.ParasiticError, match="no subcircuit ota"):
        parasitics.study(BLOCK.replace(".subckt ota ", ".subckt other "), CASES / "cells")


def test_net_without_capacitance_fails():
    print("parasitics: a block with nothing on nc is refused")
    with pytest.raises(parasitics.ParasiticError, match="no capacitance on nc"):
        parasitics.study(BLOCK.replace("Cw4 nc__c1 out__d1 8f", "").replace("Cw8 nc__c1 inn 0.004p", ""),
                         CASES / "cells")


def test_missing_block_fails(tmp_path, capsys):
    print("parasitics: the command exits 1 on a missing block netlist")
    assert parasitics.main(["--block", str(tmp_path / "none.spice"), "--cells", str(CASES / "cells")]) == 1
    assert "is missing" in capsys.readouterr().err


def test_trunks_against_hand_calculation(tmp_path):
    """v1 and d1 run down the pair as two met4 trunks, 0.4 um wide and 0.6 um apart. Magic's side-wall
    coupling for met4, 94.0 aF/um over (spacing + 0.57 um) in the kit's technology file, gives the
    coupling between them by hand; Magic gives the same for the two trunks drawn alone. The block's
    extraction adds 5.7 fF more between v1 and d1 that this calculation does not account for, so the
    routes' share must lie between the hand figure and 1.6 times it."""
    print("parasitics: the routes' v1 to d1 coupling against the trunks' side-wall coupling by hand")
    cells = {name: library.CELLS[name]() for _, name, _ in ota.INSTANCES}
    placed, _ = ota.place(cells)
    load, pair = placed["xload"], placed["xpair"]
    spacing = load.centre("out")[0] - load.centre("ref")[0] - ota.WIRE
    length = (pair.bbox[3] + 1.0) - (load.bbox[3] - ota.REACH)
    hand = length * 94.0 / (spacing + 0.57) / 1000
    print(f"  trunks {length:.2f} um long, {spacing:.2f} um apart: {hand:.2f} fF by hand")

    # Extract the block and its cells as signoff does, into the test's own folders, since another
    # test may extract the same cells at once
    extracted = tmp_path / "extracted"
    for config, names in (("signoff/ota.toml", ["ota"]), ("signoff/primitives.toml", list(library.AMPLIFIER_CELLS))):
        out = tmp_path / pathlib.Path(config).stem
        done = subprocess.run(["signoff", "extract", config, *names, "--out", str(out), "--to", str(extracted)],
                              cwd=ROOT, capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
    _, couplings = parasitics.study((extracted / "ota.spice").read_text(), extracted)
    routes = next(row[3] for row in couplings if row[0] == ("v1", "d1"))
    print(f"  extracted: the routes add {routes:.2f} fF between v1 and d1")
    assert hand <= routes <= 1.6 * hand
