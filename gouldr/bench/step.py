# ----------------------------------------------------------------------------
# step.py : full-scale settling and mid-scale glitch bench
# ----------------------------------------------------------------------------

from .common import (NEWTON, bit_of, buffers, current_guard, dut, print_trim, ramp_source,
                     reference, require, select_trim, supplies, title, transient_switch, trim_bits)

RAMP_NS = 20
HOLD_NS = 120
EDGE_NS = 0.1
STEP_PS = 100
FIND_NS = 5
STILL   = 0.01
AGREE   = 0.1


def codes(variant):
    """Code of each hold, from the start of the transient to its end."""
    full, mid = variant.codes - 1, variant.mid
    return [0, full, 0, mid - 1, mid, mid - 1]


def edge_ns(number):
    """Start of the input edge into hold number, which is also the end of the hold before."""
    return RAMP_NS + number * HOLD_NS


def stop_ns(variant):
    return edge_ns(len(codes(variant)))


def level(bit, code):
    return "{vlogic}" if code >> bit & 1 else "0"


def bit_sources(variant, bit):
    """One input bit, decoded from the code node in dc analyses, plus its own edges in the transient."""
    sequence = codes(variant)
    points = [f"0 {level(bit, sequence[0])}"]
    for number in range(1, len(sequence)):
        before, after = level(bit, sequence[number - 1]), level(bit, sequence[number])
        if before != after:
            start = edge_ns(number)
            points.append(f"{start:g}n {before} {start + EDGE_NS:g}n {after}")
    return [f"ba{bit} a{bit} e{bit} v = {{vlogic}} * ({bit_of('code', bit)})",
            f"ve{bit} e{bit} 0 dc 0 pwl({' '.join(points)})"]


def check(condition, message):
    return require("step", condition, message)


# ============================================================================
# Control pieces
# ============================================================================

def holds(variant):
    """Level of out at the end of every hold."""
    lines = [
        "* final values",
        f"* The final value of each level is out at the end of its {HOLD_NS} ns hold,",
        "* which is over 40 time constants of 1.1 kOhm and 2.5 pF.",
    ]
    for number in range(len(codes(variant))):
        end = edge_ns(number + 1)
        lines += [
            f"let end{number}   = vecmax((time le {end:g}n) * index)",
            f"let still{number} = vecmax((time le {end - HOLD_NS / 4:g}n) * index)",
            f"let level{number} = v(out)[end{number}]",
        ]
    return lines


def checks(variant):
    """Checks on the levels: settled, alike for a repeated code, and drawing a sane current."""
    lines = ["* settled levels"]
    for number in range(len(codes(variant))):
        lines += check(f"abs(level{number} - v(out)[still{number}]) le band * {STILL}",
                       f"the output still moves at the end of hold {number}")
    lines += ["", "* repeated codes"]
    sequence = codes(variant)
    for number, code in enumerate(sequence):
        first = sequence.index(code)
        if first < number:
            lines += check(f"abs(level{number} - level{first}) le band * {AGREE}",
                           f"holds {first} and {number} of code {code} end at different levels")
    lines += ["", "* vref current at the end of every hold"]
    for number in range(len(sequence)):
        lines.append(current_guard("step", f"end{number}", f"end{number}", comment=False))
    return lines


def crossing(variant, number, rising):
    """Time of the 50 % point of the MSB edge into hold number, after its buffer."""
    msb = f"b{variant.bits - 1}"
    sense = "lt" if rising else "gt"
    return [
        f"let first  = vecmax((time le {edge_ns(number):g}n) * index)",
        f"let window = vecmax((time le {edge_ns(number) + FIND_NS:g}n) * index)",
        f"let before = vecmax((index ge first) * (index le window) * (v({msb}) {sense} half) * index)",
        *check(f"(before ge first) and (before lt window) and (v({msb})[first] {sense} half)",
               f"the {msb} edge into hold {number} was not found"),
        "let after  = before + 1",
        f"let edge   = time[before] + (half - v({msb})[before]) * (time[after] - time[before])"
        f" / (v({msb})[after] - v({msb})[before])",
    ]


def settling(variant, number, rising, name):
    final = f"level{number}"
    return [
        f"* settling into hold {number}",
        *crossing(variant, number, rising),
        f"let miss    = abs(v(out) - {final}) - band",
        f"let outside = vecmax((index gt before) * (index le end{number}) * (miss gt 0) * index)",
        *check("outside gt before", f"the output never leaves the band after the edge into hold {number}"),
        *check(f"outside lt end{number}", f"the output does not settle within hold {number}"),
        "let inside  = outside + 1",
        "let settled = time[outside] + miss[outside] * (time[inside] - time[outside])"
        " / (miss[outside] - miss[inside])",
        f"let {name} = (settled - edge) * 1e9",
    ]


def glitch(number, name):
    old, new = f"level{number - 1}", f"level{number}"
    return [
        f"* glitch into hold {number}",
        f"let first  = vecmax((time le {edge_ns(number):g}n) * index)",
        f"let high   = ({old} + {new}) / 2 + abs({old} - {new}) / 2",
        f"let low    = ({old} + {new}) / 2 - abs({old} - {new}) / 2",
        "let excess = (v(out) - high + abs(v(out) - high)) / 2 + (low - v(out) + abs(low - v(out))) / 2",
        "let area   = integ(excess)",
        f"let {name} = (area[end{number}] - area[first]) * 1e12",
    ]


def deck(variant):
    full, mid = variant.codes - 1, variant.mid
    stop = f"{stop_ns(variant):g}n"
    return "\n".join([
        title(variant, "step", "step response", "full-scale settling and mid-scale glitch"),
        dut(variant),
        "",
        supplies(),
        "",
        "* code, trim, vref and bit sources",
        "* In the dc analyses the bits decode the code node as in the static bench,",
        "* and the edge sources in series with them stay at 0 V. In the transient",
        "* the code node is 0, vref rises from 0 V over the first 20 ns, and the",
        "* edge sources alone switch the bits, together and with 100 ps edges.",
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
        "* transient",
        "* Its operating point at vref 0 V lands on a false root of the stripe model",
        "* in a plain Newton run at some trim settings (setting 2 at tt), so it",
        "* starts with gmin stepping. A 100 ps step limit with linear interpolation",
        "* between points places the settling instant within about 10 ps of a run",
        "* at a 10 ps limit.",
        "option noopiter",
        f"tran 10p {stop} 0 {STEP_PS}p",
        *check(f"time[length(time) - 1] ge {stop} - 1p", "the transient stopped short"),
        "let index = vector(length(time))",
        "let last  = length(time) - 1",
        "let half  = logic_high / 2",
        "",
        *holds(variant),
        "",
        "* endpoint lsb and band",
        f"let lsb  = (level1 - level2) / {full}",
        *check("lsb gt 0", f"the output does not rise from code 0 to code {full}"),
        "let band = settle_lsb * lsb",
        "",
        "* rails",
        "* vref is 0 V at the start, so out must start at rest, and it must stay",
        "* within one LSB of the rails throughout.",
        "let top = v(vref)[last]",
        *check(f"(abs(v(out)[0]) le top / {variant.codes}) and (abs(bvref#branch[0]) le 1u)",
               "the transient does not start from rest"),
        *check(f"(vecmin(v(out)) ge -top / {variant.codes})"
               f" and (vecmax(v(out)) le top * {variant.codes + 1} / {variant.codes})",
               "the output leaves the rails"),
        "",
        *checks(variant),
        "",
        *settling(variant, 1, True, "settle_rise_ns"),
        "",
        *settling(variant, 2, False, "settle_fall_ns"),
        "",
        *glitch(4, "glitch_rise_pvs"),
        "",
        *glitch(5, "glitch_fall_pvs"),
        "",
        "* figures",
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
