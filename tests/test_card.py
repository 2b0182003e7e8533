# Resistor card coefficients
import math
import re
from pathlib import Path

import pytest

import ngspice
from inclay import card

CASES = Path(__file__).resolve().parent / "cases" / "card"
UNIT = "xunit top 0 0 sky130_fd_pr__res_xhigh_po_0p69 l=30"
DRIVE_CURRENT = 1e-6


def written_length(line):
    found = re.findall(r"\bl=(\S+)", line)
    assert len(found) == 1, f"no single l= in {line!r}"
    return float(found[0])


def sixth_digit(value):
    # Allow half a unit in the sixth significant digit, which is what scale() writes
    return 0.5 * 10 ** (math.floor(math.log10(abs(value))) - 5)


def test_xhigh_unit_at_minus_40_typical():
    # tc1 = -1.47e-3 - 5e-7 x 2000 = -2.47e-3, T - 25 = -65
    # factor = 1 + (-2.47e-3)(-65) + 2.7e-6 x 65^2 = 1 + 0.16055 + 0.0114075 = 1.1719575
    # body = (30 - 0.0592) x 1.1719575 = 29.9408 x 1.1719575 = 35.0893 um, so l = 35.1485 um
    print("card: res_xhigh_po_0p69 l=30 at -40 C, typical")
    text, changed = card.scale(UNIT, -40.0, "typ")
    body = written_length(text) - 0.0592
    assert changed == 1
    assert card.xhigh_factor(-40.0, "typ") == pytest.approx(1.1719575, rel=1e-12)
    assert body == pytest.approx(35.08934512, abs=sixth_digit(35.1485))


@pytest.mark.parametrize("res, factor, body", [
    # high: tc1 = -1.47e-3 - 5e-7 x 2300 = -2.62e-3, factor = 1 - 0.1572 + 2.7e-6 x 3600 = 0.85252
    ("high", 0.85252, 29.9408 * 0.85252),
    # low: tc1 = -1.47e-3 - 5e-7 x 1700 = -2.32e-3, factor = 1 - 0.1392 + 0.00972 = 0.87052
    ("low", 0.87052, 29.9408 * 0.87052),
])
def test_xhigh_unit_at_85(res, factor, body):
    print(f"card: res_xhigh_po_0p69 l=30 at 85 C, {res} resistors")
    text, changed = card.scale(UNIT, 85.0, res)
    assert changed == 1
    assert card.xhigh_factor(85.0, res) == pytest.approx(factor, rel=1e-12)
    assert written_length(text) - 0.0592 == pytest.approx(body, abs=sixth_digit(body))


def test_generic_nd_factor_at_minus_40():
    # against 30 C: 1 + 1.422e-3 x (-70) + 6.569e-7 x 4900 = 1 - 0.09954 + 0.00321881 = 0.90367881
    # against 27 C: 1 + 1.422e-3 x (-67) + 6.569e-7 x 4489 = 1 - 0.095274 + 0.00294882 = 0.90767482
    # factor = 0.90367881 / 0.90767482 = 0.99559753, so l=10 becomes 9.95598 um
    print("card: res_generic_nd at -40 C")
    factor = 0.90367881 / 0.90767482
    assert card.nd_factor(-40.0) == pytest.approx(factor, rel=1e-8)
    text, changed = card.scale("xr3 nb 0 0 sky130_fd_pr__res_generic_nd w=1 l=10", -40.0, "typ")
    assert changed == 1
    assert written_length(text) == pytest.approx(10 * factor, abs=sixth_digit(10 * factor))


def test_netlist_keeps_every_other_line():
    print("card: scaling bias_resistors.spice at -40 C")
    source = (CASES / "bias_resistors.spice").read_text()
    text, changed = card.scale(source, -40.0, "typ")
    lines = text.splitlines()

    # Count the two res_xhigh_po units and the res_generic_nd
    assert changed == 3

    # Keep the MOSFET, the res_high_po, the comments and the subcircuit lines
    kept = [line for line in source.splitlines() if not re.match(r"XR[123]\b|\+", line)]
    assert [line for line in lines if not re.match(r"XR[123]\b", line)] == kept


def test_continuation_is_joined_and_scaled():
    print("card: XR2 continued on a + line")
    text, _ = card.scale((CASES / "bias_resistors.spice").read_text(), -40.0, "typ")
    joined = [line for line in text.splitlines() if line.startswith("XR2 ")]
    assert len(joined) == 1 and "mult=1" in joined[0]
    assert not any(line.startswith("+") for line in text.splitlines())
    assert written_length(joined[0]) == pytest.approx(35.1485, abs=1e-9)


def test_no_resistor_leaves_the_text_alone():
    print("card: netlist without resistors")
    text = "* pair\nxm1 d g s b sky130_fd_pr__nfet_01v8 l=0.5 w=1\n"
    assert card.scale(text, -40.0, "typ") == (text, 0)


@pytest.mark.parametrize("line, message", [
    ("xr1 a b 0 sky130_fd_pr__res_xhigh_po_0p69 mult=1", "no single length"),
    ("xr1 a b 0 sky130_fd_pr__res_xhigh_po_0p69 l=30 l=20", "no single length"),
    ("xr1 a b 0 sky130_fd_pr__res_xhigh_po_0p69 l=30u", "not a plain length"),
    ("xr1 a b 0 sky130_fd_pr__res_xhigh_po_0p69 l={lr}", "not a plain length"),
    ("xr1 a b 0 sky130_fd_pr__res_xhigh_po_0p69 l=0.0592", "not a plain length"),
    ("xr1 a b 0 sky130_fd_pr__res_generic_nd w=1", "no single length"),
])
def test_garbled_resistor_lines_are_refused(line, message):
    print(f"card: refusing {line!r}")
    with pytest.raises(card.CardError, match=message):
        card.scale(line, -40.0, "typ")


def test_unknown_resistor_corner_is_refused():
    print("card: resistor corner nokit")
    with pytest.raises(card.CardError, match="nokit"):
        card.scale(UNIT, -40.0, "nokit")


def test_indented_resistor_is_scaled():
    print("card: indented res_xhigh_po line")
    text, changed = card.scale((CASES / "indented.spice").read_text(), -40.0, "typ")
    assert changed == 1
    assert "l=35.1485" in text


def simulate(folder, netlist):
    folder.mkdir()
    return ngspice.resistance(folder, netlist, -40.0, DRIVE_CURRENT)


def test_simulated_ratio_follows_the_card(tmp_path):
    # Only the body length is scaled, so the two heads stay as they were:
    # body = 2000 x 29.9408 / 0.634 = 94450.5 ohm, each head = 188.2 / (0.634 + 1.41) = 92.07 ohm
    # ratio = (94450.5 x 1.1719575 + 184.15) / (94450.5 + 184.15) = 1.17162
    # The heads' own tempco moves them about 5 ohm at -40 C in both runs, under 1e-5 of the ratio.
    # A 1e-4 window is kept because leaving the heads out of the ratio would be 3.3e-4 off.
    factor = card.xhigh_factor(-40.0, "typ")
    body = 2000 * (30 - 0.0592) / (0.69 - 0.056)
    heads = 2 * 188.2 / (0.634 + 1.41)
    expected = (body * factor + heads) / (body + heads)

    # Simulate the unit as drawn and at the card's coefficient
    print("card: simulating the unscaled unit at -40 C ...")
    plain = simulate(tmp_path / "plain", UNIT)
    scaled_netlist, _ = card.scale(UNIT, -40.0, "typ")
    print("card: simulating the scaled unit at -40 C ...")
    scaled = simulate(tmp_path / "scaled", scaled_netlist)

    # Compare the simulated ratio with the card
    ratio = scaled / plain
    print(f"card: {plain / 1e3:.3f} to {scaled / 1e3:.3f} kohm, ratio {ratio:.5f} against {expected:.5f}")
    assert ratio == pytest.approx(expected, rel=1e-4)
