# ----------------------------------------------------------------------------
# sizing.py : source unit sizing from the kit facts
# ----------------------------------------------------------------------------

import math

from . import kit, network
from .design import STRIPE_WIDTHS_UM, BlockDesign, Shifter, Switch, UnitDesign, snap

# ============================================================================
# Switch on-resistance per width
# ============================================================================
# DC run of the kit models at tt, 27 C, VGS 3.3 V, L 0.5 um, 10 mV across
# the device. Ro of a switch is this figure divided by its total width.

RON_N_OHM_UM = 2160.0
RON_P_OHM_UM = 6880.0

R0_OHM        = 1000.0
NU            = 4
RO_SHARE      = 0.01
STRIPE_UM     = 2.85
SWITCH_L_UM   = 0.5
NMOS_FINGERS  = 8
PMOS_FINGERS  = 8


def two_r_ohm(r0_ohm=R0_OHM, nu=NU):
    return 2 * network.unit_resistance(r0_ohm, nu)


def switch_for(ron_ohm_um, target_ohm, fingers):
    finger = snap(ron_ohm_um / target_ohm / fingers)
    return Switch(fingers=fingers, finger_um=finger, length_um=SWITCH_L_UM)


def predicted_ro(switch, ron_ohm_um):
    return ron_ohm_um / switch.width_um


def size_unit(facts=None, stripe_um=STRIPE_UM, r0_ohm=R0_OHM, nu=NU):
    if stripe_um not in STRIPE_WIDTHS_UM:
        raise ValueError(f"res_xhigh_po comes in {STRIPE_WIDTHS_UM} um, not {stripe_um}")
    facts = facts or kit.load()
    path = two_r_ohm(r0_ohm, nu)
    ro_target = RO_SHARE * path

    nmos = switch_for(RON_N_OHM_UM, ro_target, NMOS_FINGERS)
    pmos = switch_for(RON_P_OHM_UM, ro_target, PMOS_FINGERS)

    # the two stripes share the path less the mean switch resistance
    ro = 0.5 * (predicted_ro(nmos, RON_N_OHM_UM) + predicted_ro(pmos, RON_P_OHM_UM))
    length = kit.stripe_length_for(facts, stripe_um, (path - ro) / 2)
    if not math.isfinite(length) or length <= 0:
        raise ValueError(f"no stripe of {stripe_um} um gives {path:.0f} Ohm")

    return UnitDesign(stripe_width_um=stripe_um, stripe_length_um=snap(length),
                      nmos=nmos, pmos=pmos)


# ============================================================================
# Block
# ============================================================================

SHIFTER = Shifter(pull_down=Switch(1, 4.0), latch=Switch(1, 1.0, 1.0),
                  driver_n=Switch(1, 3.0), driver_p=Switch(1, 9.0))

BLOCK_NAMES = {(4, 4): "gouldr_dac8", (2, 4): "gouldr_dac6"}


def size_block(nb, nu, facts=None, r0_ohm=R0_OHM):
    facts = facts or kit.load()
    unit = size_unit(facts, r0_ohm=r0_ohm, nu=nu)
    r_ohm = network.unit_resistance(r0_ohm, nu)
    link = kit.stripe_length_for(facts, unit.stripe_width_um, r_ohm * unit.parallel / unit.series)
    paths = nb + 2 ** nu - 1 + 2
    name = BLOCK_NAMES.get((nb, nu), f"gouldr_dac{nb + nu}_{nb}p{nu}")
    return BlockDesign(name=name, nb=nb, nu=nu, units=(unit,) * paths,
                       link_length_um=snap(link), shifter=SHIFTER)
