# Inverter start-up cell and its pull-down bench
import pathlib
import re

import klayout.db as db
import pytest

import ngspice
from inclay import build, library, tech, views
from inclay.checks import geometry
from inclay.primitives import inverter_startup as start

ROOT = pathlib.Path(__file__).resolve().parent.parent
NAME = "bandgap_startup"
DECK = ROOT / "build/benches/pulldown.spice"
SIZES = dict(wp=0.42, lp=20, wn=1, ln=1, wd=0.42, ld=4)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURES = ("trip_v", "ikick_ua", "ileak_pa", "pull_mv", "idd_na")


def small(**changes):
    return start.inverter_startup("test_startup", **{**SIZES, **changes})


# Cell

EXPECTED = """\
* bandgap_startup: inverter start-up, MSU 0.42/20, MSD 1/1, MSP 0.42/4
.subckt bandgap_startup vref gate pull vdd vss
Xmsu pull vref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmsd pull vref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmsp gate pull vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends bandgap_startup
"""


def test_netlist_text():
    # the survey's XMSU, XMSD and XMSP, with st named pull and pg named gate
    print("bandgap_startup: netlist against the survey's inverter and pull-down")
    cell = library.CELLS[NAME]()
    assert cell.netlist == EXPECTED
    assert "m=" not in cell.netlist


def test_size_and_pins():
    print("bandgap_startup: size with rings and implant, and the pins on the top edge")
    cell = library.CELLS[NAME]()
    print(f"bandgap_startup: {cell.width:.2f} x {cell.height:.2f} um")
    assert (round(cell.width, 2), round(cell.height, 2)) == (24.54, 11.49)
    assert [port.name for port in cell.ports] == start.PORTS
    for port in cell.ports[:4]:
        assert port.layer == "met3" and port.rect[3] == pytest.approx(cell.bbox[3])
    assert cell.ports[4].layer == "met1"
    xs = sorted((port.rect[0] + port.rect[2]) / 2 for port in cell.ports[:4])
    assert all(b - a >= 2 * start.STRAP for a, b in zip(xs, xs[1:]))


def test_declaration():
    print("bandgap_startup: n-well ring on vdd around MSU, p-tap ring on vss around the nfets and the n-well")
    rings = library.CELLS[NAME]().declaration("x.gds")["rings"]
    assert rings == [
        {"name": "nwell_ring", "kind": "ntap", "group": "pfet_gates", "label": "vdd"},
        {"name": "ptap_ring", "kind": "ptap", "group": "nfet_gates", "label": "vss"},
        {"name": "ptap_ring_nwell", "kind": "ptap", "group": "nwell", "label": "vss"},
    ]


def test_symbol_and_configuration_follow_the_ports():
    print("bandgap_startup: xschem/bandgap_startup.sym and signoff/primitives.toml list the cell's ports in order")
    ports = [port.name for port in library.CELLS[NAME]().ports]
    assert [name for name, _ in views.symbol_pins(ROOT / "xschem" / f"{NAME}.sym")] == ports
    assert views.config_ports(ROOT / "signoff" / "primitives.toml", NAME) == ports


@pytest.mark.parametrize("changes", [
    dict(wp=0.42, lp=0.15, wn=0.42, ln=0.15, wd=0.42, ld=0.15),
    dict(wp=5, lp=1, wn=5, ln=0.5, wd=10, ld=0.5),
    dict(wp=1, lp=40, wn=2, ln=2, wd=1, ld=8),
])
def test_other_sizes_draw(changes):
    print(f"inverter_startup: {changes} draws, with every strap apart from the others")
    cell = small(**changes)
    assert cell.netlist.count("\nX") == 3
    straps = sorted((port.rect[0], port.rect[2]) for port in cell.ports if port.layer == "met3")
    assert len(straps) == 4
    assert all(right + tech.RULES["m3.2"] <= left for (_, right), (left, _) in zip(straps, straps[1:]))


# refused just past each limit, accepted just inside
LIMITS = [
    ("wp", dict(wp=0.41), dict(wp=0.42)),
    ("wp", dict(wp=100.01), dict(wp=100)),
    ("wp", dict(wp=0.425), dict(wp=0.43)),
    ("lp", dict(lp=0.14), dict(lp=0.15)),
    ("lp", dict(lp=20.005), dict(lp=20.01)),
    ("wn", dict(wn=0.41), dict(wn=0.42)),
    ("wn", dict(wn=100.01), dict(wn=100)),
    ("wn", dict(wn=1.005), dict(wn=1.01)),
    ("ln", dict(ln=0.14), dict(ln=0.15)),
    ("ln", dict(ln=1.005), dict(ln=1.01)),
    ("wd", dict(wd=0.41), dict(wd=0.42)),
    ("wd", dict(wd=100.01), dict(wd=100)),
    ("wd", dict(wd=0.425), dict(wd=0.43)),
    ("ld", dict(ld=0.14), dict(ld=0.15)),
    ("ld", dict(ld=4.005), dict(ld=4.01)),
    ("kit", dict(kit="nokit"), dict(kit="sky130A")),
]


@pytest.mark.parametrize("parameter, refused, accepted", LIMITS)
def test_limits(parameter, refused, accepted):
    print(f"inverter_startup: {parameter} refused at {refused}, accepted at {accepted}")
    with pytest.raises(ValueError, match=parameter):
        small(**refused)
    assert small(**accepted).name == "test_startup"


# Geometry check of the built cell

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("inverter_startup")
    print(f"bandgap_startup: build into {folder}", flush=True)
    build.build(NAME, folder)
    return folder / "gds" / f"{NAME}.gds"


def check(path):
    results = geometry.check_declaration(library.CELLS[NAME]().declaration(path))
    print("\n".join(message for _, message in results))
    return {message.split(": ")[1].split(" ")[0]: ok for ok, message in results}, results


def edited(built, tmp_path, change):
    """A copy of the built cell after change(layout, top)."""
    layout = db.Layout()
    layout.read(str(built))
    change(layout, layout.cell(NAME))
    path = tmp_path / f"{NAME}.gds"
    layout.write(str(path))
    return path


def instance(layout, top, prefix):
    found = [one for one in top.each_inst() if layout.cell(one.cell_index).name.startswith(prefix)]
    assert len(found) == 1
    return found[0]


def test_built_cell_passes(built):
    print("bandgap_startup: both rings closed around what they guard, each on its own net")
    passed, _ = check(built)
    assert passed == {"nwell_ring": True, "ptap_ring": True, "ptap_ring_nwell": True}


def test_nwell_ring_removed_fails(built, tmp_path):
    print("bandgap_startup: without the n-well ring MSU is unguarded")
    passed, results = check(edited(built, tmp_path, lambda layout, top: instance(layout, top, f"{NAME}_nwell").delete()))
    assert not passed["nwell_ring"] and passed["ptap_ring"]
    assert any("not drawn" in message for _, message in results)


def test_ptap_ring_removed_fails(built, tmp_path):
    print("bandgap_startup: without the p-tap ring nothing on vss guards the cell")
    passed, _ = check(edited(built, tmp_path, lambda layout, top: instance(layout, top, f"{NAME}_ptap").delete()))
    assert not passed["ptap_ring"] and not passed["ptap_ring_nwell"]


def test_pfet_moved_out_fails(built, tmp_path):
    print("bandgap_startup: MSU moved 30 um right, out of both rings")
    def move(layout, top):
        instance(layout, top, "sky130_fd_pr__pfet_01v8").transform(db.DTrans(30.0, 0.0))
    passed, _ = check(edited(built, tmp_path, move))
    assert not passed["nwell_ring"]


def test_vdd_drop_cut_fails(built, tmp_path):
    print("bandgap_startup: without the via2 from the vdd strap the n-well ring is off vdd")
    cell = library.CELLS[NAME]()
    cuts = [op[2] for op in cell.tcl.ops if op[:2] == ("paint", "via2")]
    vdd = next(port for port in cell.ports if port.name == "vdd")
    x = (vdd.rect[0] + vdd.rect[2]) / 2
    box = next(db.DBox(*rect) for rect in cuts if abs((rect[0] + rect[2]) / 2 - x) < 1e-6)

    def cut(layout, top):
        index = layout.find_layer(*tech.GDS["via2"])
        removed = [shape for shape in top.shapes(index).each() if box.contains(shape.dbbox().center())]
        assert removed
        for shape in removed:
            shape.delete()
    passed, results = check(edited(built, tmp_path, cut))
    assert not passed["nwell_ring"]
    assert any("label vdd does not reach the ring's tap" in message for _, message in results)


# Pull-down bench

class BenchError(RuntimeError):
    pass


def run_bench(folder, cell_text, deck_text=None):
    """Run the pulldown bench at tt and 27 C with vdd at 1.8 V on a cell netlist and return its figures."""
    if deck_text is None:
        if not DECK.is_file():
            raise BenchError(f"no deck at {DECK}; run make netlists")
        deck_text = DECK.read_text()
    cell = folder / "cell.spice"
    cell.write_text(cell_text)
    try:
        output = ngspice.run_with_cells(deck_text, folder, [cell], [".temp 27"])
    except ngspice.SimulationError as error:
        raise BenchError(str(error)) from None
    values = dict(re.findall(rf"(?m)^(\w+) += +({NUMBER})", output))
    missing = [figure for figure in FIGURES if figure not in values]
    if missing:
        raise BenchError(f"the bench printed no {', '.join(missing)}")
    return {figure: float(values[figure]) for figure in FIGURES}


def stand_in(trip, rising=False):
    """A cell whose output falls through vdd / 2 at vref = trip, whose gate draws 10 uA per volt
    of that output plus 1 TOhm, and whose supply draws 1 GOhm."""
    sign = "" if rising else "-"
    return (".subckt bandgap_startup vref gate pull vdd vss\n"
            f"Bpull pull vss V=v(vdd,vss)*0.5*(1+tanh({sign}(v(vref,vss)-{trip})/0.02))\n"
            "Bgate gate vss I=1e-5*v(pull,vss)\n"
            "Rleak gate vss 1e12\n"
            "Rsupply vdd vss 1e9\n"
            ".ends bandgap_startup\n")


def test_stand_in_figures_by_hand(tmp_path):
    print("pulldown bench on a stand-in: trip 0.7023 V, 18 uA, 1.8 pA and 1.8 nA by hand")
    figures = run_bench(tmp_path, stand_in(0.7023))
    print(f"  {figures}")
    assert figures["trip_v"] == pytest.approx(0.7023, abs=2e-4)
    assert figures["ikick_ua"] == pytest.approx(18.0, rel=1e-4)
    assert figures["ileak_pa"] == pytest.approx(1.8, rel=1e-3)
    assert figures["pull_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["idd_na"] == pytest.approx(1.8, rel=1e-4)


@pytest.mark.parametrize("trip", [0.05, 1.57])
def test_trip_inside_the_sweep_is_read(tmp_path, trip):
    print(f"pulldown bench reads a trip point of {trip} V, inside the sweep's 0 to 1.62 V")
    assert run_bench(tmp_path, stand_in(trip))["trip_v"] == pytest.approx(trip, abs=2e-4)


@pytest.mark.parametrize("cell, reason", [
    (stand_in(1.75), "trip_v"),
    (stand_in(0.7, rising=True), "trip_v"),
    ("* no cell\n", "ngspice"),
])
def test_no_crossing_or_no_cell_fails(tmp_path, cell, reason):
    print(f"pulldown bench without a falling crossing in the sweep, or without its cell, must fail ({reason})")
    with pytest.raises(BenchError, match=reason):
        run_bench(tmp_path, cell)


@pytest.mark.parametrize("damage, reason", [
    (lambda text: text.replace("print ileak_pa\n", ""), "ileak_pa"),
    (lambda text: text.replace("dc Vref", "dcc Vref", 1), "ngspice|trip_v"),
])
def test_damaged_deck_fails(tmp_path, damage, reason):
    print(f"pulldown bench damaged ({reason}) must fail")
    assert DECK.is_file(), f"{DECK} is missing; run make netlists"
    with pytest.raises(BenchError, match=reason):
        run_bench(tmp_path, library.CELLS[NAME]().netlist, damage(DECK.read_text()))


def test_schematic_figures_against_a_plain_deck(tmp_path):
    print("pulldown bench on the schematic at tt against the inverter alone and MSP alone")
    figures = run_bench(tmp_path, library.CELLS[NAME]().netlist)
    plain = tmp_path / "plain"
    plain.mkdir()
    deck = plain / "plain.spice"
    deck.write_text(
        "start-up devices alone\n"
        f".lib {ngspice.kit_library()} tt\n"
        ".temp 27\n"
        "vdd vdd 0 1.8\n"
        "vin in 0 0\n"
        "xmsu out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42\n"
        "xmsd out in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
        ".control\n"
        "dc vin 0.3 0.8 0.0001\n"
        "meas dc plain_trip when v(out)=0.9 fall=1\n"
        ".endc\n"
        ".end\n")
    # the inverter alone, swept at a twentieth of the bench's step
    output = ngspice.run(deck, plain)
    plain_trip = float(re.search(rf"(?m)^plain_trip\s*=\s*({NUMBER})", output)[1])

    # MSP alone, gate and drain on vdd, source on ground
    kick = plain / "kick.spice"
    kick.write_text(
        "pull-down alone\n"
        f".lib {ngspice.kit_library()} tt\n"
        ".temp 27\n"
        "vdd vdd 0 1.8\n"
        "vd drain 0 1.8\n"
        "xmsp drain vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42\n"
        ".control\n"
        "op\n"
        "let plain_kick_ua = -i(vd) * 1e6\n"
        "print plain_kick_ua\n"
        ".endc\n"
        ".end\n")
    output = ngspice.run(kick, plain)
    plain_kick = float(re.search(rf"(?m)^plain_kick_ua\s*=\s*({NUMBER})", output)[1])
    print(f"  bench trip {figures['trip_v']:.5f} V, plain {plain_trip:.5f} V; "
          f"bench kick {figures['ikick_ua']:.4f} uA, plain {plain_kick:.4f} uA")
    assert figures["trip_v"] == pytest.approx(plain_trip, abs=5e-4)
    assert figures["ikick_ua"] == pytest.approx(plain_kick, rel=1e-3)
    assert 0 < figures["ileak_pa"] < 1000
    assert figures["pull_mv"] < 1
