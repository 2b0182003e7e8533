# Sizing code
import math

import pytest

import amplifier
from inclay.sizing import beta_multiplier as beta
from inclay.sizing import ota

# nfet_01v8 20/2 with the mu0 Cox of the sizing code
BETA11 = ota.MU_COX["nfet"] * 20 / 2
IREF = 200e-9


def test_closed_form_holds_only_at_k4():
    print("beta multiplier: R = 1/sqrt(2 beta Iref) against equation (22) at K = 2, 4 and 8")
    closed = beta.r_closed_form(IREF, BETA11)
    for k in (2, 4, 8):
        exact = beta.r_square_law(IREF, k, BETA11)
        print(f"beta multiplier: K = {k}: equation (22) {exact / 1e3:.2f} kOhm, closed form {closed / 1e3:.2f} kOhm")

    # (1 - 1/sqrt(4))^2 = 1/4, so equation (22) is 0.5 / (R^2 beta) and R = 1/sqrt(2 beta Iref) exactly
    assert beta.r_square_law(IREF, 4, BETA11) == pytest.approx(closed, rel=1e-12)

    # The ratio of the two is 2 (1 - 1/sqrt(K)): 0.586 at K = 2 and 1.293 at K = 8
    assert beta.r_square_law(IREF, 2, BETA11) / closed == pytest.approx(0.5858, rel=1e-3)
    assert beta.r_square_law(IREF, 8, BETA11) / closed == pytest.approx(1.2929, rel=1e-3)
    assert beta.iref_square_law(4, closed, BETA11) == pytest.approx(IREF, rel=1e-12)


def test_weak_inversion_reference():
    print("beta multiplier: n UT ln K / R against a hand calculation")
    # UT at 27 C is 8.617e-5 x 300.15 = 25.865 mV; 1.3 x 25.865 mV x 1.3863 = 46.61 mV, over 245 kOhm 190.3 nA
    assert beta.iref_weak_inversion(4, 245e3, 1.3, 27.0) == pytest.approx(190.3e-9, rel=1e-3)
    assert beta.r_weak_inversion(190.3e-9, 4, 1.3, 27.0) == pytest.approx(245e3, rel=1e-3)


@pytest.mark.parametrize("call, refused, accepted", [
    ("k", dict(k=1.0), dict(k=1.001)),
    ("r", dict(r=0.0), dict(r=1e-3)),
    ("n", dict(n=0.999), dict(n=1.0)),
    ("temp", dict(temp=-273.15), dict(temp=-273.0)),
])
def test_weak_inversion_limits(call, refused, accepted):
    print(f"beta multiplier: {call} refused at {refused}, accepted at {accepted}")
    values = dict(k=4, r=245e3, n=1.3, temp=27.0)
    with pytest.raises(ValueError, match=call):
        beta.iref_weak_inversion(**{**values, **refused})
    assert beta.iref_weak_inversion(**{**values, **accepted}) > 0


@pytest.mark.parametrize("name, refused, accepted", [
    ("k", dict(k=1.0), dict(k=1.001)),
    ("beta", dict(beta=0.0), dict(beta=1e-9)),
    ("r", dict(r=-1.0), dict(r=1.0)),
])
def test_square_law_limits(name, refused, accepted):
    print(f"beta multiplier: square law, {name} refused at {refused}")
    values = dict(k=4, r=245e3, beta=BETA11)
    with pytest.raises(ValueError, match=name):
        beta.iref_square_law(**{**values, **refused})
    assert beta.iref_square_law(**{**values, **accepted}) > 0


@pytest.mark.parametrize("name, refused, accepted", [
    ("supply", dict(supply=400e-9), dict(supply=401e-9)),
    ("cl", dict(cl=0.0), dict(cl=1e-15)),
    ("slew", dict(slew=-1.0), dict(slew=1.0)),
    ("temp", dict(temp=-274.0), dict(temp=-273.0)),
])
def test_target_limits(name, refused, accepted):
    print(f"sizing: target {name} refused at {refused}")
    with pytest.raises(ValueError, match=name):
        ota.Target(**refused)
    ota.Target(**accepted)


def test_aspect_refuses_unknown_kind():
    print("sizing: a device kind that is not nfet or pfet")
    with pytest.raises(ValueError, match="kind"):
        ota.aspect_weak(1e-9, "nokit", 27.0)
    with pytest.raises(ValueError, match="current"):
        ota.aspect_weak(0.0, "pfet", 27.0)


def test_first_cut_against_hand_calculation():
    print("sizing: the document's steps against a hand calculation")
    cut = ota.first_cut(ota.Target())
    # Cc = 0.22 x 2 pF; I5 = 0.01 V/us x 0.44 pF = 4.4 nA; I7 = 3 uA - 0.4 uA - 4.4 nA
    assert cut["cc"] == pytest.approx(0.44e-12)
    assert cut["i5"] == pytest.approx(4.4e-9)
    assert cut["i1"] == pytest.approx(2.2e-9)
    assert cut["i7"] == pytest.approx(2.5956e-6)
    # gm6 = 2.2 gm1 CL / Cc = 10 gm1; Rz = 1 / gm6
    assert cut["gm6"] == pytest.approx(10 * cut["gm1"])
    assert cut["rz"] * cut["gm6"] == pytest.approx(1.0)
    # equation (5) at VGS = Vt: S = I / (mu Cox UT^2 e^1.8), 2.2 nA / (80 uA/V2 x 25.865 mV^2 x 6.05)
    assert cut["s1"] == pytest.approx(2.2e-9 / (80e-6 * 0.025865**2 * math.exp(1.8)), rel=1e-3)


def test_slew_beyond_budget_is_refused():
    print("sizing: a slew rate that needs more than the supply budget")
    with pytest.raises(ota.SizingError, match="slew"):
        ota.first_cut(ota.Target(slew=1e13))


@pytest.fixture(scope="module")
def operating_point(tmp_path_factory):
    print("sizing: operating point of the schematic at tt")
    return ota.operating_point(folder=tmp_path_factory.mktemp("sizing"))


def test_predicted_phase_margin_against_loop_bench(operating_point, tmp_path):
    cc = ota.miller_capacitance()
    design = ota.model(operating_point, cc)
    estimate_ugf, estimate = design.crossover()
    ugf, margin = ota.predict(operating_point, cc)
    figures = amplifier.run_bench("loop", tmp_path, ["gain_db", "ugf_khz", "pm_deg"])
    print(f"sizing: nodal model {margin:.1f} deg at {ugf / 1e3:.0f} kHz, pole-zero estimate {estimate:.1f} deg at "
          f"{estimate_ugf / 1e3:.0f} kHz, loop bench {figures['pm_deg_sim']:.1f} deg at {figures['ugf_khz_sim']:.0f} kHz")
    assert margin == pytest.approx(figures["pm_deg_sim"], abs=5.0)
    assert ugf == pytest.approx(figures["ugf_khz_sim"] * 1e3, rel=0.1)
    assert 20 * math.log10(design.gain) == pytest.approx(figures["gain_db_sim"], abs=1.0)


def test_report_lists_both_columns(operating_point):
    print("sizing: report")
    text = ota.report(ota.Target(), operating_point, ota.miller_capacitance())
    print(text)
    for word in ("document first cut", "chosen", "mirror pole", "pair fT", "output pole", "phase margin"):
        assert word in text


def test_twenty_by_twenty_load_is_refused(tmp_path):
    print("sizing: load check of a 20/20 load and of the drawn load")
    refused = ota.check_load(20, 20, folder=tmp_path / "20x20")
    chosen = ota.check_load(37, 16, folder=tmp_path / "37x16")
    for check in (refused, chosen):
        print(f"sizing: {check.width:g}/{check.length:g} gm/ID {check.gmid:.2f} S/A, mirror pole "
              f"{check.mirror_pole / 1e3:.0f} kHz ({check.screen:.2f} x the unity-gain frequency), noise "
              f"{check.noise:.1f} nV/rtHz, predicted margin {check.margin:.1f} deg, {check.reasons or 'accepted'}")
    assert not refused.accepted
    assert any("gm/ID" in reason for reason in refused.reasons)
    assert chosen.accepted

    # Neither load passes the plan's 2.5 times screen on the mirror pole; the design page explains why
    assert refused.screen < ota.SCREEN and chosen.screen < ota.SCREEN


def test_missing_netlist_is_refused(tmp_path):
    print("sizing: a missing schematic netlist")
    with pytest.raises(ota.SizingError, match="no netlist"):
        ota.operating_point(schematic=tmp_path / "absent.spice")
    with pytest.raises(ota.SizingError, match="no netlist"):
        ota.operating_point(netlists=tmp_path, folder=tmp_path)
    with pytest.raises(ota.SizingError, match="no unit"):
        ota.resize(ota.cell_netlists(), "ota_load_mirror", "nowhere", 10, 10)
