# ----------------------------------------------------------------------------
# test_static_deck.py : static bench arithmetic on stand-in networks
# ----------------------------------------------------------------------------

from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from decks import DeckError, extreme_corner, figure, read_figures, run_deck

from gouldr import block, netlist, sizing
from gouldr.bench.common import GRAY, VARIANTS as BENCH_VARIANTS, every_code, sweep_codes, sweep_index
from gouldr.bench.static import default_setting
from gouldr.design import Switch, snap

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

VREF = 3.3
LIMIT = 0.5
CORNER = "tt"
SAMPLE = "tt_mm"
BITS = {"dac8": 8, "dac6": 6}
VARIANTS = {variant.name: variant for variant in BENCH_VARIANTS}
FIGURES = ("inl_lsb", "dnl_lsb", "dnl_pass", "zero_error_lsb", "full_scale_lsb", "inl_mid_lsb")

# every planted error off, codes out of range
NOTHING_PLANTED = {
    "planted_zero":        0,
    "planted_full":        0,
    "planted_code_a":      -10,
    "planted_lsb_a":       0,
    "planted_code_b":      -10,
    "planted_lsb_b":       0,
    "planted_step_code":   -10,
    "planted_step_lsb":    0,
    "planted_rout_code_a": -10,
    "planted_rout_ohm_a":  1000,
    "planted_rout_code_b": -10,
    "planted_rout_ohm_b":  1000,
    "planted_cross":       0,
}


def run_static(variant, cell, folder, dnl_limit=LIMIT, corner=CORNER, **planted):
    """Figures of the static deck on a stand-in, at a corner or, with SAMPLE, on the sample path."""
    params = {"vdd": VREF, "vlogic": 1.8, "cload": "2p", "dnl_limit": dnl_limit}
    if planted:
        params |= NOTHING_PLANTED | planted
    figures = run_deck(ROOT / "benches" / variant / "static.sp", [CASES / cell], folder,
                       params, corner=corner)
    return {name: figure(figures, name)[0] for name in FIGURES}


def run_planted(folder, corner=CORNER, **planted):
    return run_static("dac8", "dac8_planted.spice", folder, corner=corner, **planted)


def sweep_order(variant, corner):
    return sweep_codes(variant) if corner == SAMPLE else every_code(variant)


def paths(*corners, sample=None):
    """Corner and sample path parameters, with the sample path a listed miss where sample gives its reason."""
    marks = [] if sample is None else [pytest.mark.xfail(strict=True, reason=sample)]
    return [pytest.param(corner, marks=marks if corner == SAMPLE else [], id="sample" if corner == SAMPLE
                         else "corner") for corner in corners]


def assert_voided(error, message):
    assert message in str(error.value)
    assert read_figures(error.value.stdout) == {}


# ============================================================================
# Hand-worked networks
# ============================================================================

@pytest.mark.parametrize("corner", paths(CORNER, SAMPLE))
@pytest.mark.parametrize("variant", ["dac8", "dac6"])
def test_ideal_network(variant, corner, tmp_path):
    result = run_static(variant, f"{variant}_ideal.spice", tmp_path, corner=corner)

    for name in ("inl_lsb", "dnl_lsb", "zero_error_lsb", "full_scale_lsb", "inl_mid_lsb"):
        assert result[name] == pytest.approx(0, abs=1e-3), name
    assert result["dnl_pass"] == 1

    codes = 2 ** BITS[variant]
    curve = np.loadtxt(tmp_path / "static_vout.txt")
    assert curve.shape == (codes, 2)
    assert np.array_equal(curve[:, 0], np.arange(codes))
    assert np.allclose(curve[:, 1], VREF * (np.arange(codes) + 0.5) / codes, rtol=1e-7)


def test_short_t8_path_8_bit(tmp_path):
    result = run_static("dac8", "dac8_short_t8.spice", tmp_path)

    assert result["inl_lsb"] == pytest.approx(508 / 259, abs=1e-5)
    assert result["dnl_lsb"] == pytest.approx(1016 / 259, abs=1e-5)
    assert result["dnl_pass"] == 0
    assert result["zero_error_lsb"] == pytest.approx(1 / 130, abs=1e-6)
    assert result["full_scale_lsb"] == pytest.approx(1 / 130, abs=1e-6)
    assert result["inl_mid_lsb"] == pytest.approx(508 / 259, abs=1e-5)


def test_short_t8_path_6_bit_reads_its_dnl_limit(tmp_path):
    result = run_static("dac6", "dac6_short_t8.spice", tmp_path, dnl_limit=1.0)

    assert result["inl_lsb"] == pytest.approx(31 / 64, abs=1e-5)
    assert result["dnl_lsb"] == pytest.approx(31 / 32, abs=1e-5)
    assert result["dnl_pass"] == 1
    assert result["zero_error_lsb"] == pytest.approx(1 / 130, abs=1e-6)
    assert result["full_scale_lsb"] == pytest.approx(1 / 130, abs=1e-6)
    assert result["inl_mid_lsb"] == pytest.approx(31 / 64, abs=1e-5)


# ============================================================================
# Every code at the corners, rebuilt codes in a sample
# ============================================================================

@pytest.mark.parametrize("corner", paths(CORNER, SAMPLE))
def test_cross_term_at_every_code(corner, tmp_path):
    # V(d) = d + 1/2 + c u l / 15 in ideal LSB, so e(u) = c u and w(l) = l / 15,
    # and the endpoint LSB is 1 + c / 17. INL peaks at code 240, DNL at the
    # step from 239 to 240, and code 128 sits c 128 / 17 below the line. A
    # negative c keeps code 255 inside the rails. The corners measure it, and
    # a sample rebuilds it exactly.
    cross = -0.1
    result = run_planted(tmp_path, corner=corner, planted_cross=cross)

    assert result["inl_lsb"] == pytest.approx(24 / 16.9, abs=1e-6)
    assert result["dnl_lsb"] == pytest.approx(23.9 / 16.9, abs=1e-6)
    assert result["inl_mid_lsb"] == pytest.approx(12.8 / 16.9, abs=1e-6)
    assert result["zero_error_lsb"] == pytest.approx(0, abs=1e-6)
    assert result["full_scale_lsb"] == pytest.approx(1.5, abs=1e-6)

    codes = np.arange(256)
    upper, lower = codes // 16, codes % 16
    curve = np.loadtxt(tmp_path / "static_vout.txt")[:, 1] * 256 / VREF
    assert np.allclose(curve, codes + 0.5 + cross * upper * lower / 15, rtol=0, atol=1e-6)
    # plain superposition would read code 200 (u 12, l 8) 0.64 LSB high
    assert curve[200] - 200.5 == pytest.approx(-0.64, abs=1e-6)


def test_binary_code_error_stays_at_its_code(tmp_path):
    result = run_planted(tmp_path, planted_code_a=5, planted_lsb_a=0.3)

    curve = np.loadtxt(tmp_path / "static_vout.txt")[:, 1] * 256 / VREF
    error = curve - (np.arange(256) + 0.5)
    assert error[5] == pytest.approx(0.3, abs=1e-6)
    assert np.allclose(np.delete(error, 5), 0, atol=1e-6)
    assert result["inl_lsb"] == pytest.approx(0.3, abs=1e-6)


def test_binary_code_error_moves_its_column_in_a_sample(tmp_path):
    result = run_planted(tmp_path, corner=SAMPLE, planted_code_a=5, planted_lsb_a=0.3)

    # a binary code at level 0 moves its whole column
    curve = np.loadtxt(tmp_path / "static_vout.txt")[:, 1] * 256 / VREF
    error = curve - (np.arange(256) + 0.5)
    assert np.allclose(error[5::16], 0.3, atol=1e-6)
    assert np.allclose(np.delete(error, np.arange(5, 256, 16)), 0, atol=1e-6)
    assert result["inl_lsb"] == pytest.approx(0.3, abs=1e-6)


def garbled(variant, folder, bench, missing, repeated, table="word"):
    """A bench deck with one code of a sweep table swapped for a repeat of another.

    table names the B source of the table: word in the rout deck, every (the
    corners) or measured (a sample) in the static deck.
    """
    text = (ROOT / "benches" / variant / f"{bench}.sp").read_text()
    order = every_code(VARIANTS[variant]) if table == "every" else sweep_codes(VARIANTS[variant])
    line = next(line for line in text.splitlines() if line.startswith(f"b{table} "))
    listed = "compose sweep_code values " + " ".join(str(code) for code in order) + "\n"
    point = order.index(missing)
    assert f"{point}, {missing}," in line and listed in text
    swapped = " ".join(str(repeated if code == missing else code) for code in order)
    text = text.replace(line, line.replace(f"{point}, {missing},", f"{point}, {repeated},"))
    text = text.replace(listed, f"compose sweep_code values {swapped}\n")
    path = Path(folder) / "garbled" / f"{bench}.sp"
    path.parent.mkdir()
    path.write_text(text)
    return path


@pytest.mark.parametrize("corner, table, message", [
    (CORNER, "every", "the sweep behind vout does not hold each code once"),
    (SAMPLE, "measured", "the sweep behind vout does not hold each measured code once")],
    ids=["corner", "sample"])
def test_garbled_code_table_fails(corner, table, message, tmp_path):
    deck = garbled("dac8", tmp_path, "static", 31, 16, table)
    params = {"vdd": VREF, "vlogic": 1.8, "cload": "2p", "dnl_limit": LIMIT}
    with pytest.raises(DeckError) as error:
        run_deck(deck, [CASES / "dac8_ideal.spice"], tmp_path, params, corner=corner)
    assert_voided(error, f"static: {message}")


@pytest.mark.parametrize("corner", paths(CORNER, SAMPLE))
def test_missing_measured_code_fails(corner, tmp_path):
    # the dac6 stand-in without a solution, moved to code 36 (u 9, l 0)
    cell = tmp_path / "dac6_no_solution_36.spice"
    cell.write_text((CASES / "dac6_no_solution.spice").read_text().replace("- 37)", "- 36)"))
    params = {"vdd": VREF, "vlogic": 1.8, "cload": "2p", "dnl_limit": LIMIT}
    with pytest.raises(DeckError) as error:
        run_deck(ROOT / "benches" / "dac6" / "static.sp", [cell], tmp_path, params, corner=corner)
    point = sweep_order(VARIANTS["dac6"], corner).index(36)
    assert_voided(error, f"static: the sweep stopped after {point} of")


@pytest.mark.parametrize("error, voided", [(-15.01, True), (-14.99, False)])
def test_binary_span_either_side_of_zero_in_a_sample(error, voided, tmp_path):
    # code 15 planted 0.01 LSB below or above code 0
    if not voided:
        result = run_planted(tmp_path, corner=SAMPLE, planted_code_a=15, planted_lsb_a=error)
        assert result["inl_lsb"] > 1
        return
    with pytest.raises(DeckError) as error_info:
        run_planted(tmp_path, corner=SAMPLE, planted_code_a=15, planted_lsb_a=error)
    assert_voided(error_info, "static: the sweep behind vout does not rise over the binary codes")


# ============================================================================
# Trim
# ============================================================================

def test_static_bench_holds_the_default_setting(tmp_path):
    # settings far from 1 kOhm either side, which the rule would move off the default
    routs = {f"planted_trim_{setting}": 1500 - 100 * setting for setting in range(8)}
    params = {"vdd": VREF, "vlogic": 1.8, "cload": "2p", "dnl_limit": LIMIT} | routs
    figures = run_deck(ROOT / "benches" / "dac8" / "static.sp", [CASES / "dac8_trim.spice"], tmp_path,
                       params, corner="tt")

    assert "trim_setting" not in figures and "trim_rout_ohm" not in figures
    assert figure(figures, "inl_lsb")[0] == pytest.approx(0, abs=1e-3)
    text = (ROOT / "benches" / "dac8" / "static.sp").read_text()
    assert f"\nvsel  sel  0 {GRAY.index(default_setting())}\n" in text
    assert "\ndc vsel" not in text and "itest" not in text


# ============================================================================
# Either side of the 0.5 LSB limits
# ============================================================================

@pytest.mark.parametrize("error", [0.49, -0.49, 0.51, -0.51])
def test_offset_and_one_code_either_side_of_the_limit(error, tmp_path):
    result = run_planted(tmp_path, planted_zero=error, planted_full=error,
                         planted_code_a=64, planted_lsb_a=error)

    for name in ("inl_lsb", "dnl_lsb", "zero_error_lsb", "full_scale_lsb"):
        assert result[name] == pytest.approx(abs(error), abs=1e-6), name
        assert (result[name] <= LIMIT) == (abs(error) < LIMIT), name
    assert result["dnl_pass"] == (1 if abs(error) < LIMIT else 0)
    assert result["inl_mid_lsb"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("dnl", [-0.49, -0.51])
def test_one_short_step_either_side_of_the_limit(dnl, tmp_path):
    # a lone step of s 254 / 255 below the LSB, every other step s / 255 above
    result = run_planted(tmp_path, planted_step_code=128, planted_step_lsb=dnl * 255 / 254)

    assert result["dnl_lsb"] == pytest.approx(abs(dnl), abs=1e-6)
    assert result["dnl_pass"] == (1 if abs(dnl) < LIMIT else 0)
    assert result["inl_lsb"] == pytest.approx(abs(dnl) / 2, abs=1e-6)
    assert result["inl_mid_lsb"] == pytest.approx(dnl / 2, abs=1e-6)
    assert result["zero_error_lsb"] == pytest.approx(0, abs=1e-6)
    assert result["full_scale_lsb"] == pytest.approx(0, abs=1e-6)


def test_zero_error_alone(tmp_path):
    result = run_planted(tmp_path, planted_zero=0.51)

    assert result["zero_error_lsb"] == pytest.approx(0.51, abs=1e-6)
    assert result["full_scale_lsb"] == pytest.approx(0, abs=1e-6)
    assert result["inl_lsb"] == pytest.approx(0, abs=1e-6)
    assert result["dnl_lsb"] == pytest.approx(0, abs=1e-6)


def test_full_scale_error_alone(tmp_path):
    result = run_planted(tmp_path, planted_full=-0.49)

    assert result["full_scale_lsb"] == pytest.approx(0.49, abs=1e-6)
    assert result["zero_error_lsb"] == pytest.approx(0, abs=1e-6)
    assert result["inl_lsb"] == pytest.approx(0, abs=1e-6)
    assert result["dnl_lsb"] == pytest.approx(0, abs=1e-6)


# ============================================================================
# Worst code
# ============================================================================

# A lone error at a code outside the measured subset never reaches a sample.
UNMEASURED = ("codes 40 and 200 lie outside the measured subset of a sample, so their planted errors "
              "are rebuilt away")


@pytest.mark.parametrize("corner", paths(CORNER, SAMPLE, sample=UNMEASURED))
@pytest.mark.parametrize("lower, higher", [(0.7, -0.3), (-0.3, 0.7)])
def test_worst_of_two_codes_in_either_order(lower, higher, corner, tmp_path):
    result = run_planted(tmp_path, corner=corner, planted_code_a=40, planted_lsb_a=lower,
                         planted_code_b=200, planted_lsb_b=higher)

    assert result["inl_lsb"] == pytest.approx(0.7, abs=1e-6)
    assert result["dnl_lsb"] == pytest.approx(0.7, abs=1e-6)
    assert result["dnl_pass"] == 0


@pytest.mark.parametrize("lower, higher", [(0.7, -0.3), (-0.3, 0.7)])
def test_worst_of_two_measured_codes_in_either_order_in_a_sample(lower, higher, tmp_path):
    # codes 5 and 10 at level 0 carry their errors to every code of their columns
    result = run_planted(tmp_path, corner=SAMPLE, planted_code_a=5, planted_lsb_a=lower,
                         planted_code_b=10, planted_lsb_b=higher)

    assert result["inl_lsb"] == pytest.approx(0.7, abs=1e-6)
    assert result["dnl_lsb"] == pytest.approx(0.7, abs=1e-6)
    assert result["dnl_pass"] == 0


# ============================================================================
# Weak switch of the binary MSB
# ============================================================================
# The gouldr_dac8 schematic with the NMOS of the b3 switch a tenth as wide.
# Its error grows with the output voltage at every unary level, in a shape
# that the rebuild of a sample does not hold.

@pytest.fixture(scope="module")
def weak_b3(tmp_path_factory):
    design = sizing.size_block(4, 4)
    unit = design.units[3]
    weak = replace(unit, name="gouldr_unit_b3",
                   nmos=Switch(1, snap(unit.nmos.width_um / 10), unit.nmos.length_um))
    design = replace(design, units=design.units[:3] + (weak,) + design.units[4:])
    path = tmp_path_factory.mktemp("weak_b3") / "gouldr_dac8.spice"
    path.write_text(netlist.spice(block.block_cells(design)))
    return path


def weak_b3_inl(cell, folder, corner, vdd, vlogic):
    params = {"vdd": vdd, "vlogic": vlogic, "cload": "2p", "dnl_limit": LIMIT}
    folder.mkdir()
    cells = [cell]
    if corner == "ss_high":
        cells = [extreme_corner(folder, "ss", "high", 100), cell]
        corner = None
    figures = run_deck(ROOT / "benches" / "dac8" / "static.sp", cells, folder, params, corner=corner,
                       timeout=900)
    return figure(figures, "inl_lsb")[0]


def test_weak_binary_msb_switch_fails_inl_at_a_corner(weak_b3, tmp_path):
    # The inl row holds at every corner, so the worse of tt and the sign-off's
    # ss (100 C, res and cap high) must fail it. On this schematic tt reads
    # about 0.45 LSB and ss about 0.55.
    readings = [weak_b3_inl(weak_b3, tmp_path / corner, corner, vdd, vlogic)
                for corner, vdd, vlogic in (("tt", 3.3, 1.8), ("ss_high", 3.0, 1.6))]
    assert max(readings) > LIMIT


@pytest.mark.xfail(strict=True, reason="a sample measures 46 codes and rebuilds the rest, which reads the weak "
                                       "b3 switch under the limit (design review, finding 56)")
def test_weak_binary_msb_switch_fails_inl_in_a_sample(weak_b3, tmp_path):
    assert weak_b3_inl(weak_b3, tmp_path / "sample", SAMPLE, 3.3, 1.8) > LIMIT


# ============================================================================
# Runs that must be void
# ============================================================================

@pytest.mark.parametrize("variant", ["dac8", "dac6"])
def test_output_that_never_moves_fails(variant, tmp_path):
    with pytest.raises(DeckError) as error:
        run_static(variant, f"{variant}_stuck.spice", tmp_path)
    assert_voided(error, "static: the output does not rise")


NOT_SWEPT = pytest.mark.xfail(
    strict=True, reason="code 37 lies outside the measured subset of a sample, so the sweep never meets it "
                        "and the deck prints figures")


@pytest.mark.parametrize("variant, corner", [
    pytest.param("dac8", CORNER, id="dac8-corner"),
    pytest.param("dac8", SAMPLE, marks=NOT_SWEPT, id="dac8-sample"),
    pytest.param("dac6", CORNER, id="dac6-corner"),
    pytest.param("dac6", SAMPLE, marks=NOT_SWEPT, id="dac6-sample")])
def test_code_without_operating_point_fails(variant, corner, tmp_path):
    with pytest.raises(DeckError) as error:
        run_static(variant, f"{variant}_no_solution.spice", tmp_path, corner=corner)
    # the sweep stops where code 37 lies in its order
    order = sweep_order(VARIANTS[variant], corner)
    assert_voided(error, f"static: the sweep stopped after {order.index(37) if 37 in order else None} of")


@pytest.mark.parametrize("corner", paths(CORNER, SAMPLE, sample="code 200 lies outside the measured subset of "
                                         "a sample, so the rebuilt curve stays inside the rails"))
def test_output_outside_the_rails_fails(corner, tmp_path):
    with pytest.raises(DeckError) as error:
        run_planted(tmp_path, corner=corner, planted_code_a=200, planted_lsb_a=300)
    assert_voided(error, "static: the output leaves the rails")


@pytest.mark.parametrize("corner", paths(CORNER, SAMPLE))
def test_measured_output_outside_the_rails_fails(corner, tmp_path):
    # code 208 is u 13, l 0
    with pytest.raises(DeckError) as error:
        run_planted(tmp_path, corner=corner, planted_code_a=208, planted_lsb_a=300)
    assert_voided(error, "static: the output leaves the rails")


@pytest.mark.parametrize("pdk_root", [None, "nokit"])
def test_missing_kit_fails(pdk_root, monkeypatch, tmp_path):
    if pdk_root is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", str(tmp_path / pdk_root))
    with pytest.raises(DeckError):
        run_static("dac8", "dac8_ideal.spice", tmp_path)
    assert not (tmp_path / "deck.sp").exists()


def test_vref_current_inside_the_window_passes(tmp_path):
    result = run_static("dac8", "dac8_vref_inside.spice", tmp_path)
    assert result["inl_lsb"] == pytest.approx(0, abs=1e-3)
    assert result["dnl_pass"] == 1


def test_vref_current_outside_the_window_fails(tmp_path):
    with pytest.raises(DeckError) as error:
        run_static("dac8", "dac8_vref_outside.spice", tmp_path)
    assert "static: the current from vref leaves 0 to 3 mA" in str(error.value)
    assert "inl_lsb" not in str(error.value)
