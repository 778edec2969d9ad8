# ----------------------------------------------------------------------------
# test_unit_extracted.py : extracted switch resistance against the hand figure
# ----------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import pytest

from gouldr import sizing

ROOT = Path(__file__).resolve().parents[1]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def bench_figures(text, bench, corner):
    """Figures of one 'BENCH CORNER: name=value, ...' line that signoff sim prints."""
    lines = [line for line in text.splitlines() if line.startswith(f"{bench} {corner}:")]
    if len(lines) != 1:
        raise ValueError(f"expected one {bench} {corner} line, found {len(lines)}")
    figures = {}
    for item in lines[0].split(":", 1)[1].split(","):
        match = re.fullmatch(rf"\s*(\w+)=({NUMBER})(?:\.\.({NUMBER}))?\s*", item)
        if not match:
            raise ValueError(f"cannot read {item!r}")
        figures[match.group(1)] = float(match.group(2))
    return figures


def test_bench_line_parser():
    line = "unit tt: ro_n_ohm=194.23, path_ohm=16027..16045, np_ratio=0.951"
    assert bench_figures(line, "unit", "tt") == {"ro_n_ohm": 194.23, "path_ohm": 16027, "np_ratio": 0.951}
    for garbled in ("unit tt: ro_n_ohm=abc", "unit ss: ro_n_ohm=1", line + "\n" + line):
        with pytest.raises(ValueError):
            bench_figures(garbled, "unit", "tt")


@pytest.fixture(scope="module")
def extracted():
    run = subprocess.run(["signoff", "sim", "signoff/dac8.toml", "unit", "--corner", "tt"],
                         cwd=ROOT, capture_output=True, text=True, timeout=900)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "Extracted netlists" in run.stdout, run.stdout
    return bench_figures(run.stdout, "unit", "tt")


# 2160 Ohm um / Wn and 6880 Ohm um / Wp, from the DC run at tt

@pytest.mark.xfail(strict=True, reason="the extracted NMOS of 8 x 2.13 um reads 151 Ohm, 19 % over "
                                       "2160 Ohm um / Wn; the diffusion contacts of the extraction add "
                                       "about 23 Ohm (study row contact_extraction)")
def test_extracted_nmos_ro_at_tt_matches_the_hand_figure(extracted):
    design = sizing.size_unit()
    assert extracted["ro_n_ohm"] == pytest.approx(sizing.RON_N_OHM_UM / design.nmos.width_um, rel=0.10)


def test_extracted_pmos_ro_at_tt_matches_the_hand_figure(extracted):
    design = sizing.size_unit()
    assert extracted["ro_p_ohm"] == pytest.approx(sizing.RON_P_OHM_UM / design.pmos.width_um, rel=0.10)
