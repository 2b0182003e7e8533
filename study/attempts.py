# Design attempts of the CTIA amplifier
import argparse
import json
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "build" / "xschem" / "ota.spice"
PAIR_GDS = "build/gds/ota_input_pair.gds"
ROWS = [("supply_current", "uA", "{:.2f}"), ("gain", "dB", "{:.1f}"), ("ugf", "kHz", "{:.0f}"),
        ("phase_margin", "deg", "{:.1f}"), ("noise", "nV/rtHz", "{:.1f}"), ("weak_inversion", "S/A", "{:.2f}"),
        ("saturation", "UT", "{:.1f}")]

# The review's replica-bias point of the bias-window survey, in the schematic's devices
REVIEW_POINT = [("units", "XM7", 8), ("units", "XM5", 5), ("size", "XM3", dict(W=20, L=10, nf=1)),
                ("size", "XM4", dict(W=20, L=10, nf=1)), ("size", "XM6", dict(W=40, L=1, nf=4)),
                ("size", "XM6R", dict(W=5, L=1, nf=1)), ("size", "XM10", dict(W=7.5, L=1, nf=1)),
                ("units", "XCc", 1), ("size", "XCc1", dict(W=29.15, L=29.15)),
                ("size", "XR1a", dict(L=27)), ("size", "XR1b", dict(L=518))]

# More second-stage current and Cc: M7 ten units, M6 and M10 kept at M6R's density and Rz gm6 near 6
MORE_CURRENT = [("units", "XM7", 10), ("units", "XM5", 5), ("size", "XM3", dict(W=20, L=10, nf=1)),
                ("size", "XM4", dict(W=20, L=10, nf=1)), ("size", "XM6", dict(W=50, L=1, nf=5)),
                ("size", "XM6R", dict(W=5, L=1, nf=1)), ("size", "XM10", dict(W=7.8, L=1, nf=1)),
                ("size", "XCc1", dict(W=17, L=17)), ("size", "XCc2", dict(W=17, L=17)),
                ("size", "XCc3", dict(W=17, L=17)), ("size", "XCc4", dict(W=17, L=17)),
                ("size", "XR1a", dict(L=27)), ("size", "XR1b", dict(L=518))]

ATTEMPTS = [
    ("review_point", "the review's point: pair 500/1, load 20/10, M5 5 and M7 8 units, Cc 1.7 pF, M10 7.5/1, R1 27/518",
     REVIEW_POINT),
    ("more_current", "M7 10 units with M6 50/1, Cc 2.3 pF, M10 7.8/1 for Rz gm6 near 6", MORE_CURRENT),
    ("zero_at_output_pole", "the same with M10 3.25/1, which puts Rz gm6 near 2.5 and the zero near the output pole",
     [*MORE_CURRENT, ("size", "XM10", dict(W=3.25, L=1, nf=1))]),
    ("short_r1", "the chosen design with R1 27/518 as in the review", [("size", "XR1a", dict(L=27)), ("size", "XR1b", dict(L=518))]),
    ("larger_load", "the chosen design with a 40/18 load for the 100 nV/rtHz stretch row",
     [("size", "XM3", dict(W=40, L=18, nf=2)), ("size", "XM4", dict(W=40, L=18, nf=2))]),
    ("chosen", "the chosen design as drawn", []),
]


class StudyError(RuntimeError):
    pass


def logical_lines(text):
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def apply(text, edits):
    """The schematic netlist with each edit made: size an instance, or keep or repeat a unit group."""
    lines = logical_lines(text)
    for kind, name, value in edits:
        if kind == "size":
            found = [index for index, line in enumerate(lines) if line.split()[:1] == [name]]
            if len(found) != 1:
                raise StudyError(f"no single instance {name} in the schematic")
            line = lines[found[0]]
            for key, number in value.items():
                line, count = re.subn(rf"(?<=\s){key}=\S+", f"{key}={number}", line)
                if count != 1:
                    raise StudyError(f"{name} has no single {key}=")
            lines[found[0]] = line
        elif kind == "units":
            group = [index for index, line in enumerate(lines)
                     if re.fullmatch(rf"{name}([a-z]|\d+)", line.split()[0] if line.split() else "")]
            if not group:
                raise StudyError(f"no unit group {name} in the schematic")
            template = lines[group[0]]
            digits = template.split()[0][len(name):].isdigit()
            units = [lines[index] for index in group][:value]
            while len(units) < value:
                suffix = str(len(units) + 1) if digits else chr(ord("a") + len(units))
                units.append(re.sub(rf"^{name}([a-z]|\d+)", f"{name}{suffix}", template))
            lines = lines[:group[0]] + units + [line for index, line in enumerate(lines) if index > group[0] and index not in group]
        else:
            raise StudyError(f"unknown edit {kind}")
    return "\n".join(lines) + "\n"


def run(name, edits, folder, extracted):
    netlist = folder / f"{name}.spice"
    netlist.write_text(apply(SCHEMATIC.read_text(), edits))
    out = folder / (name if extracted else f"{name}_schematic")
    command = ["signoff", "run", "signoff/ota.toml", "--only", "spec", "--out", str(out),
               "-D", f"schematic={netlist.relative_to(ROOT)}"]
    if extracted:
        command += ["-D", f"pair_layout={PAIR_GDS}"]
    print(f"study: {' '.join(command)}", file=sys.stderr, flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    report = out / "report.json"
    if not report.is_file():
        raise StudyError(f"signoff wrote no report for {name}: {done.stdout[-400:]}")
    items = {item["name"]: item for item in json.loads(report.read_text())["checks"]["spec"]["items"]}
    figures = {}
    for row, _, _ in ROWS:
        item = items.get(f"{row}/schematic")
        match = re.match(rf"(\S+) \S* ?\(.*?\) at (\w+)", item["text"]) if item else None
        if not match:
            raise StudyError(f"{name}: no figure for {row} in {report}")
        figures[row] = (float(match.group(1)), match.group(2), item["status"] == "pass")
    return figures


def table(results, command):
    head = ["attempt", *(f"{row} ({unit})" for row, unit, _ in ROWS)]
    lines = [f".. Generated by '{command}'; edit study/attempts.py, not this file.", "", ".. list-table::", "   :header-rows: 1", "", *["   " + ("* - " if index == 0 else "  - ") + text for index, text in enumerate(head)]]
    for description, figures in results:
        cells = [description]
        for row, _, form in ROWS:
            value, corner, met = figures[row]
            cells.append(f"{form.format(value)} ({corner})" + ("" if met else ", missed"))
        lines += ["   " + ("* - " if index == 0 else "  - ") + text for index, text in enumerate(cells)]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the amplifier's design attempts through signoff and print their table")
    parser.add_argument("--out", default=str(ROOT / "build" / "study"))
    parser.add_argument("--schematic-pair", action="store_true", help="keep the pair's schematic instead of its extracted netlist")
    parser.add_argument("names", nargs="*", help="attempts to run (default: all)")
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if not SCHEMATIC.is_file():
        print(f"study: {SCHEMATIC} is missing; run 'make'", file=sys.stderr)
        return 1
    chosen = [attempt for attempt in ATTEMPTS if not args.names or attempt[0] in args.names]
    try:
        results = [(description, run(name, edits, folder, not args.schematic_pair)) for name, description, edits in chosen]
    except StudyError as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    print(table(results, " ".join(["python3 -m study.attempts", *(argv if argv is not None else sys.argv[1:])])), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
