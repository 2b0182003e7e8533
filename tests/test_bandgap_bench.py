# Bandgap bench runner
import math
from pathlib import Path

import pytest

import bandgap
from inclay import bandgap_bench
from inclay.bench import BenchError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "bandgap"
HEADER = "* tt\n.option seed=1\n.temp 27\n.param vdd=1.8\n"


def test_point_header_takes_the_point_temperature_and_supply():
    print("bandgap bench: header of a tempco point at -40 C and a line point at 1.98 V")
    text = bandgap_bench.point_header(HEADER, -40.0, 1.98)
    assert text.splitlines() == ["* tt", ".option seed=1", ".temp -40", ".param vdd=1.98"]


@pytest.mark.parametrize("header, message", [
    ("* tt\n.param vdd=1.8\n", "0 .temp lines"),
    ("* tt\n.temp 27\n", "0 .param vdd lines"),
    ("* tt\n.temp 27\n.temp 85\n.param vdd=1.8\n", "2 .temp lines"),
    ("* tt\n.temp 27\n.param vdd=1.8\n.param vdd=1.62\n", "2 .param vdd lines"),
])
def test_point_header_refuses_a_garbled_header(header, message):
    print(f"bandgap bench: header {header!r}, expecting {message!r}")
    with pytest.raises(BenchError, match=message):
        bandgap_bench.point_header(header, 27.0, 1.8)


def printed(values):
    return "\n".join(f"v({node}) = {value:.10e}" for node, value in values.items())


def inside():
    return {node: 0.5 for node in bandgap_bench.MAIN_NODES}


@pytest.mark.parametrize("node", ["vref", "xdut.na", "xdut.xota.nr"])
@pytest.mark.parametrize("value, passes", [(1.849, True), (1.851, False), (-0.049, True), (-0.051, False)])
def test_rails_hold_every_main_node_within_the_margin(node, value, passes):
    # The margin is 50 mV either side of 0 V to 1.8 V
    print(f"bandgap bench: {node} at {value} V on a 1.8 V supply")
    values = {**inside(), node: value}
    if passes:
        assert bandgap_bench.check_rails(printed(values), 1.8)[node] == value
    else:
        with pytest.raises(BenchError, match=rf"outside the rails .*{node} at"):
            bandgap_bench.check_rails(printed(values), 1.8)


def test_rails_refuse_a_missing_node():
    print("bandgap bench: xdut.ne not printed")
    values = inside()
    del values["xdut.ne"]
    with pytest.raises(BenchError, match="no voltage for xdut.ne"):
        bandgap_bench.check_rails(printed(values), 1.8)


def test_rails_refuse_a_garbled_value():
    print("bandgap bench: vref printed as text")
    text = printed(inside()).replace("v(vref) = 5.0000000000e-01", "v(vref) = nan")
    with pytest.raises(BenchError, match="no voltage for vref"):
        bandgap_bench.check_rails(text, 1.8)


@pytest.mark.parametrize("order", [(-40.0, 27.0, 85.0), (85.0, -40.0, 27.0)])
def test_box_tempco_by_hand(order):
    # 3 mV spread about a mean of 1.2 V over 125 C is 3e-3 / (1.2 x 125) = 20 ppm/C
    print(f"bandgap bench: box tempco of three points in the order {order}")
    curve = {-40.0: 1.2015, 27.0: 1.2000, 85.0: 1.1985}
    assert bandgap_bench.box_tempco({temp: curve[temp] for temp in order}) == pytest.approx(20.0, rel=1e-9)


def test_box_tempco_takes_the_extremes_inside_the_range():
    # A bow: the least value is at 27 C, not at an end; spread 4 mV, mean 1.202
    print("bandgap bench: box tempco of a bowed curve")
    value = bandgap_bench.box_tempco({-40.0: 1.203, 27.0: 1.200, 85.0: 1.204, 50.0: 1.201})
    assert value == pytest.approx(4e-3 / (1.202 * 125) * 1e6, rel=1e-9)


@pytest.mark.parametrize("values, message", [
    ({27.0: 1.2}, "two temperatures or more"),
    ({-40.0: 1.2, 85.0: math.nan}, "not a number"),
    ({-40.0: -1.2, 85.0: -1.1}, "not a positive voltage"),
])
def test_box_tempco_refuses_bad_input(values, message):
    print(f"bandgap bench: box tempco of {values}")
    with pytest.raises(BenchError, match=message):
        bandgap_bench.box_tempco(values)


@pytest.mark.parametrize("order", [(1.62, 1.98), (1.98, 1.62)])
@pytest.mark.parametrize("low, high, slope", [(1.2000, 1.2009, 2.5), (1.2009, 1.2000, -2.5)])
def test_line_slope_keeps_its_sign(order, low, high, slope):
    print(f"bandgap bench: line slope from {low} V at 1.62 V to {high} V at 1.98 V, points in the order {order}")
    values = {1.62: low, 1.98: high}
    assert bandgap_bench.line_slope({supply: values[supply] for supply in order}) == pytest.approx(slope, rel=1e-6)


@pytest.mark.parametrize("values, message", [({1.8: 1.2}, "two supplies or more"), ({1.62: 1.2, 1.98: math.inf}, "not a number")])
def test_line_slope_refuses_bad_input(values, message):
    print(f"bandgap bench: line slope of {values}")
    with pytest.raises(BenchError, match=message):
        bandgap_bench.line_slope(values)


def test_points_of_each_bench():
    print("bandgap bench: points at ss_cold, -40 C and 1.62 V")
    temps = [(point.label, point.temp, point.vdd) for point in bandgap_bench.points("tempco", -40.0, 1.62)]
    assert temps == [(f"t{temp:g}", temp, 1.62) for temp in (-40, -15, 10, 27, 50, 85)]
    supplies = [(point.temp, point.vdd) for point in bandgap_bench.points("line", -40.0, 1.62)]
    assert supplies == [(-40.0, 1.62), (-40.0, 1.98)]
    startup = bandgap_bench.points("startup", -40.0, 1.62)
    assert [(point.deck, point.operating_point) for point in startup] == [("op", True), ("startup", False)]
    with pytest.raises(BenchError, match="no bench 'loop'"):
        bandgap_bench.points("loop", 27.0, 1.8)


def test_circuit_drops_the_control_blocks():
    print("bandgap bench: circuit of a deck with two control blocks")
    body = "Vdd vdd 0 {vdd}\n.control\nop\n.endc\nxdut vdd 0 vref bandgap\n.CONTROL\nprint v(vref)\n.ENDC\n"
    assert bandgap_bench.circuit(body).splitlines() == ["Vdd vdd 0 {vdd}", "xdut vdd 0 vref bandgap"]


def test_runner_refuses_missing_settings(monkeypatch, capsys):
    print("bandgap bench: no SIGNOFF_NETLIST")
    for key in ("header", "dir", "temp", "res"):
        monkeypatch.setenv(f"SIGNOFF_{key.upper()}", "x")
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert bandgap_bench.main(["vref", "--figures", "vref_v"]) == 2
    assert "SIGNOFF_NETLIST is not set" in capsys.readouterr().err


@pytest.mark.parametrize("option", [["--temps=-40,85,-40"], ["--temps=-40,cold"], ["--supplies=1.62,nan"]])
def test_runner_refuses_bad_points(option, monkeypatch, tmp_path, capsys):
    print(f"bandgap bench: {option}")
    for key in ("netlist", "header", "dir", "temp", "res"):
        monkeypatch.setenv(f"SIGNOFF_{key.upper()}", str(tmp_path) if key != "temp" else "27")
    assert bandgap_bench.main(["tempco", "--figures", "tc_ppm", *option]) == 2
    assert "bench:" in capsys.readouterr().err


def stand_in(name, tmp_path):
    return bandgap.run_bench("vref", tmp_path, ["vref_v"], extra=["--cases", "sim"], cells=(CASES / name).read_text(),
                             header=HEADER)


def test_stand_in_within_the_rails_passes(tmp_path):
    print("bandgap bench: vref bench on a stand-in with every main node within the rails")
    assert stand_in("rails_inside.spice", tmp_path) == {"vref_v": 1.2}


@pytest.mark.parametrize("name, node", [
    ("vref_above.spice", "vref at 2.5 V"),
    ("na_below.spice", "xdut.na at -0.2 V"),
    ("nr_above.spice", "xdut.xota.nr at 148 V"),
])
def test_stand_in_outside_the_rails_fails(name, node, tmp_path):
    print(f"bandgap bench: vref bench on {name}, expecting {node!r} outside the rails")
    with pytest.raises(RuntimeError, match="outside the rails") as failure:
        stand_in(name, tmp_path)
    message = str(failure.value)
    assert node in message
    # Name that node alone
    assert message.count(" at ") == 1, message


@pytest.mark.parametrize("end, passes", [(1.2, True), (2.0299, True), (2.0301, False), (-0.0499, True), (-0.0501, False),
                                         (float("nan"), False)])
def test_ramp_end_within_the_rails(end, passes):
    print(f"bandgap bench: vref at {end} V after the ramp on a 1.98 V supply, 50 mV margin")
    if passes:
        assert bandgap_bench.check_ramp_end(end, 1.98) == end
    else:
        with pytest.raises(RuntimeError, match="after the ramp, outside the rails"):
            bandgap_bench.check_ramp_end(end, 1.98)


def fake_points(failing, retry_fails=()):
    """A stand-in for run_point: the labels in failing fail from the nodeset, those in retry_fails from a
    neighbour's state too; every other run returns vref and a state that names the point it came from."""
    calls = []

    def run_point(name, case, point, netlist, header, body, folder, start=None):
        calls.append((point.label, start and start["from"], folder.name))
        if point.label in failing and (start is None or point.label in retry_fails):
            raise bandgap_bench.BenchError(f"outside the rails at {point.label}")
        return {"vref_v": 1.2 + point.vdd / 100}, {"from": point.label}
    return run_point, calls


@pytest.mark.parametrize("failing, neighbour", [("v1.98", "v1.62"), ("v1.62", "v1.98")])
def test_failed_point_runs_again_from_the_other_points_state(monkeypatch, tmp_path, failing, neighbour):
    print(f"bandgap bench: line's {failing} fails from the nodeset and runs again from {neighbour}'s state")
    run_point, calls = fake_points({failing})
    monkeypatch.setattr(bandgap_bench, "run_point", run_point)
    chosen = bandgap_bench.points("line", 27.0, 1.8)
    results = bandgap_bench.run_points("line", "sim", chosen, lambda point: "", "", {"op": ""}, tmp_path)
    assert sorted(results) == ["v1.62", "v1.98"]
    assert calls[-1] == (failing, neighbour, f"{failing}.from_{neighbour}")


def test_nearest_point_gives_the_state(monkeypatch, tmp_path):
    print("bandgap bench: tempco's point at 10 C takes the state of its nearer neighbour, the earlier one on a tie")
    run_point, calls = fake_points({"t10"})
    monkeypatch.setattr(bandgap_bench, "run_point", run_point)
    chosen = bandgap_bench.points("tempco", 27.0, 1.8)
    bandgap_bench.run_points("tempco", "sim", chosen, lambda point: "", "", {"op": ""}, tmp_path)
    labels = [point.label for point in chosen]
    before = labels[labels.index("t10") - 1]
    assert calls[-1][:2] == ("t10", before)


@pytest.mark.parametrize("name, failing, retry_fails, message", [
    ("line", {"v1.98"}, {"v1.98"}, "from v1.62's state: outside the rails at v1.98"),
    ("line", {"v1.62", "v1.98"}, (), "no other point ran to start from"),
    ("vref", {"op"}, (), "no other point ran to start from"),
])
def test_point_that_fails_again_fails_the_bench(monkeypatch, tmp_path, name, failing, retry_fails, message):
    print(f"bandgap bench: {name} with {sorted(failing)} failing, expecting {message!r}")
    run_point, _ = fake_points(failing, retry_fails)
    monkeypatch.setattr(bandgap_bench, "run_point", run_point)
    chosen = bandgap_bench.points(name, 27.0, 1.8)
    with pytest.raises(RuntimeError, match=message):
        bandgap_bench.run_points(name, "sim", chosen, lambda point: "", "", {"op": ""}, tmp_path)
