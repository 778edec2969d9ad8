# ----------------------------------------------------------------------------
# test_transient_path.py : benches at a 3.6 V vref, dipped and transient
# ----------------------------------------------------------------------------

import re
import subprocess
from math import log
from pathlib import Path

import numpy as np
import pytest

import decks
from decks import DeckError, figure, read_figures, run_deck
from test_static_deck import CORNER, NOTHING_PLANTED, SAMPLE, garbled, paths
from test_supply_deck import TONE_HZ, rejection

from gouldr.bench import supply
from gouldr.bench.common import VARIANTS, every_code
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


def forced(bench, variant, folder):
    """The bench deck with its transient path taken from the start."""
    text = (ROOT / "benches" / variant / f"{bench}.sp").read_text()
    assert text.count("\nlet transient = 0\n") == 1
    path = Path(folder) / "forced" / f"{bench}.sp"
    path.parent.mkdir(exist_ok=True)
    path.write_text(text.replace("\nlet transient = 0\n", "\nlet transient = 1\n"))
    return path


def run_bench(bench, variant, cell, folder, deck=None, vref=VREF, corner=CORNER, **extra):
    """Figures of a bench on its transient path, or of the given deck as it runs."""
    params = {"vdd": vref, "vlogic": 1.8, "cload": "2p", "dnl_limit": 0.5} | extra
    deck = deck or forced(bench, variant, folder)
    return run_deck(deck, [CASES / cell], folder, params, corner=corner)


def committed(bench, variant):
    return ROOT / "benches" / variant / f"{bench}.sp"


def assert_transient(logs):
    # uic is used only by the transient path
    assert logs and "skipped by 'uic'" in logs[-1]


def sweep_rows(log):
    return {int(count) for count in re.findall(r"No. of Data Rows : (\d+)", log)}


def assert_dipped(logs, *counts):
    # every dc sweep takes 16 points from one whole value to the next
    assert logs and "skipped by 'uic'" not in logs[-1] and "transient staircase" not in logs[-1]
    assert sweep_rows(logs[-1]) == {(count - 1 + 10) * 16 + 1 for count in counts}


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


# ============================================================================
# Dipped dc path
# ============================================================================

def test_ideal_network_on_the_dipped_path(tmp_path, logs):
    figures = run_bench("static", "dac8", "dac8_ideal.spice", tmp_path, deck=committed("static", "dac8"))

    assert_dipped(logs, 256)
    for name in ("inl_lsb", "dnl_lsb", "zero_error_lsb", "full_scale_lsb", "inl_mid_lsb"):
        assert figure(figures, name)[0] == pytest.approx(0, abs=1e-6), name
    curve = np.loadtxt(tmp_path / "static_vout.txt")
    assert np.allclose(curve[:, 1], VREF * (np.arange(256) + 0.5) / 256, rtol=1e-7)


@pytest.mark.parametrize("vref, rows", [(3.4, 64 + 9), (3.41, (64 + 9) * 16)])
def test_dips_start_just_above_3_4_volt(vref, rows, tmp_path, logs):
    figures = run_bench("static", "dac6", "dac6_ideal.spice", tmp_path, deck=committed("static", "dac6"), vref=vref)

    assert "skipped by 'uic'" not in logs[-1]
    assert sweep_rows(logs[-1]) == {rows + 1}
    assert figure(figures, "inl_lsb")[0] == pytest.approx(0, abs=1e-6)
    curve = np.loadtxt(tmp_path / "static_vout.txt")
    assert np.allclose(curve[:, 1], vref * (np.arange(64) + 0.5) / 64, rtol=1e-7)


def test_guards_read_only_points_at_full_vref(tmp_path, logs):
    # out leaves the rails and vref gives 10 mA at every point of every dip
    figures = run_bench("static", "dac8", "dac8_dip_outside.spice", tmp_path, deck=committed("static", "dac8"))

    assert_dipped(logs, 256)
    assert figure(figures, "inl_lsb")[0] == pytest.approx(0, abs=1e-6)
    assert figure(figures, "full_scale_lsb")[0] == pytest.approx(0, abs=1e-5)


def test_selection_on_the_dipped_path(tmp_path, logs):
    routs = dict(zip([f"s{setting}" for setting in range(8)],
                     [1180, 1130, 1080, 1030, 990, 960, 930, 900]))
    figures = run_bench("rout", "dac8", "dac8_trim.spice", tmp_path, deck=committed("rout", "dac8"),
                        **settings(**routs))

    assert_dipped(logs, 8, 46)
    assert figure(figures, "trim_setting") == [4]
    assert figure(figures, "trim_rout_ohm")[0] == pytest.approx(990, rel=1e-5)
    assert figure(figures, "rout_min_ohm")[0] == pytest.approx(990, rel=1e-5)
    assert figure(figures, "rout_max_ohm")[0] == pytest.approx(990, rel=1e-5)


@pytest.mark.parametrize("corner, table, count, message", [
    (CORNER, "every", 256, "the sweep behind vout does not hold each code once"),
    (SAMPLE, "measured", 46, "the sweep behind vout does not hold each measured code once")],
    ids=["corner", "sample"])
def test_garbled_code_table_fails_on_the_dipped_path(corner, table, count, message, tmp_path, logs):
    deck = garbled("dac8", tmp_path, "static", 31, 16, table)
    with pytest.raises(DeckError) as error:
        run_bench("static", "dac8", "dac8_ideal.spice", tmp_path, deck=deck, corner=corner)

    assert_dipped(logs, count)
    assert f"static: {message}" in str(error.value)
    assert read_figures(error.value.stdout) == {}


def test_read_between_whole_codes_fails(tmp_path, logs):
    # each read taken one sweep point after its code
    text = committed("static", "dac8").read_text()
    line = "  let full = (point + 10) * dip_steps\n"
    # one sweep for the corners and one for a sample
    assert text.count(line) == 2
    deck = tmp_path / "shifted" / "static.sp"
    deck.parent.mkdir()
    deck.write_text(text.replace(line, "  let full = (point + 10) * dip_steps + 1\n"))
    with pytest.raises(DeckError) as error:
        run_bench("static", "dac8", "dac8_ideal.spice", tmp_path, deck=deck)

    assert "static: the sweep is not read at whole values at full vref" in str(error.value)
    assert read_figures(error.value.stdout) == {}


def test_dipped_sweep_that_stops_short_fails(tmp_path, logs):
    # the dac6 stand-in without a solution, moved to code 36 (u 9, l 0)
    cell = tmp_path / "dac6_no_solution_36.spice"
    cell.write_text((CASES / "dac6_no_solution.spice").read_text().replace("- 37)", "- 36)"))
    with pytest.raises(DeckError) as error:
        run_bench("static", "dac6", cell, tmp_path, deck=committed("static", "dac6"))

    assert "skipped by 'uic'" not in logs[-1]
    point = every_code(VARIANTS[1]).index(36)
    assert f"static: the sweep stopped after {point} of 64 codes" in str(error.value)
    assert read_figures(error.value.stdout) == {}


@pytest.mark.parametrize("bench", ["static", "supply_tone"])
def test_unreadable_vref_level_fails(bench, tmp_path, logs):
    # supply_tone reaches the dipped sweeps without the path lines before them
    if bench == "static":
        text = committed("static", "dac8").read_text()
    else:
        text = supply.tone_deck(VARIANTS[0])
    line = ".csparam vref_level = {vdd}\n"
    assert text.count(line) == 1
    deck = tmp_path / "unread" / f"{bench}.sp"
    deck.parent.mkdir()
    deck.write_text(text.replace(line, ""))
    cell = "dac8_ideal.spice" if bench == "static" else "dac8_supply_coupled.spice"
    with pytest.raises(DeckError) as error:
        run_bench(bench, "dac8", cell, tmp_path, deck=deck, tone_hz=TONE_HZ, planted_couple=100e-15)

    assert f"{bench}: vref_level cannot be read" in str(error.value)
    assert "No. of Data Rows" not in logs[-1]
    assert read_figures(error.value.stdout) == {}


@pytest.mark.parametrize("bench", ["static", "rout"])
def test_left_branch_runs_the_staircase(bench, tmp_path, logs):
    # every dc sweep of the stand-in ends 2 V above the rails
    figures = run_bench(bench, "dac8", "dac8_dc_outside.spice", tmp_path, deck=committed(bench, "dac8"))

    assert_transient(logs)
    assert f"note: {bench}: the dc" in logs[-1]
    if bench == "static":
        assert figure(figures, "inl_lsb")[0] == pytest.approx(0, abs=1e-5)
        assert figure(figures, "full_scale_lsb")[0] == pytest.approx(0, abs=1e-5)
    else:
        assert "the dc trim sweeps left the branch" in logs[-1]
        assert figure(figures, "rout_min_ohm")[0] == pytest.approx(1000, rel=1e-5)
        assert figure(figures, "rout_max_ohm")[0] == pytest.approx(1000, rel=1e-5)

