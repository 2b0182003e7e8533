# Bench runner helpers
import argparse
import math
import os
import re
from pathlib import Path

import pytest

import ngspice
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


@pytest.mark.parametrize("values", [{"sim": 2e-5, "card": 3e-5}, {"sim": 3e-5, "card": 2e-5}])
def test_figure_without_a_row_takes_the_larger_where_asked(values):
    print(f"bench: err_10us has no row and is worse when larger, values {values}")
    assert bench.worse("err_10us", values, MIN_ROW, ["err_10us", "settle_us"]) == 3e-5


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


def test_limits_of_the_configuration_add_its_own_rows():
    print("bench: limits of signoff/ota.toml and the file it includes")
    bounds = bench.limits(ROOT / "signoff" / "ota.toml")
    assert bounds["err_5us"] == (-math.inf, 1e-4)
    assert bounds["ugf_khz"] == (500, math.inf)


@pytest.mark.parametrize("name", ["includes_absent.toml", "includes_a_list.toml", "includes_itself.toml"])
def test_limits_refuses_a_bad_include(name):
    print(f"bench: limits of {name}")
    with pytest.raises(bench.BenchError):
        bench.limits(CASES / name)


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
    assert block == [".control", f'set iref = "({vector})"', f'set iref_save = ( {vector} )', ".endc"]


@pytest.mark.parametrize("order", [("xm44a", "xm44b"), ("xm44b", "xm44a")])
def test_reference_block_sums_every_diode(order):
    print(f"bench: reference block of two diode-connected pfets in the order {order}")
    devices = [device(name, "xdut.pb", "xdut.pb", "vdd") for name in order]
    block = bench.reference_block(devices, "xdut.pb")
    vectors = [f"@m.xdut.{name}.msky130_fd_pr__pfet_01v8[id]" for name in order]
    assert f'set iref = "({vectors[0]}+{vectors[1]})"' in block
    assert f'set iref_save = ( {vectors[0]} {vectors[1]} )' in block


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


@pytest.mark.parametrize("order", [("xm44a", "xm44b"), ("xm44b", "xm44a")])
def test_reference_block_takes_a_finger_turned_round(order):
    # xm44a has its drain on a piece of pb, xm44b its source, as extraction may order them
    print(f"bench: reference block of two extracted fingers in the order {order}")
    fingers = {"xm44a": device("xm44a", "xdut.pb__label0xt42", "xdut.pb__label0xt11", "vdd__label3xt29"),
               "xm44b": device("xm44b", "vdd__label3xt46", "xdut.pb__label0xt62", "xdut.pb__label0xt47")}
    block = bench.reference_block([fingers[name] for name in order], "xdut.pb")
    vectors = {name: f"@m.xdut.{name}.msky130_fd_pr__pfet_01v8[id]" for name in order}
    assert f'set iref = "({vectors[order[0]]}+{vectors[order[1]]})"' in block
    assert f'set iref_save = ( {vectors[order[0]]} {vectors[order[1]]} )' in block


@pytest.mark.parametrize("devices", [
    [device("xm5a", "xdut.tail__label1xt3", "xdut.pb__label0xt31", "vdd__label3xt8")],
    [device("xm44", "xdut.pb__label0xt1", "xdut.pb__label0xt2", "xdut.pb__label0xt3")],
    [device("xm44", "xdut.pb2", "xdut.pb2", "vdd")],
    [device("xm44", "xdut.pbx__1", "xdut.pbx__2", "vdd")],
    [device("xm44", "xdut.pb_1", "xdut.pb_2", "vdd")],
])
def test_reference_block_refuses_pieces_without_a_diode(devices):
    print(f"bench: reference block of {devices[0].drain} {devices[0].gate} {devices[0].source} on xdut.pb")
    with pytest.raises(bench.BenchError, match="no diode-connected device"):
        bench.reference_block(devices, "xdut.pb")


HIERARCHY = """* extracted mirror under the amplifier
.subckt mirror ref out vdd
X0 vdd__label3xt46 ref__label0xt42 ref__label0xt43 vdd__label3xt29 sky130_fd_pr__pfet_01v8 w=50 l=1
X1 ref__label0xt11 ref__label0xt12 vdd__label3xt77 vdd__label3xt31 sky130_fd_pr__pfet_01v8 w=50 l=1
X2 out__label2xt23 ref__label0xt62 vdd__label3xt19 vdd__label3xt18 sky130_fd_pr__pfet_01v8 w=50 l=1
X3 n5__label7xt1 refx__label8xt1 ref2__label9xt1 vdd__label3xt18 sky130_fd_pr__pfet_01v8 w=50 l=1
R0 ref ref__label0xt42 12.5
.ends
.subckt ota vdd out
xbias pb out vdd mirror
XM9 out pb__label5xt1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
.ends
xdut vdd out ota
"""


def test_pieces_of_a_port_are_named_after_the_net_on_it():
    print("bench: terminals of an extracted mirror placed in the amplifier")
    devices = bench.root_pieces(spice.devices(HIERARCHY), HIERARCHY)
    terminals = {device.name: (device.drain, device.gate, device.source, device.body) for device in devices}
    assert terminals["xdut.xbias.x0"] == ("vdd__xdut.xbias.vdd__label3xt46", "xdut.pb__xdut.xbias.ref__label0xt42",
                                          "xdut.pb__xdut.xbias.ref__label0xt43", "vdd__xdut.xbias.vdd__label3xt29")
    assert terminals["xdut.xbias.x2"][0] == "out__xdut.xbias.out__label2xt23"

    # Keep a piece of an inner net, and pieces of nets that only share a prefix with a port
    assert terminals["xdut.xbias.x3"][:3] == ("xdut.xbias.n5__label7xt1", "xdut.xbias.refx__label8xt1",
                                              "xdut.xbias.ref2__label9xt1")
    assert terminals["xdut.xm9"] == ("out", "xdut.pb__label5xt1", "vdd", "vdd")


def test_reference_block_reaches_into_an_extracted_cell():
    print("bench: reference block of xdut.pb through the extracted mirror's port ref")
    devices = bench.root_pieces(spice.devices(HIERARCHY), HIERARCHY)
    block = bench.reference_block(devices, "xdut.pb")
    vectors = [f"@m.xdut.xbias.{name}.msky130_fd_pr__pfet_01v8[id]" for name in ("x0", "x1")]
    assert f'set iref = "({vectors[0]}+{vectors[1]})"' in block


def test_pieces_of_a_schematic_keep_their_names():
    print("bench: terminals of the schematic bench deck")
    text = (CASES / "op_deck.spice").read_text()
    devices = spice.devices(text)
    assert [device.name for device in devices] == ["xdut.xm1", "xdut.xpair.xma"]
    assert bench.root_pieces(devices, text) == devices


@pytest.mark.parametrize("text, message", [
    (HIERARCHY.replace(".ends\n.subckt ota", ".subckt ota", 1), "has no .ends"),
    (HIERARCHY.replace("xbias pb out vdd mirror", "xbias pb out mirror"), "gives 2 nodes"),
])
def test_garbled_hierarchy_is_refused(text, message):
    print(f"bench: ports of a garbled netlist, expecting {message!r}")
    with pytest.raises(spice.NetlistError, match=message):
        bench.port_nets(text)


def test_saved_reference_reaches_a_transient(tmp_path):
    # A quoted string of two names reaches save as one word, and ngspice then saves neither
    print("bench: both diode pfets of a reference saved through iref_save into a transient")
    devices = [device(name, "pb", "pb", "vdd") for name in ("xm44a", "xm44b")]
    for item in devices:
        item.path = [item.path[1]]
        item.body = "vdd"
    block = bench.reference_block(devices, "pb")
    deck = tmp_path / "save.spice"
    deck.write_text("\n".join([
        "reference saved into a transient",
        f".lib {ngspice.kit_library()} tt",
        "vdd vdd 0 1.8",
        "ipb pb 0 200n",
        "xm44a pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1",
        "xm44b pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1",
        block,
        ".control", "op", "save $iref_save", "tran 1u 10u", "let iref_t = $iref",
        "let iref_end = iref_t[length(iref_t) - 1]", "print iref_end", ".endc", ".end"]) + "\n")
    output = ngspice.run(deck, tmp_path)
    value = float(re.search(r"(?m)^iref_end = (\S+)", output)[1])
    print(f"  iref at the end of the transient {value:.4g} A")
    assert abs(value) == pytest.approx(200e-9, rel=1e-3)


# A stand-in for ngspice: it fails as KLU can, or prints a figure once the deck switches to SPARSE
FAKE_NGSPICE = """#!/bin/sh
deck="$2"
if grep -q '^option noopiter' "$deck"; then
    if [ "$FAKE_KLU" = overflow_always ]; then
        echo "Error: 1.2e+190, 2 out of range for ^" >&2
    else
        echo "gain_db = 79"
    fi
    exit 0
fi
if grep -q '^option sparse' "$deck"; then
    case "$FAKE_KLU" in
    overflow_everywhere|overflow_always)
        echo "Error: 1.1e+196, 2 out of range for ^" >&2;;
    *)
        echo "gain_db = 80";;
    esac
    exit 0
fi
case "$FAKE_KLU" in
overflow_everywhere|overflow_always|error)
    echo "Error: 2.3e+173, 2 out of range for ^" >&2
    echo "gain_db = 80";;
singular)
    echo "Error: singular matrix" >&2;;
stuck)
    echo "Warning: Dynamic gmin stepping failed" >&2
    echo "Warning: source stepping failed" >&2
    echo "Note: Transient op started" >&2
    exec sleep 600;;
*)
    echo "gain_db = 81";;
esac
"""


def fake_case(tmp_path, monkeypatch, mode, header_options):
    folder = tmp_path / "bin"
    folder.mkdir(exist_ok=True)
    program = folder / "ngspice"
    program.write_text(FAKE_NGSPICE)
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    monkeypatch.setenv("FAKE_KLU", mode)
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.option seed=1 {header_options}\n.temp 27\n")
    options = argparse.Namespace(reference=None)
    return bench.run_case("loop", "sim", "* no cells\n", header, ".control\nac lin 1 1 1\n.endc", tmp_path / "run", options)


@pytest.mark.parametrize("mode", ["stuck", "error"])
def test_klu_failure_runs_again_on_sparse(tmp_path, monkeypatch, mode):
    print(f"bench: a KLU run that ends {mode} is run again with SPARSE, whose figure counts")
    figures = fake_case(tmp_path, monkeypatch, mode, "klu")
    assert figures == {"gain_db": 80.0}
    assert (tmp_path / "run" / "run_klu.log").is_file()
    assert "option sparse" in (tmp_path / "run" / "loop.spice").read_text()


def test_klu_run_that_passes_is_kept(tmp_path, monkeypatch):
    print("bench: a KLU run that passes is not run again")
    assert fake_case(tmp_path, monkeypatch, "pass", "klu") == {"gain_db": 81.0}
    assert not (tmp_path / "run" / "run_klu.log").exists()


def test_sparse_failure_is_not_retried(tmp_path, monkeypatch):
    print("bench: without KLU in the header an error other than an overflow fails the bench at once")
    with pytest.raises(bench.BenchError, match="singular"):
        fake_case(tmp_path, monkeypatch, "singular", "")
    assert not (tmp_path / "run" / "run_overflow.log").exists()


@pytest.mark.parametrize("mode, header", [("error", ""), ("overflow_everywhere", "klu")])
def test_overflow_runs_again_from_gmin_stepping(tmp_path, monkeypatch, mode, header):
    print(f"bench: an overflow on SPARSE ({mode}, header options '{header}') runs once more with noopiter")
    assert fake_case(tmp_path, monkeypatch, mode, header) == {"gain_db": 79.0}
    assert (tmp_path / "run" / "run_overflow.log").is_file()
    assert "option noopiter" in (tmp_path / "run" / "loop.spice").read_text()


def test_overflow_from_gmin_stepping_fails(tmp_path, monkeypatch):
    print("bench: an overflow that gmin stepping meets too fails the bench")
    with pytest.raises(bench.BenchError, match="out of range"):
        fake_case(tmp_path, monkeypatch, "overflow_always", "klu")


AMPLIFIER = ".subckt ota vdd vss inp inn out\nx1 n1 pb pc nr vss ota_beta_core\n.ends\n"
MODEL = ".subckt ota vdd vss inp inn out\nnamp vdd vss inp inn out ota_model\n.ends\n"


@pytest.mark.parametrize("dut, cells, held", [
    ("xdut vdd 0 inp inn out ota", AMPLIFIER, True), ("XDUT vdd 0 inp inn out OTA  ", AMPLIFIER.upper(), True),
    ("xdut vdd 0 inp inn out ota", MODEL, False), ("xdut vdd 0 inp inn out ota", "* no cells\n", False),
    ("xdut e1 e8 0 0 bandgap_pnp", AMPLIFIER, False), ("xdut vdd 0 inp inn out ota_rc", AMPLIFIER, False)])
def test_nodeset_holds_the_amplifiers_reference(tmp_path, monkeypatch, dut, cells, held):
    print(f"bench: '{dut}' on {cells.splitlines()[-1]!r} gets the reference's nodeset: {held}")
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text(FAKE_NGSPICE)
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    monkeypatch.setenv("FAKE_KLU", "pass")
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.option seed=1 klu\n.temp 27\n")
    options = argparse.Namespace(reference=None)
    body = f"{dut}\n.control\nop\n.endc"
    bench.run_case("loop", "sim", cells, header, body, tmp_path / "run", options)
    deck = (tmp_path / "run" / "loop.spice").read_text()
    assert (bench.NODESET in deck) == held
