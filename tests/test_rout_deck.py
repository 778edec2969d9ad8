# ----------------------------------------------------------------------------
# test_rout_deck.py : output resistance bench on stand-in networks
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from decks import DeckError, figure, read_figures, run_deck
from test_static_deck import NOTHING_PLANTED, garbled

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

BITS = {"dac8": 8, "dac6": 6}


def run_rout(variant, cell, folder, vref=3.3, **planted):
    params = {"vdd": vref, "vlogic": 1.8, "cload": "2p"}
    if planted:
        params |= NOTHING_PLANTED | planted
    figures = run_deck(ROOT / "benches" / variant / "rout.sp", [CASES / cell], folder,
                       params, corner="tt")
    curve = np.loadtxt(Path(folder) / "rout_curve.txt")
    return figure(figures, "rout_min_ohm")[0], figure(figures, "rout_max_ohm")[0], curve


@pytest.mark.parametrize("variant", ["dac8", "dac6"])
def test_ideal_network_is_1_kohm_at_every_code(variant, tmp_path):
    least, greatest, curve = run_rout(variant, f"{variant}_ideal.spice", tmp_path)

    codes = 2 ** BITS[variant]
    assert least == pytest.approx(1000, rel=1e-6)
    assert greatest == pytest.approx(1000, rel=1e-6)
    assert curve.shape == (codes, 2)
    assert np.array_equal(curve[:, 0], np.arange(codes))
    assert np.allclose(curve[:, 1], 1000, rtol=1e-6)


def test_short_t8_path(tmp_path):
    # 16 kOhm over 15 paths of g, one of 1.25 g and the ladder
    least, greatest, _ = run_rout("dac8", "dac8_short_t8.spice", tmp_path)

    assert least == pytest.approx(16000 / 16.25, rel=1e-5)
    assert greatest == pytest.approx(16000 / 16.25, rel=1e-5)


@pytest.mark.xfail(strict=True, reason="codes 40 and 200 lie outside the measured subset, so their "
                                       "planted Rout is rebuilt away")
@pytest.mark.parametrize("lower, higher", [(1200, 900), (900, 1200)])
def test_least_and_greatest_in_either_order(lower, higher, tmp_path):
    least, greatest, curve = run_rout("dac8", "dac8_planted.spice", tmp_path,
                                      planted_rout_code_a=40, planted_rout_ohm_a=lower,
                                      planted_rout_code_b=200, planted_rout_ohm_b=higher)

    assert least == pytest.approx(900, rel=1e-6)
    assert greatest == pytest.approx(1200, rel=1e-6)
    assert curve[40, 1] == pytest.approx(lower, rel=1e-6)
    assert curve[200, 1] == pytest.approx(higher, rel=1e-6)
    others = np.delete(curve[:, 1], [40, 200])
    assert np.allclose(others, 1000, rtol=1e-6)


@pytest.mark.parametrize("lower, higher", [(1200, 900), (900, 1200)])
def test_least_and_greatest_of_measured_codes_in_either_order(lower, higher, tmp_path):
    # codes 5 and 10 at level 0 carry their Rout to every code of their columns
    least, greatest, curve = run_rout("dac8", "dac8_planted.spice", tmp_path,
                                      planted_rout_code_a=5, planted_rout_ohm_a=lower,
                                      planted_rout_code_b=10, planted_rout_ohm_b=higher)

    assert least == pytest.approx(900, rel=1e-6)
    assert greatest == pytest.approx(1200, rel=1e-6)
    expected = np.full(256, 1000.0)
    expected[5::16], expected[10::16] = lower, higher
    assert np.allclose(curve[:, 1], expected, rtol=1e-6)


def test_rout_rebuilt_with_a_cross_term(tmp_path):
    # the cross term moves both sweeps alike, so Rout stays 1 kOhm everywhere
    least, greatest, curve = run_rout("dac8", "dac8_planted.spice", tmp_path, planted_cross=-0.1)

    assert (least, greatest) == (pytest.approx(1000, rel=1e-6), pytest.approx(1000, rel=1e-6))
    assert np.allclose(curve[:, 1], 1000, rtol=1e-6)


def test_garbled_measured_code_fails(tmp_path):
    deck = garbled("dac8", tmp_path, "rout", 31, 16)
    params = {"vdd": 3.3, "vlogic": 1.8, "cload": "2p"}
    with pytest.raises(DeckError) as error:
        run_deck(deck, [CASES / "dac8_ideal.spice"], tmp_path, params, corner="tt")
    assert "rout: the sweep behind vbase does not hold each measured code once" in str(error.value)
    assert read_figures(error.value.stdout).keys() <= {"trim_setting", "trim_rout_ohm"}


def test_missing_measured_code_fails(tmp_path):
    cell = tmp_path / "dac6_no_solution_36.spice"
    cell.write_text((CASES / "dac6_no_solution.spice").read_text().replace("- 37)", "- 36)"))
    with pytest.raises(DeckError) as error:
        run_rout("dac6", cell, tmp_path)
    assert "rout_min_ohm" not in str(error.value)
    assert read_figures(error.value.stdout) == {}


# After the trim sweeps, ngspice's dynamic gmin stepping reports convergence at
# the dac8 stand-in's code that has no operating point, so the deck prints
# figures there.
GMIN_CONVERGES = pytest.mark.xfail(
    strict=True, reason="dynamic gmin stepping reports convergence at code 37 of the dac8 stand-in "
                        "after the trim sweeps, and the deck prints figures; code 37 now also lies "
                        "outside the measured subset")


NOT_SWEPT = pytest.mark.xfail(
    strict=True, reason="code 37 lies outside the measured subset, so the sweeps never meet it and the "
                        "deck prints figures")


@pytest.mark.parametrize("variant", [pytest.param("dac8", marks=GMIN_CONVERGES),
                                     pytest.param("dac6", marks=NOT_SWEPT)])
def test_code_without_operating_point_fails(variant, tmp_path):
    with pytest.raises(DeckError) as error:
        run_rout(variant, f"{variant}_no_solution.spice", tmp_path)
    assert "rout_min_ohm" not in str(error.value)
    assert read_figures(error.value.stdout) == {}


@pytest.mark.xfail(strict=True, reason="code 200 lies outside the measured subset, so the sweeps "
                                       "stay inside the rails")
def test_output_outside_the_rails_fails(tmp_path):
    with pytest.raises(DeckError) as error:
        run_rout("dac8", "dac8_planted.spice", tmp_path, planted_code_a=200, planted_lsb_a=300)
    assert "rout: the output leaves the rails" in str(error.value)
    assert read_figures(error.value.stdout) == {}


def test_measured_output_outside_the_rails_fails(tmp_path):
    with pytest.raises(DeckError) as error:
        run_rout("dac8", "dac8_planted.spice", tmp_path, planted_code_a=208, planted_lsb_a=300)
    assert "rout: the output leaves the rails" in str(error.value)
    assert read_figures(error.value.stdout) == {}


def test_vref_current_inside_the_window_passes(tmp_path):
    least, greatest, _ = run_rout("dac8", "dac8_vref_inside.spice", tmp_path)
    assert (least, greatest) == (pytest.approx(1000, rel=1e-6), pytest.approx(1000, rel=1e-6))


def test_vref_current_outside_the_window_fails(tmp_path):
    with pytest.raises(DeckError) as error:
        run_rout("dac8", "dac8_vref_outside.spice", tmp_path)
    assert "rout: the current from vref leaves 0 to 3 mA" in str(error.value)
    assert "rout_min_ohm" not in str(error.value)


# ============================================================================
# Dipped sweeps above a vref of 3.4 V
# ============================================================================

def test_ideal_network_is_1_kohm_on_the_dipped_path(tmp_path):
    least, greatest, curve = run_rout("dac6", "dac6_ideal.spice", tmp_path, vref=3.6)

    assert least == pytest.approx(1000, rel=1e-6)
    assert greatest == pytest.approx(1000, rel=1e-6)
    assert np.allclose(curve[:, 1], 1000, rtol=1e-6)


def test_dips_outside_every_guard_are_not_read(tmp_path):
    # out leaves the rails and vref gives 10 mA at every point of every dip
    least, greatest, curve = run_rout("dac8", "dac8_dip_outside.spice", tmp_path, vref=3.6)

    assert (least, greatest) == (pytest.approx(1000, rel=1e-6), pytest.approx(1000, rel=1e-6))
    assert np.allclose(curve[:, 1], 1000, rtol=1e-6)


def test_missing_measured_code_fails_on_the_dipped_path(tmp_path):
    cell = tmp_path / "dac6_no_solution_36.spice"
    cell.write_text((CASES / "dac6_no_solution.spice").read_text().replace("- 37)", "- 36)"))
    with pytest.raises(DeckError) as error:
        run_rout("dac6", cell, tmp_path, vref=3.6)
    assert "rout: the first sweep stopped after 20 of 34 codes" in str(error.value)
    assert read_figures(error.value.stdout) == {}


def test_vref_current_outside_the_window_fails_on_the_dipped_path(tmp_path):
    # 3.43 mA at every code, outside the window at full VREF
    with pytest.raises(DeckError) as error:
        run_rout("dac8", "dac8_vref_outside.spice", tmp_path, vref=3.6)
    assert "rout: the current from vref leaves 0 to 3 mA" in str(error.value)
    assert read_figures(error.value.stdout) == {}

