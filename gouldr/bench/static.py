# ----------------------------------------------------------------------------
# static.py : static transfer function bench
# ----------------------------------------------------------------------------

from .. import sizing
from .common import (GRAY, NEWTON, READ_NS, buffers, code_bits, code_transient, collect, current_guard,
                     dipped_sweep, dut, every_code, fallback, rails_guard, read_levels, rebuild, reference,
                     staircase_ns, staircase_source, supplies, sweep_codes, title, transient_switch, trim_bits)


def default_setting():
    """The trim design's default setting, which the static bench holds."""
    return sizing.trim_choice().design.default


def measure(variant, order):
    """The dc sweep over the codes of order, or the transient staircase, into swept, iref_codes and vref_top."""
    count = len(order)
    stop = staircase_ns(count, 1)
    return [
        "if transient eq 0",
        dipped_sweep("static", "vcode", "code", count - 1, "sweep",
                     [("swept", "v(out)"), ("iref_codes", "-bvref#branch")], top="vref_top"),
        fallback("static", variant, "vecmin(swept)", "vecmax(swept)", "vref_top", "1", "code sweep"),
        "end",
        "if transient",
        *code_transient("static", variant, 1, count=count),
        f"let swept      = vector({count})",
        f"let iref_codes = vector({count})",
        *read_levels(count, 1, [
            "  let swept[point]      = v(out)[first]",
            "  let iref_codes[point] = -bvref#branch[first]",
        ]),
        f"let vref_top = v(vref)[{stop - READ_NS}]",
        "end",
        f"let top_point = {order.index(variant.codes - 1)}",
    ]


def deck(variant):
    last = variant.codes - 1
    every, measured = every_code(variant), sweep_codes(variant)
    setting = default_setting()
    held = GRAY.index(setting)
    return "\n".join([
        title(variant, "static", f"static transfer function at all {variant.codes} codes",
              "output at every code from one warm sweep"),
        dut(variant),
        "",
        supplies(),
        "",
        "* code, trim, vref and bit sources",
        "* vref rises from 0 V over the ten points before code 0, so the sweep",
        "* starts from the network at rest and follows the one solution from there.",
        "* A cold start at full VREF can land on a false root of the stripe model,",
        "* where one stripe holds over 140 V and turns negative. The sweep index",
        "* reads the code from a table of the sweep order, exact at each integer",
        "* index, and each bit decodes its value plus one half, so that floor() is",
        "* never evaluated on one of its steps. In the transient path the sweep",
        "* index steps up by one every hold.",
        "vcode code 0 0",
        "",
        "* trim",
        "* Out carries no dc current here (no test current, a capacitive load), so",
        "* the setting cannot move it. The bench holds the trim design's default",
        f"* setting {setting}, which is point {held} of the Gray order on vsel.",
        f"vsel  sel  0 {held}",
        reference(),
        code_bits(variant, periods=1, every=True),
        staircase_source(),
        trim_bits(),
        "",
        buffers(variant),
        "",
        ".csparam dnl_limit  = {dnl_limit}",
        ".csparam vref_level = {vdd}",
        ".csparam mismatch   = {MC_MM_SWITCH}",
        NEWTON,
        "",
        ".control",
        "",
        transient_switch("static"),
        f"set trim_index = {held}",
        "",
        "* sweep",
        "* The corners measure every code. A mismatch sample measures only the",
        f"* {len(measured)} codes of the rebuild to save time, which can read a weak switch",
        "* of a binary bit under its true INL.",
        "if mismatch eq 0",
        *measure(variant, every),
        "else",
        *measure(variant, measured),
        "end",
        "",
        f"let ideal_lsb = vref_top / {variant.codes}",
        rails_guard("static", "vecmin(swept)", "vecmax(swept)", "ideal_lsb", top="vref_top"),
        "",
        current_guard("static"),
        "",
        "* endpoint lsb",
        f"let lsb = (swept[top_point] - swept[0]) / {last}",
        "if not (lsb gt 0)",
        f"  echo Error: static: the output does not rise from code 0 to code {last}",
        "  quit 1",
        "end",
        "",
        "* curve",
        "* A sample rebuilds the codes outside its sweep. Each unary level adds its",
        "* own offset, and the binary part scales by the level's own span.",
        "if mismatch eq 0",
        collect(variant, "static", "swept", "vout", every),
        "else",
        rebuild(variant, "static", "swept", "vout"),
        "end",
        "",
        "* figures",
        f"let codes          = vector({variant.codes})",
        "let inl            = (vout - vout[0] - codes * lsb) / lsb",
        "let inl_lsb        = vecmax(abs(inl))",
        f"let dnl_lsb        = vecmax(abs(vout[1,{last}] - vout[0,{last - 1}] - lsb)) / lsb",
        "let dnl_pass       = dnl_lsb le const.dnl_limit",
        "let zero_error_lsb = abs(vout[0] - ideal_lsb / 2) / ideal_lsb",
        f"let full_scale_lsb = abs(vout[{last}] - ideal_lsb * {last + 0.5}) / ideal_lsb",
        f"let inl_mid_lsb    = inl[{variant.mid}]",
        "print inl_lsb dnl_lsb dnl_pass zero_error_lsb full_scale_lsb inl_mid_lsb",
        "setscale codes",
        "wrdata static_vout.txt vout",
        "",
        ".endc",
        ".end",
        "",
    ])
