# ----------------------------------------------------------------------------
# test_characterise.py : switch runs against the hand figures
# ----------------------------------------------------------------------------

import stat

import pytest

from gouldr import characterise, sizing
from gouldr.characterise import CharacteriseError

GOOD_LOG = "Doing analysis at TEMP = 27.000000\nron_n = -4.7222E-05\nron_p = 1.47192E-05\n"

# one worker, so the runs at every corner are made once
pytestmark = pytest.mark.xdist_group("characterise")


@pytest.fixture(scope="module")
def figures():
    return characterise.characterise()


def fake_ngspice(tmp_path, body):
    path = tmp_path / "fake_ngspice"
    path.write_text("#!/bin/sh\n" + body)
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return str(path)


# ----------------------------------------------------------------------------
# Kit runs
# ----------------------------------------------------------------------------

def test_tt_agrees_with_the_hand_figures(figures):
    assert figures["tt"]["nmos"] == pytest.approx(sizing.RON_N_OHM_UM, rel=0.03)
    assert figures["tt"]["pmos"] == pytest.approx(sizing.RON_P_OHM_UM, rel=0.03)


@pytest.mark.parametrize("device", characterise.DEVICES)
def test_ss_is_slower_and_ff_faster_than_tt(figures, device):
    # less gate drive and more heat at ss, the reverse at ff
    assert figures["ss"][device] > figures["tt"][device] > figures["ff"][device]


def test_cached_figures_equal_a_fresh_run(figures):
    cached = characterise.switch_figures()
    for corner in characterise.CORNERS:
        for device in characterise.DEVICES:
            assert cached[corner][device] == pytest.approx(figures[corner][device], rel=1e-9)


# ----------------------------------------------------------------------------
# Corners and deck
# ----------------------------------------------------------------------------

def test_corners_from_the_limits_file():
    corners = characterise.load_corners()
    assert list(corners) == ["tt", "ss", "ff"]
    assert (corners["tt"].vref, corners["tt"].temp_c, corners["tt"].res) == (3.3, 27.0, "typical")
    assert (corners["ss"].vref, corners["ss"].temp_c, corners["ss"].res) == (3.0, 100.0, "high")
    assert (corners["ff"].vref, corners["ff"].temp_c, corners["ff"].res) == (3.6, -40.0, "low")


def test_deck_sets_the_corner_and_the_full_gate_swing():
    corner = characterise.load_corners()["ss"]
    text = characterise.deck(corner, "/kit/sky130.lib.spice")
    assert ".lib /kit/sky130.lib.spice ss" in text.splitlines()
    assert ".temp 100.0" in text.splitlines()
    assert "vgn gn 0 3.0" in text.splitlines()
    assert "vsp sp 0 3.0" in text.splitlines()
    assert "vdp dp 0 2.99" in text.splitlines()


def test_limits_without_a_corner_are_refused(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 3.3\ntemp = 27\n')
    with pytest.raises(CharacteriseError, match="no corner ss, ff"):
        characterise.load_corners(path)


@pytest.mark.parametrize("text, message", [
    ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = "high"\ntemp = 27\n', "vdd"),
    ('[[corner]\nname = "tt"\n', "limits.toml"),
])
def test_garbled_limits_are_refused(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(CharacteriseError, match=message):
        characterise.load_corners(path)


def test_missing_limits_file(tmp_path):
    with pytest.raises(CharacteriseError, match="not found"):
        characterise.load_corners(tmp_path / "missing.toml")


# ----------------------------------------------------------------------------
# Parser
# ----------------------------------------------------------------------------

def test_parser_by_hand():
    figures = characterise.parse(GOOD_LOG)
    # 10 mV over 47.222 uA through 10 um
    assert figures["nmos"] == pytest.approx(0.01 / 4.7222e-5 * 10)
    assert figures["pmos"] == pytest.approx(0.01 / 1.47192e-5 * 10)


@pytest.mark.parametrize("log, message", [
    ("ron_n = -4.7222E-05\n", "no ron_p"),
    ("ron_p = 1.47192E-05\n", "no ron_n"),
    ("", "no ron_n"),
])
def test_parser_refuses_a_missing_figure(log, message):
    with pytest.raises(CharacteriseError, match=message):
        characterise.parse(log)


@pytest.mark.parametrize("log, message", [
    ("ron_n = -4.72.22E-05\nron_p = 1.4E-05\n", "not a number"),
    ("ron_n = \nron_p = 1.4E-05\n", "not a number"),
    ("ron_n = -4.7E-05\nron_p = nan\n", "not a number"),
    ("ron_n = 0\nron_p = 1.4E-05\n", "no conducting switch"),
    ("ron_n = -4.7E-05\nron_n = -4.7E-05\nron_p = 1.4E-05\n", "2 times"),
])
def test_parser_refuses_a_garbled_figure(log, message):
    with pytest.raises(CharacteriseError, match=message):
        characterise.parse(log)


# ----------------------------------------------------------------------------
# Runs that fail
# ----------------------------------------------------------------------------

def test_a_stand_in_run_is_read_with_one_thread(tmp_path):
    # the stand-in prints figures only where the run folder holds the thread setting
    ngspice = fake_ngspice(tmp_path, 'grep -q "set num_threads=1" .spiceinit || exit 3\n'
                                     'echo "ron_n = -1e-05"\necho "ron_p = 2e-06"\n')
    figures = characterise.characterise(ngspice=ngspice)
    for corner in characterise.CORNERS:
        assert figures[corner]["nmos"] == pytest.approx(10000.0)
        assert figures[corner]["pmos"] == pytest.approx(50000.0)


def test_missing_ngspice_path(tmp_path):
    with pytest.raises(CharacteriseError, match="cannot start"):
        characterise.characterise(ngspice=str(tmp_path / "ngspice"))


def test_ngspice_not_on_path(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CharacteriseError, match="ngspice is not on PATH"):
        characterise.characterise()


def test_non_zero_exit(tmp_path):
    ngspice = fake_ngspice(tmp_path, 'echo "ron_n = -1e-05"\necho "ron_p = 2e-06"\nexit 1\n')
    with pytest.raises(CharacteriseError, match="exited with 1"):
        characterise.characterise(ngspice=ngspice)


def test_error_line(tmp_path):
    ngspice = fake_ngspice(tmp_path, 'echo "ron_n = -1e-05"\necho "ron_p = 2e-06"\n'
                                     'echo "Error: unknown subckt" >&2\n')
    with pytest.raises(CharacteriseError, match="unknown subckt"):
        characterise.characterise(ngspice=ngspice)


def test_garbled_figure_names_the_corner(tmp_path):
    ngspice = fake_ngspice(tmp_path, 'echo "ron_n = -1e-05"\necho "ron_p = x"\n')
    with pytest.raises(CharacteriseError, match="corner tt: ron_p"):
        characterise.characterise(ngspice=ngspice)


def test_garbled_cache_is_not_read(tmp_path):
    path = tmp_path / "cache.json"
    path.write_text('{"tt": {"nmos": 1}}')
    assert characterise._read_cache(path) is None
    good = {corner: {"nmos": 1.0, "pmos": 2.0} for corner in characterise.CORNERS}
    path.write_text(str(good).replace("'", '"'))
    assert characterise._read_cache(path) == good
