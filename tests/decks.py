# ----------------------------------------------------------------------------
# decks.py : runs a bench deck on a stand-in cell
# ----------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


class DeckError(RuntimeError):
    pass


def run_deck(deck, cells, workdir, params):
    """Figures that a deck prints, as {name: [values]}, with cells in place of the DUT."""
    title, *body = Path(deck).read_text().splitlines()
    lines = [title]
    lines += [f".param {name}={value}" for name, value in params.items()]
    lines += [Path(cell).read_text() for cell in cells]
    lines += body
    combined = Path(workdir) / "deck.sp"
    combined.write_text("\n".join(lines) + "\n")
    (Path(workdir) / ".spiceinit").write_text("set num_threads=1\n")

    result = subprocess.run(["ngspice", "-b", combined.name], cwd=workdir,
                            capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        raise DeckError(f"ngspice failed on {deck}:\n{log[-2000:]}")

    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures


def figure(figures, name, count=1):
    values = figures.get(name, [])
    if len(values) != count:
        raise DeckError(f"{name} printed {len(values)} times, expected {count}")
    return values
