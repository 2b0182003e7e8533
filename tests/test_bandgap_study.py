# Bandgap studies: probe, loop figures, mismatch and noise readers
import math
import pathlib

import numpy
import pytest

from inclay import bench
from study import bandgap

CASES = pathlib.Path(__file__).parent / "cases" / "bandgap"
FREQUENCY = numpy.logspace(0, 8, 161)


def two_pole(frequency, gain, first, second):
    s = 2j * math.pi * numpy.asarray(frequency)
    return gain / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))


def margin_by_hand(gain, first, second):
    """Crossover and margin of a two-pole loop from a fine grid."""
    frequency = numpy.logspace(0, 9, 900001)
    magnitude = numpy.abs(two_pole(frequency, gain, first, second))
    k = numpy.nonzero(magnitude < 1)[0][0]
    return frequency[k], 180 - math.degrees(math.atan(frequency[k] / first) + math.atan(frequency[k] / second))


# Combination of the two injections


def test_combination_undoes_the_loading():
    print("bandgap study: double injection against a driver of 10 kOhm into a 100 kOhm || 17.5 pF load")
    s = 2j * math.pi * FREQUENCY
    amplifier = 1000 / (1 + s / (2 * math.pi * 1e3))
    driver = 1e4 * numpy.ones_like(s)
    load = 1e5 / (1 + s * 1e5 * 17.5e-12)
    voltage = amplifier + driver / load
    current = (1 + amplifier) * load / driver
    expected = amplifier * load / (load + driver)
    assert numpy.allclose(bandgap.combine(voltage, current), expected, rtol=1e-9)

    # Neither injection alone gives the loop near its crossover
    near = numpy.argmin(abs(abs(expected) - 1))
    assert abs(voltage[near] / expected[near] - 1) > 0.1
    assert abs(current[near] / expected[near] - 1) > 0.1


def test_combination_of_unequal_lengths_fails():
    print("bandgap study: injections of 3 and 2 points")
    with pytest.raises(bandgap.StudyError, match="3 and 2 points"):
        bandgap.combine([1, 2, 3], [1, 2])


def test_probe_on_an_ideal_loop(tmp_path):
    print("bandgap study: the probe's decks and reader on an ideal loop whose gain is known")
    deck = tmp_path / "deck.spice"
    deck.write_text("\n".join([
        "* ideal loop", "g1 n1 0 pg 0 1e-3", "r1 n1 0 1e6", "c1 n1 0 159.155e-12", "eamp int 0 n1 0 1",
        "rout int oa 1e4", "rl pg 0 1e5", "cl pg 0 17.5e-12", "vprobe pg oa dc 0 ac 0", "iinj 0 pg dc 0 ac 0",
        ".control", *bandgap.probe_lines("dec 20 1 100meg"), ".endc", ".end"]) + "\n")
    bench.run_ngspice(deck, tmp_path)
    frequency, gain = bandgap.probe_gain(tmp_path)
    s = 2j * math.pi * frequency
    load = 1e5 / (1 + s * 1e5 * 17.5e-12)
    expected = 1e3 / (1 + s * 1e6 * 159.155e-12) * load / (load + 1e4)
    assert numpy.allclose(gain, expected, rtol=1e-4)
    found, wanted = bandgap.loop_figures(frequency, gain), bandgap.loop_figures(frequency, expected)
    print(f"bandgap study: probe {found.crossover_hz / 1e3:.1f} kHz {found.margin_deg:.2f} deg, "
          f"by hand {wanted.crossover_hz / 1e3:.1f} kHz {wanted.margin_deg:.2f} deg")
    assert found.crossover_hz == pytest.approx(wanted.crossover_hz, rel=1e-4)
    assert found.margin_deg == pytest.approx(wanted.margin_deg, abs=0.01)
    assert found.gain_db == pytest.approx(20 * math.log10(1e3 / 1.1), abs=0.01)


# Loop figures


def test_two_pole_loop():
    print("bandgap study: crossover and margin of a two-pole loop against a fine grid")
    crossover, margin = margin_by_hand(1e4, 100, 1e6)
    found = bandgap.loop_figures(FREQUENCY, two_pole(FREQUENCY, 1e4, 100, 1e6))
    print(f"bandgap study: {found.crossover_hz:.0f} Hz {found.margin_deg:.2f} deg against {crossover:.0f} Hz {margin:.2f} deg")
    assert found.crossover_hz == pytest.approx(crossover, rel=0.01)
    assert found.margin_deg == pytest.approx(margin, abs=0.5)
    assert found.gain_db == pytest.approx(80, abs=0.01)
    assert found.crossings == 1


@pytest.mark.parametrize("phase, fails", [(89.9, False), (90.1, True), (-89.9, False), (-90.1, True)])
def test_phase_at_the_first_frequency(phase, fails):
    print(f"bandgap study: a loop whose phase starts at {phase} degrees")
    gain = two_pole(FREQUENCY, 1e3, 1e3, 1e7) * numpy.exp(1j * math.radians(phase))
    if fails:
        with pytest.raises(bandgap.StudyError, match="no negative feedback"):
            bandgap.loop_figures(FREQUENCY, gain)
    else:
        assert bandgap.loop_figures(FREQUENCY, gain).phase_deg == pytest.approx(phase, abs=0.1)


def test_a_sign_error_fails():
    print("bandgap study: a loop gain of the wrong sign")
    with pytest.raises(bandgap.StudyError, match="no negative feedback"):
        bandgap.loop_figures(FREQUENCY, -two_pole(FREQUENCY, 1e4, 100, 1e6))


@pytest.mark.parametrize("start, fails", [(1.001, False), (0.999, True)])
def test_gain_at_the_first_frequency(start, fails):
    print(f"bandgap study: a loop gain of {start} at its first frequency")
    gain = start / (1 + 1j * FREQUENCY / 1e6) ** 3
    if fails:
        with pytest.raises(bandgap.StudyError, match="not above 1"):
            bandgap.loop_figures(FREQUENCY, gain)
    else:
        assert bandgap.loop_figures(FREQUENCY, gain).crossings == 1


def test_no_crossing_fails():
    print("bandgap study: a loop that stays above 0 dB")
    with pytest.raises(bandgap.StudyError, match="does not fall to 0 dB"):
        bandgap.loop_figures(FREQUENCY, two_pole(FREQUENCY, 1e9, 1, 1e12))


@pytest.mark.parametrize("first, third, least", [(-160.0, -100.0, 70.0), (-100.0, -160.0, 90.0)])
def test_least_margin_of_three_crossings(first, third, least):
    print(f"bandgap study: crossings down at {first} and {third} degrees with one going up between them")
    frequency = numpy.array([1.0, 10, 100, 1000, 10000])
    magnitude = numpy.array([2.0, 0.5, 2.0, 0.5, 0.1])
    phase = numpy.radians([-60.0, first, -20, third, -170])
    found = bandgap.loop_figures(frequency, magnitude * numpy.exp(1j * phase))
    assert found.crossings == 3
    assert found.margin_deg == pytest.approx(least)
    assert found.crossover_hz == pytest.approx(math.sqrt(10))


@pytest.mark.parametrize("frequency, gain, message", [
    ([1.0, 10.0], [100.0], "one for each frequency"),
    ([1.0], [100.0], "at least two points"),
    ([1.0, math.nan], [100.0, 0.1], "not finite"),
    ([10.0, 1.0], [100.0, 0.1], "do not rise"),
    ([0.0, 1.0], [100.0, 0.1], "not positive"),
])
def test_garbled_loop_fails(frequency, gain, message):
    print(f"bandgap study: a garbled loop gain ({message})")
    with pytest.raises(bandgap.StudyError, match=message):
        bandgap.loop_figures(frequency, gain)


# Tables from ngspice


def test_table_is_read():
    data = bandgap.read_table(CASES / "good.txt", bandgap.CURRENT)
    print(f"bandgap study: {len(data)} rows read")
    assert data.shape == (2, 3) and data[1, 0] == pytest.approx(1.1220184543)


@pytest.mark.parametrize("name, message", [("garbled.txt", "not a number"), ("swapped_columns.txt", "columns"),
                                           ("falling.txt", "does not rise"), ("one_row.txt", "1 rows"),
                                           ("short_row.txt", "not a number|uneven"), ("absent.txt", "no table")])
def test_garbled_table_fails(name, message):
    print(f"bandgap study: the table {name}")
    with pytest.raises(bandgap.StudyError, match=message):
        bandgap.read_table(CASES / name, bandgap.CURRENT)


# Rails


def main_nodes(**changed):
    values = {f"{name}_v": value for name, value in bandgap.MAIN.items()}
    values.update({f"{name}_v": value for name, value in changed.items()})
    return values


@pytest.mark.parametrize("name, value, fails", [("vref", 1.8, False), ("vref", 1.8 + 1e-9, True), ("vref", 0.0, False),
                                                ("vref", -1e-9, True), ("ne", 1.8 + 1e-9, True), ("pg", -1e-9, True),
                                                ("ta", math.nan, True)])
def test_main_node_at_the_rails(name, value, fails):
    print(f"bandgap study: {name} at {value} V with a 1.8 V supply")
    if fails:
        with pytest.raises(bandgap.StudyError, match=f"{name} at .* outside the rails"):
            bandgap.check_rails(main_nodes(**{name: value}), 1.8)
    else:
        bandgap.check_rails(main_nodes(**{name: value}), 1.8)


def test_missing_main_node_fails():
    print("bandgap study: an operating point that printed no db")
    values = main_nodes()
    del values["db_v"]
    with pytest.raises(bandgap.StudyError, match="printed no db_v"):
        bandgap.check_rails(values, 1.8)


# Picking and counting


@pytest.mark.parametrize("entries, picked", [([("a", 41.0), ("b", 36.0)], "b"), ([("b", 36.0), ("a", 41.0)], "b")])
def test_least(entries, picked):
    print(f"bandgap study: least of {entries}")
    assert bandgap.least(entries, lambda entry: entry[1])[0] == picked


def test_least_of_nothing_or_nan_fails():
    print("bandgap study: least of nothing, and of a nan")
    with pytest.raises(bandgap.StudyError):
        bandgap.least([], lambda entry: entry)
    with pytest.raises(bandgap.StudyError, match="not finite"):
        bandgap.least([1.0, math.nan], lambda entry: entry)


@pytest.mark.parametrize("value, outside", [(1.224, 0), (1.22401, 1), (1.176, 0), (1.17599, 1)])
def test_spread_counts_past_each_bound(value, outside):
    print(f"bandgap study: a sample at {value} V")
    assert bandgap.spread([1.2, 1.2, value], (1.176, 1.224)).outside == outside


def test_spread_of_a_nan_or_one_sample_fails():
    print("bandgap study: spreads of one sample and of a nan")
    with pytest.raises(bandgap.StudyError):
        bandgap.spread([1.2], (1.176, 1.224))
    with pytest.raises(bandgap.StudyError):
        bandgap.spread([1.2, math.nan], (1.176, 1.224))


def test_window_of_the_specification():
    print(f"bandgap study: the output row's window {bandgap.window()}")
    assert bandgap.window() == (1.176, 1.224)


@pytest.mark.parametrize("name", ["no_output.limits.toml", "text_bound.limits.toml", "absent.limits.toml"])
def test_window_of_a_garbled_specification_fails(name):
    print(f"bandgap study: the window of {name}")
    with pytest.raises(bandgap.StudyError):
        bandgap.window(CASES / name)


# Noise by group


def test_noise_by_group():
    total, flicker, parts = bandgap.noise_groups((CASES / "noise2.out").read_text())
    print(f"bandgap study: {total * 1e6:.1f} uV rms, {flicker * 1e6:.1f} of it flicker, QA {parts['QA, the single pnp'] * 1e6:.1f}")
    assert total == pytest.approx(279.77e-6, rel=1e-4)
    assert flicker == pytest.approx(0.8 * total, rel=1e-6)
    assert parts["QA, the single pnp"] == pytest.approx(240e-6)
    assert parts["QB, the eight pnps"] == pytest.approx(64e-6)
    assert parts["mirror pfets"] == pytest.approx(71e-6)
    assert parts["amplifier's load mirror"] == pytest.approx(95e-6)
    assert parts["amplifier's input pair"] == pytest.approx(50e-6)
    assert parts["resistors"] == pytest.approx(3e-6)
    assert parts["rest of the amplifier"] == pytest.approx(1e-6)
    assert parts["start-up"] == 0


def test_noise_of_repeated_pnps():
    print("bandgap study: QA drawn as two copies, QB as one")
    _, _, parts = bandgap.noise_groups((CASES / "noise2_copies.out").read_text())
    assert parts["QA, the single pnp"] == pytest.approx(math.sqrt(2) * 1.2e-4)
    assert parts["QB, the eight pnps"] == pytest.approx(3e-5)


@pytest.mark.parametrize("name, message", [("noise2_stranger.out", "belongs to no group"),
                                           ("noise2_short.out", "against a total"),
                                           ("noise2_no_total.out", "no onoise_total"),
                                           ("noise2_garbled.out", "not a number")])
def test_garbled_noise_fails(name, message):
    print(f"bandgap study: the noise print {name}")
    with pytest.raises(bandgap.StudyError, match=message):
        bandgap.noise_groups((CASES / name).read_text())


# Netlist edits


@pytest.fixture(scope="module")
def schematic():
    return bandgap.netlist()


def block(text, cell):
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(f".subckt {cell} "))
    end = next(index for index in range(start, len(lines)) if lines[index].startswith(".ends"))
    return lines[start:end + 1]


def test_probe_parts_the_gate_line(schematic):
    lines = block(bandgap.with_probe(schematic), "bandgap")
    print(f"bandgap study: {lines[0]}")
    assert lines[0] == ".subckt bandgap vdd vss vref pg oa"
    assert "xota vdd vss tb ta oa ota" in lines
    assert sum(" pg " in f" {line} " for line in lines[1:]) == 2
    with pytest.raises(bandgap.StudyError, match="already has"):
        bandgap.with_probe(bandgap.with_probe(schematic))


def test_rewire_refuses_an_unknown_pin_or_instance(schematic):
    print("bandgap study: rewire xota's pin pb, and an instance xnone")
    with pytest.raises(bandgap.StudyError, match="no port pb"):
        bandgap.rewire(schematic, "xota", {"pb": "x"})
    with pytest.raises(bandgap.StudyError, match="places xnone 0 times"):
        bandgap.rewire(schematic, "xnone", {"out": "x"})


@pytest.mark.parametrize("below, fails", [(30, False), (57, False), (58, True), (0, True)])
def test_tap(schematic, below, fails):
    print(f"bandgap study: the taps {below} units above vss")
    if fails:
        with pytest.raises(bandgap.StudyError, match="does not lie inside"):
            bandgap.with_tap(schematic, below)
        return
    lines = block(bandgap.with_tap(schematic, below), "bandgap_resistors")
    for string in ("r2a", "r2b"):
        units = [line.split() for line in lines if line.startswith(f"X{string}_")]
        tapped = [index for index, words in enumerate(units) if words[2] == f"{string}_t"]
        assert len(tapped) == 1 and len(units) - tapped[0] - 1 == below


def test_tap_on_split_units_fails(schematic):
    print("bandgap study: a tap moved after the R2 units are split")
    split = bandgap.with_split_units(schematic, "bandgap_resistors", ["Xr2a_", "Xr2b_"])
    with pytest.raises(bandgap.StudyError, match="can't carry its tap"):
        bandgap.with_tap(split, 30)


@pytest.mark.parametrize("size", [2, 3])
def test_split_units(schematic, size):
    print(f"bandgap study: R1 of {size} x {size} units")
    lines = block(bandgap.with_split_units(schematic, "bandgap_resistors", ["Xr1_"], size), "bandgap_resistors")
    units = [line.split() for line in lines if line.startswith("Xr1_")]
    assert len(units) == 5 * size * size
    assert sum(words[1] == "r1_a" for words in units) == size
    assert sum(words[2] == "r1_b" for words in units) == size


def test_split_into_one_fails(schematic):
    with pytest.raises(bandgap.StudyError, match="no split"):
        bandgap.with_split_units(schematic, "bandgap_resistors", ["Xr1_"], 1)


def test_mirror_units(schematic):
    lines = block(bandgap.with_mirror_units(schematic, 4, 20), "bandgap_mirror")
    print(f"bandgap study: {lines[2]}")
    units = [line for line in lines if "pfet_01v8" in line]
    assert len(units) == 14 and all(" w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58" in line for line in units)


def test_mirror_units_refuse_a_unit_without_its_areas(schematic):
    text = schematic.replace("Xda_r0c1 da g vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 nf=1 ad=2.9",
                             "Xda_r0c1 da g vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 nf=1")
    assert text != schematic
    with pytest.raises(bandgap.StudyError, match="exactly w, l, nf"):
        bandgap.with_mirror_units(text, 4, 20)


def test_drain_units(schematic):
    lines = block(bandgap.with_drain_units(schematic, 2), "bandgap_resistors")
    for string in ("r4a", "r4b"):
        units = [line.split() for line in lines if line.startswith(f"X{string}_")]
        print(f"bandgap study: {string} of {len(units)} units")
        assert len(units) == 26
        ends = [words[1] for words in units] + [words[2] for words in units]
        assert ends.count(f"{string}_a") == 1 and ends.count(f"{string}_b") == 1
        assert all(ends.count(net) == 2 for net in set(ends) - {f"{string}_a", f"{string}_b"})
    with pytest.raises(bandgap.StudyError, match="no change"):
        bandgap.with_drain_units(schematic, 0)


def test_simpson():
    print("bandgap study: the mean of a slope 1 + 2 v over 0 to 1 from five points")
    assert bandgap.simpson([1.0, 1.5, 2.0, 2.5, 3.0]) == pytest.approx(2.0)
    assert bandgap.simpson([1.0, 1.0625, 1.25, 1.5625, 2.0]) == pytest.approx(4 / 3)
    with pytest.raises(bandgap.StudyError, match="not 5"):
        bandgap.simpson([1.0, 2.0])


def test_pnp_units(schematic):
    lines = block(bandgap.with_pnp_units(schematic, 4), "bandgap_pnp")
    working = [line.split() for line in lines if line.startswith("Xq_")]
    print(f"bandgap study: {len(working)} working pnps")
    assert sum(words[3] == "e1" for words in working) == 4
    assert sum(words[3] == "e8" for words in working) == 32
    with pytest.raises(bandgap.StudyError, match="no change"):
        bandgap.with_pnp_units(schematic, 1)


def test_mismatch_switches(schematic):
    print("bandgap study: mismatch on in the mirror, and on in R1's units alone")
    assert block(bandgap.with_mismatch(schematic, ["bandgap_mirror"]), "bandgap_mirror")[0].endswith(" MC_MM_SWITCH=1")
    text = bandgap.with_instance_mismatch(schematic, "bandgap_resistors", ["Xr1_"])
    units = [line.split() for line in block(text, "bandgap_resistors") if line.startswith("Xr")]
    assert sum(words[4].startswith("mismatch0_") for words in units) == 5
    assert sum(words[4] == "sky130_fd_pr__res_xhigh_po_0p69" for words in units) == len(units) - 5
    assert ".subckt mismatch0_sky130_fd_pr__res_xhigh_po_0p69 p0 p1 p2 l=1 MC_MM_SWITCH=1" in text
    with pytest.raises(bandgap.StudyError, match="0 times"):
        bandgap.with_mismatch(schematic, ["bandgap_none"])
    with pytest.raises(bandgap.StudyError, match="no instance beginning with Xr9_"):
        bandgap.with_instance_mismatch(schematic, "bandgap_resistors", ["Xr9_"])


# Second simulations at tt


def test_probe_against_replica_load(tmp_path):
    print("bandgap study: the double-injection probe against the replica-load break at tt, R1 as simulated")
    point = bandgap.corner("tt")
    values, probe = bandgap.loop_run(tmp_path / "probe", point, "sim")
    _, replica = bandgap.replica_run(tmp_path / "replica", point, "sim", values)
    print(f"bandgap study: probe {probe.gain_db:.2f} dB {probe.crossover_hz / 1e3:.1f} kHz {probe.margin_deg:.2f} deg, "
          f"replica {replica.gain_db:.2f} dB {replica.crossover_hz / 1e3:.1f} kHz {replica.margin_deg:.2f} deg")

    # A factor of 2 moves the gain by 6 dB and the crossover by about 2, and a sign error the phase by 180 degrees
    assert probe.gain_db == pytest.approx(replica.gain_db, abs=0.5)
    assert probe.crossover_hz == pytest.approx(replica.crossover_hz, rel=0.05)
    assert probe.margin_deg == pytest.approx(replica.margin_deg, abs=3)


def test_mismatch_groups_add_up(tmp_path):
    print("bandgap study: seed 1 with each group's mismatch alone against all of it at once")
    point, text = bandgap.corner("tt"), bandgap.netlist()
    shifts = {}
    nominal = bandgap.sample_run(tmp_path / "none", point, "sim", text, None, "none")["vref_v"]
    for group in ["all", *bandgap.GROUPS]:
        shifts[group] = bandgap.sample_run(tmp_path / group.replace(" ", "_"), point, "sim", text, 1, group)["vref_v"] - nominal
    print("bandgap study: " + ", ".join(f"{group} {shift * 1e3:+.2f} mV" for group, shift in shifts.items()))
    assert sum(shift for group, shift in shifts.items() if group != "all") == pytest.approx(shifts["all"], abs=0.5e-3)
    assert all(abs(shifts[group]) > 0.5e-3 for group in ("amplifier", "mirror pfets", "pnps", "resistors"))


# KLU's false roots


def printed(**changed):
    return "".join(f"{key} = {value}\n" for key, value in main_nodes(**changed).items())


@pytest.mark.parametrize("options, outputs, result", [
    ("klu reltol=1e-5", [printed(), printed(vref=2.9)], "kept"),
    ("klu reltol=1e-5", [printed(ne=-5267.8), printed()], "rerun"),
    ("klu reltol=1e-5", [printed(vref=2.9), printed(vref=2.9)], "fails"),
    ("reltol=1e-5", [printed(pg=-0.1), printed()], "fails"),
])
def test_false_root_runs_again_on_sparse(tmp_path, monkeypatch, options, outputs, result):
    print(f"bandgap study: {options} with {result}")
    calls = []

    def fake(deck, folder, **_):
        calls.append(deck.read_text())
        (folder / "run.log").write_text(outputs[len(calls) - 1])
        return outputs[len(calls) - 1]

    monkeypatch.setattr(bench, "run_ngspice", fake)
    point = bandgap.corner("tt")
    if result == "fails":
        with pytest.raises(bandgap.StudyError, match="outside the rails"):
            bandgap.run(tmp_path, point, "", [], [], options=options)
        assert len(calls) == (2 if "klu" in options else 1)
        return
    values = bandgap.run(tmp_path, point, "", [], [], options=options)
    assert values.get("sparse_rerun") == (1.0 if result == "rerun" else None)
    assert len(calls) == (2 if result == "rerun" else 1)
    if result == "rerun":
        assert ".option klu reltol=1e-5" in calls[0] and ".option reltol=1e-5" in calls[1]
        assert (tmp_path / "run_klu.log").is_file()


# Crossings


def test_vref_rows():
    import tomllib
    rows = bandgap.vref_rows(tomllib.loads(bandgap.SPEC.read_text()))
    print(f"bandgap study: rows {[row.name for row in rows]}")
    assert [(row.name, row.figure, row.low, row.high) for row in rows] == [
        ("works", "vref_v", 1.08, 1.32), ("output", "vref_v", 1.176, 1.224), ("supply_current", "idd_ua", -math.inf, 6)]


@pytest.mark.parametrize("name, message", [("text_bound.limits.toml", "numeric bounds"), ("empty.limits.toml", "no row")])
def test_vref_rows_of_a_garbled_specification_fail(name, message):
    import tomllib
    print(f"bandgap study: rows of {name}")
    with pytest.raises(bandgap.StudyError, match=message):
        bandgap.vref_rows(tomllib.loads((CASES / name).read_text()))


# Stretch tables


def test_stretch_tables_from_made_up_runs(tmp_path, monkeypatch):
    print("bandgap study: the line and noise tables from made-up runs, a line of 1 mV/V split 0.25, 0.5 and 0.25")

    def fake(function, jobs, workers):
        results = []
        for job in jobs:
            if job[0] is bandgap.line_run:
                vdd = job[5]
                results.append({"vref_v": 1.2 + (vdd - 1.62) * 1e-3, "da_v": 1.16, "db_v": 1.15, "part_va": 0.25,
                                "part_vm": 0.5, "part_vs": 0.25, "part_total": 1.0})
            else:
                results.append((400e-6, 300e-6, {name: 400e-6 / math.sqrt(8) for name, _ in bandgap.NOISE_GROUPS}))
        return results

    monkeypatch.setattr(bandgap, "pool", fake)
    monkeypatch.setattr(bandgap, "netlist", lambda: "")
    monkeypatch.setattr(bandgap, "STRETCH_ATTEMPTS", {"as drawn": [], "none": []})
    text = "\n".join(bandgap.study_stretch(type("Args", (), {"out": tmp_path, "workers": 2})))
    # Both line columns of 4 rows, 5 supplies of 4 rows, and 2 changes at 2 corners in 2 cases
    assert text.count("+1.000") == 4 + 4 + 20 + 8
    assert text.count("+0.250") == 8 and text.count("+0.500") == 4
    assert text.count("- 400\n") == 4 and text.count("- 400 / 400") == 4
    assert text.count("- 40.0 / 50.0") == 2
