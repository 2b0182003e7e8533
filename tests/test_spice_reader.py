# SPICE netlist reader
from pathlib import Path

import pytest

from inclay import spice

CASES = Path(__file__).resolve().parent / "cases" / "spice"


def read_devices(name):
    return spice.devices((CASES / name).read_text())


def test_two_level_paths():
    print("spice: device paths of two_level.spice")
    found = read_devices("two_level.spice")
    assert [device.name for device in found] == ["x1.xm1", "x1.x2.xm1"]
    assert [device.model for device in found] == ["sky130_fd_pr__pfet_01v8", "sky130_fd_pr__nfet_01v8"]


def test_two_level_vector_names():
    print("spice: ngspice vectors of two_level.spice")
    outer, inner = read_devices("two_level.spice")
    assert inner.vector("gm") == "@m.x1.x2.xm1.msky130_fd_pr__nfet_01v8[gm]"
    assert outer.vector("id") == "@m.x1.xm1.msky130_fd_pr__pfet_01v8[id]"


def test_two_level_nets_at_the_top():
    print("spice: top-level nets of two_level.spice")
    outer, inner = read_devices("two_level.spice")
    assert (outer.drain, outer.gate, outer.source, outer.body) == ("b", "a", "vdd", "vdd")

    # Map inner ports through outer to the top, keep node 0 and name the local net by its path
    assert (inner.drain, inner.gate, inner.source, inner.body) == ("b", "x1.mid", "0", "0")


def test_continued_parameters_are_read():
    print("spice: XM1 parameters across a + line")
    outer, _ = read_devices("two_level.spice")
    assert outer.params == {"l": "0.5", "w": "2", "nf": "1", "m": "1"}


def test_first_definition_is_kept():
    print("spice: leg defined twice")
    found = read_devices("defined_twice.spice")
    assert [(device.name, device.model) for device in found] == [("x1.xm1", "sky130_fd_pr__nfet_01v8")]


def test_control_block_instances_are_ignored():
    print("spice: x9 inside .control")
    subcircuits, top = spice.read((CASES / "two_level.spice").read_text())
    assert [item.name for item in top] == ["x1"]
    assert set(subcircuits) == {"inner", "outer"}


@pytest.mark.parametrize("name, message", [
    ("missing_subckt.spice", "neither a kit device nor a subcircuit"),
    ("wrong_node_count.spice", "gives 3 nodes to leg, which has 4 ports"),
    ("three_node_mosfet.spice", "has 3 nodes, a MOSFET has 4"),
    ("no_ends.spice", "has no .ends"),
    ("dangling_continuation.spice", "continuation with nothing to continue"),
])
def test_bad_netlists_are_refused(name, message):
    print(f"spice: reading {name}")
    with pytest.raises(spice.NetlistError, match=message):
        read_devices(name)


def test_ends_without_subckt_is_refused():
    print("spice: .ends with no .subckt")
    with pytest.raises(spice.NetlistError, match="no .subckt"):
        spice.read("xm1 d g 0 0 sky130_fd_pr__nfet_01v8\n.ends leg\n")


def test_params_keyword_is_read():
    print("spice: reading params_keyword.spice")
    found = read_devices("params_keyword.spice")
    assert [(device.name, device.drain, device.gate, device.source) for device in found] == [("x1.xm1", "out", "in", "0")]


UNITS = """* units
XM7a out pb vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=200 nf=10
+ mult=1 m=1
XM7b out pb vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=200 nf=10
+ mult=1 m=1
XM6 out v1 0 0 sky130_fd_pr__nfet_01v8 L=1 W=34.2 nf=9
"""


def test_edit_sizes_and_counts_units():
    print("spice: edit one size and grow and shrink a unit group")
    sized = spice.edit(UNITS, [("size", "xm6", {"W": 40, "L": 2})])
    assert "XM6 out v1 0 0 sky130_fd_pr__nfet_01v8 L=2 W=40 nf=9" in sized
    grown = spice.edit(UNITS, [("units", "XM7", 3)])
    assert [line.split()[0] for line in grown.splitlines()[1:]] == ["XM7a", "XM7b", "XM7c", "XM6"]
    assert "XM7c out pb vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=200 nf=10 mult=1 m=1" in grown
    shrunk = spice.edit(UNITS, [("units", "XM7", 1)])
    assert [line.split()[0] for line in shrunk.splitlines()[1:]] == ["XM7a", "XM6"]


@pytest.mark.parametrize("edits, message", [
    ([("size", "xm9", {"W": 1})], "no instance named xm9"),
    ([("size", "xm6", {"ad": 1})], "no single ad="),
    ([("units", "XM5", 2)], "no unit group XM5"),
    ([("mirror", "XM6", 2)], "unknown edit mirror"),
])
def test_edit_refuses_what_it_cannot_find(edits, message):
    print(f"spice: edit {edits}")
    with pytest.raises(spice.NetlistError, match=message):
        spice.edit(UNITS, edits)
