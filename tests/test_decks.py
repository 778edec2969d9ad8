# ----------------------------------------------------------------------------
# test_decks.py : kit section that the deck runs read
# ----------------------------------------------------------------------------

import pytest

import decks
from decks import DeckError, extreme_corner, figure, kit_library, library_section, run_deck

LIBRARY = """\
* two corners
.lib tt
.param corner_factor=1
.include models/fet_tt.spice
.endl tt

.lib ss
.param corner_factor=2
.include models/fet_ss.spice
.endl ss
"""

# a switch of each kind, a stripe and a gate of the standard cells
KIT_DECK = """\
* kit devices
.temp 100
vdd vdd 0 3.0
vlogic vlogic 0 1.8
vin in 0 0.4
xn dn vdd 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 nf=1 m=1
vdn dn 0 0.01
xp dp 0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 nf=1 m=1
vdp dp 0 2.99
xr vdd r 0 sky130_fd_pr__res_xhigh_po_5p73 l=16
vr r 0 0
xg in 0 0 vlogic vlogic y sky130_fd_sc_hd__inv_2
.control
op
echo i_n = $&i(vdn)
echo i_p = $&i(vdp)
echo i_r = $&i(vr)
echo v_y = $&v(y)
.endc
.end
"""


def write_library(folder, text=LIBRARY):
    (folder / "models").mkdir()
    for name in ("fet_tt.spice", "fet_ss.spice"):
        (folder / "models" / name).write_text("* models\n")
    lib = folder / "kit.lib.spice"
    lib.write_text(text)
    return lib


def test_one_section_with_its_files_named_in_full(tmp_path):
    lib = write_library(tmp_path)
    assert library_section(lib, "ss") == [".param corner_factor=2", f".include {tmp_path}/models/fet_ss.spice"]
    assert library_section(lib, "tt") == [".param corner_factor=1", f".include {tmp_path}/models/fet_tt.spice"]


@pytest.mark.parametrize("section, text", [
    ("sf", LIBRARY),
    ("ss", LIBRARY.replace(".endl ss\n", "")),
    ("tt", LIBRARY.replace(".endl tt\n", "")),
    ("tt", LIBRARY.replace("fet_tt", "fet_ff")),
    ("tt", LIBRARY.replace(".include models/fet_tt.spice", ".include")),
    ("tt", LIBRARY.replace(".include models/fet_tt.spice", ".lib models/fet_tt.spice tt")),
], ids=["no section", "no end", "runs into the next", "missing file", "include without a file", "nested lib"])
def test_missing_or_garbled_section_fails(tmp_path, section, text):
    with pytest.raises(DeckError):
        library_section(write_library(tmp_path, text), section)


def test_written_section_gives_the_figures_of_the_kit_library(tmp_path, monkeypatch):
    deck = tmp_path / "kit.sp"
    deck.write_text(KIT_DECK)
    (tmp_path / "section").mkdir()
    (tmp_path / "library").mkdir()
    written = run_deck(deck, [], tmp_path / "section", {}, corner="ss")

    lib, cells = kit_library()
    monkeypatch.setattr(decks, "kit_lines", lambda corner: [f".lib {lib} {corner}", f".include {cells}"])
    read = run_deck(deck, [], tmp_path / "library", {}, corner="ss")

    assert f".lib {lib} ss" in (tmp_path / "library" / "deck.sp").read_text()
    assert ".lib " not in (tmp_path / "section" / "deck.sp").read_text()
    for name in ("i_n", "i_p", "i_r", "v_y"):
        assert figure(written, name) == figure(read, name), name
    assert written == read


def test_extreme_corner_moves_only_resistors_and_capacitors(tmp_path):
    lib, _cells = kit_library()
    kit = library_section(lib, "ss")
    moved = extreme_corner(tmp_path, "ss", "high", 100).read_text().splitlines()

    changed = [(old, new) for old, new in zip(kit, moved) if old != new]
    assert [new.rsplit("/", 1)[1] for _old, new in changed] == [
        "parameters_res_high.spice", "parameters_cap_high.spice",
        "res_high__cap_high.spice", "res_high__cap_high__lin.spice"]
    assert moved[len(kit)] == ".temp 100"


@pytest.mark.parametrize("process, rescap", [("ss", "nokit"), ("nokit", "high")])
def test_extreme_corner_of_a_missing_side_fails(tmp_path, process, rescap):
    with pytest.raises(DeckError):
        extreme_corner(tmp_path, process, rescap, 100)
    assert not list(tmp_path.iterdir())
