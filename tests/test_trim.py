# ----------------------------------------------------------------------------
# test_trim.py : output trim design, gate runs and setting rule
# ----------------------------------------------------------------------------

import dataclasses
import math

import numpy as np
import pytest

from gouldr import characterise, kit, sizing, trim
from gouldr.characterise import CharacteriseError


# ============================================================================
# Trim arithmetic
# ============================================================================

def test_trim_ohm_by_hand():
    # 1000 Ohm stripes, Rf of 2, and a unit gate of 1000 Ohm
    gate = np.array([1e-3])
    assert trim.trim_ohm(1000, 2, gate, 0)[0] == pytest.approx(500)
    assert trim.trim_ohm(1000, 2, gate, 1)[0] == pytest.approx(1 / (2e-3 + 1 / 2000))
    # branch 2 is four stripes and four gates, 250 + 250 Ohm
    assert trim.trim_ohm(1000, 2, gate, 4)[0] == pytest.approx(250)
    assert trim.trim_ohm(1000, 2, gate, 7)[0] == pytest.approx(1 / (2e-3 + 1 / 2000 + 1 / 1000 + 1 / 500))


@pytest.mark.parametrize("routs, chosen", [
    ([1180, 985, 1080, 1010], 3),
    ([1180, 990, 1080, 1015], 1),
    ([990, 1010], 0),
])
def test_pick_nearest_then_lower(routs, chosen):
    assert trim.pick(routs) == chosen


@pytest.mark.parametrize("routs", [[], [float("nan"), 1000]])
def test_pick_without_a_usable_rout_fails(routs):
    with pytest.raises(ValueError):
        trim.pick(routs)


# ============================================================================
# Gate runs
# ============================================================================

def gate_text(points=3, value="1e-4", cap_n="1.8e-15", cap_p="1.7e-15"):
    rows = [f"{index}\t{index * 0.05:e}\t{value}\t2e-4" for index in range(points)]
    return "\n".join(rows + [f"cap_n = {cap_n}", f"cap_p = {cap_p}"]) + "\n"


def test_gate_parse():
    curve = trim.parse_gate(gate_text(), vref=0.1)
    assert curve.volts == (0.0, 0.05, 0.1)
    assert curve.nmos_s == (1e-4,) * 3 and curve.pmos_s == (2e-4,) * 3
    assert (curve.nmos_f, curve.pmos_f) == (1.8e-15, 1.7e-15)


@pytest.mark.parametrize("text", [
    gate_text(points=2),
    gate_text(value="nan"),
    gate_text(value="-1e-4"),
    gate_text(cap_n="bad"),
    gate_text().replace("cap_p = 1.7e-15\n", ""),
    gate_text() + "cap_p = 1.7e-15\n",
    "",
])
def test_gate_parse_refuses_a_short_or_garbled_run(text):
    with pytest.raises(CharacteriseError):
        trim.parse_gate(text, vref=0.1)


@pytest.fixture(scope="module")
def curves():
    return trim.gate_curves()


def test_gate_conductance_against_the_switch_run(curves):
    # a second simulation: the switch characterisation at 10 mV, gate fully on
    figures = characterise.switch_figures(width_um=trim.GATE_WIDTH_UM)
    for name, curve in curves.items():
        nmos = 1 / curve.nmos_s[0]
        pmos = 1 / curve.pmos_s[-1]
        assert nmos == pytest.approx(figures[name]["nmos"], rel=0.03), name
        assert pmos == pytest.approx(figures[name]["pmos"], rel=0.03), name


def test_gate_capacitance_by_hand(curves):
    # the channel of a conducting gate alone: Cox L, 11.6 nm oxide, L 0.5 um
    channel = 3.9 * 8.854e-12 / 11.6e-9 * 0.5e-6 * 1e-6
    for name, curve in curves.items():
        for farad in (curve.nmos_f, curve.pmos_f):
            assert 0.9 * channel < farad < 1.6 * channel, name


def test_gate_peaks_inside_the_swing(curves):
    for name, curve in curves.items():
        siemens = curve.siemens(1.0, 1.0)
        lowest = int(np.argmin(siemens))
        assert 0 < lowest < len(siemens) - 1, name


# ============================================================================
# Design search
# ============================================================================

@pytest.fixture(scope="module")
def chosen():
    return sizing.trim_choice()


def test_choice_meets_its_own_criteria(chosen, curves):
    prediction, design = chosen.prediction, chosen.design
    assert chosen.searched.deviation <= trim.DEVIATION_OHM
    assert prediction.deviation <= trim.DEVIATION_OHM
    gates = (2 ** design.bits - 1) * curves["ss"].farad(design.nmos.width_um, design.pmos.width_um)
    assert gates <= trim.GATE_FARAD
    assert design.stripe_length_um >= trim.MIN_LENGTH_UM
    for name in ("tt", "ss", "ff"):
        assert trim.WINDOW_OHM[0] < prediction.least[name] <= prediction.greatest[name] < trim.WINDOW_OHM[1]


def test_a_limit_just_below_the_choice_changes_it(chosen, curves):
    facts, corners = kit.load(), characterise.load_corners()
    tighter = trim.search(facts, curves, corners, sizing.TRIM_WIDTH_UM,
                          limit_ohm=chosen.searched.deviation - 0.01)
    assert tighter.design != chosen.design
    assert tighter.searched.deviation < chosen.searched.deviation


def test_no_design_passes_an_impossible_limit(curves):
    with pytest.raises(ValueError):
        trim.search(kit.load(), curves, characterise.load_corners(), sizing.TRIM_WIDTH_UM, limit_ohm=1.0)


def test_network_takes_r0_less_the_default(chosen, curves):
    design, prediction = chosen.design, chosen.prediction
    tt = curves["tt"]
    middle = len(tt.volts) // 2
    branch = tt.siemens(design.nmos.width_um, design.pmos.width_um)
    default = trim.trim_ohm(design.stripe_ohm, design.fixed, branch, design.default,
                            multiple=design.multiple)[middle]
    assert prediction.network_ohm + default == pytest.approx(sizing.R0_OHM)
    assert sizing.network_ohm() == pytest.approx(prediction.network_ohm, abs=0.05)
    assert not math.isclose(prediction.network_ohm, sizing.R0_OHM)


def test_a_capacitance_limit_just_below_the_choice_changes_it(chosen, curves):
    design = chosen.design
    gates = (2 ** design.bits - 1) * curves["ss"].farad(design.nmos.width_um, design.pmos.width_um)
    smaller = trim.search(kit.load(), curves, characterise.load_corners(), sizing.TRIM_WIDTH_UM,
                          limit_farad=gates * 0.999)
    assert smaller.design.nmos.width_um + smaller.design.pmos.width_um < \
        design.nmos.width_um + design.pmos.width_um


def test_stripes_are_drawn_long_enough_in_parallel_copies(chosen):
    design = chosen.design
    facts = kit.load()
    shorter = trim.drawn(facts, dataclasses.replace(design, stripe_ohm=design.stripe_ohm / design.multiple,
                                                     fixed=design.fixed // design.multiple, multiple=1),
                         min_length_um=0.0)
    assert shorter.multiple == 1
    assert shorter.stripe_length_um < trim.MIN_LENGTH_UM
    # the same branch and Rf values from the copies
    assert design.stripe_ohm / design.multiple == pytest.approx(shorter.stripe_ohm, rel=0.01)
    assert design.stripe_ohm / design.fixed == pytest.approx(shorter.stripe_ohm / shorter.fixed, rel=0.01)
