# ----------------------------------------------------------------------------
# test_tool_vs_ngspice.py : network model against the schematic bench runs
# ----------------------------------------------------------------------------
# The curves come from the last `signoff run signoff/dac6.toml`, whose rows
# are held on the schematic, and the settling figure from the schematic step
# run of gouldr_dac8 at ss that make check adds after the sign-off, because
# the dac8 sign-off now simulates the extracted block. A run folder whose
# netlist is not the one just built fails, so an old run is never compared.

import re
from pathlib import Path

import numpy as np
import pytest

from gouldr import agreement, budget, model, netlist, sizing

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "build" / "signoff" / "dac6" / "spec"
BUILT = ROOT / "build" / "netlist" / "gouldr_dac6.spice"
STEP_SPEC = ROOT / "build" / "signoff" / "dac8.sim.step" / "spec"
STEP_BUILT = ROOT / "build" / "netlist" / "gouldr_dac8.spice"
CORNERS = ("tt", "ss", "ff")
SAMPLES = 40
CODES = 64
SETTLE_TOLERANCE = 0.10

pytestmark = pytest.mark.signoff_run


def lowered(cell):
    """A parsed cell with parameter names in lower case, as the sign-off writes them."""
    if cell is None:
        return None
    return {"ports": cell["ports"],
            "devices": {name: (model, nodes, {key.lower(): value for key, value in params.items()})
                        for name, (model, nodes, params) in cell["devices"].items()}}


def run_folder(bench, corner, sample=None, spec=SPEC, schematic=BUILT):
    pattern = f"{corner}_*" if sample is None else f"{corner}_*_sample_{sample}"
    found = [path for path in (spec / bench).glob(pattern)
             if sample is not None or "_sample_" not in path.name]
    if len(found) != 1:
        raise agreement.AgreementError(
            f"expected one {bench} run at {corner} sample {sample} under {spec}, found {len(found)}; "
            "run make check first")
    folder = found[0]
    errors = [line for line in (folder / "run.log").read_text().splitlines() if line.startswith("Error")]
    if errors:
        raise agreement.AgreementError(f"{folder} was voided: {errors[0]}")
    built = netlist.parse(schematic.read_text())

    # the kit's cells in the run hold elements that the parser leaves to the kit
    text = (folder / "cells.spice").read_text()
    spans = [match for match in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", text)
             if match.group(1) in built]
    simulated = netlist.parse("\n".join(match.group(0) for match in spans))
    stale = [name for name in built if lowered(simulated.get(name)) != lowered(built[name])]
    if stale:
        raise agreement.AgreementError(f"{folder} simulated another netlist ({', '.join(stale)} differ)")
    return folder


@pytest.fixture(scope="module")
def design():
    return sizing.size_block(2, 4)


@pytest.fixture(scope="module")
def given():
    return sizing.inputs()


MEASURED = ["tt", "ss", "ff"]


def printed_setting(folder):
    found = re.findall(r"^trim_setting = (\d+)\s*$", (folder / "run.log").read_text(), re.M)
    if len(found) != 1:
        raise agreement.AgreementError(f"{folder} printed trim_setting {len(found)} times")
    return int(found[0])


@pytest.mark.parametrize("corner", MEASURED)
def test_model_predicts_the_schematic_inl_and_rout(design, given, corner):
    vout = agreement.read_curve(run_folder("static", corner) / "static_vout.txt", CODES)
    folder = run_folder("rout", corner)
    rout = agreement.read_curve(folder / "rout_curve.txt", CODES)
    predicted = agreement.predict(design, corner, given=given, setting=printed_setting(folder))

    found = agreement.Agreement(agreement.inl_error_lsb(predicted.vout, vout),
                                agreement.rout_error(predicted.rout_ohm, rout))
    print(f"{corner}: INL gap {found.inl_error_lsb:.4f} LSB, Rout gap {100 * found.rout_error:.3f} %")
    assert found.holds, found


# Sized at ss, the two switches are equal there within 0.2 %, so a swap moves
# the INL curve by 0.002 LSB at ss and only tt can show it.
SWAP_HIDDEN_AT_SS = pytest.mark.xfail(
    strict=True, raises=AssertionError,
    reason="Ro,n and Ro,p are equal at ss by design, so the swapped model still agrees "
           "(INL gap 0.0066 LSB against 0.0049 LSB)")
# With the switches of the trimmed network, Ro,p lies within 4 % of Ro,n at
# tt and ff as well, so the swap no longer shows at any corner.
SWAP_HIDDEN = pytest.mark.xfail(
    strict=True, raises=AssertionError,
    reason="Ro,n and Ro,p of the trimmed network's switches lie within 4 % of each other at "
           "tt and ff, so the swapped model still agrees")
SWAPPED = [pytest.param("tt", marks=SWAP_HIDDEN), pytest.param("ss", marks=SWAP_HIDDEN_AT_SS),
           pytest.param("ff", marks=SWAP_HIDDEN)]


@pytest.mark.parametrize("corner", MEASURED)
def test_model_picks_the_setting_that_the_bench_picks(design, given, corner):
    predicted = agreement.predict(design, corner, given=given)
    assert predicted.setting == printed_setting(run_folder("rout", corner))


@pytest.mark.parametrize("corner", SWAPPED)
def test_model_with_swapped_switches_fails_the_comparison(design, given, corner):
    vout = agreement.read_curve(run_folder("static", corner) / "static_vout.txt", CODES)
    folder = run_folder("rout", corner)
    rout = agreement.read_curve(folder / "rout_curve.txt", CODES)
    swapped = agreement.predict(design, corner, swap=True, given=given, setting=printed_setting(folder))

    found = agreement.Agreement(agreement.inl_error_lsb(swapped.vout, vout),
                                agreement.rout_error(swapped.rout_ohm, rout))
    assert not found.holds, found


def valid_samples():
    """Run folders of the samples that were not voided, which the rows list as not measured."""
    folders = []
    for sample in range(1, SAMPLES + 1):
        try:
            folders.append(run_folder("static", "tt", sample))
        except agreement.AgreementError as error:
            if "was voided" not in str(error):
                raise
    return folders


def test_inl_spread_over_the_samples_matches_the_model(design, given):
    folders = valid_samples()
    assert len(folders) >= SAMPLES - 2, f"only {len(folders)} of {SAMPLES} samples were measured"
    curves = [model.inl_curve(agreement.read_curve(folder / "static_vout.txt", CODES)) for folder in folders]
    simulated = agreement.spread_lsb(np.array(curves))
    predicted = agreement.predicted_spread(design, given=given)
    ratio = agreement.spread_ratio(predicted, simulated)
    print(f"INL spread {simulated:.4f} LSB over {len(curves)} samples, model {predicted:.4f} LSB, ratio {ratio:.3f}")
    assert abs(ratio - 1) <= agreement.SPREAD_TOLERANCE


# ============================================================================
# Settling
# ============================================================================
# The step bench times from the b7 input edge, so its figure holds the decoder
# and level shifter delay (about 1.7 ns at ss) that the Elmore estimate of the
# network and trim leaves out.

def printed(folder, name):
    found = re.findall(rf"^{name} = (\S+)\s*$", (folder / "run.log").read_text(), re.M)
    if len(found) != 1:
        raise agreement.AgreementError(f"{folder} printed {name} {len(found)} times")
    return float(found[0])


def test_settling_estimate_matches_the_step_bench_at_ss():
    simulated = printed(run_folder("step", "ss", spec=STEP_SPEC, schematic=STEP_BUILT), "settle_ns")
    figures = budget.terms(sizing.study())
    ratio = figures.block_settle_ns / simulated
    print(f"settling at ss: estimate {figures.block_settle_ns:.2f} ns, step bench {simulated:.2f} ns")
    assert abs(ratio - 1) <= SETTLE_TOLERANCE

    # the network alone, without the trim's resistance and gates, misses
    assert abs(figures.settle_ns / simulated - 1) > SETTLE_TOLERANCE
