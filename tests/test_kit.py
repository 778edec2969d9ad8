# ----------------------------------------------------------------------------
# test_kit.py : res_xhigh_po facts against the installed PDK
# ----------------------------------------------------------------------------

import math
import os
import shutil
from pathlib import Path

import pytest

from gouldr import kit
from gouldr.kit import KitError, mismatch_pct, stripe_length_for, stripe_ohm


@pytest.fixture(scope="module")
def facts():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must be set for the kit tests"
    return kit.load()


def kit_folder():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must be set for the kit tests"
    pdk = os.environ.get("PDK", "sky130A")
    return Path(os.environ["PDK_ROOT"]) / pdk / "libs.tech" / "combined" / "continuous"


KIT_FILES = [
    "models_resistors.spice",
    "models_global.spice",
    "parameters_res_nom.spice",
    "parameters_res_high.spice",
    "parameters_res_low.spice",
    "parameters_fet_tt.spice",
]


def copy_kit(tmp_path):
    folder = tmp_path / "sky130A" / "libs.tech" / "combined" / "continuous"
    folder.mkdir(parents=True)
    for name in KIT_FILES:
        shutil.copy(kit_folder() / name, folder / name)
    return folder


# ----------------------------------------------------------------------------
# Values read
# ----------------------------------------------------------------------------

def test_sheet_resistance(facts):
    assert facts.sheet("typical") == pytest.approx(2000.0)
    assert facts.sheet("high") == pytest.approx(2300.0)
    assert facts.sheet("low") == pytest.approx(1700.0)
    with pytest.raises(ValueError):
        facts.sheet("nominal")


def test_geometry_terms(facts):
    assert facts.head_ohm_um == pytest.approx(188.2)
    assert facts.head_width_um == pytest.approx(1.41)
    assert facts.crowding == pytest.approx(0.0672)
    assert facts.crowding_width_um == pytest.approx(0.69)
    assert facts.length_offset_um == pytest.approx(0.0592)
    assert facts.width_offset_um == pytest.approx(0.056)
    assert facts.polycd_um == 0.0
    assert dict(facts.head_scale) == pytest.approx({"typical": 1.0, "high": 1.125, "low": 0.875})


def test_mismatch_constants(facts):
    assert facts.body_mismatch == pytest.approx(4.64e-2)
    assert facts.head_mismatch == pytest.approx(6.3e-2)


def test_temperature_coefficients(facts):
    for corner, sheet in (("typical", 2000.0), ("high", 2300.0), ("low", 1700.0)):
        assert facts.body_tc1[corner] == pytest.approx(-1.47e-3 - 5e-7 * sheet)
    assert facts.body_tc2 == pytest.approx(2.7e-6)
    assert facts.head_tc1 == pytest.approx(-4.3e-4)
    assert facts.head_tc2 == pytest.approx(-1.3e-5)
    assert facts.body_tnom_c == facts.head_tnom_c == 25.0


def test_voltage_terms(facts):
    assert (facts.bp2, facts.bq2, facts.bp22, facts.bp23) == pytest.approx(
        (-0.1228, 1.304, -0.2874, 0.5252))
    assert (facts.efac_cap_um, facts.efac_offset_um) == pytest.approx((0.2, 0.5))
    assert (facts.sub1, facts.sub2, facts.sub3, facts.sub4, facts.sub5) == pytest.approx(
        (1.2, 41.26e-3, 8.697e-3, 24.0, 39.86))


# ----------------------------------------------------------------------------
# Stripe resistance
# ----------------------------------------------------------------------------

def test_stripe_by_hand(facts):
    weff = 2.85 - 0.056                  # 2.794 um
    leff = 11.1 - 0.0592                 # 11.0408 um
    head = 188.2 / (weff + 1.41)         # 188.2 / 4.204 = 44.7669 ohm
    body = 2000.0 * leff / weff          # 22081.6 / 2.794 = 7903.22 ohm
    assert 2 * head + body == pytest.approx(7992.76, abs=0.01)
    assert stripe_ohm(facts, 2.85, 11.1) == pytest.approx(2 * head + body, rel=1e-12)


def test_stripe_by_hand_high(facts):
    head = 188.2 / (2.794 + 1.41) * 1.125
    body = 2300.0 * 11.0408 / 2.794
    assert stripe_ohm(facts, 2.85, 11.1, corner="high") == pytest.approx(2 * head + body, rel=1e-12)


def test_narrow_stripe_crowding(facts):
    wbody = 0.35 - 0.056 - 0.0672 * (0.69 - 0.35)
    head = 188.2 / (wbody + 1.41)
    body = 2000.0 * (20.0 - 0.0592) / wbody
    assert stripe_ohm(facts, 0.35, 20.0) == pytest.approx(2 * head + body, rel=1e-12)


@pytest.mark.parametrize("corner", ["typical", "high", "low"])
@pytest.mark.parametrize("width_um", [1.41, 2.85, 5.73])
@pytest.mark.parametrize("target_ohm", [8000.0, 7840.0])
def test_length_round_trip(facts, corner, width_um, target_ohm):
    length_um = stripe_length_for(facts, width_um, target_ohm, corner)
    assert stripe_ohm(facts, width_um, length_um, corner) == pytest.approx(target_ohm, rel=1e-12)


def test_length_refuses_target_below_heads(facts):
    with pytest.raises(ValueError):
        stripe_length_for(facts, 2.85, 80.0)


# ----------------------------------------------------------------------------
# Voltage coefficient
# ----------------------------------------------------------------------------

def test_resistance_falls_with_body_voltage(facts):
    values = [stripe_ohm(facts, 2.85, 11.1, v_body=volts) for volts in (0.0, 1.0, 2.0, 3.6)]
    assert all(later < earlier for earlier, later in zip(values, values[1:]))
    assert stripe_ohm(facts, 2.85, 11.1, v_body=-2.0) == pytest.approx(values[2], rel=1e-15)


def test_resistance_falls_with_r1_voltage(facts):
    base = stripe_ohm(facts, 2.85, 11.1)
    assert stripe_ohm(facts, 2.85, 11.1, v_r1=1.0) < base
    slope_pct = (stripe_ohm(facts, 2.85, 11.1, v_r1=1.70)
                 - stripe_ohm(facts, 2.85, 11.1, v_r1=1.60)) / 0.1 / base * 100
    assert slope_pct == pytest.approx(-0.053, abs=0.002)


def test_substrate_term_by_hand(facts):
    # v(sub,r1) = -1.65 V, counted twice by the kit
    factor = ((1.2 + 41.26e-3 * math.tanh(8.697e-3 * (-3.3 + 39.86)))
              / (1.2 + 41.26e-3 * math.tanh(8.697e-3 * 39.86)))
    body = stripe_ohm(facts, 2.85, 11.1) - 2 * 188.2 / 4.204
    expected = 2 * 188.2 / 4.204 + body * factor
    assert stripe_ohm(facts, 2.85, 11.1, v_r1=1.65) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("corner, temp_c, body_tc", [
    ("typical", None, True), ("high", 100.0, False), ("low", -40.0, True)])
@pytest.mark.parametrize("width_um, length_um", [(1.41, 5.4), (2.85, 11.02), (5.73, 22.6)])
def test_array_equation_equals_the_scalar_one(facts, corner, temp_c, body_tc, width_um, length_um):
    across = [-3.6, -1.0, -0.013, 0.0, 0.4, 1.65, 3.6]
    r1 = [0.0, 3.6, 1.2, 0.7, -0.5, 1.65, 30.0]
    values = kit.stripe_ohm_array(facts, width_um, length_um, across, r1, corner, temp_c, body_tc)
    for value, volts, end in zip(values, across, r1):
        assert value == pytest.approx(
            kit.stripe_ohm_across(facts, width_um, length_um, volts, end, corner, temp_c, body_tc),
            rel=1e-13)


# ----------------------------------------------------------------------------
# Temperature
# ----------------------------------------------------------------------------

def test_temperature_at_tnom_is_neutral(facts):
    assert stripe_ohm(facts, 2.85, 11.1, temp_c=25.0) == pytest.approx(
        stripe_ohm(facts, 2.85, 11.1), rel=1e-15)


def test_temperature_by_hand(facts):
    head = 188.2 / 4.204 * (1 - 4.3e-4 * 75 - 1.3e-5 * 75 ** 2)
    body = 2000.0 * 11.0408 / 2.794 * (1 - 2.47e-3 * 75 + 2.7e-6 * 75 ** 2)
    assert stripe_ohm(facts, 2.85, 11.1, temp_c=100.0) == pytest.approx(2 * head + body, rel=1e-12)
    simulated = 2 * head + 2000.0 * 11.0408 / 2.794
    assert stripe_ohm(facts, 2.85, 11.1, temp_c=100.0, body_tc=False) == pytest.approx(
        simulated, rel=1e-12)


# ----------------------------------------------------------------------------
# Mismatch
# ----------------------------------------------------------------------------

def test_mismatch(facts):
    assert mismatch_pct(facts, 2.85, 11.1) == pytest.approx(0.82, abs=0.01)
    assert mismatch_pct(facts, 5.73, 22.6) == pytest.approx(0.41, abs=0.01)


def test_mismatch_by_hand(facts):
    head = 188.2 / 4.204
    body = 2000.0 * 11.0408 / 2.794
    total = 2 * head + body
    body_pct = 4.64 / math.sqrt(2.85 * 11.1)
    head_pct = 6.3 / math.sqrt(2.85)
    expected = math.sqrt((body / total * body_pct) ** 2 + 2 * (head / total * head_pct) ** 2)
    assert mismatch_pct(facts, 2.85, 11.1) == pytest.approx(expected, rel=1e-12)


# ----------------------------------------------------------------------------
# Brace evaluator
# ----------------------------------------------------------------------------

def test_evaluator():
    assert kit.evaluate("2000.0+corner_factor*-300.0", {"corner_factor": 1}) == 1700.0
    assert kit.evaluate("max(0.69-w,0)", {"w": 0.35}) == pytest.approx(0.34)


@pytest.mark.parametrize("text", ["__import__('os')", "2**3", "corner_factor*2", "2000.0+", "True"])
def test_evaluator_refuses(text):
    with pytest.raises(ValueError):
        kit.evaluate(text)


# ----------------------------------------------------------------------------
# Errors
# ----------------------------------------------------------------------------

def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert issubclass(KitError, RuntimeError)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kit.load()


def test_pdk_root_missing(tmp_path):
    with pytest.raises(KitError, match="does not exist"):
        kit.load(pdk_root=tmp_path / "missing")


def test_wrong_kit_name():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must be set for the kit tests"
    with pytest.raises(KitError, match="nokit"):
        kit.load(pdk="nokit")


def test_kit_copy_loads(tmp_path):
    copy_kit(tmp_path)
    copied = kit.load(pdk_root=tmp_path, pdk="sky130A")
    assert copied.sheet("high") == pytest.approx(2300.0)


GARBLES = [
    ("parameters_res_high.spice", "{2000.0+corner_factor*300.0}", "{2000.0+corner_factor*}"),
    ("parameters_res_nom.spice", "sw_poly_head_res = {1.0+", "sw_poly_head_res = {l.0+"),
    ("models_resistors.spice", "rhead0 = {188.2/", "rhead0 = {l88.2/"),
    ("models_resistors.spice", "bq2 = 1.304", "bq2 = 1.3o4"),
    ("models_global.spice", "res_xhigh_po = 4.640e-02", "res_xhigh_po = 4.640e-0x"),
    ("parameters_fet_tt.spice", "sw_polycd = {0.0+corner_factor*0.0}", "sw_polycd = {0.0+corner"),
]


@pytest.mark.parametrize("name, old, new", GARBLES)
def test_garbled_kit(tmp_path, name, old, new):
    path = copy_kit(tmp_path) / name
    text = path.read_text()
    assert text.count(old) == 1, f"{old!r} is not once in the kit's {name}"
    path.write_text(text.replace(old, new))
    with pytest.raises(KitError, match=name):
        kit.load(pdk_root=tmp_path, pdk="sky130A")


@pytest.mark.parametrize("name", KIT_FILES)
def test_kit_file_removed(tmp_path, name):
    (copy_kit(tmp_path) / name).unlink()
    with pytest.raises(KitError, match=f"{name}: file not found"):
        kit.load(pdk_root=tmp_path, pdk="sky130A")


# ----------------------------------------------------------------------------
# Magic extraction figures
# ----------------------------------------------------------------------------

def test_stripe_capacitance_against_the_kit_figure():
    # 1.06e-4 pF/um2 over weff x (l + 2.08), and 1.19 times that at the high section
    facts = kit.load()
    weff = 2.85 - facts.width_offset_um + 2 * facts.polycd_um
    hand = 1.06e-16 * weff * (11.0 + 2.08)
    assert kit.stripe_farad(facts, 2.85, 11.0) == pytest.approx(hand)
    assert kit.stripe_farad(facts, 2.85, 11.0, "high") == pytest.approx(1.19 * hand)
    assert kit.stripe_farad(facts, 2.85, 11.0, "low") == pytest.approx(0.81 * hand)
    with pytest.raises(ValueError):
        kit.stripe_farad(facts, 2.85, 11.0, "nominal")


def test_metal_sheet_resistance():
    assert kit.metal_sheet_ohm("metal1") == pytest.approx(0.125)
    assert kit.metal_sheet_ohm("metal3") == pytest.approx(0.047)
    with pytest.raises(ValueError):
        kit.metal_sheet_ohm("metal9")


def copy_tech(tmp_path):
    source = kit.magic_tech()
    folder = tmp_path / "sky130A" / "libs.tech" / "magic"
    folder.mkdir(parents=True)
    shutil.copy(source, folder / source.name)
    return folder / source.name


def test_missing_tech_file(tmp_path):
    with pytest.raises(KitError, match="file not found"):
        kit.metal_sheet_ohm("metal1", pdk_root=tmp_path, pdk="sky130A")


def test_garbled_tech_file(tmp_path):
    path = copy_tech(tmp_path)
    text = path.read_text()
    old = "resist (allm1)/metal1"
    assert old in text, f"{old!r} is not in the Magic tech file"
    path.write_text(text.replace(old, "resist (allm1)/metal1 x"))
    with pytest.raises(KitError, match="metal1"):
        kit.metal_sheet_ohm("metal1", pdk_root=tmp_path, pdk="sky130A")
