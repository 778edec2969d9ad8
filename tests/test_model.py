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


# ----------------------------------------------------------------------------
# Switched paths
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def facts():
    from gouldr import kit

    return kit.load()


def test_equal_switches_match_the_plain_model():
    network = model.Network(4, 4)
    two_r, r = model.nominal(network, 8000.0)
    two_r = two_r * (1 + 0.01 * np.sin(np.arange(network.paths)))
    vout = model.solve_switched(network, two_r, r, 150.0, 150.0, vref=3.3)
    assert np.allclose(vout, model.solve(network, two_r + 150.0, r, vref=3.3), atol=1e-12)


def test_switched_network_by_hand():
    # Nb = Nu = 1 at code 0, R = 1000, Ro,n = 100 and Ro,p = 300. The
    # termination is vref (2100 / 4400) behind 2100 || 2300. Through R it
    # meets the b0 path (2100) in parallel with R and the unary path (3100).
    network = model.Network(1, 1)
    two_r, r = model.nominal(network, 1000.0)
    source = 2100 / 4400
    behind = 2100 * 2300 / 4400 + 1000
    ladder = 2100 * 3100 / 5200
    expected = source * ladder / (behind + ladder) * 2100 / 3100
    vout = model.solve_switched(network, two_r, r, 100.0, 300.0, codes=[0])
    assert vout[0] == pytest.approx(expected, rel=1e-12)


def test_switches_mirror_between_the_end_codes():
    # code 3 with Ro,n and Ro,p swapped is code 0 seen from vref
    network = model.Network(1, 1)
    two_r, r = model.nominal(network, 1000.0)
    low = model.solve_switched(network, two_r, r, 100.0, 300.0, codes=[0])
    high = model.solve_switched(network, two_r, r, 300.0, 100.0, codes=[3])
    assert high[0] == pytest.approx(1.0 - low[0], rel=1e-12)


def test_state_dependent_ro_bends_the_transfer_function():
    network = model.Network(4, 4)
    two_r, r = model.nominal(network, 8000.0)
    even = model.solve_switched(network, two_r - 150.0, r, 150.0, 150.0)
    split = model.solve_switched(network, two_r - 150.0, r, 130.0, 170.0)
    inl_even, _ = model.linearity(even)
    inl_split, _ = model.linearity(split)
    assert inl_even == pytest.approx(0.0, abs=1e-9)
    assert inl_split > 0.01


def test_output_resistance_by_hand():
    # every path 2R to a grounded rail, so out sees R in every code
    network = model.Network(4, 4)
    two_r, r = model.nominal(network, 8000.0)
    assert model.output_resistance(network, two_r, r) == pytest.approx(8000.0 / 8)


def test_signed_curves_on_a_hand_ramp():
    ramp = np.arange(8, dtype=float)
    ramp[3] += 0.3
    ramp[5] -= 0.2
    assert model.inl_curve(ramp)[[3, 5]] == pytest.approx([0.3, -0.2])
    assert model.dnl_curve(ramp)[[2, 3, 4, 5]] == pytest.approx([0.3, -0.3, -0.2, 0.2])
    with pytest.raises(ValueError):
        model.inl_curve(ramp[::-1])


# ----------------------------------------------------------------------------
# Voltage coefficient
# ----------------------------------------------------------------------------

HALF = model.Array(2.85, 11.0)
LINK = model.Array(2.85, 11.1)


def test_kit_model_without_the_coefficient_is_the_linear_model(facts):
    import dataclasses

    flat = dataclasses.replace(facts, bp2=0.0, sub2=0.0)
    network = model.Network(2, 2)
    solved = model.solve_kit(network, flat, HALF, LINK, 140.0, 160.0, 3.3)
    linear = model.solve_kit(network, facts, HALF, LINK, 140.0, 160.0, 3.3, coefficient=False)
    assert np.allclose(solved.vout, linear.vout, atol=1e-12)
    assert solved.iterations == 1


def test_unary_path_by_hand(facts):
    # Nb = Nu = 1 at code 0: the unary path runs from vss through Ro,n and two
    # stripes to out, r1 of each toward out, and each stripe must carry the
    # value that the scalar kit equation gives for its own voltages
    from gouldr import kit

    network = model.Network(1, 1)
    solved = model.solve_kit(network, facts, HALF, LINK, 100.0, 300.0, 3.3, codes=[0])
    vout, path = solved.vout[0], solved.path_ohm[0, network.nb]
    current = vout / path
    near = kit.stripe_ohm(facts, 2.85, 11.0)
    for _ in range(50):
        near = kit.stripe_ohm_across(facts, 2.85, 11.0, current * near, vout)
    far = kit.stripe_ohm(facts, 2.85, 11.0)
    for _ in range(50):
        far = kit.stripe_ohm_across(facts, 2.85, 11.0, current * far, vout - current * near)
    assert path == pytest.approx(100.0 + near + far, rel=1e-10)


def test_r1_toward_the_output_changes_the_value(facts):
    # the substrate term only sees r1, so the stripe nearer vss stays higher
    network = model.Network(1, 1)
    solved = model.solve_kit(network, facts, HALF, LINK, 100.0, 100.0, 3.3, codes=[3])
    plain = model.solve_kit(network, facts, HALF, LINK, 100.0, 100.0, 3.3, codes=[3],
                            coefficient=False)
    assert np.all(solved.path_ohm[0, :2] < plain.path_ohm[0, :2])


def test_iteration_limit_is_a_failure(facts):
    network = model.Network(4, 4)
    with pytest.raises(model.ModelError, match="1 iterations"):
        model.solve_kit(network, facts, HALF, LINK, 150.0, 150.0, 3.3, iterations=1)
    settled = model.solve_kit(network, facts, HALF, LINK, 150.0, 150.0, 3.3)
    assert 1 < settled.iterations <= model.ITERATIONS


# ----------------------------------------------------------------------------
# Arrays
# ----------------------------------------------------------------------------

def test_array_value_by_hand(facts):
    from gouldr import kit

    array = model.Array(2.85, 22.0, series=2, parallel=3)
    assert model.array_ohm(facts, array) == pytest.approx(kit.stripe_ohm(facts, 2.85, 22.0) * 2 / 3)


def test_array_samples_spread_and_seed():
    network = model.Network(4, 4)
    two_r, r = model.array_samples(network, 100.0, 7950.0, 8000.0, 0.004, 0.002, 4000, seed=2)
    again = model.array_samples(network, 100.0, 7950.0, 8000.0, 0.004, 0.002, 4000, seed=2)
    assert np.array_equal(two_r, again[0]) and np.array_equal(r, again[1])
    assert np.mean(two_r) == pytest.approx(16000.0, rel=1e-3)
    assert np.std(two_r) == pytest.approx(7950.0 * 0.004 * np.sqrt(2), rel=0.05)
    assert np.std(r) == pytest.approx(8000.0 * 0.002, rel=0.05)


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def test_elmore_of_a_lumped_rc():
    # source node 0 steps by 1 V, R = 1 kOhm, C = 2 pF at node 1
    conductance = np.zeros((2, 2))
    model.stamp(conductance, 0, 1, 1e-3)
    capacitance = np.diag([0.0, 2e-12])
    tau = model.elmore_tau(conductance, capacitance, [1.0, 1.0], [0], 1)
    assert tau == pytest.approx(2e-9)


def test_elmore_of_a_stripe_with_end_capacitance_into_a_load():
    # half the stripe's C sits at the held end and half joins CL, so tau = R (CL + C / 2)
    conductance, capacitance = np.zeros((2, 2)), np.zeros((2, 2))
    model.stamp(conductance, 0, 1, 1e-3)
    model.stamp_ends(capacitance, 0, 1, 1e-12)
    capacitance[1, 1] += 2e-12
    tau = model.elmore_tau(conductance, capacitance, [1.0, 1.0], [0], 1)
    assert tau == pytest.approx(1e3 * (2e-12 + 0.5e-12))


def test_elmore_of_a_line_cut_in_many_matches_one_line():
    sections = 40
    conductance, capacitance = np.zeros((sections + 1,) * 2), np.zeros((sections + 1,) * 2)
    for index in range(sections):
        model.stamp(conductance, index, index + 1, sections / 1e3)
        capacitance[index + 1, index + 1] += 1e-12 / sections
    delta = np.ones(sections + 1)
    tau = model.elmore_tau(conductance, capacitance, delta, [0], sections)
    assert tau == pytest.approx(0.5e-9, rel=2 / sections)


def test_elmore_refuses_a_held_or_still_node():
    conductance = np.zeros((2, 2))
    model.stamp(conductance, 0, 1, 1e-3)
    with pytest.raises(ValueError):
        model.elmore_tau(conductance, np.eye(2), [1.0, 1.0], [0], 0)
    with pytest.raises(ValueError):
        model.elmore_tau(conductance, np.eye(2), [1.0, 0.0], [0], 1)


def test_network_tau_without_stripe_capacitance_is_rout_times_the_load():
    network = model.Network(4, 4)
    two_r, r = model.nominal(network, 8000.0)
    tau = model.network_tau(network, 7900.0, 8000.0, HALF, LINK, lambda array: 0.0,
                            150.0, 250.0, 2e-12, 0, 255, vref=3.3)
    path = model.switched_ohm(network, np.full(network.paths, 15800.0), 150.0, 250.0, codes=[255])
    rout = model.output_resistance(network, path[0], np.full(network.links, 8000.0))
    assert tau == pytest.approx(rout * 2e-12, rel=1e-9)


def test_network_tau_grows_with_stripe_capacitance():
    network = model.Network(4, 4)
    bare = model.network_tau(network, 7900.0, 8000.0, HALF, LINK, lambda array: 0.0,
                             150.0, 150.0, 2e-12, 0, 255)
    loaded = model.network_tau(network, 7900.0, 8000.0, HALF, LINK, lambda array: 10e-15,
                               150.0, 150.0, 2e-12, 0, 255)
    # 47 stripes of 10 fF, each weighted by where it sits, so well under 0.47 pF in full
    assert bare < loaded < bare * (2.47 / 2)
