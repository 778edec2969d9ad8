# ----------------------------------------------------------------------------
# test_network.py : ideal network equations
# ----------------------------------------------------------------------------

import tomllib
from pathlib import Path

import pytest

from gouldr.network import ideal_vout, lsb, output_resistance, unit_resistance

FIXTURES = Path(__file__).parent / "fixtures"


# ----------------------------------------------------------------------------
# Worked cases
# ----------------------------------------------------------------------------

def test_thesis_worked_case():
    case = tomllib.loads((FIXTURES / "thesis_worked_case.toml").read_text())
    assert unit_resistance(case["r0_ohm"], case["nu"]) == pytest.approx(case["r_ohm"])
    assert output_resistance(case["r_ohm"], case["nu"]) == pytest.approx(case["rout_ohm"])


def test_product_network():
    assert unit_resistance(1000.0, 4) == pytest.approx(8000.0)
    assert output_resistance(8000.0, 4) == pytest.approx(1000.0)


def test_lsb_and_transfer():
    assert lsb(3.3, 4, 4) * 1e3 == pytest.approx(12.89, abs=0.005)
    assert lsb(3.3, 2, 4) * 1e3 == pytest.approx(51.56, abs=0.005)
    assert ideal_vout(0, 3.3, 4, 4) == pytest.approx(3.3 * 0.5 / 256)
    assert ideal_vout(255, 3.3, 4, 4) == pytest.approx(3.3 * 255.5 / 256)
    assert ideal_vout(128, 3.3, 4, 4) == pytest.approx(3.3 * 128.5 / 256)


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

BAD_BITS = [0, -1, 2.5, True, "4"]


@pytest.mark.parametrize("nu", BAD_BITS)
def test_unit_resistance_refuses_nu(nu):
    with pytest.raises(ValueError, match="nu must be a positive whole number"):
        unit_resistance(1000.0, nu)


@pytest.mark.parametrize("nu", BAD_BITS)
def test_output_resistance_refuses_nu(nu):
    with pytest.raises(ValueError, match="nu must be a positive whole number"):
        output_resistance(8000.0, nu)


@pytest.mark.parametrize("nb", BAD_BITS)
def test_lsb_refuses_nb(nb):
    with pytest.raises(ValueError, match="nb must be a positive whole number"):
        lsb(3.3, nb, 4)


@pytest.mark.parametrize("nu", BAD_BITS)
def test_lsb_refuses_nu(nu):
    with pytest.raises(ValueError, match="nu must be a positive whole number"):
        lsb(3.3, 4, nu)


@pytest.mark.parametrize("nb", BAD_BITS)
def test_ideal_vout_refuses_nb(nb):
    with pytest.raises(ValueError, match="nb must be a positive whole number"):
        ideal_vout(0, 3.3, nb, 4)


@pytest.mark.parametrize("r0_ohm", [0.0, -50.0])
def test_unit_resistance_refuses_r0(r0_ohm):
    with pytest.raises(ValueError, match="r0_ohm must be a positive"):
        unit_resistance(r0_ohm, 4)


def test_output_resistance_refuses_r():
    with pytest.raises(ValueError, match="r_ohm must be a positive"):
        output_resistance(0.0, 4)


@pytest.mark.parametrize("code", [-1, 256, 1.5, True])
def test_ideal_vout_refuses_code(code):
    with pytest.raises(ValueError, match="code must be a whole number from 0 to 255"):
        ideal_vout(code, 3.3, 4, 4)
