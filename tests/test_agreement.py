# ----------------------------------------------------------------------------
# test_agreement.py : comparison arithmetic of the model against the benches
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from gouldr import agreement
from gouldr.agreement import AgreementError


def ramp(codes=256, lsb=0.01):
    return lsb * (np.arange(codes) + 0.5)


# ============================================================================
# Curves read from the benches
# ============================================================================

def write_curve(path, values):
    path.write_text("".join(f" {index:d}  {value:.9e}\n" for index, value in enumerate(values)))
    return path


def test_a_written_curve_reads_back(tmp_path):
    values = ramp(8)
    assert np.allclose(agreement.read_curve(write_curve(tmp_path / "c.txt", values), 8), values)


@pytest.mark.parametrize("text", [
    "",
    " 0 1.0\n 1 2.0\n",
    " 0 1.0\n 1 2.0\n 2 x\n",
    " 0 1.0\n 2 2.0\n 1 3.0\n",
    " 0 1.0\n 1 2.0\n 2 nan\n",
    " 0 1.0 5\n 1 2.0\n 2 3.0\n",
])
def test_short_garbled_or_disordered_curves_are_refused(tmp_path, text):
    path = tmp_path / "c.txt"
    path.write_text(text)
    with pytest.raises(AgreementError):
        agreement.read_curve(path, 3)


def test_a_missing_curve_is_refused(tmp_path):
    with pytest.raises(AgreementError):
        agreement.read_curve(tmp_path / "none.txt", 3)


# ============================================================================
# INL and Rout gaps
# ============================================================================

@pytest.mark.parametrize("bump, holds", [(0.049, True), (0.051, False)])
def test_inl_gap_just_inside_and_past_the_tolerance(bump, holds):
    # a bump of b LSB at one inner code moves the endpoint INL there by b
    simulated = ramp()
    predicted = simulated.copy()
    predicted[100] += bump * 0.01
    gap = agreement.inl_error_lsb(predicted, simulated)
    assert gap == pytest.approx(bump)
    assert agreement.Agreement(gap, 0.0).holds is holds


@pytest.mark.parametrize("first, second", [(0.03, -0.02), (-0.02, 0.03)])
def test_inl_gap_takes_the_worst_code_in_either_order(first, second):
    simulated = ramp()
    predicted = simulated.copy()
    predicted[40] += first * 0.01
    predicted[200] += second * 0.01
    assert agreement.inl_error_lsb(predicted, simulated) == pytest.approx(0.03)


def test_a_gain_error_alone_leaves_no_inl_gap():
    simulated = ramp()
    assert agreement.inl_error_lsb(1.01 * simulated + 0.002, simulated) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("scale, holds", [(1.0199, True), (1.0201, False), (0.9801, True), (0.9799, False)])
def test_rout_gap_just_inside_and_past_the_tolerance(scale, holds):
    simulated = np.full(256, 1000.0)
    predicted = simulated.copy()
    predicted[17] *= scale
    gap = agreement.rout_error(predicted, simulated)
    assert gap == pytest.approx(abs(scale - 1))
    assert agreement.Agreement(0.0, gap).holds is holds


@pytest.mark.parametrize("first, second", [(1.015, 0.99), (0.99, 1.015)])
def test_rout_gap_takes_the_worst_code_in_either_order(first, second):
    simulated = np.full(256, 1000.0)
    predicted = simulated.copy()
    predicted[3], predicted[250] = 1000.0 * first, 1000.0 * second
    assert agreement.rout_error(predicted, simulated) == pytest.approx(0.015)


def test_curves_of_other_lengths_or_no_resistance_are_refused():
    with pytest.raises(AgreementError):
        agreement.rout_error(np.full(4, 1000.0), np.full(5, 1000.0))
    with pytest.raises(AgreementError):
        agreement.rout_error(np.full(4, 1000.0), np.array([1000.0, 0.0, 1000.0, 1000.0]))
    with pytest.raises(AgreementError):
        agreement.inl_error_lsb(ramp(8), ramp(9))


# ============================================================================
# Spread
# ============================================================================

def test_spread_against_a_hand_figure():
    # two samples at +s and -s at every code give a sample deviation of s sqrt(2)
    curves = np.array([np.full(10, 0.1), np.full(10, -0.1)])
    assert agreement.spread_lsb(curves) == pytest.approx(0.1 * np.sqrt(2))


def test_spread_needs_two_samples_and_a_positive_prediction():
    with pytest.raises(AgreementError):
        agreement.spread_lsb(np.zeros((1, 10)))
    with pytest.raises(AgreementError):
        agreement.spread_ratio(0.0, 0.1)
    assert agreement.spread_ratio(0.1, 0.12) == pytest.approx(1.2)
