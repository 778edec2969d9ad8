# ----------------------------------------------------------------------------
# test_model.py : numpy network model against hand values
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from gouldr import model


def test_ideal_network_gives_the_transfer_function():
    for nb, nu in ((4, 4), (2, 4)):
        network = model.Network(nb, nu)
        two_r, r = model.nominal(network, 8000.0)
        vout = model.solve(network, two_r, r, vref=3.3)
        codes = np.arange(2 ** (nb + nu))
        assert np.allclose(vout, 3.3 * (codes + 0.5) / 2 ** (nb + nu), atol=1e-12)


def test_short_unary_path_dnl():
    # t8 drawn 20 % short, so out sees 15 paths of g, one of 1.25 g and the
    # ladder as 2R. From 127 to 128 the step is (1.25 - 15/16) / 16.25 VREF,
    # and full scale less zero scale is (15.25 + 15/16) / 16.25 VREF.
    network = model.Network(4, 4)
    two_r, r = model.nominal(network, 8000.0)
    two_r[network.nb + 7] *= 0.8
    vout = model.solve(network, two_r, r)
    inl, dnl = model.linearity(vout)

    step_in_lsb = (1.25 - 15 / 16) * 255 / (15.25 + 15 / 16)
    assert (vout[128] - vout[127]) / ((vout[-1] - vout[0]) / 255) == pytest.approx(step_in_lsb)
    assert dnl == pytest.approx(step_in_lsb - 1)
    assert dnl == pytest.approx(3.92, abs=0.01)


def test_linearity_on_hand_ramps():
    ramp = np.arange(8, dtype=float)
    assert model.linearity(ramp) == (0.0, 0.0)

    bumped = ramp.copy()
    bumped[3] += 0.3
    inl, dnl = model.linearity(bumped)
    assert inl == pytest.approx(0.3)
    assert dnl == pytest.approx(0.3)


@pytest.mark.parametrize("first, second", [(0.2, -0.4), (-0.4, 0.2)])
def test_linearity_picks_the_worst_code_in_either_order(first, second):
    ramp = np.arange(10, dtype=float)
    ramp[3] += first
    ramp[6] += second
    inl, _ = model.linearity(ramp)
    assert inl == pytest.approx(0.4)


@pytest.mark.parametrize("vout", [[1.0], [0.0, np.nan, 2.0], [2.0, 1.0, 0.0]])
def test_linearity_refuses_bad_input(vout):
    with pytest.raises(ValueError):
        model.linearity(np.array(vout))


def test_mismatch_is_seeded_and_scales():
    network = model.Network(4, 4)
    first = model.yields(network, 8000.0, 0.0083, 200, seed=3)
    again = model.yields(network, 8000.0, 0.0083, 200, seed=3)
    smaller = model.yields(network, 8000.0, 0.0083 / 2, 200, seed=3)
    assert first == again
    assert smaller["inl_p50"] == pytest.approx(first["inl_p50"] / 2, rel=0.05)


def test_mid_scale_spread_against_hand_figure():
    # 16 equal sources with relative spread s give an endpoint INL spread of
    # s * sqrt(16) / 2 steps at the middle, and a step is 16 LSB. A 2R path
    # of two stripes has s = sigma / sqrt(2).
    network = model.Network(4, 4)
    sigma = 0.0083
    two_r, r = model.mismatch_samples(network, 8000.0, sigma, 4000, seed=5)
    vout = model.solve(network, two_r, r)
    lsb = (vout[:, -1] - vout[:, 0]) / 255
    inl = (vout[:, 128] - vout[:, 0] - 128 * lsb) / lsb
    assert np.std(inl) == pytest.approx(sigma / np.sqrt(2) * 4 / 2 * 16, rel=0.08)
