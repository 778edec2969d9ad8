# ----------------------------------------------------------------------------
# netlist.py : device lists and their Hdl21 and SPICE writers
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass, field

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"

# terminal names of the kit primitives, in SPICE order
TERMINALS = {"mos": ("d", "g", "s", "b"), "res": ("p", "n", "b")}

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


def unit_cell(design):
    cell = Cell(design.name, ("in", "out", "vref", "vss"))

    # inverter switch, one device per finger
    for index in range(design.nmos.fingers):
        cell.devices.append(Device(f"mn{index}", NFET, "mos", ("sw", "in", "vss", "vss"),
                                   mos_params(design.nmos.finger_um, design.nmos.length_um)))
    for index in range(design.pmos.fingers):
        cell.devices.append(Device(f"mp{index}", PFET, "mos", ("sw", "in", "vref", "vref"),
                                   mos_params(design.pmos.finger_um, design.pmos.length_um)))

    # two stripes, r1 toward out
    stripe = {"l": design.stripe_length_um, "mult": 1, "m": 1}
    cell.devices.append(Device("ra", design.stripe_model, "res", ("sw", "mid", "vss"), dict(stripe)))
    cell.devices.append(Device("rb", design.stripe_model, "res", ("mid", "out", "vss"), dict(stripe)))
    return cell


# ============================================================================
# Plain SPICE
# ============================================================================

def number(value):
    return f"{value:g}" if isinstance(value, float) else str(value)


def spice(cell, header=""):
    lines = [header] if header else []
    lines += [f".subckt {cell.name} {' '.join(cell.ports)}"]
    for device in cell.devices:
        params = " ".join(f"{key}={number(value)}" for key, value in device.params.items())
        lines.append(f"x{device.name} {' '.join(device.nodes)} {device.model} {params}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


# ============================================================================
# Hdl21
# ============================================================================

def hdl21_module(cell):
    import hdl21 as h
    from sky130_hdl21.pdk_data import MosParams, Sky130PrecResParams
    from sky130_hdl21.primitives import primitives

    modules = {NFET: primitives.NMOS_5p5V_D10_STD, PFET: primitives.PMOS_5p5V_D10_STD}
    for width in ("0p35", "0p69", "1p41", "2p85", "5p73"):
        modules[f"sky130_fd_pr__res_xhigh_po_{width}"] = getattr(primitives, f"PM_PREC_{width}")

    module = h.Module(name=cell.name)
    signals = {}
    for port in cell.ports:
        direction = {"in": h.Input, "out": h.Output}.get(port, h.Inout)
        signals[port] = module.add(direction(name=port))

    for device in cell.devices:
        for node in device.nodes:
            if node not in signals:
                signals[node] = module.add(h.Signal(name=node))
        params = MosParams(**device.params) if device.kind == "mos" else Sky130PrecResParams(**device.params)
        connections = dict(zip(TERMINALS[device.kind], (signals[node] for node in device.nodes)))
        module.add(modules[device.model](params)(**connections), name=device.name)
    return module


def hdl21_spice(cell):
    import io

    import hdl21 as h

    text = io.StringIO()
    h.netlist(hdl21_module(cell), text, fmt="spice")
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
