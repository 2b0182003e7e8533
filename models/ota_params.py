# Parameters of the amplifier's Verilog-A model at each corner, from one sign-off run
"""Writes models/ota_params.csv from the transistor benches of a sign-off run of
signoff/ota.toml, with R1 as simulated:

- a0, fp1, fp2 and fz: a0 (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)) with the loop bench's DC gain,
  crossover and margin exactly, and the zero that best fits the loop gain it writes (loop_gain.dat)
  within a decade of the crossover, in log magnitude and phase;
- en and fc: en^2 (1 + fc/f) through the noise bench's figure at 1 kHz, with fc fitted to its
  spectrum from 10 Hz to 10 kHz (noise_spectrum.dat);
- sr_rise and sr_fall: the model's slew bench, run at the corner, bisected until its figures
  equal the transistor's, or held at the highest rate tried where no rate reaches them;
- idd: the op bench's supply current;
- vol and voh: 0.1 V, an estimate of the output stage's saturation voltages (four UT and a
  margin), not fitted: no bench of the specification measures the output swing.

Run it as 'python3 models/ota_params.py build/signoff/ota > models/ota_params.csv' (make model-params).
"""
import argparse
import math
import pathlib
import sys

import numpy
from scipy import optimize

ROOT = pathlib.Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from inclay import datasheet  # noqa: E402
from inclay.checks import behavioural  # noqa: E402

SWING = 0.1                   # vol and voh (V)
FIT_NOISE_TOP = 10e3          # the flicker fit's highest frequency (Hz)
SLEW_STEPS = 18               # bisections of each slew rate
SLEW_SPAN = (0.2, 50.0)       # the rates tried, as multiples of the transistor's figure


class ParamsError(RuntimeError):
    pass


def columns(path):
    """A file that ngspice's wrdata wrote with wr_singlescale and wr_vecnames, by column name."""
    try:
        found = datasheet.read_waveform(path)
    except datasheet.DatasheetError as error:
        raise ParamsError(str(error)) from None
    return {name: numpy.array(values) for name, values in found.items()}


def loop_model(x, frequency):
    """Log magnitude and phase (rad) of the model's loop gain for x = ln(a0, fp1, fp2, fz)."""
    a0, fp1, fp2, fz = numpy.exp(x)
    magnitude = (math.log(a0) + 0.5 * numpy.log1p((frequency / fz) ** 2)
                 - 0.5 * numpy.log1p((frequency / fp1) ** 2) - 0.5 * numpy.log1p((frequency / fp2) ** 2))
    phase = numpy.arctan(frequency / fz) - numpy.arctan(frequency / fp1) - numpy.arctan(frequency / fp2)
    return magnitude, phase


def solve_poles(a0, ugf_hz, pm, fz):
    """fp1 and fp2 that put the crossover at ugf_hz with the margin pm (rad), for a given zero."""
    def residual(x):
        magnitude, phase = loop_model(numpy.array([math.log(a0), x[0], x[1], math.log(fz)]), numpy.array([ugf_hz]))
        return [magnitude[0], phase[0] - (pm - math.pi)]

    start = numpy.log([ugf_hz / a0, ugf_hz * math.tan(min(max(pm, 0.2), 1.5))])
    low, high = numpy.log([ugf_hz / a0 / 100, ugf_hz / 10]), numpy.log([ugf_hz, 1e11])
    result = optimize.least_squares(residual, numpy.clip(start, low + 1e-9, high - 1e-9), bounds=(low, high),
                                    xtol=1e-12, ftol=1e-12)
    return numpy.exp(result.x), max(abs(value) for value in result.fun)


def fit_loop(frequency, gain_db, phase_deg, ugf_hz):
    """a0, fp1, fp2 and fz of the model, with the loop's DC gain, crossover and margin exactly,
    and the zero chosen to fit the loop gain from a tenth of the crossover to ten times it."""
    keep = (frequency >= ugf_hz / 10) & (frequency <= 10 * ugf_hz)
    if keep.sum() < 10:
        raise ParamsError("fewer than ten points of the loop gain lie within a decade of the crossover")
    f, magnitude, phase = frequency[keep], gain_db[keep] * math.log(10) / 20, numpy.radians(phase_deg[keep])
    a0 = 10 ** (gain_db[0] / 20)
    pm = math.pi + float(numpy.interp(math.log(ugf_hz), numpy.log(frequency), numpy.radians(phase_deg)))
    best = None
    for fz in numpy.logspace(math.log10(ugf_hz / 3), 11, 60):
        (fp1, fp2), error = solve_poles(a0, ugf_hz, pm, fz)
        if error > 1e-6:
            continue
        model_magnitude, model_phase = loop_model(numpy.log([a0, fp1, fp2, fz]), f)
        misfit = float(numpy.sum((model_magnitude - magnitude) ** 2 + (model_phase - phase) ** 2))
        if best is None or misfit < best[0]:
            best = (misfit, (a0, float(fp1), float(fp2), float(fz)))
    if best is None:
        raise ParamsError(f"no zero from {ugf_hz / 3:.3g} Hz up gives the crossover and a margin of "
                          f"{math.degrees(pm):.1f} degrees")
    return best[1]


def fit_noise(frequency, density, en_1k):
    """en and fc with en^2 (1 + fc/f) equal to the figure at 1 kHz and fitted below FIT_NOISE_TOP."""
    keep = frequency <= FIT_NOISE_TOP
    if keep.sum() < 5:
        raise ParamsError("fewer than five points of the noise spectrum lie under 10 kHz")
    f, power = frequency[keep], density[keep] ** 2
    target = (en_1k * 1e-9) ** 2
    # power = w (1 + fc/f) with w (1 + fc/1000) = target: power = target (f + fc) / (f (1 + fc/1000))
    def residual(fc):
        return (target * (f + fc) / (f * (1 + fc / 1e3)) - power) / power

    result = optimize.least_squares(lambda x: residual(x[0]), [1e3], bounds=([0.0], [1e8]))
    fc = float(result.x[0])
    return math.sqrt(target / (1 + fc / 1e3)), fc


def fit_slew(corner, params, rise, fall, folder, osdi):
    """The model's slew rates bisected until its bench reads the transistor's rise and fall."""
    bounds = {"sr_rise": [rise * 1e6 * SLEW_SPAN[0], rise * 1e6 * SLEW_SPAN[1]],
              "sr_fall": [fall * 1e6 * SLEW_SPAN[0], fall * 1e6 * SLEW_SPAN[1]]}
    targets = {"sr_rise": ("rise_vus", rise), "sr_fall": ("fall_vus", fall)}
    trial = dict(params)
    trial.update({name: bounds[name][1] for name in bounds})
    figures, _ = behavioural.run_model("slew", corner, trial, folder, osdi)
    capped = [name for name, (figure, target) in targets.items() if figures[figure] < target]
    for _ in range(SLEW_STEPS):
        trial.update({name: math.sqrt(low * high) for name, (low, high) in bounds.items()})
        figures, _ = behavioural.run_model("slew", corner, trial, folder, osdi)
        for name, (figure, target) in targets.items():
            if figures[figure] < target:
                bounds[name][0] = trial[name]
            else:
                bounds[name][1] = trial[name]
    return {name: (bounds[name][1] if name in capped else math.sqrt(bounds[name][0] * bounds[name][1]))
            for name in bounds}, capped


def corner_params(run, corner, folder, osdi):
    loop = behavioural.transistor_figures(run, "loop", corner.name)
    noise = behavioural.transistor_figures(run, "noise", corner.name)
    slew = behavioural.transistor_figures(run, "slew", corner.name)
    op = behavioural.transistor_figures(run, "op", corner.name)
    for figures, names in ((loop, ("ugf_khz",)), (noise, ("en_1k_nv",)), (slew, ("rise_vus", "fall_vus")),
                           (op, ("idd_ua",))):
        for name in names:
            if name not in figures:
                raise ParamsError(f"the run prints no {name} at {corner.name}")
    spec = pathlib.Path(run) / "spec"
    gain = columns(spec / "loop" / corner.name / "sim" / "loop_gain.dat")
    a0, fp1, fp2, fz = fit_loop(gain["frequency"], gain["tdb"], gain["tph"], loop["ugf_khz"] * 1e3)
    spectrum = columns(spec / "noise" / corner.name / "sim" / "noise_spectrum.dat")
    en, fc = fit_noise(spectrum["frequency"], spectrum["inoise_spectrum"], noise["en_1k_nv"])
    params = {"a0": a0, "fp1": fp1, "fp2": fp2, "fz": fz, "sr_rise": 1e6, "sr_fall": 1e6, "idd": op["idd_ua"] * 1e-6,
              "en": en, "fc": fc, "vol": SWING, "voh": SWING}
    rates, capped = fit_slew(corner, params, slew["rise_vus"], slew["fall_vus"], pathlib.Path(folder) / corner.name, osdi)
    params.update(rates)
    return params, capped


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the amplifier model's parameters to a sign-off run")
    parser.add_argument("run", help="the folder of a signoff run of signoff/ota.toml, such as build/signoff/ota")
    parser.add_argument("--out", default=str(ROOT / "build" / "model_params"), help="folder for the slew fits' runs")
    parser.add_argument("--osdi", default=str(behavioural.OSDI))
    options = parser.parse_args(argv)
    rows, notes = [], []
    try:
        for corner in behavioural.corners():
            params, capped = corner_params(options.run, corner, options.out, options.osdi)
            rows.append((corner.name, params))
            for name in capped:
                notes.append(f"# at {corner.name} no {name} up to {SLEW_SPAN[1]:g} times the transistor's figure "
                             f"reaches it, so the highest rate tried stands")
    except (ParamsError, behavioural.BehaviouralError) as error:
        print(f"ota_params: {error}", file=sys.stderr)
        return 1
    print("# Parameters of models/ota.va at each corner of the specification, written by")
    print(f"# 'python3 models/ota_params.py {options.run}' from the extracted sign-off run in that folder")
    print("# (transistor figures with R1 as simulated). Regenerate it with 'make model-params'; do not edit it.")
    for note in notes:
        print(note)
    print("corner," + ",".join(behavioural.PARAMETERS))
    for name, params in rows:
        print(name + "," + ",".join(f"{params[key]:.6g}" for key in behavioural.PARAMETERS))
    return 0


if __name__ == "__main__":
    sys.exit(main())
