# Bench runner helpers
import math
from pathlib import Path

import pytest

from inclay import bench, spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "bench"
MIN_ROW = {"ugf_khz": (500.0, math.inf)}
MAX_ROW = {"idd_ua": (-math.inf, 6.0)}
TWO_SIDED = (0.95, 1.05)


@pytest.mark.parametrize("values", [{"sim": 620.0, "card": 540.0}, {"sim": 540.0, "card": 620.0}])
def test_worse_takes_the_smaller_for_a_min_row(values):
    print(f"bench: worse ugf_khz of {values}")
    assert bench.worse("ugf_khz", values, MIN_ROW) == 540.0


@pytest.mark.parametrize("values", [{"sim": 4.8, "card": 5.3}, {"sim": 5.3, "card": 4.8}])
def test_worse_takes_the_larger_for_a_max_row(values):
    print(f"bench: worse idd_ua of {values}")
    assert bench.worse("idd_ua", values, MAX_ROW) == 5.3


@pytest.mark.parametrize("values", [{"sim": 0.97, "card": 1.04}, {"sim": 1.04, "card": 0.97}])
def test_worse_takes_the_nearer_bound_of_two(values):
    # 0.97 is 0.02 / 0.95 = 2.1 % above its bound, 1.04 is 0.01 / 1.05 = 0.95 % below its own
    print(f"bench: worse iref_ratio of {values}")
    assert bench.worse("iref_ratio", values, {"iref_ratio": TWO_SIDED}) == 1.04


@pytest.mark.parametrize("values", [{"sim": 101.0, "card": 97.0}, {"card": 97.0, "sim": 101.0}])
def test_figure_without_a_row_keeps_sim(values):
    print(f"bench: iref_na has no row, values {values}")
    assert bench.worse("iref_na", values, MIN_ROW) == 101.0


@pytest.mark.parametrize("value, expected", [
    (1.0, 0.05 / 1.05),
    (0.96, 0.01 / 0.95),
    (1.04, 0.01 / 1.05),
    (1.07, -0.02 / 1.05),
    (0.93, -0.02 / 0.95),
])
def test_margin_of_a_two_sided_row(value, expected):
    print(f"bench: margin of {value} within {TWO_SIDED}")
    assert bench.margin(value, TWO_SIDED) == pytest.approx(expected, rel=1e-12)


def test_margin_of_a_one_sided_row():
    print("bench: margin of 5.3 uA under 6 uA and 540 kHz over 500 kHz")
    assert bench.margin(5.3, MAX_ROW["idd_ua"]) == pytest.approx(0.7 / 6, rel=1e-12)
    assert bench.margin(540.0, MIN_ROW["ugf_khz"]) == pytest.approx(40 / 500, rel=1e-12)


def test_limits_of_the_ota():
    print("bench: limits of signoff/ota.limits.toml")
    bounds = bench.limits(ROOT / "signoff" / "ota.limits.toml")
    assert bounds["idd_ua"] == (-math.inf, 6)
    assert bounds["ugf_khz"] == (500, math.inf)
    assert bounds["iref_ratio"] == (0.95, 1.05)

    # Take the stretch noise_low row, which is tighter than the binding 150
    assert bounds["en_1k_nv"] == (-math.inf, 100)


@pytest.mark.parametrize("name", ["absent.limits.toml", "garbled.limits.toml"])
def test_limits_refuses_a_bad_file(name):
    print(f"bench: limits of {name}")
    with pytest.raises(bench.BenchError, match="can't read the specification"):
        bench.limits(CASES / name)


@pytest.mark.parametrize("name", ["no_figure.limits.toml", "text_bound.limits.toml"])
def test_limits_refuses_a_bad_row(name):
    print(f"bench: limits of {name}")
    with pytest.raises(bench.BenchError):
        bench.limits(CASES / name)


def test_deck_body_drops_title_end_and_cells():
    print("bench: body of op_deck.spice")
    body = bench.deck_body(CASES / "op_deck.spice")
    assert [line for line in body.splitlines() if line.strip()] == [
        "**.subckt op",
        "Vdd vdd 0 {vdd}",
        "Vref inp 0 {vref}",
        "xdut vdd 0 inp out out ota",
        "CL out 0 {cl} m=1",
        "**** begin user architecture code",
        ".control",
        "set num_threads=1",
        "op",
        "let idd_ua = -i(vdd)*1e6",
        "print idd_ua",
        ".endc",
        "**** end user architecture code",
        "**.ends",
        "* expanding   symbol:  xschem/ota.sym # of pins=5",
        ".GLOBAL GND",
    ]


@pytest.mark.parametrize("name, message", [
    ("absent.spice", "no bench deck"),
    ("unbalanced.spice", "a .subckt has no .ends"),
    ("stray_ends.spice", ".ends with no .subckt"),
])
def test_deck_body_refuses_a_bad_deck(name, message):
    print(f"bench: body of {name}")
    with pytest.raises(bench.BenchError, match=message):
        bench.deck_body(CASES / name)


def device(name, drain, gate, source):
    return spice.Device(["xdut", name], "sky130_fd_pr__pfet_01v8", drain, gate, source, "vdd", {})


def test_reference_block_names_the_diode():
    print("bench: reference block of one diode-connected pfet beside a mirror output")
    devices = [device("xm5a", "xdut.tail", "xdut.pb", "vdd"), device("xm44", "xdut.pb", "xdut.pb", "vdd")]
    block = bench.reference_block(devices, "xdut.pb").splitlines()
    vector = "@m.xdut.xm44.msky130_fd_pr__pfet_01v8[id]"
    assert block == [".control", f'set iref = "({vector})"', f'set iref_save = "{vector}"', ".endc"]


@pytest.mark.parametrize("order", [("xm44a", "xm44b"), ("xm44b", "xm44a")])
def test_reference_block_sums_every_diode(order):
    print(f"bench: reference block of two diode-connected pfets in the order {order}")
    devices = [device(name, "xdut.pb", "xdut.pb", "vdd") for name in order]
    block = bench.reference_block(devices, "xdut.pb")
    vectors = [f"@m.xdut.{name}.msky130_fd_pr__pfet_01v8[id]" for name in order]
    assert f'set iref = "({vectors[0]}+{vectors[1]})"' in block
    assert f'set iref_save = "{vectors[0]} {vectors[1]}"' in block


@pytest.mark.parametrize("devices", [
    [],
    [device("xm5a", "xdut.tail", "xdut.pb", "vdd")],
    [device("xm44", "xdut.pb", "xdut.pb", "xdut.pb")],
])
def test_reference_block_refuses_a_net_without_a_diode(devices):
    print(f"bench: reference block of {len(devices)} devices with no diode on xdut.pb")
    with pytest.raises(bench.BenchError, match="no diode-connected device"):
        bench.reference_block(devices, "xdut.pb")


@pytest.mark.parametrize("cases", ["", "typ", "sim,sim", "sim,card,typ"])
def test_runner_refuses_unknown_cases(cases, monkeypatch, tmp_path, capsys):
    print(f"bench: --cases {cases!r}")
    for key in ("netlist", "header", "dir", "temp", "res"):
        monkeypatch.setenv(f"SIGNOFF_{key.upper()}", str(tmp_path) if key != "temp" else "27")
    assert bench.main(["offset", "--figures", "vos_mv", "--cases", cases]) == 2
    assert "--cases must name" in capsys.readouterr().err


@pytest.mark.parametrize("line, error", [
    ("Warning: Dynamic gmin stepping failed", False),
    ("Warning: source stepping failed", False),
    ("Note: True gmin stepping completed", False),
    ("op simulation(s) aborted", True),
    ("doAnalyses: iteration limit reached", True),
    ("Error: measure  ugf  (WHEN) : out of interval", True),
    ("tran simulation failed", True),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-05", True),
])
def test_error_lines(line, error):
    print(f"bench: is {line!r} an error")
    assert bool(bench.ERROR.search(line)) is error
