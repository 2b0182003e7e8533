# Offset report over mismatch samples
import math
import os
import pathlib
import statistics

import pytest

from inclay import spice
from study import offset_mc

ROOT = pathlib.Path(__file__).resolve().parents[1]
PAIR = ROOT / "build" / "netlist" / "ota_input_pair.spice"
HEADER = "* tt sample {number}\n.param MC_MM_SWITCH=1\n.param mismatch_factor=1\n.option seed={number} \n.temp 27\n"


def write_run(folder, values):
    """A signoff sim folder of the offset bench with one sample for each value, numbered from 1."""
    run = folder / "run"
    for number, value in enumerate(values, start=1):
        sample = run / "spec" / "offset" / f"tt_sample_{number}"
        sample.mkdir(parents=True)
        (sample / "header.spice").write_text(HEADER.format(number=number))
        (sample / "command.log").write_text(f"bench: offset\nvos_mv = {value}\n")
    return run


def log(run, number):
    return run / "spec" / "offset" / f"tt_sample_{number}" / "command.log"


def test_mean_and_sigma_of_known_values(tmp_path):
    print("offset_mc: mean and sample sigma of 1, 2, 3, 4 mV")
    samples = offset_mc.read_samples(write_run(tmp_path, [1, 2, 3, 4]), 4)
    summary = offset_mc.summarize(samples)
    assert summary.count == 4
    assert summary.mean == pytest.approx(2.5)
    assert summary.sigma == pytest.approx(math.sqrt(5 / 3))
    assert [sample.seed for sample in samples] == [1, 2, 3, 4]


@pytest.mark.parametrize("values, number", [([0.7, -1.2, 0.1], 2), ([-1.2, 0.7, 0.1], 1),
                                            ([0.9, -0.4, 0.1], 1), ([-0.4, 0.1, 0.9], 3)])
def test_worst_sample_is_the_largest_magnitude(tmp_path, values, number):
    print(f"offset_mc: worst of {values} is sample {number}")
    summary = offset_mc.summarize(offset_mc.read_samples(write_run(tmp_path, values), len(values)))
    assert summary.worst.number == number
    assert summary.worst.vos_mv == values[number - 1]


def test_signoff_sigma_takes_samples_1_to_30(tmp_path):
    print("offset_mc: 30-sample sigma of 40 samples whose last 10 are far out")
    values = [0.1 * ((number * 7) % 11 - 5) for number in range(1, 31)] + [50.0] * 10
    summary = offset_mc.summarize(offset_mc.read_samples(write_run(tmp_path, values), 40))
    assert summary.first_sigma == pytest.approx(statistics.stdev(values[:30]))
    assert summary.sigma > 10 * summary.first_sigma


def test_fewer_than_30_samples_give_no_signoff_sigma(tmp_path):
    print("offset_mc: 3 samples give no 30-sample sigma")
    summary = offset_mc.summarize(offset_mc.read_samples(write_run(tmp_path, [0.1, -0.2, 0.3]), 3))
    assert summary.first_sigma is None


@pytest.mark.parametrize("line", ["vos_mv = 0.5.3", "vos_mv = nan", "vos_mv =", "vos_mv = 0.5 mV", "vos_mv: 0.5"])
def test_garbled_line_fails(tmp_path, line):
    print(f"offset_mc: sample 2 logs {line!r}")
    run = write_run(tmp_path, [0.1, 0.2, 0.3])
    log(run, 2).write_text(f"{line}\n")
    with pytest.raises(offset_mc.OffsetError, match="sample 2 has a garbled line"):
        offset_mc.read_samples(run, 3)


def test_log_without_figure_fails(tmp_path):
    print("offset_mc: sample 3 logs no vos_mv")
    run = write_run(tmp_path, [0.1, 0.2, 0.3])
    log(run, 3).write_text("bench: offset: ngspice exit 1\n")
    with pytest.raises(offset_mc.OffsetError, match="sample 3 printed no vos_mv"):
        offset_mc.read_samples(run, 3)


def test_repeated_figure_fails(tmp_path):
    print("offset_mc: sample 1 logs vos_mv twice")
    run = write_run(tmp_path, [0.1, 0.2])
    log(run, 1).write_text("vos_mv = 0.1\nvos_mv = 0.2\n")
    with pytest.raises(offset_mc.OffsetError, match="sample 1 printed vos_mv 2 times"):
        offset_mc.read_samples(run, 2)


def test_missing_log_fails(tmp_path):
    print("offset_mc: sample 2 has no command.log")
    run = write_run(tmp_path, [0.1, 0.2, 0.3])
    log(run, 2).unlink()
    with pytest.raises(offset_mc.OffsetError, match="sample 2 has no log"):
        offset_mc.read_samples(run, 3)


def test_short_count_fails(tmp_path):
    print("offset_mc: 3 samples where 4 are asked for")
    with pytest.raises(offset_mc.OffsetError, match="holds 3 samples where 4 were asked for; missing 4"):
        offset_mc.read_samples(write_run(tmp_path, [0.1, 0.2, 0.3]), 4)


def test_gap_in_numbering_fails(tmp_path):
    print("offset_mc: samples 1 and 3 of 3, sample 2 deleted")
    run = write_run(tmp_path, [0.1, 0.2, 0.3])
    for path in (log(run, 2), log(run, 2).with_name("header.spice")):
        path.unlink()
    log(run, 2).parent.rmdir()
    with pytest.raises(offset_mc.OffsetError, match="missing 2"):
        offset_mc.read_samples(run, 3)


def test_more_than_asked_fails(tmp_path):
    print("offset_mc: 4 samples where 3 are asked for")
    with pytest.raises(offset_mc.OffsetError, match="beyond them 4"):
        offset_mc.read_samples(write_run(tmp_path, [0.1, 0.2, 0.3, 0.4]), 3)


def test_sample_without_mismatch_fails(tmp_path):
    print("offset_mc: sample 1 ran with MC_MM_SWITCH=0")
    run = write_run(tmp_path, [0.1, 0.2])
    header = log(run, 1).with_name("header.spice")
    header.write_text(header.read_text().replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=0"))
    with pytest.raises(offset_mc.OffsetError, match="sample 1 ran without mismatch"):
        offset_mc.read_samples(run, 2)


def test_missing_folder_fails(tmp_path, capsys):
    print("offset_mc: a run folder that does not exist")
    assert offset_mc.main([str(tmp_path / "nowhere"), "--samples", "3"]) == 1
    assert "no offset samples in" in capsys.readouterr().err


def test_input_sigma_arithmetic():
    print("offset_mc: input-referred sigma of 0.3, 0.4 mV pair and 0.1, 0.2 mV load at gm3/gm1 = 0.5")
    assert offset_mc.input_sigma([0.3, 0.4], [0.1, 0.2], 0.5) == pytest.approx(math.sqrt(0.25 + 0.25 * 0.05))
    assert offset_mc.input_sigma([0.3, 0.4], [0.1, 0.2], 0.0) == pytest.approx(0.5)


def test_group_sigma_of_parallel_units():
    print("offset_mc: 16 equal units and two units of unequal gm")
    assert offset_mc.group_sigma([2.0] * 16) == pytest.approx(0.5)
    assert offset_mc.group_sigma([1.0, 1.0], [3.0, 1.0]) == pytest.approx(math.sqrt(10) / 4)


def kit_models():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    return pathlib.Path(os.environ["PDK_ROOT"]) / offset_mc.KIT_MODELS


def test_kit_coefficients_are_read():
    print("offset_mc: sw_mm_vth0 of nfet_01v8 and pfet_01v8 from models_global.spice")
    models = kit_models()
    assert offset_mc.kit_coefficient(models, "sky130_fd_pr__nfet_01v8") == pytest.approx(3.356e-3)
    assert offset_mc.kit_coefficient(models, "sky130_fd_pr__pfet_01v8") == pytest.approx(5.856e-3)


def test_kit_size_factors():
    print("offset_mc: mismatch size factor of a 37/16 nfet and a 31.25/1 pfet")
    text = (kit_models() / "models_fet.spice").read_text()
    expected = (0.008 * 8 / 16 + 0.992) * (0.035 * 7 / 37 + 0.965) * (0.001 * 56 / (37 * 16) + 0.999)
    assert offset_mc.size_factor(text, "sky130_fd_pr__nfet_01v8", 37, 16) == pytest.approx(expected)
    assert offset_mc.size_factor(text, "sky130_fd_pr__pfet_01v8", 31.25, 1) == 1.0


def test_unknown_mismatch_form_fails():
    print("offset_mc: a subcircuit whose delvto multiplies the mismatch draw")
    term = "sw_mm_vth0_m*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"
    text = f".subckt m d g s b\n.param l=1 w=1\n+ delvto = {{2*({term})}}\n.ends\n"
    with pytest.raises(offset_mc.OffsetError, match="can't tell how"):
        offset_mc.size_factor(text, "m", 1, 1)


def test_drawn_pair_alone_is_near_budget():
    print("offset_mc: pair-only sigma of the drawn 500/1 pair, about 0.37 mV")
    assert PAIR.is_file(), f"{PAIR} is missing; run 'make'"
    models = kit_models()
    devices = spice.devices(PAIR.read_text() + "\nxpair ga gb da db tail vss ota_input_pair\n")
    sides = offset_mc.pair_sides(devices, ["ga", "gb"])
    assert [len(side) for side in sides] == [16, 16]
    coefficient = offset_mc.kit_coefficient(models, "sky130_fd_pr__pfet_01v8")
    sigmas = [offset_mc.group_sigma([coefficient / math.sqrt(math.prod(offset_mc.read_size(device))) for device in side])
              for side in sides]
    pair = offset_mc.input_sigma(sigmas, [0.0, 0.0], 0.0) * 1e3
    print(f"offset_mc: pair alone {pair:.4f} mV")
    assert pair == pytest.approx(0.37, abs=0.005)


@pytest.mark.parametrize("first, kind", [("* The cells of bench offset\n* ota, extracted by Magic\n", "the block's extracted netlist"),
                                         ("* ota, extracted by Magic\n", "the block's extracted netlist"),
                                         ("* The cells of bench offset\n* ota\n.subckt ota_startup n1 pb vdd vss\n"
                                          "* extracted by Magic\n.ends\n", "the schematic"),
                                         ("* ota: CTIA amplifier built from its cells\n", "the schematic")])
def test_netlist_kind_from_the_samples(tmp_path, first, kind):
    print(f"offset_mc: a first line {first.strip()!r} names {kind}")
    run = write_run(tmp_path, [0.1])
    netlist = run / "spec" / "offset" / "tt_sample_1" / "sim" / "cells.spice"
    netlist.parent.mkdir()
    netlist.write_text(first + ".subckt ota vdd vss inp inn out\n.ends\n")
    assert offset_mc.netlist_kind(run) == kind


def test_netlist_kind_without_netlist_fails(tmp_path):
    print("offset_mc: a run without the first sample's netlist is refused")
    with pytest.raises(offset_mc.OffsetError, match="cells.spice"):
        offset_mc.netlist_kind(write_run(tmp_path, [0.1]))


@pytest.mark.parametrize("line, seed", [(".option seed=7 klu", 7), (".options klu seed=12", 12)])
def test_seed_beside_other_options(tmp_path, line, seed):
    print(f"offset_mc: the seed is read from {line!r}")
    header = tmp_path / "header.spice"
    header.write_text(f"* tt sample\n.param MC_MM_SWITCH=1\n{line}\n.temp 27\n")
    assert offset_mc.read_seed(header, 1) == seed


def test_two_seed_lines_fail(tmp_path):
    print("offset_mc: a header with two seeds is refused")
    header = tmp_path / "header.spice"
    header.write_text("* tt sample\n.param MC_MM_SWITCH=1\n.option seed=1 klu\n.option seed=2\n")
    with pytest.raises(offset_mc.OffsetError, match="2 seeds"):
        offset_mc.read_seed(header, 1)
