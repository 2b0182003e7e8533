# The amplifier's Verilog-A model, its parameter fit and its comparison with the transistor benches
import math
import os
import pathlib
import re
import subprocess

import numpy
import pytest

from inclay.checks import behavioural
from models import ota_params

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "behavioural"
TT = behavioural.Corner("tt", 27.0, 1.8, {"cl": 2e-12, "vref": 0.3})
PARAMS = {"a0": 12000.0, "fp1": 50.0, "fp2": 1.5e6, "fz": 5e6, "sr_rise": 0.2e6, "sr_fall": 0.3e6, "idd": 4.3e-6,
          "en": 80e-9, "fc": 2e3, "vol": 0.1, "voh": 0.1}


# Tolerances, a case just inside and just past each, in both senses

@pytest.mark.parametrize("figure, transistor, inside, past", [
    ("gain_db", 82.0, 82.99, 83.01), ("gain_db", 82.0, 81.01, 80.99),
    ("pm_deg", 66.0, 68.99, 69.01), ("pm_deg", 66.0, 63.01, 62.99),
    ("ugf_khz", 600.0, 659.9, 660.1), ("ugf_khz", 600.0, 540.1, 539.9),
    ("en_1k_nv", 107.0, 117.6, 117.8), ("en_1k_nv", 107.0, 96.4, 96.2),
    ("rise_vus", 0.2, 0.2199, 0.2201), ("fall_vus", 0.3, 0.2701, 0.2699),
])
def test_tolerance_edges(figure, transistor, inside, past):
    assert behavioural.compare("tt", figure, transistor, inside).passed
    assert not behavioural.compare("tt", figure, transistor, past).passed


def test_unknown_figure_and_bad_values_fail():
    with pytest.raises(behavioural.BehaviouralError, match="no tolerance"):
        behavioural.compare("tt", "cmrr_db", 80.0, 80.0)
    with pytest.raises(behavioural.BehaviouralError, match="not finite"):
        behavioural.compare("tt", "gain_db", math.nan, 80.0)
    with pytest.raises(behavioural.BehaviouralError, match="zero"):
        behavioural.compare("tt", "ugf_khz", 0.0, 80.0)


def test_verdicts_of_listed_and_unlisted_misses():
    passed = behavioural.compare("tt", "gain_db", 82.0, 82.5)
    missed = behavioural.compare("ff_hot", "fall_vus", 8.0, 0.5)
    rows, stale, failed = behavioural.verdicts([passed, missed], {("ff_hot", "fall_vus")})
    assert [verdict for _, verdict in rows] == ["pass", "miss, listed"] and not stale and not failed
    rows, stale, failed = behavioural.verdicts([passed, missed], set())
    assert rows[1][1] == "MISS" and failed
    rows, stale, failed = behavioural.verdicts([passed, missed], {("ff_hot", "fall_vus"), ("tt", "gain_db")})
    assert rows[0][1].startswith("passes but is listed") and failed
    rows, stale, failed = behavioural.verdicts([passed], {("ss_cold", "pm_deg")})
    assert stale == [("ss_cold", "pm_deg")] and failed


def test_pending_keys_are_read(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# open items\ninclay:behavioural:ff_hot:fall_vus   8.1 V/us on transistors, 0.5 on the model\n"
                       "inclay:stretch:cmrr   78.6 dB\n")
    assert behavioural.listed(pending) == {("ff_hot", "fall_vus")}
    with pytest.raises(behavioural.BehaviouralError, match="no "):
        behavioural.listed(tmp_path / "none")


# The parameter table

def write_table(tmp_path, text):
    path = tmp_path / "ota_params.csv"
    path.write_text(text)
    return path


def test_parameter_table_reads():
    table = behavioural.read_params(CASES / "params_two_corners.csv")
    assert sorted(table) == ["ss_cold", "tt"]
    assert table["tt"]["a0"] == 12000.0 and table["ss_cold"]["fc"] == 1500.0


@pytest.mark.parametrize("text, message", [
    ("corner,a0\ntt,1\n", "the header must be"),
    ("corner," + ",".join(behavioural.PARAMETERS) + "\ntt,1,2\n", "fields"),
    ("corner," + ",".join(behavioural.PARAMETERS) + "\ntt," + ",".join(["1"] * 10) + ",x\n", "not a number"),
    ("corner," + ",".join(behavioural.PARAMETERS) + "\ntt," + ",".join(["1"] * 10) + ",nan\n", "not finite"),
    ("corner," + ",".join(behavioural.PARAMETERS) + ("\ntt," + ",".join(["1"] * 11)) * 2 + "\n", "two rows"),
])
def test_garbled_parameter_table_fails(tmp_path, text, message):
    with pytest.raises(behavioural.BehaviouralError, match=message):
        behavioural.read_params(write_table(tmp_path, text))


def test_missing_parameter_table_fails(tmp_path):
    with pytest.raises(behavioural.BehaviouralError, match="no parameter table"):
        behavioural.read_params(tmp_path / "none.csv")


def test_missing_corner_fails(tmp_path):
    run = tmp_path / "run"
    code = behavioural.main([str(run), "--params", str(CASES / "params_two_corners.csv"), "--out", str(tmp_path / "out")])
    assert code == 1


# Transistor figures from a run folder

def test_transistor_figures_read_the_sim_case(tmp_path):
    log = tmp_path / "spec" / "loop" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("bench: loop at 27 C\ngain_db = 82.0\ngain_db_sim = 82.5\ngain_db_card = 82.0\n")
    assert behavioural.transistor_figures(tmp_path, "loop", "tt") == {"gain_db": 82.5}
    log.write_text("gain_db = 82.0\n")
    with pytest.raises(behavioural.BehaviouralError, match="no figure"):
        behavioural.transistor_figures(tmp_path, "loop", "tt")
    with pytest.raises(behavioural.BehaviouralError, match="no .*command.log"):
        behavioural.transistor_figures(tmp_path, "loop", "ss_cold")


# The model on the benches, against a hand calculation

needs_model = pytest.mark.skipif(not (behavioural.OSDI.is_file() and (ROOT / "build" / "benches" / "loop.spice").is_file()),
                                 reason="needs 'make': build/models/ota.osdi and the bench decks")


def hand_loop(params):
    """Gain, crossover and margin of a0 (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)) by hand."""
    def gain(f):
        return (params["a0"] * math.hypot(1, f / params["fz"])
                / (math.hypot(1, f / params["fp1"]) * math.hypot(1, f / params["fp2"])))
    low, high = params["fp1"], 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if gain(middle) > 1 else (low, middle)
    fu = math.sqrt(low * high)
    phase = math.atan(fu / params["fz"]) - math.atan(fu / params["fp1"]) - math.atan(fu / params["fp2"])
    return 20 * math.log10(params["a0"]), fu / 1e3, 180 + math.degrees(phase)


@needs_model
def test_model_loop_matches_hand_calculation(tmp_path):
    figures, _ = behavioural.run_model("loop", TT, PARAMS, tmp_path)
    gain, ugf, pm = hand_loop(PARAMS)
    print(f"model loop: {figures['gain_db']:.3f} dB, {figures['ugf_khz']:.2f} kHz, {figures['pm_deg']:.2f} deg; "
          f"by hand {gain:.3f}, {ugf:.2f}, {pm:.2f}")
    assert figures["gain_db"] == pytest.approx(gain, abs=0.05)
    assert figures["ugf_khz"] == pytest.approx(ugf, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(pm, abs=0.5)


@needs_model
def test_model_noise_matches_hand_calculation(tmp_path):
    figures, _ = behavioural.run_model("noise", TT, PARAMS, tmp_path)
    hand = PARAMS["en"] * math.sqrt(1 + PARAMS["fc"] / 1e3) * 1e9
    assert figures["en_1k_nv"] == pytest.approx(hand, rel=0.01)


@needs_model
def test_model_slew_follows_its_rates(tmp_path):
    slow = dict(PARAMS, sr_rise=0.05e6, sr_fall=0.08e6)
    figures, _ = behavioural.run_model("slew", TT, slow, tmp_path)
    # far under the loop's linear rate, the 20 to 80 % rate is the slew rate
    assert figures["rise_vus"] == pytest.approx(0.05, rel=0.05)
    assert figures["fall_vus"] == pytest.approx(0.08, rel=0.05)


@needs_model
def test_model_supply_current_and_missing_model(tmp_path):
    deck = tmp_path / "supply.spice"
    deck.write_text("* supply\n.include cells.spice\nVdd vdd 0 1.8\nVin inp 0 0.3\nX1 vdd 0 inp out out ota\n"
                    ".control\nop\nprint -i(vdd)\n.endc\n.end\n")
    (tmp_path / "cells.spice").write_text(behavioural.model_netlist(PARAMS))
    output = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True).stdout
    printed = re.search(r"-i\(vdd\)\s*=\s*(\S+)", output)
    assert printed, output
    assert float(printed.group(1)) == pytest.approx(PARAMS["idd"], rel=1e-6)
    with pytest.raises(behavioural.BehaviouralError, match="no compiled model"):
        behavioural.model_netlist(PARAMS, tmp_path / "none.osdi")


# The parameter fit

def test_loop_fit_recovers_known_parameters():
    frequency = numpy.logspace(-1, 8, 361)
    magnitude, phase = ota_params.loop_model(numpy.log([12000, 50, 1.5e6, 5e6]), frequency)
    _, ugf, _ = hand_loop(PARAMS)
    _, _, pm = hand_loop(PARAMS)
    fitted = ota_params.fit_loop(frequency, magnitude * 20 / math.log(10), numpy.degrees(phase), ugf * 1e3)
    print(f"loop fit: a0 {fitted[0]:.0f}, fp1 {fitted[1]:.2f} Hz, fp2 {fitted[2]:.4g} Hz, fz {fitted[3]:.4g} Hz")
    # the crossover and margin are held exactly, and the zero lies on a grid of ten a decade
    refit = dict(PARAMS, a0=fitted[0], fp1=fitted[1], fp2=fitted[2], fz=fitted[3])
    assert hand_loop(refit) == pytest.approx((20 * math.log10(12000), ugf, pm), rel=1e-4)
    assert fitted[0] == pytest.approx(12000, rel=1e-3)
    assert fitted[3] == pytest.approx(5e6, rel=0.3)


def test_loop_fit_with_no_margin_to_reach_fails():
    frequency = numpy.logspace(-1, 8, 361)
    gain_db = 80 - 20 * numpy.log10(numpy.hypot(1, frequency / 10))
    # a margin of 200 degrees, which no pole and zero pair gives
    phase_deg = numpy.where(frequency < 1e5, 0.0, 20.0)
    with pytest.raises(ota_params.ParamsError, match="no zero"):
        ota_params.fit_loop(frequency, gain_db, phase_deg, 1e5)


def test_transistor_time_needs_a_newer_log(tmp_path):
    folder = tmp_path / "spec" / "slew" / "tt" / "sim"
    folder.mkdir(parents=True)
    (folder / "slew.spice").write_text("* deck\n")
    (folder / "run.log").write_text("log\n")
    os.utime(folder / "slew.spice", (1000, 1000))
    os.utime(folder / "run.log", (1042, 1042))
    assert behavioural.transistor_seconds(tmp_path, "slew", "tt") == 42
    os.utime(folder / "run.log", (900, 900))
    with pytest.raises(behavioural.BehaviouralError, match="not newer"):
        behavioural.transistor_seconds(tmp_path, "slew", "tt")


def test_noise_fit_holds_the_1k_figure():
    frequency = numpy.logspace(1, 6, 51)
    density = 80e-9 * numpy.sqrt(1 + 2e3 / frequency)
    en, fc = ota_params.fit_noise(frequency, density, 80 * math.sqrt(3))
    assert en == pytest.approx(80e-9, rel=1e-3) and fc == pytest.approx(2e3, rel=1e-3)


def test_garbled_and_missing_data_fail(tmp_path):
    with pytest.raises(ota_params.ParamsError, match="no "):
        ota_params.columns(tmp_path / "none.dat")
    bad = tmp_path / "loop_gain.dat"
    bad.write_text(" frequency tdb tph\n 1 2 x\n 2 3 4\n")
    with pytest.raises(ota_params.ParamsError, match="not numbers"):
        ota_params.columns(bad)
    bad.write_text(" frequency tdb tph\n 1 2\n 2 3\n")
    with pytest.raises(ota_params.ParamsError, match="columns"):
        ota_params.columns(bad)
    with pytest.raises(ota_params.ParamsError, match="fewer than ten"):
        ota_params.fit_loop(numpy.array([1.0, 2.0]), numpy.array([80.0, 79.0]), numpy.array([0.0, -1.0]), 1e5)
