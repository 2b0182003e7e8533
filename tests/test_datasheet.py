# Datasheet table
from pathlib import Path

import pytest

from study import datasheet

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"


def build(values="values.csv"):
    corners, rows = datasheet.read_limits(CASES / "two.limits.toml")
    return datasheet.table(datasheet.read_values(CASES / values), corners, rows, "test")


def cells(text):
    """The table's rows as lists of cells."""
    rows = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("* - "):
            rows.append([stripped[4:]])
        elif stripped.startswith("-") and rows:
            rows[-1].append(stripped[2:])
    return rows


def test_every_row_at_every_corner():
    print("datasheet: table of the two-corner case")
    rows = cells(build())
    assert rows[0] == ["row", "limit", "tt", "ss_cold"]
    assert rows[1] == ["gain", "at least 70 dB", "83.1", "**69.99** (missed)"]
    assert rows[2] == ["noise", "at most 150 nV/rtHz", "**150.01** (missed)", "149.99"]
    assert rows[3] == ["offset", "at most 1 mV", "0.45", "mismatch at tt only"]
    assert rows[4] == ["weak_inversion", "at least 20", "21.7", "not judged"]
    assert rows[5] == ["width (stretch)", "at most 34", "no layout yet", ""]


def test_corner_of_the_configuration_follows_the_specifications():
    print("datasheet: a corner that the configuration adds gets a column after the specification's")
    corners, rows = datasheet.read_limits(CASES / "two.limits.toml", CASES / "extra_corner.toml")
    assert corners == ["tt", "ss_cold", "ss_extra"]
    table = cells(datasheet.table(datasheet.read_values(CASES / "values_extra.csv"), corners, rows, "test"))
    assert table[0] == ["row", "limit", "tt", "ss_cold", "ss_extra"]
    assert table[1] == ["gain", "at least 70 dB", "83.1", "**69.99** (missed)", "71.5"]
    assert table[4] == ["weak_inversion", "at least 20", "21.7", "not judged", "not judged"]

    # the same corners on a run that has no value at the added corner fail
    with pytest.raises(datasheet.DatasheetError, match="has no value at ss_extra"):
        datasheet.table(datasheet.read_values(CASES / "values.csv"), corners, rows, "test")


def test_missing_configuration_fails(tmp_path):
    print("datasheet: a missing configuration fails, through the crossings study's reader")
    with pytest.raises(datasheet.DatasheetError, match="can't read the configuration"):
        datasheet.read_limits(CASES / "two.limits.toml", tmp_path / "missing.toml")


@pytest.mark.parametrize("row, value, expected", [
    ({"min": 70}, 69.99, True), ({"min": 70}, 70.0, False),
    ({"max": 150}, 150.01, True), ({"max": 150}, 149.99, False),
    ({"min": 0.95, "max": 1.05}, 0.949, True), ({"min": 0.95, "max": 1.05}, 1.051, True),
    ({"min": 0.95, "max": 1.05}, 1.0, False), ({}, -5.0, False),
])
def test_missed_just_past_each_limit(row, value, expected):
    print(f"datasheet: {value} against {row}")
    assert datasheet.missed(row, value) is expected


@pytest.mark.parametrize("values, message", [
    ("absent.csv", "no values"),
    ("garbled.csv", "is not a number"),
    ("no_columns.csv", "no row, where and value columns"),
    ("missing_corner.csv", "gain has no value at ss_cold"),
    ("missing_samples.csv", "offset has no value"),
])
def test_refuses_a_bad_run(values, message):
    print(f"datasheet: table of {values}")
    with pytest.raises(datasheet.DatasheetError, match=message):
        build(values)


def test_layout_figure_from_the_layout():
    print("datasheet: a width just past its limit read from the layout")
    rows = cells(build("layout.csv"))
    assert rows[5] == ["width (stretch)", "at most 34", "**34.01** (missed)", "from the layout"]


def test_layout_figure_with_two_values_fails():
    print("datasheet: a layout figure with two values is refused")
    with pytest.raises(datasheet.DatasheetError, match="has 2 values"):
        build("layout_twice.csv")
