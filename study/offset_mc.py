# Amplifier offset over mismatch samples
import argparse
import math
import os
import pathlib
import re
import statistics
import sys
from dataclasses import dataclass

from inclay import spice
from inclay.checks import operating_point

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SAMPLE = re.compile(r"tt_sample_(\d+)")
FIGURE = re.compile(r"(?m)^vos_mv\b.*$")
SIGNOFF_SAMPLES = 30
OP_TABLE = "build/signoff/ota.sim.op/spec/op/tt/sim/devices.tsv"
KIT_MODELS = pathlib.Path("sky130A/libs.tech/combined/continuous")
DUT = "ota"


class OffsetError(RuntimeError):
    pass


def progress(text):
    print(f"offset_mc: {text}", file=sys.stderr, flush=True)


@dataclass
class Sample:
    number: int
    seed: int
    vos_mv: float


@dataclass
class Summary:
    count: int
    mean: float
    sigma: float
    worst: Sample
    first_sigma: float | None


def read_figure(log, number):
    """The one vos_mv of a sample's log, refusing a missing, repeated or garbled line."""
    if not log.is_file():
        raise OffsetError(f"sample {number} has no log at {log}")
    found = FIGURE.findall(log.read_text())
    if not found:
        raise OffsetError(f"sample {number} printed no vos_mv in {log}")
    if len(found) > 1:
        raise OffsetError(f"sample {number} printed vos_mv {len(found)} times in {log}")
    match = re.fullmatch(rf"vos_mv = ({NUMBER})\s*", found[0])
    if not match or not math.isfinite(float(match.group(1))):
        raise OffsetError(f"sample {number} has a garbled line in {log}: {found[0]!r}")
    return float(match.group(1))


def read_seed(header, number):
    """The seed of a sample, which must also switch the kit's mismatch on."""
    if not header.is_file():
        raise OffsetError(f"sample {number} has no header at {header}")
    text = header.read_text()
    if not re.search(r"(?mi)^\.param\s+mc_mm_switch\s*=\s*1\s*$", text):
        raise OffsetError(f"sample {number} ran without mismatch: {header} sets no MC_MM_SWITCH=1")
    seeds = re.findall(r"(?mi)^\.options?\b.*?\bseed\s*=\s*(\d+)\b", text)
    if len(seeds) != 1:
        raise OffsetError(f"sample {number} names {len(seeds)} seeds in {header}, not one")
    return int(seeds[0])


def read_samples(run, count):
    """Samples 1 to count of a run's offset row, each with its seed and figure."""
    folder = pathlib.Path(run) / "spec" / "offset"
    if not folder.is_dir():
        raise OffsetError(f"no offset samples in {run}: run 'signoff sim signoff/ota.toml offset --samples {count}'")
    numbers = {}
    for entry in sorted(folder.iterdir()):
        match = SAMPLE.fullmatch(entry.name)
        if not match or not entry.is_dir():
            raise OffsetError(f"{entry} is not a tt mismatch sample")
        numbers[int(match.group(1))] = entry

    # Take exactly samples 1 to count, the draw that sign-off's row uses
    missing = [number for number in range(1, count + 1) if number not in numbers]
    extra = sorted(set(numbers) - set(range(1, count + 1)))
    if missing or extra:
        raise OffsetError(f"{folder} holds {len(numbers)} samples where {count} were asked for"
                          + (f"; missing {shown(missing)}" if missing else "") + (f"; beyond them {shown(extra)}" if extra else ""))
    samples = [Sample(number, read_seed(numbers[number] / "header.spice", number),
                      read_figure(numbers[number] / "command.log", number)) for number in range(1, count + 1)]

    seeds = [sample.seed for sample in samples]
    if len(set(seeds)) != len(seeds):
        raise OffsetError(f"two samples of {folder} share a seed, so they are one draw")
    return samples


def shown(numbers, most=5):
    text = ", ".join(str(number) for number in numbers[:most])
    return text + (f" and {len(numbers) - most} more" if len(numbers) > most else "")


def summarize(samples, first=SIGNOFF_SAMPLES):
    """Mean, sample standard deviation, the largest |vos| and the sigma of samples 1 to first."""
    if len(samples) < 2:
        raise OffsetError(f"a sigma needs two samples or more, not {len(samples)}")
    values = [sample.vos_mv for sample in samples]
    worst = max(samples, key=lambda sample: abs(sample.vos_mv))
    head = [sample.vos_mv for sample in samples if sample.number <= first]
    first_sigma = statistics.stdev(head) if len(head) == first else None
    return Summary(len(samples), statistics.mean(values), statistics.stdev(values), worst, first_sigma)


def kit_coefficient(models, model):
    """The kit's threshold matching coefficient of a model in V um, from models_global.spice."""
    text = (models / "models_global.spice").read_text()
    found = re.findall(rf"(?mi)^\+?\s*sw_mm_vth0_{re.escape(model)}\s*=\s*({NUMBER})\s*(?:;.*)?$", text)
    if len(found) != 1:
        raise OffsetError(f"{models / 'models_global.spice'} gives {len(found)} values of sw_mm_vth0_{model}, not one")
    return float(found[0])


def kit_subcircuit(text, model):
    """The parameter lines of a kit subcircuit, joined and in lower case without spaces."""
    start = re.search(rf"(?mi)^\.subckt\s+{re.escape(model)}\s", text)
    if not start:
        raise OffsetError(f"the kit defines no subcircuit {model}")
    end = re.compile(r"(?mi)^\.ends\b").search(text, start.end())
    if not end:
        raise OffsetError(f"the kit's subcircuit {model} has no .ends")
    block = "\n".join(line.split(";")[0] for line in text[start.start():end.start()].splitlines() if not line.startswith("*"))
    return re.sub(r"\s+", "", re.sub(r"\n\+", " ", block)).lower()


def size_factor(text, model, width, length):
    """The factor by which the kit scales the mismatch draw of one device.

    The nfet's subcircuit scales its whole threshold shift, mismatch included, by three terms
    in 1/L, 1/W and 1/(W L); the pfet's applies them to the global shift alone.
    """
    block = kit_subcircuit(text, model)
    term = f"sw_mm_vth0_{model}*mismatch_factor*mc_mm_switch*agauss(0,1.0,1)/sqrt(l*w*mult)"
    delvto = re.search(r"delvto=\{([^}]*)\}", block)
    if not delvto:
        raise OffsetError(f"the kit's {model} sets no delvto")
    expression = delvto.group(1)
    if expression.endswith("+" + term) and expression.count(term) == 1:
        return 1.0
    shift = re.search(r"swx_vth=\{([^}]*)\}", block)
    part = rf"\(({NUMBER})\*({NUMBER})/(l|w|\(w\*l\))\+({NUMBER})\)"
    added = shift and re.search(rf"(?:^|\+){re.escape(term)}(?:\+|$)", shift.group(1))
    if not (added and re.fullmatch(rf"swx_vth(?:\*{part})*", expression)):
        raise OffsetError(f"can't tell how the kit's {model} scales its mismatch: delvto={{{expression}}}")
    sizes = {"l": length, "w": width, "(w*l)": width * length}
    factor = 1.0
    for scale, numerator, size, offset in re.findall(part, expression):
        factor *= float(scale) * float(numerator) / sizes[size] + float(offset)
    return factor


def read_size(device):
    """Total W and L of a device in um, for one instance with m and mult at 1."""
    try:
        width, length = float(device.params["w"]), float(device.params["l"])
        copies = [float(device.params.get(key, "1")) for key in ("m", "mult")]
    except (KeyError, ValueError):
        raise OffsetError(f"{device.name} has no numeric w and l: {device.params}") from None
    if copies != [1.0, 1.0]:
        raise OffsetError(f"{device.name} has m or mult above 1, which this calculation does not take")
    return width, length


def input_sigma(pair, load, ratio):
    """Input-referred offset sigma from the pair's and the load's threshold sigmas and gm3/gm1."""
    return math.sqrt(pair[0] ** 2 + pair[1] ** 2 + ratio ** 2 * (load[0] ** 2 + load[1] ** 2))


def group_sigma(sigmas, gms=None):
    """Threshold sigma of parallel units, each with its own draw, weighted by its gm."""
    gms = gms or [1.0] * len(sigmas)
    return math.sqrt(sum((gm * sigma) ** 2 for gm, sigma in zip(gms, sigmas))) / sum(gms)


def pair_sides(devices, gates):
    """The input pair's two sides: the devices whose gate is each input net."""
    sides = [[device for device in devices if device.gate == gate] for gate in gates]
    for gate, side in zip(gates, sides):
        if not side:
            raise OffsetError(f"no device has its gate on the input net {gate}")
        if len({device.drain for device in side}) != 1 or len({device.model for device in side}) != 1:
            raise OffsetError(f"the pair's side on {gate} has more than one drain net or model")
    return sides


def load_sides(devices, sides):
    """The first-stage load: the other devices on each side's drain net."""
    pair = {device.name for side in sides for device in side}
    loads = [[device for device in devices if device.drain == side[0].drain and device.name not in pair] for side in sides]
    for side, load in zip(sides, loads):
        if not load:
            raise OffsetError(f"no load device on the drain net {side[0].drain}")
    return loads


@dataclass
class Group:
    label: str
    model: str
    units: int
    width: float
    length: float
    coefficient: float
    factor: float
    sigma: float
    gm: float


@dataclass
class Hand:
    groups: list
    ratio: float
    pair_mv: float
    load_mv: float
    sigma_mv: float
    mismatch_factor: float
    models: pathlib.Path
    netlist: pathlib.Path
    table: pathlib.Path


def hand_calculation(run, table, pdk_root):
    """Offset sigma from the kit's coefficients, the simulated netlist and the tt operating point."""
    if not pdk_root:
        raise OffsetError("PDK_ROOT is not set")
    models = pathlib.Path(pdk_root) / KIT_MODELS
    sample = pathlib.Path(run) / "spec" / "offset" / "tt_sample_1"
    netlist, deck = sample / "sim" / "cells.spice", sample / "sim" / "offset.spice"
    for path in (models / "models_global.spice", models / "models_fet.spice", netlist, deck):
        if not path.is_file():
            raise OffsetError(f"no {path}")

    # Read the devices and their nets as the offset bench connects them
    text = netlist.read_text() + "\n" + deck.read_text()
    subcircuits, top = spice.read(text)
    duts = [item for item in top if item.model == DUT]
    if len(duts) != 1 or DUT not in subcircuits:
        raise OffsetError(f"{deck} holds {len(duts)} instances of {DUT}, not one")
    nets = dict(zip(subcircuits[DUT].ports, duts[0].nodes))
    devices = spice.devices(text)
    sides = pair_sides(devices, [nets["inn"], nets["inp"]])
    loads = load_sides(devices, sides)

    # Take gm from the tt operating point
    rows = {row.device: row for row in operating_point.read_table(table)}
    for device in [*sum(sides, []), *sum(loads, [])]:
        if device.name not in rows or rows[device.name].model != device.model:
            raise OffsetError(f"{table} has no {device.model} {device.name}; run the op bench on the same netlist")

    # Read the kit's coefficients and the mismatch factor that the samples ran with
    header = (sample / "header.spice").read_text()
    found = re.findall(rf"(?mi)^\.param\s+mismatch_factor\s*=\s*({NUMBER})\s*$", header)
    if len(found) != 1:
        raise OffsetError(f"{sample / 'header.spice'} sets mismatch_factor {len(found)} times, not once")
    mismatch_factor = float(found[0])
    kit_fets = (models / "models_fet.spice").read_text()
    coefficients, factors = {}, {}

    # Work out each side's threshold sigma
    groups = []
    labels = ["pair, gate on inn", "pair, gate on inp"]
    labels += [f"load {load[0].name}" if len(load) == 1 else f"load on {load[0].drain}" for load in loads]
    for label, group in zip(labels, [*sides, *loads]):
        sigmas, gms, sizes = [], [], []
        for device in group:
            width, length = read_size(device)
            model = device.model
            if model not in coefficients:
                coefficients[model] = kit_coefficient(models, model)
            if (model, width, length) not in factors:
                factors[model, width, length] = size_factor(kit_fets, model, width, length)
            factor = factors[model, width, length]
            sigmas.append(mismatch_factor * factor * coefficients[model] / math.sqrt(width * length))
            gms.append(rows[device.name].gm)
            sizes.append((model, length, factor))
        if len(set(sizes)) != 1:
            raise OffsetError(f"the {label} mixes models, lengths or size factors")
        model, length, factor = sizes[0]
        width = sum(read_size(device)[0] for device in group)
        groups.append(Group(label, model, len(group), width, length, coefficients[model], factor,
                            group_sigma(sigmas, gms), sum(gms)))

    pair, load = groups[:2], groups[2:]
    ratio = statistics.mean(group.gm for group in load) / statistics.mean(group.gm for group in pair)
    sigma = input_sigma([group.sigma for group in pair], [group.sigma for group in load], ratio)
    pair_alone = input_sigma([group.sigma for group in pair], [0.0, 0.0], 0.0)
    load_alone = input_sigma([0.0, 0.0], [group.sigma for group in load], ratio)
    return Hand(groups, ratio, pair_alone * 1e3, load_alone * 1e3, sigma * 1e3, mismatch_factor, models, netlist,
                pathlib.Path(table))


def netlist_kind(run):
    """Whether the run's samples simulated the block's extraction or the schematic."""
    path = pathlib.Path(run) / "spec" / "offset" / "tt_sample_1" / "sim" / "cells.spice"
    if not path.is_file():
        raise OffsetError(f"no {path}")
    # signoff heads the cells with comment lines, one of which names an extraction
    heading = []
    with path.open() as netlist:
        for line in netlist:
            if not line.startswith("*"):
                break
            heading.append(line.lower())
    return "the block's extracted netlist" if any("extracted by magic" in line for line in heading) else "the schematic"


def report(summary, hand, command, count, samples, kind="the schematic"):
    if all(sample.seed == sample.number for sample in samples):
        seeds = "Sample N ran with seed N."
    else:
        seeds = f"The seeds run from {min(sample.seed for sample in samples)} to {max(sample.seed for sample in samples)}."
    if summary.first_sigma is None:
        first, first_ratio = f"not available from {count} samples", "not available"
    else:
        first, first_ratio = f"{summary.first_sigma:.4f}", f"{summary.first_sigma / hand.sigma_mv:.3f}"
    rows = [("samples read", f"{summary.count}"), ("mean (mV)", f"{summary.mean:.4f}"), ("sigma (mV)", f"{summary.sigma:.4f}"),
            ("worst sample (mV)", f"{summary.worst.vos_mv:.4f} in sample {summary.worst.number}"),
            ("hand-calculated sigma (mV)", f"{hand.sigma_mv:.4f}"),
            ("sigma over hand calculation", f"{summary.sigma / hand.sigma_mv:.3f}"),
            (f"sigma of samples 1 to {SIGNOFF_SAMPLES} (mV)", first),
            (f"{SIGNOFF_SAMPLES}-sample sigma over hand calculation", first_ratio)]
    lines = [f"CTIA amplifier input offset over mismatch samples at tt on {kind}, written by",
             f"'{command}' from the run of 'signoff sim signoff/ota.toml offset --samples {count}"
             f"{' --schematic' if kind == 'the schematic' else ''}'.",
             "You can regenerate it with 'make mc'.", ""]
    lines += [f"{label:40}{value}" for label, value in rows]
    lines += [
        "",
        "Sigma is the sample standard deviation, as in the sign-off row. " + seeds,
        f"Sign-off's row runs samples 1 to {SIGNOFF_SAMPLES} with the same seeds, so its figure is the",
        f"{SIGNOFF_SAMPLES}-sample sigma above. A sigma of n samples scatters by about 1/sqrt(2(n - 1))",
        "of itself, which is 13 % at 30 samples and 4 % at 300.",
        "",
        "Hand calculation",
        "",
        "The kit shifts each MOSFET's threshold with sigma A / sqrt(W L), where W is the instance's",
        "total width. A group of parallel units, each with its own draw, has the gm-weighted root sum",
        "of their sigmas, which for equal units is A / sqrt(W L) with the group's total W. The offset",
        "referred to the input is sqrt(sigma1^2 + sigma2^2 + (gm3/gm1)^2 (sigma3^2 + sigma4^2)).",
        "The nfet's size factors from the kit's subcircuit are included, because the kit applies them",
        "to its mismatch draw. The second stage and the bias are left out, because their mismatch",
        "reaches the input divided by the first stage's gain.",
        "",
        f"{'group':26}{'model':26}{'units':>6}{'W (um)':>9}{'L (um)':>8}{'A (mV um)':>11}{'factor':>8}"
        f"{'sigma (mV)':>12}{'gm (uS)':>9}",
    ]
    for group in hand.groups:
        lines.append(f"{group.label:26}{group.model:26}{group.units:>6}{group.width:>9.4g}{group.length:>8.4g}"
                     f"{group.coefficient * 1e3:>11.4g}{group.factor:>8.4f}{group.sigma * 1e3:>12.4f}{group.gm * 1e6:>9.3f}")
    lines += [
        "",
        f"{'gm3/gm1':40}{hand.ratio:.4f}",
        f"{'pair alone (mV)':40}{hand.pair_mv:.4f}",
        f"{'load referred to the input (mV)':40}{hand.load_mv:.4f}",
        f"{'amplifier (mV)':40}{hand.sigma_mv:.4f}",
        "",
        f"A and the size factors come from $PDK_ROOT/{KIT_MODELS}/models_global.spice and",
        f"models_fet.spice, with mismatch_factor {hand.mismatch_factor:g} from the samples' header. The devices come from",
        f"{hand.netlist},",
        f"and gm from {hand.table}.",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the offset's mismatch statistics beside its hand calculation")
    parser.add_argument("run", help="a signoff sim folder of the offset bench, such as build/signoff/ota.sim.offset")
    parser.add_argument("--samples", type=int, default=300, help="the samples that the run must hold, numbered 1 to N")
    parser.add_argument("--op", default=OP_TABLE, help="the device table of the op bench at tt")
    parser.add_argument("--hand", help="the offset run whose netlist the hand calculation reads (default: RUN)")
    args = parser.parse_args(argv)
    command = f"python3 -m study.offset_mc {args.run} --samples {args.samples}"
    if args.op != OP_TABLE:
        command += f" --op {args.op}"
    if args.hand:
        command += f" --hand {args.hand}"
    try:
        progress(f"reading {args.samples} samples in {args.run}")
        samples = read_samples(args.run, args.samples)
        summary = summarize(samples)
        progress(f"sigma {summary.sigma:.4f} mV over {summary.count} samples; hand calculation from {args.op}")
        hand = hand_calculation(args.hand or args.run, args.op, os.environ.get("PDK_ROOT"))
        progress(f"hand-calculated sigma {hand.sigma_mv:.4f} mV")
        print(report(summary, hand, command, args.samples, samples, netlist_kind(args.run)), end="")
    except (OffsetError, spice.NetlistError, operating_point.OperatingPointError, OSError) as error:
        print(f"offset_mc: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
