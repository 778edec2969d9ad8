# ----------------------------------------------------------------------------
# test_deck_guards.py : guard lines of the bench decks in ngspice
# ----------------------------------------------------------------------------

import subprocess

import pytest

from gouldr.bench.common import require

DECK = """\
* guard lines
v1 a 0 1
r1 a 0 1k
.control
dc v1 0 1 0.5
let lsb = 0.0129
let low = 0.0064
{lines}
echo figure = 1
.endc
.end
"""


def run(tmp_path, lines):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nunset ngbehavior\n")
    (tmp_path / "guard.sp").write_text(DECK.format(lines="\n".join(lines)))
    result = subprocess.run(["ngspice", "-b", "guard.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=60)
    return result.stdout + result.stderr


def test_an_if_line_holding_v_loses_its_spaces(tmp_path):
    # the reason every guard goes through a flag
    log = run(tmp_path, ["if (low lt -lsb) or (v(a)[2] gt 0.5)", "  echo fired", "end"])
    assert "fired" not in log
    assert "lowlt" in log


@pytest.mark.parametrize("condition, voided", [
    ("(low lt -lsb) or (v(a)[2] gt 0.5)", True),
    ("(low lt -lsb) or (v(a)[2] gt 1.5)", False),
    ("(low lt -lsb) or (v(missing)[2] gt 1.5)", True),
])
def test_require_voids_unless_its_condition_holds(tmp_path, condition, voided):
    # require() voids when its condition is false or cannot be evaluated
    log = run(tmp_path, require("test", f"not ({condition})", "outside"))
    assert ("Error: test: outside" in log) == voided
    assert ("figure = 1" in log) != voided
