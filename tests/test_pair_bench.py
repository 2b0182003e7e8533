# Pair bench cross-checks

import math
import re
from pathlib import Path

import pytest

import ngspice

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "build" / "benches" / "pair.spice"
CELL = ROOT / "build" / "netlist" / "ota_input_pair.spice"
FIGURES = ("vos_mv", "imbalance_pct")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PLANTED_MV = 2.0
WIDTH_STEP = 1.02


class BenchError(RuntimeError):
    pass


def run_bench(deck, folder, cell=CELL):
    if not deck.is_file():
        raise BenchError(f"no deck at {deck}")
    try:
        output = ngspice.run_with_cells(deck.read_text(), folder, [cell])
    except ngspice.SimulationError as error:
        raise BenchError(str(error)) from None

    # Read the figures
    values = {name: float(value) for name, value in re.findall(rf"(?m)^(\w+) = ({NUMBER})\s*$", output)}
    missing = [name for name in FIGURES if not math.isfinite(values.get(name, math.nan))]
    if missing:
        raise BenchError(f"no finite value printed for {', '.join(missing)}")
    return values


def plant_gate_offset(text, port, millivolts):
    # Put a series source between the bench's gate net and one gate of the offset pair
    index = {"ga": 0, "gb": 1}[port]
    pattern = re.compile(r"(?im)^(xoffset)\s+(.*)\s+(ota_input_pair)\s*$")
    found = pattern.findall(text)
    assert len(found) == 1, "the deck should hold one xoffset instance"
    name, nodes, cell = found[0]
    nodes = nodes.split()
    net = nodes[index]
    nodes[index] = f"{net}_planted"
    planted = f"{name} {' '.join(nodes)} {cell}\nVplant {net}_planted {net} {millivolts}m"
    return pattern.sub(lambda match: planted, text)


def widen_gate(text, gate, factor):
    changed = 0
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) > 2 and words[0][0] in "Xx" and words[2] == gate:
            line = re.sub(r"\bw=(" + NUMBER + ")", lambda match: f"w={float(match[1]) * factor:.6g}", line)
            changed += 1
        lines.append(line)
    return "\n".join(lines) + "\n", changed


@pytest.fixture(scope="module")
def deck_text():
    assert DECK.is_file(), f"{DECK} is missing; run 'make netlists'"
    assert CELL.is_file(), f"{CELL} is missing; run 'make layout'"
    return DECK.read_text()


def test_matched_pair_reads_zero(deck_text, tmp_path):
    print("pair bench: matched schematic pair")
    values = run_bench(DECK, tmp_path)
    print(f"pair bench: vos_mv = {values['vos_mv']:.4g}, imbalance_pct = {values['imbalance_pct']:.4g}")
    assert abs(values["vos_mv"]) < 0.005
    assert values["imbalance_pct"] < 0.005


@pytest.mark.parametrize("port, expected", [("gb", PLANTED_MV), ("ga", -PLANTED_MV)])
def test_planted_offset(deck_text, tmp_path, port, expected):
    print(f"pair bench: planted +{PLANTED_MV:g} mV in series with {port}")

    # A source in series with gb is balanced by ga sitting above gb, so vos_mv comes back positive
    deck = tmp_path / "planted.spice"
    deck.write_text(plant_gate_offset(deck_text, port, PLANTED_MV))
    values = run_bench(deck, tmp_path)
    print(f"pair bench: vos_mv = {values['vos_mv']:.5g}, expected {expected:+g}")
    assert values["vos_mv"] == pytest.approx(expected, rel=0.05)


def test_wider_b_half(deck_text, tmp_path):
    print(f"pair bench: B half {100 * (WIDTH_STEP - 1):g} % wider")
    cell, changed = widen_gate(CELL.read_text(), "gb", WIDTH_STEP)
    assert changed == 16, f"widened {changed} B units, expected 16"
    (tmp_path / "wide.spice").write_text(cell)
    values = run_bench(DECK, tmp_path, cell=tmp_path / "wide.spice")

    # In weak inversion the current follows W, so the halves differ by 2 (r - 1) / (r + 1)
    expected = 200 * (WIDTH_STEP - 1) / (WIDTH_STEP + 1)
    print(f"pair bench: imbalance_pct = {values['imbalance_pct']:.4g}, expected {expected:.4g}")
    print(f"pair bench: vos_mv = {values['vos_mv']:.4g}, expected negative")

    # The kit's narrow-width threshold term (k3) takes about 0.08 points off a 2 % step at W = 31.25 um.
    # Allow 0.15 points, which still refuses half or twice the step.
    assert values["imbalance_pct"] == pytest.approx(expected, abs=0.15)
    assert values["vos_mv"] < 0


@pytest.mark.parametrize("damage, reason", [
    ("unknown cell", "ngspice exit"),
    ("cut short", "ngspice exit"),
    ("figure renamed", "no finite value"),
    ("empty", "is empty"),
])
def test_damaged_deck_raises(deck_text, tmp_path, damage, reason):
    print(f"pair bench: damaged deck, {damage}")
    if damage == "unknown cell":
        text = re.sub(r"(?m) ota_input_pair$", " ota_input_pair_missing", deck_text)
    elif damage == "cut short":
        text = deck_text[: deck_text.index(".control")]
    elif damage == "figure renamed":
        text = deck_text.replace("print vos_mv", "print vos_mv_missing")
    else:
        text = ""
    deck = tmp_path / "damaged.spice"
    deck.write_text(text)
    with pytest.raises(BenchError, match=reason):
        run_bench(deck, tmp_path)


def test_missing_deck_raises(tmp_path):
    print("pair bench: missing deck")
    with pytest.raises(BenchError, match="no deck"):
        run_bench(tmp_path / "absent.spice", tmp_path)
