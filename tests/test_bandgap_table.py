# Bandgap table of a sign-off run
import pytest

from study import bandgap_table

CORNERS = ["tt", "ss_cold"]
ROWS = [{"name": "works", "figure": "vref.vref_v", "min": 1.08, "max": 1.32, "unit": "V"},
        {"name": "line", "figure": "line.line_mv_v", "max": 2, "unit": "mV/V", "stretch": True},
        {"name": "output_spread", "figure": "vref.vref_v", "min": 1.176, "max": 1.224, "samples": 2, "stretch": True}]


def write_log(folder, figures, times=(("sim", 1.5), ("card", 2.5))):
    folder.mkdir(parents=True)
    lines = [f"bench: {case}: 1 points in {seconds} s" for case, seconds in times]
    lines += [f"{name} = {value}" for name, value in figures.items()]
    (folder / "command.log").write_text("\n".join(lines) + "\n")


def fake_run(tmp_path):
    spec = tmp_path / "spec"
    write_log(spec / "vref" / "tt", {"vref_v": 1.2012, "vref_v_sim": 1.2011, "vref_v_card": 1.2012})
    write_log(spec / "vref" / "ss_cold", {"vref_v": 1.2043, "vref_v_sim": 1.2043, "vref_v_card": 1.2015})
    write_log(spec / "line" / "tt", {"line_mv_v_sim": 1.68, "line_mv_v_card": 1.67})
    write_log(spec / "line" / "ss_cold", {"line_mv_v_sim": 0.29, "line_mv_v_card": 2.64})
    write_log(spec / "vref" / "tt_sample_1", {"vref_v_sim": 1.143, "vref_v_card": 1.1433}, ())
    write_log(spec / "vref" / "tt_sample_2", {"vref_v_sim": 1.2431, "vref_v_card": 1.2433}, ())
    return tmp_path


def test_tables_of_a_small_run(tmp_path):
    print("bandgap table: two corners, a corner row, a stretch row and a sample row")
    text = bandgap_table.tables(fake_run(tmp_path), CORNERS, ROWS, "test")
    assert "     - 1.2043 / 1.2015" in text
    assert "     - 0.29 / **2.64**" in text

    # The worst of line is the card case at ss_cold, and of the samples the farthest past its bound
    worst = text[text.index("The worst figure"):]
    assert "   * - line\n     - at most 2 mV/V\n     - **2.64**\n     - ss_cold\n     - card\n     - missed" in worst
    assert "     - **1.143**\n     - tt sample 1\n     - as simulated\n     - missed" in worst
    assert "     - 1.1430 (sample 1)\n     - 1.2431 (sample 2)\n     - 2 of 2" in text


@pytest.mark.parametrize("values, expected", [
    ([(1.68, "tt", "sim"), (2.64, "ss_cold", "card")], 2.64),
    ([(2.64, "ss_cold", "card"), (1.68, "tt", "sim")], 2.64),
])
def test_worst_of_a_max_row_in_both_orders(values, expected):
    print(f"bandgap table: worst line of {values}")
    assert bandgap_table.worst(values, ROWS[1])[0] == expected


@pytest.mark.parametrize("values, expected", [
    ([(1.19, "a", "sim"), (1.215, "b", "sim")], 1.215),
    ([(1.215, "b", "sim"), (1.19, "a", "sim")], 1.215),
    ([(1.17, "a", "sim"), (1.23, "b", "card")], 1.17),
    ([(1.23, "b", "card"), (1.17, "a", "sim")], 1.17),
])
def test_worst_of_a_window_in_both_orders(values, expected):
    # 1.215 lies 0.009 / 1.224 under the top, 1.19 lies 0.014 / 1.176 over the bottom; 1.23 is 0.49 % past
    # the top and 1.17 0.51 % past the bottom, so 1.17 is the farther
    print(f"bandgap table: worst output_spread of {values}")
    assert bandgap_table.worst(values, ROWS[2])[0] == expected


def test_worst_of_nothing_fails():
    print("bandgap table: worst of no value")
    with pytest.raises(bandgap_table.TableError, match="no value"):
        bandgap_table.worst([], ROWS[0])


def test_missing_corner_fails(tmp_path):
    print("bandgap table: run without line at ss_cold")
    run = fake_run(tmp_path)
    (run / "spec" / "line" / "ss_cold" / "command.log").unlink()
    with pytest.raises(bandgap_table.TableError, match="can't read"):
        bandgap_table.tables(run, CORNERS, ROWS, "test")


@pytest.mark.parametrize("text, message", [
    ("bench: sim: 1 points in 1.5 s\nbench: card: 1 points in 2.5 s\nline_mv_v_sim = 0.29\n", "no line_mv_v in both"),
    ("bench: sim: 1 points in 1.5 s\nbench: card: 1 points in 2.5 s\nline_mv_v_sim = 0.29\nline_mv_v_card = nan\n",
     "no line_mv_v in both"),
    ("line_mv_v_sim = 0.29\nline_mv_v_card = 2.64\n", "no time for both"),
])
def test_garbled_log_fails(tmp_path, text, message):
    print(f"bandgap table: line at ss_cold logged as {text!r}")
    run = fake_run(tmp_path)
    (run / "spec" / "line" / "ss_cold" / "command.log").write_text(text)
    with pytest.raises(bandgap_table.TableError, match=message):
        bandgap_table.tables(run, CORNERS, ROWS, "test")


def test_rows_of_the_configuration():
    print("bandgap table: rows of signoff/bandgap.toml")
    corners, rows = bandgap_table.read_rows()
    assert corners[0] == "tt" and len(corners) == 8
    names = [row["name"] for row in rows]
    assert names[0] == "works" and names[-1] == "output_spread"
    assert rows[-1]["samples"] == 30 and rows[-1]["stretch"]
