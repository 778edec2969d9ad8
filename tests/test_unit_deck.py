# ----------------------------------------------------------------------------
# test_unit_deck.py : unit bench arithmetic on an ideal stand-in
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from decks import DeckError, figure, run_deck

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "dac8" / "unit.sp"
CASES = ROOT / "tests" / "cases"


def test_unit_deck_on_hand_worked_standin(tmp_path):
    figures = run_deck(DECK, [CASES / "unit_standin.spice"], tmp_path, {"vdd": 3.3})

    assert figure(figures, "ro_n_ohm") == [pytest.approx(100, rel=1e-4)]
    assert figure(figures, "ro_p_ohm") == [pytest.approx(200, rel=1e-4)]
    assert figure(figures, "path_ohm", 2) == [pytest.approx(15900, rel=1e-4),
                                              pytest.approx(16000, rel=1e-4)]
    assert figure(figures, "share_n_pct") == [pytest.approx(100 * 100 / 15900, rel=1e-4)]
    assert figure(figures, "share_p_pct") == [pytest.approx(1.25, rel=1e-4)]
    assert figure(figures, "np_ratio") == [pytest.approx(2.0, rel=1e-4)]


def test_unit_deck_without_the_switch_node_fails(tmp_path):
    with pytest.raises(DeckError):
        figures = run_deck(DECK, [CASES / "unit_standin_no_sw.spice"], tmp_path, {"vdd": 3.3})
        figure(figures, "ro_n_ohm")
