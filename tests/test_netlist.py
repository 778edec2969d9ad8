# ----------------------------------------------------------------------------
# test_netlist.py : plain SPICE against the Hdl21 references
# ----------------------------------------------------------------------------

import dataclasses
from pathlib import Path

import pytest

from gouldr import block, netlist, sizing
from gouldr.design import Switch, UnitDesign

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BUILT = ROOT / "build" / "netlist"
NAMES = ("gouldr_unit", "gouldr_dac8", "gouldr_dac6")
SHAPES = {"gouldr_dac8": (4, 4), "gouldr_dac6": (2, 4)}


def plain(name):
    if name == "gouldr_unit":
        return netlist.spice(netlist.unit_cell(sizing.size_unit()))
    return netlist.spice(block.block_cells(sizing.size_block(*SHAPES[name])))


def reference(name):
    return netlist.parse((CASES / f"{name}.hdl21.spice").read_text())


@pytest.mark.parametrize("name", NAMES)
def test_plain_spice_equals_the_hdl21_reference(name):
    assert netlist.parse(plain(name)) == reference(name)


@pytest.mark.parametrize("name", NAMES)
def test_built_netlist_equals_the_reference(name):
    assert netlist.parse((BUILT / f"{name}.spice").read_text()) == reference(name)


@pytest.mark.parametrize("name", NAMES)
def test_built_netlist_holds_every_cell_it_uses(name):
    cells = netlist.parse((BUILT / f"{name}.spice").read_text())
    netlist.check_references(cells, netlist.standard_cells())
    assert (BUILT / "path.txt").read_text().strip() in ("hdl21", "plain")


def test_reference_sees_a_changed_block_device():
    design = sizing.size_block(2, 4)
    shifter = dataclasses.replace(design.shifter, latch=Switch(1, 1.0, 1.0))
    changed = netlist.spice(block.block_cells(dataclasses.replace(design, shifter=shifter)))
    assert netlist.parse(changed) != reference("gouldr_dac6")


def test_unit_ports_and_stripe_ends():
    design = UnitDesign(2.85, 11.0, Switch(4, 3.375), Switch(8, 5.375))
    cell = netlist.parse(netlist.spice(netlist.unit_cell(design)))["gouldr_unit"]
    assert cell["ports"] == ["in", "out", "vref", "vss"]

    # r1 is the second terminal and lies toward out
    assert cell["devices"]["ra"][1] == ("sw", "mid", "vss")
    assert cell["devices"]["rb"][1] == ("mid", "out", "vss")
    assert cell["devices"]["rb"][0] == "sky130_fd_pr__res_xhigh_po_2p85"

    # four fingers of 3.375 um as one instance with m = 4
    model, nodes, params = cell["devices"]["mn"]
    assert nodes == ("sw", "in", "vss", "vss")
    assert (params["w"], params["m"]) == (3.375, 4)
    assert params["w"] * params["m"] == pytest.approx(13.5)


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


def test_an_empty_stripe_array_is_refused():
    with pytest.raises(ValueError):
        netlist.stripes("ra", "sky130_fd_pr__res_xhigh_po_5p73", 22.4, "sw", "mid", series=0)


def test_a_cell_instance_is_written_without_parameters():
    top = netlist.Cell("top", ("a", "y", "vlogic", "vss"))
    top.devices.append(netlist.instance("g1", "sky130_fd_sc_hd__inv_1",
                                        {"A": "a", "Y": "y", "VPWR": "vlogic", "VPB": "vlogic",
                                         "VGND": "vss", "VNB": "vss"}, netlist.standard_cells()))
    cells = netlist.parse(netlist.spice(top))
    assert cells["top"]["devices"]["g1"] == ("sky130_fd_sc_hd__inv_1",
                                              ("a", "vss", "vss", "vlogic", "vlogic", "y"), {})
