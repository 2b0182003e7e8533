# 1:8 pnp array and its bench
import math
import pathlib
import re

import klayout.db as db
import pytest

import ngspice
from inclay import library, tech
from inclay.checks import geometry
from inclay.primitives import pnp_array as pnp
from study import pnp_error

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "build/benches/pnp.spice"
GDS = ROOT / "build/gds/bandgap_pnp.gds"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURES = ("dvbe_mv", "dvbe_err_pct", "dvbe_dev_pct", "dvbe_sch_mv", "dvbe_sch_dev_pct", "ideal_mv",
           "vbe_mv", "vbe8_mv", "alpha1", "alpha8", "base_term_pct")

# Boltzmann's constant over the elementary charge, V/K
K_OVER_Q = 1.380649e-23 / 1.602176634e-19


def ideal_mv(celsius):
    return 1000 * K_OVER_Q * (celsius + 273.15) * math.log(8)


# Cell

def test_netlist_has_one_line_a_device():
    print("bandgap_pnp: 25 pnp lines, one on e1, eight on e8, sixteen dummies with emitter on base")
    cell = library.CELLS["bandgap_pnp"]()
    lines = [line.split() for line in cell.netlist.splitlines() if line.startswith("X")]
    assert len(lines) == 25
    assert "m=" not in cell.netlist
    assert all(words[1:] == ["sub", "b", words[3], pnp.DEVICE] for words in lines)
    emitters = [words[3] for words in lines]
    assert (emitters.count("e1"), emitters.count("e8"), emitters.count("b")) == (1, 8, 16)
    assert cell.netlist.splitlines()[1] == ".subckt bandgap_pnp e1 e8 b sub"
    assert cell.dummies == 16


def test_bare_array_has_nine_devices():
    print("pnp_array without dummies: nine devices")
    cell = pnp.pnp_array("test_pnp", dummies=False)
    emitters = [line.split()[3] for line in cell.netlist.splitlines() if line.startswith("X")]
    assert sorted(emitters) == ["e1"] + ["e8"] * 8
    assert cell.dummies == 0


@pytest.mark.parametrize("dummies, size", [(True, 33.71), (False, 20.83)])
def test_size_both_ways(dummies, size):
    print(f"pnp_array dummies={dummies}: {size} um square, within the 34 um strip")
    cell = pnp.pnp_array("test_pnp", dummies=dummies)
    assert cell.width == pytest.approx(size)
    assert cell.height == pytest.approx(size)
    assert cell.width < 34


@pytest.mark.parametrize("changes, words", [(dict(dummies=1), "dummies"), (dict(kit="nokit"), "nokit")])
def test_refused_parameters(changes, words):
    print(f"pnp_array refuses {changes}")
    with pytest.raises(ValueError, match=words):
        pnp.pnp_array("test_pnp", **changes)


def test_pins_on_the_top_edge():
    print("bandgap_pnp: e1, e8 and b end on the top edge, sub on the ring")
    cell = library.CELLS["bandgap_pnp"]()
    assert [port.name for port in cell.ports] == ["e1", "e8", "b", "sub"]
    for port in cell.ports[:3]:
        assert port.rect[3] == pytest.approx(cell.bbox[3])


# Geometry check of the built cell

def declaration(path=GDS):
    assert GDS.is_file(), f"{GDS} is missing; run make layout"
    return library.CELLS["bandgap_pnp"]().declaration(path)


def check(path):
    results = geometry.check_declaration(declaration(path))
    print("\n".join(message for _, message in results))
    return results


def group_positions(dummies=True):
    """Lower left corners of the eight group devices, in um."""
    border = 1 if dummies else 0
    return [((border + column) * pnp.PITCH, (border + row) * pnp.PITCH)
            for row in range(3) for column in range(3) if (row, column) != (1, 1)]


def edited(tmp_path, change):
    """A copy of the built array after change(layout, top)."""
    layout = db.Layout()
    layout.read(str(GDS))
    change(layout, layout.cell("bandgap_pnp"))
    path = tmp_path / "bandgap_pnp.gds"
    layout.write(str(path))
    return path


def moved(tmp_path, positions, dx, dy):
    """The built array with the devices at positions moved by (dx, dy) um."""
    def move(layout, top):
        shifted = 0
        for instance in list(top.each_inst()):
            x, y = instance.dcplx_trans.disp.x, instance.dcplx_trans.disp.y
            if any(abs(x - px) < 1e-6 and abs(y - py) < 1e-6 for px, py in positions):
                instance.transform(db.DTrans(dx, dy))
                shifted += 1
        assert shifted == len(positions)
    return edited(tmp_path, move)


def test_built_cell_passes():
    print("bandgap_pnp: guard ring closed, e8 centroid on e1")
    results = check(GDS)
    assert len(results) == 2 and all(ok for ok, _ in results)
    assert "e1 1 emitters" in results[1][1] and "e8 8 emitters" in results[1][1]


@pytest.mark.parametrize("dx, dy, axis", [(tech.GRID, 0, "x"), (0, tech.GRID, "y"), (-tech.GRID, 0, "x"),
                                          (0, -tech.GRID, "y")])
def test_group_moved_one_step_fails(tmp_path, dx, dy, axis):
    print(f"bandgap_pnp: the eight moved by ({dx}, {dy}) um must fail in {axis}")
    results = check(moved(tmp_path, group_positions(), dx, dy))
    assert results[0][0]
    assert not results[1][0] and f"differ in {axis}" in results[1][1]


def test_single_moved_one_step_fails(tmp_path):
    print("bandgap_pnp: the single device moved by one step in x and y must fail in both")
    centre = 2 * pnp.PITCH
    results = check(moved(tmp_path, [(centre, centre)], tech.GRID, tech.GRID))
    assert not results[1][0] and "differ in x and y" in results[1][1]


def test_guard_ring_removed_fails(tmp_path):
    print("bandgap_pnp: without its guard ring the collector taps alone must not pass as a ring")
    def remove(layout, top):
        for instance in list(top.each_inst()):
            if layout.cell(instance.cell_index).name == "bandgap_pnp_ptap_ring":
                instance.delete()
    results = check(edited(tmp_path, remove))
    assert not results[0][0] and "holes" in results[0][1]


def test_emitters_joined_fail(tmp_path):
    print("bandgap_pnp: e1 and e8 joined in met3 must fail")
    def join(layout, top):
        centre = 2 * pnp.PITCH + pnp.CENTRE
        low = pnp.PITCH + pnp.CENTRE
        top.shapes(layout.layer(*tech.GDS["met3"])).insert(db.DBox(low - 0.5, centre - 0.5, centre, centre + 0.5))
        top.shapes(layout.layer(*tech.GDS["via2"])).insert(db.DBox(low - 0.1, centre - 0.1, low + 0.1, centre + 0.1))
    results = check(edited(tmp_path, join))
    assert not results[1][0] and "on one net" in results[1][1]


def test_missing_label_fails(tmp_path):
    print("bandgap_pnp: without its e8 label the centroid check must fail")
    def drop(layout, top):
        for shape in list(top.shapes(layout.find_layer(*tech.GDS["met2_label"])).each(db.Shapes.STexts)):
            if shape.text_string == "e8":
                shape.delete()
    results = check(edited(tmp_path, drop))
    assert not results[1][0] and "no label e8" in results[1][1]


def test_unknown_device_fails():
    print("emitter check refuses a device it does not know")
    decl = declaration()
    decl["emitters"][0]["device"] = "nokit_pnp"
    results = geometry.check_declaration(decl)
    assert not results[1][0] and "unknown device" in results[1][1]


# Bench

class BenchError(RuntimeError):
    pass


def run_bench(folder, cell_text, deck_text=None):
    """Run the pnp bench at tt and 27 C on a cell netlist and return its figures."""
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
    values = dict(re.findall(rf"(?m)^(\w+) = ({NUMBER})\s*$", output))
    missing = [figure for figure in FIGURES if figure not in values]
    if missing:
        raise BenchError(f"the bench printed no {', '.join(missing)}")
    return {figure: float(values[figure]) for figure in FIGURES}


def fake_cell(ratio):
    """A stand-in for the cell whose dVBE is ratio times kT/q ln 8."""
    return (".subckt bandgap_pnp e1 e8 b sub\n"
            "Be1 e1 sub V=0.7\n"
            f"Be8 e8 sub V=0.7-{ratio:.6f}*{K_OVER_Q:.10e}*(temper+273.15)*ln(8)\n"
            ".ends bandgap_pnp\n")


def test_schematic_figures_against_a_plain_deck(tmp_path):
    print("pnp bench on the schematic at tt against one kit device at 0.33 uA and one at 0.33 / 8 uA")
    figures = run_bench(tmp_path, library.CELLS["bandgap_pnp"]().netlist)
    plain = tmp_path / "plain"
    plain.mkdir()
    deck = plain / "plain.spice"
    deck.write_text(
        "pnp at 1x and 8x current density\n"
        f".lib {ngspice.kit_library()} tt\n"
        ".temp 27\n"
        "ione 0 one 0.33u\n"
        "ieighth 0 eighth 0.04125u\n"
        f"xone 0 0 one {pnp.DEVICE}\n"
        f"xeighth 0 0 eighth {pnp.DEVICE}\n"
        ".control\n"
        "op\n"
        "let plain_mv = 1000 * (v(one) - v(eighth))\n"
        "print plain_mv\n"
        ".endc\n"
        ".end\n")
    output = ngspice.run(deck, plain)
    plain_mv = float(re.search(rf"(?m)^plain_mv = ({NUMBER})", output)[1])
    print(f"  bench {figures['dvbe_mv']:.4f} mV, its reference {figures['dvbe_sch_mv']:.4f} mV, "
          f"plain deck {plain_mv:.4f} mV, kT/q ln 8 {ideal_mv(27):.4f} mV by hand")
    assert figures["dvbe_mv"] == pytest.approx(plain_mv, abs=1e-3)
    assert figures["dvbe_sch_mv"] == pytest.approx(plain_mv, abs=1e-3)
    assert figures["ideal_mv"] == pytest.approx(ideal_mv(27), abs=2e-3)
    assert figures["dvbe_dev_pct"] == pytest.approx(100 * (plain_mv / ideal_mv(27) - 1), abs=2e-3)
    assert figures["dvbe_err_pct"] == pytest.approx(figures["dvbe_dev_pct"])
    assert 0.9 < figures["alpha8"] < figures["alpha1"] < 1


@pytest.mark.parametrize("ratio, error, sign", [(1.0201, 2.01, 1), (0.9799, 2.01, -1), (1.0199, 1.99, 1),
                                                (0.9801, 1.99, -1)])
def test_error_either_side_of_the_limit(tmp_path, ratio, error, sign):
    print(f"pnp bench on a stand-in cell at {ratio} x kT/q ln 8 reads {error} % with sign {sign}")
    figures = run_bench(tmp_path, fake_cell(ratio))
    assert figures["dvbe_err_pct"] == pytest.approx(error, abs=1e-3)
    assert math.copysign(1, figures["dvbe_dev_pct"]) == sign


def test_shorted_emitters_read_the_whole_figure(tmp_path):
    print("pnp bench on a stand-in cell with e1 on e8 reads 100 %")
    figures = run_bench(tmp_path, fake_cell(0.0))
    assert figures["dvbe_err_pct"] == pytest.approx(100, abs=1e-3)


@pytest.mark.parametrize("damage, reason", [
    (lambda text: text.replace("print dvbe_err_pct\n", ""), "dvbe_err_pct"),
    (lambda text: text.replace("op\n", "opp\n", 1), "ngspice"),
])
def test_damaged_deck_fails(tmp_path, damage, reason):
    print(f"pnp bench damaged ({reason}) must fail")
    assert DECK.is_file(), f"{DECK} is missing; run make netlists"
    with pytest.raises(BenchError, match=reason):
        run_bench(tmp_path, library.CELLS["bandgap_pnp"]().netlist, damage(DECK.read_text()))


def test_missing_cell_fails(tmp_path):
    print("pnp bench without its cell must fail")
    with pytest.raises(BenchError):
        run_bench(tmp_path, "* no cell\n")


# Error terms

CARD_TEXT = f"""\
.subckt  {pnp.DEVICE} c b e mult=1
.param  dkispp5x = 1.0046e+00
+ dknfpp5x = 1.0009e+00
.model x pnp level = 1
+ nf = '1.000*dknfpp5x'
+ ikf = 0.00038589 ne = 1.64
+ var = 4.3 ikr = 0.0043
.ends {pnp.DEVICE}
"""


def test_card_values():
    print("pnp_error reads NF, VAR and IKF from a model text")
    card = pnp_error.card_values(CARD_TEXT)
    assert (card.nf, card.var, card.ikf) == (pytest.approx(1.0009), 4.3, pytest.approx(3.8589e-4))


@pytest.mark.parametrize("cut", ["+ var = 4.3 ikr = 0.0043\n", "+ dknfpp5x = 1.0009e+00\n", f".ends {pnp.DEVICE}\n"])
def test_card_without_a_value_fails(cut):
    print(f"pnp_error refuses a model text without {cut.strip()}")
    with pytest.raises(pnp_error.StudyError):
        pnp_error.card_values(CARD_TEXT.replace(cut, ""))


def point(**changes):
    values = {"dvbe_dev_pct": 1.2709, "ideal_mv": 53.785, "vbe_mv": 650.56, "vbe8_mv": 596.09,
              "alpha1": 0.93226, "alpha8": 0.92387, "base_term_pct": 0.43481, **changes}
    return pnp_error.Point("tt", 27, 0.33e-6, values)


def test_terms_by_hand():
    print("pnp_error terms at tt, 0.33 uA against a hand calculation")
    card = pnp_error.Card(nf=1.0009, var=4.3, ikf=3.8589e-4)
    parts = pnp_error.terms(point(), card)
    early = 100 * 1.0009 * math.log((1 - 0.59609 / 4.3) / (1 - 0.65056 / 4.3)) / math.log(8)
    assert parts["emission"] == pytest.approx(0.09)
    assert parts["base"] == pytest.approx(1.0009 * 0.43481)
    assert parts["early"] == pytest.approx(early)
    assert early == pytest.approx(0.713, abs=1e-3)
    assert sum(parts[key] for key in ("emission", "base", "early", "rest")) == pytest.approx(1.2709)


@pytest.mark.parametrize("vbe_mv, vbe8_mv", [(596.09, 650.56), (650.56, -1.0), (5000.0, 596.09)])
def test_terms_refuse_voltages_out_of_order(vbe_mv, vbe8_mv):
    print(f"pnp_error refuses VBE {vbe_mv} and {vbe8_mv} mV")
    with pytest.raises(pnp_error.StudyError):
        pnp_error.terms(point(vbe_mv=vbe_mv, vbe8_mv=vbe8_mv), pnp_error.Card(1.0009, 4.3, 3.8589e-4))


def write_run(folder, name, log, title="* run at tt, 1.8 V, 27 C, res nom, cap nom"):
    run = folder / name
    run.mkdir(parents=True)
    (run / "run.sp").write_text(title + "\n")
    (run / "run.log").write_text(log)
    return run


LOG = "".join(f"{name} = {value}\n" for name, value in point().values.items())


def test_read_point(tmp_path):
    print("pnp_error reads one run")
    found = pnp_error.read_point(write_run(tmp_path, "ss_cold_ibranch_0.33u", LOG, "* run at ss, 1.62 V, -40 C"))
    assert (found.corner, found.temp, found.current) == ("ss_cold", -40.0, pytest.approx(0.33e-6))
    assert found.values == point().values


@pytest.mark.parametrize("name, log, title", [
    ("tt_ibranch_0.33u", LOG.replace("alpha8 = 0.92387\n", ""), "* run at tt, 1.8 V, 27 C"),
    ("tt_ibranch_0.33u", LOG.replace("alpha8 = 0.92387", "alpha8 = nan"), "* run at tt, 1.8 V, 27 C"),
    ("tt_ibranch_0.33u", LOG + "alpha8 = 0.9\n", "* run at tt, 1.8 V, 27 C"),
    ("tt_ibranch_0.33m", LOG, "* run at tt, 1.8 V, 27 C"),
    ("tt", LOG, "* run at tt, 1.8 V, 27 C"),
    ("tt_ibranch_0.33u", LOG, "* no title"),
])
def test_garbled_run_fails(tmp_path, name, log, title):
    print(f"pnp_error refuses run {name} with a damaged log or title")
    with pytest.raises(pnp_error.StudyError):
        pnp_error.read_point(write_run(tmp_path, name, log, title))


def test_report_needs_every_current(tmp_path):
    print("pnp_error refuses a sweep with a current missing")
    write_run(tmp_path, "tt_ibranch_0.33u", LOG)
    points = pnp_error.read_points(tmp_path)
    card = pnp_error.Card(1.0009, 4.3, 3.8589e-4)
    assert "tt" in pnp_error.report(points, card, ["0.33u"])
    with pytest.raises(pnp_error.StudyError, match="1u"):
        pnp_error.report(points, card, ["0.33u", "1u"])
    with pytest.raises(pnp_error.StudyError):
        pnp_error.read_points(tmp_path / "none")
