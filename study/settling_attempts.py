# Attempts at removing the amplifier's settling tail, each on the schematic at every corner in
# both R1 cases. Each attempt is a set of size changes to the library's cells, and the cascode
# attempts add devices to the amplifier's netlist, which no cell draws yet. Every attempt runs in
# its own copy of the project, since the cells are built from inclay/library.py.
import argparse
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ["op", "loop", "settling", "noise", "cmrr", "psrr"]
ROWS = ["supply_current", "gain", "ugf", "phase_margin", "noise", "weak_inversion", "saturation", "cmrr", "settling"]

# The bias mirror's units, the tail's share, M9 and the beta-multiplier core, as drawn
BIAS = 'ratioed_mirror("ota_bias_mirror", "sky130_fd_pr__pfet_01v8", w=100, l=1, nf=2,\n                          reference=2, outputs=[("tail", 12),'
M9 = "w10=9, l10=1, w9=10, l9=1)"
CORE = 'beta_core("ota_beta_core", w=20, l=2, units=4)'


def sizes(w=100, l=1, tail=12, w9=10, core=(20, 2)):
    """Edits of inclay/library.py: the bias mirror's unit and tail count, M9's width and the core's unit."""
    return [(BIAS, BIAS.replace("w=100, l=1", f"w={w:g}, l={l:g}").replace('("tail", 12)', f'("tail", {tail})')),
            (M9, M9.replace("w9=10", f"w9={w9:g}")),
            (CORE, CORE.replace("w=20, l=2", f"w={core[0]:g}, l={core[1]:g}"))]


# Cascodes between the bias mirror's tail and output units and their nets, with their gate pc a
# resistor's drop below a pfet diode of two units, fed by a copy of M11
CASCODE = """xbias pb tailc outc n1 g9 vdd vss ota_bias_mirror
xmct tail pc tailc vdd sky130_fd_pr__pfet_01v8 w={tail_w} l=1 nf=8
xmco out pc outc vdd sky130_fd_pr__pfet_01v8 w=900 l=1 nf=8
xm46 pd pd vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=1 nf=4
xrc pd pc vss sky130_fd_pr__res_xhigh_po_0p69 l=345
xm47 pc n1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=1"""

# The cascodes as drawn in the end: 50/0.5 units, M46 four of them, so that each cascode runs at
# M46's density; M47 two units of the core's 20/2 (2 Iref) and Rc 165 um, so that the mirror
# units keep Rc 2 Iref (about 0.18 V at tt) across them
def cascode_units(tail):
    unit = "sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=2"
    return "\n".join(["xbias pb tailc outc n1 g9 vdd vss ota_bias_mirror"]
                     + [f"xmct{index} tail pc tailc vdd {unit}" for index in range(tail)]
                     + [f"xmco{index} out pc outc vdd {unit}" for index in range(18)]
                     + [f"xm46_{index} pc pc pr vdd {unit}" for index in range(4)]
                     + ["xrc vdd pr vss sky130_fd_pr__res_xhigh_po_0p69 l=165"]
                     + [f"xm47_{index} pc n1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=1" for index in range(2)])


ATTEMPTS = {
    "drawn": ("the design as drawn", sizes(), None),
    "bias_w8": ("bias mirror units 12.5/1 (W/8)", sizes(w=12.5), None),
    "bias_w8_tail14_m9_13": ("bias units 12.5/1, tail 14 units, M9 13/1", sizes(w=12.5, tail=14, w9=13), None),
    "bias_w8_tail16_m9_20": ("bias units 12.5/1, tail 16 units, M9 20/1", sizes(w=12.5, tail=16, w9=20), None),
    "short_units": ("bias units 25/0.5, core 10/1, tail 16 units, M9 16/1", sizes(w=25, l=0.5, tail=16, w9=16, core=(10, 1)), None),
    "cascode_tail14": ("cascodes on the tail (700/1) and output (900/1) units, tail 14 units, M9 13/1",
                       sizes(tail=14, w9=13), CASCODE.format(tail_w=700)),
    "cascode_tail16": ("cascodes on the tail (800/1) and output (900/1) units, tail 16 units, M9 16/1",
                       sizes(tail=16, w9=16), CASCODE.format(tail_w=800)),
    **{f"cascode_units_tail{tail}_m9_{w9}": (f"cascodes of 50/0.5 units, Rc 165 um at 2 Iref, tail {tail} units, M9 {w9}/1",
                                              sizes(tail=tail, w9=w9), cascode_units(tail))
       for tail, w9 in ((12, 10), (12, 12), (14, 10), (14, 11), (14, 13), (16, 12), (16, 16))},
}


class StudyError(RuntimeError):
    pass


def copy_project(folder):
    """A copy of the project's sources, without its build or the study's own folders."""
    if folder.exists():
        shutil.rmtree(folder)
    listed = subprocess.run(["git", "ls-files", "-co", "--exclude-standard"], cwd=ROOT, capture_output=True, text=True)
    if listed.returncode:
        raise StudyError(f"git ls-files failed: {listed.stderr.strip()}")
    for name in listed.stdout.splitlines():
        source = ROOT / name
        if source.is_file():
            target = folder / name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target)
    venv = ROOT / ".venv"
    if venv.is_dir():
        (folder / ".venv").symlink_to(venv)


def call(command, folder, log):
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / log).write_text(done.stdout + done.stderr)
    return done


def attempt(name, folder):
    _, edits, cascode = ATTEMPTS[name]
    copy_project(folder)
    library = folder / "inclay" / "library.py"
    text = library.read_text()
    for old, new in edits:
        if text.count(old) != 1:
            raise StudyError(f"{name}: inclay/library.py has no single {old!r}")
        text = text.replace(old, new)
    library.write_text(text)
    if call(["make", "-o", ".venv/.installed", "layout", "netlists"], folder, "make.log").returncode:
        raise StudyError(f"{name}: make layout netlists failed, see {folder / 'make.log'}")
    schematic = "build/xschem/ota.spice"
    if cascode:
        netlist = (folder / schematic).read_text()
        line = "xbias pb tail out n1 g9 vdd vss ota_bias_mirror"
        if netlist.count(line) != 1:
            raise StudyError(f"{name}: the amplifier's netlist has no single '{line}'")
        schematic = "build/study/cascode.spice"
        (folder / schematic).parent.mkdir(parents=True, exist_ok=True)
        (folder / schematic).write_text(netlist.replace(line, cascode))

    # The op bench holds the dummies to the drawn count, which the bias mirror's grid changes
    config = folder / "signoff" / "ota.toml"
    base = ["signoff", "sim", "signoff/ota.toml", "--schematic", "-D", f"schematic={schematic}"]
    call([*base, "op", "--corner", "tt", "--out", "build/study/dummies"], folder, "dummies.log")
    log = folder / "build" / "study" / "dummies" / "spec" / "op" / "tt" / "command.log"
    found = re.search(r"(\d+) dummy fingers where the design has", log.read_text()) if log.is_file() else None
    if found:
        config.write_text(re.sub(r"--dummies \d+", f"--dummies {found[1]}", config.read_text()))
    done = call([*base, *BENCHES, "--out", "build/study/attempt"], folder, "signoff.log")
    rows = {}
    for row in ROWS:
        match = re.search(rf"(?m)^row {row}, (met|missed) on the schematic: (\S+) .*? at (\w+)", done.stdout)
        if not match:
            raise StudyError(f"{name}: no figure for {row}; see {folder / 'signoff.log'}")
        rows[row] = (float(match[2]), match[3], match[1] == "met")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Attempts at removing the settling tail, on the schematic")
    parser.add_argument("attempts", nargs="*", default=list(ATTEMPTS))
    parser.add_argument("--out", default=str(ROOT / "build" / "study" / "settling_attempts"))
    options = parser.parse_args(argv)
    unknown = [name for name in options.attempts if name not in ATTEMPTS]
    if unknown:
        print(f"study: no attempt named {', '.join(unknown)}; the attempts are {', '.join(ATTEMPTS)}", file=sys.stderr)
        return 2
    try:
        for name in options.attempts:
            rows = attempt(name, pathlib.Path(options.out) / name)
            cells = ", ".join(f"{row} {value:.4g} at {corner}{'' if met else ' (missed)'}" for row, (value, corner, met) in rows.items())
            print(f"{name}: {ATTEMPTS[name][0]}: {cells}", flush=True)
    except (StudyError, OSError) as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
