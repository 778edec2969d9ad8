# ----------------------------------------------------------------------------
# test_bench_decks.py : committed decks against their generator
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from gouldr import bench
from gouldr.bench.common import VARIANTS, sweep_codes

ROOT = Path(__file__).resolve().parents[1]
DECKS = bench.decks()


@pytest.mark.parametrize("path", sorted(DECKS))
def test_committed_deck_is_the_generated_one(path):
    committed = ROOT / "benches" / path
    assert committed.is_file(), f"benches/{path} is missing; run make benches"
    assert committed.read_text() == DECKS[path], f"benches/{path} differs from make benches"


@pytest.mark.parametrize("variant", VARIANTS, ids=lambda variant: variant.name)
def test_sweep_order_flips_one_shifter_per_step(variant):
    codes = sweep_codes(variant)
    assert sorted(codes) == list(range(variant.codes))
    mask = 2 ** variant.nb - 1
    for before, after in zip(codes, codes[1:]):
        lower = bin((before ^ after) & mask).count("1")
        upper = abs((after >> variant.nb) - (before >> variant.nb))
        # one LSB path or one thermometer path changes
        assert (lower, upper) in ((1, 0), (0, 1)), (before, after)


# ============================================================================
# Net names
# ============================================================================
# The benches put a 1 TOhm shunt on every node, which would hold a misspelled
# net quietly at 0 V, so every net of a deck must meet at least two elements
# or expressions.

def element_nets(line):
    words = line.split()
    name = words[0].lower()
    if name.startswith("x"):
        nets = [word for word in words[1:-1] if "=" not in word]
    elif name[0] in "vbrcie":
        nets = words[1:3]
    else:
        raise ValueError(f"no rule for element {words[0]}")
    return nets


def net_uses(text):
    circuit = text.split(".control")[0]
    uses = {}
    for line in circuit.splitlines()[1:]:
        if not line.strip() or line.startswith(("*", ".")):
            continue
        for net in element_nets(line):
            uses[net] = uses.get(net, 0) + 1
        for net in re.findall(r"v\((\w+)\)", line.split("=", 1)[-1] if line.startswith("b") else ""):
            uses[net] = uses.get(net, 0) + 1
    control = text.split(".control")[-1]
    for net in re.findall(r"v\((\w+)\)", control):
        uses[net] = uses.get(net, 0) + 1
    return uses


@pytest.mark.parametrize("path", sorted(DECKS))
def test_every_net_meets_two_elements(path):
    uses = net_uses(DECKS[path])
    lonely = sorted(net for net, count in uses.items() if net != "0" and count < 2)
    assert not lonely, f"benches/{path}: nets used once: {lonely}"


def test_a_misspelled_net_is_found():
    text = DECKS["dac8/static.sp"].replace("xbuf3 a3 vss vss vlogic vlogic b3", "xbuf3 a3 vss vss vlogic vlogic b9")
    uses = net_uses(text)
    assert uses["b9"] == 1 and uses["b3"] == 1
