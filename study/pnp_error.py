# What the 1:8 pnp array's dVBE error is made of
import argparse
import math
import os
import pathlib
import re
import sys
from dataclasses import dataclass

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURES = ("dvbe_dev_pct", "ideal_mv", "vbe_mv", "vbe8_mv", "alpha1", "alpha8", "base_term_pct")
RUN_TITLE = re.compile(rf"^\* run at (\w+), ({NUMBER}) V, ({NUMBER}) C")
FOLDER = re.compile(r"^(\w+?)_ibranch_(.+)$")
CARD = pathlib.Path("sky130A/libs.tech/combined/continuous/models_bjt.spice")
DEVICE = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
BENCH_CURRENT = "0.33u"
LIMIT = 2.0
SUFFIX = {"n": 1e-9, "u": 1e-6}


class StudyError(RuntimeError):
    pass


def progress(text):
    print(f"pnp_error: {text}", file=sys.stderr, flush=True)


@dataclass
class Card:
    nf: float
    var: float
    ikf: float


@dataclass
class Point:
    corner: str
    temp: float
    current: float
    values: dict

    @property
    def total(self):
        return self.values["dvbe_dev_pct"]


def card_values(text):
    """NF, VAR and IKF of the kit's pnp_05v5_W3p40L3p40 from its model file."""
    start = text.find(f".subckt  {DEVICE} ")
    if start < 0:
        start = text.find(f".subckt {DEVICE} ")
    end = text.find(f".ends {DEVICE}", start)
    if start < 0 or end < 0:
        raise StudyError(f"no subcircuit {DEVICE} in the model file")
    block = text[start:end]

    def find(pattern, name):
        match = re.search(pattern, block)
        if not match:
            raise StudyError(f"no {name} in the model of {DEVICE}")
        return float(match.group(1))

    scale = find(rf"\bdknfpp5x\s*=\s*({NUMBER})", "dknfpp5x")
    nf = find(rf"\bnf\s*=\s*'({NUMBER})\*dknfpp5x'", "nf") * scale
    return Card(nf=nf, var=find(rf"\bvar\s*=\s*({NUMBER})", "var"), ikf=find(rf"\bikf\s*=\s*({NUMBER})", "ikf"))


def read_card():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StudyError("PDK_ROOT is not set")
    path = pathlib.Path(root) / CARD
    if not path.is_file():
        raise StudyError(f"no model file at {path}")
    return card_values(path.read_text())


def current(text):
    """A current written as signoff's --at writes it (30n, 0.33u, 1u)."""
    match = re.fullmatch(rf"({NUMBER})([nu])", text)
    if not match:
        raise StudyError(f"current {text!r} is not a number in n or u")
    return float(match.group(1)) * SUFFIX[match.group(2)]


def read_point(folder):
    """One run's corner, temperature, current and printed figures."""
    name = FOLDER.match(folder.name)
    if not name:
        raise StudyError(f"run folder {folder.name} names no corner and ibranch")
    deck, log = folder / "run.sp", folder / "run.log"
    for path in (deck, log):
        if not path.is_file():
            raise StudyError(f"no {path.name} in {folder}")
    title = RUN_TITLE.match(deck.read_text().splitlines()[0] if deck.read_text() else "")
    if not title:
        raise StudyError(f"the deck in {folder} has no run title")
    text = log.read_text()
    values = {}
    for figure in FIGURES:
        found = re.findall(rf"(?m)^{figure}\s*=\s*(\S+)\s*$", text)
        if len(found) != 1:
            raise StudyError(f"{figure} printed {len(found)} times in {log}")
        if not re.fullmatch(NUMBER, found[0]) or not math.isfinite(float(found[0])):
            raise StudyError(f"{figure} is garbled in {log}: {found[0]!r}")
        values[figure] = float(found[0])
    return Point(name.group(1), float(title.group(3)), current(name.group(2)), values)


def terms(point, card):
    """The error in % split into the emission coefficient, the base current,
    the reverse Early effect and what is left (knee current and resistance).

    With VBC = 0, dVBE = NF UT [ln 8 + ln(alpha1 / alpha8) + ln(qb1 / qb8)],
    and the reverse Early voltage alone gives qb = 1 / (1 - VBE / VAR).
    """
    values = point.values
    vbe1, vbe8 = values["vbe_mv"] / 1000, values["vbe8_mv"] / 1000
    if not (0 < vbe8 < vbe1 < card.var):
        raise StudyError(f"{point.corner} {point.current:g} A: VBE {vbe1:g} and {vbe8:g} V are out of order")
    emission = 100 * (card.nf - 1)
    base = card.nf * values["base_term_pct"]
    early = 100 * card.nf * math.log((1 - vbe8 / card.var) / (1 - vbe1 / card.var)) / math.log(8)
    return {"total": point.total, "emission": emission, "base": base, "early": early,
            "rest": point.total - emission - base - early}


def read_points(folder):
    folders = sorted(path for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []
    if not folders:
        raise StudyError(f"no runs in {folder}")
    return [read_point(path) for path in folders]


def report(points, card, expected=()):
    found = {point.current for point in points}
    for text in expected:
        if not any(math.isclose(current(text), value) for value in found):
            raise StudyError(f"no run at {text}A")
    lines = []
    lines.append("Error of dVBE against kT/q ln 8 in the 1:8 pnp array, on the schematic (signoff sim --schematic).")
    lines.append("Generated by study/pnp_error.py from the runs of make pnp-error; do not edit.")
    lines.append(f"Card values read from {CARD}: NF {card.nf:.6g}, VAR {card.var:g} V, IKF {card.ikf:g} A.")
    lines.append("")

    # terms at the bench's current
    bench = [point for point in points if math.isclose(point.current, current(BENCH_CURRENT))]
    if not bench:
        raise StudyError(f"no run at the bench's current {BENCH_CURRENT}")
    lines.append(f"Terms at {BENCH_CURRENT}A a branch, in % of kT/q ln 8")
    lines.append(f"{'corner':16s} {'temp':>5s} {'total':>7s} {'NF':>7s} {'base':>7s} {'Early':>7s} {'rest':>7s}")
    for point in bench:
        part = terms(point, card)
        lines.append(f"{point.corner:16s} {point.temp:5g} {part['total']:7.3f} {part['emission']:7.3f} "
                     f"{part['base']:7.3f} {part['early']:7.3f} {part['rest']:7.3f}")
    lines.append("")

    # error over the branch current
    currents = sorted({point.current for point in points})
    corners = list(dict.fromkeys(point.corner for point in points))
    table = {(point.corner, point.current): point.total for point in points}
    lines.append(f"Error in % over the branch current (* marks more than {LIMIT:g} %)")
    lines.append(f"{'corner':16s}" + "".join(f"{value * 1e6:>9.3g}u" for value in currents))
    for corner in corners:
        cells = []
        for value in currents:
            error = table.get((corner, value))
            if error is None:
                raise StudyError(f"no run at {corner} and {value:g} A")
            cells.append(f"{error:9.3f}{'*' if abs(error) > LIMIT else ' '}")
        lines.append(f"{corner:16s}" + "".join(cells))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Split the pnp array's dVBE error into its terms")
    parser.add_argument("runs", type=pathlib.Path, help="the bench's run folders, build/signoff/primitives.sim.pnp/spec/pnp")
    parser.add_argument("--currents", default=BENCH_CURRENT, help="the currents that must each have runs, as 30n,0.33u")
    args = parser.parse_args(argv)
    try:
        progress(f"reading {args.runs}")
        points = read_points(args.runs)
        progress(f"{len(points)} runs, reading the card")
        print(report(points, read_card(), args.currents.split(",")), end="")
    except StudyError as error:
        print(f"pnp_error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
