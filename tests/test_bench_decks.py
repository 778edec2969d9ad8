# ----------------------------------------------------------------------------
# test_bench_decks.py : committed decks against their generator
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from gouldr import bench
from gouldr.bench.common import VARIANTS, every_code, sweep_codes

ROOT = Path(__file__).resolve().parents[1]
DECKS = bench.decks()


@pytest.mark.parametrize("path", sorted(DECKS))
def test_committed_deck_is_the_generated_one(path):
    committed = ROOT / "benches" / path
    assert committed.is_file(), f"benches/{path} is missing; run make benches"
    assert committed.read_text() == DECKS[path], f"benches/{path} differs from make benches"


@pytest.mark.parametrize("variant, count", [(VARIANTS[0], 46), (VARIANTS[1], 34)],
                         ids=lambda value: getattr(value, "name", str(value)))
def test_sweep_measures_the_subset(variant, count):
    codes = sweep_codes(variant)
    size = 2 ** variant.nb
    subset = set(range(size)) | {level * size + end for level in range(2 ** variant.nu) for end in (0, size - 1)}
    assert len(codes) == count == len(set(codes))
    assert set(codes) == subset
    assert codes[0] == 0


@pytest.mark.parametrize("variant", VARIANTS, ids=lambda variant: variant.name)
def test_sweep_order_flips_few_shifters_per_step(variant):
    codes = sweep_codes(variant)
    mask = 2 ** variant.nb - 1
    steps = []
    for before, after in zip(codes, codes[1:]):
        lower = bin((before ^ after) & mask).count("1")
        upper = abs((after >> variant.nb) - (before >> variant.nb))
        steps.append((lower, upper))
    size = 2 ** variant.nb
    # one binary bit at level 0, one bit and one level into level 1, then a
    # level or every binary bit
    assert steps[:size - 1] == [(1, 0)] * (size - 1)
    assert steps[size - 1] == (1, 1)
    assert set(steps[size:]) == {(0, 1), (variant.nb, 0)}


@pytest.mark.parametrize("variant", VARIANTS, ids=lambda variant: variant.name)
def test_every_code_order_flips_one_shifter_per_step(variant):
    codes = every_code(variant)
    mask = 2 ** variant.nb - 1
    assert sorted(codes) == list(range(variant.codes)) and codes[0] == 0
    for before, after in zip(codes, codes[1:]):
        lower = bin((before ^ after) & mask).count("1")
        upper = abs((after >> variant.nb) - (before >> variant.nb))
        assert (lower, upper) in {(1, 0), (0, 1)}, (before, after)


def table(text, source, node):
    found = re.search(rf"^{source}\s+{node}\s+0 v = pwl\(v\(index\), (.*)\)$", text, re.M)
    values = [int(value) for value in found.group(1).split(", ")]
    assert values[0::2] == list(range(len(values) // 2))
    return values[1::2]


@pytest.mark.parametrize("variant", VARIANTS, ids=lambda variant: variant.name)
def test_code_tables_are_the_sweep_orders(variant):
    static = DECKS[f"{variant.name}/static.sp"]
    assert table(static, "bevery", "every") == every_code(variant)
    assert table(static, "bmeasured", "measured") == sweep_codes(variant)
    assert re.search(r"^bword\s+word\s+0 v = \{MC_MM_SWITCH\} > 0.5 \? v\(measured\) : v\(every\)$", static, re.M)
    assert table(DECKS[f"{variant.name}/rout.sp"], "bword", "word") == sweep_codes(variant)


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
