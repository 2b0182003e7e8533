# Amplifier datasheet through CACE
import argparse
import concurrent.futures
import csv
import dataclasses
import datetime
import hashlib
import importlib.metadata
import importlib.util
import json
import math
import os
import pathlib
import re
import shlex
import shutil
import statistics
import subprocess
import sys
import threading
import time
import tomllib

from . import bench, spice, views

ROOT = pathlib.Path(__file__).resolve().parents[1]
DATASHEET = ROOT / "cace" / "ota.yaml"
LIMITS = ROOT / "signoff" / "ota.limits.toml"
CONFIG = ROOT / "signoff" / "ota.toml"
SYMBOL = ROOT / "xschem" / "ota.sym"
TEMPLATES = ROOT / "cace" / "templates"
PREPARED = ROOT / "build" / "cace"
OUT = ROOT / "build" / "datasheet"
SIGNOFF_RUN = ROOT / "build" / "signoff" / "ota"
SOURCES = ("schematic", "rcx")
NETLIST_WORDS = {"schematic": "the schematic netlist", "rcx": "the block's RC extraction"}

# CACE multiplies a limit by its unit's prefix before it compares, so every template echoes its
# figures in SI units and the datasheet divides them back. The table must give the scale that
# CACE's own unit reader gives each unit of the specification.
UNIT_SCALE = {"": 1.0, "uA": 1e-6, "dB": 1.0, "kHz": 1e3, "deg": 1.0, "nV/rtHz": 1e-9, "mV": 1e-3, "S/A": 1.0,
              "V/us": 1e6, "nA/V": 1e-9, "um": 1e-6}

# Waveforms that the benches write into their run folder, the row whose worst corner is plotted, and that corner's name
WAVEFORMS = {"loop": ("loop_gain.dat", "phase_margin", "least phase margin"),
             "noise": ("noise_spectrum.dat", "noise", "greatest noise at 1 kHz"),
             "startup": ("startup.dat", "startup", "start-up ratio furthest from 1")}
TEMPLATE_SCRIPT = "cace/templates/write_templates.py"


class DatasheetError(RuntimeError):
    pass


def progress(text):
    print(f"datasheet: {text}", file=sys.stderr, flush=True)


@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    unit: str
    low: float
    high: float
    stretch: bool
    display: str
    corners: tuple | None = None
    samples: int | None = None
    simulated: bool = True

    @property
    def quantity(self):
        return self.figure.split(".", 1)[-1]

    def limit_text(self):
        parts = []
        if math.isfinite(self.low):
            parts.append(f"at least {self.low:g}")
        if math.isfinite(self.high):
            parts.append(f"at most {self.high:g}")
        if not parts:
            return "none"
        return f"{' and '.join(parts)} {self.unit}".strip()

    def missed(self, value):
        return value < self.low or value > self.high


# Reading the datasheet and the specification

def yaml_module():
    try:
        import yaml
    except ImportError:
        raise DatasheetError("PyYAML is needed to read the CACE datasheet; it comes with cace ('make venv')") from None
    return yaml


def load_yaml(path):
    yaml = yaml_module()
    path = pathlib.Path(path)
    try:
        data = yaml.safe_load(path.read_text())
    except OSError as error:
        raise DatasheetError(f"can't read {path}: {error}") from None
    except yaml.YAMLError as error:
        raise DatasheetError(f"{path} is not YAML: {error}") from None
    if not isinstance(data, dict):
        raise DatasheetError(f"{path} holds no mapping")
    return data


def read_datasheet(path=DATASHEET):
    sheet = load_yaml(path)
    for key in ("parameters", "default_conditions", "pins", "paths"):
        if not isinstance(sheet.get(key), dict):
            raise DatasheetError(f"{path} has no {key}")
    return sheet


def read_limits(path=LIMITS):
    try:
        spec = tomllib.loads(pathlib.Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"can't read the specification {path}: {error}") from None
    corners, rows = spec.get("corner", []), spec.get("spec", [])
    if not corners or not rows:
        raise DatasheetError(f"{path} names no corner or no row")
    return corners, rows


def _bound(entry, key, default):
    value = entry.get(key, {}).get("value", default) if isinstance(entry.get(key), dict) else default
    if value == "any":
        return default
    if not isinstance(value, (int, float)):
        raise DatasheetError(f"the {key} of {entry.get('display', '?')} is {value!r}, not a number")
    return float(value)


def _row(name, entry, bench_name, simulated):
    if not isinstance(entry, dict) or "figure" not in entry:
        raise DatasheetError(f"the datasheet's row {name} names no figure")
    corners = entry.get("corners")
    return Row(name=name, bench=bench_name, figure=entry["figure"], unit=str(entry.get("unit", "")),
               low=_bound(entry, "minimum", -math.inf), high=_bound(entry, "maximum", math.inf),
               stretch=bool(entry.get("stretch", False)), display=entry.get("display", name),
               corners=tuple(corners) if corners else None, samples=entry.get("samples"), simulated=simulated)


def rows(sheet):
    """Every row of the datasheet, those that CACE simulates first."""
    found = [_row(name, entry, parameter, True)
             for parameter, body in sheet["parameters"].items() for name, entry in body.get("spec", {}).items()]
    found += [_row(name, entry, entry.get("bench", ""), False) for name, entry in sheet.get("signoff_rows", {}).items()]
    return found


def corner_names(sheet):
    corner = sheet["default_conditions"].get("corner", {})
    names = corner.get("enumerate")
    if not names:
        raise DatasheetError("the datasheet's corner condition enumerates no corner")
    return list(names)


def parameter_corners(sheet, parameter):
    own = sheet["parameters"][parameter].get("conditions", {}).get("corner", {})
    return list(own.get("enumerate") or corner_names(sheet))


def parameter_seeds(sheet, parameter):
    return list(sheet["parameters"][parameter].get("conditions", {}).get("seed", {}).get("enumerate") or [])


def compare_with_limits(sheet, corners, spec_rows):
    """Every difference between the datasheet and the specification, as sentences."""
    problems = []
    found = {}
    for row in rows(sheet):
        if row.name in found:
            problems.append(f"row {row.name} appears twice in the datasheet")
        found[row.name] = row
    for entry in spec_rows:
        name = entry.get("name")
        row = found.pop(name, None)
        if row is None:
            problems.append(f"row {name} is missing from the datasheet")
            continue
        bench_name = entry["figure"].split(".", 1)[0]
        wanted = {"figure": entry["figure"], "low": float(entry.get("min", -math.inf)),
                  "high": float(entry.get("max", math.inf)), "unit": entry.get("unit", ""),
                  "stretch": bool(entry.get("stretch", False)),
                  "corners": tuple(entry["corners"]) if "corners" in entry else None, "samples": entry.get("samples")}
        for key, value in wanted.items():
            if getattr(row, key) != value:
                problems.append(f"row {name}: {key} is {getattr(row, key)!r} in the datasheet and {value!r} in the specification")
        if row.simulated and row.bench != bench_name:
            problems.append(f"row {name} sits under parameter {row.bench}, but its bench is {bench_name}")
        if not row.simulated and not row.bench:
            problems.append(f"row {name} names no bench")
    problems += [f"row {name} is in the datasheet but not in the specification" for name in found]

    # Stretch rows gate nothing in CACE either
    for parameter, body in sheet["parameters"].items():
        for name, entry in body.get("spec", {}).items():
            for key in ("minimum", "maximum"):
                if isinstance(entry.get(key), dict) and entry[key].get("fail", True) == bool(entry.get("stretch")):
                    problems.append(f"row {name}: its {key} must have fail: false exactly when the row is stretch")
        tool = body.get("tool", {}).get("ngspice", {})
        produced = set(tool.get("variables") or []) | set(tool.get("script_variables") or [])
        problems += [f"row {name} is no variable of parameter {parameter}" for name in body.get("spec", {}) if name not in produced]

    names = [corner["name"] for corner in corners]
    if corner_names(sheet) != names:
        problems.append(f"the datasheet's corners {corner_names(sheet)} are not the specification's {names}")
    cases = sheet.get("corners", {})
    for corner in corners:
        case = cases.get(corner["name"])
        if not isinstance(case, dict):
            problems.append(f"corner {corner['name']} has no case in the datasheet")
            continue
        wanted = {"process": corner["process"], "vdd": corner["vdd"], "temperature": corner["temp"],
                  "resistors": corner.get("res", "typical"), "capacitors": corner.get("cap", "typical"),
                  **corner.get("params", {})}
        for key, value in wanted.items():
            if case.get(key) != value:
                problems.append(f"corner {corner['name']}: {key} is {case.get(key)!r} in the datasheet and {value!r} in the specification")
    return problems


def symbol_pins(path=SYMBOL):
    """Each pin of an xschem symbol with its direction."""
    try:
        return dict(views.symbol_pins(path))
    except views.ViewError as error:
        raise DatasheetError(str(error)) from None


def compare_pins(sheet, path=SYMBOL):
    directions = {"in": "input", "out": "output", "inout": "inout"}
    problems = []
    pins = symbol_pins(path)
    if list(sheet["pins"]) != list(pins):
        problems.append(f"the datasheet's pins {list(sheet['pins'])} are not the symbol's {list(pins)}")
    for name, direction in pins.items():
        entry = sheet["pins"].get(name, {})
        if entry.get("direction") != directions.get(direction):
            problems.append(f"pin {name} is {entry.get('direction')!r} in the datasheet and {direction} in the symbol")
    for name, kind in (("vdd", "power"), ("vss", "ground")):
        if sheet["pins"].get(name, {}).get("type") != kind:
            problems.append(f"pin {name} must be of type {kind}")
    return problems


def check(sheet_path=DATASHEET, limits_path=LIMITS, symbol_path=SYMBOL):
    sheet = read_datasheet(sheet_path)
    corners, spec_rows = read_limits(limits_path)
    problems = compare_with_limits(sheet, corners, spec_rows) + compare_pins(sheet, symbol_path)
    unknown = sorted({row.unit for row in rows(sheet)} - set(UNIT_SCALE))
    problems += [f"unit {unit!r} has no scale in inclay/datasheet.py" for unit in unknown]
    if problems:
        raise DatasheetError("the datasheet does not match the specification:\n  " + "\n  ".join(problems))
    return sheet


# Templates

def placeholder(name):
    return f"CACE\\{{{name}\\}}"


def template_code(parameter, body):
    """The code block of a parameter's template, with CACE's placeholders."""
    tool = body["tool"]["ngspice"]
    spec = body.get("spec", {})
    sampled = [entry for entry in spec.values() if entry.get("samples")]
    header = f"{placeholder('corner')}_sample_{placeholder('seed')}" if "seed" in body.get("conditions", {}) else placeholder("corner")
    lines = [f"* {parameter} bench for the CACE datasheet, written by {TEMPLATE_SCRIPT} from cace/ota.yaml",
             f".include {placeholder('root')}/build/cace/headers/{parameter}_{header}.spice",
             f".include {placeholder('DUT_path')}",
             f".include {placeholder('root')}/build/cace/{placeholder('netlist_source')}/cells.spice",
             f".include {placeholder('root')}/build/cace/{placeholder('netlist_source')}/bodies/{parameter}.spice",
             ".control"]
    names = []
    for variable in tool["variables"]:
        entry = spec.get(variable) or (sampled[0] if len(sampled) == 1 else None)
        if entry is None:
            raise DatasheetError(f"variable {variable} of {parameter} is no row and no sample of one")
        scale = UNIT_SCALE[str(entry.get("unit", ""))]
        quantity = entry["figure"].split(".", 1)[1]
        lines.append(f"let datasheet_{variable} = {quantity}" + ("" if scale == 1 else f"*{scale:g}"))
        names.append(f"$&datasheet_{variable}")
    data = f"{placeholder('simpath')}/{placeholder('filename')}_{placeholder('N')}.data"
    lines += [f"echo {' '.join(names)} > {data}", ".endc"]
    return "\n".join(lines)


def template_text(parameter, body):
    code = template_code(parameter, body).replace('"', '\\"')
    return "\n".join(["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
                      "C {devices/code_shown.sym} 0 0 0 0 {name=bench only_toplevel=false",
                      f'value="{code}"}}', ""])


def code_block(path):
    """The code of a template, with xschem's escapes undone."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"can't read the template {path}: {error}") from None
    match = re.search(r'\bvalue="((?:[^"\\]|\\.)*)"', text, re.S)
    if not match:
        raise DatasheetError(f"{path} has no code block")
    return re.sub(r"\\(.)", r"\1", match.group(1))


def substitute(code, values):
    def value(match):
        if match.group(1) not in values:
            raise DatasheetError(f"the template needs {match.group(1)}, which the batch path does not set")
        return str(values[match.group(1)])
    return re.sub(r"CACE\{([^}]+)\}", value, code)


# Preparing the netlists, headers and bench bodies

def bench_options(config=CONFIG):
    """Each bench's --reference net and its R1 cases, from the configuration's commands."""
    try:
        text = tomllib.loads(pathlib.Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"can't read {config}: {error}") from None
    options = {}
    for entry in text.get("bench", []):
        words = shlex.split(entry.get("command", ""))
        reference = words[words.index("--reference") + 1] if "--reference" in words else None
        cases = words[words.index("--cases") + 1].split(",") if "--cases" in words else list(bench.CASES)
        options[entry["name"]] = {"reference": reference, "cases": cases}
    cells = [cell for cell in text.get("library", {}).get("cells", []) if cell != "ota"]
    return options, cells


def copy(source, target):
    source = pathlib.Path(source)
    if not source.is_file():
        raise DatasheetError(f"no {source}")
    target.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(source, target)


def finished(run):
    values = pathlib.Path(run) / "spec" / "values.csv"
    if not values.is_file() and not (pathlib.Path(run) / "spec" / "table.md").is_file():
        raise DatasheetError(f"no finished run in {run} (no spec/values.csv or spec/table.md); run 'signoff run "
                             "signoff/ota.toml' for the extraction or 'make test' for the schematic run first")
    return values


def signoff_deck(run, name):
    """The sign-off run's own deck of a bench at tt, R1 as simulated."""
    folder = pathlib.Path(run) / "spec" / name
    for corner in ("tt", "tt_sample_1"):
        deck = folder / corner / "sim" / f"{name}.spice"
        if deck.is_file():
            return deck
    return None


def prepare(source, run, out=PREPARED, sheet_path=DATASHEET):
    if source not in SOURCES:
        raise DatasheetError(f"the source must be one of {', '.join(SOURCES)}, not {source!r}")
    run = pathlib.Path(run).resolve()
    finished(run)
    sheet = check(sheet_path)
    options, cells = bench_options()
    out = pathlib.Path(out)

    # Copy each bench's header at each corner and each mismatch sample. A case that the sign-off
    # run had to run again with SPARSE starts on SPARSE here, because under CACE a KLU run that
    # finds no operating point never ends.
    sparse = []
    for parameter in sheet["parameters"]:
        for corner in parameter_corners(sheet, parameter):
            seeds = parameter_seeds(sheet, parameter)
            for case in [f"{corner}_sample_{seed}" for seed in seeds] if seeds else [corner]:
                target = out / "headers" / f"{parameter}_{case}.spice"
                copy(run / "spec" / parameter / case / "header.spice", target)
                if (run / "spec" / parameter / case / "sim" / "run_klu.log").is_file():
                    target.write_text(target.read_text() + "\n" + bench.SPARSE + "\n")
                    sparse.append(f"{parameter} at {case}")
    copy(run / "spice" / ".spiceinit", out / "spiceinit")
    progress(f"copied the headers of {len(corner_names(sheet))} corners from {run}"
             + (f"; on SPARSE from the start, as sign-off ran them: {', '.join(sparse)}" if sparse else ""))

    # Write the netlist that CACE simulates, and the cells that it places
    folder = out / source
    if source == "schematic":
        copy(ROOT / "build" / "xschem" / "ota.spice", folder / "ota.spice")
        parts = [f"* The library's cells that the schematic places ({', '.join(cells)})"]
        for cell in cells:
            path = ROOT / "build" / "netlist" / f"{cell}.spice"
            if not path.is_file():
                raise DatasheetError(f"no cell netlist {path}; run 'make layout'")
            parts.append(path.read_text())
        (folder / "cells.spice").write_text("\n".join(parts) + "\n")
        dut_from = ROOT / "build" / "xschem" / "ota.spice"
    else:
        # CACE extracts the layout again unless its netlist is newer than the GDS
        layout = ROOT / "build" / "gds" / "ota.gds"
        if not layout.is_file():
            raise DatasheetError(f"no layout {layout}; run 'make layout'")
        dut_from = run / "netlists" / "ota.spice"
        copy(dut_from, folder / "ota.spice")
        (folder / "cells.spice").write_text("* The extracted block holds every cell\n")
        lvs = out / "layout" / "ota.spice"
        lvs.parent.mkdir(parents=True, exist_ok=True)
        # CACE also extracts a netlist for LVS, which the datasheet never uses, so the sign-off run's stands in for it
        flat = run / "cells" / "ota" / "flat.spice"
        if not flat.is_file():
            raise DatasheetError(f"no layout netlist {flat} in the sign-off run")
        lvs.write_text("* The sign-off run's layout netlist for LVS\n" + flat.read_text())
        if dut_from.stat().st_mtime < layout.stat().st_mtime:
            progress(f"note: {layout} is newer than the sign-off run's extraction")
    netlist = (folder / "ota.spice").read_text() + "\n" + (folder / "cells.spice").read_text()

    # Assemble each bench's body as the bench runner does, and hold it to the sign-off run's deck
    decks = {}
    for parameter in sheet["parameters"]:
        if parameter not in options:
            raise DatasheetError(f"parameter {parameter} is no bench of {CONFIG.name}")
        body = bench.deck_body(ROOT / "build" / "benches" / f"{parameter}.spice")
        reference = options[parameter]["reference"]
        if reference:
            text = netlist + "\n" + body
            body = bench.reference_block(bench.root_pieces(spice.devices(text), text), reference) + "\n" + body
        (folder / "bodies").mkdir(parents=True, exist_ok=True)
        (folder / "bodies" / f"{parameter}.spice").write_text(body + "\n")
        deck = signoff_deck(run, parameter)
        if deck is None:
            decks[parameter] = "the sign-off run kept no deck"
        else:
            decks[parameter] = "same" if body in deck.read_text().replace(bench.SPARSE + "\n", "") else "differs"
    differ = [name for name, state in decks.items() if state != "same"]
    progress(f"wrote {len(decks)} bench bodies for {NETLIST_WORDS[source]}"
             + (f"; these differ from the sign-off run's decks: {', '.join(differ)}" if differ else ", each as the sign-off run's deck"))
    record = {"source": source, "signoff_run": str(run), "netlist": str(dut_from),
              "netlist_sha256": hashlib.sha256((folder / "ota.spice").read_bytes()).hexdigest(),
              "decks": decks, "sparse": sparse, "prepared": now()}
    (folder / "prepared.json").write_text(json.dumps(record, indent=2) + "\n")
    return record


def now():
    return datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


# Running the decks

def cace_version():
    """The installed CACE's version, or None when cace can't be imported."""
    if importlib.util.find_spec("cace") is None:
        return None
    try:
        return importlib.metadata.version("cace")
    except importlib.metadata.PackageNotFoundError:
        return "unknown"


def choose_path(batch=False):
    version = None if batch else cace_version()
    return ("CACE " + version) if version else "batch ngspice"


def plan(sheet, parameter):
    """Each run of a parameter as (folder parts, conditions), in CACE's order and folder names."""
    corners, seeds = parameter_corners(sheet, parameter), parameter_seeds(sheet, parameter)
    digits = len(str(len(corners)))
    runs = []
    for index, corner in enumerate(corners):
        outer = f"run_{index:0{digits}d}"
        if seeds:
            runs += [((outer, f"run_{inner:0{digits}d}"), {"corner": corner, "seed": seed, "N": index})
                     for inner, seed in enumerate(seeds)]
        else:
            runs.append(((outer,), {"corner": corner, "N": index}))
    return runs


def ngspice(folder, deck, stop_when_stuck=False):
    """Run one deck in batch in its folder, keeping its output as CACE does, and return the exit code."""
    process = subprocess.Popen(["ngspice", "--batch", deck], cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                               stdin=subprocess.DEVNULL, text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
    printed = []
    reader = threading.Thread(target=lambda: printed.append(process.stdout.read()))
    reader.start()
    warnings = []
    for line in process.stderr:
        warnings.append(line)
        if stop_when_stuck and bench.STUCK.search(line):
            process.kill()
            warnings.append("datasheet: stopped, every stepping method failed under KLU\n")
            break
    process.stderr.close()
    code = process.wait()
    reader.join()
    process.stdout.close()
    (folder / "ngspice_stdout.out").write_text("".join(printed))
    (folder / "ngspice_stderr.out").write_text("".join(warnings))
    return code


def batch(sheet, source, jobs, runs_root, sheet_path=DATASHEET):
    """The templates' decks in batch ngspice, in CACE's folders, jobs at a time."""
    tag = datetime.datetime.now().strftime("BATCH_%Y-%m-%d_%H-%M-%S")
    run_dir = pathlib.Path(runs_root) / tag
    yaml = yaml_module()
    dut = PREPARED / source / "ota.spice"
    work = []
    for parameter in sheet["parameters"]:
        template = TEMPLATES / sheet["parameters"][parameter]["tool"]["ngspice"]["template"]
        code = code_block(template)
        stem = template.stem
        for parts, conditions in plan(sheet, parameter):
            folder = run_dir / "parameters" / parameter / pathlib.Path(*parts)
            folder.mkdir(parents=True, exist_ok=True)
            values = {**conditions, "root": ROOT, "DUT_path": dut, "netlist_source": source, "simpath": folder,
                      "filename": stem, "PDK_ROOT": os.environ.get("PDK_ROOT", ""), "PDK": "sky130A", "jobs": 1}
            (folder / "conditions.yaml").write_text(yaml.safe_dump({key: str(value) if isinstance(value, pathlib.Path) else value
                                                                    for key, value in values.items()}))
            (folder / f"{stem}.spice").write_text(f"* {parameter} at {conditions['corner']}, batch path\n"
                                                  + substitute(code, values) + "\n.end\n")
            copy(PREPARED / "spiceinit", folder / ".spiceinit")
            work.append((folder, f"{stem}.spice"))
    progress(f"{len(work)} decks in batch ngspice, {jobs} at a time, in {run_dir}")
    done = 0
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(ngspice, folder, deck, klu(folder / deck)): folder for folder, deck in work}
        for future in concurrent.futures.as_completed(futures):
            future.result()
            done += 1
            if done % 10 == 0 or done == len(work):
                progress(f"{done} of {len(work)} decks done")
    return run_dir


def klu(deck):
    """Whether a deck's header asks for KLU."""
    for line in pathlib.Path(deck).read_text().splitlines():
        if line.startswith(".include") and "/headers/" in line:
            header = pathlib.Path(line.split(None, 1)[1].strip().strip('"'))
            return header.is_file() and bool(bench.KLU.search(header.read_text()))
    return False


def sparse_deck(text):
    """A deck that switches to SPARSE right after its header, before any analysis."""
    lines = text.splitlines()
    at = next((index for index, line in enumerate(lines) if line.startswith(".include") and "/headers/" in line), None)
    if at is None:
        raise DatasheetError("the deck includes no header")
    lines.insert(at + 1, bench.SPARSE)
    return "\n".join(lines) + "\n"


def rerun_sparse(folder, deck):
    """Run a deck again with SPARSE, as the bench runner does where KLU found no operating point."""
    sparse = pathlib.Path(deck).stem + "_sparse.spice"
    (folder / sparse).write_text(sparse_deck((folder / deck).read_text()))
    for name in ("ngspice_stdout.out", "ngspice_stderr.out"):
        if (folder / name).is_file():
            (folder / name).rename(folder / name.replace(".out", "_klu.out"))
    return ngspice(folder, sparse)


def run(source, jobs, batch_only=False, out=OUT, sheet_path=DATASHEET, argv=None):
    prepared = PREPARED / source / "prepared.json"
    if not prepared.is_file():
        raise DatasheetError(f"nothing prepared for the {source}; run 'python3 -m inclay.datasheet prepare --source {source}'")
    preparation = json.loads(prepared.read_text())
    sheet = check(sheet_path)
    path = choose_path(batch_only)
    runs_root = PREPARED / "runs" / source
    runs_root.mkdir(parents=True, exist_ok=True)
    before = set(runs_root.iterdir())
    started = time.time()
    record = {"path": path, "source": source, "netlist": NETLIST_WORDS[source], "signoff_run": preparation["signoff_run"],
              "decks": preparation["decks"], "started": now(), "jobs": jobs,
              "command": "python3 -m inclay.datasheet " + " ".join(argv if argv is not None else sys.argv[1:])}
    out = pathlib.Path(out)
    out.mkdir(parents=True, exist_ok=True)
    if path.startswith("CACE"):
        if not os.environ.get("PDK_ROOT"):
            raise DatasheetError("PDK_ROOT is not set; CACE needs it to find the kit's xschemrc")
        command = [sys.executable, "-m", "cace", str(sheet_path), "-s", source, "-j", str(jobs), "--no-progress-bar",
                   "--run-path", str(runs_root)]
        shown = [os.path.relpath(word, ROOT) if os.path.isabs(word) else word for word in command[3:]]
        record["cace_command"] = f"PDK_ROOT={os.environ['PDK_ROOT']} PDK=sky130A cace {' '.join(shown)}"
        progress(f"running {path}: {record['cace_command']}")
        with (out / "cace.log").open("w") as log:
            process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                       env=dict(os.environ, PDK="sky130A"), stdin=subprocess.DEVNULL)
            for line in process.stdout:
                log.write(line)
                if re.search(r"Started|Completed|Done with|ERROR", line):
                    progress("cace: " + line.strip())
            code = process.wait()
        record["cace_exit"] = code
        # 0 is a pass, 1 an error in some run, 2 a missed limit; the runs are judged below either way
        if code not in (0, 1, 2):
            raise DatasheetError(f"cace exited {code}; see {out / 'cace.log'}")
        created = sorted(set(runs_root.iterdir()) - before)
        if len(created) != 1:
            raise DatasheetError(f"cace made {len(created)} run folders in {runs_root}; see {out / 'cace.log'}")
        run_dir = created[0]
        held = PREPARED / source / "ota.spice"
        if source == "schematic":
            # CACE netlists the schematic again itself, so it must match the project's own netlist
            if strip_comments(held.read_text()) != strip_comments((ROOT / "build" / "xschem" / "ota.spice").read_text()):
                raise DatasheetError(f"CACE's netlist {held} differs from build/xschem/ota.spice")
        elif hashlib.sha256(held.read_bytes()).hexdigest() != preparation["netlist_sha256"]:
            raise DatasheetError(f"CACE extracted the layout again into {held}; run prepare again after the layout build")
    else:
        if shutil.which("ngspice") is None:
            raise DatasheetError("ngspice is not on PATH")
        progress("the decks run in batch ngspice, " + ("as asked" if batch_only else "since cace can't be imported"))
        run_dir = batch(sheet, source, jobs, runs_root, sheet_path)

    # Run again with SPARSE each deck that KLU failed, as the bench runner does
    reruns = []
    for parameter in sheet["parameters"]:
        stem = pathlib.Path(sheet["parameters"][parameter]["tool"]["ngspice"]["template"]).stem
        for parts, conditions in plan(sheet, parameter):
            folder = run_dir / "parameters" / parameter / pathlib.Path(*parts)
            deck = f"{stem}.spice"
            if (folder / deck).is_file() and run_problem(folder, stem, conditions["N"], variables(sheet, parameter)) and klu(folder / deck):
                progress(f"{parameter} at {conditions['corner']} failed under KLU; running it again with SPARSE")
                rerun_sparse(folder, deck)
                reruns.append(str(folder.relative_to(run_dir)))
    record.update(run_dir=str(run_dir), reruns=reruns, seconds=round(time.time() - started), finished=now())
    (out / "run.json").write_text(json.dumps(record, indent=2) + "\n")
    progress(f"{path} took {record['seconds']} s; the runs are in {run_dir}")
    collect(sheet, run_dir)
    return record


def strip_comments(text):
    return [line for line in text.splitlines() if line.strip() and not line.startswith("*")]


# Reading the results

def variables(sheet, parameter):
    return list(sheet["parameters"][parameter]["tool"]["ngspice"]["variables"])


def read_data(path, names):
    """The figures of one .data file, in SI units, by variable name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"no result file {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 1:
        raise DatasheetError(f"{path} holds {len(lines)} lines, not one line of {len(names)} figures")
    words = lines[0].split()
    if len(words) != len(names):
        raise DatasheetError(f"{path} holds {len(words)} figures, not {len(names)} ({' '.join(names)})")
    values = {}
    for name, word in zip(names, words):
        try:
            values[name] = float(word)
        except ValueError:
            raise DatasheetError(f"{path}: {name} is {word!r}, not a number") from None
        if not math.isfinite(values[name]):
            raise DatasheetError(f"{path}: {name} is {word}")
    return values


def run_problem(folder, stem, index, names):
    """Why a run folder holds no good result, or None."""
    output = ""
    for name in ("ngspice_stdout.out", "ngspice_stderr.out"):
        if (folder / name).is_file():
            output += (folder / name).read_text()
    if not output:
        return f"ngspice left no output in {folder}"
    errors = [line.strip() for line in output.splitlines() if bench.ERROR.search(line)]
    if errors:
        return f"ngspice reported an error in {folder}: {'; '.join(errors[:3])}"
    try:
        read_data(folder / f"{stem}_{index}.data", names)
    except DatasheetError as error:
        return str(error)
    return None


def collect(sheet, run_dir):
    """Every simulated figure in its row's unit, as {parameter: {corner: {variable: value or [samples]}}},
    with each run's folder, refusing a run that is missing, failed or garbled."""
    yaml = yaml_module()
    run_dir = pathlib.Path(run_dir)
    results, folders, problems = {}, {}, []
    for parameter, body in sheet["parameters"].items():
        tool = body["tool"]["ngspice"]
        stem = pathlib.Path(tool["template"]).stem
        names = variables(sheet, parameter)
        units = {}
        for name in names:
            entry = body["spec"].get(name) or next(entry for entry in body["spec"].values() if entry.get("samples"))
            units[name] = UNIT_SCALE[str(entry.get("unit", ""))]
        for parts, conditions in plan(sheet, parameter):
            folder = run_dir / "parameters" / parameter / pathlib.Path(*parts)
            where = f"{parameter} at {conditions['corner']}" + (f" seed {conditions['seed']}" if "seed" in conditions else "")
            stated = folder / "conditions.yaml"
            if not stated.is_file():
                problems.append(f"{where}: no run folder {folder}")
                continue
            written = yaml.safe_load(stated.read_text()) or {}
            if str(written.get("corner")) != conditions["corner"] or ("seed" in conditions and str(written.get("seed")) != str(conditions["seed"])):
                problems.append(f"{where}: {stated} names corner {written.get('corner')} seed {written.get('seed')}")
                continue
            problem = run_problem(folder, stem, conditions["N"], names)
            if problem:
                problems.append(f"{where}: {problem}")
                continue
            values = {name: value / units[name] for name, value in read_data(folder / f"{stem}_{conditions['N']}.data", names).items()}
            slot = results.setdefault(parameter, {})
            if "seed" in conditions:
                samples = slot.setdefault(conditions["corner"], {})
                for name, value in values.items():
                    samples.setdefault(name, []).append(value)
            else:
                slot[conditions["corner"]] = values
                folders.setdefault(parameter, {})[conditions["corner"]] = folder
    if problems:
        raise DatasheetError(f"{len(problems)} runs gave no figures:\n  " + "\n  ".join(problems))
    return results, folders


def values_from_logs(run, limits=LIMITS):
    """Each row's figure at each place from the bench logs of a 'signoff sim' run, which writes no
    values.csv: the figure each bench printed under the row's name at each corner, and the sigma of
    a sampled row's samples."""
    spec = tomllib.loads(pathlib.Path(limits).read_text())
    values = {}
    for row in spec.get("spec", []):
        bench_name, quantity = row["figure"].split(".", 1)
        folder = pathlib.Path(run) / "spec" / bench_name
        if not folder.is_dir():
            continue
        found = {}
        for log in sorted(folder.glob("*/command.log")):
            figures = dict(bench.FIGURE.findall(log.read_text()))
            if quantity not in figures:
                raise DatasheetError(f"{log} prints no {quantity}")
            found[log.parent.name] = float(figures[quantity])
        if row.get("samples"):
            samples = [value for place, value in found.items() if "_sample_" in place]
            if len(samples) != row["samples"]:
                raise DatasheetError(f"{folder} holds {len(samples)} samples of {row['name']}, not {row['samples']}")
            corner = next(iter(found)).split("_sample_")[0]
            values[row["name"]] = {f"{corner}, sigma of {len(samples)} samples": statistics.stdev(samples)}
        elif found:
            values[row["name"]] = found
    if not values:
        raise DatasheetError(f"{run} holds no bench log")
    return values


def read_values(path):
    """The sign-off run's figure of each row at each place, and the netlist that it ran on. A
    'signoff sim' run on the schematic has no values.csv, so its bench logs give the figures."""
    path = pathlib.Path(path)
    if not path.is_file() and (path.parent / "table.md").is_file():
        return values_from_logs(path.parent.parent), {"schematic"}
    if not path.is_file():
        raise DatasheetError(f"no values at {path}; run 'signoff run signoff/ota.toml' first")
    values, netlists = {}, set()
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path} has no row, where and value columns")
        for number, record in enumerate(reader, start=2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path} line {number}: {record['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path} line {number}: {record['value']} is not finite")
            values.setdefault(record["row"], {})[record["where"]] = value
            if record.get("netlist"):
                netlists.add(record["netlist"])
    return values, netlists


def card_figure(run, name, corner, quantity):
    """A figure that the sign-off run printed for R1 at the card's coefficient."""
    log = pathlib.Path(run) / "spec" / name / corner / "command.log"
    if not log.is_file():
        raise DatasheetError(f"no {log}; the sign-off run has no {name} bench at {corner}")
    figures = dict(bench.FIGURE.findall(log.read_text()))
    if f"{quantity}_card" not in figures:
        raise DatasheetError(f"{log} has no {quantity}_card")
    return float(figures[f"{quantity}_card"])


def where(row, corner):
    return f"{corner}, sigma of {row.samples} samples" if row.samples else corner


def worst(row, values):
    """The corner whose figure lies nearest the row's limits, by the bench runner's margin, and its figure.

    A row with no limits has no worst corner."""
    if not values or not (math.isfinite(row.low) or math.isfinite(row.high)):
        return None
    corner = min(values, key=lambda name: bench.margin(values[name], (row.low, row.high)))
    return corner, values[corner]


def figures(sheet, results, run, corners):
    """Each row's figure at each corner that judges it, with the R1 case that gives it and where it comes from."""
    options, _ = bench_options()
    bounds = bench.limits(LIMITS)
    signoff_values, _ = read_values(pathlib.Path(run) / "spec" / "values.csv")
    table = {}
    for row in rows(sheet):
        judged = [corner for corner in corners if row.corners is None or corner in row.corners]
        entry = {"values": {}, "case": {}, "simulated": {}}
        if not row.simulated:
            found = signoff_values.get(row.name, {})
            if row.bench == "layout":
                if len(found) > 1:
                    raise DatasheetError(f"the sign-off run has {len(found)} values of {row.name}, a layout figure")
                entry["values"] = {"layout": value for value in found.values()}
                entry["case"] = {"layout": "layout"}
            else:
                for corner in judged:
                    if corner not in found:
                        raise DatasheetError(f"the sign-off run has no {row.name} at {corner}")
                    entry["values"][corner] = found[corner]
                    entry["case"][corner] = "sign-off"
            entry["source"] = "sign-off"
        elif row.samples:
            for corner, samples in results[row.bench].items():
                numbers = next(iter(samples.values()))
                if len(numbers) != row.samples:
                    raise DatasheetError(f"{row.name} has {len(numbers)} samples at {corner}, not {row.samples}")
                entry["values"][corner] = statistics.stdev(numbers)
                entry["case"][corner] = f"sigma of {len(numbers)} samples"
                entry["simulated"][corner] = entry["values"][corner]
            entry["source"] = "simulated"
        else:
            for corner in judged:
                simulated = results[row.bench][corner][row.name]
                entry["simulated"][corner] = simulated
                if "card" in options[row.bench]["cases"]:
                    card = card_figure(run, row.bench, corner, row.quantity)
                    chosen = bench.worse(row.quantity, {"sim": simulated, "card": card}, bounds)
                    entry["values"][corner] = chosen
                    entry["case"][corner] = "card (sign-off)" if chosen == card and card != simulated else "as simulated"
                else:
                    entry["values"][corner] = simulated
                    entry["case"][corner] = "as simulated"
            entry["source"] = "simulated"
        entry["worst"] = worst(row, entry["values"])
        entry["missed"] = [corner for corner, value in entry["values"].items() if row.missed(value)]
        table[row.name] = entry
    return table


def simulated_figure(saved, name, corner):
    """A row's datasheet figure at a corner from a written datasheet's figures.json, refusing one that
    the sign-off run's card case gives, since comparing that with the sign-off run proves nothing."""
    entry = saved["rows"].get(name)
    if entry is None or corner not in entry["values"]:
        raise DatasheetError(f"the datasheet has no {name} at {corner}")
    if entry.get("source") != "simulated":
        raise DatasheetError(f"{name} is taken from the sign-off run, not simulated for the datasheet")
    if entry["case"][corner].startswith("card"):
        raise DatasheetError(f"R1 at the card coefficient gives {name} at {corner}, a figure of the sign-off run itself")
    return entry["values"][corner]


def compare(row, corner, value, values_path, tolerance):
    """The sign-off run's figure of a row at a corner, refusing one that differs from value by more than
    tolerance, a fraction of the sign-off figure."""
    found, _ = read_values(values_path)
    place = where(row, corner)
    if place not in found.get(row.name, {}):
        raise DatasheetError(f"{values_path} has no {row.name} at {place!r}")
    reference = found[row.name][place]
    difference = abs(value - reference)
    if difference > tolerance * max(abs(reference), 1e-30):
        raise DatasheetError(f"{row.name} at {place}: the datasheet reads {value:.6g} and the sign-off run "
                             f"{reference:.6g}, {difference / max(abs(reference), 1e-30):.2%} apart, over {tolerance:.2%}")
    return reference


# Plots

def read_waveform(path):
    """The columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"no waveform {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise DatasheetError(f"{path} holds {max(len(lines) - 1, 0)} points, too few to plot")
    names, columns = lines[0], [[] for _ in lines[0]]
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise DatasheetError(f"{path} line {number} has {len(words)} columns, not {len(names)}")
        try:
            for column, word in zip(columns, words):
                column.append(float(word))
        except ValueError:
            raise DatasheetError(f"{path} line {number} is not numbers") from None
    return dict(zip(names, columns))


def plot_loop(waveforms, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    figure, (magnitude, phase) = pyplot.subplots(2, 1, sharex=True, figsize=(7, 6))
    for label, data in waveforms.items():
        magnitude.semilogx(data["frequency"], data["tdb"], label=label)
        phase.semilogx(data["frequency"], data["tph"], label=label)
    magnitude.axhline(0, color="grey", linewidth=0.8)
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("loop phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axes in (magnitude, phase):
        axes.grid(True, which="both", linewidth=0.3)
        axes.legend()
    figure.suptitle("Loop gain in unity feedback, CL = 2 pF")
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    pyplot.close(figure)


def plot_noise(waveforms, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    figure, axes = pyplot.subplots(figsize=(7, 4.5))
    for label, data in waveforms.items():
        axes.loglog(data["frequency"], [value * 1e9 for value in data["inoise_spectrum"]], label=label)
    axes.set_xlim(10, 1e6)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise density (nV/rtHz)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend()
    axes.set_title("Input-referred noise density")
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    pyplot.close(figure)


def plot_startup(waveforms, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    figure, (current, output) = pyplot.subplots(2, 1, sharex=True, figsize=(7, 6))
    for label, data in waveforms.items():
        milliseconds = [value * 1e3 for value in data["time"]]
        current.plot(milliseconds, [value * 1e9 for value in data["iref_t"]], label=label)
        output.plot(milliseconds, data["v(out)"], label=label)
    current.set_ylabel("reference current (nA)")
    output.set_ylabel("v(out) (V)")
    output.set_xlabel("time (ms)")
    for axes in (current, output):
        axes.grid(True, linewidth=0.3)
        axes.legend()
    figure.suptitle("Start-up: supply ramp from zero over 1 ms, every node at zero")
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    pyplot.close(figure)


def plot_corner(row, values):
    """The corner to plot beside tt: the start-up ratio furthest from 1, else the figure nearest its limit."""
    if row.name == "startup":
        return max(values, key=lambda corner: abs(values[corner] - 1))
    return worst(row, values)[0]


PLOTS = {"loop": plot_loop, "noise": plot_noise, "startup": plot_startup}
REQUIRED_COLUMNS = {"loop": ("frequency", "tdb", "tph"), "noise": ("frequency", "inoise_spectrum"),
                    "startup": ("time", "iref_t", "v(out)")}


def plots(sheet, results, folders, out):
    """One PNG for each waveform, at tt and at the corner whose figure is worst."""
    drawn = {}
    by_name = {row.name: row for row in rows(sheet)}
    for parameter, (filename, row_name, extreme) in WAVEFORMS.items():
        row = by_name[row_name]
        chosen = plot_corner(row, {corner: values[row_name] for corner, values in results[parameter].items()})
        corners = ["tt"] + ([chosen] if chosen != "tt" else [])
        waveforms = {}
        for corner in corners:
            data = read_waveform(folders[parameter][corner] / filename)
            missing = [name for name in REQUIRED_COLUMNS[parameter] if name not in data]
            if missing:
                raise DatasheetError(f"{folders[parameter][corner] / filename} has no {', '.join(missing)}")
            waveforms[corner if corner == "tt" else f"{corner} ({extreme})"] = data
        path = pathlib.Path(out) / f"ota_datasheet_{parameter}.png"
        PLOTS[parameter](waveforms, path)
        drawn[parameter] = {"file": path.name, "corners": corners, "row": row_name}
        progress(f"drew {path.name} at {' and '.join(corners)}")
    return drawn


# The datasheet

def number(value, row):
    # A ratio held in a narrow window needs more digits to show where it lies in it
    return f"{value:.6g}" if math.isfinite(row.low) and math.isfinite(row.high) else f"{value:.4g}"


def cell(text):
    return str(text).replace("|", "\\|")


def markdown(sheet, table, record, drawn, netlists):
    corners = corner_names(sheet)
    cases = sheet["corners"]
    lines = ["<!-- Written by 'make datasheet' from cace/ota.yaml; edit inclay/datasheet.py, not this file. -->", "",
             "# CTIA amplifier datasheet", "",
             "The amplifier `ota` is a two-stage Miller OTA with a pfet input pair, an nfet mirror load and an nfet "
             "common-source second stage, biased from its own K = 4 beta-multiplier reference with a start-up circuit. "
             "Every biased device runs in weak inversion at tt. You use it as the amplifier of a capacitive "
             "transimpedance integrator, with your own feedback capacitor and reset switch outside the cell. "
             "The figures below hold for a 2 pF load and an input common mode of 0.3 V.", "",
             "## Pins", "", "| Pin | Type | Direction | Use |", "| --- | --- | --- | --- |"]
    for name, pin in sheet["pins"].items():
        lines.append(f"| `{name}` | {pin.get('type', '')} | {pin.get('direction', '')} | {pin.get('description', '')} |")
    lines += ["", "## Corners", "", "| Corner | Process | VDD (V) | Temperature (C) | Resistors | Capacitors |",
              "| --- | --- | --- | --- | --- | --- |"]
    for corner in corners:
        case = cases[corner]
        lines.append(f"| {corner} | {case['process']} | {case['vdd']:g} | {case['temperature']:g} | {case['resistors']} | {case['capacitors']} |")
    lines += ["", "## Results", "",
              "Every figure at a corner is the worse of two cases, as in sign-off. In the first, R1 is simulated as "
              f"ngspice applies the kit's model, and {record['path']} ran these simulations for this datasheet. In the second, "
              "R1's body follows the card's temperature coefficient, and the figure is taken from the sign-off run. "
              "The Case column names the case that gives the worst figure. A stretch row is measured and gates nothing.", "",
              "| Row | Limit | tt | Worst | At | Case | Result |", "| --- | --- | --- | --- | --- | --- | --- |"]
    by_name = {row.name: row for row in rows(sheet)}
    for name, entry in table.items():
        row = by_name[name]
        label = row.display + (" (stretch)" if row.stretch and "(stretch)" not in row.display else "")
        values = entry["values"]
        if not values:
            lines.append(f"| {cell(label)} | {cell(row.limit_text())} | no value in this run | | | | not judged |")
            continue
        at_tt = values.get("tt", values.get("layout"))
        tt_text = number(at_tt, row) if at_tt is not None else "not judged"
        if entry["worst"] is None:
            low, high = min(values.values()), max(values.values())
            worst_text, at, binds = f"{number(low, row)} to {number(high, row)}", "all corners", ""
        else:
            at, value = entry["worst"]
            worst_text, binds = number(value, row), entry["case"][at]
            if row.samples:
                at = f"{at}, {row.samples} samples"
        result = "no limit" if entry["worst"] is None else ("missed" if entry["missed"] else "pass")
        if row.stretch and entry["worst"] is not None:
            result += " (stretch)"
        if entry["missed"]:
            result = f"**{result}**"
        lines.append(f"| {cell(label)} | {cell(row.limit_text())} | {tt_text} | {worst_text} | {at} | {binds} | {result} |")
    lines += ["", "The least gm/ID and |VDS|/UT come from the op bench's device table, which the bench runner reads in "
              "Python, and the width from the block's layout, so these three rows are the sign-off run's figures.", ""]
    titles = {"loop": ("Loop gain", "The loop gain is measured by a probe at the output in unity feedback."),
              "noise": ("Input noise", "The input-referred noise density is simulated from 10 Hz to 1 MHz."),
              "startup": ("Start-up", "The supply ramps from zero over 1 ms with every node at zero, and the reference current "
                          "must settle at its operating point.")}
    for parameter, drawing in drawn.items():
        title, words = titles[parameter]
        extreme = "the " + WAVEFORMS[parameter][2]
        worst_corner = [corner for corner in drawing["corners"] if corner != "tt"]
        place = (f" It is drawn at tt and at {worst_corner[0]}, the corner of {extreme} with R1 as simulated."
                 if worst_corner else f" It is drawn at tt, which is also the corner of {extreme} with R1 as simulated.")
        lines += [f"## {title}", "", words + place, "", f"![{title}]({drawing['file']})", ""]
    netlist_kind = " and ".join(sorted({"layout": "extracted"}.get(name, name) for name in netlists)) or "unknown"
    differ = [name for name, state in record["decks"].items() if state == "differs"]
    unkept = [name for name, state in record["decks"].items() if state not in ("same", "differs")]
    lines += ["## How this datasheet was made", "",
              f"{record['path']} simulated {record['netlist']} on {record['started']}, with `{record['command']}`"
              + (f" (`{record['cace_command']}`)" if record.get("cace_command") else "") + f", in {record['seconds']} s. "
              f"The corner headers, the figures at R1's card coefficient, the least gm/ID and |VDS|/UT and the width "
              f"come from the sign-off run in `{record['signoff_run']}`, whose values are for the {netlist_kind} netlist.", ""]
    expected = {"schematic": "schematic", "rcx": "layout"}[record["source"]]
    if netlists != {expected}:
        lines += [f"Note that this datasheet simulated {record['netlist']}, but the sign-off run's figures are for the "
                  f"{netlist_kind} netlist, so the figures taken from it belong to another netlist.", ""]
    if differ:
        lines += [f"The bench decks of {', '.join(differ)} differ from those that the sign-off run simulated, "
                  "so their figures can differ from the sign-off run's.", ""]
    if unkept:
        lines += [f"The sign-off run kept no deck of {', '.join(unkept)} to compare with.", ""]
    if not differ and not unkept:
        lines += ["Every bench deck is the one that the sign-off run simulated.", ""]
    if record.get("reruns"):
        lines += [f"KLU found no operating point in {len(record['reruns'])} runs, which ran again with SPARSE "
                  f"as the bench runner does: {', '.join(record['reruns'])}.", ""]
    return "\n".join(lines)


def write(record_path=OUT / "run.json", out=OUT, sheet_path=DATASHEET):
    record_path = pathlib.Path(record_path)
    if not record_path.is_file():
        raise DatasheetError(f"no record of a run at {record_path}; run 'python3 -m inclay.datasheet run' first")
    record = json.loads(record_path.read_text())
    for key in ("path", "source", "run_dir", "signoff_run", "started", "command"):
        if key not in record:
            raise DatasheetError(f"{record_path} has no {key}")
    sheet = check(sheet_path)
    results, folders = collect(sheet, record["run_dir"])
    table = figures(sheet, results, record["signoff_run"], corner_names(sheet))
    _, netlists = read_values(pathlib.Path(record["signoff_run"]) / "spec" / "values.csv")
    out = pathlib.Path(out)
    out.mkdir(parents=True, exist_ok=True)
    drawn = plots(sheet, results, folders, out)
    (out / "ota_datasheet.md").write_text(markdown(sheet, table, record, drawn, netlists))
    (out / "figures.json").write_text(json.dumps({"record": record, "rows": table}, indent=2) + "\n")
    missed = [name for name, entry in table.items() if entry["missed"]]
    progress(f"wrote {out / 'ota_datasheet.md'}" + (f"; missed: {', '.join(missed)}" if missed else "; every row holds"))
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description="The amplifier's CACE datasheet")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("check", help="hold cace/ota.yaml to the specification and the symbol")
    preparing = commands.add_parser("prepare", help="write the headers, netlist and bench bodies under build/cace")
    preparing.add_argument("--source", choices=SOURCES, required=True)
    preparing.add_argument("--run", default=str(SIGNOFF_RUN), help="the sign-off run to take headers and figures from")
    running = commands.add_parser("run", help="simulate every parameter with CACE, or in batch ngspice without it")
    running.add_argument("--source", choices=SOURCES, required=True)
    running.add_argument("--jobs", type=int, default=2)
    running.add_argument("--batch", action="store_true", help="run the decks in batch ngspice even where CACE is installed")
    running.add_argument("--out", default=str(OUT))
    writing = commands.add_parser("write", help="write the datasheet and its plots")
    writing.add_argument("--out", default=str(OUT))
    comparing = commands.add_parser("compare", help="hold a datasheet figure to the sign-off run's")
    comparing.add_argument("row")
    comparing.add_argument("--corner", default="tt")
    comparing.add_argument("--tolerance", type=float, default=1e-3, help="fraction of the sign-off figure (default 0.001)")
    comparing.add_argument("--out", default=str(OUT))
    options = parser.parse_args(argv)
    try:
        if options.command == "check":
            check()
            progress("cace/ota.yaml matches the specification and the symbol")
        elif options.command == "prepare":
            prepare(options.source, options.run)
        elif options.command == "run":
            if options.jobs < 1:
                raise DatasheetError("--jobs must be at least 1")
            run(options.source, options.jobs, options.batch, pathlib.Path(options.out),
                argv=argv if argv is not None else sys.argv[1:])
        elif options.command == "write":
            write(pathlib.Path(options.out) / "run.json", pathlib.Path(options.out))
        else:
            saved = pathlib.Path(options.out) / "figures.json"
            if not saved.is_file():
                raise DatasheetError(f"no {saved}; run 'python3 -m inclay.datasheet write' first")
            data = json.loads(saved.read_text())
            rows_by_name = {row.name: row for row in rows(read_datasheet())}
            if options.row not in rows_by_name:
                raise DatasheetError(f"no row {options.row} in the datasheet")
            value = simulated_figure(data, options.row, options.corner)
            values_path = pathlib.Path(data["record"]["signoff_run"]) / "spec" / "values.csv"
            reference = compare(rows_by_name[options.row], options.corner, value, values_path, options.tolerance)
            progress(f"{options.row} at {options.corner}: datasheet {value:.6g}, sign-off {reference:.6g}, "
                     f"within {options.tolerance:.2%}")
    except (DatasheetError, bench.BenchError, spice.NetlistError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
