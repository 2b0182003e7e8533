# The settling bench against a second simulation: the step response computed from the closed
# loop's AC response on the same netlist
import math

import numpy as np
import pytest

import amplifier

SIM = ["--cases", "sim"]
FIGURES = ["err_2us", "err_5us", "err_10us", "settle_us"]
# The bench's step is at 0.2 us and its record ends 10.3 us after the start
STEP_AT = 0.2e-6
RECORD_END = 10.3e-6


def step_error(frequency, response, times):
    """|1 - s(t)/H(0)| of the step response s(t) of a causal response H at each time, from
    s(t) = H(0) + (2/pi) integral over w from 0 to infinity of Im H(w) cos(w t) / w.

    Im H / w is taken as linear between the sweep's points and each piece is integrated
    against cos(w t) exactly, so that the integral holds where the cosine turns faster than
    the points; below the first point Im H / w is held at its first value.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.size < 3 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("the sweep needs at least three rising frequencies above zero")
    omega = 2 * math.pi * frequency
    g = response.imag / omega
    slope = np.diff(g) / np.diff(omega)
    errors = []
    for t in times:
        if t <= 0:
            raise ValueError("the step response is asked for after the step only")
        # integral of (g0 + m (w - w0)) cos(w t) over each piece, in closed form
        w0, w1 = omega[:-1], omega[1:]
        sin0, sin1, cos0, cos1 = np.sin(w0 * t), np.sin(w1 * t), np.cos(w0 * t), np.cos(w1 * t)
        pieces = (g[:-1] * (sin1 - sin0) / t + slope * ((w1 - w0) * sin1 / t + (cos1 - cos0) / t ** 2))
        total = g[0] * math.sin(omega[0] * t) / t + pieces.sum()
        errors.append(abs(2 / math.pi * total / response[0].real))
    return np.array(errors)


def test_step_error_of_one_pole():
    print("cross-check: the integral against the step of one pole at 100 kHz, 1 - exp(-t/tau)")
    tau = 1 / (2 * math.pi * 1e5)
    frequency = np.concatenate([np.arange(1, 1e7, 1e3)[1:], np.arange(1e7, 1e9, 1e5)])
    frequency = np.concatenate([[1.0], frequency])
    response = 1 / (1 + 2j * math.pi * frequency * tau)
    times = np.array([1e-6, 2e-6, 5e-6])
    found = step_error(frequency, response, times)
    print(f"cross-check: {found} against {np.exp(-times / tau)}")
    assert found == pytest.approx(np.exp(-times / tau), rel=0.02)


@pytest.mark.parametrize("frequency", [[1e3, 2e3], [2e3, 1e3, 3e3], [0.0, 1e3, 2e3]])
def test_step_error_refuses_a_bad_sweep(frequency):
    print(f"cross-check: a sweep of {frequency} is refused")
    with pytest.raises(ValueError):
        step_error(frequency, np.ones(len(frequency)), [1e-6])


def test_settling_against_closed_loop_ac(tmp_path):
    print("cross-check: the settling bench at tt against the step response from the closed loop's AC response")
    bench = amplifier.run_bench("settling", tmp_path / "bench", FIGURES, [*SIM, "--larger-worse", "err_2us,err_10us,settle_us"])

    # The bench's circuit with an AC source in place of the step: 1 kHz steps to 10 MHz,
    # where the loop's slowest features lie, then 100 kHz steps to 500 MHz
    amplifier.run_deck(tmp_path / "ac", "closed_loop", """
.options reltol=1e-6 abstol=1e-15 vntol=1e-9
vdd vdd 0 {vdd}
vref ref 0 {vref}
vstep inp ref dc 0 ac 1
xdut vdd 0 inp out out ota
cl out 0 {cl}
.control
set num_threads=1
set wr_singlescale
ac lin 10000 1 10meg
wrdata low.dat v(out)
ac lin 4900 10.1meg 500meg
wrdata high.dat v(out)
.endc""")
    columns = np.vstack([np.loadtxt(tmp_path / "ac" / name) for name in ("low.dat", "high.dat")])
    frequency, response = columns[:, 0], columns[:, 1] + 1j * columns[:, 2]

    # The bench's figure at N us is the largest error from N us after the step to the record's end
    after = np.arange(0.0, RECORD_END - STEP_AT + 1e-9, 10e-9)
    after[0] = 1e-9
    error = step_error(frequency, response, after)
    ac = {f"err_{n}us": float(error[after >= n * 1e-6 - 1e-12].max()) for n in (2, 5, 10)}
    outside = after[error > 1e-4]
    ac["settle_us"] = float(outside.max() * 1e6) if outside.size else 0.0
    print("cross-check: " + ", ".join(f"{name} {bench[name]:.4g} transient, {ac[name]:.4g} AC" for name in FIGURES))
    # The step's fast part decays at the closed loop's main pole, and the error at N us moves by
    # N us times any change of that pole: 10 mV is 0.15 of the pair's 2 n UT, so the transient's
    # pole differs from the small-signal one by a few per cent and its error at 2 us by up to a
    # quarter. A factor of 2 in the error, or a 4 us tail against a 0.4 us one, lies far outside.
    for name in ("err_2us", "err_5us", "err_10us"):
        assert bench[name] == pytest.approx(ac[name], rel=0.35), name
    assert bench["settle_us"] == pytest.approx(ac["settle_us"], abs=0.2)
