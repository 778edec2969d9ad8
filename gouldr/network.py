# ----------------------------------------------------------------------------
# network.py : ideal R-2R and unary network equations
# ----------------------------------------------------------------------------

import math
import numbers


def _bits(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < 1:
        raise ValueError(f"{name} must be a positive whole number of bits, got {value!r}")
    return int(value)


def _positive(name, value):
    if (isinstance(value, bool) or not isinstance(value, numbers.Real)
            or not math.isfinite(value) or value <= 0):
        raise ValueError(f"{name} must be a positive finite number, got {value!r}")
    return float(value)


# ----------------------------------------------------------------------------
# Resistances
# ----------------------------------------------------------------------------

def unit_resistance(r0_ohm, nu):
    return 2 ** (_bits("nu", nu) - 1) * _positive("r0_ohm", r0_ohm)


def output_resistance(r_ohm, nu):
    return _positive("r_ohm", r_ohm) / 2 ** (_bits("nu", nu) - 1)


# ----------------------------------------------------------------------------
# Transfer function
# ----------------------------------------------------------------------------

# The thesis divides by 2^(N+1) because its output drives a matched load. This
# output is unloaded and one LSB is VREF / 2^N.

def lsb(vref, nb, nu):
    return _positive("vref", vref) / 2 ** (_bits("nb", nb) + _bits("nu", nu))


def ideal_vout(code, vref, nb, nu):
    step = lsb(vref, nb, nu)
    codes = 2 ** (nb + nu)
    if isinstance(code, bool) or not isinstance(code, numbers.Integral) or not 0 <= code < codes:
        raise ValueError(f"code must be a whole number from 0 to {codes - 1}, got {code!r}")
    return step * (int(code) + 0.5)
