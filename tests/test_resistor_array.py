# Resistor array parameters, netlists and bench
import math
import pathlib
import re
import tomllib

import klayout.db as db
import pytest

import ngspice
from inclay import library, tech
from inclay.checks import geometry
from inclay.primitives.resistor_array import resistor_array

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "build/benches/resistor.spice"
NETLISTS = {name: ROOT / f"build/netlist/{name}.spice"
            for name in ("ota_r1_po", "ota_r1_nd", "ota_rc", "bandgap_resistors")}
LIMITS = ROOT / "signoff/primitives.limits.toml"
PO = "sky130_fd_pr__res_xhigh_po_0p69"
ND = "sky130_fd_pr__res_generic_nd"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURES = ("unit_err_pct", "unit_dev_pct", "worst_unit")
CURRENT = 187e-9
UNITS = {"ota_r1_po": 3, "ota_r1_nd": 20, "ota_rc": 6}
ARRAYS = (*UNITS, "bandgap_resistors")


def po(**changes):
    return resistor_array("test_po", **{"device": PO, "l": 10, "units": 3, **changes})


def nd(**changes):
    return resistor_array("test_nd", **{"device": ND, "w": 0.42, "l": 59, "units": 10, **changes})


# refused just past each limit, accepted just inside
LIMIT_CASES = [
    ("units", po, dict(units=1), dict(units=2)),
    ("units", nd, dict(units=1), dict(units=2)),
    ("units", po, dict(units=2.0), dict(units=2)),
    ("w", nd, dict(w=0.41), dict(w=0.42)),
    ("w", nd, dict(w=0.425), dict(w=0.43)),
    ("w", po, dict(w=0.70), dict(w=0.69)),
    ("w", po, dict(w=0.68), dict(w=None)),
    ("l", po, dict(l=0.5), dict(l=0.51)),
    ("l", po, dict(l=10.005), dict(l=10.01)),
    ("l", nd, dict(l=2.09), dict(l=2.1)),
    ("l", nd, dict(l=59.005), dict(l=59.01)),
    ("connection", po, dict(connection="serial"), dict(connection="parallel")),
    ("connection", nd, dict(connection=None), dict(connection="series")),
    ("device", po, dict(device="sky130_fd_pr__res_xhigh_po_1p41"), dict(device=PO)),
    ("device", nd, dict(device="sky130_fd_pr__res_generic_pd"), dict(device=ND)),
    ("kit", po, dict(kit="nokit"), dict(kit="sky130A")),
    ("kit", nd, dict(kit="nokit"), dict(kit="sky130A")),
]


@pytest.mark.parametrize("parameter, make, refused, accepted", LIMIT_CASES)
def test_limits(parameter, make, refused, accepted):
    print(f"resistor array: {parameter} refused at {refused}, accepted at {accepted}")
    with pytest.raises(ValueError, match=f"^{parameter}:"):
        make(**refused)
    assert make(**accepted).netlist.startswith("* test_")


def test_series_netlist_text():
    print("resistor array: netlist of a 3-unit nd string")
    cell = resistor_array("small_nd", ND, w=0.5, l=4, units=3)
    expected = (
        "* small_nd: 3 units of sky130_fd_pr__res_generic_nd 0.5/4 in series, a dummy at each side\n"
        ".subckt small_nd a t1 t2 b vss\n"
        "Xu1 a t1 vss sky130_fd_pr__res_generic_nd w=0.5 l=4\n"
        "Xu2 t1 t2 vss sky130_fd_pr__res_generic_nd w=0.5 l=4\n"
        "Xu3 t2 b vss sky130_fd_pr__res_generic_nd w=0.5 l=4\n"
        "Xdummy0 vss vss vss sky130_fd_pr__res_generic_nd w=0.5 l=4\n"
        "Xdummy1 vss vss vss sky130_fd_pr__res_generic_nd w=0.5 l=4\n"
        ".ends small_nd\n"
    )
    assert cell.netlist == expected
    assert [port.name for port in cell.ports] == ["a", "t1", "t2", "b", "vss"]
    assert cell.dummies == 2


def test_parallel_netlist_text():
    print("resistor array: netlist of a 2-unit xhigh_po bank in parallel")
    cell = resistor_array("small_po", PO, l=2, units=2, connection="parallel")
    expected = (
        "* small_po: 2 units of sky130_fd_pr__res_xhigh_po_0p69 0.69/2 in parallel, a dummy at each side\n"
        ".subckt small_po a b vss\n"
        "Xu1 a b vss sky130_fd_pr__res_xhigh_po_0p69 l=2\n"
        "Xu2 a b vss sky130_fd_pr__res_xhigh_po_0p69 l=2\n"
        "Xdummy0 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=2\n"
        "Xdummy1 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=2\n"
        ".ends small_po\n"
    )
    assert cell.netlist == expected
    assert "m=" not in cell.netlist


@pytest.mark.parametrize("name", sorted(UNITS))
def test_signed_off_cells_match_the_schematic(name):
    print(f"{name}: units, sizes and pins against R1 and Rc of xschem/ota.sch")
    cell = library.CELLS[name]()
    units = [line.split() for line in cell.netlist.splitlines() if line.startswith("Xu")]
    assert len(units) == UNITS[name]
    lengths = [float(re.search(r"\bl=(\S+)", " ".join(words))[1]) for words in units]
    total = {"ota_r1_po": 16.26, "ota_r1_nd": 1740.0, "ota_rc": 165.0}[name]
    assert sum(lengths) == pytest.approx(total)

    # check that the pins sit on the top or bottom edge, in port order
    names = ["a", *[f"t{index}" for index in range(1, UNITS[name])], "b", "vss"]
    assert [port.name for port in cell.ports] == names
    for port in cell.ports[:-1]:
        assert port.rect[3] == pytest.approx(cell.bbox[3]) or port.rect[1] == pytest.approx(cell.bbox[1])


# Geometry check of the built cells

@pytest.mark.parametrize("name", sorted(UNITS))
def test_ring_closed_around_the_bodies(name, tmp_path):
    print(f"{name}: p-tap ring around the resistor bodies, then with the ring's tap removed")
    gds = ROOT / f"build/gds/{name}.gds"
    assert gds.is_file(), f"{gds} is missing; run make layout"
    declaration = library.CELLS[name]().declaration(gds)
    results = geometry.check_declaration(declaration)
    print("\n".join(message for _, message in results))
    assert results and all(ok for ok, _ in results)

    # remove the tap and check again
    layout = db.Layout()
    layout.read(str(gds))
    layout.clear_layer(layout.find_layer(*tech.GDS["tap"]))
    broken = tmp_path / f"{name}.gds"
    layout.write(str(broken))
    results = geometry.check_declaration({**declaration, "gds": str(broken)})
    print("\n".join(message for _, message in results))
    assert not any(ok for ok, _ in results)


# Bench

class BenchError(RuntimeError):
    pass


def deck_body(text):
    """The deck's lines after its title, less the empty subcircuits that xschem writes for the cells."""
    lines = text.splitlines()
    if len(lines) < 2:
        raise BenchError("the deck is empty")
    kept, inside = [], False
    for line in lines[1:]:
        first = line.split()[0].lower() if line.split() else ""
        if first == ".subckt":
            inside = True
        elif first == ".ends":
            inside = False
        elif not inside and first != ".end":
            kept.append(line)
    return lines[0], kept


def run_bench(folder, deck_text=None, cells=None):
    """Run the bench at tt on the given cell netlists, and return the figures of each array."""
    if deck_text is None:
        if not DECK.is_file():
            raise BenchError(f"no deck at {DECK}; run make netlists")
        deck_text = DECK.read_text()
    cells = cells or {name: path.read_text() for name, path in NETLISTS.items()}
    title, body = deck_body(deck_text)

    # Write the cells beside the deck
    paths = []
    for name, text in cells.items():
        paths.append(folder / f"{name}.spice")
        paths[-1].write_text(text)
    try:
        output = ngspice.run_with_cells("\n".join([title, *body, ".end"]), folder, paths, [".temp 27"])
    except ngspice.SimulationError as error:
        raise BenchError(str(error)) from None

    # Read each array's figures
    arrays = {}
    sections = re.split(r"(?m)^array (\w+)\s*$", output)
    for name, text in zip(sections[1::2], sections[2::2]):
        values = {figure: float(value) for figure, value in re.findall(rf"(?m)^(\w+) = ({NUMBER})\s*$", text)}
        arrays[name] = {**values, **{figure: values.get(figure, math.nan) for figure in FIGURES}}
    for name in ARRAYS:
        if name not in arrays or not all(math.isfinite(value) for value in arrays[name].values()):
            raise BenchError(f"no finite figures printed for {name}")
    return arrays


def change_lengths(text, factors):
    """The cell netlist with unit i's length multiplied by factors[i]."""
    changed = []

    def scale(match):
        unit = int(match[1])
        if unit not in factors:
            return match[0]
        changed.append(unit)
        length = float(match[3]) * factors[unit]
        return f"Xu{unit}{match[2]}l={length:.6g}"

    text = re.sub(rf"(?m)^Xu(\d+)( .*)l=({NUMBER})$", scale, text)
    assert sorted(changed) == sorted(factors), f"changed units {changed}, asked for {sorted(factors)}"
    return text


def expected_deviation(name, factors):
    """Deviation in % of each changed unit from the mean, for units that scale with l."""
    units = [factors.get(index, 1.0) for index in range(1, UNITS[name] + 1)]
    mean = sum(units) / len(units)
    return {index: 100 * (units[index - 1] / mean - 1) for index in factors}


@pytest.fixture(scope="module")
def netlists():
    for path in (DECK, *NETLISTS.values()):
        assert path.is_file(), f"{path} is missing; run make layout and make netlists"
    return {name: path.read_text() for name, path in NETLISTS.items()}


def test_matched_strings_read_zero(netlists, tmp_path):
    print("resistor bench: the amplifier's strings as drawn, schematic netlists at tt")
    arrays = run_bench(tmp_path)
    for name in UNITS:
        print(f"resistor bench: {name} {arrays[name]}")
        assert arrays[name]["unit_err_pct"] < 0.01


# A unit 2 % longer, and a second one 1 % shorter, placed in both orders
PLANTED = [
    ("ota_r1_po", {1: 1.02}),
    ("ota_r1_po", {3: 0.98}),
    ("ota_r1_po", {1: 1.02, 3: 0.99}),
    ("ota_r1_po", {1: 0.99, 3: 1.02}),
    ("ota_r1_nd", {20: 1.02}),
    ("ota_r1_nd", {4: 1.02, 7: 0.99}),
    ("ota_r1_nd", {4: 0.99, 7: 1.02}),
    ("ota_rc", {6: 1.02}),
]


@pytest.mark.parametrize("name, factors", PLANTED)
def test_planted_unit_reads_its_step(netlists, tmp_path, name, factors):
    print(f"resistor bench: {name} with unit lengths scaled by {factors}")
    cells = dict(netlists)
    cells[name] = change_lengths(netlists[name], factors)
    figures = run_bench(tmp_path, cells=cells)[name]
    expected = expected_deviation(name, factors)
    worst = max(expected, key=lambda unit: abs(expected[unit]))
    print(f"resistor bench: {name} reads {figures}, expected unit {worst} at {expected[worst]:+.4f} %")

    # The heads of an xhigh_po unit do not grow with l, which takes 0.01 points off a 2 % step
    assert int(figures["worst_unit"]) == worst
    assert figures["unit_dev_pct"] == pytest.approx(expected[worst], abs=0.03)
    assert figures["unit_err_pct"] == pytest.approx(abs(expected[worst]), abs=0.03)


@pytest.mark.parametrize("factor, passes", [(1.0078, False), (1.0072, True)])
def test_reading_either_side_of_the_limit(netlists, tmp_path, factor, passes):
    limit = next(row["max"] for row in tomllib.loads(LIMITS.read_text())["spec"] if row["name"] == "resistor_units")
    print(f"resistor bench: ota_r1_po unit 2 scaled by {factor}, row limit {limit} %")
    cells = dict(netlists)
    cells["ota_r1_po"] = change_lengths(netlists["ota_r1_po"], {2: factor})
    figures = run_bench(tmp_path, cells=cells)["ota_r1_po"]
    print(f"resistor bench: unit_err_pct = {figures['unit_err_pct']:.4f} %")
    assert (figures["unit_err_pct"] <= limit) == passes


def string_resistance(folder, name, text, temperature):
    nodes = " ".join(["top", *[f"n{index}" for index in range(1, UNITS[name])], "0", "0"])
    (folder / f"{name}.spice").write_text(text)
    deck = folder / "string.spice"
    deck.write_text(
        f"{name} string\n"
        f".lib {ngspice.kit_library()} tt\n"
        f".temp {temperature}\n"
        f".include {folder / name}.spice\n"
        f"xstring {nodes} {name}\n"
        f"idrive 0 top {CURRENT}\n"
        ".control\nop\n"
        f"let string_resistance = v(top) / {CURRENT}\n"
        "print string_resistance\n.endc\n.end\n"
    )
    output = ngspice.run(deck, folder)
    match = re.search(rf"(?m)^string_resistance = ({NUMBER})\s*$", output)
    assert match, f"no string_resistance line, see {folder}"
    return float(match[1])


def test_string_resistance_by_hand(netlists, tmp_path):
    print("resistor strings: total resistance at 27 C against sheet resistance x L / W plus heads")

    # res_xhigh_po card: 2000 ohm/sq, weff = w - 0.056, leff = l - 0.0592,
    # a head of 188.2 / (weff + 1.41) ohm at each end. ngspice never applies
    # the body's tc1, and the heads move under 0.01 % from 25 C.
    weff, leff = 0.69 - 0.056, 5.42 - 0.0592
    po_unit = 2000 * leff / weff + 2 * 188.2 / (weff + 1.41)
    # res_generic_nd card: rndiff, rsh = 120 ohm/sq, dw = -0.0085 um, so
    # weff = w + 0.017. ngspice reads no tref on a resistor card and holds
    # rsh at its own tnom of 27 C.
    nd_unit = 120 * 87 / (1.0 + 2 * 0.0085)
    rc_unit = 2000 * (27.5 - 0.0592) / weff + 2 * 188.2 / (weff + 1.41)
    hand = {"ota_r1_po": 3 * po_unit, "ota_r1_nd": 20 * nd_unit, "ota_rc": 6 * rc_unit}

    for name in UNITS:
        text = netlists[name]
        folder = tmp_path / name
        folder.mkdir()
        simulated = string_resistance(folder, name, text, 27)
        print(f"resistor strings: {name} simulated {simulated / 1e3:.3f} kohm, by hand {hand[name] / 1e3:.3f} kohm")
        assert simulated == pytest.approx(hand[name], rel=0.002)


@pytest.mark.parametrize("damage, reason", [
    ("tap renamed", "ngspice exit"),
    ("figure renamed", "no finite figures"),
    ("array missing", "no finite figures"),
    ("empty", "empty"),
])
def test_damaged_deck_fails(netlists, tmp_path, damage, reason):
    print(f"resistor bench: damaged deck, {damage}")
    text = DECK.read_text()
    if damage == "tap renamed":
        text = text.replace("v(nd_t5) - v(nd_t6)", "v(nd_t5) - v(nd_t66)")
    elif damage == "figure renamed":
        text = text.replace("print unit_err_pct", "print unit_dev_pct", 1)
    elif damage == "array missing":
        text = text.replace("echo array ota_r1_nd", "echo array ota_r1_xx")
    else:
        text = ""
    with pytest.raises(BenchError, match=reason):
        run_bench(tmp_path, deck_text=text)


def test_missing_netlist_fails(netlists, tmp_path):
    print("resistor bench: the nd string left out of the run")
    with pytest.raises(BenchError, match="ngspice exit"):
        run_bench(tmp_path, cells={"ota_r1_po": netlists["ota_r1_po"]})


# The bandgap's resistors: segments of a resistor or one side of a tap, 1 R1, 2 and 3 R2a above and
# below its tap, 4 and 5 R2b, 6 R3, 7 R4a, 8 R4b
SEGMENTS = {"r1": (1, 5), "r2a_hi": (2, 30), "r2a_lo": (3, 28), "r3": (6, 55), "r4b": (8, 24)}
RATIOS = ("r2a_r2b", "r3_r2a", "r2a_r1")


def scale_unit(text, factors):
    """The bandgap cell's netlist with named units' lengths multiplied, as {"r1_3": 1.02}."""
    changed = []

    def scale(match):
        if match[1] not in factors:
            return match[0]
        changed.append(match[1])
        return f"X{match[1]}{match[2]}l={float(match[3]) * factors[match[1]]:.6g}"

    text = re.sub(rf"(?m)^X(\w+)( .*)l=({NUMBER})$", scale, text)
    assert sorted(changed) == sorted(factors), f"changed units {changed}, asked for {sorted(factors)}"
    return text


@pytest.fixture(scope="module")
def bandgap_drawn(netlists, tmp_path_factory):
    return run_bench(tmp_path_factory.mktemp("drawn"))["bandgap_resistors"]


def test_bandgap_strings_as_drawn(bandgap_drawn):
    print(f"resistor bench: bandgap_resistors as drawn on its schematic at tt, {bandgap_drawn}")
    figures = bandgap_drawn

    # The card's unit falls by 0.053 % a volt of its potential above vss, and every b is at
    # ground, so R1's units, all within 55 mV of it, read above the mean of all units.
    assert figures["unit_err_pct"] < 0.03 and figures["worst_unit"] == 1
    assert figures["unit_kohm"] == pytest.approx(66.2, rel=0.002)

    # the bench's own kit-unit strings read as the cell's schematic
    for ratio in RATIOS:
        assert figures[ratio] == pytest.approx(figures[f"{ratio}_sch"], rel=1e-6)
        assert abs(figures[f"{ratio}_dev_pct"]) < 0.03
    assert figures["r2a_r2b_drawn"] == 1 and figures["r3_r2a_drawn"] == pytest.approx(55 / 58)
    assert figures["r2a_r1_drawn"] == pytest.approx(11.6) and figures["tap_drawn"] == pytest.approx(28 / 58)
    assert figures["r2a_tap"] == pytest.approx(figures["tap_drawn"], rel=3e-4)


def expected_step(segment, factor):
    """Deviation in % that one unit of a segment scaled by factor adds to that segment, near enough
    for units whose body is all but the whole resistance."""
    _, count = SEGMENTS[segment]
    per_unit = (factor - 1) / count
    return 100 * ((1 + per_unit) / (1 + per_unit * count / 224) - 1)


# One unit 2 % longer and another shorter, the larger in both orders
BANDGAP_PLANTED = [
    ({"r1_3": 1.02}, "r1", 1),
    ({"r1_3": 1.02, "r4b_7": 0.98}, "r1", 1),
    ({"r1_3": 1.002, "r4b_7": 0.90}, "r4b", 8),
    ({"r2a_40": 1.02}, "r2a_lo", 3),
    ({"r2a_10": 1.02}, "r2a_hi", 2),
]


@pytest.mark.parametrize("factors, segment, worst", BANDGAP_PLANTED)
def test_bandgap_planted_unit_reads_its_step(netlists, bandgap_drawn, tmp_path, factors, segment, worst):
    print(f"resistor bench: bandgap_resistors with unit lengths scaled by {factors}")
    cells = dict(netlists)
    cells["bandgap_resistors"] = scale_unit(netlists["bandgap_resistors"], factors)
    figures = run_bench(tmp_path, cells=cells)["bandgap_resistors"]
    factor = next(value for name, value in factors.items() if name.startswith(segment.split("_")[0]))
    step = expected_step(segment, factor)
    print(f"resistor bench: reads {figures['unit_dev_pct']:+.4f} % at segment {figures['worst_unit']:.0f}, "
          f"expected about {step:+.4f} % on the drawn {bandgap_drawn['unit_dev_pct']:+.4f} %")
    assert int(figures["worst_unit"]) == worst
    assert figures["unit_dev_pct"] == pytest.approx(step, abs=0.03)


def test_bandgap_ratio_follows_a_planted_unit(netlists, bandgap_drawn, tmp_path):
    print("resistor bench: R2a/R1 with one R1 unit 2 % longer")
    cells = dict(netlists)
    cells["bandgap_resistors"] = scale_unit(netlists["bandgap_resistors"], {"r1_3": 1.02})
    figures = run_bench(tmp_path, cells=cells)["bandgap_resistors"]
    shift = figures["r2a_r1_dev_pct"] - bandgap_drawn["r2a_r1_dev_pct"]
    print(f"resistor bench: r2a_r1 {figures['r2a_r1']:.6f}, {shift:+.4f} % from as drawn")
    assert shift == pytest.approx(100 * (1 / 1.004 - 1), abs=0.01)
    assert figures["r2a_r1_sch"] == pytest.approx(bandgap_drawn["r2a_r1_sch"], rel=1e-9)
    assert figures["r2a_r2b"] == pytest.approx(bandgap_drawn["r2a_r2b"], rel=1e-9)


@pytest.mark.parametrize("factor, passes", [(1.0255, False), (1.0235, True)])
def test_bandgap_reading_either_side_of_the_limit(netlists, tmp_path, factor, passes):
    limit = next(row["max"] for row in tomllib.loads(LIMITS.read_text())["spec"] if row["name"] == "resistor_units")
    print(f"resistor bench: bandgap_resistors R1 unit 3 scaled by {factor}, row limit {limit} %")
    cells = dict(netlists)
    cells["bandgap_resistors"] = scale_unit(netlists["bandgap_resistors"], {"r1_3": factor})
    figures = run_bench(tmp_path, cells=cells)["bandgap_resistors"]
    print(f"resistor bench: unit_err_pct = {figures['unit_err_pct']:.4f} %")
    assert (figures["unit_err_pct"] <= limit) == passes


def test_bandgap_tap_read_from_its_pin(netlists, tmp_path):
    print("resistor bench: R2a's tap moved one unit up in the schematic netlist")
    text = netlists["bandgap_resistors"]
    text = text.replace("Xr2a_30 r2a_29 r2a_t ", "Xr2a_30 r2a_29 r2a_30 ").replace("Xr2a_31 r2a_t ", "Xr2a_31 r2a_30 ")
    text = text.replace("Xr2a_29 r2a_28 r2a_29 ", "Xr2a_29 r2a_28 r2a_t ").replace("Xr2a_30 r2a_29 ", "Xr2a_30 r2a_t ")
    cells = {**netlists, "bandgap_resistors": text}
    figures = run_bench(tmp_path, cells=cells)["bandgap_resistors"]
    print(f"resistor bench: r2a_tap {figures['r2a_tap']:.6f} against {figures['tap_drawn']:.6f}")
    assert figures["r2a_tap"] == pytest.approx(29 / 58, rel=3e-4)
    assert figures["r2b_tap"] == pytest.approx(28 / 58, rel=3e-4)
    assert int(figures["worst_unit"]) in (2, 3)
