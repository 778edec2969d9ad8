# ----------------------------------------------------------------------------
# agreement.py : network model against the bench curves
# ----------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit, model, sizing, trim
from .kit import NUMBER

INL_TOLERANCE_LSB  = 0.05
ROUT_TOLERANCE     = 0.02
SPREAD_TOLERANCE   = 0.20
MODEL_SAMPLES      = 2000
MODEL_SEED         = 7



class AgreementError(RuntimeError):
    pass


# ============================================================================
# Bench curves
# ============================================================================

def read_curve(path, codes):
    """Second column of a wrdata file, one row per code in order."""
    path = Path(path)
    if not path.is_file():
        raise AgreementError(f"{path}: no bench curve")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) != codes:
        raise AgreementError(f"{path}: {len(rows)} rows, expected {codes}")
    values = []
    for index, row in enumerate(rows):
        if len(row) != 2 or not all(re.fullmatch(NUMBER, word) for word in row):
            raise AgreementError(f"{path}: row {index + 1} is not two numbers: {' '.join(row)!r}")
        if float(row[0]) != index:
            raise AgreementError(f"{path}: row {index + 1} is code {row[0]}, expected {index}")
        values.append(float(row[1]))
    curve = np.array(values)
    if not np.all(np.isfinite(curve)):
        raise AgreementError(f"{path}: the curve holds a value that is not finite")
    return curve


# ============================================================================
# Comparisons
# ============================================================================

@dataclass(frozen=True)
class Agreement:
    inl_error_lsb:  float
    rout_error:     float

    @property
    def holds(self):
        return self.inl_error_lsb <= INL_TOLERANCE_LSB and self.rout_error <= ROUT_TOLERANCE


def inl_error_lsb(predicted_vout, simulated_vout):
    """Largest gap between the two endpoint INL curves, in LSB."""
    predicted, simulated = model.inl_curve(predicted_vout), model.inl_curve(simulated_vout)
    if predicted.shape != simulated.shape:
        raise AgreementError(f"curves of {predicted.shape} and {simulated.shape} codes")
    return float(np.max(np.abs(predicted - simulated)))


def rout_error(predicted_ohm, simulated_ohm):
    """Largest relative gap between two Rout curves."""
    predicted = np.asarray(predicted_ohm, dtype=float)
    simulated = np.asarray(simulated_ohm, dtype=float)
    if predicted.shape != simulated.shape:
        raise AgreementError(f"curves of {predicted.shape} and {simulated.shape} codes")
    if not (np.all(simulated > 0) and np.all(predicted > 0)):
        raise AgreementError("an output resistance is not positive")
    return float(np.max(np.abs(predicted / simulated - 1)))


def spread_lsb(inl_curves):
    """RMS over codes of the standard deviation of INL across samples."""
    curves = np.asarray(inl_curves, dtype=float)
    if curves.ndim != 2 or curves.shape[0] < 2:
        raise AgreementError("a spread needs two or more sample curves")
    return float(np.sqrt(np.mean(np.var(curves, axis=0, ddof=1))))


def spread_ratio(predicted_lsb, simulated_lsb):
    if not (predicted_lsb > 0 and simulated_lsb > 0):
        raise AgreementError("a spread is not positive")
    return simulated_lsb / predicted_lsb


# ============================================================================
# Model predictions
# ============================================================================

@dataclass(frozen=True)
class Prediction:
    vout:     np.ndarray
    rout_ohm: np.ndarray
    setting:  int


def predict(design, corner_name, swap=False, given=None, setting=None):
    """Transfer function and Rout of a block at one corner, from the characterised switches.

    Rout holds the trim at the given setting, or at the one the rule picks.
    """
    given = given or sizing.inputs()
    corner = given.corners[corner_name]
    unit = design.unit
    figures = sizing.finger_figures(given, unit.nmos, unit.pmos) if given.at_width else given.figures
    ro_n = figures[corner_name]["nmos"] / unit.nmos.width_um
    ro_p = figures[corner_name]["pmos"] / unit.pmos.width_um
    if swap:
        ro_n, ro_p = ro_p, ro_n

    net = model.Network(design.nb, design.nu)
    half = model.Array(unit.stripe_width_um, unit.stripe_length_um, unit.series, unit.parallel)
    link = model.Array(unit.stripe_width_um, design.link_length_um, unit.series, unit.parallel)
    solution = model.solve_kit(net, given.facts, half, link, ro_n, ro_p, corner.vref,
                               sizing.conditions(corner))
    network_ohm = model.output_resistance(net, solution.path_ohm, solution.link_ohm)
    curve = trim.gate_curves(given.corners)[corner_name]
    output_trim = design.trim
    scale = trim.corner_scale(given.facts, output_trim.stripe_width_um, output_trim.stripe_length_um,
                              given.corners)[corner_name]
    if setting is None:
        setting = trim.chosen_setting(output_trim, curve, scale, network_ohm, solution.vout)
    rout = trim.trimmed_rout(output_trim, curve, scale, network_ohm, solution.vout, setting)
    return Prediction(solution.vout, np.asarray(rout, dtype=float), setting)


def predicted_spread(design, samples=MODEL_SAMPLES, seed=MODEL_SEED, given=None):
    """INL spread over mismatch samples at tt, stripes drawn as in the sizing study."""
    given = given or sizing.inputs()
    unit, facts = design.unit, given.facts
    net = model.Network(design.nb, design.nu)
    half = model.Array(unit.stripe_width_um, unit.stripe_length_um, unit.series, unit.parallel)
    link = model.Array(unit.stripe_width_um, design.link_length_um, unit.series, unit.parallel)
    count = unit.series * unit.parallel
    sigma_half = kit.mismatch_pct(facts, half.width_um, half.length_um) / 100 / math.sqrt(count)
    sigma_link = kit.mismatch_pct(facts, link.width_um, link.length_um) / 100 / math.sqrt(count)
    figures = sizing.finger_figures(given, unit.nmos, unit.pmos) if given.at_width else given.figures
    ro = 0.5 * (figures["tt"]["nmos"] / unit.nmos.width_um + figures["tt"]["pmos"] / unit.pmos.width_um)
    two_r, r = model.array_samples(net, ro, model.array_ohm(facts, half), model.array_ohm(facts, link),
                                   sigma_half, sigma_link, samples, seed)
    return spread_lsb(model.inl_curve(model.solve(net, two_r, r)))

