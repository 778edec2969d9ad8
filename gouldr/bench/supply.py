# ----------------------------------------------------------------------------
# supply.py : rejection of a tone on the logic rail
# ----------------------------------------------------------------------------

from .common import (NEWTON, sweep_index, VREF_MAX_MA, buffers, code_bits, dut, print_trim, ramp_source,
                     reference, require, select_trim, supplies, title, transient_switch, trim_bits)

RAMP_NS       = 20
OP_WINDOW_LSB = 2
TONE_V        = 0.1
TONE_DELAY_NS = 100
TONE_SKIP     = 2
TONE_PERIODS  = 10
TONE_POINTS   = 200


def circuit(variant, tone=False):
    rails = supplies(ac=True)
    if tone:
        rails = rails.replace(" ac 1", f" ac 1 sin({{vlogic}} {TONE_V} {{tone_hz}} {TONE_DELAY_NS}n)")
    return [
        dut(variant),
        "",
        rails,
        "",
        "* code, trim, vref and bit sources",
        "* The code is held at mid-scale. vref follows the trim selection sweeps up",
        "* from 0 V, and the ramp does the same at the start of a transient.",
        f"vcode code 0 {sweep_index(variant, variant.mid)}",
        "vsel  sel  0 0",
        ramp_source(RAMP_NS),
        reference(ramp="ramp"),
        code_bits(variant),
        trim_bits(),
        "",
        buffers(variant),
        "",
        "* test current for the trim setting",
        "itest vss out dc 0",
        "",
        ".csparam tone_hz    = {tone_hz}",
        ".csparam vref_level = {vdd}",
        NEWTON,
        ".option keepopinfo",
    ]


def check(condition, message, bench="supply"):
    return require(bench, condition, message)


def operating_point(variant):
    """Checks on the operating point that the ac analysis solved for itself."""
    return [
        "* operating point of the ac analysis",
        "* keepopinfo stores it as the plot before the ac plot.",
        "setplot previous",
        *check("length(v(out)) eq 1", "the operating point of the ac analysis was not kept"),
        f"let ideal_lsb  = v(vref) / {variant.codes}",
        f"let op_out_lsb = (v(out) - v(vref) * {variant.mid + 0.5} / {variant.codes}) / ideal_lsb",
        "let op_iref_ma = -bvref#branch * 1e3",
        *check(f"abs(op_out_lsb) le {OP_WINDOW_LSB}",
               f"the output of the ac operating point lies $&op_out_lsb LSB from mid-scale,"
               f" more than {OP_WINDOW_LSB}"),
        *check(f"(op_iref_ma ge -1m) and (op_iref_ma le {VREF_MAX_MA})",
               f"the current from vref at the ac operating point is $&op_iref_ma mA,"
               f" outside 0 to {VREF_MAX_MA} mA"),
        "set op_out_lsb = $&op_out_lsb",
        "set op_iref_ma = $&op_iref_ma",
        "setplot next",
    ]


def deck(variant):
    return "\n".join([
        title(variant, "supply", "logic supply rejection", "tone on vlogic to the output at mid-scale"),
        *circuit(variant),
        "",
        ".control",
        "",
        transient_switch("supply"),
        "",
        select_trim(variant, "supply", transient=True),
        "",
        "* ac",
        "* The ac analysis solves its operating point cold at full VREF, and a plain",
        "* Newton run from there lands on a false root of the stripe model at some",
        "* trim settings (setting 6 at tt and 1 at ss for gouldr_dac8). Gmin stepping",
        "* from the start found the physical point at every setting of both",
        "* variants at tt, ss and ff.",
        "option noopiter",
        "let tone = const.tone_hz",
        "ac lin 1 $&tone $&tone",
        "",
        *operating_point(variant),
        "",
        "* figure",
        "let gain = abs(v(out)) / abs(v(vlogic))",
        *check("gain gt 0", "the output does not respond to vlogic"),
        "let rejection_db = -20 * log10(gain)",
        print_trim(),
        "echo op_out_lsb = $op_out_lsb",
        "echo op_iref_ma = $op_iref_ma",
        "print rejection_db",
        "",
        ".endc",
        ".end",
        "",
    ])


def tone_deck(variant):
    """The same circuit with a tone of TONE_V on vlogic in a transient, for comparison with deck()."""
    start = TONE_DELAY_NS * 1e-9
    points = TONE_PERIODS * TONE_POINTS
    return "\n".join([
        title(variant, "supply_tone", "logic supply rejection in a transient",
              "tone on vlogic in a transient"),
        *circuit(variant, tone=True),
        "",
        ".control",
        "",
        select_trim(variant, "supply_tone"),
        "",
        "* transient",
        f"* The tone starts at {TONE_DELAY_NS} ns, once vref has ramped up, and its first",
        f"* {TONE_SKIP} periods are left out. The operating point at vref 0 V starts",
        "* with gmin stepping, as in the step bench.",
        "option noopiter",
        "let period = 1 / const.tone_hz",
        f"let step   = period / {TONE_POINTS}",
        f"let finish = {start:g} + {TONE_SKIP + TONE_PERIODS} * period",
        "tran $&step $&finish 0 $&step",
        *check(f"time[length(time) - 1] ge ({start:g} + {TONE_SKIP + TONE_PERIODS} / const.tone_hz) * 0.999999",
               "the transient stopped short", "supply_tone"),
        "let top = v(vref)[length(time) - 1]",
        *check(f"(abs(v(out)[0]) le top / {variant.codes}) and (abs(bvref#branch[0]) le 1u)",
               "the transient does not start from rest", "supply_tone"),
        *check(f"abs(v(out)[length(time) - 1] - top * {variant.mid + 0.5} / {variant.codes})"
               f" le {OP_WINDOW_LSB} * top / {variant.codes}",
               f"the output does not end within {OP_WINDOW_LSB} LSB of mid-scale", "supply_tone"),
        "linearize v(out) v(vlogic)",
        "",
        "* amplitude at the tone over whole periods",
        f"let first  = length(time) - 1 - {points}",
        "let window = time[first, length(time) - 2]",
        f"let phase  = 2 * pi * const.tone_hz * (window - {start:g})",
        "let vout   = v(out)[first, length(time) - 2]",
        "let vrail  = v(vlogic)[first, length(time) - 2]",
        "let out_amplitude  = sqrt(mean(vout * sin(phase)) ^ 2 + mean(vout * cos(phase)) ^ 2) * 2",
        "let rail_amplitude = sqrt(mean(vrail * sin(phase)) ^ 2 + mean(vrail * cos(phase)) ^ 2) * 2",
        "let tone_rejection_db = -20 * log10(out_amplitude / rail_amplitude)",
        print_trim(),
        "print out_amplitude rail_amplitude tone_rejection_db",
        "",
        ".endc",
        ".end",
        "",
    ])
