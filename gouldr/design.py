# ----------------------------------------------------------------------------
# design.py : sized values that the generators draw
# ----------------------------------------------------------------------------

from dataclasses import dataclass

GRID_UM = 0.005

# widths that the PDK models and draws for res_xhigh_po
STRIPE_WIDTHS_UM = (0.35, 0.69, 1.41, 2.85, 5.73)


def snap(value_um):
    return round(round(value_um / GRID_UM) * GRID_UM, 3)


@dataclass(frozen=True)
class Switch:
    fingers: int
    finger_um: float
    length_um: float = 0.5

    @property
    def width_um(self):
        return round(self.fingers * self.finger_um, 3)


@dataclass(frozen=True)
class UnitDesign:
    stripe_width_um: float
    stripe_length_um: float
    nmos: Switch
    pmos: Switch
    name: str = "gouldr_unit"

    @property
    def stripe_model(self):
        code = f"{self.stripe_width_um:.2f}".replace(".", "p")
        return f"sky130_fd_pr__res_xhigh_po_{code}"
