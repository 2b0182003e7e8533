# Crossings of the amplifier's corner ranges
import pytest

from study import crossings

SPEC = crossings.specification()
ROWS = {row.name: row for row in crossings.binding_rows(SPEC)}
SIGNED = [("ss_cold", ("ss", 1.62, -40, "high")), ("ss_hot", ("ss", 1.62, 85, "high")),
          ("ff_cold", ("ff", 1.98, -40, "low")), ("ff_hot", ("ff", 1.98, 85, "low")),
          ("ff_hot_low", ("ff", 1.62, 85, "low")), ("ss_cold_lowrc", ("ss", 1.62, -40, "low")),
          ("ff_hot_highrc", ("ff", 1.98, 85, "high")), ("ss_1v98_85_low", ("ss", 1.98, 85, "low"))]
OUTPUT = "idd_ua = 2.5\nidd_ua_sim = 2.5\nidd_ua_card = 2.3\nvds_ut_min = 9.7\nvds_ut_min_sim = 9.7\nvds_ut_min_card = 9.8\n"


def results(figure, first, second):
    return {"ss_1v62_m40_high": {figure: {"sim": first, "card": first}},
            "ff_1v98_85_low": {figure: {"sim": second, "card": second}}}


def test_sixteen_distinct_crossings():
    found = crossings.crossings(SPEC)
    print(f"crossings: {len(found)} crossings")
    assert len(found) == 16
    assert len({crossing.name for crossing in found}) == 16
    assert len({(crossing.process, crossing.vdd, crossing.temp, crossing.passives) for crossing in found}) == 16


@pytest.mark.parametrize("corner, point", SIGNED)
def test_signed_corner_is_a_crossing(corner, point):
    print(f"crossings: {corner} at {point}")
    matches = [crossing for crossing in crossings.crossings(SPEC)
               if (crossing.process, crossing.vdd, crossing.temp, crossing.passives) == point]
    assert len(matches) == 1 and matches[0].corner == corner


def test_unreadable_configuration_fails(tmp_path):
    print("crossings: a configuration that is missing or not TOML fails")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]\nname = ")
    for config in (tmp_path / "missing.toml", garbled):
        with pytest.raises(crossings.CrossingError, match="can't read the configuration"):
            crossings.specification(config=config)


def test_binding_rows():
    print(f"crossings: binding rows {sorted(ROWS)}")
    assert sorted(ROWS) == ["gain", "phase_margin", "saturation", "supply_current", "ugf"]


@pytest.mark.parametrize("first, second, worst", [(82.0, 71.0, "ff_1v98_85_low"), (71.0, 82.0, "ss_1v62_m40_high")])
def test_worst_of_a_min_row(first, second, worst):
    print(f"crossings: worst gain of {first} and {second} dB")
    found, _ = crossings.judge([ROWS["gain"]], results("gain_db", first, second))
    assert found["gain"][0] == worst


@pytest.mark.parametrize("first, second, worst", [(5.5, 2.5, "ss_1v62_m40_high"), (2.5, 5.5, "ff_1v98_85_low")])
def test_worst_of_a_max_row(first, second, worst):
    print(f"crossings: worst supply current of {first} and {second} uA")
    found, _ = crossings.judge([ROWS["supply_current"]], results("idd_ua", first, second))
    assert found["supply_current"][0] == worst


def test_worst_case_of_one_crossing():
    print("crossings: worst R1 case of ugf 640 and 560 kHz")
    found, _ = crossings.judge([ROWS["ugf"]], {"ss_1v62_m40_high": {"ugf_khz": {"sim": 640.0, "card": 560.0}}})
    assert found["ugf"] == ("ss_1v62_m40_high", "card", 560.0)


@pytest.mark.parametrize("name", sorted(ROWS))
def test_limit_edges(name):
    row = ROWS[name]
    bound, outward = (row.low, -1) if row.low > float("-inf") else (row.high, 1)
    past, inside = bound + outward * 1e-6, bound - outward * 1e-6
    print(f"crossings: {name} at {past} and {inside} against {bound}")
    _, misses = crossings.judge([row], results(row.figure, past, inside))
    assert [(miss[0], miss[1]) for miss in misses] == [(name, "ss_1v62_m40_high")] * 2
    _, misses = crossings.judge([row], results(row.figure, bound, inside))
    assert misses == []


def test_figures_of_a_bench():
    print("crossings: figures of a good op output")
    assert crossings.figures(OUTPUT, ["idd_ua", "vds_ut_min"]) == {"idd_ua": {"sim": 2.5, "card": 2.3},
                                                                    "vds_ut_min": {"sim": 9.7, "card": 9.8}}


@pytest.mark.parametrize("output", [
    OUTPUT.replace("idd_ua_card = 2.3\n", ""),
    OUTPUT.replace("idd_ua_card = 2.3", "idd_ua_card = nan"),
    OUTPUT.replace("idd_ua_card = 2.3", "idd_ua_card = 2.3.1"),
    OUTPUT.replace("idd_ua_card = 2.3", "idd_ua_card ="),
    "",
])
def test_garbled_or_missing_figure_fails(output):
    print(f"crossings: op output {output[-40:]!r}")
    with pytest.raises(crossings.CrossingError):
        crossings.figures(output, ["idd_ua", "vds_ut_min"])


def test_header_carries_the_configuration_options(tmp_path):
    print("crossings: the header's option line carries [spice] options, as signoff's does")
    config = tmp_path / "ota.toml"
    config.write_text('[spice]\noptions = "klu"\n')
    crossing = crossings.crossings(SPEC)[0]
    text = crossings.header(crossing, {"cl": 2e-12}, crossings.spice_options(config))
    assert ".option seed=1 klu" in text.splitlines()


@pytest.mark.parametrize("body", ['[spice]\noptions = 3\n', '[spice\n'])
def test_unreadable_options_fail(tmp_path, body):
    print(f"crossings: a configuration of {body!r} is refused")
    config = tmp_path / "ota.toml"
    config.write_text(body)
    with pytest.raises(crossings.CrossingError):
        crossings.spice_options(config)


def test_missing_extracted_netlist_fails(tmp_path):
    print("crossings: a missing extracted netlist is refused before any bench runs")
    with pytest.raises(crossings.CrossingError, match="missing"):
        crossings.run_all(crossings.crossings(SPEC)[:1], {}, tmp_path, 1, extracted=tmp_path / "none.spice")
