# ----------------------------------------------------------------------------
# test_faults.py : planted fault patches on a copy of the package
# ----------------------------------------------------------------------------

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from decks import library_section
from gouldr import characterise, kit, network, sizing
from gouldr.netlist import NFET

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"
PATCHES = ("unary_2r_short.patch", "b7_nmos_shrink.patch")

# Prints the t8 unit and the shared unit of the block that the copy sizes.
PROBE = """
import json
from dataclasses import asdict
from gouldr import kit, sizing
facts = kit.load()
block = sizing.size_block(4, 4, facts)
t8, shared = block.units[block.nb + 7], block.units[0]
print(json.dumps({"t8": asdict(t8), "shared": asdict(shared),
                  "t8_ohm": kit.stripe_ohm(facts, t8.stripe_width_um, t8.stripe_length_um),
                  "shared_ohm": kit.stripe_ohm(facts, shared.stripe_width_um, shared.stripe_length_um)}))
"""

BIN_DECK = """\
* one NMOS finger
{models}
.temp {temp}
vg g 0 {vref}
vd d 0 0.01
xn d g 0 0 {nfet} w={width} l={length} nf=1 m=1
.control
op
echo drain = $&i(vd)
.endc
.end
"""


def patched_copy(tmp_path, patch):
    copy = tmp_path / "project"
    shutil.copytree(ROOT / "gouldr", copy / "gouldr")
    shutil.copytree(ROOT / "signoff", copy / "signoff")
    cache = ROOT / "build" / "characterise"
    if cache.is_dir():
        shutil.copytree(cache, copy / "build" / "characterise")
    text = (FAULTS / patch).read_text()
    assert re.match(r"deliberate test bug", text, re.IGNORECASE), f"{patch} must say what it is first"
    run = subprocess.run(["patch", "-p1", "-i", str(FAULTS / patch)], cwd=copy,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    return copy


def probe(copy):
    # The copy's package comes first on the path, ahead of the installed one.
    env = dict(os.environ, PYTHONPATH=str(copy))
    run = subprocess.run([sys.executable, "-c", PROBE], cwd=copy, env=env,
                         capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    return json.loads(run.stdout.splitlines()[-1])


@pytest.mark.parametrize("patch", PATCHES)
def test_patch_applies_to_a_clean_copy(tmp_path, patch):
    patched_copy(tmp_path, patch)


def test_unary_short_takes_a_fifth_off_one_path(tmp_path):
    found = probe(patched_copy(tmp_path, "unary_2r_short.patch"))
    assert found["t8"]["name"] != found["shared"]["name"]

    # 2R less 20 % is two stripes of 0.2 R less each, R = 8 (R0 less the default trim)
    r_ohm = network.unit_resistance(sizing.network_ohm(), 4)
    assert found["shared_ohm"] - found["t8_ohm"] == pytest.approx(0.2 * r_ohm, rel=0.002)
    assert found["t8"]["nmos"] == found["shared"]["nmos"]


def test_b7_nmos_is_a_tenth_of_its_width_and_simulates(tmp_path):
    found = probe(patched_copy(tmp_path, "b7_nmos_shrink.patch"))
    shared, shrunk = found["shared"]["nmos"], found["t8"]["nmos"]
    assert shrunk["fingers"] == 2
    assert shrunk["finger_um"] == pytest.approx(shared["fingers"] * shared["finger_um"] / 20, abs=0.005)
    assert shrunk["finger_um"] >= sizing.FINGER_MIN_UM

    # the finger must find a model bin at every corner, since a crash is no catch
    lib = characterise.model_library()
    for name, corner in characterise.load_corners().items():
        folder = tmp_path / name
        folder.mkdir()
        (folder / ".spiceinit").write_text("set num_threads=1\n")
        (folder / "bin.sp").write_text(BIN_DECK.format(
            models="\n".join(library_section(lib, corner.process)), temp=corner.temp_c, vref=corner.vref,
            nfet=NFET, width=shrunk["finger_um"], length=shrunk["length_um"]))
        run = subprocess.run(["ngspice", "-b", "bin.sp"], cwd=folder, capture_output=True, text=True,
                             timeout=300)
        log = run.stdout + run.stderr
        assert run.returncode == 0 and not re.search(r"^\s*(error|fatal)", log, re.I | re.M), log[-2000:]
        current = re.findall(r"^drain = (\S+)$", run.stdout, re.M)
        assert len(current) == 1 and abs(float(current[0])) > 0, log[-2000:]

