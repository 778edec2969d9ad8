# ----------------------------------------------------------------------------
# test_supply_deck.py : supply bench arithmetic on stand-in cells
# ----------------------------------------------------------------------------

from math import log10, pi, sqrt
from pathlib import Path

import pytest

from decks import DeckError, figure, read_figures, run_deck
from gouldr.bench import supply
from gouldr.bench.common import VARIANTS, VREF_MAX_MA

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

TONE_HZ = 1e7
ROUT    = 1e3
CLOAD   = 2e-12
PARAMS  = {"vdd": 3.3, "vlogic": 1.8, "cload": "2p", "tone_hz": TONE_HZ}


def rejection(couple):
    """-20 log10 |v(out) / v(vlogic)| of a capacitor couple onto 1 kOhm and the load."""
    w = 2 * pi * TONE_HZ
    return -20 * log10(w * ROUT * couple / sqrt(1 + (w * ROUT * (CLOAD + couple)) ** 2))


def run_supply(cell, folder, **planted):
    figures = run_deck(ROOT / "benches" / "dac8" / "supply.sp", [CASES / cell], folder,
                       PARAMS | planted, corner="tt")
    return {name: figure(figures, name)[0] for name in ("rejection_db", "op_out_lsb", "op_iref_ma")}


def run_cold_root(folder, offset=0, load=0):
    return run_supply("dac8_supply_cold_root.spice", folder, planted_offset_lsb=offset,
                      planted_load_ma=load)


def assert_voided(error, message):
    assert message in str(error.value)
    assert read_figures(error.value.stdout).keys() <= {"trim_setting", "trim_rout_ohm"}


# ============================================================================
# Hand-worked coupling
# ============================================================================

# The ac run of the coupled stand-in at 100 fF serves both the coupling case
# and the tone comparison, so the two tests share one worker and one run.

@pytest.fixture(scope="module")
def coupled(tmp_path_factory):
    """Figures of the coupled stand-in, one run for each capacitor."""
    runs = {}

    def run(couple):
        if couple not in runs:
            runs[couple] = run_supply("dac8_supply_coupled.spice", tmp_path_factory.mktemp("coupled"),
                                      planted_couple=couple)
        return runs[couple]

    return run


@pytest.mark.xdist_group("supply_coupled")
@pytest.mark.parametrize("couple", [100e-15, 160e-15])
def test_coupling_capacitor(couple, coupled):
    # 100 fF gives 44.111 dB and 160 fF 40.033 dB at 10 MHz
    result = coupled(couple)

    assert result["rejection_db"] == pytest.approx(rejection(couple), abs=0.1)
    assert result["op_out_lsb"] == pytest.approx(0, abs=0.01)


@pytest.mark.xdist_group("supply_coupled")
def test_tone_transient_agrees_with_ac(tmp_path, coupled):
    # The stand-in is linear (resistor, capacitors and a code held far from the
    # thresholds of its bits), so the transient with a 100 mV tone must give the
    # ac figure to within its own error. With 200 points a period and whole
    # periods after the first two, that error is below 0.01 dB, so 0.05 dB
    # leaves room without hiding a wrong phase or window.
    deck = tmp_path / "tone.sp"
    deck.write_text(supply.tone_deck(VARIANTS[0]))
    ac = coupled(100e-15)
    tone = run_deck(deck, [CASES / "dac8_supply_coupled.spice"], tmp_path,
                    PARAMS | {"planted_couple": 100e-15}, corner="tt")

    assert figure(tone, "rail_amplitude")[0] == pytest.approx(0.1, rel=1e-3)
    assert figure(tone, "tone_rejection_db")[0] == pytest.approx(ac["rejection_db"], abs=0.05)


# ============================================================================
# Operating point of the ac analysis
# ============================================================================

@pytest.mark.parametrize("offset", [1.9, -1.9])
def test_cold_root_inside_the_window_passes(offset, tmp_path):
    result = run_cold_root(tmp_path, offset=offset)

    assert result["op_out_lsb"] == pytest.approx(offset, abs=1e-3)
    assert result["rejection_db"] == pytest.approx(rejection(100e-15), abs=0.1)


@pytest.mark.parametrize("offset", [2.1, -2.1])
def test_cold_root_outside_the_window_fails(offset, tmp_path):
    with pytest.raises(DeckError) as error:
        run_cold_root(tmp_path, offset=offset)
    assert_voided(error, "supply: the output of the ac operating point lies")
    assert "more than 2" in str(error.value)


def test_cold_root_current_inside_the_window_passes(tmp_path):
    result = run_cold_root(tmp_path, load=VREF_MAX_MA - 0.1)
    assert result["op_iref_ma"] == pytest.approx(VREF_MAX_MA - 0.1, rel=1e-4)


def test_cold_root_current_outside_the_window_fails(tmp_path):
    with pytest.raises(DeckError) as error:
        run_cold_root(tmp_path, load=VREF_MAX_MA + 0.1)
    assert_voided(error, "supply: the current from vref at the ac operating point is")
    assert f"outside 0 to {VREF_MAX_MA} mA" in str(error.value)


# ============================================================================
# Runs that must be void
# ============================================================================

def test_output_without_coupling_fails(tmp_path):
    with pytest.raises(DeckError) as error:
        run_supply("dac8_supply_coupled.spice", tmp_path, planted_couple=0)
    assert_voided(error, "supply: the output does not respond to vlogic")
