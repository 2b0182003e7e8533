# Operating-point check
from pathlib import Path

import pytest

from inclay.checks import operating_point as op

CASES = Path(__file__).resolve().parent / "cases" / "op"
GMID_LIMIT = 20.0
VDS_UT_LIMIT = 3.0
IREF = 1e-7
PFET = "sky130_fd_pr__pfet_01v8"
NFET = "sky130_fd_pr__nfet_01v8"


def nfet(name, drain, gate, source, current, gm, vds, vgs=0.3):
    return op.Row(name, NFET, drain, gate, source, "0", current, gm, vds, vgs)


def test_columns_match_the_case_header():
    print("op: case header against COLUMNS")
    header = (CASES / "mirror.tsv").read_text().splitlines()[0]
    assert tuple(header.split("\t")) == op.COLUMNS


def test_reads_the_mirror_table():
    print("op: reading mirror.tsv")
    rows = op.read_table(CASES / "mirror.tsv")
    assert [row.device for row in rows] == ["xdut.xm1", "xdut.xm2", "xdut.xm3", "xdut.xm4", "xdut.xd1", "xdut.xd2"]
    assert rows[1].gate == "xdut.pb" and rows[1].id == -2e-7 and rows[1].gm == 4.6e-6


def test_written_table_reads_back(tmp_path):
    print("op: write_table round trip")
    rows = op.read_table(CASES / "mirror.tsv")
    op.write_table(tmp_path / "devices.tsv", rows)
    assert op.read_table(tmp_path / "devices.tsv") == rows


@pytest.mark.parametrize("gm, passes", [(1.999e-6, False), (2.0e-6, True)])
def test_gmid_at_the_weak_inversion_limit(gm, passes):
    # 1.999 uS / 100 nA = 19.99 S/A just under the row, 2.0 uS / 100 nA = 20.0 S/A on it
    print(f"op: gm/ID of {gm / IREF:.2f} S/A against {GMID_LIMIT:g}")
    rows = [nfet("xm1", "a", "b", "0", IREF, 2.5e-6, 0.5), nfet("xm2", "c", "b", "0", IREF, gm, 0.5)]
    result = op.judge(rows, 27.0, IREF)
    assert result.gmid_device == "xm2"
    assert result.gmid_min == pytest.approx(gm / IREF, rel=1e-12)
    assert (result.gmid_min >= GMID_LIMIT) is passes


@pytest.mark.parametrize("vds, passes", [(0.0602, False), (0.0603, True)])
def test_vds_at_the_saturation_limit_at_minus_40(vds, passes):
    # UT = 8.617333262e-5 V/K x (-40 + 273.15) K = 8.617333262e-5 x 233.15 = 20.0913 mV
    # 3 UT = 60.274 mV, so 60.2 mV gives 2.99632 and 60.3 mV gives 3.00130
    ut = 8.617333262e-5 * 233.15
    print(f"op: |VDS| {vds * 1e3:.1f} mV at -40 C is {vds / ut:.5f} UT")
    rows = [nfet("xm1", "a", "b", "0", IREF, 2.5e-6, 0.5), nfet("xm2", "c", "b", "0", IREF, 2.5e-6, vds)]
    result = op.judge(rows, -40.0, IREF)
    assert result.ut == pytest.approx(0.0200913125, rel=1e-9)
    assert result.vds_device == "xm2"
    assert result.vds_ut_min == pytest.approx(vds / ut, rel=1e-12)
    assert (result.vds_ut_min >= VDS_UT_LIMIT) is passes


@pytest.mark.parametrize("order", ["listed", "swapped"])
def test_least_values_in_either_row_order(order):
    # xm1 has the lesser gm/ID (22 against 24), xm2 the lesser |VDS| (0.1 V against 0.4 V)
    print(f"op: least gm/ID and |VDS|/UT with rows {order}")
    rows = [nfet("xm1", "a", "b", "0", 1e-7, 2.2e-6, 0.4), nfet("xm2", "c", "d", "0", 2e-7, 4.8e-6, -0.1)]
    if order == "swapped":
        rows.reverse()
    result = op.judge(rows, 27.0, IREF)
    assert result.gmid_device == "xm1" and result.gmid_min == pytest.approx(22.0)
    assert result.vds_device == "xm2" and result.vds_ut_min == pytest.approx(0.1 / result.ut)


@pytest.mark.parametrize("share, idle", [(0.009, True), (0.011, False)])
def test_idle_share_of_iref(share, idle):
    print(f"op: device at {share:.1%} of Iref")
    rows = [nfet("xm1", "a", "b", "0", IREF, 2.5e-6, 0.5), nfet("xm2", "c", "b", "0", share * IREF, 3e-8, 0.5)]
    result = op.judge(rows, 27.0, IREF)
    assert [row.device for row in result.idle] == (["xm2"] if idle else [])
    assert [row.device for row in result.biased] == (["xm1"] if idle else ["xm1", "xm2"])


def test_dummies_by_nets_and_by_zero_values():
    print("op: dummies from a shorted device and a still one")
    shorted = nfet("xd1", "0", "0", "0", 1e-12, 1e-11, 0.0, 0.0)
    still = nfet("xd2", "n1", "0", "0", 0.0, 0.0, 0.0, 0.0)
    rows = [nfet("xm1", "a", "b", "0", IREF, 2.5e-6, 0.5), shorted, still]
    result = op.judge(rows, 27.0, IREF)
    assert [row.device for row in result.dummies] == ["xd1", "xd2"]
    assert result.idle == []


@pytest.mark.parametrize("field, value, dummy", [
    ("vds", 0.9e-6, True), ("vds", 1.1e-6, False),
    ("vgs", 0.9e-6, True), ("vgs", 1.1e-6, False),
    ("id", 0.9e-15, True), ("id", 1.1e-15, False),
])
def test_still_dummy_limits(field, value, dummy):
    print(f"op: {field} = {value:g} on a device with its own nets")
    values = {"current": 0.0, "gm": 0.0, "vds": 0.0, "vgs": 0.0}
    values["current" if field == "id" else field] = value
    assert nfet("xd1", "n1", "n2", "0", **values).dummy is dummy


def test_hold_counts_accepts_the_design_counts():
    print("op: counts of mirror.tsv")
    rows = op.read_table(CASES / "mirror.tsv")
    result = op.judge(rows, 27.0, op.reference_current(rows, "xdut.pb"))
    assert [row.device for row in result.dummies] == ["xdut.xd1", "xdut.xd2"]
    assert [row.device for row in result.idle] == ["xdut.xm4"]
    op.hold_counts(result, dummies=2, idle=1)


@pytest.mark.parametrize("dummies, idle, message", [(2, 0, "1 idle devices"), (3, 1, "2 dummies")])
def test_hold_counts_refuses_a_count_off_by_one(dummies, idle, message):
    print(f"op: design counts {dummies} dummies, {idle} idle against mirror.tsv")
    rows = op.read_table(CASES / "mirror.tsv")
    result = op.judge(rows, 27.0, op.reference_current(rows, "xdut.pb"))
    with pytest.raises(op.OperatingPointError, match=message):
        op.hold_counts(result, dummies, idle)


def test_reference_sums_its_diodes():
    # Two diodes give 100 nA + 300 nA; the mirror and the shorted dummy on pb are left out
    print("op: Iref from two diode-connected pfets")
    rows = [
        op.Row("xm1", PFET, "pb", "pb", "vdd", "vdd", -1e-7, 2.5e-6, -0.4, -0.4),
        op.Row("xm2", PFET, "pb", "pb", "vdd", "vdd", -3e-7, 7.5e-6, -0.4, -0.4),
        op.Row("xm3", PFET, "out", "pb", "vdd", "vdd", -5e-7, 1.2e-5, -0.9, -0.4),
        op.Row("xd1", PFET, "pb", "pb", "pb", "vdd", -1e-9, 0.0, 0.0, 0.0),
    ]
    assert op.reference_current(rows, "pb") == pytest.approx(4e-7, rel=1e-12)


def test_reference_refuses_a_net_without_diodes():
    print("op: Iref on a net with no diode")
    rows = op.read_table(CASES / "mirror.tsv")
    with pytest.raises(op.OperatingPointError, match="no diode-connected device"):
        op.reference_current(rows, "xdut.nb")


@pytest.mark.parametrize("name, message", [
    ("absent.tsv", "no device table"),
    ("wrong_header.tsv", "the header is"),
    ("missing_field.tsv", "line 3: a field is missing"),
    ("not_a_number.tsv", "line 3: a value is not a number"),
    ("not_finite.tsv", "line 3: a value is not finite"),
    ("empty.tsv", "holds no devices"),
])
def test_bad_tables_are_refused(name, message):
    print(f"op: reading {name}")
    with pytest.raises(op.OperatingPointError, match=message):
        op.read_table(CASES / name)


def test_judge_refuses_a_table_with_nothing_biased():
    print("op: only idle devices")
    rows = [nfet("xm1", "a", "b", "0", 0.5e-9, 1e-8, 0.5)]
    with pytest.raises(op.OperatingPointError, match="more than 1 %"):
        op.judge(rows, 27.0, IREF)


def test_judge_refuses_below_absolute_zero():
    print("op: temperature -273.16 C")
    with pytest.raises(op.OperatingPointError, match="not a temperature"):
        op.judge([nfet("xm1", "a", "b", "0", IREF, 2.5e-6, 0.5)], -273.16, IREF)


def test_judge_refuses_absolute_zero():
    print("op: temperature -273.15 C")
    with pytest.raises(op.OperatingPointError):
        op.judge([nfet("xm1", "a", "b", "0", IREF, 2.5e-6, 0.5)], -273.15, IREF)


def test_main_reports_a_bad_table(capsys):
    print("op: main on not_a_number.tsv")
    code = op.main([str(CASES / "not_a_number.tsv"), "--temp", "27", "--reference", "xdut.pb",
                    "--dummies", "2", "--idle", "1"])
    error = capsys.readouterr().err
    assert code == 1
    assert "operating point:" in error and "not a number" in error


def test_main_prints_the_least_values(capsys):
    # xm2: 4.6 uS / 200 nA = 23 S/A; xm3: 90 mV / 25.8649 mV = 3.47962 at 27 C
    print("op: main on mirror.tsv")
    code = op.main([str(CASES / "mirror.tsv"), "--temp", "27", "--reference", "xdut.pb",
                    "--dummies", "2", "--idle", "1"])
    lines = capsys.readouterr().out.splitlines()
    assert code == 0
    assert lines[-2:] == ["gmid_min = 23", "vds_ut_min = 3.47962"]
