# ----------------------------------------------------------------------------
# decks.py : runs a bench deck on a stand-in cell
# ----------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


class DeckError(RuntimeError):
    def __init__(self, message, stdout=""):
        super().__init__(message)
        self.stdout = stdout


# The kit's compatibility mode, then ngspice's default mode as the sign-off
# configurations set it, because in the kit's mode every point of a sweep is
# a cold start.
KIT_INIT = """\
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
unset ngbehavior
"""


def kit_library():
    """The kit's combined model library and its standard cell netlist, from PDK_ROOT."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise DeckError("PDK_ROOT is not set, so the kit models cannot be read")
    pdk = Path(pdk_root) / os.environ.get("PDK", "sky130A")
    lib = pdk / "libs.tech" / "combined" / "sky130.lib.spice"
    cells = pdk / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    for path in (lib, cells):
        if not path.is_file():
            raise DeckError(f"{path} not found")
    return lib, cells


# ngspice reads every section of a library and all of their files before it
# keeps one, which takes about 5 s of each run. The section is written out in
# place instead, as the sign-off writes its decks, so the same files and
# parameters are read in the same order.

def library_section(lib, section):
    """Lines of one .lib section, with each included file named in full."""
    lines, inside = [], False
    for line in Path(lib).read_text().splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if not inside:
            inside = keyword == ".lib" and words[1:] == [section]
            continue
        if keyword == ".endl":
            return lines
        if keyword == ".include" and len(words) == 2:
            path = Path(lib).parent / words[1].strip("'\"")
            if not path.is_file():
                raise DeckError(f"{path}, which section {section} of {lib} includes, not found")
            lines.append(f".include {path}")
        elif keyword in (".lib", ".include", ".inc"):
            raise DeckError(f"cannot read '{line}' in section {section} of {lib}")
        else:
            lines.append(line)
    raise DeckError(f"{lib} holds no complete section {section}")


def kit_lines(corner):
    """The kit's models at one corner and its standard cell netlist."""
    lib, cells = kit_library()
    # a mismatch corner draws its samples from a fixed seed, as the sign-off does
    seed = [".option seed=1"] if corner.endswith("_mm") else []
    return library_section(lib, corner) + seed + [f".include {cells}"]


def extreme_corner(folder, process, rescap, temp):
    """A cell file that reads the kit's process section with its resistors and capacitors
    moved to another side (ss with res and cap high), at temp."""
    lib, cells = kit_library()
    moves = {"parameters_res_nom.spice": f"parameters_res_{rescap}.spice",
             "parameters_cap_nom.spice": f"parameters_cap_{rescap}.spice",
             "res_typical__cap_typical.spice": f"res_{rescap}__cap_{rescap}.spice",
             "res_typical__cap_typical__lin.spice": f"res_{rescap}__cap_{rescap}__lin.spice"}
    lines, moved = [], set()
    for line in library_section(lib, process):
        name = Path(line.split()[-1]).name if line.startswith(".include") else None
        if name in moves:
            path = Path(line.split()[-1]).with_name(moves[name])
            if not path.is_file():
                raise DeckError(f"{path} not found")
            line, moved = f".include {path}", moved | {name}
        lines.append(line)
    if moved != set(moves):
        raise DeckError(f"section {process} of {lib} does not include {sorted(set(moves) - moved)}")
    lines += [f".temp {temp}", f".include {cells}"]
    path = Path(folder) / f"corner_{process}_{rescap}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def run_deck(deck, cells, workdir, params, corner=None, timeout=300):
    """Figures that a deck prints, as {name: [values]}, with cells in place of the DUT.

    With a corner, the kit's models at that corner and its standard cells are
    read first, under the kit's own ngspice settings.
    """
    title, *body = Path(deck).read_text().splitlines()
    lines = [title]
    lines += [f".param {name}={value}" for name, value in params.items()]
    lines += kit_lines(corner) if corner else []
    lines += [Path(cell).read_text() for cell in cells]
    lines += body
    combined = Path(workdir) / "deck.sp"
    combined.write_text("\n".join(lines) + "\n")
    (Path(workdir) / ".spiceinit").write_text(KIT_INIT if corner else "set num_threads=1\n")

    result = subprocess.run(["ngspice", "-b", combined.name], cwd=workdir,
                            capture_output=True, text=True, timeout=timeout)
    log = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        raise DeckError(f"ngspice failed on {deck}:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}",
                        result.stdout)

    return read_figures(result.stdout)


def read_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures


def figure(figures, name, count=1):
    values = figures.get(name, [])
    if len(values) != count:
        raise DeckError(f"{name} printed {len(values)} times, expected {count}")
    return values
