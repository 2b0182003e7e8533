# MiM array and its bench
import pathlib
import re

import pytest

import ngspice
from inclay import library, mim_bench, views
from inclay.primitives import mim_array as mim

ARRAY = dict(w=18, l=18, columns=2, rows=2)

# Model terms of sky130_fd_pr__cap_mim_m3_1 at tt in the kit's combined library:
# C = ca (w + dw) (l + dw), an area term and a perimeter term of ca dw per um of
# w + l (half the perimeter), from parameters_cap_nom.spice
CA = 2e-15
DW = 0.15

# Magic's wiring between the plates of one 18 x 18 unit of ota_cc (Cw0 to Cw7 below)
WIRING = 3.075e-14

# A copy of the extracted netlist of ota_cc as a 2 x 2 array (commit 52922df), as signoff's PEX wrote it
EXTRACTED = """\
* ota_cc, extracted by Magic
.subckt ota_cc top bottom vss
X0 top__label0xt2 bottom__label1xt1 sky130_fd_pr__cap_mim_m3_1 l=18 w=18
X1 top__label0xt3 bottom__label1xt0 sky130_fd_pr__cap_mim_m3_1 l=18 w=18
X2 top__label0xt0 bottom__label1xt3 sky130_fd_pr__cap_mim_m3_1 l=18 w=18
X3 top__label0xt1 bottom__label1xt2 sky130_fd_pr__cap_mim_m3_1 l=18 w=18
Rw0 top top__label0xn1 0.407285
Rw1 top__label0xn1 top__label0xt1 0.0553469
Rw2 top__label0xn1 top__label0xt3 0.0553469
Rw3 top__label0xn1 top__label0xt0 1.73519
Rw4 top__label0xn1 top__label0xt2 1.73519
Rw5 top__label0xt0 top__label0xt2 0.114341
Rw6 bottom__label1xt2 bottom__label1xt3 0.0601442
Rw7 bottom bottom__label1xt3 0.0544526
Rw8 bottom bottom__label1xt1 0.0544526
Rw9 bottom__label1xn0 bottom__label1xt0 0.0264522
Rw10 bottom__label1xn0 bottom__label1xt1 0.0252772
Rw11 bottom__label1xn0 bottom__label1xt2 0.189066
Rw12 bottom__label1xn0 bottom__label1xt3 0.180668
Cw0 bottom__label1xn0 top__label0xt0 3.075e-14
Cw1 bottom__label1xn0 vss 8.03112e-15
Cw2 bottom__label1xt0 top__label0xt1 3.075e-14
Cw3 bottom__label1xt0 vss 8.03112e-15
Cw4 bottom__label1xt1 top__label0xt2 3.075e-14
Cw5 bottom__label1xt1 vss 8.03112e-15
Cw6 bottom__label1xt3 top__label0xt3 3.075e-14
Cw7 bottom__label1xt3 vss 8.03112e-15
Cw8 top__label0xt0 vss 1.18077e-15
Cw9 top__label0xt1 vss 1.18077e-15
Cw10 top__label0xt2 vss 1.18077e-15
Cw11 top__label0xt3 vss 1.18077e-15
.ends ota_cc
"""


def array(**changes):
    return mim.mim_array("test_mim", **{**ARRAY, **changes})


def unit_capacitance(w, l):
    area = CA * w * l
    perimeter = CA * DW * (w + l) + CA * DW * DW
    return area + perimeter


# refused just past each limit, accepted just inside
LIMITS = [
    ("w", dict(w=1.99), dict(w=2.0)),
    ("w", dict(w=30.01), dict(w=30.0)),
    ("w", dict(w=18.005), dict(w=18.01)),
    ("l", dict(l=1.99), dict(l=2.0)),
    ("l", dict(l=30.01), dict(l=30.0)),
    ("l", dict(l=18.005), dict(l=18.01)),
    ("columns", dict(columns=0), dict(columns=1)),
    ("columns", dict(columns=17), dict(columns=16)),
    ("columns", dict(columns=2.0), dict(columns=2)),
    ("columns", dict(columns=1, rows=1), dict(columns=2, rows=1)),
    ("rows", dict(rows=0), dict(rows=1)),
    ("rows", dict(rows=17, w=2, l=2), dict(rows=16, w=2, l=2)),
    ("dummy", dict(dummy=1), dict(dummy=True)),
    ("dummy", dict(dummy="no"), dict(dummy=False)),
    ("kit", dict(kit="nokit"), dict(kit="sky130A")),
]


@pytest.mark.parametrize("parameter, refused, accepted", LIMITS)
def test_limits(parameter, refused, accepted):
    print(f"mim_array: {parameter} refused at {refused}, accepted at {accepted}")
    with pytest.raises(ValueError, match=parameter):
        array(**refused)
    assert array(**accepted).name == "test_mim"


def test_netlist_text():
    print("mim_array: netlist of a 2 x 1 array in its dummy ring against the expected text")
    cell = mim.mim_array("small_mim", w=4, l=3, columns=2, rows=1, dummy=True)
    dummy = "bottom bottom sky130_fd_pr__cap_mim_m3_1 w=4 l=3"
    unit = "top bottom sky130_fd_pr__cap_mim_m3_1 w=4 l=3"
    expected = "\n".join([
        "* small_mim: MiM array, 2 x 1 units of 4 x 3 um in a ring of 10 dummies",
        ".subckt small_mim top bottom vss",
        *(f"Xd_r0c{column} {dummy}" for column in range(4)),
        f"Xd_r1c0 {dummy}",
        f"Xc_r1c1 {unit}",
        f"Xc_r1c2 {unit}",
        f"Xd_r1c3 {dummy}",
        *(f"Xd_r2c{column} {dummy}" for column in range(4)),
        ".ends small_mim",
    ]) + "\n"
    assert cell.netlist == expected
    assert cell.dummies == 10
    assert "m=" not in cell.netlist


def test_signed_instance_pins():
    print("ota_cc: a column of 4 units of 18 x 18, top plate first, on met4, bottom plate on met3, within the strip")
    cell = library.ota_cc()
    assert [port.name for port in cell.ports] == mim.PORTS == ["top", "bottom", "vss"]
    assert mim.TOP_PLATE == mim.PORTS[0]
    layers = {port.name: port.layer for port in cell.ports}
    assert layers == {"top": "met4", "bottom": "met3", "vss": "met1"}
    units = [line for line in cell.netlist.splitlines() if line.startswith("X")]
    assert units == [f"Xc_r{row}c0 top bottom sky130_fd_pr__cap_mim_m3_1 w=18 l=18" for row in range(4)]
    assert cell.dummies == 0
    print(f"ota_cc: {cell.width:.2f} x {cell.height:.2f} um")
    assert cell.width <= 34


@pytest.mark.parametrize("name, side, columns, rows", [("bandgap_ca", 15, 1, 4), ("bandgap_ct", 9, 2, 2)])
def test_bandgap_capacitors(name, side, columns, rows):
    print(f"{name}: {columns} x {rows} units of {side} x {side} um, the drawn area of one square, within the strip")
    cell = library.CELLS[name]()
    assert [port.name for port in cell.ports] == mim.PORTS
    units = [line for line in cell.netlist.splitlines() if line.startswith("X")]
    assert units == [f"Xc_r{row}c{column} top bottom sky130_fd_pr__cap_mim_m3_1 w={side} l={side}"
                     for row in range(rows) for column in range(columns)]
    square = {"bandgap_ca": 30, "bandgap_ct": 18}[name]
    assert len(units) * side * side == square * square
    print(f"{name}: {cell.width:.2f} x {cell.height:.2f} um")
    assert cell.width <= 34 and cell.dummies == 0


@pytest.mark.parametrize("name", ["bandgap_ca", "bandgap_ct"])
def test_symbol_and_configuration_follow_the_ports(name):
    print(f"{name}: its symbol and signoff/primitives.toml list the cell's ports in order")
    root = pathlib.Path(__file__).resolve().parent.parent
    ports = [port.name for port in library.CELLS[name]().ports]
    assert [pin for pin, _ in views.symbol_pins(root / "xschem" / f"{name}.sym")] == ports
    assert views.config_ports(root / "signoff" / "primitives.toml", name) == ports


def test_reading_refuses_a_garbled_line():
    print("mim_bench: a line that is no unit, resistor or capacitor stops the reading")
    garbled = EXTRACTED.replace("Rw5 top__label0xt0 top__label0xt2 0.114341", "Rw5 top__label0xt0 0.114341 ohm extra")
    with pytest.raises(mim_bench.BenchError, match="line 12"):
        mim_bench.read_cell(garbled, "ota_cc")
    with pytest.raises(mim_bench.BenchError, match="number"):
        mim_bench.read_cell(EXTRACTED.replace("l=18 w=18", "l=18 w=eighteen", 1), "ota_cc")
    with pytest.raises(mim_bench.BenchError, match="no subcircuit"):
        mim_bench.read_cell(EXTRACTED, "other_cell")


def test_reading_refuses_one_unit(tmp_path):
    print("mim_bench: a netlist with one MiM unit fails before any simulation")
    lines = [line for line in EXTRACTED.splitlines() if not line.startswith(("X1", "X2", "X3"))]
    netlist = tmp_path / "one.spice"
    netlist.write_text("\n".join(lines) + "\n")
    header = tmp_path / "header.spice"
    header.write_text("* no models needed\n")
    with pytest.raises(mim_bench.BenchError, match="1 MiM units"):
        mim_bench.measure(netlist, header, tmp_path, "ota_cc", "top", "bottom")
    assert mim_bench.main(["--netlist", str(netlist), "--header", str(header), "--dir", str(tmp_path)]) == 1


def test_reading_of_units_and_dummies():
    print("mim_bench: four units with their plates, a dummy with both plates on one net is left out")
    ports, units = mim_bench.read_cell(EXTRACTED, "ota_cc")
    assert ports == ["top", "bottom", "vss"]
    assert [unit[0] for unit in units] == ["X0", "X1", "X2", "X3"]
    assert all(unit[3:] == (18.0, 18.0) for unit in units)
    dummy = EXTRACTED.replace(".ends", "X4 bottom__a bottom__b sky130_fd_pr__cap_mim_m3_1 l=18 w=18\n.ends")
    assert len(mim_bench.active(mim_bench.read_cell(dummy, "ota_cc")[1])) == 4


def test_worst_in_both_orders():
    print("mim_bench: the worst deviation does not depend on the order of the units")
    values = [1.0, 1.0, 1.0, 1.04]
    expected = 100 * (1.04 - 1.01) / 1.01
    assert mim_bench.worst(values) == pytest.approx(expected)
    assert mim_bench.worst(values[::-1]) == pytest.approx(expected)
    low = [1.0, 1.0, 1.0, 0.96]
    assert mim_bench.worst(low) == pytest.approx(mim_bench.worst(low[::-1]))
    assert mim_bench.deviations(low)[-1] < 0
    with pytest.raises(mim_bench.BenchError, match="at least 2"):
        mim_bench.worst([1.0])


def run_bench(tmp_path, text):
    netlist = tmp_path / "ota_cc.spice"
    netlist.write_text(text)
    header = tmp_path / "header.spice"
    header.write_text(f".lib {ngspice.kit_library()} tt\n")
    return mim_bench.measure(netlist, header, tmp_path / "run", "ota_cc", "top", "bottom")


def test_total_against_the_model(tmp_path):
    print("mim_bench: total of the extracted cell at tt against the model's area and perimeter terms by hand")
    figures, units = run_bench(tmp_path, EXTRACTED)
    unit = unit_capacitance(18, 18)
    hand = 4 * (unit + WIRING)
    print(f"mim_bench: unit {units[0][1] * 1e15:.2f} fF (hand {unit * 1e15:.2f}), "
          f"total {figures['total_pf']:.4f} pF (hand {hand * 1e12:.4f})")
    assert unit * 1e15 == pytest.approx(2 * 18 * 18, rel=0.02)
    assert [value for _, value, _ in units] == pytest.approx([unit] * 4, rel=1e-4)
    assert figures["total_pf"] == pytest.approx(hand * 1e12, rel=0.002)
    assert figures["drawn_pf"] == pytest.approx(4 * unit * 1e12, rel=1e-4)
    assert figures["unit_err_pct"] == pytest.approx(0, abs=1e-6)


def test_planted_larger_unit(tmp_path):
    print("mim_bench: one unit 2 % larger in area reads larger by that share, the others smaller")
    planted = EXTRACTED.replace("X2 top__label0xt0 bottom__label1xt3 sky130_fd_pr__cap_mim_m3_1 l=18 w=18",
                                "X2 top__label0xt0 bottom__label1xt3 sky130_fd_pr__cap_mim_m3_1 l=18 w=18.36")
    assert planted != EXTRACTED
    figures, units = run_bench(tmp_path, planted)
    large, small = unit_capacitance(18.36, 18), unit_capacitance(18, 18)
    step = 100 * (large / small - 1)
    mean = (large + 3 * small) / 4
    hand = 100 * (large - mean) / mean
    deviation = {name: value for name, _, value in units}
    print(f"mim_bench: planted unit {deviation['X2']:+.3f} % from the mean (hand {hand:+.3f} %), "
          f"{step:.3f} % over the others")
    assert step == pytest.approx(2, abs=0.1)
    assert deviation["X2"] == pytest.approx(hand, abs=0.01)
    assert all(deviation[name] < 0 for name in ("X0", "X1", "X3"))
    assert figures["unit_err_pct"] == pytest.approx(hand, abs=0.01)
    values = {name: value for name, value, _ in units}
    assert 100 * (values["X2"] / values["X0"] - 1) == pytest.approx(step, abs=0.01)


def test_failed_simulation_exits_non_zero(tmp_path):
    print("mim_bench: a deck whose models are missing makes the command exit non-zero")
    netlist = tmp_path / "ota_cc.spice"
    netlist.write_text(EXTRACTED)
    header = tmp_path / "header.spice"
    header.write_text(f".include {tmp_path / 'no_models.spice'}\n")
    with pytest.raises(mim_bench.BenchError, match="ngspice"):
        mim_bench.measure(netlist, header, tmp_path / "run", "ota_cc", "top", "bottom")
    assert mim_bench.main(["--netlist", str(netlist), "--header", str(header), "--dir", str(tmp_path / "main")]) == 1


# A second cell beside ota_cc: its units at 9 x 9 um and its name changed
SMALL = EXTRACTED.replace("ota_cc", "small_cc").replace("l=18 w=18", "l=9 w=9")


def run_main(tmp_path, cells, text=EXTRACTED + SMALL):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    header = tmp_path / "header.spice"
    header.write_text(f".lib {ngspice.kit_library()} tt\n")
    words = [word for cell in cells for word in ("--cell", cell)]
    return mim_bench.main(["--netlist", str(netlist), "--header", str(header), "--dir", str(tmp_path / "run"), *words])


def test_several_cells_print_in_turn(tmp_path, capsys):
    print("mim_bench: two cells in one netlist, each under its own line, in the order asked")
    assert run_main(tmp_path, ["small_cc", "ota_cc"]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert [line for line in printed if line.startswith("mim ")] == ["mim small_cc", "mim ota_cc"]
    figures = [dict(re.findall(r"^(\w+) = (\S+)$", block, re.M)) for block in "\n".join(printed).split("mim ")[1:]]
    small, large = (float(found["drawn_pf"]) for found in figures)
    print(f"mim_bench: drawn {small:.4f} pF and {large:.4f} pF")
    assert small == pytest.approx(4 * unit_capacitance(9, 9) * 1e12, rel=1e-3)
    assert large == pytest.approx(4 * unit_capacitance(18, 18) * 1e12, rel=1e-3)
    assert all(float(found["unit_err_pct"]) == 0 for found in figures)


def test_a_missing_cell_among_several_prints_nothing(tmp_path, capsys):
    print("mim_bench: a cell that is not in the netlist fails the command, and no figure is printed")
    assert run_main(tmp_path, ["ota_cc", "bandgap_ct"]) == 1
    captured = capsys.readouterr()
    assert "=" not in captured.out
    assert "bandgap_ct: no subcircuit" in captured.err


def test_a_cell_named_twice_is_refused(tmp_path, capsys):
    print("mim_bench: the same cell twice is refused before any simulation")
    assert run_main(tmp_path, ["ota_cc", "ota_cc"]) == 2
    assert not (tmp_path / "run").exists()
