# ----------------------------------------------------------------------------
# __init__.py : bench decks of both variants
# ----------------------------------------------------------------------------

from pathlib import Path

from . import rout, shifter, static, step, supply
from .common import VARIANTS

BENCHES = {
    "static": static.deck,
    "rout":   rout.deck,
    "shifter": shifter.deck,
    "step":   step.deck,
    "supply": supply.deck,
}


def decks():
    """Deck text of every bench, {path under benches/: text}."""
    return {f"{variant.name}/{name}.sp": make(variant)
            for variant in VARIANTS for name, make in BENCHES.items()}


def write(root):
    for path, text in decks().items():
        target = Path(root) / "benches" / path
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(text)
        print(f"bench benches/{path} written")
