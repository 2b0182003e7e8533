# Bandgap block
import dataclasses
import itertools

import pytest

from inclay import library
from inclay.blocks import bandgap, ota
from inclay.cell import Port
from inclay.magic import Script


@pytest.fixture(scope="module")
def block():
    return bandgap.bandgap_block()


@pytest.fixture(scope="module")
def placement():
    return bandgap.place(bandgap.cells())


def moved_to_bottom(original, name):
    """The cell with one pin moved from its edge to the cell's bottom edge."""

    def moved():
        cell = original()
        ports = []
        for port in cell.ports:
            if port.name == name:
                x0, _, x1, _ = port.rect
                port = Port(port.name, port.layer, (x0, cell.bbox[1], x1, cell.bbox[1] + 1.0))
            ports.append(port)
        return dataclasses.replace(cell, ports=ports)

    return moved


def test_block_outline(block, placement):
    print("bandgap block: outline, pins in port order, vref on the top edge, every cell of the table")
    _, outline = placement
    print(f"  {block.width:.2f} x {block.height:.2f} um")
    assert (block.width, block.height) == pytest.approx((outline["width"], outline["height"]))
    assert [port.name for port in block.ports] == bandgap.PORTS
    vref = next(port for port in block.ports if port.name == "vref")
    assert vref.rect[3] == pytest.approx(block.bbox[3])
    assert sorted({cell.name for cell in block.subcells}) == sorted({"ota", *library.BANDGAP_CELLS})


def test_amplifier_placed_as_signed(placement):
    print("bandgap block: the amplifier is the signed block, unturned, its bottom on the block's")
    placed, outline = placement
    amplifier = placed["xota"]
    assert amplifier.orientation == "0" and amplifier.y == 0.0
    assert amplifier.cell.tcl.text() == ota.ota_block().tcl.text()
    assert amplifier.bbox[2] == pytest.approx(outline["width"])
    assert amplifier.bbox[3] == pytest.approx(965.09)


def test_block_nets_are_the_schematics(placement):
    print("bandgap block: each instance's nets are the table's, in the cell's port order")
    placed, _ = placement
    for instance, _, nets in library.BANDGAP:
        assert placed[instance].nets == nets, instance


def test_turned_pins_by_hand(placement):
    print("bandgap block: the mirror's g pin turned anticlockwise and CTA's top pin flipped, by hand")
    placed, _ = placement
    mirror, cta = placed["xm"], placed["xcta"]
    # g is (47.695, 7.125, 48.095, 8.125) as drawn; (x, y) goes to (-y, x)
    expected = (mirror.x - 8.125, mirror.y + 47.695, mirror.x - 7.125, mirror.y + 48.095)
    assert mirror.pin("g").rect == pytest.approx(expected)
    # top is (-5.655, 5.04, -4.655, 6.04) as drawn; (x, y) goes to (-x, y)
    assert cta.pin("top").rect == pytest.approx((cta.x + 4.655, cta.y + 5.04, cta.x + 5.655, cta.y + 6.04))
    assert mirror.bbox[2] - mirror.bbox[0] == pytest.approx(17.65)
    assert mirror.bbox[3] - mirror.bbox[1] == pytest.approx(128.11)


def test_magic_turns_the_mirror(block):
    print("bandgap block: Magic places the mirror turned and the capacitors flipped")
    lines = block.tcl.lines
    assert any(line.startswith("getcell bandgap_mirror 270 ") for line in lines)
    assert sum(line.startswith("getcell bandgap_ct h ") for line in lines) == 2


@pytest.mark.parametrize("orientation", ["45", "", "r90"])
def test_unknown_orientation_fails(orientation):
    print(f"bandgap block: Magic's writer refuses the orientation {orientation!r}")
    with pytest.raises(ValueError, match="no orientation"):
        Script().place_turned("bandgap_mirror", "xm", 0, 0, orientation)


def test_positions(placement):
    print("bandgap block: the reference's cells left of the amplifier, apart, and the pnp at the bottom")
    placed, outline = placement
    amplifier = placed["xota"]
    reference = [placed[instance] for instance in [*bandgap.ORDER, *bandgap.COLUMN]]
    for cell in reference:
        print(f"  {cell.instance:5s} {cell.cell.name:18s} " + " ".join(f"{value:8.3f}" for value in cell.bbox))
        assert cell.bbox[0] >= bandgap.LEFT - 1e-6 and cell.bbox[2] < amplifier.bbox[0] - 1.0
        assert cell.bbox[1] >= 0 and cell.bbox[3] <= outline["resistors_top"] + 1e-6
    for first, second in itertools.combinations(reference, 2):
        a, b = first.bbox, second.bbox
        apart = a[2] + 1.0 <= b[0] or b[2] + 1.0 <= a[0] or a[3] + 1.0 <= b[1] or b[3] + 1.0 <= a[1]
        assert apart, (first.instance, second.instance)
    assert placed["xq"].bbox[1] == pytest.approx(bandgap.PNP_BOTTOM)
    assert min(cell.bbox[1] for cell in reference) == placed["xq"].bbox[1]


def test_pnp_farthest_from_the_output_stage(placement):
    print("bandgap block: the pnp array is the reference's cell farthest from the amplifier's second stage")
    placed, _ = placement
    stage = bandgap.output_stage(placed)
    assert stage.cell.name == "ota_second_stage"
    distances = {instance: bandgap.distance(placed[instance], stage) for instance in [*bandgap.ORDER, *bandgap.COLUMN]}
    for instance, value in sorted(distances.items(), key=lambda item: item[1]):
        print(f"  {instance:5s} {value:7.1f} um")
    assert max(distances, key=distances.get) == "xq"
    assert distances["xq"] > 600.0


def test_distance_both_orders():
    print("bandgap block: the distance between two cells is the same either way round")
    cell = library.CELLS["bandgap_ca"]()
    nets = " ".join(bandgap.ports_of(cell))
    first = bandgap.Turned("a", cell, nets, 0.0, 0.0)
    second = bandgap.Turned("b", cell, nets, 30.0, 40.0)
    assert bandgap.distance(first, second) == pytest.approx(50.0) == bandgap.distance(second, first)


def test_taps_between_vss_rows(block, placement):
    print("bandgap block: ta and tb run between two vss rows that cover them, pg above the upper one")
    _, outline = placement
    top = outline["amplifier_top"]
    rows = {name: [] for name in bandgap.TAP_ROWS}
    for op in block.tcl.ops:
        if op[0] == "paint" and op[1] == "met4":
            x0, y0, x1, y1 = op[2]
            for name, offset in bandgap.TAP_ROWS.items():
                if abs((y0 + y1) / 2 - (top + offset)) < 1e-6 and x1 - x0 > 5.0:
                    rows[name].append((x0, x1))
    spans = {name: (min(x0 for x0, _ in found), max(x1 for _, x1 in found)) for name, found in rows.items()}
    print("  " + ", ".join(f"{name} {low:.2f} to {high:.2f}" for name, (low, high) in spans.items()))
    for tap in ("ta", "tb"):
        for shield in ("shield_low", "shield_high"):
            assert spans[shield][0] < spans[tap][0] and spans[shield][1] > spans[tap][1], (tap, shield)
    assert bandgap.TAP_ROWS["shield_low"] < bandgap.TAP_ROWS["ta"] < bandgap.TAP_ROWS["tb"] \
        < bandgap.TAP_ROWS["shield_high"] < bandgap.TAP_ROWS["pg"]


@pytest.mark.parametrize("cell, pin, message", [
    ("bandgap_resistors", "r2a_t", "net ta misses pin xr.r2a_t"),
    ("bandgap_mirror", "g", "net pg misses pin xm.g"),
    ("ota", "inn", "net ta misses pin xota.inn"),
])
def test_route_end_off_its_pin_stops_the_build(monkeypatch, cell, pin, message):
    print(f"bandgap block: {cell}'s {pin} pin moved to the cell's bottom edge stops the build with the net's name")
    monkeypatch.setitem(ota.CELLS, cell, moved_to_bottom(ota.CELLS[cell], pin))
    with pytest.raises(ota.RouteError, match=f"^bandgap: {message}"):
        bandgap.bandgap_block()


def test_pin_on_another_net_stops_the_build(monkeypatch):
    print("bandgap block: a table that puts ta on the resistors' r2b_t stops the build")
    table = [(instance, cell, dict(nets)) for instance, cell, nets in library.BANDGAP]
    table[1][2]["r2a_t"], table[1][2]["r2b_t"] = "tb", "ta"
    monkeypatch.setattr(library, "BANDGAP", table)
    with pytest.raises(ota.RouteError, match="net ta is routed to xr.r2a_t, which is on tb"):
        bandgap.bandgap_block()


@pytest.mark.parametrize("short, stops", [(0.01, True), (-0.01, False)])
def test_pnp_reaching_ca_stops_the_build(monkeypatch, short, stops):
    print(f"bandgap block: a pnp {short:+.2f} um past the cell gap under CA {'stops' if stops else 'does not stop'} the build")
    cells = bandgap.cells()
    placed, _ = bandgap.place(cells)
    height = placed["xq"].bbox[3] - placed["xq"].bbox[1]
    monkeypatch.setattr(bandgap, "PNP_BOTTOM", placed["xca"].bbox[1] - bandgap.CELL_GAP - height + short)
    if stops:
        with pytest.raises(ota.RouteError, match="the pnp array reaches CA"):
            bandgap.place(cells)
    else:
        bandgap.place(cells)


def test_cell_table(capsys):
    print("bandgap block: the cell table lists every instance with its placement and the pnp's distance")
    from study import block_cells
    assert block_cells.main(["--design", "bandgap"]) == 0
    text = capsys.readouterr().out
    for instance, _, _ in library.BANDGAP:
        assert f"   * - ``{instance}``" in text
    assert "turned 90 degrees anticlockwise" in text and text.count("flipped left to right") == 2
