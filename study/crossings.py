# Binding rows at every crossing of the corner ranges
import argparse
import concurrent.futures
import dataclasses
import itertools
import math
import os
import pathlib
import re
import subprocess
import sys
import time
import tomllib

from inclay.library import AMPLIFIER_CELLS

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = ROOT / "signoff" / "ota.limits.toml"
NETLISTS = [ROOT / "build" / "netlist" / f"{name}.spice" for name in AMPLIFIER_CELLS]
SCHEMATIC = ROOT / "build" / "xschem" / "ota.spice"
RUNS = ROOT / "build" / "study" / "crossings"
CONFIG = ROOT / "signoff" / "ota.toml"


def op_counts(config=CONFIG):
    """The op bench's dummy and idle counts, as the amplifier's configuration gives them."""
    benches = tomllib.loads(pathlib.Path(config).read_text()).get("bench", [])
    command = next((bench.get("command", "") for bench in benches if bench.get("name") == "op"), "")
    counts = [re.search(rf"--{name} (\d+)", command) for name in ("dummies", "idle")]
    if not all(counts):
        raise SystemExit(f"crossings: no op bench with --dummies and --idle in {config}")
    return [word for name, match in zip(("--dummies", "--idle"), counts) for word in (name, match.group(1))]


BENCHES = {"op": ["op", "--figures", "idd_ua,iref_na,gmid_min,vds_ut_min", "--reference", "xdut.pb", *op_counts()],
           "loop": ["loop", "--figures", "gain_db,ugf_khz,pm_deg"]}
WORKERS = 6
CASES = {"sim": "R1 as simulated", "card": "R1 at the card coefficient"}
COLUMNS = [("idd_ua", "op", "idd_ua (uA)", "{:.2f}"), ("gain_db", "loop", "gain_db (dB)", "{:.1f}"),
           ("ugf_khz", "loop", "ugf_khz (kHz)", "{:.0f}"), ("pm_deg", "loop", "pm_deg (deg)", "{:.1f}"),
           ("gmid_min", "op", "gmid_min (S/A)", "{:.2f}"), ("vds_ut_min", "op", "vds_ut_min", "{:.1f}")]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MODELS = ["models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors"]


class CrossingError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str
    corner: str


@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    low: float
    high: float
    unit: str


def progress(text):
    print(f"crossings: {text}", file=sys.stderr, flush=True)


def specification(path=SPEC, config=CONFIG):
    """The specification, with the corners that the project's configuration adds after its own
    (none when config is None)."""
    tables = []
    for name, source in (("specification", path), ("configuration", config)):
        if source is None:
            tables.append({})
            continue
        try:
            tables.append(tomllib.loads(pathlib.Path(source).read_text()))
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise CrossingError(f"can't read the {name} {source}: {error}") from None
    spec, own = tables
    spec["corner"] = [*spec.get("corner", []), *own.get("corner", [])]
    return spec


def crossings(spec):
    """Every combination of the signed corners' processes, supplies, temperatures and passives outside tt."""
    corners = [corner for corner in spec.get("corner", []) if corner.get("process") != "tt"]
    if not corners:
        raise CrossingError("the specification signs no corner outside tt")
    processes = sorted({corner["process"] for corner in corners}, reverse=True)
    supplies = sorted({corner["vdd"] for corner in corners})
    temperatures = sorted({corner["temp"] for corner in corners})
    passives = sorted({corner.get("res", "typ") for corner in corners} - {"typ"})
    if any(corner.get("res", "typ") != corner.get("cap", "typ") for corner in corners):
        raise CrossingError("a signed corner moves res and cap apart, which sky130 can't")

    # Name each crossing and the signed corner that it equals
    found = []
    for process, vdd, temp, passive in itertools.product(processes, [supplies[0], supplies[-1]],
                                                         [temperatures[0], temperatures[-1]], passives):
        name = f"{process}_{vdd:g}".replace(".", "v") + f"_{temp:g}".replace("-", "m") + f"_{passive}"
        signed = [corner["name"] for corner in corners if (corner["process"], corner["vdd"], corner["temp"],
                                                           corner.get("res")) == (process, vdd, temp, passive)]
        found.append(Crossing(name, process, vdd, temp, passive, signed[0] if signed else ""))
    return found


def parameters(spec):
    """The parameters that every signed corner gives, such as the load and the reference."""
    tables = {tuple(sorted(corner.get("params", {}).items())) for corner in spec.get("corner", [])}
    if len(tables) != 1:
        raise CrossingError("the signed corners give different params, so a crossing has none to take")
    return dict(tables.pop())


def binding_rows(spec):
    """The rows of the op and loop benches that bind at every corner."""
    rows = []
    for entry in spec.get("spec", []):
        bench, _, figure = entry.get("figure", "").partition(".")
        if bench not in BENCHES or entry.get("stretch") or "corners" in entry:
            continue
        low, high = entry.get("min", -math.inf), entry.get("max", math.inf)
        if not all(isinstance(bound, (int, float)) for bound in (low, high)):
            raise CrossingError(f"the row {entry.get('name', '?')} needs numeric bounds")
        if figure not in [column[0] for column in COLUMNS]:
            raise CrossingError(f"the row {entry['name']} binds {bench}.{figure}, which the table has no column for")
        rows.append(Row(entry["name"], bench, figure, float(low), float(high), entry.get("unit", "")))
    return rows


def spice_options(config=CONFIG):
    """The ngspice options that the amplifier's configuration gives every run."""
    try:
        options = tomllib.loads(pathlib.Path(config).read_text()).get("spice", {}).get("options", "")
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"can't read {config}: {error}") from None
    if not isinstance(options, str):
        raise CrossingError(f"{config}: [spice] options is not a string")
    return options


def model_files(process, sheet, rescap):
    """The kit's model files for a process and a passives corner, in signoff's order, each checked present."""
    root = os.environ.get("PDK_ROOT", "")
    kit = pathlib.Path(root, "sky130A", "libs.tech", "combined")
    if not root or not kit.is_dir():
        raise LookupError(f"no sky130 combined models under PDK_ROOT '{root}'")
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{sheet}.spice",
             f"continuous/parameters_cap_{sheet}.spice", *(f"continuous/{model}.spice" for model in MODELS),
             f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
             f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    missing = [file for file in files if not (kit / file).is_file()]
    if missing:
        raise LookupError(f"the kit under {kit} has no {', '.join(missing)}")
    return [kit / file for file in files]


def header(crossing, params, options=""):
    """The deck header that signoff writes for a corner of this process, supply, temperature and passives."""
    passive = crossing.passives
    try:
        files = model_files(crossing.process, passive, f"res_{passive}__cap_{passive}")
    except LookupError as error:
        raise CrossingError(str(error)) from None
    lines = [f"* {crossing.name}"]
    lines += [f".param {name}={value}" for name, value in (("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1),
                                                         ("process_mc_factor", 1), ("mismatch_factor", 1))]
    lines += [f".include {file}" for file in files]
    lines += [" ".join([".option seed=1", options]).rstrip(), f".temp {crossing.temp:g}", f".param vdd={crossing.vdd:g}"]
    lines += [f".param {name}={value}" for name, value in params.items()]
    return "\n".join(lines) + "\n"


def figures(output, wanted):
    """Each wanted figure in both R1 cases, from the lines 'name_case = value' of a bench's output."""
    printed = dict(re.findall(r"(?m)^(\w+)[ \t]*=[ \t]*(.*?)[ \t]*$", output))
    found = {}
    for figure in wanted:
        found[figure] = {}
        for case in CASES:
            key = f"{figure}_{case}"
            if key not in printed:
                raise CrossingError(f"printed no {key}")
            if not re.fullmatch(NUMBER, printed[key]):
                raise CrossingError(f"printed {key} = {printed[key]!r}, which is not a number")
            found[figure][case] = float(printed[key])
    return found


def run_bench(bench, crossing, folder, netlist):
    """Run one bench at one crossing, as signoff runs a command bench, in its own folder."""
    place = folder / crossing.name
    environment = dict(os.environ, PYTHONPATH=str(ROOT), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_HEADER=str(place / "header.spice"), SIGNOFF_DIR=str(place / bench),
                       SIGNOFF_TEMP=f"{crossing.temp:g}", SIGNOFF_RES=crossing.passives, OMP_NUM_THREADS="1")

    # Leave out signoff's start-up folder, so that the runner writes its own single-thread .spiceinit
    environment.pop("SPICE_USERINIT_DIR", None)
    done = subprocess.run([sys.executable, "-m", "inclay.bench", *BENCHES[bench]], cwd=ROOT, env=environment,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = place / f"{bench}.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode:
        last = done.stderr.strip().splitlines()[-1:] or ["no message"]
        raise CrossingError(f"{bench} at {crossing.name} exited {done.returncode}: {last[0]}; see {log}")
    wanted = [figure for figure, where, _, _ in COLUMNS if where == bench]
    try:
        return figures(done.stdout, wanted)
    except CrossingError as error:
        raise CrossingError(f"{bench} at {crossing.name} {error}; see {log}") from None


def run_all(found, params, folder, workers, extracted=None, options=""):
    """Every bench at every crossing, a few at a time, stopping at the first failure.

    The benches run on the schematic with its cells' netlists, or on an extracted netlist of the block.
    """
    sources = [pathlib.Path(extracted)] if extracted else [*NETLISTS, SCHEMATIC]
    for path in sources:
        if not path.is_file():
            raise CrossingError(f"{path} is missing; run 'make'" + (" and 'signoff extract signoff/ota.toml ota'" if extracted else ""))
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(path.read_text() for path in sources))
    for crossing in found:
        (folder / crossing.name).mkdir(exist_ok=True)
        (folder / crossing.name / "header.spice").write_text(header(crossing, params, options))

    # Run the benches in a small pool, each ngspice on one thread
    results = {crossing.name: {} for crossing in found}
    jobs = [(bench, crossing) for crossing in found for bench in BENCHES]
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        pending = {pool.submit(run_bench, bench, crossing, folder, netlist): (bench, crossing)
                   for bench, crossing in jobs}
        try:
            for count, future in enumerate(concurrent.futures.as_completed(pending), 1):
                bench, crossing = pending[future]
                results[crossing.name].update(future.result())
                progress(f"{bench} at {crossing.name} done ({count} of {len(jobs)})")
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    return results


def margin(value, row):
    """Distance inside the nearer bound, in units of that bound, negative past it."""
    margins = [(value - row.low) / abs(row.low or 1) if math.isfinite(row.low) else math.inf,
               (row.high - value) / abs(row.high or 1) if math.isfinite(row.high) else math.inf]
    return min(margins)


def judge(rows, results):
    """The worst crossing and R1 case of each row, and every crossing and case that misses a row."""
    worst, misses = {}, []
    for row in rows:
        points = [(name, case, value) for name, figures in results.items() for case, value in figures[row.figure].items()]
        worst[row.name] = min(points, key=lambda point: margin(point[2], row))
        misses += [(row.name, name, case, value) for name, case, value in points if margin(value, row) < 0]
    return worst, misses


def bound_text(row):
    parts = [f"at least {row.low:g}"] * math.isfinite(row.low) + [f"at most {row.high:g}"] * math.isfinite(row.high)
    return ", ".join(parts) + (f" {row.unit}" if row.unit else "")


def table(found, rows, results, command):
    lines = [f".. Generated by '{command}'; edit study/crossings.py, not this file.", "", ".. list-table::",
             "   :header-rows: 1", "   :stub-columns: 1", ""]
    head = ["crossing", "process", "vdd (V)", "temp (C)", "passives", "signed corner", *(label for _, _, label, _ in COLUMNS)]
    lines += ["   " + ("* - " if index == 0 else "  - ") + text for index, text in enumerate(head)]
    for crossing in found:
        cells = [crossing.name, crossing.process, f"{crossing.vdd:g}", f"{crossing.temp:g}", crossing.passives,
                 crossing.corner or "none"]
        for figure, _, _, form in COLUMNS:
            values = results[crossing.name][figure]
            cells.append(f"{form.format(values['sim'])} / {form.format(values['card'])}")
        lines += ["   " + ("* - " if index == 0 else "  - ") + text for index, text in enumerate(cells)]

    # List the worst crossing of each row and every miss
    worst, misses = judge(rows, results)
    forms = {figure: form for figure, _, _, form in COLUMNS}
    lines += ["", "Each cell gives R1 as simulated, then R1 at the card coefficient.", "",
              "The worst crossing of each binding row:", ""]
    for row in rows:
        name, case, value = worst[row.name]
        lines.append(f"- {row.name} ({bound_text(row)}): {forms[row.figure].format(value)} at {name}, {CASES[case]}")
    if misses:
        lines += ["", "The crossings that miss a binding row:", ""]
        lines += [f"- {name}: {row} is {value:.6g}, {CASES[case]}" for row, name, case, value in misses]
    else:
        lines += ["", "No crossing misses a binding row."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the op and loop benches at every crossing of the corner ranges")
    parser.add_argument("--out", default=str(RUNS), help="run folder (default build/study/crossings)")
    parser.add_argument("--workers", type=int, default=WORKERS, choices=range(1, WORKERS + 1), help="benches run at once")
    parser.add_argument("--extracted", help="the block's extracted netlist, in place of the schematic")
    args = parser.parse_args(argv)
    start = time.monotonic()
    try:
        spec = specification()
        found = crossings(spec)
        rows = binding_rows(spec)
        progress(f"{len(found)} crossings, {len(BENCHES)} benches each, {args.workers} at a time")
        results = run_all(found, parameters(spec), pathlib.Path(args.out).resolve(), args.workers, args.extracted,
                          spice_options())
    except (CrossingError, OSError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    print(table(found, rows, results, " ".join(["python3 -m study.crossings", *(argv if argv is not None else sys.argv[1:])])), end="")
    progress(f"done in {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
