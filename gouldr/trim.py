# ----------------------------------------------------------------------------
# trim.py : series output trim, gate runs and design search
# ----------------------------------------------------------------------------

import dataclasses
import functools
import json
import math
import re
from dataclasses import dataclass

import numpy as np

from . import characterise, kit
from .characterise import CACHE, CharacteriseError, NFET, PFET
from .design import Switch, TrimDesign, snap
from .kit import NUMBER

BITS            = 3
TARGET_OHM      = 1000.0
WINDOW_OHM      = (900.0, 1100.0)
DEVIATION_OHM   = 50.0
GATE_FARAD      = 0.25e-12

# The stripe model's body resistance turns negative at a voltage that grows
# with the stripe's length (19 V at 2.3 um, 66 V at 9.5 um, 105 V for the
# network's 16 um), and a short stripe puts such a false root within reach
# of a Newton run. The trim is drawn from stripes at least this long.
MIN_LENGTH_UM   = 8.0
GATE_LENGTH_UM  = 0.5
GATE_WIDTH_UM   = 10.0
SWEEP_STEP_V    = 0.05
DRAIN_V         = 0.001
TONE_HZ         = 1e7

# search grid
UNIT_OHMS       = tuple(range(500, 1650, 50))
FIXED_COUNTS    = (1, 2, 3, 4)
NMOS_WIDTHS_UM  = (1.0, 2.0, 3.0, 4.0, 6.0, 8.0)
PMOS_RATIOS     = (2, 3, 4)
FINGER_MAX_UM   = 8.0

# The gates are static, so their inverters are small.
INVERTER_N = Switch(1, 1.0, GATE_LENGTH_UM)
INVERTER_P = Switch(1, 2.0, GATE_LENGTH_UM)


# ============================================================================
# Gate runs
# ============================================================================
# Each device of a conducting transmission gate is swept over the output
# range with 1 mV across it, and its capacitance to ground is read at
# mid-rail with source and drain tied, both per um of width.

GATE_DECK = """\
* trim gate conductance and capacitance, corner {name}
.lib {lib} {process}
.temp {temp}
vg   g   0 {vref}
vb   b   0 0
vr   r   0 {vref}
vcm  an  0 dc 0 ac 1
ecm  ap1 0 an 0 1
vmp  ap1 ap 0
vdn  dn  an {drain}
vdp  dp  ap {drain}
xn dn g an 0 {nfet} w={width} l={length} nf=1 m=1
xp dp b ap r {pfet} w={width} l={length} nf=1 m=1
.control
dc vcm 0 {vref} {step}
let gn = abs(i(vdn)) / {drain} / {width}
let gp = abs(i(vdp)) / {drain} / {width}
print gn gp
alter vcm dc = {mid}
ac lin 1 {tone} {tone}
let cn = abs(imag(i(vcm))) / (2 * pi * {tone}) / {width}
let cp = abs(imag(i(vmp))) / (2 * pi * {tone}) / {width}
echo cap_n = $&cn
echo cap_p = $&cp
.endc
.end
"""


def gate_deck(corner, lib, step_v=SWEEP_STEP_V):
    return GATE_DECK.format(name=corner.name, lib=lib, process=corner.process, temp=corner.temp_c,
                            vref=corner.vref, drain=DRAIN_V, nfet=NFET, pfet=PFET,
                            width=GATE_WIDTH_UM, length=GATE_LENGTH_UM, step=step_v,
                            mid=round(corner.vref / 2, 6), tone=TONE_HZ)


ROW = re.compile(rf"^\s*(\d+)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s*$")


@dataclass(frozen=True)
class GateCurve:
    """Conductance per um of each device over the output voltage, and capacitance per um."""
    volts:   tuple
    nmos_s:  tuple
    pmos_s:  tuple
    nmos_f:  float
    pmos_f:  float

    def siemens(self, nmos_um, pmos_um):
        return nmos_um * np.asarray(self.nmos_s) + pmos_um * np.asarray(self.pmos_s)

    def farad(self, nmos_um, pmos_um):
        return nmos_um * self.nmos_f + pmos_um * self.pmos_f


def parse_gate(text, vref, step_v=SWEEP_STEP_V):
    points = round(vref / step_v) + 1
    rows = [ROW.match(line) for line in text.splitlines()]
    rows = [row for row in rows if row]
    if len(rows) != points:
        raise CharacteriseError(f"the gate sweep printed {len(rows)} of {points} points")
    indices = [int(row.group(1)) for row in rows]
    if indices != list(range(points)):
        raise CharacteriseError("the gate sweep printed its points out of order")
    volts = tuple(float(row.group(2)) for row in rows)
    nmos = tuple(float(row.group(3)) for row in rows)
    pmos = tuple(float(row.group(4)) for row in rows)
    if not all(math.isfinite(value) and value > 0 for value in nmos + pmos):
        raise CharacteriseError("the gate sweep printed a conductance that is not positive")

    farads = {}
    for device in ("n", "p"):
        found = re.findall(rf"^\s*cap_{device}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1 or not re.fullmatch(NUMBER, found[0]):
            raise CharacteriseError(f"the gate run printed no single cap_{device} figure")
        farads[device] = float(found[0])
        if not (math.isfinite(farads[device]) and farads[device] > 0):
            raise CharacteriseError(f"cap_{device} = {found[0]} is not a capacitance")
    return GateCurve(volts, nmos, pmos, farads["n"], farads["p"])


def gate_curves(corners=None, lib=None, ngspice="ngspice"):
    """GateCurve of each corner, from build/ where the same runs were made before."""
    corners = corners or characterise.load_corners()
    lib = lib or characterise.model_library()
    return dict(_gate_curves(tuple(corners.items()), str(lib), ngspice))


@functools.lru_cache(maxsize=4)
def _gate_curves(corners, lib, ngspice):
    corners = dict(corners)
    decks = {name: gate_deck(corner, lib) for name, corner in corners.items()}
    path = CACHE / f"gate-{characterise.cache_key(decks, lib, ngspice)}.json"
    try:
        data = json.loads(path.read_text())
        curves = {name: GateCurve(tuple(entry["volts"]), tuple(entry["nmos_s"]),
                                  tuple(entry["pmos_s"]), entry["nmos_f"], entry["pmos_f"])
                  for name, entry in data.items()}
    except (OSError, ValueError, KeyError, TypeError):
        outputs = characterise.run(decks, ngspice)
        curves = {}
        for name, text in outputs.items():
            try:
                curves[name] = parse_gate(text, corners[name].vref)
            except CharacteriseError as error:
                raise CharacteriseError(f"corner {name}: {error}") from None
        try:
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps({name: curve.__dict__ for name, curve in curves.items()}) + "\n")
        except OSError:
            pass
    return tuple((name, curves[name]) for name in corners)


# ============================================================================
# Design
# ============================================================================

def gate_switch(width_um):
    count = math.ceil(width_um / FINGER_MAX_UM - 1e-9)
    return Switch(count, snap(width_um / count), GATE_LENGTH_UM)


def trim_ohm(stripe_ohm, fixed, branch_siemens, setting, bits=BITS, multiple=1):
    """Rtrim over the output range for one setting; branch_siemens holds gate 0.

    Rf is fixed stripes in parallel and branch k holds multiple 2^k of them.
    """
    conductance = fixed / stripe_ohm + 0 * np.asarray(branch_siemens)
    for bit in range(bits):
        if setting >> bit & 1:
            scale = 2 ** bit
            conductance = conductance + 1 / (stripe_ohm / (multiple * scale) + 1 / (scale * branch_siemens))
    return 1 / conductance


def pick(rout_mid, target=TARGET_OHM):
    """Setting nearest the target, the lower of two at the same distance."""
    distances = [abs(value - target) for value in rout_mid]
    if not distances or not all(math.isfinite(value) for value in distances):
        raise ValueError("no usable Rout to choose a trim setting from")
    return distances.index(min(distances))


@dataclass(frozen=True)
class Prediction:
    network_ohm: float
    settings:    dict
    least:       dict
    greatest:    dict
    deviation:   float


def predict(curves, scale, unit_ohm, fixed, nmos_um, pmos_um, default, bits=BITS, multiple=1):
    """Rout at every corner at the setting the rule picks, with the network sized for default."""
    tt = curves["tt"]
    mid = len(tt.volts) // 2
    network = TARGET_OHM - trim_ohm(unit_ohm, fixed, tt.siemens(nmos_um, pmos_um), default, bits,
                                    multiple)[mid]
    settings, least, greatest, deviation = {}, {}, {}, 0.0
    for name, curve in curves.items():
        branch = curve.siemens(nmos_um, pmos_um)
        middle = len(curve.volts) // 2
        routs = [scale[name] * (network + trim_ohm(unit_ohm, fixed, branch, setting, bits, multiple))
                 for setting in range(2 ** bits)]
        chosen = pick([rout[middle] for rout in routs])
        settings[name] = chosen
        least[name], greatest[name] = float(routs[chosen].min()), float(routs[chosen].max())
        deviation = max(deviation, abs(least[name] - TARGET_OHM), abs(greatest[name] - TARGET_OHM))
    return Prediction(float(network), settings, least, greatest, deviation)


def corner_scale(facts, width_um, length_um, corners):
    typical = kit.stripe_ohm(facts, width_um, length_um)
    return {name: kit.stripe_ohm(facts, width_um, length_um, corner.res) / typical
            for name, corner in corners.items()}


@dataclass(frozen=True)
class Choice:
    design:     TrimDesign
    prediction: Prediction
    candidates: int
    passing:    int
    searched:   Prediction


def search(facts, curves, corners, width_um, limit_ohm=DEVIATION_OHM, limit_farad=GATE_FARAD,
           min_length_um=MIN_LENGTH_UM):
    """The passing design with the largest network, then the least deviation.

    A design passes when Rout stays within limit_ohm of the target at every
    corner and output voltage, and its gates add at most limit_farad at ss.
    """
    best, count, passing = None, 0, 0
    for unit_ohm in UNIT_OHMS:
        length = snap(kit.stripe_length_for(facts, width_um, unit_ohm))
        actual = kit.stripe_ohm(facts, width_um, length)
        scale = corner_scale(facts, width_um, length, corners)
        for fixed in FIXED_COUNTS:
            for nmos_um in NMOS_WIDTHS_UM:
                for ratio in PMOS_RATIOS:
                    for default in range(2 ** BITS):
                        count += 1
                        guess = predict(curves, scale, actual, fixed, nmos_um, ratio * nmos_um, default)
                        gates = (2 ** BITS - 1) * curves["ss"].farad(nmos_um, ratio * nmos_um)
                        if guess.deviation > limit_ohm or guess.network_ohm <= 0 or gates > limit_farad:
                            continue
                        passing += 1
                        key = (-round(guess.network_ohm, -1), guess.deviation)
                        if best is None or key < best[0]:
                            design = TrimDesign(width_um, length, actual, fixed,
                                                gate_switch(nmos_um), gate_switch(ratio * nmos_um),
                                                default, INVERTER_N, INVERTER_P)
                            best = (key, design, guess)
    if best is None:
        raise ValueError(f"no trim of the search grid keeps Rout within {limit_ohm:.0f} Ohm of "
                         f"{TARGET_OHM:.0f} Ohm at every corner")

    design = drawn(facts, best[1], min_length_um)
    scale = corner_scale(facts, width_um, design.stripe_length_um, corners)
    guess = predict(curves, scale, design.stripe_ohm, design.fixed, design.nmos.width_um,
                    design.pmos.width_um, design.default, design.bits, design.multiple)
    return Choice(design, guess, count, passing, best[2])


def drawn(facts, design, min_length_um):
    """The same trim from stripes of at least min_length_um, in parallel copies."""
    branch_ohm = design.stripe_ohm / design.multiple
    multiple = 1
    while kit.stripe_length_for(facts, design.stripe_width_um, branch_ohm * multiple) < min_length_um:
        multiple += 1
    length = snap(kit.stripe_length_for(facts, design.stripe_width_um, branch_ohm * multiple))
    stripe = kit.stripe_ohm(facts, design.stripe_width_um, length)
    return dataclasses.replace(design, stripe_length_um=length, stripe_ohm=stripe,
                               fixed=design.fixed * multiple, multiple=multiple)


# ============================================================================
# Block figures
# ============================================================================

def branch_siemens(design, curve, volts):
    """Conductance of the unit gate at each output voltage."""
    siemens = curve.siemens(design.nmos.width_um, design.pmos.width_um)
    return np.interp(volts, curve.volts, siemens)


def trimmed_rout(design, curve, scale, network_ohm, volts, setting):
    """Rout at each code: the network's own Rout plus the trim at that code's output."""
    stripe = scale * design.stripe_ohm
    trim = trim_ohm(stripe, design.fixed, branch_siemens(design, curve, volts), setting, design.bits,
                    design.multiple)
    return np.asarray(network_ohm) + trim


def chosen_setting(design, curve, scale, network_ohm, volts):
    """The setting that the rule picks from Rout at mid-scale."""
    middle = len(volts) // 2
    routs = [trimmed_rout(design, curve, scale, network_ohm, volts, setting)[middle]
             for setting in range(design.settings)]
    return pick(routs)


def load_farad(design, curve, stripe_farad):
    """Capacitance that the trim adds on out (gates) and on core (stripes)."""
    total = 2 ** design.bits - 1
    gates = total * curve.farad(design.nmos.width_um, design.pmos.width_um)
    stripes = (design.fixed + design.multiple * total) * stripe_farad
    return gates, stripes
