# The settling study's own parts: the reference loop's slow root, the net matcher and the
# inputs it reads
import math

import pytest

from study import settling


def test_slow_root_of_one_pole():
    print("settling: with no second pole the slow root is tau / (1 - T)")
    assert settling.slow_root(2e-6, 0.0, 0.5) == pytest.approx(4e-6, rel=1e-9)


@pytest.mark.parametrize("tau_a, tau_b", [(2e-6, 0.2e-6), (0.2e-6, 2e-6)])
def test_slow_root_of_two_poles(tau_a, tau_b):
    # tau_a tau_b s^2 + (tau_a + tau_b) s + (1 - T), solved here in full, either order
    gain = 0.41
    a, b, c = tau_a * tau_b, tau_a + tau_b, 1 - gain
    expected = -1 / ((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    print(f"settling: slow root of {tau_a:g} and {tau_b:g} s at T = {gain}: {expected:.4g} s")
    assert settling.slow_root(tau_a, tau_b, gain) == pytest.approx(expected, rel=1e-9)
    # slower than the sum of the two, since T adds positive feedback
    assert expected > tau_a + tau_b


@pytest.mark.parametrize("gain", [1.0, 1.2, -0.1])
def test_slow_root_refuses_a_loop_gain_outside_zero_to_one(gain):
    print(f"settling: loop gain {gain} is refused")
    with pytest.raises(settling.StudyError):
        settling.slow_root(2e-6, 0.2e-6, gain)


@pytest.mark.parametrize("name, expected", [
    ("xdut.pb", True),
    ("xdut.pb__xdut.xbias.ref__label3", True),
    ("xdut.pbx", False),
    ("pb", False),
    ("xdut.xbias.pb", False),
])
def test_terminal_on_a_net_or_its_piece(name, expected):
    print(f"settling: {name} on pb: {expected}")
    assert settling.on("pb", name) is expected


@pytest.mark.parametrize("name, expected", [("out", True), ("out__xdut.xbias.out__label2", True), ("xdut.out", False),
                                            ("outc", False)])
def test_terminal_on_the_output(name, expected):
    print(f"settling: {name} on out: {expected}")
    assert settling.on("out", name) is expected


@pytest.mark.parametrize("drain, source, expected", [("xdut.pb", "xdut.nr", "drain"), ("xdut.nr", "xdut.pb__a1", "source"),
                                                     ("xdut.nr", "0", None)])
def test_channel_terminal_either_way_round(drain, source, expected):
    print(f"settling: drain {drain}, source {source}: {expected} on pb")
    device = settling.spice.Device(["xdut", "x0"], "sky130_fd_pr__nfet_01v8", drain, "xdut.n1", source, "0", {})
    assert settling.channel(device, "pb") == expected


def test_inputs_refuse_a_missing_run(tmp_path):
    print("settling: a run folder without the settling bench's inputs is refused")
    with pytest.raises(settling.StudyError, match="is missing"):
        settling.inputs(tmp_path, "tt")


def test_held_refuses_a_missing_deck_and_a_netlist_without_the_amplifier(tmp_path):
    print("settling: the pb-held run needs the bench's deck and the amplifier's subcircuit")
    with pytest.raises(settling.StudyError, match="is missing"):
        settling.held(tmp_path / "out", tmp_path, "tt")
    folder = tmp_path / "spec" / "settling" / "tt" / "sim"
    folder.mkdir(parents=True)
    (folder / "settling.spice").write_text("* deck\n.end\n")
    (folder / "cells.spice").write_text(".subckt nokit_amp a b\n.ends\n")
    with pytest.raises(settling.StudyError, match="no single"):
        settling.held(tmp_path / "out", tmp_path, "tt")


def test_study_exits_non_zero_on_a_missing_run(tmp_path):
    print("settling: the study exits 1 when its run folder is empty")
    assert settling.main(["mechanism", str(tmp_path), "--out", str(tmp_path / "out")]) == 1
    assert settling.main(["range", str(tmp_path), "--out", str(tmp_path / "out")]) == 1
    assert settling.main(["held", str(tmp_path), "--out", str(tmp_path / "out")]) == 1
