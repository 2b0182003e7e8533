# The amplifier's Verilog-A model against its transistor benches
"""Runs the loop, noise and slew benches on the behavioural model at every corner and
compares each figure with the transistor figure of the same sign-off run.

The transistor figures are those with R1 as simulated (the bench's ``_sim`` figures), read
from each bench's command log in the run folder. The model takes its parameters for the
corner from models/ota_params.csv, and each corner's temperature, supply and bench
parameters from the specification's corner table.
"""
import argparse
import csv
import dataclasses
import io
import math
import pathlib
import re
import sys
import time
import tomllib
import types

from .. import bench

ROOT = pathlib.Path(__file__).resolve().parents[2]
SPEC = ROOT / "signoff" / "ota.limits.toml"
PARAMS = ROOT / "models" / "ota_params.csv"
OSDI = ROOT / "build" / "models" / "ota.osdi"
PENDING = ROOT / "signoff" / "pending"
BENCHES = ("loop", "noise", "slew")
# Each compared figure: its bench, and its tolerance, either an absolute difference in the
# figure's unit or a share of the transistor figure
TOLERANCES = {
    "gain_db": ("loop", "absolute", 1.0),
    "ugf_khz": ("loop", "relative", 0.10),
    "pm_deg": ("loop", "absolute", 3.0),
    "en_1k_nv": ("noise", "relative", 0.10),
    "rise_vus": ("slew", "relative", 0.10),
    "fall_vus": ("slew", "relative", 0.10),
}
# The model's parameters, in the table's column order after the corner
PARAMETERS = ("a0", "fp1", "fp2", "fz", "sr_rise", "sr_fall", "idd", "en", "fc", "vol", "voh")
PENDING_KEY = re.compile(r"^inclay:behavioural:(\w+):(\w+)\s")


class BehaviouralError(RuntimeError):
    pass


@dataclasses.dataclass
class Corner:
    name: str
    temp: float
    vdd: float
    params: dict


@dataclasses.dataclass
class Comparison:
    corner: str
    figure: str
    transistor: float
    model: float
    error: float       # in the tolerance's unit: dB or degrees, or a share of the transistor figure
    tolerance: float
    kind: str

    @property
    def passed(self):
        return abs(self.error) <= self.tolerance


def corners(spec=SPEC):
    """The specification's corners, in its order."""
    try:
        table = tomllib.loads(pathlib.Path(spec).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BehaviouralError(f"can't read the specification {spec}: {error}") from None
    found = []
    for entry in table.get("corner", []):
        try:
            found.append(Corner(entry["name"], float(entry["temp"]), float(entry["vdd"]), dict(entry.get("params", {}))))
        except (KeyError, TypeError, ValueError):
            raise BehaviouralError(f"{spec}: a corner needs a name, temp and vdd: {entry}") from None
    if not found:
        raise BehaviouralError(f"{spec} lists no corner")
    return found


def read_params(path=PARAMS):
    """The model's parameters at each corner, from the committed table."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BehaviouralError(f"no parameter table {path}; run 'make model-params' after a sign-off run")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    rows = list(csv.reader(io.StringIO("\n".join(lines))))
    if not rows or rows[0] != ["corner", *PARAMETERS]:
        raise BehaviouralError(f"{path}: the header must be corner,{','.join(PARAMETERS)}")
    table = {}
    for row in rows[1:]:
        if len(row) != len(PARAMETERS) + 1:
            raise BehaviouralError(f"{path}: the row {row} has {len(row)} fields, not {len(PARAMETERS) + 1}")
        try:
            values = {name: float(value) for name, value in zip(PARAMETERS, row[1:])}
        except ValueError:
            raise BehaviouralError(f"{path}: the row for {row[0]} holds a value that is not a number") from None
        if not all(math.isfinite(value) for value in values.values()):
            raise BehaviouralError(f"{path}: the row for {row[0]} holds a value that is not finite")
        if row[0] in table:
            raise BehaviouralError(f"{path}: the corner {row[0]} has two rows")
        table[row[0]] = values
    return table


def header(corner):
    """The corner's conditions for a deck on the model, which needs no process card."""
    lines = [f"* {corner.name}, behavioural model", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    lines += [f".param {key}={value:g}" for key, value in sorted(corner.params.items())]
    return "\n".join(lines) + "\n"


def model_netlist(params, osdi=OSDI):
    """The ota subcircuit on the Verilog-A model with one corner's parameters."""
    osdi = pathlib.Path(osdi)
    if not osdi.is_file():
        raise BehaviouralError(f"no compiled model {osdi}; run 'make'")
    words = " ".join(f"{name}={params[name]:.8g}" for name in PARAMETERS)
    return "\n".join(["* ota on its behavioural model", ".control", f"pre_osdi {osdi.resolve()}", ".endc",
                      ".subckt ota vdd vss inp inn out", "Ndut vdd vss inp inn out ota_model", ".ends",
                      f".model ota_model ota_va {words}", ""])


def run_model(name, corner, params, folder, osdi=OSDI, deck=None):
    """One bench on the model at one corner; returns its figures and its run time in seconds."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(corner))
    body = bench.deck_body(deck or ROOT / "build" / "benches" / f"{name}.spice")
    options = types.SimpleNamespace(reference=None, temp=corner.temp)
    start = time.perf_counter()
    try:
        figures = bench.run_case(name, "sim", model_netlist(params, osdi), str((folder / "header.spice").resolve()),
                                 body, folder, options)
    except bench.BenchError as error:
        raise BehaviouralError(f"{name} at {corner.name} on the model: {error}") from None
    return figures, time.perf_counter() - start


def transistor_figures(run, name, corner):
    """The bench's figures with R1 as simulated at one corner of a sign-off run."""
    log = pathlib.Path(run) / "spec" / name / corner / "command.log"
    if not log.is_file():
        raise BehaviouralError(f"no {log}: the run has no {name} bench at {corner}")
    figures = {key[:-4]: float(value) for key, value in bench.FIGURE.findall(log.read_text()) if key.endswith("_sim")}
    if not figures:
        raise BehaviouralError(f"{log} prints no figure with R1 as simulated")
    return figures


def transistor_seconds(run, name, corner):
    """How long the transistor bench's ngspice run with R1 as simulated took, from its deck,
    which the runner writes just before ngspice starts, to its log, written as ngspice ends."""
    folder = pathlib.Path(run) / "spec" / name / corner / "sim"
    deck, log = folder / f"{name}.spice", folder / "run.log"
    if not deck.is_file() or not log.is_file():
        raise BehaviouralError(f"no deck or log of the {name} bench in {folder}")
    if (folder / "run_klu.log").is_file():
        raise BehaviouralError(f"{folder} ran twice (KLU, then SPARSE), so its time is not one run's")
    seconds = log.stat().st_mtime - deck.stat().st_mtime
    if seconds <= 0:
        raise BehaviouralError(f"the {name} bench's log in {folder} is not newer than its deck")
    return seconds


def compare(corner, figure, transistor, model):
    """One figure of the model against the transistor's."""
    if figure not in TOLERANCES:
        raise BehaviouralError(f"no tolerance for {figure}")
    if not (math.isfinite(transistor) and math.isfinite(model)):
        raise BehaviouralError(f"{figure} at {corner}: a figure is not finite ({transistor}, {model})")
    _, kind, tolerance = TOLERANCES[figure]
    if kind == "relative":
        if transistor == 0:
            raise BehaviouralError(f"{figure} at {corner}: the transistor figure is zero")
        error = (model - transistor) / abs(transistor)
    else:
        error = model - transistor
    return Comparison(corner, figure, transistor, model, error, tolerance, kind)


def listed(pending=PENDING):
    """The misses of the model that signoff/pending lists, as (corner, figure) pairs."""
    path = pathlib.Path(pending)
    if not path.is_file():
        raise BehaviouralError(f"no {path}")
    keys = set()
    for line in path.read_text().splitlines():
        found = PENDING_KEY.match(line)
        if found:
            keys.add((found.group(1), found.group(2)))
    return keys


def verdicts(comparisons, known):
    """Each comparison's verdict: pass, a listed miss, a miss, or a listed row that now passes."""
    rows, failed = [], False
    for item in comparisons:
        key = (item.corner, item.figure)
        if item.passed and key in known:
            verdict, failed = "passes but is listed in signoff/pending", True
        elif item.passed:
            verdict = "pass"
        elif key in known:
            verdict = "miss, listed"
        else:
            verdict, failed = "MISS", True
        rows.append((item, verdict))
    compared = {(item.corner, item.figure) for item in comparisons}
    stale = sorted(known - compared)
    if stale:
        failed = True
    return rows, stale, failed


def error_text(item):
    if item.kind == "relative":
        return f"{100 * item.error:+.1f} %", f"{100 * item.tolerance:.0f} %"
    unit = "dB" if item.figure.endswith("_db") else "deg"
    return f"{item.error:+.2f} {unit}", f"{item.tolerance:g} {unit}"


def table(rows):
    lines = [f"{'corner':15}{'figure':10}{'transistor':>12}{'model':>12}{'error':>11}{'tolerance':>11}  verdict"]
    for item, verdict in rows:
        error, tolerance = error_text(item)
        lines.append(f"{item.corner:15}{item.figure:10}{item.transistor:12.5g}{item.model:12.5g}{error:>11}"
                     f"{tolerance:>11}  {verdict}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the amplifier's Verilog-A model with its transistor benches")
    parser.add_argument("run", help="the folder of a signoff run of signoff/ota.toml, such as build/signoff/ota")
    parser.add_argument("--out", default=str(ROOT / "build" / "behavioural"), help="folder for the model's runs")
    parser.add_argument("--params", default=str(PARAMS))
    parser.add_argument("--osdi", default=str(OSDI))
    parser.add_argument("--spec", default=str(SPEC))
    parser.add_argument("--pending", default=str(PENDING))
    options = parser.parse_args(argv)
    try:
        table_params = read_params(options.params)
        comparisons, speed = [], None
        for corner in corners(options.spec):
            if corner.name not in table_params:
                raise BehaviouralError(f"{options.params} has no row for the corner {corner.name}")
            for name in BENCHES:
                transistor = transistor_figures(options.run, name, corner.name)
                model, seconds = run_model(name, corner, table_params[corner.name],
                                           pathlib.Path(options.out) / name / corner.name, options.osdi)
                for figure, (bench_name, _, _) in TOLERANCES.items():
                    if bench_name != name:
                        continue
                    if figure not in transistor or figure not in model:
                        raise BehaviouralError(f"{name} at {corner.name}: {figure} is missing from the "
                                               f"{'transistor run' if figure not in transistor else 'model run'}")
                    comparisons.append(compare(corner.name, figure, transistor[figure], model[figure]))
                if name == "slew" and corner.name == "tt":
                    speed = (transistor_seconds(options.run, "slew", "tt"), seconds)
        rows, stale, failed = verdicts(comparisons, listed(options.pending))
    except (BehaviouralError, bench.BenchError, OSError) as error:
        print(f"behavioural: {error}", file=sys.stderr)
        return 1
    print(f"behavioural: the model against the transistor figures (R1 as simulated) of {options.run}")
    print(table(rows))
    for corner, figure in stale:
        print(f"behavioural: signoff/pending lists {figure} at {corner}, which no comparison makes", file=sys.stderr)
    if speed:
        print(f"behavioural: the slew transient at tt took {speed[0]:.1f} s on the transistor netlist and "
              f"{speed[1]:.2f} s on the model, {speed[0] / speed[1]:.0f} times faster")
    misses = sum(1 for _, verdict in rows if verdict != "pass")
    print(f"behavioural: {len(rows) - misses} of {len(rows)} figures within tolerance"
          f"{'' if not failed else '; FAIL'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
