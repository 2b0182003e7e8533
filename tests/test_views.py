# The amplifier's LEF, symbol and configured ports agree
import pathlib
import re

import pytest

from inclay import views

ROOT = pathlib.Path(__file__).resolve().parents[1]
LEF = ROOT / "lef" / "ota.lef"
SYMBOL = ROOT / "xschem" / "ota.sym"
CONFIG = ROOT / "signoff" / "ota.toml"


def problems(lef=LEF, symbol=SYMBOL, config=CONFIG):
    return views.compare(views.lef_pins(lef, "ota"), views.symbol_pins(symbol), views.config_ports(config, "ota"))


def test_committed_views_agree():
    print("views: lef/ota.lef, xschem/ota.sym and signoff/ota.toml")
    assert views.config_ports(CONFIG, "ota") == ["vdd", "vss", "inp", "inn", "out"]
    assert views.lef_pins(LEF, "ota") == [("vdd", "INOUT"), ("vss", "INOUT"), ("inp", "INPUT"), ("inn", "INPUT"),
                                          ("out", "OUTPUT")]
    assert problems() == []


def edited(tmp_path, path, old, new, count=1):
    text = path.read_text()
    assert text.count(old) >= count, f"{old!r} not in {path}"
    copy = tmp_path / path.name
    copy.write_text(text.replace(old, new, count))
    return copy


def test_renamed_symbol_pin_fails(tmp_path):
    found = problems(symbol=edited(tmp_path, SYMBOL, "name=inn dir=in", "name=in_n dir=in"))
    assert any("miss inn" in problem and "add in_n" in problem for problem in found), found


def test_missing_lef_pin_fails(tmp_path):
    text = LEF.read_text()
    cut = re.sub(r"^  PIN out$.*?^  END out$\n", "", text, flags=re.M | re.S)
    assert cut != text
    copy = tmp_path / "ota.lef"
    copy.write_text(cut)
    found = problems(lef=copy)
    assert any("LEF" in problem and "miss out" in problem for problem in found), found


def test_reordered_symbol_pins_fail(tmp_path):
    lines = SYMBOL.read_text().splitlines()
    pins = [index for index, line in enumerate(lines) if line.startswith("B 5 ")]
    lines[pins[2]], lines[pins[3]] = lines[pins[3]], lines[pins[2]]
    copy = tmp_path / "ota.sym"
    copy.write_text("\n".join(lines) + "\n")
    found = problems(symbol=copy)
    assert any("not in the configuration's order" in problem for problem in found), found


def test_reordered_config_ports_fail(tmp_path):
    found = problems(config=edited(tmp_path, CONFIG, 'ports = "vdd vss inp inn out"', 'ports = "vdd vss inn inp out"'))
    assert len([problem for problem in found if "not in the configuration's order" in problem]) == 2, found


def test_swapped_direction_fails(tmp_path):
    found = problems(symbol=edited(tmp_path, SYMBOL, "name=out dir=out", "name=out dir=in"))
    assert found == ["pin out is OUTPUT in the LEF and dir=in in the symbol"]


def test_lef_pin_without_direction_fails(tmp_path):
    copy = edited(tmp_path, LEF, "    DIRECTION INPUT ;\n", "")
    with pytest.raises(views.ViewError, match="pin inp has 0 DIRECTION"):
        views.lef_pins(copy, "ota")


def test_garbled_symbol_pin_fails(tmp_path):
    copy = edited(tmp_path, SYMBOL, "{name=vss dir=inout}", "{name=vss}")
    with pytest.raises(views.ViewError, match="needs a name and a dir"):
        views.symbol_pins(copy)


def test_missing_files_fail(tmp_path):
    with pytest.raises(views.ViewError, match="no file"):
        views.lef_pins(tmp_path / "none.lef", "ota")
    with pytest.raises(views.ViewError, match="no file"):
        views.symbol_pins(tmp_path / "none.sym")
    with pytest.raises(views.ViewError, match="holds no MACRO"):
        views.lef_pins(LEF, "nomacro")
    with pytest.raises(views.ViewError, match="not one"):
        views.config_ports(CONFIG, "nocell")
