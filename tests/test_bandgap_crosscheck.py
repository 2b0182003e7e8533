# Bandgap figures against second simulations
import concurrent.futures

import numpy
import pytest

import amplifier
import bandgap
from inclay import card
from inclay.sizing import bandgap as sizing

# A plain operating point on SPARSE from the survey's nodeset, apart from the runner's decks
OPERATING_POINT = """vdd vdd 0 {vdd}
xdut vdd 0 vref bandgap
.options reltol=1e-5
""" + bandgap.NODESET + """
.control
op
let point_v = v(vref)
print point_v
.endc"""


def separate_point(folder, temp=None, vdd=None, case="sim"):
    """vref from its own deck at a temperature and supply of tt, with the card case scaled at that temperature."""
    temp = 27.0 if temp is None else temp
    cells = bandgap.netlist()
    if case == "card":
        cells, _ = card.scale(cells, temp, "typ")
    body = OPERATING_POINT if vdd is None else OPERATING_POINT.replace("vdd vdd 0 {vdd}", f"vdd vdd 0 {vdd:g}")
    return bandgap.run_deck(folder, "point", body, cells=cells, temp=temp)["point_v"]


def test_supply_current_against_its_branches(tmp_path):
    print("bandgap cross-check: idd_ua against three branches of vref/R3 and the amplifier's own supply current")
    figures = bandgap.run_bench("vref", tmp_path / "bench", ["vref_v", "idd_ua", "tap_v"], extra=["--cases", "sim"])
    device = sizing.simulate_device("tt", "typ", (27.0,), 0.165e-6, tmp_path / "device")
    branch = figures["vref_v"] / (sizing.chosen_units()["r3"] * device.unit[27.0])

    # The amplifier in unity feedback at the bandgap's tap voltage
    own = amplifier.run_deck(tmp_path / "amplifier", "amplifier", f"""
vdd vdd 0 1.8
vin inp 0 {figures['tap_v']:.6f}
xdut vdd 0 inp out out ota
.control
op
let amplifier_ua = -i(vdd)*1e6
print amplifier_ua
.endc""")["amplifier_ua"]
    hand = 3 * branch * 1e6 + own
    print(f"  bench {figures['idd_ua']:.4f} uA; 3 x {branch * 1e6:.4f} uA + amplifier {own:.4f} uA = {hand:.4f} uA")
    assert figures["idd_ua"] == pytest.approx(hand, rel=0.02)


def test_tempco_against_separate_points(tmp_path):
    print("bandgap cross-check: tc_ppm at tt against separate decks at -40 and 85 C, in both R1 cases")
    figures = bandgap.run_bench("tempco", tmp_path / "bench", ["tc_ppm", "vref_spread_mv"])
    for case in ("sim", "card"):
        cold = separate_point(tmp_path / f"{case}_cold", temp=-40.0, case=case)
        hot = separate_point(tmp_path / f"{case}_hot", temp=85.0, case=case)
        spread = abs(hot - cold) * 1e3
        two_point = abs(hot - cold) / ((hot + cold) / 2 * 125) * 1e6
        print(f"  {case}: {cold:.6f} V at -40 C, {hot:.6f} V at 85 C, {two_point:.2f} ppm/C; "
              f"bench {figures[f'tc_ppm_{case}']:.2f} ppm/C over six points")

        # vref is monotonic over temperature at tt in both cases, so the ends hold the extremes
        assert figures[f"vref_spread_mv_{case}"] == pytest.approx(spread, rel=0.02)
        assert figures[f"tc_ppm_{case}"] == pytest.approx(two_point, rel=0.02)


def test_tempco_ignores_the_corner_temperature(tmp_path):
    print("bandgap cross-check: tc_ppm at ss_cold and ss_hot, which differ only in the corner's temperature")
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        runs = {corner: pool.submit(bandgap.run_bench, "tempco", tmp_path / corner, ["tc_ppm"], corner=corner)
                for corner in ("ss_cold", "ss_hot")}
        figures = {corner: run.result() for corner, run in runs.items()}
    for name in ("tc_ppm", "tc_ppm_sim", "tc_ppm_card"):
        print(f"  {name}: {figures['ss_cold'][name]:.3f} at ss_cold, {figures['ss_hot'][name]:.3f} at ss_hot")
        assert figures["ss_cold"][name] == pytest.approx(figures["ss_hot"][name], abs=1.0)


def test_line_against_separate_points(tmp_path):
    print("bandgap cross-check: line slope at tt against separate decks at 1.62 and 1.98 V")
    figures = bandgap.run_bench("line", tmp_path / "bench", ["line_mv_v", "line_slope_mv_v"], extra=["--cases", "sim"])
    low = separate_point(tmp_path / "low", vdd=1.62)
    high = separate_point(tmp_path / "high", vdd=1.98)
    slope = (high - low) / 0.36 * 1e3
    print(f"  {low:.6f} V at 1.62 V, {high:.6f} V at 1.98 V, {slope:+.4f} mV/V; bench {figures['line_slope_mv_v']:+.4f}")
    assert figures["line_slope_mv_v"] == pytest.approx(slope, rel=0.03)
    assert figures["line_mv_v"] == pytest.approx(abs(slope), rel=0.03)


def test_noise_against_its_spectrum(tmp_path):
    print("bandgap cross-check: vn_uv at tt against the integral of the printed spectrum")
    vn = bandgap.run_bench("noise", tmp_path, ["vn_uv"], extra=["--cases", "sim"])["vn_uv"]
    data = numpy.loadtxt(tmp_path / "sim" / "noise" / "noise_spectrum.dat", skiprows=1)
    frequency, density = data[:, 0], data[:, 1]
    assert frequency[0] == pytest.approx(10.0) and frequency[-1] == pytest.approx(1e4)

    # Integrate the power between points as a power law, as ngspice does, and by trapezoids
    power = density ** 2
    slope = numpy.log(power[1:] / power[:-1]) / numpy.log(frequency[1:] / frequency[:-1])
    pieces = power[:-1] * frequency[:-1] / (slope + 1) * ((frequency[1:] / frequency[:-1]) ** (slope + 1) - 1)
    integral = numpy.sqrt(pieces.sum()) * 1e6
    trapezoids = numpy.sqrt(numpy.trapezoid(power, frequency)) * 1e6
    print(f"  bench {vn:.2f} uVrms, power-law integral {integral:.2f}, trapezoids {trapezoids:.2f}, "
          f"{density[0] * 1e9:.0f} nV/rtHz at 10 Hz")
    assert vn == pytest.approx(integral, rel=0.01)
    assert vn == pytest.approx(trapezoids, rel=0.05)


def test_startup_against_a_finer_ramp(tmp_path):
    print("bandgap cross-check: vref_ratio at tt against a ramp with a 2 us step ceiling and its own operating point")
    figures = bandgap.run_bench("startup", tmp_path / "bench", ["vref_ratio", "vref_end_v"], extra=["--cases", "sim"])
    point = separate_point(tmp_path / "point")
    ramp = bandgap.run_deck(tmp_path / "ramp", "ramp", """vdd vdd 0 pwl(0 0 1m 1.8)
xdut vdd 0 vref bandgap
.control
option sparse
tran 2u 2m 0 2u uic
meas tran early find v(vref) at=0.1m
let vref_t = v(vref)
let late = vref_t[length(vref_t) - 1]
print late
.endc""")
    ratio = ramp["late"] / point
    print(f"  bench {figures['vref_ratio']:.6f}; {ramp['late']:.6f} V at 2 ms over {point:.6f} V is {ratio:.6f}, "
          f"{ramp['early']:.4f} V at 0.1 ms")
    assert ramp["early"] < 0.2
    assert figures["vref_ratio"] == pytest.approx(ratio, abs=1e-3)
