# Bandgap sizing
import math

import pytest

import bandgap
from inclay.sizing import bandgap as sizing

# Figures of the kind that the kit gives at tt: 66.24 kOhm a unit and VBE of one pnp at 0.165 uA
DEVICE = sizing.Device(0.165e-6, {-40.0: 66.24e3, 27.0: 66.24e3, 85.0: 66.24e3},
                       {-40.0: 0.7675, 27.0: 0.6324, 85.0: 0.5095})
CHOSEN = {"r1": 5, "r2": 58, "r2_tap": 28, "r3": 55, "r4": 24}


def test_hand_vref_by_hand():
    # kT/q ln 8 at 27 C is 53.79 mV, over 5 units 0.16239 uA; VBE there is 0.6324 + 25.865 mV ln(0.16239 / 0.165)
    # = 0.63199 V, over 58 units 0.16450 uA; 55 units carry 0.32689 uA to 1.19093 V
    print("bandgap sizing: hand vref of the schematic's units")
    assert sizing.hand_vref(5, 58, 55, DEVICE) == pytest.approx(1.19093, abs=2e-5)


def test_ratio_for_zero_drift():
    # VBE at a current proportional to T: 0.7675 + 20.091 mV ln(233.15/300.15) = 0.76243 V at -40 C and
    # 0.5095 + 30.863 mV ln(358.15/300.15) = 0.51495 V at 85 C, -1.98 mV/K; over k/q ln 8 = 0.17919 mV/K, 11.05
    print("bandgap sizing: R2/R1 for zero drift")
    figures = sizing.size(sizing.Target(), DEVICE, CHOSEN)
    assert figures["ratio"] == pytest.approx(11.05, abs=0.01)
    assert figures["r2"] == pytest.approx(5 * figures["ratio"], rel=1e-12)


@pytest.mark.parametrize("margin, expected", [(0.025, 28), (0.0190, 28), (0.0189, 29)])
def test_tap_just_under_the_limit(margin, expected):
    # At -40 C, 5 units carry 20.091 mV ln 8 / 331.2 kOhm = 0.12614 uA, so VBE is 0.7675 + 20.091 mV
    # ln(0.12614 / 0.165) = 0.76210 V. A tap 29 units up sits at 0.38105 V, which a margin of 18.9 mV under
    # 0.4 V allows and one of 19.0 mV does not.
    print(f"bandgap sizing: tap with a {margin * 1e3:g} mV margin")
    best, node, inputs = sizing.tap(sizing.Target(tap_margin=margin), DEVICE, CHOSEN)
    assert node == pytest.approx(0.76210, abs=2e-5)
    assert inputs[29] == pytest.approx(0.38105, abs=2e-5)
    assert best == expected


def test_no_tap_under_a_tiny_limit():
    print("bandgap sizing: tap under 10 mV")
    with pytest.raises(sizing.SizingError, match="no tap"):
        sizing.tap(sizing.Target(tap_limit=0.01, tap_margin=0.0), DEVICE, CHOSEN)


@pytest.mark.parametrize("field, value", [("branch", 0.0), ("vref", -1.2), ("tap_limit", math.nan),
                                          ("tap_margin", 0.4), ("tap_margin", -0.001), ("hot", 20.0)])
def test_target_refuses_bad_values(field, value):
    print(f"bandgap sizing: target with {field} = {value}")
    with pytest.raises(ValueError, match=field):
        sizing.Target(**{field: value})


@pytest.mark.parametrize("units", [(0, 58, 55), (5, -58, 55), (5, 58, 0)])
def test_hand_vref_refuses_a_missing_resistor(units):
    print(f"bandgap sizing: hand vref of {units} units")
    with pytest.raises(sizing.SizingError, match="units is not a resistor"):
        sizing.hand_vref(*units, DEVICE)


def test_vbe_refuses_no_current():
    print("bandgap sizing: VBE at 0 A")
    with pytest.raises(sizing.SizingError, match="not positive"):
        DEVICE.vbe_at(0.0, 27.0)


def test_chosen_units_are_the_library_resistors():
    print("bandgap sizing: the schematic's units from the library")
    assert sizing.chosen_units() == CHOSEN


def test_device_refuses_garbled_output(monkeypatch):
    print("bandgap sizing: device figures from an ngspice run that printed no VBE")
    monkeypatch.setattr(sizing, "run_ngspice", lambda deck, folder: "unit_0 = 66240.0\nvbe_0 = garbled\n")
    with pytest.raises(sizing.SizingError, match="printed no vbe at 27 C"):
        sizing.simulate_device("tt", "typ", (27.0,), 0.165e-6)


def test_kit_header_refuses_an_unknown_corner():
    print("bandgap sizing: header at resistor corner 'nominal'")
    with pytest.raises(sizing.SizingError, match="resistor corner"):
        sizing.kit_header("tt", "nominal", 27.0)


def test_hand_vref_against_the_bench(tmp_path):
    print("bandgap sizing: hand vref against the vref bench at tt, R1 as simulated")
    device = sizing.simulate_device("tt", "typ", (27.0,), sizing.Target().branch / 2, tmp_path / "device")
    print(f"  unit {device.unit[27.0] / 1e3:.2f} kOhm, VBE {device.vbe[27.0]:.4f} V at {device.current * 1e6:.3f} uA")
    bench = bandgap.run_bench("vref", tmp_path / "bench", ["vref_v"], extra=["--cases", "sim"])["vref_v"]
    units = sizing.chosen_units()
    hand = sizing.hand_vref(units["r1"], units["r2"], units["r3"], device)
    swapped = sizing.hand_vref(units["r2"], units["r1"], units["r3"], device)
    print(f"  bench {bench:.5f} V, hand {hand:.5f} V ({100 * (hand / bench - 1):+.2f} %), "
          f"hand with R1 and R2 swapped {swapped:.4f} V")
    assert hand == pytest.approx(bench, rel=0.01)
    assert swapped != pytest.approx(bench, rel=0.01)
