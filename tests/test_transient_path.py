# ----------------------------------------------------------------------------
# test_transient_path.py : benches on their transient path at a 3.6 V vref
# ----------------------------------------------------------------------------

import subprocess
from math import log
from pathlib import Path

import numpy as np
import pytest

import decks
from decks import DeckError, figure, read_figures, run_deck
from test_static_deck import CORNER, NOTHING_PLANTED, SAMPLE, paths
from test_supply_deck import TONE_HZ, rejection
from test_trim_rule import settings

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

VREF = 3.6
STATIC = ("inl_lsb", "dnl_lsb", "dnl_pass", "zero_error_lsb", "full_scale_lsb", "inl_mid_lsb")


@pytest.fixture
def logs(monkeypatch):
    """The ngspice output of every deck run in the test."""
    captured, run = [], subprocess.run

    def spy(*args, **kwargs):
        result = run(*args, **kwargs)
        captured.append(result.stdout)
        return result

    monkeypatch.setattr(decks.subprocess, "run", spy)
    return captured


def run_bench(bench, variant, cell, folder, corner="tt", **extra):
    params = {"vdd": VREF, "vlogic": 1.8, "cload": "2p", "dnl_limit": 0.5} | extra
    return run_deck(ROOT / "benches" / variant / f"{bench}.sp", [CASES / cell], folder, params, corner=corner)


def assert_transient(logs):
    # uic is used only by the transient path
    assert logs and "skipped by 'uic'" in logs[-1]


# ============================================================================
# Hand-worked networks
# ============================================================================

def test_ideal_network(tmp_path, logs):
    figures = run_bench("static", "dac8", "dac8_ideal.spice", tmp_path)

    assert_transient(logs)
    result = {name: figure(figures, name)[0] for name in STATIC}
    for name in ("inl_lsb", "dnl_lsb", "zero_error_lsb", "full_scale_lsb", "inl_mid_lsb"):
        assert result[name] == pytest.approx(0, abs=1e-3), name
    assert result["dnl_pass"] == 1

    codes = 256
    curve = np.loadtxt(tmp_path / "static_vout.txt")
    assert curve.shape == (codes, 2)
    assert np.array_equal(curve[:, 0], np.arange(codes))
    assert np.allclose(curve[:, 1], VREF * (np.arange(codes) + 0.5) / codes, rtol=1e-6)


def test_ideal_network_is_1_kohm_at_every_code(tmp_path, logs):
    figures = run_bench("rout", "dac6", "dac6_ideal.spice", tmp_path)

    assert_transient(logs)
    assert figure(figures, "rout_min_ohm")[0] == pytest.approx(1000, rel=1e-5)
    assert figure(figures, "rout_max_ohm")[0] == pytest.approx(1000, rel=1e-5)
    curve = np.loadtxt(tmp_path / "rout_curve.txt")
    assert curve.shape == (64, 2)
    assert np.array_equal(curve[:, 0], np.arange(64))
    assert np.allclose(curve[:, 1], 1000, rtol=1e-5)


def test_nearest_setting_is_chosen(tmp_path, logs):
    routs = dict(zip([f"s{setting}" for setting in range(8)],
                     [1180, 1130, 1080, 1030, 990, 960, 930, 900]))
    figures = run_bench("rout", "dac8", "dac8_trim.spice", tmp_path, **settings(**routs))

    assert_transient(logs)
    assert figure(figures, "trim_setting") == [4]
    assert figure(figures, "trim_rout_ohm")[0] == pytest.approx(990, rel=1e-5)
    assert figure(figures, "rout_min_ohm")[0] == pytest.approx(990, rel=1e-5)
    assert figure(figures, "rout_max_ohm")[0] == pytest.approx(990, rel=1e-5)


def test_single_code_error_past_the_limit(tmp_path, logs):
    figures = run_bench("static", "dac8", "dac8_planted.spice", tmp_path,
                        **NOTHING_PLANTED | {"planted_code_a": 64, "planted_lsb_a": 0.51})

    assert_transient(logs)
    assert figure(figures, "inl_lsb")[0] == pytest.approx(0.51, abs=1e-5)
    assert figure(figures, "dnl_lsb")[0] == pytest.approx(0.51, abs=1e-5)
    assert figure(figures, "dnl_pass") == [0]
    assert figure(figures, "zero_error_lsb")[0] == pytest.approx(0, abs=1e-5)
    assert figure(figures, "full_scale_lsb")[0] == pytest.approx(0, abs=1e-5)


# ============================================================================
# Selection ahead of the other benches
# ============================================================================

def test_supply_bench_selects_in_a_transient(tmp_path, logs):
    figures = run_bench("supply", "dac8", "dac8_supply_coupled.spice", tmp_path,
                        tone_hz=TONE_HZ, planted_couple=100e-15)

    assert_transient(logs)
    assert figure(figures, "rejection_db")[0] == pytest.approx(rejection(100e-15), abs=0.1)
    assert figure(figures, "op_out_lsb")[0] == pytest.approx(0, abs=0.01)


def test_step_bench_selects_in_a_transient(tmp_path, logs):
    # 63 LSB to within 0.5 LSB behind 1 kOhm and 2 pF: 2 ns ln(126)
    figures = run_bench("step", "dac6", "dac6_step_ideal.spice", tmp_path, settle_lsb=0.5)

    assert_transient(logs)
    assert figure(figures, "settle_ns")[0] == pytest.approx(2 * log(126), abs=0.1)


# ============================================================================
# Runs that must be void
# ============================================================================

@pytest.mark.parametrize("corner", paths(CORNER, SAMPLE, sample="code 200 lies outside the measured subset of "
                                         "a sample, so the staircase stays inside the rails"))
def test_output_outside_the_rails_fails(corner, tmp_path, logs):
    with pytest.raises(DeckError) as error:
        run_bench("static", "dac8", "dac8_planted.spice", tmp_path, corner=corner,
                  **NOTHING_PLANTED | {"planted_code_a": 200, "planted_lsb_a": 300})

    assert_transient(logs)
    assert "static: the output leaves the rails" in str(error.value)
    assert read_figures(error.value.stdout) == {}


def test_measured_output_outside_the_rails_fails(tmp_path, logs):
    with pytest.raises(DeckError) as error:
        run_bench("static", "dac8", "dac8_planted.spice", tmp_path,
                  **NOTHING_PLANTED | {"planted_code_a": 208, "planted_lsb_a": 300})

    assert_transient(logs)
    assert "static: the output leaves the rails" in str(error.value)
    assert read_figures(error.value.stdout) == {}


@pytest.mark.parametrize("corner", paths(CORNER, SAMPLE))
def test_cross_term_in_the_transient(corner, tmp_path, logs):
    figures = run_bench("static", "dac8", "dac8_planted.spice", tmp_path, corner=corner,
                        **NOTHING_PLANTED | {"planted_cross": -0.1})

    assert_transient(logs)
    assert figure(figures, "inl_lsb")[0] == pytest.approx(24 / 16.9, abs=1e-5)
    codes = np.arange(256)
    curve = np.loadtxt(tmp_path / "static_vout.txt")[:, 1] * 256 / VREF
    assert np.allclose(curve, codes + 0.5 - 0.1 * (codes // 16) * (codes % 16) / 15, rtol=0, atol=1e-5)
