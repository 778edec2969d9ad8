# ----------------------------------------------------------------------------
# kit.py : res_xhigh_po facts read from the PDK
# ----------------------------------------------------------------------------

import ast
import functools
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path
from types import MappingProxyType
from typing import Mapping

import numpy as np

DEVICE = "sky130_fd_pr__res_xhigh_po"
SHEET_PARAM = "sw_sky130_fd_pr__res_xhigh_po_rs"
HEAD_PARAM = "sw_poly_head_res"
BODY_MISMATCH_PARAM = "sw_mm_sky130_fd_pr__res_xhigh_po"
HEAD_MISMATCH_PARAM = "sw_mm_sky130_fd_pr__res_generic_po_head"

CORNER_FILES = {
    "typical": "parameters_res_nom.spice",
    "high":    "parameters_res_high.spice",
    "low":     "parameters_res_low.spice",
}
MODEL_FILE  = "models_resistors.spice"
GLOBAL_FILE = "models_global.spice"
FET_FILE    = "parameters_fet_tt.spice"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class KitError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Facts
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class ResistorFacts:
    folder:               str
    sheet_ohm:            Mapping[str, float]
    head_scale:           Mapping[str, float]
    body_tc1:             Mapping[str, float]
    head_ohm_um:          float
    head_width_um:        float
    crowding:             float
    crowding_width_um:    float
    length_offset_um:     float
    width_offset_um:      float
    polycd_um:            float
    body_mismatch:        float
    head_mismatch:        float
    body_tc2:             float
    body_tnom_c:          float
    head_tc1:             float
    head_tc2:             float
    head_tnom_c:          float
    bp2:                  float
    bq2:                  float
    bp22:                 float
    bp23:                 float
    efac_cap_um:          float
    efac_offset_um:       float
    sub1:                 float
    sub2:                 float
    sub3:                 float
    sub4:                 float
    sub5:                 float

    def sheet(self, corner):
        return self.sheet_ohm[_corner(corner)]


def _corner(corner):
    if corner not in CORNER_FILES:
        raise ValueError(f"corner must be one of {', '.join(CORNER_FILES)}, got {corner!r}")
    return corner


# ----------------------------------------------------------------------------
# Brace evaluator
# ----------------------------------------------------------------------------

_OPERATORS = {
    ast.Add:  lambda left, right: left + right,
    ast.Sub:  lambda left, right: left - right,
    ast.Mult: lambda left, right: left * right,
    ast.Div:  lambda left, right: left / right,
}
_FUNCTIONS = {"max": max, "min": min}


def evaluate(text, names=None):
    names = names or {}

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and type(node.value) in (int, float):
            return float(node.value)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = walk(node.operand)
            return -value if isinstance(node.op, ast.USub) else value
        if isinstance(node, ast.BinOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.Name):
            if node.id not in names:
                raise ValueError(f"unbound name {node.id}")
            return float(names[node.id])
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name)
                and node.func.id in _FUNCTIONS and node.args and not node.keywords):
            return _FUNCTIONS[node.func.id](*(walk(argument) for argument in node.args))
        raise ValueError(f"unsupported term {ast.dump(node)}")

    try:
        return walk(ast.parse(text.strip(), mode="eval"))
    except (SyntaxError, TypeError, ValueError, ZeroDivisionError) as error:
        raise ValueError(f"cannot evaluate {{{text}}}: {error}") from None


# ----------------------------------------------------------------------------
# Kit text
# ----------------------------------------------------------------------------

def _read(path):
    if not path.is_file():
        raise KitError(f"{path}: file not found in the PDK")
    return path.read_text()


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        stripped = line.lstrip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def _assignments(line):
    pairs = re.findall(r"(\w+)\s*=\s*(\{[^{}]*\}|[^\s{}]+)", line)
    return {name: value.strip("{}").replace(" ", "") for name, value in pairs}


def _number(path, name, text):
    if text is None:
        raise KitError(f"{path}: no value for {name}")
    if not re.fullmatch(NUMBER, text):
        raise KitError(f"{path}: {name} = {text!r} is not a plain number")
    return float(text)


def _form(path, name, text, template):
    # The template holds the kit's equation with {n} in place of each number.
    if text is None:
        raise KitError(f"{path}: no {name} in {DEVICE}")
    pattern = f"({NUMBER})".join(re.escape(piece) for piece in template.split("{n}"))
    match = re.fullmatch(pattern, text)
    if not match:
        raise KitError(f"{path}: {name} = {{{text}}} is not of the form {template}")
    return [float(value) for value in match.groups()]


def _brace_param(path, text, name, names):
    match = re.search(rf"^\.param\s+{name}\s*=\s*\{{([^{{}}]*)\}}", text, re.MULTILINE)
    if not match:
        raise KitError(f"{path}: no .param {name} with a braced value")
    try:
        return evaluate(match.group(1), names)
    except ValueError as error:
        raise KitError(f"{path}: {name}: {error}") from None


def _global_param(path, text, name):
    match = re.search(rf"^\+\s*{name}\s*=\s*(\S+)", text, re.MULTILINE)
    if not match:
        raise KitError(f"{path}: no {name}")
    return _number(path, name, match.group(1))


def _device_block(path, text):
    lines = _logical_lines(text)
    starts = [index for index, line in enumerate(lines)
              if re.match(rf"\.subckt\s+{DEVICE}\s", line)]
    if not starts:
        raise KitError(f"{path}: no .subckt {DEVICE}")
    block = []
    for line in lines[starts[0] + 1:]:
        if re.match(rf"\.ends\s+{DEVICE}\b", line):
            return block
        block.append(line)
    raise KitError(f"{path}: .subckt {DEVICE} has no .ends")


# ----------------------------------------------------------------------------
# Loader
# ----------------------------------------------------------------------------

BODY_EQUATION = (
    "rbody*(1-bp2+bp2*sqrt(1+(bq2*abs(v(t1,t2))*Efac)**2))"
    "*(sub1+sub2*tanh(sub3*(min(v(sub,r1)+v(sub,r1),sub4)+sub5)))"
    "/(sub1+sub2*tanh(sub3*sub5))"
)


def load(pdk_root=None, pdk=None):
    pdk_root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set and no pdk_root was given")
    pdk = pdk if pdk is not None else os.environ.get("PDK", "sky130A")
    root = Path(pdk_root)
    if not root.is_dir():
        raise KitError(f"{root}: PDK_ROOT folder does not exist")
    if not (root / pdk).is_dir():
        raise KitError(f"{root / pdk}: no kit named {pdk!r} in PDK_ROOT")
    folder = root / pdk / "libs.tech" / "combined" / "continuous"
    if not folder.is_dir():
        raise KitError(f"{folder}: kit {pdk!r} has no continuous model folder")

    # corner sections
    sheet, head_scale = {}, {}
    for corner, name in CORNER_FILES.items():
        path = folder / name
        text = _read(path)
        sheet[corner] = _brace_param(path, text, SHEET_PARAM, {"corner_factor": 1.0})
        head_scale[corner] = _brace_param(path, text, HEAD_PARAM, {"corner_factor": 1.0})

    fet_path = folder / FET_FILE
    polycd = _brace_param(fet_path, _read(fet_path), "sw_polycd", {"corner_factor": 1.0})

    global_path = folder / GLOBAL_FILE
    global_text = _read(global_path)
    body_mismatch = _global_param(global_path, global_text, BODY_MISMATCH_PARAM)
    head_mismatch = _global_param(global_path, global_text, HEAD_MISMATCH_PARAM)

    # device subcircuit
    path = folder / MODEL_FILE
    block = _device_block(path, _read(path))
    params, models, elements = {}, {}, {}
    for line in block:
        if line.lower().startswith(".param"):
            params.update(_assignments(line[len(".param"):]))
        elif line.lower().startswith(".model"):
            fields = line.split(None, 3)
            if len(fields) < 4:
                raise KitError(f"{path}: unreadable .model line in {DEVICE}: {line}")
            models[fields[1]] = _assignments(fields[3])
        else:
            elements[line.split()[0].lower()] = line

    (length_offset,) = _form(path, "leff", params.get("leff"), "l-{n}")
    (width_offset,) = _form(path, "weff", params.get("weff"), "w-{n}+2*sw_polycd")
    head_ohm, crowding, crowding_width, head_width = _form(
        path, "rhead0", params.get("rhead0"), "{n}/(weff-{n}*max({n}-w,0)+{n})")
    body_crowding, body_crowding_width = _form(
        path, "rbody0", params.get("rbody0"), f"{SHEET_PARAM}*leff/(weff-{{n}}*max({{n}}-w,0))")
    if (body_crowding, body_crowding_width) != (crowding, crowding_width):
        raise KitError(f"{path}: rhead0 and rbody0 of {DEVICE} use different crowding terms")
    efac_cap, efac_offset = _form(
        path, "Efac", params.get("Efac"), "1/leff*(1+bp22/w+bp23*min({n},leff-{n})*log(leff/w))")
    _form(path, "rhead", params.get("rhead"),
          f"rhead0*{HEAD_PARAM}*(1+{HEAD_MISMATCH_PARAM}"
          "*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*mult))")
    _form(path, "rbody", params.get("rbody"),
          f"rbody0*(1+{BODY_MISMATCH_PARAM}"
          "*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*l*mult))")

    # element lines
    for name, nodes in (("rend1", "r0 t1"), ("rend2", "t2 r1")):
        if not re.fullmatch(rf"{name}\s+{nodes}\s+reshead\s+r\s*=\s*\{{\s*rhead\s*\}}",
                            elements.get(name, ""), re.IGNORECASE):
            raise KitError(f"{path}: head element {name} of {DEVICE} is not {nodes} reshead r={{rhead}}")
    body_line = elements.get("rbody", "")
    match = re.fullmatch(r"rbody\s+t1\s+t2\s+resbody\s+r\s*=\s*\{(.*)\}", body_line)
    if not match or match.group(1).replace(" ", "") != BODY_EQUATION:
        raise KitError(f"{path}: the rbody element of {DEVICE} is not the voltage equation "
                       "that gouldr evaluates")

    # temperature models
    body_model, head_model = models.get("resbody"), models.get("reshead")
    if body_model is None or head_model is None:
        raise KitError(f"{path}: {DEVICE} lacks the resbody or reshead model")
    body_tc1 = {}
    for corner, value in sheet.items():
        try:
            body_tc1[corner] = evaluate(body_model.get("tc1", ""), {SHEET_PARAM: value})
        except ValueError as error:
            raise KitError(f"{path}: resbody tc1: {error}") from None

    return ResistorFacts(
        folder=str(folder),
        sheet_ohm=MappingProxyType(sheet),
        head_scale=MappingProxyType(head_scale),
        body_tc1=MappingProxyType(body_tc1),
        head_ohm_um=head_ohm,
        head_width_um=head_width,
        crowding=crowding,
        crowding_width_um=crowding_width,
        length_offset_um=length_offset,
        width_offset_um=width_offset,
        polycd_um=polycd,
        body_mismatch=body_mismatch,
        head_mismatch=head_mismatch,
        body_tc2=_number(path, "resbody tc2", body_model.get("tc2")),
        body_tnom_c=_number(path, "resbody tnom", body_model.get("tnom")),
        head_tc1=_number(path, "reshead tc1", head_model.get("tc1")),
        head_tc2=_number(path, "reshead tc2", head_model.get("tc2")),
        head_tnom_c=_number(path, "reshead tnom", head_model.get("tnom")),
        bp2=_number(path, "bp2", params.get("bp2")),
        bq2=_number(path, "bq2", params.get("bq2")),
        bp22=_number(path, "bp22", params.get("bp22")),
        bp23=_number(path, "bp23", params.get("bp23")),
        efac_cap_um=efac_cap,
        efac_offset_um=efac_offset,
        sub1=_number(path, "sub1", params.get("sub1")),
        sub2=_number(path, "sub2", params.get("sub2")),
        sub3=_number(path, "sub3", params.get("sub3")),
        sub4=_number(path, "sub4", params.get("sub4")),
        sub5=_number(path, "sub5", params.get("sub5")),
    )


# ----------------------------------------------------------------------------
# Stripe equations
# ----------------------------------------------------------------------------

def _body_width(facts, width_um):
    if not width_um > 0:
        raise ValueError(f"stripe width must be positive, got {width_um} um")
    weff = width_um - facts.width_offset_um + 2 * facts.polycd_um
    wbody = weff - facts.crowding * max(facts.crowding_width_um - width_um, 0.0)
    if wbody <= 0:
        raise ValueError(f"a {width_um} um stripe has no effective width")
    return wbody


def _head_ohm(facts, width_um, corner):
    wbody = _body_width(facts, width_um)
    return facts.head_ohm_um / (wbody + facts.head_width_um) * facts.head_scale[corner]


def _parts(facts, width_um, length_um, corner, v_body, v_r1, temp_c, body_tc):
    corner = _corner(corner)
    wbody = _body_width(facts, width_um)
    leff = length_um - facts.length_offset_um
    if not leff > 0:
        raise ValueError(f"a {length_um} um stripe has no effective length")
    head = _head_ohm(facts, width_um, corner)
    body = facts.sheet_ohm[corner] * leff / wbody

    # voltage coefficient
    efac = (1 / leff) * (1 + facts.bp22 / width_um
                         + facts.bp23 * min(facts.efac_cap_um, leff - facts.efac_offset_um)
                         * math.log(leff / width_um))
    field = facts.bq2 * abs(v_body) * efac
    body *= 1 - facts.bp2 + facts.bp2 * math.sqrt(1 + field ** 2)

    # substrate term
    # The kit adds v(sub,r1) to itself, which doubles the r1 voltage in this term.
    v_sub_r1 = -v_r1
    drive = min(v_sub_r1 + v_sub_r1, facts.sub4) + facts.sub5
    body *= ((facts.sub1 + facts.sub2 * math.tanh(facts.sub3 * drive))
             / (facts.sub1 + facts.sub2 * math.tanh(facts.sub3 * facts.sub5)))

    # temperature
    # body_tc=False matches a simulation at temp_c, because ngspice keeps the head
    # coefficient and drops the body one.
    if temp_c is not None:
        delta = temp_c - facts.head_tnom_c
        head *= 1 + facts.head_tc1 * delta + facts.head_tc2 * delta ** 2
        if body_tc:
            delta = temp_c - facts.body_tnom_c
            body *= 1 + facts.body_tc1[corner] * delta + facts.body_tc2 * delta ** 2
    return head, body


def stripe_ohm(facts, width_um, length_um, corner="typical", v_body=0.0, v_r1=0.0,
               temp_c=None, body_tc=True):
    head, body = _parts(facts, width_um, length_um, corner, v_body, v_r1, temp_c, body_tc)
    return 2 * head + body


def stripe_ohm_across(facts, width_um, length_um, v_across, v_r1, corner="typical",
                      temp_c=None, body_tc=True):
    # The coefficient acts on the body voltage, which is v_across less the head drops.
    v_body = abs(v_across)
    for _ in range(100):
        head, body = _parts(facts, width_um, length_um, corner, v_body, v_r1, temp_c, body_tc)
        total = 2 * head + body
        updated = abs(v_across) * body / total
        if abs(updated - v_body) <= 1e-12 * max(abs(v_across), 1.0):
            return total
        v_body = updated
    raise RuntimeError(f"body voltage did not settle for {width_um} x {length_um} um at {v_across} V")


def stripe_length_for(facts, width_um, target_ohm, corner="typical"):
    corner = _corner(corner)
    wbody = _body_width(facts, width_um)
    heads = 2 * _head_ohm(facts, width_um, corner)
    if target_ohm <= heads:
        raise ValueError(f"{target_ohm} ohm is not above the two heads ({heads:.1f} ohm) "
                         f"of a {width_um} um stripe")
    leff = (target_ohm - heads) * wbody / facts.sheet_ohm[corner]
    return leff + facts.length_offset_um


def mismatch_pct(facts, width_um, length_um):
    head, body = _parts(facts, width_um, length_um, "typical", 0.0, 0.0, None, True)
    total = 2 * head + body
    body_pct = 100 * facts.body_mismatch / math.sqrt(width_um * length_um)
    head_pct = 100 * facts.head_mismatch / math.sqrt(width_um)

    # Each head gets its own random draw in ngspice, and the two add in power.
    return math.sqrt((body / total * body_pct) ** 2 + 2 * (head / total * head_pct) ** 2)


def stripe_ohm_array(facts, width_um, length_um, v_across, v_r1, corner="typical",
                     temp_c=None, body_tc=True):
    """stripe_ohm_across over arrays of voltages, for one stripe geometry."""
    v_across = np.abs(np.asarray(v_across, dtype=float))
    v_r1 = np.asarray(v_r1, dtype=float)
    head, body = _parts(facts, width_um, length_um, corner, 0.0, 0.0, temp_c, body_tc)
    leff = length_um - facts.length_offset_um
    efac = (1 / leff) * (1 + facts.bp22 / width_um
                         + facts.bp23 * min(facts.efac_cap_um, leff - facts.efac_offset_um)
                         * math.log(leff / width_um))

    # substrate term, with v(sub,r1) counted twice as in the kit
    drive = np.minimum(-2 * v_r1, facts.sub4) + facts.sub5
    substrate = ((facts.sub1 + facts.sub2 * np.tanh(facts.sub3 * drive))
                 / (facts.sub1 + facts.sub2 * math.tanh(facts.sub3 * facts.sub5)))

    v_body = v_across
    for _ in range(100):
        field = facts.bq2 * v_body * efac
        total = 2 * head + body * (1 - facts.bp2 + facts.bp2 * np.sqrt(1 + field ** 2)) * substrate
        updated = v_across * (total - 2 * head) / total
        if np.all(np.abs(updated - v_body) <= 1e-12 * np.maximum(v_across, 1.0)):
            return total
        v_body = updated
    raise RuntimeError(f"body voltage did not settle for {width_um} x {length_um} um")


# ----------------------------------------------------------------------------
# Magic extraction figures
# ----------------------------------------------------------------------------

def magic_tech(pdk_root=None, pdk=None):
    pdk_root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set and no pdk_root was given")
    pdk = pdk if pdk is not None else os.environ.get("PDK", "sky130A")
    return Path(pdk_root) / pdk / "libs.tech" / "magic" / f"{pdk}.tech"


def _extract_lines(path, variant):
    """Lines of the ngspice extract style that apply to one variant."""
    return list(_extract_lines_cached(str(path), path.stat().st_mtime_ns if path.is_file() else 0,
                                      variant))


@functools.lru_cache(maxsize=16)
def _extract_lines_cached(name, stamp, variant):
    path = Path(name)
    lines = _read(path).splitlines()
    starts = [index for index, line in enumerate(lines)
              if re.match(r"\s*style\s+ngspice\b", line)]
    if len(starts) != 1:
        raise KitError(f"{path}: expected one ngspice extract style, found {len(starts)}")
    active, chosen = True, []
    for line in lines[starts[0] + 1:]:
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] in ("style", "end"):
            break
        if words[0] == "variants":
            names = "".join(words[1:])
            active = names == "*" or f"({variant})" in names.split(",")
            continue
        if active:
            chosen.append(line)
    return tuple(chosen)


def _extract_figure(path, lines, pattern, what):
    found = [match.group(1) for line in lines for match in [re.fullmatch(pattern, line.strip())]
             if match]
    if len(found) != 1:
        raise KitError(f"{path}: expected one {what}, found {len(found)}")
    return float(found[0])


# ----------------------------------------------------------------------------
# Stripe capacitance
# ----------------------------------------------------------------------------
# The stripe model carries its own capacitance to the substrate, half at each
# end, over weff x (l + offset). Magic leaves resistor layers out of its
# extraction, so this is the only stripe capacitance that is simulated.

CAP_FILES = {"typical": "parameters_cap_nom.spice", "high": "parameters_cap_high.spice",
             "low": "parameters_cap_low.spice"}
CAP_MODEL_FILE = "models_capacitors.spice"
CAP_SUBCKT = "sky130_fd_pr__model__parasitic__cap_p2ps"


@functools.lru_cache(maxsize=8)
def _stripe_cap_terms(folder, cap):
    folder = Path(folder)
    if cap not in CAP_FILES:
        raise ValueError(f"cap section must be one of {', '.join(CAP_FILES)}, got {cap!r}")

    path = folder / CAP_MODEL_FILE
    text = _read(path)
    block = re.search(rf"^\.subckt\s+{CAP_SUBCKT}\b(.*?)^\.ends", text, re.MULTILINE | re.DOTALL)
    if not block:
        raise KitError(f"{path}: no .subckt {CAP_SUBCKT}")
    match = re.search(rf"^\.param\s+crpf_precision\s*=\s*({NUMBER})\s*$", block.group(1), re.MULTILINE)
    if not match:
        raise KitError(f"{path}: {CAP_SUBCKT} has no plain crpf_precision")
    farad_per_um2 = float(match.group(1)) * 1e-12

    path = folder / CAP_FILES[cap]
    # The corner files add a Monte Carlo term after the braces, which is zero here.
    scale = _brace_param(path, _read(path), "sw_fox_poly_cap", {"corner_factor": 1.0})

    path = folder / MODEL_FILE
    lines = _device_block(path, _read(path))
    ends = [line for line in lines if CAP_SUBCKT in line]
    offsets = set()
    for line in ends:
        found = re.search(rf"\bl\s*=\s*\{{l\+({NUMBER})\}}\s+m\s*=\s*0\.5\s*$", line)
        if not found:
            raise KitError(f"{path}: end capacitance of {DEVICE} is not l+offset, m=0.5: {line}")
        offsets.add(float(found.group(1)))
    if len(ends) != 2 or len(offsets) != 1:
        raise KitError(f"{path}: {DEVICE} does not carry one capacitance at each end")
    return farad_per_um2 * scale, offsets.pop()


def stripe_farad(facts, width_um, length_um, cap="typical"):
    """Capacitance of one stripe to the substrate, both ends together."""
    farad_per_um2, offset = _stripe_cap_terms(facts.folder, cap)
    weff = width_um - facts.width_offset_um + 2 * facts.polycd_um
    return farad_per_um2 * weff * (length_um + offset)


def metal_sheet_ohm(layer, pdk_root=None, pdk=None):
    """Sheet resistance of metal1 to metal5 in Ohm, nominal Magic extract variant."""
    if not re.fullmatch(r"metal[1-5]", layer):
        raise ValueError(f"layer must be metal1 to metal5, got {layer!r}")
    path = magic_tech(pdk_root, pdk)
    lines = _extract_lines(path, "")
    short = "m" + layer[-1]
    milliohm = _extract_figure(path, lines, rf"resist\s+\(all{short}\)/{layer}\s+({NUMBER})",
                               f"sheet resistance of {layer}")
    return milliohm / 1000
