# Stretch figures against hand calculations and second simulations

import pytest

import amplifier
from inclay import spice
from inclay.checks import operating_point
from inclay.sizing import ota

# The benches run with R1 as simulated only, since the second simulations do too
SIM = ["--cases", "sim"]
def reference():
    """The sum of the drain currents of the bias mirror's diode units on pb, read from the netlist."""
    text = "\n".join(path.read_text() for path in (*amplifier.NETLISTS, amplifier.SCHEMATIC))
    devices = spice.devices(text + "\nxdut vdd 0 inp out out ota\n")
    diodes = [device.vector("id") for device in devices if device.drain == device.gate == "xdut.pb"]
    assert diodes, "no diode on pb"
    return "(" + "+".join(diodes) + ")"


def test_slew_against_branch_currents(tmp_path):
    print("cross-check: slew rates against I5/Cc and I7/(CL + Cc) from the tt operating point")
    slew = amplifier.run_bench("slew", tmp_path / "slew", ["rise_vus", "fall_vus"], SIM)
    amplifier.run_bench("op", tmp_path / "op", ["idd_ua"], [*SIM, "--reference", "xdut.pb", *amplifier.op_counts()])
    rows = operating_point.read_table(tmp_path / "op" / "sim" / "devices.tsv")
    # M5 and M7 reach tail and out through their cascodes, which carry the same currents
    tail = sum(abs(row.id) for row in rows if row.drain == "xdut.tail" and row.source == "xdut.tailc")
    second = sum(abs(row.id) for row in rows if row.drain == "out" and row.source == "xdut.outc")
    cc = ota.miller_capacitance()
    cl = 2e-12

    # Falling, M6 sinks what it must and Cc takes the whole tail current
    fall = tail / cc / 1e6

    # Rising, M7 charges CL and Cc together unless the first stage is slower
    rise = min(tail / cc, second / (cl + cc)) / 1e6
    print(f"cross-check: I5 {tail * 1e9:.0f} nA, I7 {second * 1e9:.0f} nA, Cc {cc * 1e12:.3f} pF; "
          f"rise {slew['rise_vus']:.3f} V/us against {rise:.3f}, fall {slew['fall_vus']:.3f} V/us against {fall:.3f}")
    assert slew["rise_vus"] == pytest.approx(rise, rel=0.25)
    assert slew["fall_vus"] == pytest.approx(fall, rel=0.25)


def test_psrr_against_a_supply_sine(tmp_path):
    print("cross-check: psrr_1k_db against a transient with a 50 mV, 1 kHz sine on vdd")
    bench = amplifier.run_bench("psrr", tmp_path / "bench", ["psrr_1k_db"], SIM)

    # Four periods settle the loop; the Fourier analysis reads the fifth
    sine = amplifier.run_deck(tmp_path / "sine", "supply_sine", """
.options reltol=1e-6 abstol=1e-15 vntol=1e-9
vdd vdd 0 dc {vdd} sin({vdd} 0.05 1k)
vref inp 0 {vref}
xdut vdd 0 inp out out ota
cl out 0 {cl}
.control
set num_threads=1
tran 2u 5m 0 2u
fourier 1k v(out) v(vdd)
let out_1k = fourier11[1][1]
let vdd_1k = fourier12[1][1]
let sine_psrr_db = db(vdd_1k/out_1k)
print sine_psrr_db
.endc""")
    print(f"cross-check: AC {bench['psrr_1k_db']:.2f} dB, transient {sine['sine_psrr_db']:.2f} dB")
    assert bench["psrr_1k_db"] == pytest.approx(sine["sine_psrr_db"], abs=1.0)


def test_cmrr_against_closed_loop(tmp_path):
    print("cross-check: cmrr_db against unity feedback with the same AC source in series with both inputs")
    bench = amplifier.run_bench("cmrr", tmp_path / "bench", ["cmrr_db"], SIM)

    # inn = out + vcm, so out = Acm vcm / (1 + A), the common-mode gain over the differential gain
    closed = amplifier.run_deck(tmp_path / "closed", "closed_loop", """
vdd vdd 0 {vdd}
vref inp 0 dc {vref} ac 1
xdut vdd 0 inp inn out ota
cl out 0 {cl}
vseries inn out dc 0 ac 1
.control
set num_threads=1
ac lin 1 1 1
let closed_cmrr_db = -vdb(out)
print closed_cmrr_db
.endc""")
    print(f"cross-check: open loop {bench['cmrr_db']:.2f} dB, closed loop {closed['closed_cmrr_db']:.2f} dB")
    assert bench["cmrr_db"] == pytest.approx(closed["closed_cmrr_db"], abs=1.0)


def test_line_regulation_against_a_supply_sweep(tmp_path):
    print("cross-check: iref_line_nav from two operating points against a DC sweep of vdd from 1.62 V to 1.98 V")
    bench = amplifier.run_bench("bias", tmp_path / "bench", ["iref_line_nav"], [*SIM, "--reference", "xdut.pb"])
    values = amplifier.run_deck(tmp_path / "sweep", "line", f"""
.options reltol=1e-5
vdd vdd 0 1.8
vref inp 0 {{vref}}
xdut vdd 0 inp out out ota
cl out 0 {{cl}}
.control
set num_threads=1
save {reference()[1:-1].replace("+", " ")}
dc vdd 1.62 1.98 0.01
let iref_sweep = {reference()}
let last = length(iref_sweep) - 1
let iref_low = iref_sweep[0]
let iref_high = iref_sweep[last]
let sweep_line = (iref_high - iref_low)/0.36*1e9
print iref_low iref_high sweep_line
.endc""")
    print(f"cross-check: Iref {values['iref_low'] * 1e9:.2f} nA at 1.62 V, {values['iref_high'] * 1e9:.2f} nA at 1.98 V "
          f"in the sweep, {values['sweep_line']:.2f} nA/V; the bench reads {bench['iref_line_nav']:.2f} nA/V")
    assert bench["iref_line_nav"] == pytest.approx(values["sweep_line"], rel=0.02)
