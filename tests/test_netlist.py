# ----------------------------------------------------------------------------
# test_netlist.py : unit netlist, plain SPICE against the Hdl21 reference
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from gouldr import netlist, sizing
from gouldr.design import Switch, UnitDesign

ROOT = Path(__file__).resolve().parents[1]
REFERENCE = ROOT / "tests" / "cases" / "gouldr_unit.hdl21.spice"
BUILT = ROOT / "build" / "netlist" / "gouldr_unit.spice"


def test_plain_spice_equals_the_hdl21_reference():
    reference = netlist.parse(REFERENCE.read_text())
    plain = netlist.parse(netlist.spice(netlist.unit_cell(sizing.size_unit())))
    assert plain == reference


def test_built_netlist_equals_the_reference():
    assert netlist.parse(BUILT.read_text()) == netlist.parse(REFERENCE.read_text())


def test_unit_ports_and_stripe_ends():
    design = UnitDesign(2.85, 11.0, Switch(4, 3.375), Switch(8, 5.375))
    cell = netlist.parse(netlist.spice(netlist.unit_cell(design)))["gouldr_unit"]
    assert cell["ports"] == ["in", "out", "vref", "vss"]

    # r1 is the second terminal and lies toward out
    assert cell["devices"]["ra"][1] == ("sw", "mid", "vss")
    assert cell["devices"]["rb"][1] == ("mid", "out", "vss")
    assert cell["devices"]["rb"][0] == "sky130_fd_pr__res_xhigh_po_2p85"

    fingers = [device for name, device in cell["devices"].items() if name.startswith("mn")]
    assert len(fingers) == 4
    assert sum(device[2]["w"] for device in fingers) == pytest.approx(13.5)


def test_a_changed_device_is_seen():
    design = UnitDesign(2.85, 11.0, Switch(4, 3.375), Switch(8, 5.375))
    shrunk = UnitDesign(2.85, 11.0, Switch(1, 1.35), Switch(8, 5.375))
    assert netlist.parse(netlist.spice(netlist.unit_cell(design))) != \
        netlist.parse(netlist.spice(netlist.unit_cell(shrunk)))


@pytest.mark.parametrize("text", [
    "+ w=1\n.subckt a b\n.ends\n",
    "xm1 a b c model w=1\n",
    ".subckt a b\nq1 a b c npn\n.ends\n",
])
def test_garbled_netlists_are_refused(text):
    with pytest.raises(ValueError):
        netlist.parse(text)
