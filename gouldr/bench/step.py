# ----------------------------------------------------------------------------
# step.py : full-scale settling and mid-scale glitch bench
# ----------------------------------------------------------------------------

from .common import (NEWTON, bit_of, buffers, current_guard, dut, print_trim, ramp_source,
                     reference, require, select_trim, supplies, title, transient_switch, trim_bits)

RAMP_NS  = 20
EDGE_NS  = 0.1
FIND_NS  = 5
BACK_NS  = 10
STILL    = 0.01
AGREE    = 0.1

# Each transient starts from rest, holds its first code through the vref ramp
# and its first hold, and steps the code at the start of every later hold.
# Every hold after an edge must outlast a bump that ends 50 ns after the edge
# by the look-back of the settled check and the bump's decay to a hundredth
# of the band, so the glitch holds are as long as the full-scale ones.
SETTLE_HOLDS_NS = (40, 72, 72)
GLITCH_HOLDS_NS = (50, 72, 72)

# solver settings
# The settling figure moves by under 0.002 ns from a reltol of 1e-5 to 1e-4,
# while the glitch areas move by 1 to 2 %, so only the glitch transient keeps
# 1e-5. Settling needs the short step limit for the integration of its tail,
# not for interpolation, because at 1 ns the figure comes out up to 0.1 ns
# early. The glitch areas are integrated exactly between time points, so
# they need no short limit at the input edges, which are breakpoints. A fast
# disturbance away from them reads high (1.6 % for a 5 ns pulse with 0.2 ns
# edges 41 ns after an edge).
SETTLE_RELTOL  = "1e-4"
GLITCH_RELTOL  = "1e-5"
SETTLE_STEP_PS = 200
GLITCH_STEP_PS = 2000


def settle_codes(variant):
    return [0, variant.codes - 1, 0]


def glitch_codes(variant):
    return [variant.mid - 1, variant.mid, variant.mid - 1]


def starts_ns(holds):
    """Start of every hold, which is also the end of the hold before, and the stop time last."""
    times = [RAMP_NS]
    for length in holds:
        times.append(times[-1] + length)
    return times


def edges(codes, holds, bit):
    """PWL points of one bit, 0 or 1, over the holds."""
    times = starts_ns(holds)
    level = [code >> bit & 1 for code in codes]
    points = [f"0 {level[0]}"]
    for number in range(1, len(codes)):
        if level[number - 1] != level[number]:
            start = times[number]
            points.append(f"{start:g}n {level[number - 1]} {start + EDGE_NS:g}n {level[number]}")
    return " ".join(points)


def bit_sources(variant, bit):
    """One input bit, decoded from the code node in dc analyses, plus its own edges in the transients."""
    return [f"ba{bit} a{bit} 0 v = {{vlogic}} * ({bit_of('code', bit)} + v(e{bit}))",
            f"ve{bit} e{bit} 0 dc 0 pwl({edges(settle_codes(variant), SETTLE_HOLDS_NS, bit)})"]


def check(condition, message):
    return require("step", condition, message)


# ============================================================================
# Control pieces
# ============================================================================

def run(stop, reltol, step_ps):
    return [
        f"option reltol={reltol}",
        f"tran 10p {stop:g}n 0 {step_ps}p",
        *check(f"time[length(time) - 1] ge {stop:g}n - 1p", "the transient stopped short"),
        "let index = vector(length(time))",
        "let last  = length(time) - 1",
        "let half  = logic_high / 2",
    ]


def holds(first, lengths):
    """Level of out at the end of every hold, numbered from first."""
    lines = []
    times = starts_ns(lengths)
    for offset in range(len(lengths)):
        number, end = first + offset, times[offset + 1]
        lines += [
            f"let end{number}   = vecmax((time le {end:g}n) * index)",
            f"let still{number} = vecmax((time le {end - BACK_NS:g}n) * index)",
            f"let level{number} = v(out)[end{number}]",
        ]
    return lines


def rails(variant):
    return [
        "* rails",
        "* vref is 0 V at the start, so out must start at rest, and it must stay",
        "* within one LSB of the rails throughout.",
        "let top = v(vref)[last]",
        *check(f"(abs(v(out)[0]) le top / {variant.codes}) and (abs(bvref#branch[0]) le 1u)",
               "the transient does not start from rest"),
        *check(f"(vecmin(v(out)) ge -top / {variant.codes})"
               f" and (vecmax(v(out)) le top * {variant.codes + 1} / {variant.codes})",
               "the output leaves the rails"),
    ]


def checks(first, codes):
    """Checks on the levels: settled, alike for a repeated code, and drawing a sane current."""
    numbers = range(first, first + len(codes))
    lines = ["* settled levels"]
    for number in numbers:
        lines += check(f"abs(level{number} - v(out)[still{number}]) le band * {STILL}",
                       f"the output still moves at the end of hold {number}")
    lines += ["", "* repeated codes"]
    for offset, code in enumerate(codes):
        earlier = codes.index(code)
        if earlier < offset:
            lines += check(f"abs(level{first + offset} - level{first + earlier}) le band * {AGREE}",
                           f"holds {first + earlier} and {first + offset} of code {code} end at different levels")
    lines += ["", "* vref current at the end of every hold"]
    for number in numbers:
        lines.append(current_guard("step", f"end{number}", f"end{number}", comment=False))
    return lines


def crossing(variant, number, start, rising):
    """Time of the 50 % point of the MSB edge into hold number, after its buffer."""
    msb = f"b{variant.bits - 1}"
    sense = "lt" if rising else "gt"
    return [
        f"let first  = vecmax((time le {start:g}n) * index)",
        f"let window = vecmax((time le {start + FIND_NS:g}n) * index)",
        f"let before = vecmax((index ge first) * (index le window) * (v({msb}) {sense} half) * index)",
        *check(f"(before ge first) and (before lt window) and (v({msb})[first] {sense} half)",
               f"the {msb} edge into hold {number} was not found"),
        "let after  = before + 1",
        f"let edge   = time[before] + (half - v({msb})[before]) * (time[after] - time[before])"
        f" / (v({msb})[after] - v({msb})[before])",
    ]


def settling(variant, number, rising, name):
    start = starts_ns(SETTLE_HOLDS_NS)[number]
    return [
        f"* settling into hold {number}",
        *crossing(variant, number, start, rising),
        f"let miss    = abs(v(out) - level{number}) - band",
        f"let outside = vecmax((index gt before) * (index le end{number}) * (miss gt 0) * index)",
        *check("outside gt before", f"the output never leaves the band after the edge into hold {number}"),
        *check(f"outside lt end{number}", f"the output does not settle within hold {number}"),
        "let inside  = outside + 1",
        "let settled = time[outside] + miss[outside] * (time[inside] - time[outside])"
        " / (miss[outside] - miss[inside])",
        f"let {name} = (settled - edge) * 1e9",
    ]


def clipped(beyond):
    """Area of out beyond one edge of the band on each segment, with out linear between points."""
    return [
        f"let above_a = {beyond.format(point='first, finish - 1')}",
        f"let above_b = {beyond.format(point='first + 1, finish')}",
        "let over_a  = above_a gt 0",
        "let over_b  = above_b gt 0",
        "let gap     = abs(above_a - above_b) + (above_a eq above_b)",
        "let piece   = piece + span * (over_a * over_b * (above_a + above_b) / 2"
        " + over_a * (1 - over_b) * above_a * above_a / (2 * gap)"
        " + (1 - over_a) * over_b * above_b * above_b / (2 * gap))",
    ]


def glitch(number, name):
    first = len(SETTLE_HOLDS_NS)
    start = starts_ns(GLITCH_HOLDS_NS)[number - first]
    old, new = f"level{number - 1}", f"level{number}"
    return [
        f"* glitch into hold {number}",
        f"let first  = vecmax((time le {start:g}n) * index)",
        f"let finish = end{number}",
        f"let high   = ({old} + {new}) / 2 + abs({old} - {new}) / 2",
        f"let low    = ({old} + {new}) / 2 - abs({old} - {new}) / 2",
        "let span   = time[first + 1, finish] - time[first, finish - 1]",
        "let piece  = span * 0",
        *clipped("v(out)[{point}] - high"),
        *clipped("low - v(out)[{point}]"),
        f"let {name} = mean(piece) * length(piece) * 1e12",
    ]


def settle_transient(variant):
    full = variant.codes - 1
    return [
        "* settling transient",
        "* Its operating point at vref 0 V lands on a false root of the stripe model",
        "* in a plain Newton run at some trim settings (setting 2 at tt), so every",
        "* transient starts with gmin stepping.",
        "option noopiter",
        *run(starts_ns(SETTLE_HOLDS_NS)[-1], SETTLE_RELTOL, SETTLE_STEP_PS),
        "",
        *holds(0, SETTLE_HOLDS_NS),
        "",
        "* endpoint lsb and band",
        f"let lsb  = (level1 - level2) / {full}",
        *check("lsb gt 0", f"the output does not rise from code 0 to code {full}"),
        "let band = settle_lsb * lsb",
        "",
        *rails(variant),
        "",
        *checks(0, settle_codes(variant)),
        "",
        *settling(variant, 1, True, "settle_rise_ns"),
        "",
        *settling(variant, 2, False, "settle_fall_ns"),
        "set settle_plot = $curplot",
    ]


def glitch_transient(variant):
    first = len(SETTLE_HOLDS_NS)
    codes = glitch_codes(variant)
    lines = [
        "* glitch transient",
        "* The bits step to the mid-scale codes, again from rest, and the band of",
        "* the settled check is the one of the settling transient. The part of out",
        "* outside the band is integrated exactly on the straight line between time",
        "* points, so the points where out re-enters the band need no short step.",
    ]
    lines += [f"alter @ve{bit}[pwl] = [ {edges(codes, GLITCH_HOLDS_NS, bit)} ]" for bit in range(variant.bits)]
    lines += [
        *run(starts_ns(GLITCH_HOLDS_NS)[-1], GLITCH_RELTOL, GLITCH_STEP_PS),
        "let band = {$settle_plot}.band",
        "",
        *holds(first, GLITCH_HOLDS_NS),
        "",
        *rails(variant),
        "",
        *checks(first, codes),
        "",
        *glitch(first + 1, "glitch_rise_pvs"),
        "",
        *glitch(first + 2, "glitch_fall_pvs"),
    ]
    return lines


def deck(variant):
    mid = variant.mid
    return "\n".join([
        title(variant, "step", "step response", "full-scale settling and mid-scale glitch"),
        dut(variant),
        "",
        supplies(),
        "",
        "* code, trim, vref and bit sources",
        "* In the dc analyses the bits decode the code node as in the static bench,",
        "* and the edge sources added to them stay at 0. In the transients the code",
        "* node is 0, vref rises from 0 V over the first 20 ns, and the edge sources",
        "* alone switch the bits, together and with 100 ps edges.",
        "vcode code 0 dc 0 pwl(0 0)",
        "vsel  sel  0 0",
        ramp_source(RAMP_NS),
        reference(ramp="ramp"),
        *[line for bit in range(variant.bits) for line in bit_sources(variant, bit)],
        trim_bits(),
        "",
        buffers(variant),
        "",
        "* test current for the trim setting",
        "itest vss out dc 0",
        "",
        ".csparam settle_lsb = {settle_lsb}",
        ".csparam logic_high = {vlogic}",
        ".csparam vref_level = {vdd}",
        NEWTON,
        "",
        ".control",
        "",
        transient_switch("step"),
        "",
        select_trim(variant, "step", hold=f"alter vcode dc = {mid}", held=mid, transient=True,
                    quiet=[f"ve{bit}" for bit in range(variant.bits)]),
        "",
        *settle_transient(variant),
        "",
        *glitch_transient(variant),
        "",
        "* figures",
        "let settle_rise_ns = {$settle_plot}.settle_rise_ns",
        "let settle_fall_ns = {$settle_plot}.settle_fall_ns",
        "let settle_ns  = (settle_rise_ns + settle_fall_ns) / 2 + abs(settle_rise_ns - settle_fall_ns) / 2",
        "let glitch_pvs = (glitch_rise_pvs + glitch_fall_pvs) / 2 + abs(glitch_rise_pvs - glitch_fall_pvs) / 2",
        print_trim(),
        "print settle_rise_ns settle_fall_ns glitch_rise_pvs glitch_fall_pvs",
        "print settle_ns glitch_pvs",
        "",
        ".endc",
        ".end",
        "",
    ])
