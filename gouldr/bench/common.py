# ----------------------------------------------------------------------------
# common.py : deck pieces that every bench shares
# ----------------------------------------------------------------------------

from dataclasses import dataclass

TRIM_BITS    = 3
TRIM_TARGET  = 1000
TEST_CURRENT = "10u"
RAMP_POINTS  = 10
VREF_MAX_MA  = 3

# dipped sweeps
# ngspice starts each point of a dc sweep from an extrapolation of the two
# points before, and once a MOS device holds 3.5 V it lets the next iterate
# rise to three times that plus 2 V. At VREF 3.6 V a level shifter flip, or a
# step of vref that the extrapolation misses, drives the ladder nodes to about
# 1e10 V, where the stripe current saturates against the shunt and a false
# root is accepted. Above 3.4 V vref therefore dips to 3.0 V between whole
# values as a cosine over 16 sweep points, so every code changes at 3.0 V and
# is read at VREF. Eight points per code left the branch at ff.
DIP_ABOVE = 3.4
DIP_VREF  = 3.0
DIP_STEPS = 16          # a power of two, so that the sweep adds its steps exactly

# transient path
RISE_NS        = 200    # vref ramp from 0 V, slow enough that out follows it with every switch off
HOLD_NS        = 40     # settles out to within 5e-6 LSB at tt and ss, where 30 ns leaves 5e-5 LSB
EDGE_NS        = 1      # edges of the trim and test sources
STEP_NS        = 1      # a longer step crosses a latch flip unresolved and can end on a false root
READ_NS        = 2      # each level is read this long before the next edge


@dataclass(frozen=True)
class Variant:
    name: str
    nb:   int
    nu:   int

    @property
    def bits(self):
        return self.nb + self.nu

    @property
    def codes(self):
        return 2 ** self.bits

    @property
    def mid(self):
        return 2 ** (self.bits - 1)

    @property
    def cell(self):
        return f"gouldr_{self.name}"

    @property
    def settings(self):
        return 2 ** TRIM_BITS

    @property
    def ports(self):
        return ([f"b{bit}" for bit in range(self.bits)] + [f"trim{bit}" for bit in range(TRIM_BITS)]
                + ["out", "vref", "vlogic", "vss"])


VARIANTS = (Variant("dac8", 4, 4), Variant("dac6", 2, 4))


def rule(char="-"):
    return "* " + char * 76


def title(variant, bench, line, description):
    """Title line and banner of a generated deck."""
    return "\n".join([
        f"* {variant.cell} {line}",
        rule(),
        f"* {bench}.sp : {description}",
        rule(),
        "* Written by gouldr/bench (make benches) for this variant, so edit the",
        "* generator rather than this file.",
        "",
    ])


def section(name):
    return f"\n* {name}"


def dut(variant):
    return f"xdut {' '.join(variant.ports)} {variant.cell}"


def supplies(vlogic="{vlogic}", ac=False):
    tone = " ac 1" if ac else ""
    return "\n".join([
        section("supplies and load").lstrip("\n"),
        f"vlogic vlogic 0   dc {vlogic}{tone}",
        "vss    vss    0   0",
        "cload  out    vss {cload}",
        "",
        "* The first point of each sweep starts every node at 0 V, where vref starts.",
        "* From the point before, or from the device models' own starting values,",
        "* the Newton run can keep out at several volts while every switch is off,",
        "* or reach a root where current circulates through stripes past their pole",
        "* (out at -0.7 V at ss).",
        ".nodeset all=0",
    ])


def bit_of(node, bit):
    """Level of one bit of the value on node, which is clamped at 0 below."""
    low, high = 2 ** bit, 2 ** (bit + 1)
    return (f"floor((max(v({node}), 0) + 0.5) / {low})"
            f" - 2 * floor((max(v({node}), 0) + 0.5) / {high})")


def reference(ramp="code", level="{vdd}"):
    """vref, rising from 0 V while the ramp node or the trim selection passes -10 to 0.

    Between whole values of code and sel it dips by the voltage on dip, which
    is 0 V except in the dc sweeps of dipped_sweep().
    """
    return "\n".join([
        f"* Above a VREF of {DIP_ABOVE} V the dc sweeps set vdip, and vref dips to {DIP_VREF} V",
        "* between whole values of code and sel.",
        "vdip  dip  0 0",
        f"bvref vref 0 v = ({level} - v(dip) * (1 - cos(2 * pi * v(code)) * cos(2 * pi * v(sel))) / 2)"
        f" * min(1, max(0, (min(v({ramp}), v(sel)) + {RAMP_POINTS}) / {RAMP_POINTS}))",
    ])


def ramp_source(ns):
    """Ramp node for reference(), at 0 in dc analyses and passing -10 to 0 over the first ns of a transient."""
    return f"vramp ramp 0 dc 0 pwl(0 -{RAMP_POINTS} {ns}n 0)"


# The code sweeps measure only a subset of the codes and rebuild the others
# from it. With u the unary level and l the binary part, the subset holds
# every l at u = 0, then l = 0 and the binary full scale at every other u.
# The binary part at u = 0 takes a reflected Gray order, so that each step
# flips one level shifter. The next step takes l back to 0 with u = 1, and
# from there each step either moves u by one or flips every binary bit. A
# step that flips five shifters at once (code 127 to 128) can send a Newton
# run to a false root of the stripe model, so no step flips both groups
# apart from the one into u = 1, which flips one binary bit.

def sweep_codes(variant):
    """The code at each point of a code sweep."""
    size = 2 ** variant.nb
    codes = [lower ^ (lower >> 1) for lower in range(size)]
    for upper in range(1, 2 ** variant.nu):
        ends = (upper * size, upper * size + size - 1)
        codes += ends if upper % 2 else ends[::-1]
    return codes


def every_code(variant):
    """Every code in one sweep: the unary level in order, the binary part in reflected Gray order.

    The binary part runs forward at even levels and backward at odd ones, so
    each step flips exactly one level shifter, and a step to the next level
    keeps the binary part.
    """
    size = 2 ** variant.nb
    gray = [lower ^ (lower >> 1) for lower in range(size)]
    codes = []
    for upper in range(2 ** variant.nu):
        codes += [upper * size + lower for lower in (gray if upper % 2 == 0 else gray[::-1])]
    return codes


def sweep_points(variant):
    return len(sweep_codes(variant))


def sweep_index(variant, code):
    return sweep_codes(variant).index(code)


def code_table(codes):
    return ", ".join(f"{point}, {code}" for point, code in enumerate(codes))


def code_bits(variant, node="code", periods=None, every=False):
    """Bits of the code at sweep point v(node), through a table of the sweep order.

    With periods, the sweep point also steps up by one every periods holds of a
    transient once vref is up, where the deck's staircase parameter is 1. With
    every, the table holds every code at the corners and the measured codes
    in a mismatch sample, where the kit sets MC_MM_SWITCH.
    """
    last = len(every_code(variant) if every else sweep_codes(variant)) - 1
    index = f"v({node})"
    if periods:
        stairs = f"floor((time - {RISE_NS + EDGE_NS / 2:g}n) / {periods * HOLD_NS}n)"
        index += f" + {{staircase}} * min({last}, max(0, {stairs}))"
    lines = [f"bindex index 0 v = floor(max({index}, 0) + 0.5)"]
    if every:
        lines += [
            f"bevery    every    0 v = pwl(v(index), {code_table(every_code(variant))})",
            f"bmeasured measured 0 v = pwl(v(index), {code_table(sweep_codes(variant))})",
            "bword     word     0 v = {MC_MM_SWITCH} > 0.5 ? v(measured) : v(every)",
        ]
    else:
        lines.append(f"bword  word  0 v = pwl(v(index), {code_table(sweep_codes(variant))})")
    for bit in range(variant.bits):
        lines.append(f"ba{bit} a{bit} 0 v = {{vlogic}} * ({bit_of('word', bit)})")
    return "\n".join(lines)


def collect(variant, bench, sweep, result, order, label=None):
    """Control lines that put vector sweep, taken in order, into result in code order.

    The run is voided unless every code of order lands exactly once. label
    names the curve in the message and in the vectors of the check.
    """
    codes = variant.codes
    measured = set(order)
    label = label or result
    wanted = f"{label}_wanted"
    flags = " ".join("1" if code in measured else "0" for code in range(codes))
    return "\n".join([
        f"compose sweep_code values {' '.join(str(code) for code in order)}",
        f"compose {wanted} values {flags}",
        f"let {result} = vector({codes}) * 0",
        f"let {label}_count = vector({codes}) * 0",
        "let point = 0",
        f"while point lt {len(order)}",
        "  let position = sweep_code[point]",
        f"  let {result}[position] = {sweep}[point]",
        f"  let {label}_count[position] = {label}_count[position] + 1",
        "  let point = point + 1",
        "end",
        *require(bench, f"vecmax(abs({label}_count - {wanted})) eq 0",
                 f"the sweep behind {label} does not hold each"
                 f"{'' if len(measured) == codes else ' measured'} code once"),
    ])


def rebuild(variant, bench, sweep, result):
    """Control lines that put vector sweep, in sweep order, into result at every code.

    A measured code keeps its value. Every other code is
    V(u, l) = V(u, 0) + V(0, l) - V(0, 0) + e(u) w(l), where
    e(u) = V(u, top) - V(u, 0) - V(0, top) + V(0, 0) and
    w(l) = (V(0, l) - V(0, 0)) / (V(0, top) - V(0, 0)), top = 2^nb - 1.
    """
    size, codes = 2 ** variant.nb, variant.codes
    return "\n".join([
        collect(variant, bench, sweep, f"{result}_read", sweep_codes(variant), label=result),
        f"let {result}_span = {result}_read[{size - 1}] - {result}_read[0]",
        *require(bench, f"{result}_span gt 0",
                 f"the sweep behind {result} does not rise over the binary codes at unary level 0"),
        f"let {result}_built = vector({codes}) * 0",
        "let level = 0",
        f"while level lt {2 ** variant.nu}",
        f"  let row = level * {size}",
        f"  let top = row + {size - 1}",
        f"  let bend = {result}_read[top] - {result}_read[row] - {result}_read[{size - 1}] + {result}_read[0]",
        "  let column = 0",
        f"  while column lt {size}",
        "    let position = row + column",
        f"    let weight = ({result}_read[column] - {result}_read[0]) / {result}_span",
        f"    let {result}_built[position] = {result}_read[row] + {result}_read[column] - {result}_read[0]"
        " + bend * weight",
        "    let column = column + 1",
        "  end",
        "  let level = level + 1",
        "end",
        f"let {result} = {result}_wanted * {result}_read + (1 - {result}_wanted) * {result}_built",
    ])


# The selection sweep takes the settings in Gray order, so that one trim
# shifter flips at each step. Where three flip together (setting 3 to 4) the
# Newton run can land on a root with out near -1 V.
GRAY = tuple(index ^ (index >> 1) for index in range(2 ** TRIM_BITS))


def trim_bits():
    lines = []
    for bit in range(TRIM_BITS):
        level = bit_of("sel", bit)
        if bit + 1 < TRIM_BITS:
            upper = bit_of("sel", bit + 1)
            level = f"({level}) + ({upper}) - 2 * ({level}) * ({upper})"
        lines.append(f"bs{bit} s{bit} 0 v = {{vlogic}} * ({level})")
    return "\n".join(lines)


def buffers(variant):
    """Every input of the block driven through a kit buffer on vlogic."""
    lines = [section("input buffers").lstrip("\n")]
    for bit in range(variant.bits):
        lines.append(f"xbuf{bit} a{bit} vss vss vlogic vlogic b{bit} sky130_fd_sc_hd__buf_1")
    for bit in range(TRIM_BITS):
        lines.append(f"xtrimbuf{bit} s{bit} vss vss vlogic vlogic trim{bit} sky130_fd_sc_hd__buf_1")
    return "\n".join(lines)


NEWTON = """
* A point whose Newton run stops at the default 50 iterations falls back on
* gmin stepping, which can leave the branch that the sweep follows. The latch
* of each level shifter can take more than that where it flips.
.option itl2=400

* Without a floor on every node, a Newton iterate overflows the field term of
* a stripe in some mismatch samples (samples 1, 10 and 22 of gouldr_dac8 at
* tt) and the run falls back on a cold start. A 1 TOhm shunt on every node
* is enough, and it moves the output by under 1e-4 LSB.
.option rshunt=1e12

* Rout is the difference of two sweeps, 10 mV apart, so the default reltol
* of 1e-3 lets a code where many switches flip read 100 Ohm off.
.option reltol=1e-5"""


# ============================================================================
# Transient path
# ============================================================================

def staircase(levels, periods):
    """PWL points that rise from -10 to the first level over RISE_NS and then hold each level periods holds."""
    span = periods * HOLD_NS
    points = [f"0 -{RAMP_POINTS}", f"{RISE_NS}n {levels[0]}"]
    for number in range(1, len(levels)):
        edge = RISE_NS + number * span
        points.append(f"{edge}n {levels[number - 1]} {edge + EDGE_NS}n {levels[number]}")
    return points


def staircase_ns(count, periods):
    return RISE_NS + count * periods * HOLD_NS


def staircase_source():
    """The deck parameter that turns the code staircase on, 0 in every dc analysis."""
    return "\n".join([
        "* The code staircase of the transient path is a function of time, scaled",
        "* by a parameter that stays 0 until that path sets it (alterparam, then",
        "* reset), so every dc analysis sees the sweep point alone. A source with a",
        "* transient function is avoided because its presence lets a dc sweep run",
        "* on past a point without a solution.",
        ".param staircase = 0",
    ])


def test_pulse():
    """Test current in the second hold of every pair of holds."""
    return (f"0 {TEST_CURRENT} {RISE_NS + HOLD_NS}n {EDGE_NS}n {EDGE_NS}n"
            f" {HOLD_NS - EDGE_NS}n {2 * HOLD_NS}n")


def transient_switch(bench):
    """Control lines that start the bench on its dc path, with the flag transient clear."""
    return "\n".join([
        "* path",
        "* The transient staircase runs only where a dc sweep has left its branch.",
        *require(bench, "const.vref_level gt 0", "vref_level cannot be read"),
        "let transient = 0",
    ])


def run_transient(bench, what, stop):
    """A transient from rest on a 1 ns grid, voided when it stops short."""
    return [
        "* The reltol of the dc sweeps would hold the steps far below the cap. At",
        "* 1e-3 every code read within 1e-4 LSB of a dc sweep at a reltol of 1e-7 on",
        "* the schematic at tt, and within 3e-4 LSB on the extracted block at ff.",
        "option reltol=1e-3",
        f"tran {STEP_NS}n {stop}n 0 {STEP_NS}n uic",
        *require(bench, f"time[length(time) - 1] ge {stop}n - 1p", f"the {what} transient stopped short"),
        "linearize v(out) v(vref) bvref#branch",
        *require(bench, f"length(time) gt {stop - READ_NS}", f"the {what} transient stopped short"),
    ]


def code_transient(bench, variant, periods, test=False, count=None):
    """The code staircase from rest at the chosen setting, one step every periods holds.

    count is the number of sweep points, by default the measured codes.
    """
    stop, span = staircase_ns(count or sweep_points(variant), periods), periods * HOLD_NS
    lines = [
        "alterparam staircase = 1",
        "reset",
        f"alter @vcode[pwl] = [ 0 -{RAMP_POINTS} {RISE_NS}n 0 ]",
        "alter vsel dc = $trim_index",
        "* The code steps halfway through each edge of a pulse on vsel that keeps",
        "* the setting. The pulse's edges are time points of the transient, so the",
        "* step is taken with short time steps and the latches' flips are resolved.",
        f"alter @vsel[pulse] = [ $trim_index $trim_index {RISE_NS + span}n {EDGE_NS}n {EDGE_NS}n"
        f" {span - 2 * EDGE_NS}n {span}n ]",
    ]
    if test:
        lines.append(f"alter @itest[pulse] = [ {test_pulse()} ]")
    return lines + run_transient(bench, "code", stop)


def read_levels(count, periods, body):
    """A loop over the levels of a staircase, with first and second at the ends of its first two holds."""
    return [
        "let point = 0",
        f"while point lt {count}",
        f"  let first  = {RISE_NS + HOLD_NS - READ_NS} + point * {periods * HOLD_NS}",
        f"  let second = first + {HOLD_NS}",
        *body,
        "  let point = point + 1",
        "end",
    ]


# ============================================================================
# Control pieces
# ============================================================================

def select_trim(variant, bench, hold=None, held=None, transient=False, quiet=(), restore=True):
    """Control lines that choose the trim setting and leave vsel on it.

    hold gives the line that puts the code at mid-scale before the two dc
    selection sweeps, and held the value that the transient selection holds
    on vcode, when the bench steps the code with vcode. With transient, the
    selection is a transient wherever transient_switch() sets its flag, with
    the sources in quiet at 0 V. With restore the circuit is then read again,
    which undoes the selection's changes to its sources.
    """
    notes = [
        "* trim setting",
        "* Each setting's Rout at mid-scale is the rise of out for the test current.",
        "* The settings are taken in Gray order. The nearest to 1 kOhm is chosen,",
        "* and of two at the same distance the lower setting.",
    ]
    if not transient:
        return "\n".join(notes + [dc_selection(variant, bench, hold), trim_rule(variant, bench)])
    lines = notes + [
        "if transient eq 0",
        dc_selection(variant, bench, hold),
        fallback(bench, variant, "vecmin(trim_base)", "vecmax(trim_moved)", "trim_top",
                 "vecmin(trim_moved - trim_base) gt 0", "trim sweeps"),
        "end",
        "if transient",
        transient_selection(variant, bench, held, quiet),
        "end",
        trim_rule(variant, bench),
    ]
    if restore:
        lines += ["if transient", "reset", "alter vsel dc = $trim_index", "end"]
    return "\n".join(lines)


def fallback(bench, variant, low, high, top, positive, what):
    """Lines that turn to the transient path when a dc sweep has left its branch.

    The run is not voided here, because the transient path starts from rest
    and its own result goes through the same guards afterwards.
    """
    return "\n".join([
        "* branch check",
        "* A dc sweep that lands on a false root of the stripe model runs again as",
        "* the transient staircase from rest (dac8 sample 7 and dac6 sample 20).",
        f"let branch_lsb = {top} / {variant.codes}",
        "let branch_ok = 0",
        f"let branch_ok = ({low} ge -branch_lsb) and ({high} le {top} + branch_lsb)"
        f" and (vecmin(iref_codes) ge -1u) and (vecmax(iref_codes) le {VREF_MAX_MA}m)"
        f" and ({positive})",
        "if branch_ok eq 0",
        f"  echo note: {bench}: the dc {what} left the branch and the transient staircase runs instead",
        "  let transient = 1",
        "end",
    ])


def dc_selection(variant, bench, hold):
    """Two warm sweeps over the settings, without and with the test current."""
    last = variant.settings - 1
    lines = [hold] if hold else []
    lines += [
        dipped_sweep(bench, "vsel", "sel", last, "first trim sweep", [("trim_base", "v(out)")], values="settings"),
        "set trim_plot = $curplot",
        f"alter itest dc = {TEST_CURRENT}",
        dipped_sweep(bench, "vsel", "sel", last, "second trim sweep",
                     [("trim_moved", "v(out)"), ("iref_codes", "-bvref#branch")], top="trim_top", values="settings"),
        "alter itest dc = 0",
        "let trim_base = {$trim_plot}.trim_base",
    ]
    return "\n".join(lines)


def dipped_sweep(bench, source, node, last, what, reads, top=None, values="codes"):
    """Control lines of one warm dc sweep of source from -10 to last, read at each whole value.

    reads holds pairs of a vector and the expression that it takes at each
    whole value from 0 to last, and top, when given, names the vector that
    takes vref at the first of them. Above DIP_ABOVE the sweep takes DIP_STEPS
    points from one whole value to the next, with vref dipping between them
    (reference()). The run is voided when the sweep stops short, or when a
    read is not at a whole value of node with vref at the corner's VREF.
    """
    count = last + 1
    lines = [
        *require(bench, "const.vref_level gt 0", "vref_level cannot be read"),
        "let dip_on = 0",
        f"let dip_on = const.vref_level gt {DIP_ABOVE}",
        f"let dip_steps = 1 + {DIP_STEPS - 1} * dip_on",
        "let dip_step = 1 / dip_steps",
        f"let dip_depth = dip_on * (const.vref_level - {DIP_VREF})",
        "alter vdip dc = $&dip_depth",
        f"dc {source} -{RAMP_POINTS} {last} $&dip_step",
        "alter vdip dc = 0",
        f"let whole = floor((length(v(out)) + dip_steps - 1) / dip_steps) - {RAMP_POINTS}",
        *require(bench, f"length(v(out)) eq {last + RAMP_POINTS} * dip_steps + 1",
                 f"the {what} stopped after $&whole of {count} {values}"),
        *[f"let {vector} = vector({count})" for vector, _ in reads],
        "let misread = 0",
        "let point = 0",
        f"while point lt {count}",
        f"  let full = (point + {RAMP_POINTS}) * dip_steps",
        *[f"  let {vector}[point] = {expression}[full]" for vector, expression in reads],
        f"  let misread = misread + abs(v({node})[full] - point) + abs(v(vref)[full] - const.vref_level)",
        "  let point = point + 1",
        "end",
        *require(bench, "misread lt 1u", f"the {what} is not read at whole values at full vref"),
    ]
    if top:
        lines.append(f"let {top} = v(vref)[{RAMP_POINTS} * dip_steps]")
    return "\n".join(lines)


def transient_selection(variant, bench, held, quiet=()):
    """One transient from rest that holds each setting twice, the second time with the test current."""
    settings = variant.settings
    stop = staircase_ns(settings, 2)
    lines = [f"alter @vcode[pwl] = [ 0 {held} ]"] if held is not None else []
    lines += [f"alter @{name}[pwl] = [ 0 0 ]" for name in quiet]
    lines += [
        f"alter @vsel[pwl] = [ {' '.join(staircase(list(range(settings)), 2))} ]",
        f"alter @itest[pulse] = [ {test_pulse()} ]",
        *run_transient(bench, "trim", stop),
        f"let trim_base  = vector({settings})",
        f"let trim_moved = vector({settings})",
        f"let iref_codes = vector({2 * settings})",
        *read_levels(settings, 2, [
            "  let trim_base[point]  = v(out)[first]",
            "  let trim_moved[point] = v(out)[second]",
            "  let iref_codes[point] = -bvref#branch[first]",
            f"  let slot = point + {settings}",
            "  let iref_codes[slot]  = -bvref#branch[second]",
        ]),
        f"let trim_top = v(vref)[{stop - READ_NS}]",
    ]
    return "\n".join(lines)


def trim_rule(variant, bench):
    """The rule over trim_base and trim_moved, in Gray order, leaving vsel on the chosen setting."""
    settings = variant.settings
    return "\n".join([
        f"let trim_lsb = trim_top / {variant.codes}",
        "let trim_low = vecmin(trim_base)",
        rails_guard(bench, "trim_low", "vecmax(trim_moved)", "trim_lsb", comment=False, top="trim_top"),
        current_guard(bench, comment=False),
        f"let trim_rout = (trim_moved - trim_base) / {TEST_CURRENT}",
        "if not (vecmin(trim_rout) gt 0)",
        f"  echo Error: {bench}: a trim setting gives no positive output resistance",
        "  quit 1",
        "end",
        f"compose trim_order values {' '.join(str(code) for code in GRAY)}",
        "let trim_step = 0",
        "let trim_setting = trim_order[0]",
        f"let trim_distance = abs(trim_rout[0] - {TRIM_TARGET})",
        "let step = 1",
        f"while step lt {settings}",
        f"  let distance = abs(trim_rout[step] - {TRIM_TARGET})",
        "  let nearer = (distance lt trim_distance)",
        "  let lower = (distance eq trim_distance) and (trim_order[step] lt trim_setting)",
        "  let better = nearer or lower",
        "  if better",
        "    let trim_step = step",
        "    let trim_setting = trim_order[step]",
        "    let trim_distance = distance",
        "  end",
        "  let step = step + 1",
        "end",
        "let trim_rout_ohm = trim_rout[trim_step]",
        "set trim_setting = $&trim_setting",
        "set trim_rout_ohm = $&trim_rout_ohm",
        "set trim_index = $&trim_step",
        "alter vsel dc = $trim_index",
    ])


def print_trim():
    """The chosen setting, printed with the bench's own figures."""
    return "echo trim_setting = $trim_setting\necho trim_rout_ohm = $trim_rout_ohm"


# The condition of an if in ngspice's control language is read wrongly when it
# holds an indexed vector such as v(vref)[10] beside an or, so every guard sets
# a vector with let and tests that.

def void(bench, message):
    """Lines that end an if block by voiding the run."""
    return [f"  echo Error: {bench}: {message}", "  quit 1", "end"]


def require(bench, condition, message):
    """Void the run unless condition holds.

    An if on an expression that cannot be evaluated is false, and an if line
    that holds v() loses the spaces inside its brackets, so the condition is
    read into a flag that starts at 0.
    """
    return ["let good = 0", f"let good = {condition}", "if good eq 0", *void(bench, message)]


def rails_guard(bench, low, high, lsb, comment=True, top=f"v(vref)[{RAMP_POINTS}]"):
    """Void the run when out leaves the rails by more than one LSB."""
    notes = [
        "* rails",
        "* The block is a passive network between vss and vref, so a point more than",
        "* one LSB outside them is a false root of the solver, not a figure. The kit's",
        "* stripe model turns negative far outside the rails, which gives such roots.",
    ]
    return "\n".join((notes if comment else []) + require(
        bench, f"({low} ge -{lsb}) and ({high} le {top} + {lsb})",
        "the output leaves the rails at some code"))


def current_guard(bench, first=None, last=None, comment=True):
    """Void the run when the current from vref leaves 0 to 3 mA.

    Without first and last, iref_codes must already hold the current at each point.
    """
    notes = [
        "* vref current",
        "* A false root of two stripes past the pole can keep out inside the rails",
        "* while tens of mA circulate, so a current from vref outside 0 to 3 mA",
        "* (the network draws at most 1.9 mA, at ff) voids the run too.",
    ]
    taken = [] if first is None else ["let iref = -bvref#branch", f"let iref_codes = iref[{first},{last}]"]
    return "\n".join((notes if comment else []) + taken + require(
        bench, f"(vecmin(iref_codes) ge -1u) and (vecmax(iref_codes) le {VREF_MAX_MA}m)",
        "the current from vref leaves 0 to 3 mA at some code"))
