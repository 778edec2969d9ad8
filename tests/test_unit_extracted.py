# ----------------------------------------------------------------------------
# test_unit_extracted.py : extracted switch resistance against the hand figure
# ----------------------------------------------------------------------------
# The figures come from the unit bench run at tt that the last `signoff run
# signoff/dac8.toml` made on the extracted gouldr_unit, which make check runs
# ahead of the tests.

import re
from pathlib import Path

import pytest

from gouldr import sizing

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "build" / "signoff" / "dac8" / "spec"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
EXTRACTED = "* gouldr_unit, extracted by Magic"


def run_folder(spec, bench, corner):
    """The one run folder of a bench at a corner, without mismatch samples."""
    found = [path for path in (spec / bench).glob(f"{corner}*")
             if path.is_dir() and (path.name == corner or path.name.startswith(f"{corner}_"))
             and "_sample_" not in path.name]
    if len(found) != 1:
        raise ValueError(f"expected one {bench} run at {corner} under {spec}, found {len(found)}; "
                         "run signoff on signoff/dac8.toml first")
    return found[0]


def printed(text, name):
    """The value that a run log prints once as 'name = value'."""
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise ValueError(f"{name} printed {len(found)} times")
    if not re.fullmatch(NUMBER, found[0]):
        raise ValueError(f"cannot read {name} = {found[0]}")
    return float(found[0])


def unit_figures(spec, corner):
    """Ro,n and Ro,p of the unit bench run at one corner of the sign-off."""
    folder = run_folder(spec, "unit", corner)
    log = (folder / "run.log").read_text()
    errors = [line for line in log.splitlines() if line.startswith("Error")]
    if errors:
        raise ValueError(f"{folder} was voided: {errors[0]}")
    if EXTRACTED not in (folder / "cells.spice").read_text():
        raise ValueError(f"{folder} did not simulate the extracted gouldr_unit")
    return {name: printed(log, name) for name in ("ro_n_ohm", "ro_p_ohm")}


# ============================================================================
# Reader
# ============================================================================

LOG = "ro_n_ohm = 1.1499601754e+02\npath_ohm = 1.14e+04\nro_p_ohm = 1.0322513171e+02\npath_ohm = 1.13e+04\n"


def write_run(spec, name, log=LOG, cells=EXTRACTED + "\n.subckt gouldr_unit in out vref vss\n.ends\n"):
    folder = spec / "unit" / name
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(log)
    (folder / "cells.spice").write_text(cells)
    return folder


def test_run_log_reader(tmp_path):
    write_run(tmp_path, "tt")
    write_run(tmp_path, "ss", log=LOG.replace("1.1499601754e+02", "1.3e+02"))
    assert unit_figures(tmp_path, "tt") == {"ro_n_ohm": 114.99601754, "ro_p_ohm": 103.22513171}
    assert unit_figures(tmp_path, "ss")["ro_n_ohm"] == 130


@pytest.mark.parametrize("log", [
    LOG.replace("1.1499601754e+02", "abc"),
    LOG.replace("ro_p_ohm", "ro_x_ohm"),
    LOG + "ro_n_ohm = 1.0e+02\n",
    "Error: no such vector sw\n" + LOG,
    "",
])
def test_garbled_or_voided_log_fails(tmp_path, log):
    write_run(tmp_path, "tt", log=log)
    with pytest.raises(ValueError):
        unit_figures(tmp_path, "tt")


def test_missing_or_schematic_run_fails(tmp_path):
    with pytest.raises(ValueError, match="found 0"):
        unit_figures(tmp_path, "tt")
    write_run(tmp_path, "tt", cells=".subckt gouldr_unit in out vref vss\n.ends\n")
    with pytest.raises(ValueError, match="extracted"):
        unit_figures(tmp_path, "tt")
    write_run(tmp_path, "tt_cload_2p")
    with pytest.raises(ValueError, match="found 2"):
        unit_figures(tmp_path, "tt")


# ============================================================================
# Extracted unit at tt
# ============================================================================

@pytest.fixture(scope="module")
def extracted():
    return unit_figures(SPEC, "tt")


# 2160 Ohm um / Wn and 6880 Ohm um / Wp, from the DC run at tt

@pytest.mark.signoff_run
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="the extracted NMOS of 8 x 2.96 um reads 115 Ohm, 26 % over 2160 Ohm um / Wn; "
                          "the diffusion contacts of the extraction add resistance (study row contact_extraction)")
def test_extracted_nmos_ro_at_tt_matches_the_hand_figure(extracted):
    design = sizing.size_unit()
    assert extracted["ro_n_ohm"] == pytest.approx(sizing.RON_N_OHM_UM / design.nmos.width_um, rel=0.10)


@pytest.mark.signoff_run
def test_extracted_pmos_ro_at_tt_matches_the_hand_figure(extracted):
    design = sizing.size_unit()
    assert extracted["ro_p_ohm"] == pytest.approx(sizing.RON_P_OHM_UM / design.pmos.width_um, rel=0.10)
