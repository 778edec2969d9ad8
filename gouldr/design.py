# ----------------------------------------------------------------------------
# design.py : sized values that the generators draw
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from .model import Network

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


# Each half of a 2R path, and each R, is an array of stripes: series groups
# of parallel stripes, all of one width and length.

@dataclass(frozen=True)
class UnitDesign:
    stripe_width_um: float
    stripe_length_um: float
    nmos: Switch
    pmos: Switch
    name: str = "gouldr_unit"
    series: int = 1
    parallel: int = 1

    @property
    def stripe_model(self):
        code = f"{self.stripe_width_um:.2f}".replace(".", "p")
        return f"sky130_fd_pr__res_xhigh_po_{code}"


@dataclass(frozen=True)
class Shifter:
    pull_down: Switch
    latch: Switch
    driver_n: Switch
    driver_p: Switch


# Rf is fixed stripes in parallel, and branch k holds multiple 2^k stripes
# in parallel in series with a transmission gate of 2^k unit gates.

@dataclass(frozen=True)
class TrimDesign:
    stripe_width_um:  float
    stripe_length_um: float
    stripe_ohm:       float
    fixed:            int
    nmos:             Switch
    pmos:             Switch
    default:          int
    inverter_n:       Switch
    inverter_p:       Switch
    bits:             int = 3
    multiple:         int = 1

    @property
    def settings(self):
        return 2 ** self.bits

    @property
    def stripe_model(self):
        code = f"{self.stripe_width_um:.2f}".replace(".", "p")
        return f"sky130_fd_pr__res_xhigh_po_{code}"


# units holds one source unit per path in model order: the Nb binary paths
# (b0 first), the 2^Nu - 1 unary paths (t1 first), then the termination
# path to vref and the one to vss.

@dataclass(frozen=True)
class BlockDesign:
    name: str
    nb: int
    nu: int
    units: tuple
    link_length_um: float
    shifter: Shifter
    trim: TrimDesign

    @property
    def network(self):
        return Network(self.nb, self.nu)

    @property
    def bits(self):
        return self.network.bits

    @property
    def unary(self):
        return self.network.unary

    @property
    def unit(self):
        return self.units[-1]
