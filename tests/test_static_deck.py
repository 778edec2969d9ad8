# ----------------------------------------------------------------------------
# test_static_deck.py : static bench arithmetic on stand-in networks
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from decks import DeckError, figure, read_figures, run_deck

from gouldr.bench.common import VARIANTS as BENCH_VARIANTS, sweep_index

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

VREF = 3.3
LIMIT = 0.5
BITS = {"dac8": 8, "dac6": 6}
VARIANTS = {variant.name: variant for variant in BENCH_VARIANTS}
FIGURES = ("inl_lsb", "dnl_lsb", "dnl_pass", "zero_error_lsb", "full_scale_lsb", "inl_mid_lsb")

# every planted error off, codes out of range
NOTHING_PLANTED = {
    "planted_zero":        0,
    "planted_full":        0,
    "planted_code_a":      -10,
    "planted_lsb_a":       0,
    "planted_code_b":      -10,
    "planted_lsb_b":       0,
    "planted_step_code":   -10,
    "planted_step_lsb":    0,
    "planted_rout_code_a": -10,
    "planted_rout_ohm_a":  1000,
    "planted_rout_code_b": -10,
    "planted_rout_ohm_b":  1000,
}


def run_static(variant, cell, folder, dnl_limit=LIMIT, **planted):
    params = {"vdd": VREF, "vlogic": 1.8, "cload": "2p", "dnl_limit": dnl_limit}
    if planted:
        params |= NOTHING_PLANTED | planted
    figures = run_deck(ROOT / "benches" / variant / "static.sp", [CASES / cell], folder,
                       params, corner="tt")
    return {name: figure(figures, name)[0] for name in FIGURES}


def run_planted(folder, **planted):
    return run_static("dac8", "dac8_planted.spice", folder, **planted)


def assert_voided(error, message):
    assert message in str(error.value)
    assert read_figures(error.value.stdout) == {}


# ============================================================================
# Hand-worked networks
# ============================================================================

@pytest.mark.parametrize("variant", ["dac8", "dac6"])
def test_ideal_network(variant, tmp_path):
    result = run_static(variant, f"{variant}_ideal.spice", tmp_path)

    for name in ("inl_lsb", "dnl_lsb", "zero_error_lsb", "full_scale_lsb", "inl_mid_lsb"):
        assert result[name] == pytest.approx(0, abs=1e-3), name
    assert result["dnl_pass"] == 1

    codes = 2 ** BITS[variant]
    curve = np.loadtxt(tmp_path / "static_vout.txt")
    assert curve.shape == (codes, 2)
    assert np.array_equal(curve[:, 0], np.arange(codes))
    assert np.allclose(curve[:, 1], VREF * (np.arange(codes) + 0.5) / codes, rtol=1e-7)


def test_short_t8_path_8_bit(tmp_path):
    result = run_static("dac8", "dac8_short_t8.spice", tmp_path)

    assert result["inl_lsb"] == pytest.approx(508 / 259, abs=1e-5)
    assert result["dnl_lsb"] == pytest.approx(1016 / 259, abs=1e-5)
    assert result["dnl_pass"] == 0
    assert result["zero_error_lsb"] == pytest.approx(1 / 130, abs=1e-6)
    assert result["full_scale_lsb"] == pytest.approx(1 / 130, abs=1e-6)
    assert result["inl_mid_lsb"] == pytest.approx(508 / 259, abs=1e-5)


def test_short_t8_path_6_bit_reads_its_dnl_limit(tmp_path):
    result = run_static("dac6", "dac6_short_t8.spice", tmp_path, dnl_limit=1.0)

    assert result["inl_lsb"] == pytest.approx(31 / 64, abs=1e-5)
    assert result["dnl_lsb"] == pytest.approx(31 / 32, abs=1e-5)
    assert result["dnl_pass"] == 1
    assert result["zero_error_lsb"] == pytest.approx(1 / 130, abs=1e-6)
    assert result["full_scale_lsb"] == pytest.approx(1 / 130, abs=1e-6)
    assert result["inl_mid_lsb"] == pytest.approx(31 / 64, abs=1e-5)


# ============================================================================
# Either side of the 0.5 LSB limits
# ============================================================================

@pytest.mark.parametrize("error", [0.49, -0.49, 0.51, -0.51])
def test_offset_and_one_code_either_side_of_the_limit(error, tmp_path):
    result = run_planted(tmp_path, planted_zero=error, planted_full=error,
                         planted_code_a=64, planted_lsb_a=error)

    for name in ("inl_lsb", "dnl_lsb", "zero_error_lsb", "full_scale_lsb"):
        assert result[name] == pytest.approx(abs(error), abs=1e-6), name
        assert (result[name] <= LIMIT) == (abs(error) < LIMIT), name
    assert result["dnl_pass"] == (1 if abs(error) < LIMIT else 0)
    assert result["inl_mid_lsb"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("dnl", [-0.49, -0.51])
def test_one_short_step_either_side_of_the_limit(dnl, tmp_path):
    # a lone step of s 254 / 255 below the LSB, every other step s / 255 above
    result = run_planted(tmp_path, planted_step_code=128, planted_step_lsb=dnl * 255 / 254)

    assert result["dnl_lsb"] == pytest.approx(abs(dnl), abs=1e-6)
    assert result["dnl_pass"] == (1 if abs(dnl) < LIMIT else 0)
    assert result["inl_lsb"] == pytest.approx(abs(dnl) / 2, abs=1e-6)
    assert result["inl_mid_lsb"] == pytest.approx(dnl / 2, abs=1e-6)
    assert result["zero_error_lsb"] == pytest.approx(0, abs=1e-6)
    assert result["full_scale_lsb"] == pytest.approx(0, abs=1e-6)


def test_zero_error_alone(tmp_path):
    result = run_planted(tmp_path, planted_zero=0.51)

    assert result["zero_error_lsb"] == pytest.approx(0.51, abs=1e-6)
    assert result["full_scale_lsb"] == pytest.approx(0, abs=1e-6)
    assert result["inl_lsb"] == pytest.approx(0, abs=1e-6)
    assert result["dnl_lsb"] == pytest.approx(0, abs=1e-6)


def test_full_scale_error_alone(tmp_path):
    result = run_planted(tmp_path, planted_full=-0.49)

    assert result["full_scale_lsb"] == pytest.approx(0.49, abs=1e-6)
    assert result["zero_error_lsb"] == pytest.approx(0, abs=1e-6)
    assert result["inl_lsb"] == pytest.approx(0, abs=1e-6)
    assert result["dnl_lsb"] == pytest.approx(0, abs=1e-6)


# ============================================================================
# Worst code
# ============================================================================

@pytest.mark.parametrize("lower, higher", [(0.7, -0.3), (-0.3, 0.7)])
def test_worst_of_two_codes_in_either_order(lower, higher, tmp_path):
    result = run_planted(tmp_path, planted_code_a=40, planted_lsb_a=lower,
                         planted_code_b=200, planted_lsb_b=higher)

    assert result["inl_lsb"] == pytest.approx(0.7, abs=1e-6)
    assert result["dnl_lsb"] == pytest.approx(0.7, abs=1e-6)
    assert result["dnl_pass"] == 0


# ============================================================================
# Runs that must be void
# ============================================================================

@pytest.mark.parametrize("variant", ["dac8", "dac6"])
def test_output_that_never_moves_fails(variant, tmp_path):
    with pytest.raises(DeckError) as error:
        run_static(variant, f"{variant}_stuck.spice", tmp_path)
    assert_voided(error, "static: the output does not rise")


# ngspice's dynamic gmin stepping reports convergence at the dac8 stand-in's
# code that has no operating point, so the deck prints figures there.
GMIN_CONVERGES = pytest.mark.xfail(
    strict=True, reason="dynamic gmin stepping reports convergence at code 37 of the dac8 stand-in, "
                        "and the deck prints figures")


@pytest.mark.parametrize("variant", [pytest.param("dac8", marks=GMIN_CONVERGES), "dac6"])
def test_code_without_operating_point_fails(variant, tmp_path):
    with pytest.raises(DeckError) as error:
        run_static(variant, f"{variant}_no_solution.spice", tmp_path)
    # code 37 lies at its own point of the sweep order, one LSB step at a time
    assert_voided(error, f"static: the sweep stopped after {sweep_index(VARIANTS[variant], 37)} of")


def test_output_outside_the_rails_fails(tmp_path):
    with pytest.raises(DeckError) as error:
        run_planted(tmp_path, planted_code_a=200, planted_lsb_a=300)
    assert_voided(error, "static: the output leaves the rails")


@pytest.mark.parametrize("pdk_root", [None, "nokit"])
def test_missing_kit_fails(pdk_root, monkeypatch, tmp_path):
    if pdk_root is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", str(tmp_path / pdk_root))
    with pytest.raises(DeckError):
        run_static("dac8", "dac8_ideal.spice", tmp_path)
    assert not (tmp_path / "deck.sp").exists()


def test_vref_current_inside_the_window_passes(tmp_path):
    result = run_static("dac8", "dac8_vref_inside.spice", tmp_path)
    assert result["inl_lsb"] == pytest.approx(0, abs=1e-3)
    assert result["dnl_pass"] == 1


def test_vref_current_outside_the_window_fails(tmp_path):
    with pytest.raises(DeckError) as error:
        run_static("dac8", "dac8_vref_outside.spice", tmp_path)
    assert "static: the current from vref leaves 0 to 3 mA" in str(error.value)
    assert "inl_lsb" not in str(error.value)
