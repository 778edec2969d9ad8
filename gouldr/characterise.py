# ----------------------------------------------------------------------------
# characterise.py : switch on-resistance runs at every corner
# ----------------------------------------------------------------------------

import functools
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .kit import NUMBER

ROOT   = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "dac8.limits.toml"
CACHE  = ROOT / "build" / "characterise"

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"

WIDTH_UM   = 10.0
LENGTH_UM  = 0.5
DRAIN_V    = 0.01
CORNERS    = ("tt", "ss", "ff")
DEVICES    = ("nmos", "pmos")
TIMEOUT_S  = 300


class CharacteriseError(RuntimeError):
    pass


# ============================================================================
# Corners
# ============================================================================

@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vref:    float
    temp_c:  float
    res:     str = "typical"
    cap:     str = "typical"


def _field(path, entry, key, kind):
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, kind):
        raise CharacteriseError(f"{path}: corner {entry.get('name', '?')!r} has no usable {key}")
    return value


def load_corners(path=LIMITS):
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"{path}: limits file not found")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CharacteriseError(f"{path}: {error}") from None

    found = {}
    for entry in data.get("corner", []):
        name = _field(path, entry, "name", str)
        found[name] = Corner(
            name=name,
            process=_field(path, entry, "process", str),
            vref=float(_field(path, entry, "vdd", (int, float))),
            temp_c=float(_field(path, entry, "temp", (int, float))),
            res=entry.get("res", "typical"),
            cap=entry.get("cap", "typical"),
        )
    missing = [name for name in CORNERS if name not in found]
    if missing:
        raise CharacteriseError(f"{path}: no corner {', '.join(missing)}")
    return {name: found[name] for name in CORNERS}


# ============================================================================
# Deck and parser
# ============================================================================

DECK = """\
* switch on-resistance per width, corner {name}
.lib {lib} {process}
.temp {temp}
vgn gn 0 {vref}
vdn dn 0 {drain}
xn dn gn 0 0 {nfet} w={width} l={length} nf=1 m=1
vgp gp 0 0
vsp sp 0 {vref}
vdp dp 0 {pdrain}
xp dp gp sp sp {pfet} w={width} l={length} nf=1 m=1
.control
op
echo ron_n = $&i(vdn)
echo ron_p = $&i(vdp)
.endc
.end
"""


def model_library(pdk_root=None, pdk=None):
    pdk_root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CharacteriseError("PDK_ROOT is not set and no pdk_root was given")
    pdk = pdk if pdk is not None else os.environ.get("PDK", "sky130A")
    lib = Path(pdk_root) / pdk / "libs.tech" / "combined" / "sky130.lib.spice"
    if not lib.is_file():
        raise CharacteriseError(f"{lib}: model library not found")
    return lib


def deck(corner, lib, width_um=WIDTH_UM, drain_v=DRAIN_V):
    return DECK.format(name=corner.name, lib=lib, process=corner.process, temp=corner.temp_c,
                       vref=corner.vref, drain=drain_v, pdrain=round(corner.vref - drain_v, 9),
                       nfet=NFET, pfet=PFET, width=width_um, length=LENGTH_UM)


def parse(log, width_um=WIDTH_UM, drain_v=DRAIN_V):
    """Ro * W in Ohm um for each device, from the printed drain currents."""
    figures = {}
    for device, name in (("nmos", "ron_n"), ("pmos", "ron_p")):
        lines = re.findall(rf"^\s*{name}\s*=(.*)$", log, re.MULTILINE)
        if not lines:
            raise CharacteriseError(f"ngspice printed no {name} figure")
        if len(lines) > 1:
            raise CharacteriseError(f"ngspice printed {name} {len(lines)} times")
        text = lines[0].strip()
        if not re.fullmatch(NUMBER, text):
            raise CharacteriseError(f"{name} = {text!r} is not a number")
        current = abs(float(text))
        if not math.isfinite(current) or current == 0:
            raise CharacteriseError(f"{name} = {text!r} is no conducting switch")
        figures[device] = drain_v / current * width_um
    return figures


# ============================================================================
# Runs
# ============================================================================

def _start(text, ngspice):
    folder = tempfile.TemporaryDirectory(prefix="gouldr_switch_")
    Path(folder.name, ".spiceinit").write_text("set num_threads=1\n")
    Path(folder.name, "switch.sp").write_text(text)
    try:
        process = subprocess.Popen([ngspice, "-b", "switch.sp"], cwd=folder.name,
                                   stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    except OSError as error:
        folder.cleanup()
        raise CharacteriseError(f"cannot start {ngspice}: {error}") from None
    return folder, process


def _finish(name, folder, process):
    try:
        stdout, stderr = process.communicate(timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        process.kill()
        process.communicate()
        raise CharacteriseError(f"ngspice run at {name} did not end within {TIMEOUT_S} s") from None
    finally:
        folder.cleanup()
    log = stdout + stderr
    if process.returncode != 0:
        raise CharacteriseError(f"ngspice exited with {process.returncode} at {name}:\n{log[-2000:]}")
    error = re.search(r"^.*\berror\b.*$", log, re.IGNORECASE | re.MULTILINE)
    if error:
        raise CharacteriseError(f"ngspice reported an error at {name}: {error.group(0).strip()}")
    return stdout


def run(decks, ngspice="ngspice"):
    """Printed output of each deck, {name: text}, one single-thread ngspice each."""
    if os.sep not in ngspice and shutil.which(ngspice) is None:
        raise CharacteriseError(f"{ngspice} is not on PATH")

    # The three runs go side by side, because each spends its time reading
    # the model library.
    started = {}
    try:
        for name, text in decks.items():
            started[name] = _start(text, ngspice)
    except CharacteriseError:
        for folder, process in started.values():
            process.kill()
            process.communicate()
            folder.cleanup()
        raise
    outputs, failure = {}, None
    for name, (folder, process) in started.items():
        try:
            outputs[name] = _finish(name, folder, process)
        except CharacteriseError as error:
            failure = failure or error
    if failure:
        raise failure
    return outputs


def characterise(corners=None, lib=None, ngspice="ngspice", width_um=WIDTH_UM):
    """Ro * W in Ohm um, {corner: {"nmos": ..., "pmos": ...}}."""
    corners = corners or load_corners()
    lib = lib or model_library()
    decks = {name: deck(corner, lib, width_um) for name, corner in corners.items()}
    outputs = run(decks, ngspice)
    figures = {}
    for name, text in outputs.items():
        try:
            figures[name] = parse(text, width_um)
        except CharacteriseError as error:
            raise CharacteriseError(f"corner {name}: {error}") from None
    return figures


# ============================================================================
# Cache
# ============================================================================
# Results are kept in build/ under a key of the deck texts, the ngspice
# version and the size and time of every model file, so a change to any of
# them runs the decks again.

def cache_key(decks, lib, ngspice):
    digest = hashlib.sha256()
    for name in sorted(decks):
        digest.update(f"{name}\n{decks[name]}".encode())
    for path in sorted(Path(lib).parent.rglob("*.spice")):
        stat = path.stat()
        digest.update(f"{path} {stat.st_size} {stat.st_mtime_ns}\n".encode())
    try:
        version = subprocess.run([ngspice, "-v"], capture_output=True, text=True, timeout=60).stdout
    except (OSError, subprocess.TimeoutExpired):
        version = ""
    digest.update(version.encode())
    return digest.hexdigest()


def _read_cache(path):
    try:
        data = json.loads(path.read_text())
        return {name: {device: float(data[name][device]) for device in DEVICES}
                for name in CORNERS}
    except (OSError, ValueError, KeyError, TypeError):
        return None


def switch_figures(limits=LIMITS, pdk_root=None, pdk=None, ngspice="ngspice", width_um=WIDTH_UM):
    """Ro * W of characterise(), from build/ where the same runs were made before."""
    figures = _switch_figures(str(limits), pdk_root, pdk, ngspice, float(width_um))
    return {name: dict(devices) for name, devices in figures}


@functools.lru_cache(maxsize=16)
def _switch_figures(limits, pdk_root, pdk, ngspice, width_um):
    corners = load_corners(limits)
    lib = model_library(pdk_root, pdk)
    if os.sep not in ngspice and shutil.which(ngspice) is None:
        raise CharacteriseError(f"{ngspice} is not on PATH")
    decks = {name: deck(corner, lib, width_um) for name, corner in corners.items()}
    path = CACHE / f"{cache_key(decks, lib, ngspice)}.json"
    cached = _read_cache(path) if path.is_file() else None
    if cached is None:
        cached = characterise(corners, lib, ngspice, width_um)
        try:
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(cached, indent=1) + "\n")
        except OSError:
            pass
    return tuple((name, tuple(cached[name].items())) for name in CORNERS)
