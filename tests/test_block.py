# ----------------------------------------------------------------------------
# test_block.py : block netlist structure, decoder logic and a tt run
# ----------------------------------------------------------------------------

import dataclasses
import os
import re
import subprocess
from collections import deque
from pathlib import Path

import pytest

from decks import library_section
from gouldr import block, netlist, sizing
from gouldr.design import Switch

FUNCTIONS = {
    "buf":  lambda pins: pins["A"],
    "inv":  lambda pins: 1 - pins["A"],
    "or2":  lambda pins: pins["A"] | pins["B"],
    "and2": lambda pins: pins["A"] & pins["B"],
    "a21o": lambda pins: (pins["A1"] & pins["A2"]) | pins["B1"],
}
LOGIC = {f"sky130_fd_sc_hd__{kind}_{drive}": function
         for kind, function in FUNCTIONS.items() for drive in (1, 2, 4)}
OUTPUTS = ("X", "Y")
SUPPLIES = ("VPWR", "VPB", "VGND", "VNB")

RUN_DECK = """\
* gouldr_dac8 codes at tt
{models}
.include {cells}
.include block.spice
.temp 27

* Skip the direct Newton pass, because from a zero start it can settle on a
* false root far outside the rails where the stripe voltage coefficient
* makes the body resistance negative.
.option noopiter

* trim inputs low, which leaves the unloaded output unchanged
xdut {bits} vss vss vss out vref vlogic vss gouldr_dac8
vref   vref   0 3.3
vlogic vlogic 0 1.8
vss    vss    0 0
{sources}

.control
foreach code {codes}
{alters}
  op
  echo vout $code = $&v(out)
end
.endc
.end
"""

CODES = (0, 1, 15, 16, 127, 128, 255)


@pytest.fixture(scope="module")
def standard():
    return netlist.standard_cells()


@pytest.fixture(scope="module", params=[(4, 4), (2, 4), (1, 2)], ids=lambda shape: f"{shape[0]}+{shape[1]}")
def built(request, standard):
    design = sizing.size_block(*request.param)
    cells = netlist.parse(netlist.spice(block.block_cells(design, standard)))
    return design, cells


def instances(cell, model):
    return {name: device for name, device in cell["devices"].items() if device[0] == model}


def pins(device, standard):
    return dict(zip(standard[device[0]], device[1]))


# ============================================================================
# Decoder evaluation
# ============================================================================

def evaluate(cell, standard, inputs):
    """Logic level of every net of a cell of kit gates, for inputs {net: 0 or 1}."""
    gates = []
    for name, device in cell["devices"].items():
        if device[0] not in LOGIC:
            raise ValueError(f"{name}: no logic model for {device[0]}")
        connection = pins(device, standard)
        output = [pin for pin in OUTPUTS if pin in connection]
        if len(output) != 1:
            raise ValueError(f"{name}: {device[0]} has no single output")
        gates.append((device[0], connection, output[0]))

    levels = dict(inputs)
    pending = gates
    while pending:
        waiting = []
        for model, connection, output in pending:
            needed = {pin: net for pin, net in connection.items() if pin not in SUPPLIES and pin != output}
            if all(net in levels for net in needed.values()):
                levels[connection[output]] = LOGIC[model]({pin: levels[net] for pin, net in needed.items()})
            else:
                waiting.append((model, connection, output))
        if len(waiting) == len(pending):
            raise ValueError(f"{len(waiting)} gates have an undriven input")
        pending = waiting
    return levels


def depths(cell, standard):
    """Fewest and most gates between the cell's inputs and every net, as {net: (least, most)}."""
    driver = {}
    for device in cell["devices"].values():
        connection = pins(device, standard)
        output = next(pin for pin in OUTPUTS if pin in connection)
        driver[connection[output]] = [net for pin, net in connection.items()
                                      if pin not in SUPPLIES and pin != output]

    found = {}

    def walk(net):
        if net not in found:
            sources = [walk(source) for source in driver.get(net, [])]
            found[net] = ((0, 0) if not sources else
                          (1 + min(low for low, _ in sources), 1 + max(high for _, high in sources)))
        return found[net]

    for net in list(driver):
        walk(net)
    return found


def thermometer_misses(decoder, standard, nb, nu):
    """(code, output) pairs where the decoder differs from the thermometer code."""
    misses = []
    for code in range(2 ** (nb + nu)):
        inputs = {f"b{bit}": (code >> bit) & 1 for bit in range(nb + nu)}
        levels = evaluate(decoder, standard, inputs)
        expected = {f"t{level}": int(code >> nb >= level) for level in range(1, 2 ** nu)}
        expected.update({f"q{bit}": inputs[f"b{bit}"] for bit in range(nb)})
        misses += [(code, net) for net, level in expected.items() if levels[net] != level]
    return misses


def test_decoder_gives_the_thermometer_code(built, standard):
    design, cells = built
    assert thermometer_misses(cells[f"{design.name}_decoder"], standard, design.nb, design.nu) == []


def test_a_miswired_decoder_is_seen(standard):
    cells = netlist.parse(netlist.spice(block.decoder_cell("decoder", 2, 4, standard)))
    devices = cells["decoder"]["devices"]
    t2 = next(name for name, device in devices.items() if device[1][-1] == "t2")
    t3 = next(name for name, device in devices.items() if device[1][-1] == "t3")
    devices[t2], devices[t3] = ((devices[t2][0], devices[t2][1][:-1] + ("t3",), {}),
                                (devices[t3][0], devices[t3][1][:-1] + ("t2",), {}))
    misses = thermometer_misses(cells["decoder"], standard, 2, 4)
    assert {net for _code, net in misses} == {"t2", "t3"}


def test_every_decoder_output_is_equally_deep(built, standard):
    design, cells = built
    found = depths(cells[f"{design.name}_decoder"], standard)
    outputs = [f"t{level}" for level in range(1, design.unary + 1)] + [f"q{bit}" for bit in range(design.nb)]
    assert {found[output] for output in outputs} == {found["t1"]}
    assert found["t1"][0] == found["t1"][1] >= 1


def test_depth_sees_a_short_and_a_mixed_path(standard):
    text = """.subckt uneven a b y z vlogic vss
xg1 a vss vss vlogic vlogic w sky130_fd_sc_hd__buf_1
xg2 w vss vss vlogic vlogic y sky130_fd_sc_hd__buf_1
xg3 b w vss vss vlogic vlogic z sky130_fd_sc_hd__or2_1
.ends
"""
    found = depths(netlist.parse(text)["uneven"], standard)
    assert found["y"] == (2, 2)
    assert found["z"] == (1, 2)
    assert found["w"] == (1, 1)


def test_t8_is_b7_through_buffers(standard):
    cells = netlist.parse(netlist.spice(block.block_cells(sizing.size_block(4, 4), standard)))
    decoder = cells["gouldr_dac8_decoder"]
    for code in range(256):
        inputs = {f"b{bit}": (code >> bit) & 1 for bit in range(8)}
        assert evaluate(decoder, standard, inputs)["t8"] == inputs["b7"]


def test_evaluator_refuses_a_gate_it_does_not_know(standard):
    cell = {"ports": ["a", "y"], "devices": {
        "g1": ("sky130_fd_sc_hd__xor2_1", ("a", "a", "vss", "vss", "vlogic", "vlogic", "y"), {})}}
    with pytest.raises(ValueError):
        evaluate(cell, standard, {"a": 1})


# ============================================================================
# Structure
# ============================================================================

def test_ports_in_order(built):
    design, cells = built
    bits = [f"b{bit}" for bit in range(design.nb + design.nu)]
    trims = [f"trim{bit}" for bit in range(design.trim.bits)]
    assert cells[design.name]["ports"] == bits + trims + ["out", "vref", "vlogic", "vss"]
    assert list(cells)[-1] == design.name


def test_counts_of_units_shifters_links_and_dummies(built):
    design, cells = built
    top = cells[design.name]
    unit = design.unit
    stripes_per_r = unit.series * unit.parallel
    by_prefix = lambda prefix: [name for name in top["devices"] if name.startswith(prefix)]

    assert len(instances(top, "gouldr_unit")) == design.nb + design.unary + 2
    assert len(instances(top, block.SHIFTER_NAME)) == design.nb + design.unary + design.trim.bits
    assert len(by_prefix("link")) == (design.nb + 1) * stripes_per_r
    assert len(by_prefix("dummy")) == 2
    assert len(instances(top, f"{design.name}_decoder")) == 1
    assert len(instances(top, block.TRIM_NAME)) == 1
    assert len(top["devices"]) == (1 + 2 * (design.nb + design.unary) + 2 + (design.nb + 1) * stripes_per_r + 2
                                   + design.trim.bits + 1)


def test_termination_pair_is_always_on(built):
    design, cells = built
    top = cells[design.name]["devices"]
    assert top["unit_up"][1] == ("vss", "term", "vref", "vss")
    assert top["unit_down"][1] == ("vref", "term", "vref", "vss")


def test_a_bit_at_one_drives_its_unit_low():
    cell = netlist.parse(netlist.spice(block.shifter_cell(sizing.SHIFTER, netlist.standard_cells())))
    devices = cell[block.SHIFTER_NAME]["devices"]

    # in pulls x low, so the latch lifts xb and the driver pulls out low
    assert devices["mdt"][1] == ("x", "in", "vss", "vss")
    assert devices["mon"][1] == ("out", "xb", "vss", "vss")
    assert devices["mop"][1] == ("out", "xb", "vref", "vref")


def test_trim_branches_are_binary(built):
    design, cells = built
    trim = design.trim
    devices = cells[block.TRIM_NAME]["devices"]
    stripes = lambda prefix: [device for name, device in devices.items() if name.startswith(prefix)]

    assert len(stripes("rf")) == trim.fixed
    assert all(device[1][:2] == ("core", "out") for device in stripes("rf"))
    for bit in range(trim.bits):
        branch = stripes(f"rb{bit}")
        assert len(branch) == trim.multiple * 2 ** bit
        assert all(device[1][:2] == ("core", f"m{bit}") for device in branch)
        assert devices[f"mtn{bit}"][2]["m"] == 2 ** bit * trim.nmos.fingers
        assert devices[f"mtp{bit}"][2]["m"] == 2 ** bit * trim.pmos.fingers


def test_a_trim_input_at_one_turns_its_gate_on(built):
    design, cells = built
    top = cells[design.name]["devices"]
    devices = cells[block.TRIM_NAME]["devices"]
    for bit in range(design.trim.bits):
        # the shifter pulls its output low for a high input
        assert top[f"shift_trim{bit}"][1][:2] == (f"trim{bit}", f"gtrim{bit}")
        assert devices[f"mtp{bit}"][1] == (f"m{bit}", f"g{bit}", "out", "vref")
        assert devices[f"min{bit}"][1] == (f"h{bit}", f"g{bit}", "vss", "vss")
        assert devices[f"mip{bit}"][1] == (f"h{bit}", f"g{bit}", "vref", "vref")
        assert devices[f"mtn{bit}"][1] == (f"m{bit}", f"h{bit}", "out", "vss")
    assert top["trim"][1] == ("core", "out") + tuple(f"gtrim{bit}" for bit in range(design.trim.bits)) + ("vref", "vss")


def test_dummies_sit_on_vss(built):
    design, cells = built
    dummies = [device for name, device in cells[design.name]["devices"].items() if name.startswith("dummy")]
    assert dummies and all(device[1] == ("vss", "vss", "vss") for device in dummies)


def steps_to(cell, target):
    """Stripes between each node and target, over the resistors of a cell."""
    links = {}
    for device in cell["devices"].values():
        if "res_xhigh_po" in device[0] and device[1][0] != device[1][1]:
            first, second = device[1][:2]
            links.setdefault(first, []).append(second)
            links.setdefault(second, []).append(first)
    distance, queue = {target: 0}, deque([target])
    while queue:
        node = queue.popleft()
        for neighbour in links.get(node, []):
            if neighbour not in distance:
                distance[neighbour] = distance[node] + 1
                queue.append(neighbour)
    return distance


def test_every_stripe_has_r1_toward_out(built):
    design, cells = built
    checked = 0
    # The network ends at core, and the trim joins core to out.
    targets = {**{unit.name: "out" for unit in design.units}, design.name: "core"}
    for name, target in targets.items():
        cell = cells[name]
        distance = steps_to(cell, target)
        for device_name, device in cell["devices"].items():
            if "res_xhigh_po" in device[0] and not device_name.startswith("dummy"):
                first, second = device[1][:2]
                assert distance[second] < distance[first], (name, device_name)
                checked += 1
    assert checked >= 2 + design.nb + 1

    trim = cells[block.TRIM_NAME]["devices"]
    ends = [device[1][1] for device in trim.values() if "res_xhigh_po" in device[0]]
    assert ends and all(end == "out" or end.startswith("m") for end in ends)


def test_stripe_arrays_keep_r1_toward_out():
    design = sizing.size_block(4, 4)
    unit = dataclasses.replace(design.unit, series=2, parallel=3)
    arrayed = dataclasses.replace(design, units=(unit,) * len(design.units))
    cells = netlist.parse(netlist.spice(block.block_cells(arrayed)))

    halves = cells["gouldr_unit"]["devices"]
    assert len([name for name in halves if name.startswith("ra_")]) == 6
    assert halves["ra_0_2"][1] == ("sw", "ra_1", "vss")
    assert halves["ra_1_0"][1] == ("ra_1", "mid", "vss")
    assert halves["rb_1_1"][1] == ("rb_1", "out", "vss")

    top = cells[design.name]["devices"]
    assert len([name for name in top if name.startswith("link")]) == 6 * (design.nb + 1)
    distance = steps_to(cells[design.name], "core")
    for name, device in top.items():
        if name.startswith("link"):
            assert distance[device[1][1]] < distance[device[1][0]], name


def test_one_path_can_have_its_own_unit():
    design = sizing.size_block(4, 4)
    shrunk = dataclasses.replace(design.unit, name="gouldr_unit_t8",
                                 nmos=Switch(1, round(design.unit.nmos.width_um / 10, 3)))
    units = list(design.units)
    units[design.nb + 7] = shrunk
    cells = netlist.parse(netlist.spice(block.block_cells(dataclasses.replace(design, units=tuple(units)))))

    assert [name for name in cells if name.startswith("gouldr_unit")] == ["gouldr_unit", "gouldr_unit_t8"]
    assert cells["gouldr_dac8"]["devices"]["unit_t8"][0] == "gouldr_unit_t8"
    assert len(instances(cells["gouldr_dac8"], "gouldr_unit")) == design.nb + design.unary + 1
    fingers = [device for name, device in cells["gouldr_unit_t8"]["devices"].items() if name.startswith("mn")]
    assert len(fingers) == 1 and fingers[0][2]["w"] >= 0.42


def test_two_units_of_one_name_are_refused():
    design = sizing.size_block(2, 4)
    other = dataclasses.replace(design.unit, stripe_length_um=design.unit.stripe_length_um * 0.8)
    with pytest.raises(ValueError):
        block.block_cells(dataclasses.replace(design, units=(other,) + design.units[1:]))


def test_a_wrong_number_of_units_is_refused():
    design = sizing.size_block(2, 4)
    with pytest.raises(ValueError):
        block.block_cells(dataclasses.replace(design, units=design.units[:-1]))


def test_no_ideal_element_in_the_block(built, standard):
    design, cells = built
    for cell_name, cell in cells.items():
        for name, device in cell["devices"].items():
            assert device[0] in cells or device[0] in standard or netlist.PRIMITIVE.match(device[0]), \
                (cell_name, name)
    netlist.check_references(cells, standard)


# ============================================================================
# Kit cells by reference
# ============================================================================

def test_kit_cells_follow_the_kit_pin_order(standard):
    text = netlist.logic_spice_path().read_text()
    for model in LOGIC:
        line = re.search(rf"^\.subckt {model} (.*)$", text, re.MULTILINE)
        assert line and tuple(line.group(1).split()) == standard[model]


def test_an_unknown_kit_cell_is_refused(standard):
    with pytest.raises(ValueError):
        netlist.instance("g1", "sky130_fd_sc_hd__nokit_1", {"A": "a"}, standard)


def test_a_missing_pin_is_refused(standard):
    with pytest.raises(ValueError):
        netlist.instance("g1", "sky130_fd_sc_hd__buf_1",
                         {"A": "a", "X": "y", "VPWR": "vlogic", "VPB": "vlogic", "VGND": "vss"}, standard)


def test_an_extra_pin_is_refused(standard):
    with pytest.raises(ValueError):
        netlist.instance("g1", "sky130_fd_sc_hd__buf_1",
                         {"A": "a", "B": "b", "X": "y", "VPWR": "vlogic", "VPB": "vlogic",
                          "VGND": "vss", "VNB": "vss"}, standard)


def test_a_library_without_the_gates_is_refused(standard):
    library = {name: ports for name, ports in standard.items() if not name.endswith("__a21o_4")}
    with pytest.raises(ValueError):
        block.decoder_cell("decoder", 4, 4, library)


@pytest.mark.parametrize("line", [
    "xg1 a vss vss vlogic vlogic y sky130_fd_sc_hd__nokit_1",
    "xg1 a vss vss vlogic y sky130_fd_sc_hd__buf_1",
    "xu1 a b gouldr_nokit",
    "xm1 d g s sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5",
])
def test_garbled_instances_are_refused(line, standard):
    cells = netlist.parse(f".subckt top a y vlogic vss\n{line}\n.ends\n")
    with pytest.raises(ValueError):
        netlist.check_references(cells, standard)


def test_a_missing_kit_is_refused(tmp_path):
    with pytest.raises(RuntimeError):
        netlist.standard_cells(str(tmp_path), "nokit")


# ============================================================================
# Operating points in ngspice
# ============================================================================

def test_dac8_output_follows_the_code_at_tt(tmp_path, standard):
    root = Path(os.environ["PDK_ROOT"]) / os.environ.get("PDK", "sky130A")
    design = sizing.size_block(4, 4)
    (tmp_path / "block.spice").write_text(netlist.spice(block.block_cells(design, standard)))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")

    bits = [f"b{bit}" for bit in range(8)]
    alters = []
    for bit in range(8):
        alters += [f"  let level = 1.8 * (floor($code / {2 ** bit}) - 2 * floor($code / {2 ** (bit + 1)}))",
                   f"  alter vb{bit} dc = $&level"]
    models = library_section(root / "libs.tech" / "combined" / "sky130.lib.spice", "tt")
    deck = RUN_DECK.format(models="\n".join(models),
                           cells=netlist.logic_spice_path(), bits=" ".join(bits),
                           sources="\n".join(f"vb{bit} b{bit} 0 0" for bit in range(8)),
                           codes=" ".join(map(str, CODES)), alters="\n".join(alters))
    (tmp_path / "codes.sp").write_text(deck)

    run = subprocess.run(["ngspice", "-b", "codes.sp"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=600)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    found = {int(code): float(value) for code, value in re.findall(r"^vout (\d+) = (\S+)$", run.stdout, re.M)}
    assert sorted(found) == sorted(CODES), run.stdout[-2000:]

    lsb = 3.3 / 256
    for code in CODES:
        assert found[code] == pytest.approx(lsb * (code + 0.5), abs=lsb), code
    assert all(found[low] < found[high] for low, high in zip(CODES, CODES[1:]))
