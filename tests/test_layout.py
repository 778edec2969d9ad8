# ----------------------------------------------------------------------------
# test_layout.py : unit layout script, Magic build and stripe ends
# ----------------------------------------------------------------------------
# The stripe ends are read from the gouldr_unit that the last `signoff run
# signoff/dac8.toml` extracted, which make check runs ahead of the tests.

import re
from pathlib import Path

import pytest

from gouldr import layout, netlist, sizing
from gouldr.design import Switch, UnitDesign

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "signoff" / "dac8" / "netlists" / "gouldr_unit.spice"
SHRUNK = UnitDesign(2.85, 11.0, Switch(1, 1.35), Switch(8, 5.375))


def placed(text):
    """Generator parameters of each placed device, by instance name."""
    found = {}
    for instance, values in re.findall(r"^\s*place (\w+) \S+ \S+ \S+ \{(.*)\}$", text, re.M):
        words = values.split()
        found[instance] = dict(zip(words[0::2], words[1::2]))
    return found


def test_script_draws_the_asked_sizes():
    design = UnitDesign(2.85, 12.34, Switch(3, 2.5), Switch(6, 4.25, 0.6))
    devices = placed(layout.script(design))

    assert devices["xr"]["l"] == "12.34" and devices["xr"]["w"] == "2.85"
    assert devices["xmn"]["nf"] == "3" and devices["xmn"]["w"] == "2.5" and devices["xmn"]["l"] == "0.5"
    assert devices["xmp"]["nf"] == "6" and devices["xmp"]["w"] == "4.25" and devices["xmp"]["l"] == "0.6"
    assert devices["xmn"]["doverlap"] == "0" and devices["xmp"]["doverlap"] == "0"


@pytest.mark.parametrize("fingers, drains, sources", [(1, 1, 1), (2, 2, 1), (8, 5, 4)])
def test_facing_columns_of_neighbours_are_joined(fingers, drains, sources):
    mos = layout.Mos(netlist.NFET, fingers, 1.69, 0.5, gate_on_top=True)
    assert len(mos.groups(drain=True)) == drains and len(mos.groups(drain=False)) == sources

    # every column is in exactly one span, and no span mixes the nets
    for drain in (True, False):
        columns = mos.columns(drain)
        spans = mos.groups(drain)
        assert sorted(x for left, right in spans for x in columns if left <= x <= right) == sorted(columns)
        others = mos.columns(not drain)
        assert not any(left < x < right for left, right in spans for x in others)


def test_one_finger_nmos_draws(tmp_path):
    built = layout.build_unit(SHRUNK, tmp_path)
    assert built["mag"].stat().st_size > 0 and built["gds"].stat().st_size > 0

    nfets = list((tmp_path / "mag").glob("sky130_fd_pr__nfet_g5v0d10v5_*.mag"))
    assert len(nfets) == 1
    parameters = re.search(r"^string parameters (.*)$", nfets[0].read_text(), re.M)[1].split()
    values = dict(zip(parameters[0::2], parameters[1::2]))
    assert values["w"] == "1.35" and values["nf"] == "1"


def test_a_failed_magic_run_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(layout.unit, "script", lambda design: "quit -noprompt\n")
    with pytest.raises(RuntimeError, match="magic failed"):
        layout.build_unit(SHRUNK, tmp_path)


@pytest.mark.signoff_run
def test_each_stripe_has_r1_toward_out():
    # netgen permutes resistor ends, so the order is read from the extraction
    design = sizing.size_unit()
    if not EXTRACTED.exists():
        pytest.fail(f"no extracted netlist at {EXTRACTED}; run signoff on signoff/dac8.toml first")

    text = EXTRACTED.read_text()
    devices = netlist.parse("\n".join(line for line in text.splitlines() if line[:1] in ".xX+"))[design.name]["devices"]
    ends = [tuple(node.split("__")[0] for node in nodes[:2])
            for model, nodes, _ in devices.values() if model == design.stripe_model]
    assert sorted(ends) == [("mid", "out"), ("sw", "mid")]
