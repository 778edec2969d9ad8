# ----------------------------------------------------------------------------
# test_shifter_deck.py : level shifter bench on stand-in gate nets
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from decks import DeckError, figure, read_figures, run_deck
from gouldr.bench.shifter import FALL_NS, RISE_NS, STOP_NS, WINDOW_NS

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

LIMIT     = 1.8
TOLERANCE = 2e-3
SHAPES    = {"dac8": (4, 4), "dac6": (2, 4)}


def nets(variant):
    nb, nu = SHAPES[variant]
    return ([f"gb{bit}" for bit in range(nb)] + [f"gt{level}" for level in range(1, 2 ** nu)]
            + [f"gtrim{bit}" for bit in range(3)])


def run_shifter(variant, cell, folder, **params):
    # the short case's gt3 loses its rail halfway through the hold
    settings = {"vdd": 3.3, "vlogic": 1.8, "cload": "2p", "late_ns": (RISE_NS + FALL_NS) / 2} | params
    figures = run_deck(ROOT / "benches" / variant / "shifter.sp", [CASES / cell], folder,
                       settings, corner="tt")
    return figure(figures, "shifter_delay_ns")[0]


def run_delays(variant, folder, delays):
    """Figure and per-shifter table, for delays in ns as {net: (fall, rise)}."""
    params = {}
    for net in nets(variant):
        fall, rise = delays[net]
        params[f"fall_{net}"] = f"{fall}n"
        params[f"rise_{net}"] = f"{rise}n"
    worst = run_shifter(variant, f"{variant}_shifter.spice", folder, **params)
    return worst, np.loadtxt(Path(folder) / "shifter_delays.txt")


def assert_voided(error, message):
    assert message in str(error.value)
    assert read_figures(error.value.stdout) == {}


# ============================================================================
# Hand-set delays
# ============================================================================

@pytest.mark.parametrize("variant", ["dac8", "dac6"])
def test_every_shifter_is_timed_on_both_edges(variant, tmp_path):
    # net i falls after 0.3 + 0.01 i ns and rises after 0.2 + 0.02 i ns
    delays = {net: (round(0.3 + 0.01 * index, 3), round(0.2 + 0.02 * index, 3))
              for index, net in enumerate(nets(variant))}
    worst, table = run_delays(variant, tmp_path, delays)

    count = len(delays)
    assert worst == pytest.approx(0.2 + 0.02 * (count - 1), abs=TOLERANCE)
    assert table.shape == (count, 3)
    assert np.array_equal(table[:, 0], np.arange(count))
    assert np.allclose(table[:, 1], [fall for fall, _ in delays.values()], atol=TOLERANCE)
    assert np.allclose(table[:, 2], [rise for _, rise in delays.values()], atol=TOLERANCE)


@pytest.mark.parametrize("slow, next_slow", [
    (("gb0", "fall", 1.2), ("gtrim2", "rise", 0.9)),
    (("gtrim2", "rise", 1.2), ("gb0", "fall", 0.9)),
    (("gt8", "rise", 1.2), ("gt15", "fall", 0.9)),
    (("gt15", "fall", 1.2), ("gt8", "rise", 0.9)),
])
def test_slowest_shifter_in_either_order(slow, next_slow, tmp_path):
    delays = {net: (0.5, 0.6) for net in nets("dac8")}
    for net, edge, value in (slow, next_slow):
        fall, rise = delays[net]
        delays[net] = (value, rise) if edge == "fall" else (fall, value)
    worst, _ = run_delays("dac8", tmp_path, delays)

    assert worst == pytest.approx(1.2, abs=TOLERANCE)


# ============================================================================
# Either side of the 1.8 ns bound
# ============================================================================

@pytest.mark.parametrize("delay", [1.79, 1.81])
def test_either_side_of_the_bound(delay, tmp_path):
    delays = {net: (0.5, 0.6) for net in nets("dac8")}
    delays["gt15"] = (delay, 0.6)
    worst, _ = run_delays("dac8", tmp_path, delays)

    assert worst == pytest.approx(delay, abs=TOLERANCE)
    assert (worst <= LIMIT) == (delay < LIMIT)


# ============================================================================
# Either side of the rails
# ============================================================================

@pytest.mark.parametrize("short_low, short_high, late_high, missed", [
    (0.09, 1.00, 1.00, None),
    (0.11, 1.00, 1.00, "gtrim1"),
    (0.00, 0.91, 1.00, None),
    (0.00, 0.89, 1.00, "gb2"),
    (0.00, 1.00, 0.91, None),
    (0.00, 1.00, 0.89, "gt3"),
])
def test_either_side_of_the_rails(short_low, short_high, late_high, missed, tmp_path):
    params = {"short_low": short_low, "short_high": short_high, "late_high": late_high}
    if missed is None:
        worst = run_shifter("dac8", "dac8_shifter_short.spice", tmp_path, **params)
        assert worst == pytest.approx(0.8, abs=TOLERANCE)
        return
    with pytest.raises(DeckError) as error:
        run_shifter("dac8", "dac8_shifter_short.spice", tmp_path, **params)
    assert_voided(error, f"shifter: {missed} does not reach within 10 % of its rails")


# ============================================================================
# Either side of the holds
# ============================================================================
# A gate net must reach its rail before the last WINDOW_NS of the hold that
# follows its edge. The pin's 50 % point trails the source edge by the input
# buffer, so each case stays 0.3 ns clear of the window.

@pytest.mark.parametrize("edge, hold_ns, margin, missed", [
    ("fall", FALL_NS - RISE_NS, -0.3, None),
    ("fall", FALL_NS - RISE_NS, +0.3, "gt15"),
    ("rise", STOP_NS - FALL_NS, -0.3, None),
    ("rise", STOP_NS - FALL_NS, +0.3, "gt15"),
])
def test_either_side_of_the_holds(edge, hold_ns, margin, missed, tmp_path):
    delay = round(hold_ns - WINDOW_NS + margin, 3)
    delays = {net: (0.5, 0.6) for net in nets("dac8")}
    delays["gt15"] = (delay, 0.6) if edge == "fall" else (0.5, delay)
    if missed is None:
        worst, _ = run_delays("dac8", tmp_path, delays)
        assert worst == pytest.approx(delay, abs=TOLERANCE)
        return
    with pytest.raises(DeckError) as error:
        run_delays("dac8", tmp_path, delays)
    assert_voided(error, f"shifter: {missed} does not reach within 10 % of its rails")


# ============================================================================
# Runs that must be void
# ============================================================================

def test_shifter_that_never_switches_fails(tmp_path):
    with pytest.raises(DeckError) as error:
        run_shifter("dac8", "dac8_shifter_stuck.spice", tmp_path)
    assert_voided(error, "shifter: gt8 does not follow b7 both ways")


def test_shifter_that_never_returns_fails(tmp_path):
    # gt3 rises to 0.3 of vref, short of its 50 % point
    with pytest.raises(DeckError) as error:
        run_shifter("dac8", "dac8_shifter_short.spice", tmp_path,
                    short_low=0, short_high=1, late_high=0.3)
    assert_voided(error, "shifter: gt3 does not follow b7 both ways")


def test_block_without_trim_shifters_fails(tmp_path):
    with pytest.raises(DeckError) as error:
        run_shifter("dac8", "dac8_shifter_no_trim.spice", tmp_path)
    assert_voided(error, "shifter: gtrim0 does not follow trim0 both ways")
