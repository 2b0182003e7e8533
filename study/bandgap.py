# Bandgap studies on the schematic
import argparse
import concurrent.futures
import dataclasses
import math
import pathlib
import re
import statistics
import sys
import time
import tomllib

import numpy

from inclay import bench, card
from study import crossings
from inclay.library import AMPLIFIER_CELLS, BANDGAP_CELLS

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = ROOT / "signoff" / "bandgap.limits.toml"
SCHEMATIC = ROOT / "build" / "xschem" / "bandgap.spice"
NETLISTS = [ROOT / "build" / "netlist" / f"{name}.spice" for name in (*AMPLIFIER_CELLS, *BANDGAP_CELLS)]
RUNS = ROOT / "build" / "study" / "bandgap"
WORKERS = 2
CASES = {"sim": "R1 as simulated", "card": "R1 at the card coefficient"}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RESCAP = {"typ": ("nom", "res_typical__cap_typical"), "high": ("high", "res_high__cap_high"),
          "low": ("low", "res_low__cap_low")}

# The main nodes with their nodeset, each inside the bandgap but vref
MAIN = {"vref": 1.2, "pg": 0.8, "na": 0.65, "nb": 0.65, "ta": 0.32, "tb": 0.32, "da": 1.2, "db": 1.2, "ne": 0.6}

# The amplifier's inner nodes at tt. Only the mismatch samples, all at tt, set them as well: with
# the main nodes alone Newton fails and gmin stepping takes 890 iterations (4.5 s), with these 23.
AMPLIFIER_NODES = {"pb": 1.04, "n1": 0.45, "pc": 0.81, "tail": 1.08, "v1": 0.51, "d1": 0.54, "pr": 1.59,
                   "g9": 1.1, "tailc": 1.58, "outc": 1.58, "nc": 0.51}
OPTIONS = "klu reltol=1e-5"
SWEEP = "dec 20 1 100meg"


class StudyError(RuntimeError):
    pass


def progress(text):
    print(f"bandgap: {text}", file=sys.stderr, flush=True)


@dataclasses.dataclass(frozen=True)
class Point:
    name: str
    process: str
    vdd: float
    temp: float
    res: str


def corners(path=SPEC):
    """The signed corners of the bandgap's specification."""
    try:
        spec = tomllib.loads(pathlib.Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"can't read the specification {path}: {error}") from None
    found = []
    for corner in spec.get("corner", []):
        try:
            point = Point(corner["name"], corner["process"], float(corner["vdd"]), float(corner["temp"]),
                          corner.get("res", "typ"))
        except (KeyError, TypeError, ValueError) as error:
            raise StudyError(f"{path}: a corner lacks a readable {error}") from None
        if point.res not in RESCAP or corner.get("cap", point.res) != point.res:
            raise StudyError(f"{path}: corner {point.name} has passives {point.res!r} and {corner.get('cap')!r}")
        found.append(point)
    if not found:
        raise StudyError(f"{path} signs no corner")
    return found


def corner(name, path=SPEC):
    found = [point for point in corners(path) if point.name == name]
    if not found:
        raise StudyError(f"no corner {name} in {path}")
    return found[0]


def header(point, mismatch=False, seed=None):
    """The kit's models at a point's process and passives, as signoff includes them."""
    sheet, rescap = RESCAP[point.res]
    try:
        files = crossings.model_files(point.process, sheet, rescap)
    except LookupError as error:
        raise StudyError(str(error)) from None
    lines = [f"* {point.name}", f".param MC_MM_SWITCH={int(mismatch)}", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {file}" for file in files]
    if seed is not None:
        lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


def netlist():
    """The amplifier's and the bandgap's cells with the bandgap's schematic netlist."""
    for path in (*NETLISTS, SCHEMATIC):
        if not path.is_file():
            raise StudyError(f"{path} is missing; run 'make'")
    text = "\n".join(path.read_text() for path in (*NETLISTS, SCHEMATIC))
    if not re.search(r"(?m)^\.subckt bandgap vdd vss vref\s*$", text):
        raise StudyError(f"{SCHEMATIC} holds no subcircuit 'bandgap vdd vss vref'")
    return text


# Netlist edits


def _block(lines, cell):
    """The first and last line index of a subcircuit's definition."""
    starts = [index for index, line in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(cell)}(\s|$)", line, re.I)]
    if len(starts) != 1:
        raise StudyError(f"the netlist defines the subcircuit {cell} {len(starts)} times, not once")
    for index in range(starts[0] + 1, len(lines)):
        if re.match(r"\.ends\b", lines[index], re.I):
            return starts[0], index
    raise StudyError(f"the subcircuit {cell} has no .ends")


def ports(text, cell):
    lines = text.splitlines()
    start, _ = _block(lines, cell)
    return [word for word in lines[start].split()[2:] if "=" not in word]


def rewire(text, instance, pins, parent="bandgap"):
    """The netlist with some pins of one instance of the parent moved to other nets."""
    lines = text.splitlines()
    start, end = _block(lines, parent)
    found = [index for index in range(start + 1, end) if lines[index].split()[:1] == [instance]]
    if len(found) != 1:
        raise StudyError(f"{parent} places {instance} {len(found)} times, not once")
    words = lines[found[0]].split()
    names = ports(text, words[-1])
    if len(names) != len(words) - 2:
        raise StudyError(f"{instance} gives {len(words) - 2} nets to {words[-1]}, which has {len(names)} ports")
    for pin, net in pins.items():
        if pin not in names:
            raise StudyError(f"{words[-1]} has no port {pin}")
        words[1 + names.index(pin)] = net
    lines[found[0]] = " ".join(words)
    return "\n".join(lines) + "\n"


def extend(text, new_ports=(), new_lines=(), parent="bandgap"):
    """The netlist with ports added to the parent's definition and lines added inside it."""
    lines = text.splitlines()
    start, end = _block(lines, parent)
    taken = ports(text, parent)
    clash = [name for name in new_ports if name in taken]
    if clash:
        raise StudyError(f"{parent} already has the port {clash[0]}")
    lines[start] = " ".join([lines[start], *new_ports])
    lines[end:end] = list(new_lines)
    return "\n".join(lines) + "\n"


def with_probe(text):
    """The amplifier's output oa parted from the gate line pg, both brought out as ports."""
    lines = text.splitlines()
    start, end = _block(lines, "bandgap")
    if any("oa" in line.split() for line in lines[start:end]):
        raise StudyError("the bandgap already has a net oa")
    return extend(rewire(text, "xota", {"out": "oa"}), ["pg", "oa"])


def with_mismatch(text, cells):
    """The netlist with the kit's mismatch switched on inside the named subcircuits only."""
    lines = text.splitlines()
    for cell in cells:
        start, _ = _block(lines, cell)
        lines[start] += " MC_MM_SWITCH=1"
    return "\n".join(lines) + "\n"


def _instances(lines, start, end, names):
    """The indices of the lines of a block whose instance names begin with one of names."""
    prefixes = tuple(name.lower() for name in names)
    found = [index for index in range(start + 1, end) if lines[index].split()[:1]
             and lines[index].split()[0].lower().startswith(prefixes)]
    if not found:
        raise StudyError(f"no instance beginning with {' or '.join(names)} in the block at line {start + 1}")
    return found


def with_instance_mismatch(text, cell, names):
    """The netlist with the kit's mismatch switched on in some instances of one cell only.

    Each chosen instance goes through a wrapper subcircuit that carries MC_MM_SWITCH=1 and hands its
    parameters on, so the kit's device draws the same numbers as it does with the switch on everywhere.
    """
    lines = text.splitlines()
    start, end = _block(lines, cell)
    wrappers = {}
    for index in _instances(lines, start, end, names):
        words = lines[index].split()
        nets = [word for word in words[1:] if "=" not in word]
        keys = tuple(word.split("=", 1)[0] for word in words[1:] if "=" in word)
        model = nets.pop()
        wrapper = wrappers.setdefault((model, len(nets), keys), f"mismatch{len(wrappers)}_{model}")
        lines[index] = " ".join([words[0], *nets, wrapper, *(word for word in words[1:] if "=" in word)])
    definitions = []
    for (model, count, keys), wrapper in wrappers.items():
        pins = " ".join(f"p{pin}" for pin in range(count))
        definitions += [f".subckt {wrapper} {pins} {' '.join(f'{key}=1' for key in keys)} MC_MM_SWITCH=1",
                        f"x1 {pins} {model} {' '.join(f'{key}={{{key}}}' for key in keys)}", f".ends {wrapper}"]
    lines[end + 1:end + 1] = definitions
    return "\n".join(lines) + "\n"


def with_split_units(text, cell, names, size=2):
    """The netlist with each chosen resistor unit of a cell drawn as size strings of size units in parallel.

    The resistance stays and the area grows by size squared, so the mismatch falls by size.
    """
    if size < 2:
        raise StudyError(f"a unit split {size} by {size} is no split")
    lines = text.splitlines()
    start, end = _block(lines, cell)
    chosen = _instances(lines, start, end, names)
    for index in reversed(chosen):
        words = lines[index].split()
        if len(words) < 5 or "=" in words[4] or any("=" in word for word in words[1:4]):
            raise StudyError(f"{cell}: {words[0]} is no resistor unit with two pins and a body pin")
        name, first, second, body, model, *rest = words
        parts = []
        for string in range(size):
            nets = [first, *(f"{name}_m{string}_{unit}" for unit in range(1, size)), second]
            parts += [f"{name}_{string}_{unit} {nets[unit]} {nets[unit + 1]} {body} {model} {' '.join(rest)}".rstrip()
                      for unit in range(size)]
        lines[index:index + 1] = parts
    return "\n".join(lines) + "\n"


def with_mirror_units(text, width, length):
    """The netlist with every unit of the bandgap's mirror, dummies too, at another width and length."""
    lines = text.splitlines()
    start, end = _block(lines, "bandgap_mirror")
    size = {"w": width, "l": length, "ad": 0.29 * width, "as": 0.29 * width, "pd": 2 * (width + 0.29),
            "ps": 2 * (width + 0.29)}
    count = 0
    for index in range(start + 1, end):
        if "pfet_01v8" not in lines[index]:
            continue
        words = lines[index].split()
        if sorted(word.split("=", 1)[0] for word in words if "=" in word) != sorted([*size, "nf"]):
            raise StudyError(f"bandgap_mirror: {words[0]} does not give exactly w, l, nf, ad, as, pd and ps")
        lines[index] = " ".join(f"{word.split('=')[0]}={size[word.split('=')[0]]:g}" if word.split("=")[0] in size
                                else word for word in words)
        count += 1
    if not count:
        raise StudyError("bandgap_mirror holds no pfet_01v8")
    return "\n".join(lines) + "\n"


def with_pnp_units(text, copies):
    """The netlist with every working pnp of the array repeated, so that QA and QB keep their 1:8."""
    if copies < 2:
        raise StudyError(f"{copies} copies of each pnp is no change")
    lines = text.splitlines()
    start, end = _block(lines, "bandgap_pnp")
    for index in reversed(_instances(lines, start, end, ["Xq_"])):
        name, *rest = lines[index].split()
        lines[index:index + 1] = [" ".join([f"{name}_{copy}", *rest]) for copy in range(copies)]
    return "\n".join(lines) + "\n"


def with_drain_units(text, extra):
    """The netlist with R4a and R4b each longer by a number of units, which lifts da and db towards vref."""
    if extra < 1:
        raise StudyError(f"{extra} more units of R4 is no change")
    lines = text.splitlines()
    start, end = _block(lines, "bandgap_resistors")
    for string in ("r4a", "r4b"):
        chosen = _instances(lines, start, end, [f"X{string}_"])
        last = [index for index in chosen if lines[index].split()[2] == f"{string}_b"]
        if len(last) != 1:
            raise StudyError(f"{string} has {len(last)} units on its end {string}_b, not one")
        name, first, _, body, *rest = lines[last[0]].split()
        nets = [first, *(f"{string}_extra{unit}" for unit in range(extra)), f"{string}_b"]
        lines[last[0]:last[0] + 1] = [" ".join([f"{name}_{unit}", nets[unit], nets[unit + 1], body, *rest])
                                      for unit in range(extra + 1)]
    return "\n".join(lines) + "\n"

def with_tap(text, below):
    """The netlist with both R2 strings tapped the given number of units above vss."""
    lines = text.splitlines()
    start, end = _block(lines, "bandgap_resistors")
    for string in ("r2a", "r2b"):
        units = len(_instances(lines, start, end, [f"X{string}_"]))
        if not 0 < below < units:
            raise StudyError(f"a tap {below} units above vss does not lie inside {string}'s {units} units")
        tap, node = f"{string}_t", f"{string}_{units - below}"
        swap = {tap: node, node: tap}
        for net in (tap, node):
            if sum(net in lines[index].split() for index in _instances(lines, start, end, [f"X{string}_"])) != 2:
                raise StudyError(f"{net} does not join two units of {string}, so it can't carry its tap")
        for index in range(start + 1, end):
            words = lines[index].split()
            if words and words[0].lower().startswith(f"x{string}_"):
                lines[index] = " ".join(swap.get(word, word) for word in words)
    return "\n".join(lines) + "\n"


def scale_for(text, point, case):
    """The netlist as simulated, or with the resistor bodies at the card's coefficient at the point's temperature."""
    if case == "sim":
        return text
    if case != "card":
        raise StudyError(f"no R1 case {case!r}")
    scaled, changed = card.scale(text, point.temp, point.res)
    if not changed:
        raise StudyError("the netlist holds no res_xhigh_po or res_generic_nd to scale")
    return scaled


# Decks and runs


def node(name, top=()):
    return name if name == "vref" or name in top else f"xdut.{name}"


def nodeset(top=(), inner=False):
    values = {node(name, top): value for name, value in MAIN.items()}
    if "oa" in top:
        values["oa"] = MAIN["pg"]
    if inner:
        values.update({f"xdut.xota.{name}": value for name, value in AMPLIFIER_NODES.items()})
    items = [f"v({key})={value:g}" for key, value in values.items()]
    return "\n".join(".nodeset " + " ".join(items[start:start + 6]) for start in range(0, len(items), 6))


def op_lines(top=(), supplies=("vdd",)):
    """An operating point that prints every main node, the supply current and the taps' difference."""
    lines = ["op"]
    lines += [f"let {name}_v = v({node(name, top)})" for name in MAIN]
    lines += [f"let idd_ua = -({'+'.join(f'i({source})' for source in supplies)})*1e6",
              f"let tap_mv = (v({node('ta', top)})-v({node('tb', top)}))*1e3"]
    lines.append("print " + " ".join(f"{name}_v" for name in MAIN) + " idd_ua tap_mv")
    return lines


def check_rails(values, vdd, where=""):
    """Refuse an operating point with a main node missing, unreadable or outside 0 to vdd."""
    for name in MAIN:
        key = f"{name}_v"
        if key not in values:
            raise StudyError(f"{where}printed no {key}")
        value = values[key]
        if not math.isfinite(value) or value < 0 or value > vdd:
            raise StudyError(f"{where}{name} at {value:.6g} V lies outside the rails 0 to {vdd:g} V")
    return values


def run(folder, point, text, top, control, nets=(), options=OPTIONS, mismatch=False, seed=None, inner=False,
        supply=None, where=""):
    """Write and run one deck on the bandgap in its own folder and return what it printed under a name.

    nets are the bandgap's inner nets that the deck brings out to its top level. The deck's first
    operating point must hold every main node within the rails. Where KLU finds no operating point
    or a false one, the deck runs once more on SPARSE (the first log is kept as run_klu.log), and
    the values then carry sparse_rerun = 1.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # Clear the tables of an earlier run, so that a run that writes none can't pass on old ones
    for table in folder.glob("*.txt"):
        table.unlink()
    (folder / "header.spice").write_text(header(point, mismatch, seed))
    (folder / "cells.spice").write_text(text)
    where = where or f"{point.name}: "

    def once(chosen):
        lines = [f"* bandgap study at {point.name}", '.include "header.spice"', '.include "cells.spice"',
                 f".option {chosen}", f".temp {point.temp:g}", supply or f"vdd vdd 0 {point.vdd:g}",
                 *top, nodeset(nets, inner), ".control", *control, ".endc", ".end"]
        deck = folder / "deck.spice"
        deck.write_text("\n".join(lines) + "\n")
        try:
            output = bench.run_ngspice(deck, folder, stop_when_stuck="klu" in chosen.split())
        except bench.BenchError as error:
            raise StudyError(f"{where}{error}") from None
        return check_rails({key: float(value) for key, value in bench.FIGURE.findall(output)}, point.vdd, where)

    try:
        return once(options)
    except StudyError as error:
        if "klu" not in options.split():
            raise
        progress(f"{error}; running again on SPARSE")
        (folder / "run.log").replace(folder / "run_klu.log")
    values = once(" ".join(word for word in options.split() if word != "klu"))
    values["sparse_rerun"] = 1.0
    return values


def pool(function, jobs, workers):
    """Each job through function, or through its own where function is None and a job is (function, *args),
    a few at a time, stopping at the first failure."""
    results = [None] * len(jobs)
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as executor:
        pending = {executor.submit(*((function, *job) if function else job)): index for index, job in enumerate(jobs)}
        try:
            for count, future in enumerate(concurrent.futures.as_completed(pending), 1):
                results[pending[future]] = future.result()
                if count % 10 == 0 or count == len(jobs):
                    progress(f"{count} of {len(jobs)} runs done")
        except BaseException:
            executor.shutdown(cancel_futures=True)
            raise
    return results


# Loop gain


PROBE = ["xdut vdd 0 vref pg oa bandgap", "vprobe pg oa dc 0 ac 0", "iinj 0 pg dc 0 ac 0"]
VOLTAGE = ("oa_re", "oa_im", "pg_re", "pg_im")
CURRENT = ("probe_re", "probe_im")


@dataclasses.dataclass(frozen=True)
class Loop:
    gain_db: float
    phase_deg: float
    crossover_hz: float
    margin_deg: float
    crossings: int


def probe_lines(sweep=SWEEP):
    """The voltage injection and the current injection, each written out.

    vprobe sits between the gate line pg (+) and the amplifier's output oa (-), and iinj drives
    1 A into pg, so i(vprobe) is the part of it that flows into the amplifier's output.
    """
    return ["set wr_singlescale", "set wr_vecnames", "alter @vprobe[acmag]=1", f"ac {sweep}",
            "let oa_re = real(v(oa))", "let oa_im = imag(v(oa))", "let pg_re = real(v(pg))", "let pg_im = imag(v(pg))",
            f"wrdata voltage.txt {' '.join(VOLTAGE)}",
            "alter @vprobe[acmag]=0", "alter @iinj[acmag]=1", f"ac {sweep}",
            "let probe_re = real(i(vprobe))", "let probe_im = imag(i(vprobe))",
            f"wrdata current.txt {' '.join(CURRENT)}"]


def read_table(path, names):
    """The frequency and the named columns of a wrdata file with one scale and vector names."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise StudyError(f"no table at {path}")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not rows or rows[0] != ["frequency", *names]:
        raise StudyError(f"{path} does not begin with the columns frequency {' '.join(names)}")
    try:
        data = numpy.array([[float(word) for word in row] for row in rows[1:]])
    except ValueError:
        raise StudyError(f"{path} holds a value that is not a number") from None
    if data.ndim != 2 or len(data) < 2 or data.shape[1] != len(names) + 1:
        raise StudyError(f"{path} holds {len(data)} rows of uneven or missing columns")
    if not numpy.all(numpy.isfinite(data)) or not numpy.all(numpy.diff(data[:, 0]) > 0):
        raise StudyError(f"{path} holds a value that is not finite or a frequency that does not rise")
    return data


def combine(voltage, current):
    """The loop gain from the voltage and the current loop gains of a double injection.

    T = (Tv Ti - 1) / (Tv + Ti + 2), which holds whatever the impedances on either side of the break.
    """
    voltage, current = numpy.asarray(voltage, complex), numpy.asarray(current, complex)
    if voltage.shape != current.shape:
        raise StudyError(f"the two injections hold {voltage.size} and {current.size} points")
    return (voltage * current - 1) / (voltage + current + 2)


def probe_gain(folder):
    """The loop gain of a probe run from its two tables."""
    voltage = read_table(pathlib.Path(folder) / "voltage.txt", VOLTAGE)
    current = read_table(pathlib.Path(folder) / "current.txt", CURRENT)
    if voltage.shape[0] != current.shape[0] or not numpy.allclose(voltage[:, 0], current[:, 0], rtol=1e-9):
        raise StudyError(f"the two injections in {folder} ran at different frequencies")
    oa = voltage[:, 1] + 1j * voltage[:, 2]
    pg = voltage[:, 3] + 1j * voltage[:, 4]
    if numpy.any(pg == 0):
        raise StudyError(f"the voltage injection in {folder} left pg at zero")
    into_amplifier = current[:, 1] + 1j * current[:, 2]
    if numpy.any(into_amplifier == 1):
        raise StudyError(f"the current injection in {folder} left the gate line no current")
    return voltage[:, 0], combine(-oa / pg, into_amplifier / (1 - into_amplifier))


def loop_figures(frequency, gain):
    """Gain and phase at the first frequency, the first crossover and the least margin of any crossing of 0 dB.

    The loop must be negative feedback at its first frequency (its phase within 90 degrees of
    zero) and cross 0 dB at least once.
    """
    frequency, gain = numpy.asarray(frequency, float), numpy.asarray(gain, complex)
    if frequency.shape != gain.shape or frequency.size < 2:
        raise StudyError("the loop gain needs at least two points, one for each frequency")
    if not (numpy.all(numpy.isfinite(frequency)) and numpy.all(numpy.isfinite(gain)) and numpy.all(frequency > 0)):
        raise StudyError("the loop gain holds a value that is not finite or a frequency that is not positive")
    if not numpy.all(numpy.diff(frequency) > 0):
        raise StudyError("the loop gain's frequencies do not rise")
    magnitude = numpy.abs(gain)
    if numpy.any(magnitude == 0):
        raise StudyError("the loop gain is zero at some frequency")
    phase = numpy.degrees(numpy.unwrap(numpy.angle(gain)))
    if abs(phase[0]) >= 90:
        raise StudyError(f"the loop's phase at {frequency[0]:g} Hz is {phase[0]:.1f} degrees, so it is no negative feedback")
    if magnitude[0] <= 1:
        raise StudyError(f"the loop gain at {frequency[0]:g} Hz is {magnitude[0]:.3g}, not above 1")

    # Interpolate each crossing of 0 dB on log frequency
    level = numpy.log(magnitude)
    found = []
    for k in numpy.nonzero(numpy.sign(level[1:]) != numpy.sign(level[:-1]))[0]:
        weight = level[k] / (level[k] - level[k + 1])
        where = math.exp(math.log(frequency[k]) + weight * math.log(frequency[k + 1] / frequency[k]))
        found.append((where, 180 + phase[k] + weight * (phase[k + 1] - phase[k])))
    if not found:
        raise StudyError(f"the loop gain does not fall to 0 dB by {frequency[-1]:g} Hz")
    return Loop(float(20 * math.log10(magnitude[0])), float(phase[0]), found[0][0], min(margin for _, margin in found),
                len(found))


def loop_run(folder, point, case, text=None):
    """The operating point and the loop figures of one point and R1 case."""
    text = with_probe(text if text is not None else netlist())
    values = run(folder, point, scale_for(text, point, case), PROBE, [*op_lines(("pg", "oa")), *probe_lines()],
                 nets=("pg", "oa"), where=f"{point.name} {case}: ")
    return values, loop_figures(*probe_gain(folder))


def replica_run(folder, point, case, values, text=None):
    """The loop gain by a second method: the loop broken at pg, driven there, and read at the amplifier's output.

    A 1 GOhm resistor closes the loop at DC and a 1 mF capacitor drives pg from the AC source (a
    1 TOhm resistor let 0.8 pA of leakage lift the amplifier's output from 0.785 to 1.60 V). The
    amplifier's output then drives a replica of the gate line's load instead of the gate line: a
    copy of the mirror with its drains held at the operating point's da, db and vref, and a copy
    of the start-up with its input at vref. The drains' own motion (the Miller part of the pfets'
    gate-drain capacitance) is left out.
    """
    text = with_probe(text if text is not None else netlist())
    top = ["xdut vdd 0 vref pg oa bandgap", "rbreak oa pg 1e9", "cdrive pg drive 1e-3", "vac drive 0 dc 0 ac 1",
           f"vrda rda 0 {values['da_v']:.9g}", f"vrdb rdb 0 {values['db_v']:.9g}", f"vrvref rvref 0 {values['vref_v']:.9g}",
           "xrm oa rda rdb rvref vdd 0 bandgap_mirror", "xrsu rvref oa rst vdd 0 bandgap_startup"]
    control = [*op_lines(("pg", "oa")), "set wr_singlescale", "set wr_vecnames", f"ac {SWEEP}",
               "let oa_re = real(v(oa))", "let oa_im = imag(v(oa))", "let pg_re = real(v(pg))", "let pg_im = imag(v(pg))",
               f"wrdata voltage.txt {' '.join(VOLTAGE)}"]
    found = run(folder, point, scale_for(text, point, case), top, control, nets=("pg", "oa"),
                where=f"{point.name} {case} replica: ")
    data = read_table(pathlib.Path(folder) / "voltage.txt", VOLTAGE)
    return found, loop_figures(data[:, 0], -(data[:, 1] + 1j * data[:, 2]) / (data[:, 3] + 1j * data[:, 4]))


# Mismatch


GROUPS = {"amplifier": ("ota",), "mirror pfets": ("bandgap_mirror",), "pnps": ("bandgap_pnp",),
          "resistors": ("bandgap_resistors",), "start-up and MiM": ("bandgap_startup", "bandgap_ca", "bandgap_ct")}
# The resistors and the mirror by element, each through its instances' names in its cell
PARTS = {"R1": ("bandgap_resistors", ("Xr1_",)), "R2a and R2b": ("bandgap_resistors", ("Xr2a_", "Xr2b_")),
         "R3": ("bandgap_resistors", ("Xr3_",)), "R4a and R4b": ("bandgap_resistors", ("Xr4a_", "Xr4b_")),
         "MA and MB": ("bandgap_mirror", ("Xda_", "Xdb_")), "MO": ("bandgap_mirror", ("Xdo_",))}
SAMPLES = 30
OFFSET_STEP = 1e-3


def window(path=SPEC):
    """The bounds of the output row, which the mismatch samples are held to."""
    try:
        rows = tomllib.loads(pathlib.Path(path).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"can't read the specification {path}: {error}") from None
    found = [row for row in rows if row.get("name") == "output"]
    if len(found) != 1 or not all(isinstance(found[0].get(key), (int, float)) for key in ("min", "max")):
        raise StudyError(f"{path} has no single output row with numeric min and max")
    return float(found[0]["min"]), float(found[0]["max"])


def sample_run(folder, point, case, text, seed, group):
    """vref of one mismatch sample, with every device's mismatch on, or one group's alone, or none."""
    if group not in ("all", "none", *GROUPS, *PARTS):
        raise StudyError(f"no mismatch group {group!r}")
    if group in GROUPS:
        text = with_mismatch(text, GROUPS[group])
    elif group in PARTS:
        text = with_instance_mismatch(text, *PARTS[group])
    return run(folder, point, scale_for(text, point, case), ["xdut vdd 0 vref bandgap"], op_lines(),
               mismatch=group == "all", seed=seed, inner=True, where=f"seed {seed} {group} {case}: ")


def offset_gain(folder, point, case, text):
    """The change of vref over a DC offset in series with the amplifier's + input, from -1 to +1 mV."""
    text = extend(rewire(text, "xota", {"inp": "tbo"}), ["tb", "tbo"])
    top = ["xdut vdd 0 vref tb tbo bandgap", "vos tbo tb dc 0"]
    control = [*op_lines(("tb",)), f"alter @vos[dc]={-OFFSET_STEP:g}", "op", "let vref_low = v(vref)", "print vref_low",
               f"alter @vos[dc]={OFFSET_STEP:g}", "op", "let vref_high = v(vref)", "print vref_high"]
    values = run(folder, point, scale_for(text, point, case), top, control, nets=("tb",), inner=True,
                 where=f"offset gain {case}: ")
    for key in ("vref_low", "vref_high"):
        if key not in values or not 0 < values[key] < point.vdd:
            raise StudyError(f"offset gain {case}: {key} is missing or outside the rails")
    return (values["vref_high"] - values["vref_low"]) / (2 * OFFSET_STEP)


@dataclasses.dataclass
class Spread:
    mean: float
    sigma: float
    low: float
    high: float
    outside: int


def spread(values, bounds):
    """Mean, sigma, extremes and the count outside bounds of a set of samples."""
    values = list(values)
    if len(values) < 2 or not all(math.isfinite(value) for value in values):
        raise StudyError("a spread needs at least two finite samples")
    low, high = bounds
    return Spread(statistics.fmean(values), statistics.stdev(values), min(values), max(values),
                  sum(1 for value in values if value < low or value > high))


def mismatch_samples(out, point, text, jobs, workers, samples=SAMPLES):
    """Every sample's vref and tap difference for each (case, group) of jobs, with the nominal point of each case."""
    cases = sorted({case for case, _ in jobs})
    jobs = [(out / case / "nominal", point, case, text, None, "none") for case in cases] + [
        (out / case / f"{group.replace(' ', '_')}_{seed}", point, case, text, seed, group)
        for case, group in jobs for seed in range(1, samples + 1)]
    progress(f"mismatch: {len(jobs)} operating points, {workers} at a time")
    found = {}
    for (_, _, case, _, seed, group), values in zip(jobs, pool(sample_run, jobs, workers)):
        found[(case, group, seed)] = values
    return found


def study_mismatch(args):
    """vref over fixed-seed mismatch samples at tt, and each group's share."""
    point, text, bounds = corner("tt"), netlist(), window()
    groups = ["all", *GROUPS]
    gains = {case: offset_gain(args.out / "mismatch" / case / "offset_gain", point, case, text) for case in CASES}

    # Compare the nodeset of the samples with the main nodes' alone, without mismatch
    timed = {}
    for inner in (False, True):
        begin = time.monotonic()
        values = run(args.out / "mismatch" / f"nodeset_{'inner' if inner else 'main'}", point, text,
                     ["xdut vdd 0 vref bandgap"], op_lines(), inner=inner)
        timed[inner] = (values["vref_v"], time.monotonic() - begin)
    found = mismatch_samples(args.out / "mismatch", point, text,
                             [*((case, group) for case in CASES for group in groups), *(("sim", part) for part in PARTS)],
                             args.workers)
    seeds = range(1, SAMPLES + 1)
    lines = [f"Without mismatch at tt the nodeset on the main nodes alone gives vref = {timed[False][0]:.10f} V in "
             f"{timed[False][1]:.1f} s, and with the amplifier's inner nodes as well {timed[True][0]:.10f} V in "
             f"{timed[True][1]:.1f} s.", "",
             f"{SAMPLES} samples at tt, seeds 1 to {SAMPLES}, each an operating point with the kit's mismatch on "
             f"(vref in V, the window {bounds[0]:g} to {bounds[1]:g} V).", ""]
    rows = []
    for case in CASES:
        result = spread([found[(case, "all", seed)]["vref_v"] for seed in seeds], bounds)
        rows.append([CASES[case], f"{found[(case, 'none', None)]['vref_v']:.4f}", f"{result.mean:.4f}",
                     f"{result.sigma * 1e3:.1f}", f"{result.low:.4f}", f"{result.high:.4f}", str(result.outside)])
    lines += rst_table(["R1 case", "without mismatch", "mean", "sigma (mV)", "least", "greatest", "outside the window"],
                       rows)

    # Split each sample's shift by group
    rows, residuals = [], []
    for case in CASES:
        nominal = found[(case, "none", None)]["vref_v"]
        total = statistics.pvariance([found[(case, "all", seed)]["vref_v"] for seed in seeds])
        for seed in seeds:
            parts = sum(found[(case, group, seed)]["vref_v"] - nominal for group in GROUPS)
            residuals.append(abs(parts - (found[(case, "all", seed)]["vref_v"] - nominal)))
        for group in GROUPS:
            shifts = [found[(case, group, seed)]["vref_v"] - nominal for seed in seeds]
            rows.append([f"{group}, {CASES[case]}", f"{statistics.stdev(shifts) * 1e3:.2f}",
                         f"{100 * statistics.pvariance(shifts) / total:.0f}"])
    lines += rst_table(["group and R1 case", "sigma of its shift (mV)", "share of the variance (%)"], rows)
    lines += [f"Each sample's shifts by group add up to its shift with every device's mismatch on within "
              f"{max(residuals) * 1e3:.3f} mV.", ""]

    # The amplifier's offset times its gain to vref
    rows = []
    for case in CASES:
        offsets = [found[(case, "amplifier", seed)]["tap_mv"] - found[(case, "none", None)]["tap_mv"] for seed in seeds]
        shifts = [found[(case, "amplifier", seed)]["vref_v"] - found[(case, "none", None)]["vref_v"] for seed in seeds]
        rows.append([CASES[case], f"{statistics.stdev(offsets):.3f}", f"{gains[case]:.1f}",
                     f"{statistics.stdev(offsets) * abs(gains[case]):.2f}", f"{statistics.stdev(shifts) * 1e3:.2f}"])
    lines += rst_table(["R1 case", "amplifier's offset sigma (mV)", "gain to vref", "offset times gain (mV)",
                        "amplifier group's sigma (mV)"], rows)

    # Split the resistors and the mirror by element
    total = statistics.pvariance([found[("sim", "all", seed)]["vref_v"] for seed in seeds])
    rows = []
    for part in PARTS:
        shifts = [found[("sim", part, seed)]["vref_v"] - found[("sim", "none", None)]["vref_v"] for seed in seeds]
        rows.append([part, f"{statistics.stdev(shifts) * 1e3:.2f}", f"{100 * statistics.pvariance(shifts) / total:.0f}"])
    lines += [f"The resistors and the mirror by element, with {CASES['sim']}:", ""]
    lines += rst_table(["element", "sigma of its shift (mV)", "share of the variance (%)"], rows)
    return lines + rerun_note(f"{group} seed {seed} {case}" for (case, group, seed), values in found.items()
                              if values.get("sparse_rerun"))


def op_run(folder, point, case, text):
    """One operating point of the bandgap with its main nodes checked."""
    return run(folder, point, scale_for(text, point, case), ["xdut vdd 0 vref bandgap"], op_lines(),
               where=f"{point.name} {case}: ")


def edited(text, edits):
    for edit in edits:
        text = edit(text)
    return text


# Sizing attempts against the spread, each a list of netlist edits
COMBINED = [lambda text: with_tap(text, 30), lambda text: with_split_units(text, "bandgap_resistors", ["Xr2a_", "Xr2b_"]),
            lambda text: with_mirror_units(text, 2, 20)]
ATTEMPTS = {
    "as drawn": [],
    "R2a and R2b of 2 x 2 units": [lambda text: with_split_units(text, "bandgap_resistors", ["Xr2a_", "Xr2b_"])],
    "R2a and R2b of 3 x 3 units": [lambda text: with_split_units(text, "bandgap_resistors", ["Xr2a_", "Xr2b_"], 3)],
    "taps 30 units above vss": [lambda text: with_tap(text, 30)],
    "mirror units 2/20": [lambda text: with_mirror_units(text, 2, 20)],
    "mirror units 20/16": [lambda text: with_mirror_units(text, 20, 16)],
    "R2 of 2 x 2 units, taps at 30, mirror units 2/20": COMBINED,
}



# Line regulation and noise


LINE_SUPPLIES = (1.62, 1.98)
# The design as drawn is split at five supplies, since the slope changes along the range
LINE_POINTS = (1.62, 1.71, 1.8, 1.89, 1.98)
SIMPSON = (1, 4, 2, 4, 1)
# The cells on the supply, each fed from its own source in the line decks
SUPPLY_PARTS = {"amplifier": ("xota", "va"), "mirror": ("xm", "vm"), "start-up": ("xsu", "vs")}
NOISE_BAND = (10.0, 10e3)


def line_run(folder, point, case, text, vdd):
    """vref at one supply, and its change over each cell's own supply at 1 Hz, in mV/V."""
    for instance, _ in SUPPLY_PARTS.values():
        text = rewire(text, instance, {"vdd": f"vdd_{instance}"})
    nets = [f"vdd_{instance}" for instance, _ in SUPPLY_PARTS.values()]
    text = extend(text, nets)
    top = [f"xdut vdd 0 vref {' '.join(nets)} bandgap"]
    top += [f"{source} vdd_{instance} 0 dc {vdd:g} ac 0" for instance, source in SUPPLY_PARTS.values()]
    control = op_lines(supplies=[source for _, source in SUPPLY_PARTS.values()])
    for name, (_, source) in SUPPLY_PARTS.items():
        others = [other for _, other in SUPPLY_PARTS.values() if other != source]
        control += [f"alter @{source}[acmag]=1", *(f"alter @{other}[acmag]=0" for other in others), "ac lin 1 1 1",
                    f"let part_{source} = real(v(vref))*1e3", f"print part_{source}"]
    control += [*(f"alter @{source}[acmag]=1" for _, source in SUPPLY_PARTS.values()), "ac lin 1 1 1",
                "let part_total = real(v(vref))*1e3", "print part_total"]
    found = run(folder, dataclasses.replace(point, vdd=vdd), scale_for(text, point, case), top, control,
                supply=f"vdd vdd 0 {vdd:g}", where=f"{point.name} {case} at {vdd:g} V: ")
    missing = [key for key in (*(f"part_{source}" for _, source in SUPPLY_PARTS.values()), "part_total") if key not in found]
    if missing:
        raise StudyError(f"{point.name} {case} at {vdd:g} V printed no {', '.join(missing)}")
    return found


NOISE_GROUPS = [("QA, the single pnp", r"\.xdut\.xq\.xq_r2c2[._]"), ("QB, the eight pnps", r"\.xdut\.xq\."),
                ("mirror pfets", r"\.xdut\.xm\."), ("amplifier's input pair", r"\.xdut\.xota\.xpair\."),
                ("amplifier's load mirror", r"\.xdut\.xota\.xload\."), ("rest of the amplifier", r"\.xdut\.xota\."),
                ("resistors", r"\.xdut\.xr\."), ("start-up", r"\.xdut\.xsu\.")]


def _is_part(key, keys):
    """Whether a noise vector is one generator of a device whose own total is also printed.

    ngspice prints a device's total (onoise_total.m.PATH.mMODEL, onoise_total_q.PATH.qMODEL,
    onoise_total_r.PATH.rNAME) and then each of its generators under the same name with a suffix
    (.1overf and .id for a MOSFET, _1overf and _ib for a bipolar, _thermal for a resistor).
    """
    for separator in "._":
        cut = key.rfind(separator)
        while cut > 0:
            if key[:cut] in keys:
                return True
            cut = key.rfind(separator, 0, cut)
    return False


def noise_groups(output):
    """The integrated output noise, its flicker part and each group's part in V rms, from ngspice's noise2 print.

    A device that falls in no group fails, and so does a total that the devices do not make up.
    """
    printed = dict(re.findall(rf"(?m)^(onoise_total\S*)\s*=\s*(\S+)\s*$", output))
    if "onoise_total" not in printed:
        raise StudyError("the noise run printed no onoise_total")
    values = {key: float(value) for key, value in printed.items() if re.fullmatch(NUMBER, value)}
    garbled = sorted(set(printed) - set(values))
    if garbled:
        raise StudyError(f"the noise run printed {garbled[0]} = {printed[garbled[0]]!r}, which is not a number")
    total = values.pop("onoise_total")
    keys = set(values)
    devices = {key: value for key, value in values.items() if not _is_part(key, keys)}
    if not devices:
        raise StudyError("the noise run printed no device's part")
    flicker = math.sqrt(sum(value ** 2 for key, value in values.items()
                            if _is_part(key, keys) and re.search(r"[._]1overf$", key)))
    parts = {name: 0.0 for name, _ in NOISE_GROUPS}
    for key, value in devices.items():
        name = next((name for name, pattern in NOISE_GROUPS if re.search(pattern, "." + key.lower())), None)
        if name is None:
            raise StudyError(f"the noise part {key} belongs to no group")
        parts[name] += value ** 2
    if not math.isclose(sum(parts.values()), total ** 2, rel_tol=1e-3):
        raise StudyError(f"the devices make {math.sqrt(sum(parts.values())):.4g} V rms against a total of {total:.4g}")
    return total, flicker, {name: math.sqrt(value) for name, value in parts.items()}


def noise_run(folder, point, case, text):
    """The output noise integrated over the band, by group, on SPARSE, which ngspice's .noise needs."""
    # A summary every 1000 points is none within the sweep, but it makes ngspice keep each device's part
    control = [*op_lines(), f"noise v(vref) vdd dec 20 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g} 1000", "setplot noise2",
               "print all"]
    folder = pathlib.Path(folder)
    run(folder, point, scale_for(text, point, case), ["xdut vdd 0 vref bandgap"], control, options="reltol=1e-5",
        supply=f"vdd vdd 0 dc {point.vdd:g} ac 1", where=f"{point.name} {case}: ")
    return noise_groups((folder / "run.log").read_text())


# Tables


def rst_table(head, rows, stub=True):
    lines = [".. list-table::", "   :header-rows: 1"] + (["   :stub-columns: 1"] if stub else []) + [""]
    for cells in [head, *rows]:
        lines += ["   " + ("* - " if index == 0 else "  - ") + str(text) for index, text in enumerate(cells)]
    return lines + [""]


def least(entries, key):
    """The entry whose key is least, the first of equals."""
    entries = list(entries)
    if not entries:
        raise StudyError("nothing to pick the least from")
    values = [key(entry) for entry in entries]
    if not all(math.isfinite(value) for value in values):
        raise StudyError("a figure to compare is not finite")
    return entries[values.index(min(values))]


def rerun_note(labels):
    """A sentence naming the runs that KLU could not solve and SPARSE did, if any."""
    labels = sorted(labels)
    if not labels:
        return []
    return [f"KLU found no operating point or a false one in {len(labels)} run{'s' * (len(labels) > 1)} "
            f"({', '.join(labels)}), which ran again on SPARSE.", ""]


def generated(command):
    return [f".. Generated by '{command}'; edit study/bandgap.py, not this file.", ""]


# Changes tried against the loop's margin, each a list of netlist edits
LOOP_ATTEMPTS = {"mirror units 2/20": [lambda text: with_mirror_units(text, 2, 20)],
                 "R2 of 2 x 2 units, taps at 30, mirror units 2/20": COMBINED}


def study_loop(args):
    """The loop at every signed corner in both R1 cases, as drawn and with each change tried."""
    text = netlist()
    variants = {"as drawn": text, **{name: edited(text, edits) for name, edits in LOOP_ATTEMPTS.items()}}
    keys, jobs = [], []
    for number, (name, variant) in enumerate(variants.items()):
        for point in corners():
            for case in CASES:
                keys.append((name, point.name, case))
                jobs.append((args.out / "loop" / f"attempt{number}" / f"{point.name}_{case}", point, case, variant))
    progress(f"loop: {len(jobs)} probe runs, {args.workers} at a time")
    found = dict(zip(keys, pool(loop_run, jobs, args.workers)))
    rows, entries = [], []
    for point in corners():
        for case in CASES:
            values, loop = found[("as drawn", point.name, case)]
            entries.append((point.name, case, loop))
            rows.append([f"{point.name}, {CASES[case]}", f"{values['vref_v']:.4f}", f"{values['idd_ua']:.2f}",
                         f"{loop.gain_db:.1f}", f"{loop.crossover_hz / 1e3:.0f}", f"{loop.margin_deg:.1f}"])
    name, case, worst = least(entries, lambda entry: entry[2].margin_deg)
    lines = rst_table(["corner and R1 case", "vref (V)", "supply (uA)", "gain at 1 Hz (dB)", "crossover (kHz)",
                       "phase margin (deg)"], rows)
    lines += [f"The least phase margin is {worst.margin_deg:.1f} degrees, at {name} with {CASES[case]} "
              f"({worst.crossover_hz / 1e3:.0f} kHz).", ""]
    if any(entry[2].crossings > 1 for entry in entries):
        lines += ["The loop gain crosses 0 dB more than once at " + ", ".join(
            f"{entry[0]} ({CASES[entry[1]]})" for entry in entries if entry[2].crossings > 1)
                  + ", and the margin given is the least over its crossings.", ""]

    # Sum up each variant over the sixteen cases
    rows = []
    for variant in variants:
        cases = [(key[1], key[2], value) for key, value in found.items() if key[0] == variant]
        low = least(cases, lambda entry: entry[2][1].margin_deg)
        slow = least(cases, lambda entry: entry[2][1].crossover_hz)
        vrefs = [entry[2][0]["vref_v"] for entry in cases]
        supply = max(cases, key=lambda entry: entry[2][0]["idd_ua"])
        rows.append([variant, f"{low[2][1].margin_deg:.1f} ({low[0]}, {low[1]})",
                     f"{slow[2][1].crossover_hz / 1e3:.0f} ({slow[0]}, {slow[1]})", f"{min(vrefs):.4f} to {max(vrefs):.4f}",
                     f"{supply[2][0]['idd_ua']:.2f} ({supply[0]}, {supply[1]})"])
    lines += rst_table(["variant", "least phase margin (deg)", "least crossover (kHz)", "vref (V)",
                        "greatest supply (uA)"], rows)
    return lines + rerun_note(f"{variant} {name} {case}" for (variant, name, case), (values, _) in found.items()
                              if values.get("sparse_rerun"))


def study_check(args):
    """The probe against the replica-load break at tt in both R1 cases."""
    point, text = corner("tt"), netlist()
    rows = []
    for case in CASES:
        values, probe = loop_run(args.out / "check" / f"probe_{case}", point, case, text)
        _, replica = replica_run(args.out / "check" / f"replica_{case}", point, case, values, text)
        for label, loop in (("double injection", probe), ("replica load", replica)):
            rows.append([f"{label}, {CASES[case]}", f"{loop.gain_db:.2f}", f"{loop.crossover_hz / 1e3:.1f}",
                         f"{loop.margin_deg:.2f}"])
    return rst_table(["method and R1 case", "gain at 1 Hz (dB)", "crossover (kHz)", "phase margin (deg)"], rows)


def study_attempts(args):
    """What each sizing attempt does to the spread, the loop and the taps."""
    point, cold, text, bounds = corner("tt"), corner("ss_cold"), netlist(), window()
    seeds = range(1, SAMPLES + 1)
    out = args.out / "attempts"
    jobs, keys = [], []

    # Run every attempt's samples, loop at tt and taps at ss_cold in both R1 cases
    for number, (name, edits) in enumerate(ATTEMPTS.items()):
        variant = edited(text, edits)
        for case in CASES:
            folder = out / f"attempt{number}" / case
            keys += [("nominal", name, case), ("loop", name, case), ("cold", name, case)]
            jobs += [(sample_run, folder / "nominal", point, case, variant, None, "none"),
                     (loop_run, folder / "loop", point, case, variant), (op_run, folder / "ss_cold", cold, case, variant)]
            for seed in seeds:
                keys.append(("sample", name, case, seed))
                jobs.append((sample_run, folder / f"all_{seed}", point, case, variant, seed, "all"))
    progress(f"attempts: {len(jobs)} runs, {args.workers} at a time")
    found = dict(zip(keys, pool(None, jobs, args.workers)))

    rows, lines = [], []
    for name in ATTEMPTS:
        spreads = {case: spread([found[("sample", name, case, seed)]["vref_v"] for seed in seeds], bounds) for case in CASES}
        loops = {case: found[("loop", name, case)][1] for case in CASES}
        taps = [max(found[("cold", name, case)]["ta_v"], found[("cold", name, case)]["tb_v"]) for case in CASES]
        rows.append([name, " / ".join(f"{spreads[case].sigma * 1e3:.1f}" for case in CASES),
                     " / ".join(str(spreads[case].outside) for case in CASES),
                     " / ".join(f"{found[('nominal', name, case)]['vref_v']:.4f}" for case in CASES),
                     " / ".join(f"{found[('nominal', name, case)]['idd_ua']:.2f}" for case in CASES),
                     " / ".join(f"{loops[case].margin_deg:.1f}" for case in CASES), f"{max(taps):.3f}"])
    lines += [f"Each attempt over the same {SAMPLES} seeds; each cell gives R1 as simulated / at the card coefficient.", ""]
    lines += rst_table(["attempt", "sigma (mV)", "outside the window", "vref without mismatch (V)", "supply at tt (uA)",
                        "phase margin at tt (deg)", "highest tap at ss_cold (V)"], rows)
    return lines + rerun_note(" ".join(str(part) for part in key) for key, result in found.items()
                              if (result[0] if key[0] == "loop" else result).get("sparse_rerun"))


def stretch_jobs(out, text, points, name, supplies=LINE_SUPPLIES):
    """The line points and the noise run at each point in both R1 cases, with their keys."""
    keys, jobs = [], []
    for point in points:
        for case in CASES:
            for vdd in supplies:
                keys.append((name, "line", point.name, case, vdd))
                jobs.append((line_run, out / f"{point.name}_{case}_line_{vdd:g}", point, case, text, vdd))
            keys.append((name, "noise", point.name, case))
            jobs.append((noise_run, out / f"{point.name}_{case}_noise", point, case, text))
    return keys, jobs


def simpson(values):
    """The mean over the supply range of a slope given at LINE_POINTS, by Simpson's rule."""
    values = list(values)
    if len(values) != len(SIMPSON):
        raise StudyError(f"a slope at {len(values)} supplies, not {len(SIMPSON)}")
    return sum(weight * value for weight, value in zip(SIMPSON, values)) / sum(SIMPSON)


def line_figure(found, name, case):
    """The line regulation in mV/V from the operating points at both ends of the supply range."""
    low, high = (found[("line", name, case, vdd)]["vref_v"] for vdd in LINE_SUPPLIES)
    return (high - low) / (LINE_SUPPLIES[1] - LINE_SUPPLIES[0]) * 1e3


# Changes tried against the line and noise rows, each a list of netlist edits
STRETCH_ATTEMPTS = {
    "as drawn": [],
    "R4a and R4b of 26 units": [lambda text: with_drain_units(text, 2)],
    "mirror units 2/20": [lambda text: with_mirror_units(text, 2, 20)],
    "taps 30 units above vss": [lambda text: with_tap(text, 30)],
    "pnps four times (4 and 32)": [lambda text: with_pnp_units(text, 4)],
}


def study_stretch(args):
    """Each source's share of the line regulation and of the output noise at tt and ss_cold, and the changes tried."""
    points, text = [corner("tt"), corner("ss_cold")], netlist()
    keys, jobs = [], []
    for number, (name, edits) in enumerate(STRETCH_ATTEMPTS.items()):
        more = stretch_jobs(args.out / "stretch" / f"attempt{number}", edited(text, edits), points, name,
                            LINE_POINTS if name == "as drawn" else LINE_SUPPLIES)
        keys += more[0]
        jobs += more[1]
    progress(f"stretch: {len(jobs)} runs, {args.workers} at a time")
    found = {name: {} for name in STRETCH_ATTEMPTS}
    for key, result in zip(keys, pool(None, jobs, args.workers)):
        found[key[0]][key[1:]] = result
    drawn = found["as drawn"]
    rows = []
    for point in points:
        for case in CASES:
            parts = {name: simpson(drawn[("line", point.name, case, vdd)][f"part_{source}"] for vdd in LINE_POINTS)
                     for name, (_, source) in SUPPLY_PARTS.items()}
            total = simpson(drawn[("line", point.name, case, vdd)]["part_total"] for vdd in LINE_POINTS)
            rows.append([f"{point.name}, {CASES[case]}", f"{line_figure(drawn, point.name, case):+.3f}",
                         *(f"{value:+.3f}" for value in parts.values()), f"{total:+.3f}"])
    lines = [f"Line regulation in mV/V: vref's change from {LINE_SUPPLIES[0]:g} to {LINE_SUPPLIES[1]:g} V between two "
             "operating points, and each cell's supply alone at 1 Hz, its mean over the range by Simpson's rule from "
             f"{', '.join(f'{vdd:g}' for vdd in LINE_POINTS)} V.", ""]
    lines += rst_table(["corner and R1 case", "operating points", *(f"{name}'s supply" for name in SUPPLY_PARTS),
                        "all at 1 Hz"], rows)
    rows = [[f"{point.name}, {CASES[case]}", *(f"{drawn[('line', point.name, case, vdd)]['part_total']:+.3f}"
                                               for vdd in LINE_POINTS)] for point in points for case in CASES]
    lines += ["The slope of vref with all three supplies at 1 Hz, in mV/V, at each supply:", ""]
    lines += rst_table(["corner and R1 case", *(f"{vdd:g} V" for vdd in LINE_POINTS)], rows)

    rows = []
    for point in points:
        for case in CASES:
            total, flicker, parts = drawn[("noise", point.name, case)]
            rows.append([f"{point.name}, {CASES[case]}", f"{total * 1e6:.0f}", f"{flicker * 1e6:.0f}",
                         *(f"{value * 1e6:.0f}" for value in parts.values())])
    lines += [f"Output noise in uV rms from {NOISE_BAND[0]:g} Hz to {NOISE_BAND[1] / 1e3:g} kHz, in all and by group "
              "(the groups add in power).", ""]
    lines += rst_table(["corner and R1 case", "total", "flicker part", *(name for name, _ in NOISE_GROUPS)], rows)

    rows = []
    for name, results in found.items():
        cells = [name]
        for point in points:
            cells.append(" / ".join(f"{line_figure(results, point.name, case):+.3f}" for case in CASES))
        for point in points:
            cells.append(" / ".join(f"{results[('noise', point.name, case)][0] * 1e6:.0f}" for case in CASES))
        low = results[("line", points[0].name, "sim", LINE_SUPPLIES[0])]
        cells.append(f"{(low['vref_v'] - low['da_v']) * 1e3:.1f} / {(low['vref_v'] - low['db_v']) * 1e3:.1f}")
        rows.append(cells)
    lines += ["The changes tried; each cell gives R1 as simulated / at the card coefficient, but the last, which gives "
              f"vref less da / vref less db at {points[0].name}, {LINE_SUPPLIES[0]:g} V, with {CASES['sim']}.", ""]
    lines += rst_table(["change", *(f"line at {point.name} (mV/V)" for point in points),
                        *(f"noise at {point.name} (uV rms)" for point in points), "MO's drain over MA's and MB's (mV)"],
                       rows)
    return lines + rerun_note(f"{name} {key[1]} {key[2]} at {key[3]:g} V" for name, results in found.items()
                              for key, values in results.items() if key[0] == "line" and values.get("sparse_rerun"))


# Crossings of the specification's ranges


def vref_rows(spec):
    """The rows of the specification on the vref bench's figures, as the amplifier's crossings study judges rows."""
    from study import crossings as ranges
    rows = []
    for row in spec.get("spec", []):
        if row.get("figure") not in ("vref.vref_v", "vref.idd_ua"):
            continue
        low, high = row.get("min", -math.inf), row.get("max", math.inf)
        if not all(isinstance(bound, (int, float)) for bound in (low, high)):
            raise StudyError(f"the row {row.get('name', '?')} needs numeric bounds")
        rows.append(ranges.Row(row["name"], "vref", row["figure"].split(".", 1)[1], float(low), float(high),
                               row.get("unit", "")))
    if not rows:
        raise StudyError("the specification has no row on vref.vref_v or vref.idd_ua")
    return rows


def study_crossings(args):
    """vref, the supply current and the loop at every crossing of the corner ranges, in both R1 cases."""
    from study import crossings as ranges
    try:
        spec = ranges.specification(SPEC)
        found = ranges.crossings(spec)
    except ranges.CrossingError as error:
        raise StudyError(str(error)) from None
    rows = vref_rows(spec)
    text = netlist()
    points = [Point(crossing.name, crossing.process, float(crossing.vdd), float(crossing.temp), crossing.passives)
              for crossing in found]
    jobs = [(args.out / "crossings" / f"{point.name}_{case}", point, case, text) for point in points for case in CASES]
    progress(f"crossings: {len(jobs)} probe runs, {args.workers} at a time")
    results = dict(zip([(job[1].name, job[2]) for job in jobs], pool(loop_run, jobs, args.workers)))

    table, figures = [], {}
    for crossing in found:
        values = {case: results[(crossing.name, case)] for case in CASES}
        figures[crossing.name] = {"vref_v": {case: values[case][0]["vref_v"] for case in CASES},
                                  "idd_ua": {case: values[case][0]["idd_ua"] for case in CASES}}
        table.append([crossing.name, crossing.process, f"{crossing.vdd:g}", f"{crossing.temp:g}", crossing.passives,
                      crossing.corner or "none", *(" / ".join(form.format(pick(values[case])) for case in CASES)
                                                  for form, pick in COLUMNS)])
    lines = rst_table(["crossing", "process", "vdd (V)", "temp (C)", "passives", "signed corner", "vref (V)",
                       "supply (uA)", "gain at 1 Hz (dB)", "crossover (kHz)", "phase margin (deg)"], table)
    lines += ["Each cell gives R1 as simulated / R1 at the card coefficient.", ""]

    # Name the worst crossing of each row, every miss and the least margin
    worst, misses = ranges.judge(rows, figures)
    lines += ["The worst crossing of each row of the vref bench:", ""]
    for row in rows:
        name, case, value = worst[row.name]
        lines.append(f"- {row.name} ({ranges.bound_text(row)}): {value:.5g} at {name}, {CASES[case]}")
    lines += [""] + (["Crossings that miss a row:", ""] + [f"- {name}: {row} is {value:.5g}, {CASES[case]}"
                                                          for row, name, case, value in misses]
                     if misses else ["No crossing misses a row."])
    name, case = least(results, lambda key: results[key][1].margin_deg)
    lines += ["", f"The least phase margin is {results[(name, case)][1].margin_deg:.1f} degrees, at {name} with "
              f"{CASES[case]}.", ""]
    return lines + rerun_note(f"{name} {case}" for (name, case), (values, _) in results.items()
                              if values.get("sparse_rerun"))


COLUMNS = [("{:.4f}", lambda result: result[0]["vref_v"]), ("{:.2f}", lambda result: result[0]["idd_ua"]),
           ("{:.1f}", lambda result: result[1].gain_db), ("{:.0f}", lambda result: result[1].crossover_hz / 1e3),
           ("{:.1f}", lambda result: result[1].margin_deg)]


STUDIES = {"loop": study_loop, "check": study_check, "mismatch": study_mismatch, "attempts": study_attempts, "stretch": study_stretch,
           "crossings": study_crossings}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Studies of the bandgap on its schematic, outside CI")
    parser.add_argument("study", choices=sorted(STUDIES))
    parser.add_argument("--out", default=str(RUNS), help="run folder (default build/study/bandgap)")
    parser.add_argument("--workers", type=int, default=WORKERS, choices=range(1, 5), help="ngspice runs at once")
    args = parser.parse_args(argv)
    args.out = pathlib.Path(args.out).resolve()
    command = " ".join(["python3 -m study.bandgap", *(argv if argv is not None else sys.argv[1:])])
    start, stamp = time.monotonic(), time.strftime("%Y-%m-%d %H:%M")
    try:
        lines = STUDIES[args.study](args)
    except (StudyError, card.CardError, OSError) as error:
        print(f"bandgap: {args.study}: {error}", file=sys.stderr)
        return 1
    minutes = (time.monotonic() - start) / 60
    print("\n".join([*generated(command), *lines,
                     f"Run: ``{command}``, started {stamp}, {minutes:.1f} minutes on {args.workers} ngspice processes.",
                     ""]), end="")
    progress(f"{args.study} done in {minutes:.1f} minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
