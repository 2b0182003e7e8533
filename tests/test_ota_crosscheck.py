# Amplifier figures against second simulations

import math

import pytest

import amplifier
from inclay.checks import operating_point


def test_probe_against_open_loop(tmp_path):
    print("cross-check: loop-gain probe against an open-loop AC run broken by 1 TOhm and 1 mF")
    probe = amplifier.run_bench("loop", tmp_path / "probe", ["gain_db", "ugf_khz", "pm_deg"])
    (tmp_path / "open").mkdir()

    # The resistor closes the loop at DC only, and the capacitor drives inn with the AC source. A 1 GH
    # inductor in its place leaves the AC matrix so ill-conditioned that the gain rises again above 1 MHz.
    open_loop = amplifier.run_deck(tmp_path / "open", "open_loop", """
vdd vdd 0 {vdd}
vref inp 0 {vref}
xdut vdd 0 inp inn out ota
cl out 0 {cl}
rbreak out inn 1e12
cdrive inn drive 1e-3
vac drive 0 dc 0 ac 1
.control
set num_threads=1
ac dec 40 0.1 100meg
let t = -v(out)/v(inn)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac crossing when tdb=0
meas ac phase find tph when tdb=0
let open_gain_db = tdb[0]
let open_ugf_khz = crossing/1000
let open_pm_deg = 180+phase
print open_gain_db open_ugf_khz open_pm_deg
.endc""")
    print(f"cross-check: probe {probe['gain_db_sim']:.2f} dB, {probe['ugf_khz_sim']:.0f} kHz, {probe['pm_deg_sim']:.1f} deg; "
          f"open loop {open_loop['open_gain_db']:.2f} dB, {open_loop['open_ugf_khz']:.0f} kHz, {open_loop['open_pm_deg']:.1f} deg")

    # The open-loop run leaves out the load of M1's gate on out (about 1.2 pF beside CL),
    # so it reads a few percent faster and a few degrees more stable than the probe
    assert probe["gain_db_sim"] == pytest.approx(open_loop["open_gain_db"], abs=0.5)
    assert probe["ugf_khz_sim"] == pytest.approx(open_loop["open_ugf_khz"], rel=0.15)
    assert probe["pm_deg_sim"] == pytest.approx(open_loop["open_pm_deg"], abs=8.0)
    assert probe["pm_deg_sim"] <= open_loop["open_pm_deg"]


def drain_noise(folder, devices, gate, drain, source):
    """Drain-current noise at 1 kHz (A/rtHz) of devices biased alone at the amplifier's node voltages.

    The devices' gate is g, drain d and source s; a noiseless 1 ohm transresistance reads the drain current.
    """
    folder.mkdir()
    values = amplifier.run_deck(folder, "drain_noise", f"""
vg g 0 dc {gate} ac 1
vd d 0 {drain}
vs s 0 {source}
{devices}
hsense sense 0 vd 1
.control
set num_threads=1
noise v(sense) vg dec 10 1k 10k
setplot noise1
let drain_noise = onoise_spectrum[0]
print drain_noise
.endc""")
    return values["drain_noise"]


def pair_gm(folder, drain, tail):
    """gm of one half of the pair at the amplifier's bias, from a 0.1 mV step of its gate."""
    folder.mkdir()
    values = amplifier.run_deck(folder, "pair_gm", f"""
vg g 0 0.3
vd d 0 {drain}
vs s 0 {tail}
vother other 0 0.3
vx x 0 {drain}
xpair g other d x s 0 ota_input_pair
.control
set num_threads=1
op
let before = i(vd)
print before
alter vg 0.3001
op
let after = i(vd)
print after
.endc""")
    return abs(values["after"] - values["before"]) / 1e-4


def test_noise_against_device_noise(tmp_path):
    print("cross-check: input noise at 1 kHz against the pair's and load's own drain noise")
    bench = amplifier.run_bench("noise", tmp_path / "bench", ["en_1k_nv"])
    (tmp_path / "op").mkdir()
    nodes = amplifier.run_deck(tmp_path / "op", "nodes", """
vdd vdd 0 {vdd}
vref inp 0 {vref}
xdut vdd 0 inp out out ota
cl out 0 {cl}
.control
set num_threads=1
op
let tail = v(xdut.tail)
let d1 = v(xdut.d1)
let v1 = v(xdut.v1)
print tail d1 v1
.endc""")
    tail, d1, v1 = nodes["tail"], nodes["d1"], nodes["v1"]
    print(f"cross-check: tail {tail:.4f} V, d1 {d1:.4f} V, v1 {v1:.4f} V")

    # Drive one half of the pair at a time, the other half's gate at vref and its drain held
    pair_a = "vother other 0 0.3\nvx x 0 {v1}\nxpair g other d x s 0 ota_input_pair".format(v1=v1)
    pair_b = "vother other 0 0.3\nvx x 0 {d1}\nxpair other g x d s 0 ota_input_pair".format(d1=d1)
    noise = {
        "M1": drain_noise(tmp_path / "m1", pair_a, 0.3, d1, tail),
        "M2": drain_noise(tmp_path / "m2", pair_b, 0.3, v1, tail),
    }
    load = ("xunit d g s 0 sky130_fd_pr__nfet_01v8 L=16 W=37 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' "
            "as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' "
            "nrd='0.29 / W' nrs='0.29 / W'")
    noise["M3"] = drain_noise(tmp_path / "m3", load, d1, d1, 0.0)
    noise["M4"] = drain_noise(tmp_path / "m4", load, d1, v1, 0.0)
    gm1 = pair_gm(tmp_path / "gm", d1, tail)

    # The four drain noises reach v1 as currents (M3's through the mirror at unit gain), and the
    # pair's transconductance refers them to the input; the second stage adds little at 1 kHz
    expected = math.sqrt(sum(value ** 2 for value in noise.values())) / gm1 * 1e9
    print("cross-check: drain noise " + ", ".join(f"{name} {value:.3g} A/rtHz" for name, value in noise.items())
          + f", gm1 {gm1 * 1e6:.2f} uS: {expected:.1f} nV/rtHz against the bench's {bench['en_1k_nv_sim']:.1f}")
    assert bench["en_1k_nv_sim"] == pytest.approx(expected, rel=0.1)


def test_supply_current_against_branches(tmp_path):
    print("cross-check: idd_ua against the sum of the currents from vdd in the device table")
    figures = amplifier.run_bench("op", tmp_path, ["idd_ua", "iref_na"],
                                  ["--reference", "xdut.pb", *amplifier.op_counts()])
    rows = operating_point.read_table(tmp_path / "sim" / "devices.tsv")
    # every current from vdd: the MOSFETs with their sources on it, and Rc, whose current M46
    # carries on from pr
    branches = [row for row in rows if row.source in ("vdd", "xdut.pr")]
    total = sum(abs(row.id) for row in branches) * 1e6
    print(f"cross-check: {len(branches)} devices from vdd carry {total:.5f} uA, the bench reads {figures['idd_ua_sim']:.5f} uA")
    assert figures["idd_ua_sim"] == pytest.approx(total, rel=1e-3)

    # M33, M44 and M12 carry one Iref each, M5 eight and M7 nine, and M46 two from M47
    assert total == pytest.approx(22 * figures["iref_na_sim"] * 1e-3, rel=0.05)
