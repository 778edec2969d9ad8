# ----------------------------------------------------------------------------
# test_sizing.py : source unit sizing against hand figures
# ----------------------------------------------------------------------------

import os
import re
import subprocess

import pytest

from gouldr import kit, sizing

SWITCH_DECK = """\
* switch on-resistance per width
.lib {lib} tt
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
def design():
    return sizing.size_unit()


def test_path_is_two_r_at_tt(design):
    facts = kit.load()
    stripe = kit.stripe_ohm(facts, design.stripe_width_um, design.stripe_length_um)
    for switch, ron in ((design.nmos, sizing.RON_N_OHM_UM), (design.pmos, sizing.RON_P_OHM_UM)):
        path = 2 * stripe + sizing.predicted_ro(switch, ron)
        assert path == pytest.approx(16000, rel=1e-3)


def test_switches_are_one_percent_of_two_r(design):
    # 2160 Ohm um / 13.5 um and 6880 Ohm um / 43 um, both 160 Ohm
    assert design.nmos.width_um == pytest.approx(13.5, rel=0.01)
    assert design.pmos.width_um == pytest.approx(43.0, rel=0.01)
    assert sizing.predicted_ro(design.nmos, sizing.RON_N_OHM_UM) == pytest.approx(160, rel=0.01)
    assert sizing.predicted_ro(design.pmos, sizing.RON_P_OHM_UM) == pytest.approx(160, rel=0.01)


def test_fingers_lie_in_model_bins(design):
    for switch in (design.nmos, design.pmos):
        assert switch.finger_um >= 0.42
        assert switch.length_um == 0.5


def test_unknown_stripe_width_is_refused():
    with pytest.raises(ValueError):
        sizing.size_unit(stripe_um=0.2)


def test_on_resistance_per_width_against_the_kit(tmp_path):
    lib = os.path.join(os.environ["PDK_ROOT"], os.environ.get("PDK", "sky130A"),
                       "libs.tech", "combined", "sky130.lib.spice")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "switch.sp").write_text(SWITCH_DECK.format(lib=lib))
    run = subprocess.run(["ngspice", "-b", "switch.sp"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    found = dict(re.findall(r"^(ron_[np]) = (\S+)$", run.stdout, re.MULTILINE))
    assert set(found) == {"ron_n", "ron_p"}, run.stdout

    # 10 mV across a 10 um device, so Ohm um = 0.01 / I * 10
    assert 0.01 / abs(float(found["ron_n"])) * 10 == pytest.approx(sizing.RON_N_OHM_UM, rel=0.03)
    assert 0.01 / abs(float(found["ron_p"])) * 10 == pytest.approx(sizing.RON_P_OHM_UM, rel=0.03)
