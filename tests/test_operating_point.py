# Operating-point check
import shutil
import subprocess
import time
from pathlib import Path

import pytest

import ngspice
from inclay import bench, spice
from inclay.checks import operating_point as op

ROOT = Path(__file__).resolve().parents[1]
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


@pytest.mark.parametrize("dummies, idle, message", [(2, 0, "1 idle devices"), (3, 1, "2 dummy fingers")])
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


def pfet(name, drain, gate, source, current, gm=2.5e-6, vds=-0.4, vgs=-0.4):
    return op.Row(name, PFET, drain, gate, source, "vdd", current, gm, vds, vgs)


@pytest.mark.parametrize("terminal, net, on", [
    ("pb", "pb", True),
    ("pb__label0xt42", "pb", True),
    ("xdut.pb__xdut.xbias.ref__label0xt42", "xdut.pb", True),
    ("pb2", "pb", False),
    ("pbx__1", "pb", False),
    ("pb_1", "pb", False),
    ("xdut.pb", "pb", False),
    ("pb", "pb__1", False),
    ("pb", "", False),
    ("__1", "", False),
])
def test_terminal_on_a_net(terminal, net, on):
    print(f"op: is {terminal!r} on {net!r}")
    assert op.on_net(terminal, net) is on


@pytest.mark.parametrize("order", ["listed", "swapped"])
def test_reference_sums_fingers_turned_either_way(order):
    # xm44a reads -100 nA with its drain on pb, xm44b +300 nA with its source there, so Iref is 400 nA
    print(f"op: Iref from two extracted fingers, rows {order}")
    rows = [pfet("xm44a", "pb__label0xt42", "pb__label0xt11", "vdd__label3xt29", -1e-7),
            pfet("xm44b", "vdd__label3xt46", "pb__label0xt62", "pb__label0xt47", 3e-7),
            pfet("xm5a", "tail__label1xt3", "pb__label0xt31", "vdd__label3xt8", -6e-7),
            pfet("xm5b", "vdd__label3xt9", "pb__label0xt32", "tail__label1xt4", 6e-7)]
    if order == "swapped":
        rows.reverse()
    assert op.reference_current(rows, "pb") == pytest.approx(4e-7, rel=1e-12)


@pytest.mark.parametrize("rows", [
    [pfet("xm5a", "tail__label1xt3", "pb__label0xt31", "vdd__label3xt8", -6e-7)],
    [pfet("xd1", "pb__label0xt1", "pb__label0xt2", "pb__label0xt3", -1e-9)],
    [pfet("xm44", "pb2", "pb2", "vdd", -1e-7)],
    [pfet("xm44", "pbx__1", "pbx__2", "vdd", -1e-7)],
    [pfet("xm44", "vdd", "pb2__1", "pb__2", -1e-7)],
])
def test_reference_refuses_pieces_without_a_diode(rows):
    print(f"op: Iref on pb from {rows[0].drain} {rows[0].gate} {rows[0].source}")
    with pytest.raises(op.OperatingPointError, match="no diode-connected device"):
        op.reference_current(rows, "pb")


def test_reference_refuses_extracted_diodes_without_current():
    print("op: Iref of extracted diodes that carry nothing")
    rows = [pfet("xm44a", "pb__1", "pb__2", "vdd__1", 0.0), pfet("xm44b", "vdd__2", "pb__3", "pb__4", 0.0)]
    with pytest.raises(op.OperatingPointError, match="carries no current"):
        op.reference_current(rows, "pb")


@pytest.mark.parametrize("drain, gate, source, shorted", [
    ("tail__label4xt46", "tail__label4xt44", "tail__label4xt45", True),
    ("xdut.tail__xdut.xpair.tail__label4xt46", "xdut.tail", "xdut.tail__xdut.xpair.tail__label4xt45", True),
    ("vdd", "vdd__label3xt91", "vdd__label3xt92", True),
    ("tail__1", "tail2__1", "tail__2", False),
    ("tail2", "tail", "tail", False),
    ("tailx__1", "tail__1", "tail__2", False),
    ("tail__1", "tail__2", "da__1", False),
])
def test_dummy_by_pieces(drain, gate, source, shorted):
    # Every device here carries current, so only its nets can make it a dummy
    print(f"op: is {drain} {gate} {source} a dummy")
    row = pfet("xd1", drain, gate, source, -1e-7)
    assert row.shorted is shorted and row.dummy is shorted


def test_dummy_and_idle_counts_on_pieces():
    print("op: counts of an extracted mirror's rows")
    rows = [pfet("xm44", "vdd__1", "pb__1", "pb__2", 1e-7),
            pfet("xm5a", "tail__1", "pb__3", "vdd__2", -6e-7),
            pfet("xd1", "vdd__3", "vdd__4", "vdd__5", -1e-10),
            pfet("xm21", "su__1", "vdd__6", "vdd__7", -1e-12, gm=3e-11, vds=-1.8, vgs=0.0)]
    result = op.judge(rows, 27.0, op.reference_current(rows, "pb"))
    assert [row.device for row in result.dummies] == ["xd1"]
    assert [row.device for row in result.idle] == ["xm21"]
    op.hold_counts(result, dummies=1, idle=1)


# Extracted cells, fed as in the amplifier: 187 nA into the reference, 6 Iref into the pair's tail
REFERENCE_AMPS = 187e-9
TAIL_AMPS = 6 * REFERENCE_AMPS
SUPPLY_VOLTS = 1.8
OUTPUT_VOLTS = 0.9
GATE_VOLTS = 0.3


def extracted(cell, folder):
    """The cell's RC-extracted netlist from signoff, copied into folder."""
    if shutil.which("signoff") is None:
        pytest.fail(f"signoff is not on PATH, so {cell} can't be extracted")
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    if not gds.is_file():
        pytest.fail(f"{gds} is missing; run 'make'")
    # Extract into the test's own folders, since another test may extract the same cell at once
    netlist = folder / "extracted" / f"{cell}.spice"
    started = time.time()
    done = subprocess.run(["signoff", "extract", "signoff/primitives.toml", cell, "--out", str(folder / "signoff"),
                           "--to", str(folder / "extracted")], cwd=ROOT,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    output = (done.stdout + done.stderr).strip()
    if done.returncode or not netlist.is_file() or netlist.stat().st_mtime < started - 1:
        pytest.fail(f"signoff extract {cell} exit {done.returncode} left no fresh {netlist}: {output[-500:]}")
    copy = folder / f"{cell}.extracted.spice"
    shutil.copyfile(netlist, copy)
    return copy


def schematic(cell, folder):
    """The cell's schematic netlist from the library's build, copied into folder."""
    netlist = ROOT / "build" / "netlist" / f"{cell}.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; run 'make'")
    copy = folder / f"{cell}.schematic.spice"
    shutil.copyfile(netlist, copy)
    return copy


def cell_rows(path, cell, folder, sources, reference=None):
    """Devices and op rows of one cell at tt, each port on its own node with any source given for it.

    With a reference net, the bench's reference block runs too and its iref is returned.
    """
    text = path.read_text()
    subcircuits, _ = spice.read(text)
    if cell not in subcircuits:
        pytest.fail(f"{path} defines no subcircuit {cell}")
    ports = subcircuits[cell].ports
    circuit = [f"x{cell} {' '.join('0' if port == 'vss' else port for port in ports)} {cell}",
               *(f"{kind}{port} {value}" for port in ports if port in sources for kind, value in [sources[port]])]
    devices = bench.root_pieces(spice.devices(text + "\n" + "\n".join(circuit)), text + "\n" + "\n".join(circuit))
    deck = [f"* {cell} operating point", *circuit]
    if reference:
        deck += [bench.reference_block(devices, reference), ".control", "op", "let iref_op = $iref", "print iref_op", ".endc"]
    else:
        deck += [".control", "op", ".endc"]
    folder.mkdir(parents=True, exist_ok=True)
    output = ngspice.run_with_cells("\n".join([*deck, bench.device_block(devices), ".end"]), folder, [path])
    rows = bench.device_table(output, devices)
    if not reference:
        return devices, rows, None
    printed = [line.split("=", 1)[1] for line in output.splitlines() if line.strip().startswith("iref_op")]
    if len(printed) != 1:
        pytest.fail(f"ngspice printed {len(printed)} iref_op lines, see {folder}")
    return devices, rows, float(printed[0])


def fingers(devices, net):
    """Fingers of the diode-connected devices on a net, counting each device nf times."""
    return sum(int(float(device.params.get("nf", "1"))) for device in devices
               if op.diode_connected(device.gate, device.drain, device.source, net))


def mirror_sources(ports):
    # Hold every output at mid-supply and pull the reference current out of ref
    sources = {port: ("V", f"{port} 0 {OUTPUT_VOLTS}") for port in ports if port not in ("ref", "vdd", "vss")}
    sources.update(vdd=("V", f"vdd 0 {SUPPLY_VOLTS}"), ref=("I", f"ref 0 {REFERENCE_AMPS}"))
    return sources


def test_reference_finds_every_finger_of_the_extracted_bias_mirror(tmp_path):
    cell = "ota_bias_mirror"
    drawn = schematic(cell, tmp_path)
    print(f"op: extracting {cell} with signoff")
    netlists = {"schematic": drawn, "extracted": extracted(cell, tmp_path)}

    # Count the reference fingers of the schematic, whose drains are ref
    part = spice.read(drawn.read_text())[0][cell]
    if not {"ref", "vdd", "vss"} <= set(part.ports):
        pytest.fail(f"{cell} has the ports {part.ports}, without ref, vdd and vss")
    expected = sum(int(float(item.params.get("nf", "1"))) for item in part.instances
                   if spice.MOSFET.fullmatch(item.model) and item.nodes[0] == "ref")
    print(f"op: the schematic has {expected} reference fingers")
    assert expected > 0

    # Count dummies by fingers too, since extraction splits a dummy of nf = 2 in two
    currents, dummies = {}, {}
    for kind, path in netlists.items():
        devices, rows, iref = cell_rows(path, cell, tmp_path / kind, mirror_sources(part.ports), reference="ref")
        found = fingers(devices, "ref")
        currents[kind] = op.reference_current(rows, "ref")
        dummies[kind] = sum(int(float(device.params.get("nf", "1"))) for device, row in zip(devices, rows) if row.shorted)
        print(f"op: {kind} {cell}: {found} reference fingers, Iref {currents[kind] * 1e9:.4g} nA by the op check, "
              f"{iref * 1e9:.4g} nA by the bench's iref, {dummies[kind]} dummy fingers")
        assert found == expected
        assert abs(iref) == pytest.approx(currents[kind], rel=1e-4)
    assert currents["extracted"] == pytest.approx(currents["schematic"], rel=0.01)
    assert dummies["extracted"] == dummies["schematic"] > 0


def pair_sources(ports):
    # Put both gates at the amplifier's common mode, both drains at ground, and feed the tail
    sources = {port: ("V", f"{port} 0 {GATE_VOLTS}") for port in ("ga", "gb")}
    sources.update({port: ("V", f"{port} 0 0") for port in ("da", "db")})
    sources["tail"] = ("I", f"0 tail {TAIL_AMPS}")
    if not set(sources) <= set(ports):
        pytest.fail(f"ota_input_pair has the ports {ports}, without ga, gb, da, db and tail")
    return sources


def test_dummy_and_idle_counts_hold_on_the_extracted_pair(tmp_path):
    cell = "ota_input_pair"
    drawn = schematic(cell, tmp_path)
    print(f"op: extracting {cell} with signoff")
    netlists = {"schematic": drawn, "extracted": extracted(cell, tmp_path)}
    ports = spice.read(drawn.read_text())[0][cell].ports

    counts = {}
    for kind, path in netlists.items():
        _, rows, _ = cell_rows(path, cell, tmp_path / kind, pair_sources(ports))
        result = op.judge(rows, 27.0, REFERENCE_AMPS)
        counts[kind] = (sum(row.shorted for row in rows), len(result.dummies), len(result.idle))
        print(f"op: {kind} {cell}: {counts[kind][0]} dummies by their nets, {counts[kind][1]} dummies, "
              f"{counts[kind][2]} idle, {len(result.biased)} biased")
    assert counts["schematic"][0] > 0
    assert counts["extracted"] == counts["schematic"]
    assert counts["schematic"][0] == counts["schematic"][1]


def test_dummies_count_in_fingers():
    print("op: a dummy of two fingers counts two, as extraction splits it")
    rows = op.read_table(CASES / "mirror.tsv")
    result = op.judge(rows, 27.0, op.reference_current(rows, "xdut.pb"))
    counted = sum(row.fingers for row in result.dummies)
    doubled = [op.Row(**{**vars(row), "fingers": 2}) if row in result.dummies[:1] else row for row in rows]
    result = op.judge(doubled, 27.0, op.reference_current(doubled, "xdut.pb"))
    op.hold_counts(result, counted + 1, len(result.idle))
    with pytest.raises(op.OperatingPointError, match=f"{counted + 1} dummy fingers where the design has {counted}"):
        op.hold_counts(result, counted, len(result.idle))


@pytest.mark.parametrize("value", ["0", "2.5", "two", "-1"])
def test_table_refuses_a_garbled_finger_count(tmp_path, value):
    print(f"op: a device table with fingers {value!r} is refused")
    lines = (CASES / "mirror.tsv").read_text().splitlines()
    lines[1] = lines[1].rsplit("\t", 1)[0] + "\t" + value
    path = tmp_path / "garbled.tsv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(op.OperatingPointError, match="not a count"):
        op.read_table(path)
