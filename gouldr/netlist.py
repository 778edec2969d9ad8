# ----------------------------------------------------------------------------
# netlist.py : device lists and their Hdl21 and SPICE writers
# ----------------------------------------------------------------------------

import os
import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"

# terminal names of the kit primitives, in SPICE order
TERMINALS = {"mos": ("d", "g", "s", "b"), "res": ("p", "n", "b")}
PRIMITIVE = re.compile(r"sky130_fd_pr__(?:[np]fet_g5v0d10v5|res_xhigh_po_\d+p\d+)$")

LOGIC_LIBRARY = "sky130_fd_sc_hd"

DIFFUSION_UM = 0.29


@dataclass
class Device:
    name: str
    model: str
    kind: str
    nodes: tuple
    params: dict


@dataclass
class Cell:
    name: str
    ports: tuple
    devices: list = field(default_factory=list)


def mos_params(width_um, length_um):
    return {
        "w": width_um, "l": length_um, "nf": 1,
        "ad": round(width_um * DIFFUSION_UM, 6),
        "As": round(width_um * DIFFUSION_UM, 6),
        "pd": round(2 * (width_um + DIFFUSION_UM), 6),
        "ps": round(2 * (width_um + DIFFUSION_UM), 6),
        "nrd": round(DIFFUSION_UM / width_um, 6),
        "nrs": round(DIFFUSION_UM / width_um, 6),
        "sa": 0, "sb": 0, "sd": 0, "mult": 1, "m": 1,
    }


# One instance of m fingers in place of one per finger, which LVS merges all
# the same, cuts the setup of every bench run by about 10 s.

def fingers(prefix, model, switch, nodes):
    params = mos_params(switch.finger_um, switch.length_um)
    params["m"] = switch.fingers
    return [Device(prefix, model, "mos", nodes, params)]


def stripes(prefix, model, length_um, start, end, series=1, parallel=1, body="vss"):
    """Series groups of parallel stripes from start to end, each with r1 toward end."""
    if series < 1 or parallel < 1:
        raise ValueError(f"{prefix}: a stripe array needs at least 1 x 1, not {series} x {parallel}")
    params = {"l": length_um, "mult": 1, "m": 1}
    if series == 1 and parallel == 1:
        return [Device(prefix, model, "res", (start, end, body), dict(params))]

    nodes = [start] + [f"{prefix}_{group}" for group in range(1, series)] + [end]
    return [Device(f"{prefix}_{group}_{string}", model, "res", (nodes[group], nodes[group + 1], body),
                   dict(params))
            for group in range(series) for string in range(parallel)]


def unit_cell(design):
    cell = Cell(design.name, ("in", "out", "vref", "vss"))

    # inverter switch
    cell.devices += fingers("mn", NFET, design.nmos, ("sw", "in", "vss", "vss"))
    cell.devices += fingers("mp", PFET, design.pmos, ("sw", "in", "vref", "vref"))

    # two halves, r1 toward out
    for prefix, start, end in (("ra", "sw", "mid"), ("rb", "mid", "out")):
        cell.devices += stripes(prefix, design.stripe_model, design.stripe_length_um, start, end,
                                design.series, design.parallel)
    return cell


# ============================================================================
# Subcircuit instances
# ============================================================================

def logic_spice_path(pdk_root=None, pdk=None):
    from .kit import KitError

    pdk_root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set and no pdk_root was given")
    pdk = pdk if pdk is not None else os.environ.get("PDK", "sky130A")
    path = Path(pdk_root) / pdk / "libs.ref" / LOGIC_LIBRARY / "spice" / f"{LOGIC_LIBRARY}.spice"
    if not path.is_file():
        raise KitError(f"{path}: no {LOGIC_LIBRARY} netlist in kit {pdk!r}")
    return path


@lru_cache(maxsize=4)
def _logic_ports(path):
    found = re.findall(r"^\.subckt\s+(\S+)\s+([^\n]*)$", Path(path).read_text(),
                       re.IGNORECASE | re.MULTILINE)
    return {name: tuple(ports.split()) for name, ports in found}


def standard_cells(pdk_root=None, pdk=None):
    """Port order of every standard cell of the kit, as {cell: ports}."""
    ports = _logic_ports(str(logic_spice_path(pdk_root, pdk)))
    if not ports:
        raise ValueError(f"no subcircuit found in {logic_spice_path(pdk_root, pdk)}")
    return dict(ports)


def instance(name, model, pins, library):
    """A subcircuit instance with its nodes in the port order that library gives."""
    if model not in library:
        raise ValueError(f"{name}: no cell named {model!r}")
    ports = library[model]
    missing = [port for port in ports if port not in pins]
    unknown = [pin for pin in pins if pin not in ports]
    if missing or unknown:
        raise ValueError(f"{name}: {model} lacks pins {missing} and has no pins {unknown}")
    return Device(name, model, "cell", tuple(pins[port] for port in ports), {})


# ============================================================================
# Plain SPICE
# ============================================================================

def number(value):
    return f"{value:g}" if isinstance(value, float) else str(value)


def spice(cells, header=""):
    cells = [cells] if isinstance(cells, Cell) else list(cells)
    lines = [header] if header else []
    for cell in cells:
        lines += [f".subckt {cell.name} {' '.join(cell.ports)}"]
        for device in cell.devices:
            params = " ".join(f"{key}={number(value)}" for key, value in device.params.items())
            lines.append(" ".join(filter(None, (f"x{device.name}", *device.nodes, device.model, params))))
        lines += [".ends", ""]
    return "\n".join(lines)


# ============================================================================
# Hdl21
# ============================================================================

def hdl21_module(cell, modules=None):
    """Hdl21 module of one cell, where modules gives (module, ports) of every cell it instantiates."""
    import hdl21 as h
    from sky130_hdl21.pdk_data import MosParams, Sky130PrecResParams
    from sky130_hdl21.primitives import primitives

    primitive = {NFET: primitives.NMOS_5p5V_D10_STD, PFET: primitives.PMOS_5p5V_D10_STD}
    for width in ("0p35", "0p69", "1p41", "2p85", "5p73"):
        primitive[f"sky130_fd_pr__res_xhigh_po_{width}"] = getattr(primitives, f"PM_PREC_{width}")
    modules = modules or {}

    module = h.Module(name=cell.name)
    signals = {}
    for port in cell.ports:
        direction = {"in": h.Input, "out": h.Output}.get(port, h.Inout)
        signals[port] = module.add(direction(name=port))

    for device in cell.devices:
        for node in device.nodes:
            if node not in signals:
                signals[node] = module.add(h.Signal(name=node))
        nets = (signals[node] for node in device.nodes)
        if device.kind == "cell":
            target, ports = modules[device.model]
            made = target(h.NoParams) if isinstance(target, h.ExternalModule) else target()
            module.add(made(**dict(zip(ports, nets))), name=device.name)
            continue
        params = MosParams(**device.params) if device.kind == "mos" else Sky130PrecResParams(**device.params)
        connections = dict(zip(TERMINALS[device.kind], nets))
        module.add(primitive[device.model](params)(**connections), name=device.name)
    return module


def hdl21_spice(cells, standard=None):
    """SPICE text of cells through Hdl21, the last cell being the top."""
    import io

    import hdl21 as h

    cells = [cells] if isinstance(cells, Cell) else list(cells)
    modules = {}
    for cell in cells:
        for device in cell.devices:
            if device.kind == "cell" and device.model not in modules:
                if standard is None or device.model not in standard:
                    raise ValueError(f"{cell.name}: {device.model} is neither a cell above nor a kit cell")
                external = h.ExternalModule(
                    domain="sky130", name=device.model,
                    port_list=[h.Port(name=port) for port in standard[device.model]])
                modules[device.model] = (external, standard[device.model])
        modules[cell.name] = (hdl21_module(cell, modules), cell.ports)

    text = io.StringIO()
    h.netlist(modules[cells[-1].name][0], text, fmt="spice")
    return text.getvalue()


def hdl21_available():
    try:
        import hdl21  # noqa: F401
        import sky130_hdl21  # noqa: F401
    except ImportError:
        return False
    return True


# ============================================================================
# Reading netlists back
# ============================================================================

def parse(text):
    """Cells of a SPICE text as {cell: {"ports": [...], "devices": {name: (model, nodes, params)}}}."""
    joined = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise ValueError(f"continuation with nothing before it: {raw!r}")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    cells, current = {}, None
    for line in joined:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = {"ports": words[2:], "devices": {}}
            cells[words[1]] = current
        elif head == ".ends":
            current = None
        elif head.startswith("."):
            continue
        elif current is None:
            raise ValueError(f"device outside a subcircuit: {line!r}")
        elif head.startswith("x"):
            positional = [word for word in words[1:] if "=" not in word]
            params = {}
            for key, value in re.findall(r"(\w+)\s*=\s*'?([^'\s]+)'?", line):
                params[key] = float(value)
            current["devices"][head[1:]] = (positional[-1], tuple(positional[:-1]), params)
        else:
            raise ValueError(f"unexpected element: {line!r}")
    return cells


def check_references(cells, standard):
    """Refuse an instance of an unknown cell or one with the wrong number of nodes."""
    for cell_name, cell in cells.items():
        for device, (model, nodes, _params) in cell["devices"].items():
            if model in cells:
                ports = cells[model]["ports"]
            elif model in standard:
                ports = standard[model]
            elif PRIMITIVE.match(model):
                ports = TERMINALS["mos" if "fet" in model else "res"]
            else:
                raise ValueError(f"{cell_name}.{device}: no cell or kit device named {model!r}")
            if len(nodes) != len(ports):
                raise ValueError(f"{cell_name}.{device}: {len(nodes)} nodes on {model}, "
                                 f"which has {len(ports)} ports")
