# ----------------------------------------------------------------------------
# test_step_deck.py : step bench arithmetic on stand-in cells
# ----------------------------------------------------------------------------

from math import log
from pathlib import Path

import pytest

from decks import DeckError, figure, read_figures, run_deck
from gouldr.bench.common import VREF_MAX_MA

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

VREF    = 3.3
TAU_NS  = 2.0
BAND    = 0.5
PULSE_S = 5e-9
FIGURES = ("settle_rise_ns", "settle_fall_ns", "glitch_rise_pvs", "glitch_fall_pvs", "settle_ns",
           "glitch_pvs")

# every planted bump and current off
NOTHING_PLANTED = {"planted_rise_lsb": 0, "planted_fall_lsb": 0, "planted_full_ma": 0}
NO_PULSE        = {"planted_rise_v": 0, "planted_fall_v": 0, "planted_late_ns": 0}


def run_step(variant, cell, folder, **planted):
    params = {"vdd": VREF, "vlogic": 1.8, "cload": "2p", "settle_lsb": BAND} | planted
    figures = run_deck(ROOT / "benches" / variant / "step.sp", [CASES / cell], folder,
                       params, corner="tt")
    return {name: figure(figures, name)[0] for name in FIGURES}


def run_planted(folder, **planted):
    return run_step("dac8", "dac8_step_planted.spice", folder, **(NOTHING_PLANTED | planted))


def run_glitch(folder, **planted):
    return run_step("dac8", "dac8_step_glitch.spice", folder, **(NO_PULSE | planted))


def bump_settling(lsb):
    """Settling of a step that carries a bump of lsb from 30 to 50 ns, in ns."""
    return 50 + TAU_NS * log(lsb / BAND)


def pulse_area(volts):
    """Area outside the band of a pulse of volts and 5 ns on a one-LSB step, in pV*s."""
    lsb = VREF / 256
    return volts * (PULSE_S - TAU_NS * 1e-9 * log(1 + lsb / volts)) * 1e12


def assert_voided(error, message):
    assert message in str(error.value)
    assert read_figures(error.value.stdout).keys() <= {"trim_setting", "trim_rout_ohm"}


# ============================================================================
# Hand-worked steps
# ============================================================================

def test_rc_step_settles_in_ln_510_tau(tmp_path):
    # 1 kOhm and 2 pF, 255 LSB to within 0.5 LSB: 2 ns ln(510) = 12.469 ns
    result = run_planted(tmp_path)

    assert result["settle_rise_ns"] == pytest.approx(TAU_NS * log(510), abs=0.1)
    assert result["settle_fall_ns"] == pytest.approx(TAU_NS * log(510), abs=0.1)
    assert result["settle_ns"] == max(result["settle_rise_ns"], result["settle_fall_ns"])


def test_rc_step_6_bit_reads_b5(tmp_path):
    # 63 LSB to within 0.5 LSB: 2 ns ln(126) = 9.672 ns
    result = run_step("dac6", "dac6_step_ideal.spice", tmp_path)

    assert result["settle_ns"] == pytest.approx(TAU_NS * log(126), abs=0.1)


@pytest.mark.parametrize("bump", [0.51, 0.49])
def test_late_bump_either_side_of_the_band(bump, tmp_path):
    result = run_planted(tmp_path, planted_rise_lsb=bump)

    expected = bump_settling(bump) if bump > BAND else TAU_NS * log(510)
    assert result["settle_rise_ns"] == pytest.approx(expected, abs=0.1)
    assert result["settle_fall_ns"] == pytest.approx(TAU_NS * log(510), abs=0.1)
    assert result["settle_ns"] == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("rise, fall", [(0.6, 0.8), (0.8, 0.6)])
def test_worse_direction_in_either_order(rise, fall, tmp_path):
    result = run_planted(tmp_path, planted_rise_lsb=rise, planted_fall_lsb=fall)

    assert result["settle_rise_ns"] == pytest.approx(bump_settling(rise), abs=0.1)
    assert result["settle_fall_ns"] == pytest.approx(bump_settling(fall), abs=0.1)
    assert result["settle_ns"] == pytest.approx(bump_settling(0.8), abs=0.1)


# ============================================================================
# Mid-scale glitch
# ============================================================================

def test_clean_mid_scale_edges_have_no_glitch(tmp_path):
    result = run_glitch(tmp_path)

    assert result["glitch_rise_pvs"] == pytest.approx(0, abs=1)
    assert result["glitch_fall_pvs"] == pytest.approx(0, abs=1)


@pytest.mark.parametrize("rise, fall", [(0.1, 0.05), (0.05, 0.1)])
def test_worse_glitch_in_either_order(rise, fall, tmp_path):
    # 0.1 V gives 475.75 pV*s and 0.05 V 227.06 pV*s, the larger is printed
    result = run_glitch(tmp_path, planted_rise_v=rise, planted_fall_v=fall)

    assert result["glitch_rise_pvs"] == pytest.approx(pulse_area(rise), rel=0.005)
    assert result["glitch_fall_pvs"] == pytest.approx(pulse_area(fall), rel=0.005)
    assert result["glitch_pvs"] == pytest.approx(pulse_area(0.1), rel=0.005)


# A 0.05 V pulse from 41 to 46 ns after each mid-scale edge lies wholly
# outside the band, so its area is 0.05 V times 5 ns. The old bench ended
# 40 ns after the last edge and read none of it.

@pytest.mark.xfail(strict=True, reason="the glitch run's 2 ns step limit reads a late 5 ns pulse with 0.2 ns "
                                       "edges 1.6 % high (254.1 against 250 pV*s)")
def test_late_glitch_area_inside_the_hold(tmp_path):
    result = run_glitch(tmp_path, planted_fall_v=0.05, planted_late_ns=41)

    assert result["glitch_fall_pvs"] == pytest.approx(250, rel=0.005)


def test_late_glitch_inside_the_hold_is_counted(tmp_path):
    result = run_glitch(tmp_path, planted_fall_v=0.05, planted_late_ns=41)

    assert result["glitch_fall_pvs"] > 0.9 * 250
    assert result["glitch_rise_pvs"] == pytest.approx(0, abs=1)
    assert result["glitch_pvs"] == result["glitch_fall_pvs"]


# ============================================================================
# Runs that must be void
# ============================================================================

def test_output_that_never_settles_fails(tmp_path):
    with pytest.raises(DeckError) as error:
        run_step("dac8", "dac8_step_slow.spice", tmp_path)
    assert_voided(error, "step: the output still moves at the end of hold 0")


def test_msb_that_never_switches_fails(tmp_path):
    with pytest.raises(DeckError) as error:
        run_step("dac8", "dac8_step_stuck_msb.spice", tmp_path)
    assert_voided(error, "step: the b7 edge into hold 1 was not found")


def test_pulse_above_the_rails_fails(tmp_path):
    with pytest.raises(DeckError) as error:
        run_glitch(tmp_path, planted_rise_v=5)
    assert_voided(error, "step: the output leaves the rails")


def test_vref_current_inside_the_window_passes(tmp_path):
    result = run_planted(tmp_path, planted_full_ma=VREF_MAX_MA - 0.1)
    assert result["settle_ns"] == pytest.approx(TAU_NS * log(510), abs=0.1)


def test_vref_current_outside_the_window_fails(tmp_path):
    with pytest.raises(DeckError) as error:
        run_planted(tmp_path, planted_full_ma=VREF_MAX_MA + 0.1)
    assert_voided(error, f"step: the current from vref leaves 0 to {VREF_MAX_MA} mA")


# ============================================================================
# Glitch transient
# ============================================================================

def test_slow_tail_inside_the_settled_check_passes(tmp_path):
    result = run_step("dac8", "dac8_step_slow_mid.spice", tmp_path, planted_tail_lsb=0.2)
    assert result["settle_ns"] == pytest.approx(TAU_NS * log(510), abs=0.1)


def test_slow_tail_past_the_settled_check_fails(tmp_path):
    with pytest.raises(DeckError) as error:
        run_step("dac8", "dac8_step_slow_mid.spice", tmp_path, planted_tail_lsb=0.3)
    assert_voided(error, "step: the output still moves at the end of hold 4")
