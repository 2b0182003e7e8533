# CACE datasheet
import math
import re
import shutil
from pathlib import Path

import pytest

from inclay import datasheet

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"
PNG = b"\x89PNG\r\n\x1a\n"


def limits_copy(tmp_path, edit):
    text = (ROOT / "signoff" / "ota.limits.toml").read_text()
    changed = edit(text)
    assert changed != text, "the edit changed nothing"
    path = tmp_path / "ota.limits.toml"
    path.write_text(changed)
    return path


def problems_against(limits):
    sheet = datasheet.read_datasheet()
    corners, spec_rows = datasheet.read_limits(limits)
    return datasheet.compare_with_limits(sheet, corners, spec_rows)


def row(name):
    return {item.name: item for item in datasheet.rows(datasheet.read_datasheet())}[name]


# The datasheet against the specification

def test_datasheet_holds_every_row_of_the_specification():
    print("datasheet: cace/ota.yaml against signoff/ota.limits.toml and xschem/ota.sym")
    sheet = datasheet.check()
    _, spec_rows = datasheet.read_limits()
    assert sorted(item.name for item in datasheet.rows(sheet)) == sorted(entry["name"] for entry in spec_rows)


def test_stretch_rows_are_marked():
    print("datasheet: stretch rows")
    marked = {item.name for item in datasheet.rows(datasheet.read_datasheet()) if item.stretch}
    assert marked == {"noise_low", "cmrr", "psrr", "slew_rise", "slew_fall", "bias_line", "width"}


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace('figure = "loop.pm_deg"\nmin = 55', 'figure = "loop.pm_deg"\nmin = 56'),
     "row phase_margin: low is 55.0 in the datasheet and 56.0"),
    (lambda text: text.replace('figure = "op.idd_ua"\nmax = 6', 'figure = "op.idd_ua"\nmax = 5.5'),
     "row supply_current: high is 6.0 in the datasheet and 5.5"),
])
def test_a_changed_bound_fails(tmp_path, edit, message):
    print(f"datasheet: a bound changed in a copy of the specification, expecting '{message}'")
    problems = problems_against(limits_copy(tmp_path, edit))
    assert any(message in problem for problem in problems), problems


def test_a_dropped_row_fails(tmp_path):
    print("datasheet: the row noise_low dropped from a copy of the specification")
    drop = lambda text: re.sub(r'\[\[spec\]\]\nname = "noise_low"\n(?:[^\[].*\n)*', "", text)
    problems = problems_against(limits_copy(tmp_path, drop))
    assert "row noise_low is in the datasheet but not in the specification" in problems


def test_a_row_missing_from_the_datasheet_fails(tmp_path):
    print("datasheet: the row width dropped from a copy of the datasheet")
    text = datasheet.DATASHEET.read_text()
    changed = re.sub(r"  width:\n(?:    .*\n)*", "", text)
    assert changed != text
    (tmp_path / "ota.yaml").write_text(changed)
    sheet = datasheet.read_datasheet(tmp_path / "ota.yaml")
    corners, spec_rows = datasheet.read_limits()
    assert "row width is missing from the datasheet" in datasheet.compare_with_limits(sheet, corners, spec_rows)


def test_a_changed_corner_fails(tmp_path):
    print("datasheet: ss_cold at 1.7 V in a copy of the specification")
    edit = lambda text: text.replace('name = "ss_cold"\nprocess = "ss"\nvdd = 1.62', 'name = "ss_cold"\nprocess = "ss"\nvdd = 1.7')
    problems = problems_against(limits_copy(tmp_path, edit))
    assert "corner ss_cold: vdd is 1.62 in the datasheet and 1.7 in the specification" in problems


def test_pins_follow_the_symbol(tmp_path):
    print("datasheet: pins against xschem/ota.sym, and against a copy with out turned round")
    sheet = datasheet.read_datasheet()
    assert datasheet.compare_pins(sheet) == []
    symbol = tmp_path / "ota.sym"
    symbol.write_text(datasheet.SYMBOL.read_text().replace("{name=out dir=out}", "{name=out dir=in}"))
    assert datasheet.compare_pins(sheet, symbol) == ["pin out is 'output' in the datasheet and in in the symbol"]


def test_unit_scales_are_cace_own():
    print("datasheet: each unit's scale against CACE's unit reader")
    from cace.common.spiceunits import spice_unit_convert
    for unit, scale in datasheet.UNIT_SCALE.items():
        assert math.isclose(float(spice_unit_convert((unit, "1"))), scale, rel_tol=1e-12), unit


# Templates and decks

def test_templates_are_the_script_output():
    print("datasheet: committed templates against cace/templates/write_templates.py")
    sheet = datasheet.read_datasheet()
    for parameter, body in sheet["parameters"].items():
        path = datasheet.TEMPLATES / body["tool"]["ngspice"]["template"]
        assert path.read_text() == datasheet.template_text(parameter, body), path.name


def test_batch_deck_fills_every_placeholder():
    print("datasheet: the offset template as a batch deck for seed 7")
    code = datasheet.code_block(datasheet.TEMPLATES / "offset.sch")
    deck = datasheet.substitute(code, {"root": "/r", "corner": "tt", "seed": 7, "DUT_path": "/r/build/cace/rcx/ota.spice",
                                       "netlist_source": "rcx", "simpath": "/s", "filename": "offset", "N": 0})
    assert "CACE{" not in deck
    assert ".include /r/build/cace/headers/offset_tt_sample_7.spice" in deck
    assert "echo $&datasheet_vos > /s/offset_0.data" in deck
    with pytest.raises(datasheet.DatasheetError, match="needs seed"):
        datasheet.substitute(code, {"root": "/r", "corner": "tt"})


def test_sparse_rerun_switches_before_the_bench():
    print("datasheet: the loop deck with SPARSE for a rerun")
    code = datasheet.code_block(datasheet.TEMPLATES / "loop.sch")
    deck = datasheet.sparse_deck(datasheet.substitute(code, {"root": "/r", "corner": "ss_cold", "DUT_path": "/d",
                                                             "netlist_source": "rcx", "simpath": "/s", "filename": "loop", "N": 1}))
    lines = deck.splitlines()
    header = lines.index(".include /r/build/cace/headers/loop_ss_cold.spice")
    assert "\n".join(lines[header + 1:header + 5]) == datasheet.bench.SPARSE
    assert lines.index(".include /r/build/cace/rcx/bodies/loop.spice") > header + 4
    with pytest.raises(datasheet.DatasheetError, match="no header"):
        datasheet.sparse_deck("* nothing\n.end\n")


def test_plan_follows_cace_folders():
    print("datasheet: run folders of loop and offset")
    sheet = datasheet.read_datasheet()
    loop = datasheet.plan(sheet, "loop")
    assert [parts for parts, _ in loop][:2] == [("run_0",), ("run_1",)]
    assert [conditions["corner"] for _, conditions in loop] == datasheet.corner_names(sheet)
    offset = datasheet.plan(sheet, "offset")
    assert len(offset) == 30 and offset[29] == (("run_0", "run_29"), {"corner": "tt", "seed": 30, "N": 0})


# Results

def test_a_result_file_reads_in_order():
    print("datasheet: loop_0.data")
    assert datasheet.read_data(CASES / "loop_0.data", ["gain", "ugf", "phase_margin"]) == {
        "gain": 83.1373, "ugf": 930246.0, "phase_margin": 85.6006}


@pytest.mark.parametrize("name, message", [
    ("absent.data", "no result file"),
    ("loop_short.data", "holds 2 figures, not 3"),
    ("loop_garbled.data", "ugf is 'Error:', not a number"),
])
def test_a_missing_or_garbled_result_fails(name, message):
    print(f"datasheet: {name}")
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_data(CASES / name, ["gain", "ugf", "phase_margin"])


def run_folder(tmp_path, output, data="loop_0.data"):
    folder = tmp_path / "run_0"
    folder.mkdir()
    if output:
        shutil.copyfile(CASES / output, folder / "ngspice_stdout.out")
    if data:
        shutil.copyfile(CASES / data, folder / "loop_0.data")
    return folder


@pytest.mark.parametrize("output, data, message", [
    ("ngspice_clean.out", "loop_0.data", None),
    ("ngspice_error.out", "loop_0.data", "ngspice reported an error"),
    (None, "loop_0.data", "ngspice left no output"),
    ("ngspice_clean.out", None, "no result file"),
])
def test_a_run_needs_clean_output_and_its_result(tmp_path, output, data, message):
    print(f"datasheet: a run folder with {output} and {data}")
    problem = datasheet.run_problem(run_folder(tmp_path, output, data), "loop", 0, ["gain", "ugf", "phase_margin"])
    assert problem is None if message is None else message in problem


def test_collect_refuses_a_missing_run(tmp_path):
    print("datasheet: a run folder with no loop runs at all")
    with pytest.raises(datasheet.DatasheetError, match=r"loop at tt: no run folder"):
        datasheet.collect(datasheet.read_datasheet(), tmp_path)


@pytest.mark.parametrize("name, values, corner", [
    ("phase_margin", {"tt": 85.6, "ff_hot_low": 80.5}, "ff_hot_low"),
    ("phase_margin", {"tt": 80.5, "ff_hot_low": 85.6}, "tt"),
    ("noise", {"tt": 98.6, "ss_cold": 105.0}, "ss_cold"),
    ("noise", {"tt": 105.0, "ss_cold": 98.6}, "tt"),
])
def test_worst_corner_of_a_bounded_row(name, values, corner):
    print(f"datasheet: worst {name} of {values}")
    assert datasheet.worst(row(name), values) == (corner, values[corner])
    assert datasheet.plot_corner(row(name), values) == corner


@pytest.mark.parametrize("values, corner", [
    ({"tt": 1.00003, "ff_cold": 0.9990}, "ff_cold"),
    ({"tt": 0.9990, "ff_cold": 1.00003}, "tt"),
    ({"tt": 1.0002, "ss_cold": 0.9999}, "tt"),
])
def test_startup_plot_takes_the_ratio_furthest_from_one(values, corner):
    print(f"datasheet: start-up corner of {values}")
    assert datasheet.plot_corner(row("startup"), values) == corner


def test_a_row_with_no_limit_has_no_worst_corner():
    print("datasheet: bias_line has no limit")
    assert datasheet.worst(row("bias_line"), {"tt": 25.1, "ff_hot": 31.9}) is None


def test_path_is_recorded_and_stated(monkeypatch):
    print("datasheet: the path with and without cace, and the datasheet's words for it")
    monkeypatch.setattr(datasheet, "cace_version", lambda: None)
    assert datasheet.choose_path() == "batch ngspice"
    monkeypatch.setattr(datasheet, "cace_version", lambda: "2.13.0")
    assert datasheet.choose_path() == "CACE 2.13.0"
    assert datasheet.choose_path(batch=True) == "batch ngspice"
    sheet = datasheet.read_datasheet()
    table = {item.name: {"values": {"tt": 1.0}, "case": {"tt": "as simulated"}, "worst": ("tt", 1.0),
                         "missed": ["tt"] if item.missed(1.0) else []} for item in datasheet.rows(sheet)}
    record = {"path": "batch ngspice", "source": "schematic", "netlist": datasheet.NETLIST_WORDS["schematic"],
              "signoff_run": "build/signoff/ota_schematic", "started": "2026-01-01 00:00 UTC", "seconds": 42,
              "command": "python3 -m inclay.datasheet run --source schematic --jobs 2 --batch", "decks": {"loop": "same"}}
    text = datasheet.markdown(sheet, table, record, {}, {"schematic"})
    assert "batch ngspice simulated the schematic netlist on 2026-01-01 00:00 UTC" in text
    assert "`python3 -m inclay.datasheet run --source schematic --jobs 2 --batch`" in text
    assert "sign-off run in `build/signoff/ota_schematic`, whose values are for the schematic netlist" in text
    assert "| Phase margin | at least 55 deg | 1 | 1 | tt | as simulated | **missed** |" in text
    assert "| Least \\|VDS\\|/UT |" in text


# Plots

@pytest.mark.parametrize("parameter, filename", [("loop", "loop_gain.dat"), ("noise", "noise_spectrum.dat"),
                                                 ("startup", "startup.dat")])
def test_plot_is_drawn_from_waveforms(tmp_path, parameter, filename):
    print(f"datasheet: {parameter} plot from {filename}")
    data = datasheet.read_waveform(CASES / filename)
    assert all(name in data for name in datasheet.REQUIRED_COLUMNS[parameter])
    path = tmp_path / f"{parameter}.png"
    datasheet.PLOTS[parameter]({"tt": data, "ss_cold (worst)": data}, path)
    assert path.read_bytes().startswith(PNG) and path.stat().st_size > 10000


@pytest.mark.parametrize("name, message", [("absent.dat", "no waveform"), ("startup_short.dat", "line 3 has 2 columns, not 3")])
def test_a_bad_waveform_fails(name, message):
    print(f"datasheet: waveform {name}")
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_waveform(CASES / name)


# The comparison with the sign-off run

def test_compare_within_tolerance():
    print("datasheet: gain at tt against signoff_values.csv")
    assert datasheet.compare(row("gain"), "tt", 83.14, CASES / "signoff_values.csv", 1e-3) == 83.1373
    assert datasheet.compare(row("offset"), "tt", 0.3892, CASES / "signoff_values.csv", 1e-3) == 0.389187


@pytest.mark.parametrize("name, corner, value, message", [
    ("gain", "tt", 83.3, "83.3 and the sign-off run 83.1373, 0.20% apart, over 0.10%"),
    ("gain", "ff_hot", 83.1, "has no gain at 'ff_hot'"),
    ("noise", "tt", 98.6, "has no noise at 'tt'"),
])
def test_compare_refuses_a_difference_or_a_missing_figure(name, corner, value, message):
    print(f"datasheet: {name} at {corner} = {value} against signoff_values.csv")
    with pytest.raises(datasheet.DatasheetError, match=re.escape(message)):
        datasheet.compare(row(name), corner, value, CASES / "signoff_values.csv", 1e-3)


# A whole datasheet from a synthetic run

SIMULATED = {"supply_current": 3.4, "gain": 83.0, "ugf": 830.0, "phase_margin": 71.0, "noise": 98.0, "noise_low": 98.0,
             "startup": 1.00002, "cmrr": 85.0, "psrr": 96.0, "slew_rise": 0.27, "slew_fall": 0.36, "bias_line": 25.0}


def synthetic_run(tmp_path):
    """A run folder in CACE's layout and a sign-off run beside it. Every figure is as SIMULATED but the
    phase margin at ff_hot_low, 60 degrees, and R1 at the card coefficient takes 2 degrees off every margin."""
    import yaml
    sheet = datasheet.read_datasheet()
    runs, signoff = tmp_path / "RUN", tmp_path / "signoff"
    for parameter, body in sheet["parameters"].items():
        stem = Path(body["tool"]["ngspice"]["template"]).stem
        names = datasheet.variables(sheet, parameter)
        for parts, conditions in datasheet.plan(sheet, parameter):
            folder = runs / "parameters" / parameter / Path(*parts)
            folder.mkdir(parents=True)
            (folder / "conditions.yaml").write_text(yaml.safe_dump(conditions))
            shutil.copyfile(CASES / "ngspice_clean.out", folder / "ngspice_stdout.out")
            if parameter == "offset":
                figures = {"vos": (conditions["seed"] - 15.5) * 0.1}
            else:
                figures = {name: SIMULATED[name] for name in names}
                if conditions["corner"] == "ff_hot_low" and parameter == "loop":
                    figures["phase_margin"] = 60.0
            scales = {name: datasheet.UNIT_SCALE[str(body["spec"].get(name, {}).get("unit", "mV" if name == "vos" else ""))]
                      for name in names}
            (folder / f"{stem}_{conditions['N']}.data").write_text(" ".join(f"{figures[name] * scales[name]:.6g}" for name in names) + "\n")
            if parameter in datasheet.WAVEFORMS:
                filename = datasheet.WAVEFORMS[parameter][0]
                shutil.copyfile(CASES / filename, folder / filename)
            log = signoff / "spec" / parameter / conditions["corner"] / "command.log"
            log.parent.mkdir(parents=True, exist_ok=True)
            card = {name: figures[name] - (2.0 if name == "phase_margin" else 0.0) for name in names if name in body["spec"]}
            log.write_text("".join(f"{body['spec'][name]['figure'].split('.')[1]}_card = {value}\n" for name, value in card.items()))
    values = ["row,where,value,unit,netlist", "weak_inversion,tt,21.7,S/A,schematic"]
    values += [f"saturation,{corner},{11.0 if corner != 'ff_hot' else 9.7},,schematic" for corner in datasheet.corner_names(sheet)]
    (signoff / "spec" / "values.csv").write_text("\n".join(values) + "\n")
    record = {"path": "CACE 2.13.0", "source": "schematic", "netlist": datasheet.NETLIST_WORDS["schematic"],
              "signoff_run": str(signoff), "run_dir": str(runs), "started": "2026-01-01 00:00 UTC", "seconds": 60,
              "command": "python3 -m inclay.datasheet run --source schematic --jobs 2", "decks": {"loop": "same"}}
    (tmp_path / "run.json").write_text(datasheet.json.dumps(record))
    return tmp_path / "run.json"


def test_a_whole_datasheet_from_a_synthetic_run(tmp_path):
    print("datasheet: every row, the worst corners and the plots from a synthetic run")
    table = datasheet.write(synthetic_run(tmp_path), tmp_path / "out")
    text = (tmp_path / "out" / "ota_datasheet.md").read_text()
    assert "| Phase margin | at least 55 deg | 69 | 58 | ff_hot_low | card (sign-off) | pass |" in text
    assert "| Input noise at 1 kHz (stretch) | at most 100 nV/rtHz | 98 | 98 | tt | as simulated | pass (stretch) |" in text
    assert "| Input offset sigma | at most 1 mV | 0.8803 | 0.8803 | tt, 30 samples | sigma of 30 samples | pass |" in text
    assert "| Least \\|VDS\\|/UT | at least 3 | 11 | 9.7 | ff_hot | sign-off | pass |" in text
    assert "| Block width (stretch) | at most 34 um | no value in this run |" in text
    assert "It is drawn at tt and at ff_hot_low, the corner of the least phase margin with R1 as simulated." in text
    assert table["phase_margin"]["worst"] == ("ff_hot_low", 58.0)
    for parameter in datasheet.WAVEFORMS:
        assert (tmp_path / "out" / f"ota_datasheet_{parameter}.png").read_bytes().startswith(PNG)


def test_a_whole_datasheet_refuses_a_garbled_run(tmp_path):
    print("datasheet: the synthetic run with one garbled result at ss_hot")
    record = synthetic_run(tmp_path)
    shutil.copyfile(CASES / "loop_garbled.data", tmp_path / "RUN" / "parameters" / "loop" / "run_2" / "loop_2.data")
    with pytest.raises(datasheet.DatasheetError, match=r"1 runs gave no figures:\n  loop at ss_hot: .*ugf is 'Error:'"):
        datasheet.write(record, tmp_path / "out")


def test_only_a_simulated_figure_is_compared(tmp_path):
    print("datasheet: figures of the synthetic run that may and may not be held to the sign-off run")
    datasheet.write(synthetic_run(tmp_path), tmp_path / "out")
    saved = datasheet.json.loads((tmp_path / "out" / "figures.json").read_text())
    assert datasheet.simulated_figure(saved, "gain", "tt") == 83.0
    with pytest.raises(datasheet.DatasheetError, match="card coefficient gives phase_margin at tt"):
        datasheet.simulated_figure(saved, "phase_margin", "tt")
    with pytest.raises(datasheet.DatasheetError, match="saturation is taken from the sign-off run"):
        datasheet.simulated_figure(saved, "saturation", "tt")
    with pytest.raises(datasheet.DatasheetError, match="no gain at nowhere"):
        datasheet.simulated_figure(saved, "gain", "nowhere")
