# ----------------------------------------------------------------------------
# test_kit_ngspice.py : one stripe against the kit model in ngspice
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess

import pytest

from decks import library_section
from gouldr import kit

WIDTH_UM = 2.85
LENGTH_UM = 11.0
V_PROBE = 1e-3
V_HIGH = 3.6

# one worker, so the stripe is simulated once
pytestmark = pytest.mark.xdist_group("kit_ngspice")

SPICEINIT = """\
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

DECK = """\
* res_xhigh_po stripe against stripe_ohm
{models}
x1 r0 r1 sub sky130_fd_pr__res_xhigh_po_2p85 l={length}
vr0 r0 0 0
vr1 r1 0 {probe}
vsub sub 0 0
.control
op
echo near_zero = $&i(vr1)
alter vr1 dc={high}
op
echo r1_high = $&i(vr1)
alter vr1 dc=0
alter vr0 dc={high}
op
echo r0_high = $&i(vr0)
alter vr0 dc=0
alter vr1 dc={probe}
option temp=-40
op
echo cold = $&i(vr1)
option temp=100
op
echo hot = $&i(vr1)
.endc
.end
"""


@pytest.fixture(scope="module")
def currents(tmp_path_factory):
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT must be set for the ngspice cross-check"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    lib = os.path.join(pdk_root, os.environ.get("PDK", "sky130A"),
                       "libs.tech", "combined", "sky130.lib.spice")
    assert os.path.isfile(lib), f"{lib} not found"

    folder = tmp_path_factory.mktemp("stripe")
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "stripe.spice").write_text(DECK.format(models="\n".join(library_section(lib, "tt")),
                                                    length=LENGTH_UM, probe=V_PROBE, high=V_HIGH))
    run = subprocess.run(["ngspice", "-b", "stripe.spice"], cwd=folder,
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr

    found = dict(re.findall(r"^(\w+) = (\S+)$", run.stdout, re.MULTILINE))
    for name in ("near_zero", "r1_high", "r0_high", "cold", "hot"):
        assert name in found, f"ngspice printed no {name}:\n{run.stdout}"
    return {name: abs(float(value)) for name, value in found.items()}


@pytest.fixture(scope="module")
def facts():
    return kit.load()


def test_zero_volts(currents, facts):
    # 1 mV stands in for 0 V. Its own effect on the model is below 1e-6.
    simulated = V_PROBE / currents["near_zero"]
    assert simulated == pytest.approx(kit.stripe_ohm(facts, WIDTH_UM, LENGTH_UM), rel=1e-3)


def test_r1_end_high(currents, facts):
    simulated = V_HIGH / currents["r1_high"]
    predicted = kit.stripe_ohm_across(facts, WIDTH_UM, LENGTH_UM, V_HIGH, v_r1=V_HIGH)
    assert simulated == pytest.approx(predicted, rel=1e-3)


def test_r0_end_high(currents, facts):
    simulated = V_HIGH / currents["r0_high"]
    predicted = kit.stripe_ohm_across(facts, WIDTH_UM, LENGTH_UM, V_HIGH, v_r1=0.0)
    assert simulated == pytest.approx(predicted, rel=1e-3)


def test_orientation_difference(currents, facts):
    # Only the substrate term separates the two orientations. This check holds
    # it far tighter than the 0.1 % on the totals.
    simulated = currents["r0_high"] / currents["r1_high"] - 1
    predicted = (kit.stripe_ohm_across(facts, WIDTH_UM, LENGTH_UM, V_HIGH, v_r1=V_HIGH)
                 / kit.stripe_ohm_across(facts, WIDTH_UM, LENGTH_UM, V_HIGH, v_r1=0.0) - 1)
    assert simulated == pytest.approx(predicted, rel=0.02)


# ============================================================================
# Temperature
# ============================================================================
# ngspice keeps the head coefficients and drops the body ones, so Rout does
# not follow the silicon over temperature in simulation.

def test_body_coefficient_is_dropped(currents, facts):
    for name, temp in (("cold", -40), ("hot", 100)):
        simulated = V_PROBE / currents[name]
        heads_only = kit.stripe_ohm(facts, WIDTH_UM, LENGTH_UM, temp_c=temp, body_tc=False)
        silicon = kit.stripe_ohm(facts, WIDTH_UM, LENGTH_UM, temp_c=temp)
        assert simulated == pytest.approx(heads_only, rel=1e-3)
        assert abs(silicon / simulated - 1) > 0.1
