# ----------------------------------------------------------------------------
# test_sizing.py : source unit sizing against hand figures
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import time

import pytest

from decks import library_section
from gouldr import characterise, kit, network, sizing
from gouldr.characterise import CharacteriseError

SWITCH_DECK = """\
* switch on-resistance per width
{models}
.temp 27
vgn gn 0 3.3
vdn dn 0 0.01
xn dn gn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 m=1
vgp gp 0 0
vsp sp 0 3.3
vdp dp 0 3.29
xp dp gp sp sp sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 m=1
.control
op
echo ron_n = $&i(vdn)
echo ron_p = $&i(vdp)
.endc
.end
"""


@pytest.fixture(scope="module")
def given():
    return sizing.inputs()


@pytest.fixture(scope="module")
def sized(given):
    return sizing.size(given, 2.85)


HAND_FIGURES = {
    "tt": {"nmos": 2160.0, "pmos": 6880.0},
    "ss": {"nmos": 3000.0, "pmos": 9400.0},
    "ff": {"nmos": 1600.0, "pmos": 5000.0},
}


def candidate(width=2.85, series=1, parallel=1, area=100.0, settle=15.0, dnl=1.0, inl=1.0):
    return sizing.Candidate(width, series, parallel, area, settle, dnl, inl, 0.3)


# ----------------------------------------------------------------------------
# Switches
# ----------------------------------------------------------------------------

def test_path_is_two_r_at_tt(given, sized):
    facts = given.facts
    stripe = kit.stripe_ohm(facts, sized.design.stripe_width_um, sized.design.stripe_length_um)
    mean = 0.5 * (sized.ro_n["tt"] + sized.ro_p["tt"])

    # the 5 nm grid moves each stripe by up to 1.8 Ohm
    assert 2 * stripe + mean == pytest.approx(16000, abs=3.6)
    for ro in (sized.ro_n["tt"], sized.ro_p["tt"]):
        assert 2 * stripe + ro == pytest.approx(16000, rel=1e-3)


def test_switches_are_at_most_one_percent_at_every_corner(sized):
    for corner in ("tt", "ss", "ff"):
        for device in ("nmos", "pmos"):
            assert sized.share(corner, device) <= 0.01
    # the worst corner is ss, where the grid leaves each switch just under 1 %
    for device in ("nmos", "pmos"):
        assert sized.share("ss", device) == pytest.approx(0.01, rel=0.005)


def test_switch_widths_by_hand(given):
    # 2R at ss from the high section at 100 C, then W = Ro*W / (0.01 * 2R)
    hand = sizing.Inputs(given.facts, HAND_FIGURES, given.corners)
    unit = sizing.size(hand, 2.85)
    length = kit.stripe_length_for(given.facts, 2.85, 8000.0)
    two_r_ss = 2 * kit.stripe_ohm(given.facts, 2.85, round(length, 3), "high", temp_c=100.0,
                                  body_tc=False)
    assert unit.two_r_ohm["ss"] == pytest.approx(two_r_ss, rel=1e-9)
    assert unit.design.nmos.width_um == pytest.approx(3000.0 / (0.01 * two_r_ss), abs=0.04)
    assert unit.design.pmos.width_um == pytest.approx(9400.0 / (0.01 * two_r_ss), abs=0.04)
    assert unit.design.nmos.width_um >= 3000.0 / (0.01 * two_r_ss)


def test_a_network_below_1_kohm_takes_wider_switches(given):
    # 2R of 950 Ohm x 16 is 5 % below 16 kOhm, so each width grows by about 5 %
    hand = sizing.Inputs(given.facts, HAND_FIGURES, given.corners)
    full = sizing.size(hand, 2.85)
    trimmed = sizing.size(hand, 2.85, r0_ohm=950.0)
    for device in ("nmos", "pmos"):
        ratio = getattr(trimmed.design, device).width_um / getattr(full.design, device).width_um
        assert ratio == pytest.approx(1000 / 950, rel=0.01)
        assert trimmed.share("ss", device) <= 0.01


@pytest.mark.parametrize("worst", ["tt", "ff"])
def test_worst_width_picks_the_worst_corner_in_either_order(worst):
    figures = {"tt": {"nmos": 2000.0}, "ff": {"nmos": 2000.0}}
    figures[worst]["nmos"] = 2400.0
    two_r = {"tt": 16000.0, "ff": 16000.0}
    assert sizing.worst_width(figures, two_r, "nmos") == pytest.approx(15.0)


def test_fingers_lie_in_model_bins(sized):
    for switch in (sized.design.nmos, sized.design.pmos):
        assert switch.fingers == 8
        assert switch.finger_um >= 0.42
        assert switch.length_um == 0.5


@pytest.mark.parametrize("width, fingers", [(3.36, 8), (3.355, 7), (0.42, 1), (2.0, 4)])
def test_fingers_drop_below_eight_only_for_the_minimum(width, fingers):
    switch = sizing.switch_for(width)
    assert switch.fingers == fingers
    assert switch.finger_um >= 0.42
    assert switch.width_um >= width - 1e-9


def test_unknown_stripe_width_is_refused():
    with pytest.raises(ValueError):
        sizing.size_unit(stripe_um=0.2)


# ----------------------------------------------------------------------------
# Characterisation that fails
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("figures, message", [
    ({}, "no corner tt"),
    ({"tt": HAND_FIGURES["tt"], "ss": HAND_FIGURES["ss"]}, "no corner ff"),
    ({**HAND_FIGURES, "ss": {"nmos": 3000.0}}, "pmos figure at ss"),
    ({**HAND_FIGURES, "ff": {"nmos": "1600", "pmos": 5000.0}}, "nmos figure at ff"),
    ({**HAND_FIGURES, "tt": {"nmos": float("nan"), "pmos": 6880.0}}, "nmos figure at tt"),
    ({**HAND_FIGURES, "tt": {"nmos": -2160.0, "pmos": 6880.0}}, "nmos figure at tt"),
])
def test_garbled_figures_stop_the_sizing(figures, message):
    with pytest.raises(CharacteriseError, match=message):
        sizing.size_unit(stripe_um=2.85, figures=figures)


def test_a_garbled_run_stops_the_sizing(tmp_path, monkeypatch):
    ngspice = tmp_path / "fake_ngspice"
    ngspice.write_text('#!/bin/sh\necho "ron_n = -1e-05"\necho "ron_p = 2.0.e-06"\n')
    ngspice.chmod(0o755)
    monkeypatch.setattr(sizing.characterise, "switch_figures",
                        lambda: characterise.characterise(ngspice=str(ngspice)))
    with pytest.raises(CharacteriseError, match="ron_p"):
        sizing.size_unit()


def test_a_missing_run_stops_the_sizing(tmp_path, monkeypatch):
    monkeypatch.setattr(sizing.characterise, "switch_figures",
                        lambda: characterise.characterise(ngspice=str(tmp_path / "ngspice")))
    with pytest.raises(CharacteriseError, match="cannot start"):
        sizing.size_block(4, 4)


# ----------------------------------------------------------------------------
# Stripe choice
# ----------------------------------------------------------------------------

def test_settling_just_past_the_limit_is_dropped():
    inside = candidate(area=200.0, settle=17.99)
    past = candidate(width=1.41, area=100.0, settle=18.01)
    choice = sizing.choose([past, inside])
    assert choice.dropped == (past,)
    assert choice.kept == (inside,)
    assert choice.candidate == inside
    assert "18.01 ns" in choice.reason(past)


def test_settling_at_the_limit_is_kept():
    at = candidate(settle=18.0)
    assert sizing.choose([at]).kept == (at,)


@pytest.mark.parametrize("order", [0, 1])
def test_unequal_yields_in_either_order(order):
    small = candidate(width=2.85, area=100.0, dnl=1.0, inl=0.994)
    large = candidate(width=5.73, area=130.0, dnl=1.0, inl=0.995)
    pair = [small, large] if order == 0 else [large, small]
    choice = sizing.choose(pair)
    assert choice.candidate == large and choice.meets


@pytest.mark.parametrize("order", [0, 1])
def test_least_area_among_those_that_meet_in_either_order(order):
    small = candidate(width=2.85, series=2, parallel=2, area=126.7, dnl=1.0, inl=0.999)
    large = candidate(width=5.73, area=129.5, dnl=1.0, inl=1.0)
    pair = [small, large] if order == 0 else [large, small]
    assert sizing.choose(pair).candidate == small


@pytest.mark.parametrize("order", [0, 1])
def test_dnl_yield_counts_as_well_in_either_order(order):
    short = candidate(width=2.85, area=100.0, dnl=0.994, inl=1.0)
    meets = candidate(width=5.73, area=130.0, dnl=0.995, inl=0.995)
    pair = [short, meets] if order == 0 else [meets, short]
    assert sizing.choose(pair).candidate == meets


@pytest.mark.parametrize("order", [0, 1])
def test_none_reaching_the_target_names_the_best(order):
    worse = candidate(width=2.85, area=100.0, dnl=0.999, inl=0.97)
    better = candidate(width=5.73, area=130.0, dnl=0.999, inl=0.98)
    pair = [worse, better] if order == 0 else [better, worse]
    choice = sizing.choose(pair)
    assert choice.candidate == better and not choice.meets
    assert "5.73 um 1x1" in choice.summary()
    assert "98.00 %" in choice.summary()
    assert "falls short" in choice.summary()


def test_no_candidate_that_settles_is_an_error():
    with pytest.raises(sizing.SizingError, match="settles"):
        sizing.choose([candidate(settle=18.5)])


def test_candidate_without_a_settling_figure_is_an_error():
    with pytest.raises(sizing.SizingError, match="no settling figure"):
        sizing.choose([candidate(), candidate(width=5.73, settle=float("nan"))])


def test_kept_candidate_without_yields_is_an_error():
    with pytest.raises(sizing.SizingError, match="no yield"):
        sizing.choose([sizing.Candidate(2.85, 1, 1, 100.0, 15.0)])


@pytest.mark.parametrize("first, second, expected", [
    ([0.2, -0.3], [-0.1, 0.25], [0.2, -0.3]),
    ([-0.1, 0.25], [0.2, -0.3], [0.2, -0.3]),
])
def test_worse_curve_in_either_order(first, second, expected):
    assert list(sizing.worse_curve(first, second)) == expected


def test_inl_pass_just_inside_and_past_the_limit():
    systematic = [0.0, 0.0]
    assert sizing.inl_passes([[0.0, 0.39]], systematic)[0]
    assert not sizing.inl_passes([[0.0, 0.41]], systematic)[0]
    # the systematic curve adds with its sign, the gradient with both
    assert sizing.inl_passes([[0.0, 0.2]], [0.0, -0.35])[0]
    assert not sizing.inl_passes([[0.0, 0.2]], [0.0, 0.25])[0]
    assert not sizing.inl_passes([[0.0, -0.2]], [0.0, -0.25])[0]


def test_dnl_pass_at_and_past_the_limit():
    assert sizing.dnl_passes([[0.1, -0.5]])[0]
    assert not sizing.dnl_passes([[0.1, -0.51]])[0]


# ----------------------------------------------------------------------------
# Chosen unit and block
# ----------------------------------------------------------------------------

def test_the_choice_flows_into_the_unit_and_the_block(given):
    chosen = sizing.study(given).choice.candidate
    unit = sizing.size_unit()
    assert (unit.stripe_width_um, unit.series, unit.parallel) == \
        (chosen.width_um, chosen.series, chosen.parallel)
    block = sizing.size_block(4, 4)
    assert block.units[0] == unit
    r_ohm = network.unit_resistance(sizing.network_ohm(given.facts), sizing.NU)
    link = kit.stripe_length_for(given.facts, unit.stripe_width_um, r_ohm * unit.parallel / unit.series)
    assert block.link_length_um == pytest.approx(link, abs=0.003)


def test_block_sizing_is_repeatable_and_quick():
    started = time.perf_counter()
    sizing._STUDIES.clear()
    first = sizing.size_block(4, 4)
    assert time.perf_counter() - started < 10
    sizing._STUDIES.clear()
    assert sizing.size_block(4, 4) == first


def test_on_resistance_per_width_against_the_kit(tmp_path):
    lib = os.path.join(os.environ["PDK_ROOT"], os.environ.get("PDK", "sky130A"),
                       "libs.tech", "combined", "sky130.lib.spice")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "switch.sp").write_text(SWITCH_DECK.format(models="\n".join(library_section(lib, "tt"))))
    run = subprocess.run(["ngspice", "-b", "switch.sp"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    found = dict(re.findall(r"^(ron_[np]) = (\S+)$", run.stdout, re.MULTILINE))
    assert set(found) == {"ron_n", "ron_p"}, run.stdout

    # 10 mV across a 10 um device, so Ohm um = 0.01 / I * 10
    assert 0.01 / abs(float(found["ron_n"])) * 10 == pytest.approx(sizing.RON_N_OHM_UM, rel=0.03)
    assert 0.01 / abs(float(found["ron_p"])) * 10 == pytest.approx(sizing.RON_P_OHM_UM, rel=0.03)
