# Parasitic study of the bandgap's routes
import pathlib
import shutil

import pytest

from study import parasitics

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "parasitics_bandgap"
BLOCK = (CASES / "block.spice").read_text()

# The small block and cells by hand: the block's own sums, the cells' sums, the routes' share
EXPECTED = {
    "ta": (19.052, 7.5, 11.552),
    "tb": (17.073, 7.5, 9.573),
    "na": (100.0, 77.0, 23.0),
    "nb": (8.0, 2.0, 6.0),
    "pg": (67.005, 48.0, 19.005),
}
EXPECTED_PAIRS = {
    ("pg", "ta"): (0.002, 0.0, 0.002),
    ("pg", "tb"): (0.003, 0.0, 0.003),
    ("vdd", "ta"): (0.05, 0.0, 0.05),
    ("vdd", "tb"): (0.07, 0.0, 0.07),
    ("ta", "tb"): (5.0, 1.0, 4.0),
}


def test_small_block_against_hand_sums():
    print("bandgap parasitics: the small block's taps, nodes and gate line against sums by hand")
    nets, couplings = parasitics.study(BLOCK, CASES / "cells", "bandgap")
    assert [row[0] for row in nets] == list(EXPECTED)
    for name, block, cells, routes, _ in nets:
        assert (block, cells, routes) == pytest.approx(EXPECTED[name]), name
    for pair, block, cells, routes, _ in couplings:
        assert (block, cells, routes) == pytest.approx(EXPECTED_PAIRS[pair]), pair


def test_taps_unequal_in_both_orders():
    print("bandgap parasitics: ta and tb keep their own sums when the block's values are swapped")
    swapped = BLOCK.replace("Cw0 ta__a1 vss 10f", "Cw0 ta__a1 vss 12f").replace("Cw2 tb__b1 vss 12f",
                                                                                "Cw2 tb__b1 vss 10f")
    nets, _ = parasitics.study(swapped, CASES / "cells", "bandgap")
    found = {row[0]: row[1] for row in nets}
    assert found["ta"] == pytest.approx(21.052) and found["tb"] == pytest.approx(15.073)


def test_table_without_budgets():
    print("bandgap parasitics: the table leaves out the budget columns, and prints aF with three decimals")
    nets, couplings = parasitics.study(BLOCK, CASES / "cells", "bandgap")
    text = parasitics.table(nets, couplings, "test", digits=3)
    assert "Budget" not in text and "Within" not in text
    assert "   * - ``pg`` to ``ta``\n     - 0.002\n     - 0.000\n     - 0.002\n" in text


def test_amplifier_table_keeps_budgets():
    print("bandgap parasitics: the amplifier's table still has its budget columns")
    text = parasitics.table([("v1", 50.0, 10.0, 40.0, 100.0)], [], "test")
    assert "     - Budget (fF)" in text and text.rstrip().endswith("- yes")


def test_missing_amplifier_fails(tmp_path):
    print("bandgap parasitics: a missing extraction of the amplifier is refused with its path")
    shutil.copytree(CASES / "cells", tmp_path / "cells")
    (tmp_path / "cells" / "ota.spice").unlink()
    with pytest.raises(parasitics.ParasiticError, match="ota.spice is missing"):
        parasitics.study(BLOCK, tmp_path / "cells", "bandgap")


def test_amplifier_netlist_for_the_bandgap_fails():
    print("bandgap parasitics: the amplifier's block netlist read as the bandgap's is refused")
    with pytest.raises(parasitics.ParasiticError, match="no subcircuit bandgap"):
        parasitics.study((ROOT / "tests" / "cases" / "parasitics" / "block.spice").read_text(), CASES / "cells",
                         "bandgap")


def test_unknown_design_fails():
    print("bandgap parasitics: a block the study does not know is refused")
    with pytest.raises(parasitics.ParasiticError, match="no block 'nokit'"):
        parasitics.study(BLOCK, CASES / "cells", "nokit")


def test_tap_without_capacitance_fails():
    print("bandgap parasitics: a block with nothing on nb is refused")
    with pytest.raises(parasitics.ParasiticError, match="no capacitance on nb"):
        parasitics.study(BLOCK.replace("Cw4 nb__d1 vss 8f", ""), CASES / "cells", "bandgap")


def test_command_prints_the_table(capsys):
    print("bandgap parasitics: the command prints the table for --design bandgap")
    assert parasitics.main(["--design", "bandgap", "--block", str(CASES / "block.spice"), "--cells",
                            str(CASES / "cells"), "--digits", "3"]) == 0
    out = capsys.readouterr().out
    assert "   * - ``na``\n     - 100.000\n     - 77.000\n     - 23.000\n" in out
