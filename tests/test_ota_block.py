# CTIA amplifier block
import dataclasses

import pytest

from inclay import library
from inclay.blocks import ota
from inclay.cell import Port


def test_block_fits_the_strip():
    print("ota block: 34 um wide, every cell inside, pins in port order")
    block = ota.ota_block()
    print(f"  {block.width:.2f} x {block.height:.2f} um")
    assert block.width == pytest.approx(ota.WIDTH)
    assert [port.name for port in block.ports] == ota.PORTS
    for name in ("inp", "inn", "out"):
        port = next(port for port in block.ports if port.name == name)
        assert port.layer == "met3" and port.rect[3] == pytest.approx(block.bbox[3])
    assert sorted(cell.name for cell in block.subcells) == sorted(library.AMPLIFIER_CELLS)


def test_block_netlist_is_the_schematics():
    print("ota block: each instance's nets are the schematic's, in the cell's port order")
    for (instance, cell, nets), (name, table_cell, table) in zip(ota.INSTANCES, library.AMPLIFIER):
        ports = ota.subckt_ports(library.CELLS[cell]().netlist)
        assert (instance, cell) == (name, table_cell)
        assert dict(zip(ports, nets.split())) == table


def test_route_end_off_its_pin_stops_the_build(monkeypatch):
    print("ota block: a v1 pin moved to the second stage's bottom edge stops the build with the net's name")
    original = library.CELLS["ota_second_stage"]

    def moved():
        cell = original()
        ports = []
        for port in cell.ports:
            if port.name == "v1":
                x0, _, x1, _ = port.rect
                port = Port(port.name, port.layer, (x0, cell.bbox[1], x1, cell.bbox[1] + 1.0))
            ports.append(port)
        return dataclasses.replace(cell, ports=ports)

    monkeypatch.setitem(library.CELLS, "ota_second_stage", moved)
    with pytest.raises(ota.RouteError, match="net v1 misses pin xstage.v1"):
        ota.ota_block()
