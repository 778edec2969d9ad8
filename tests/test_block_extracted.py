# ----------------------------------------------------------------------------
# test_block_extracted.py : stripe ends in the extracted gouldr_dac8
# ----------------------------------------------------------------------------
# The extracted netlist is the one that the last `signoff run
# signoff/dac8.toml` simulated, which make check runs ahead of the tests.

from collections import Counter
from pathlib import Path

import pytest

from gouldr import netlist

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "build" / "netlist" / "gouldr_dac8.spice"
EXTRACTED = ROOT / "build" / "signoff" / "dac8" / "netlists" / "gouldr_dac8.spice"
STRIPE = "sky130_fd_pr__res_xhigh_po"
UNNAMED = "?"


def flat_stripes(cells, name, prefix="", nets=None):
    """(r0 net, r1 net) of every stripe under a cell, with x1/n written x1_n."""
    cell = cells[name]
    nets = nets or {}
    found = []
    for device, (model, nodes, _) in cell["devices"].items():
        named = [nets.get(node, f"{prefix}{node}") for node in nodes]
        if model.startswith(STRIPE):
            found.append(tuple(named[:2]))
        elif model in cells:
            inner = dict(zip(cells[model]["ports"], named))
            # the parser keys an instance by its name without the leading x
            found += flat_stripes(cells, model, f"{prefix}x{device.lower()}_", inner)
    return found


# The extraction keeps the schematic's names of the nets with pins in the
# bands and names the mid nodes of the paths by place (net_X_Y), so both
# sides write a mid node as UNNAMED. A flipped stripe still shows, because
# its other end is a named net.

def extracted_stripes(text):
    cells = netlist.parse("\n".join(line for line in text.splitlines() if line[:1] in ".xX+"))
    if "gouldr_dac8" not in cells:
        raise ValueError("the extracted netlist holds no gouldr_dac8")
    found = []
    for model, nodes, _ in cells["gouldr_dac8"]["devices"].values():
        if model.startswith(STRIPE):
            nets = [node.split("__")[0] for node in nodes[:2]]
            found.append(tuple(UNNAMED if net.startswith("net_") else net for net in nets))
    return found


def schematic_stripes(text):
    return [tuple(UNNAMED if net.endswith("_mid") else net for net in pair)
            for pair in flat_stripes(netlist.parse(text), "gouldr_dac8")]


def test_a_flipped_stripe_is_seen():
    schematic = ".subckt gouldr_dac8 a b vss\nxr1 a b vss sky130_fd_pr__res_xhigh_po_5p73 l=10\n.ends\n"
    extracted = ".subckt gouldr_dac8 a b vss\nX0 b__1 a__2 vss sky130_fd_pr__res_xhigh_po_5p73 l=10\n.ends\n"
    assert Counter(extracted_stripes(extracted)) != Counter(schematic_stripes(schematic))
    assert Counter(extracted_stripes(extracted.replace("b__1 a__2", "a__2 b__1"))) == \
        Counter(schematic_stripes(schematic))


def test_garbled_extraction_fails():
    with pytest.raises(ValueError):
        extracted_stripes("X0 a b vss sky130_fd_pr__res_xhigh_po_5p73 l=10\n")
    with pytest.raises(ValueError, match="no gouldr_dac8"):
        extracted_stripes(".subckt other a\n.ends\n")


@pytest.mark.signoff_run
def test_each_block_stripe_has_r1_toward_out():
    # netgen permutes resistor ends, so the order is read from the extraction
    if not EXTRACTED.exists():
        pytest.fail(f"no extracted netlist at {EXTRACTED}; run signoff on signoff/dac8.toml first")
    found = Counter(extracted_stripes(EXTRACTED.read_text()))
    expected = Counter(schematic_stripes(SCHEMATIC.read_text()))
    assert sum(expected.values()) == 85
    assert found[(UNNAMED, UNNAMED)] == 0
    assert found == expected
