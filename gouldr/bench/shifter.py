# ----------------------------------------------------------------------------
# shifter.py : level shifter cross-supply bench
# ----------------------------------------------------------------------------

from .common import TRIM_BITS, buffers, dut, supplies, title

VLOGIC    = 1.6
RAMP_NS   = 2
RISE_NS   = 5
FALL_NS   = 15
STOP_NS   = 20
EDGE_NS   = 0.05
WINDOW_NS = 1
STEP      = "10p"
RAIL      = 0.1


def gates(variant):
    """Every switch gate net that a level shifter drives, with the input pin that times it."""
    top = f"b{variant.bits - 1}"
    pairs = [(f"gb{bit}", f"b{bit}") for bit in range(variant.nb)]
    pairs += [(f"gt{level}", top) for level in range(1, 2 ** variant.nu)]
    pairs += [(f"gtrim{bit}", f"trim{bit}") for bit in range(TRIM_BITS)]
    return pairs


def step_source(node):
    return (f"v{node:<3} {node:<3} 0 pwl(0 0 {RISE_NS}n 0 {RISE_NS + EDGE_NS}n {VLOGIC}"
            f" {FALL_NS}n {VLOGIC} {FALL_NS + EDGE_NS}n 0)")


def deck(variant):
    nets, pins = zip(*gates(variant))
    top = f"b{variant.bits - 1}"
    threshold = VLOGIC / 2
    return "\n".join([
        title(variant, "shifter", "level shifter cross-supply",
              "every level shifter switched with vlogic at 1.6 V"),
        dut(variant),
        "",
        supplies(vlogic=f"{VLOGIC}"),
        "",
        "* vref",
        f"* vlogic stays at {VLOGIC} V at every corner while vref takes the corner's VREF, so",
        "* the pull-downs meet the latch at their weakest (vref 3.6 V at ff). vref",
        f"* rises from 0 V over the first {RAMP_NS} ns, because a cold operating point at",
        "* full VREF can land on a false root of the stripe model.",
        f"vref vref 0 pwl(0 0 {RAMP_NS}n {{vdd}})",
        "",
        "* input steps",
        f"* Every input rises at {RISE_NS} ns (code {variant.codes - 1}, trim setting"
        f" {2 ** TRIM_BITS - 1}) and falls at {FALL_NS} ns.",
        f"* The code is held for {FALL_NS - RISE_NS} ns, because the delays after the falling edge",
        "* depend on how far out and the trim have settled. A 5 ns hold moved them",
        "* by up to 10 ps at ss on the schematic, and 8 ns by up to 1.3 ps.",
        *[step_source(f"a{bit}") for bit in range(variant.bits)],
        *[step_source(f"s{bit}") for bit in range(TRIM_BITS)],
        "",
        buffers(variant),
        "",
        "* operating point",
        "* The point at t = 0 is found by gmin stepping from the start. A plain Newton",
        "* start overflows the field term of the short trim stripes at ff and prints",
        "* an error, although the point then converges.",
        ".option noopiter",
        "",
        ".csparam vref_level = {vdd}",
        "",
        ".control",
        "",
        f"tran {STEP} {STOP_NS}n",
        "let half  = const.vref_level / 2",
        f"let upper = {1 - RAIL} * const.vref_level",
        f"let lower = {RAIL} * const.vref_level",
        "",
        "* delay figure",
        "* Each delay runs from the 50 % point of the input pin to the 50 % point of",
        "* the switch gate net in the vref domain, and the figure is the worst over",
        "* every level shifter and both edges. Of the 20 ns settling at ss, the decoder,",
        "* level shifter and switch may take 2 ns. The switch takes under 0.1 ns from",
        "* the 50 % point of its gate to that of its drain at ss, so the sign-off row",
        "* holds this figure at 1.8 ns, which keeps 0.2 ns for the switch and for the",
        f"* wiring that extraction adds. The unary paths are timed from {top}, as settling",
        "* is, so their delay includes the thermometer decoder.",
        "let worst    = 0",
        f"let shifters = vector({len(nets)})",
        "let fall_ns  = shifters * 0",
        "let rise_ns  = shifters * 0",
        "set worst_net  = none",
        "set worst_edge = none",
        f"set pins = ( {' '.join(pins)} )",
        "let index = 0",
        f"foreach net {' '.join(nets)}",
        "  let index = index + 1",
        "  set pin = $pins[$&index]",
        "",
        "  * both edges",
        "  * A measure that finds no crossing leaves its vector as it was, so each one",
        "  * starts from a value that fails the check below.",
        "  let fall_delay = -1",
        "  let rise_delay = -1",
        f"  meas tran fall_delay trig v($pin) val={threshold} rise=1 td={RISE_NS - WINDOW_NS}n"
        f" targ v(xdut.$net) val=$&half fall=1 td={RISE_NS - WINDOW_NS}n",
        f"  meas tran rise_delay trig v($pin) val={threshold} fall=1 td={FALL_NS - WINDOW_NS}n"
        f" targ v(xdut.$net) val=$&half rise=1 td={FALL_NS - WINDOW_NS}n",
        "  if (fall_delay le 0) or (rise_delay le 0)",
        "    echo Error: shifter: $net does not follow $pin both ways",
        "    quit 1",
        "  end",
        "",
        "  * rails at the end of each hold",
        "  let idle_min     = -1",
        "  let asserted_max = const.vref_level",
        "  let released_min = -1",
        f"  meas tran idle_min min v(xdut.$net) from={RISE_NS - WINDOW_NS}n to={RISE_NS}n",
        f"  meas tran asserted_max max v(xdut.$net) from={FALL_NS - WINDOW_NS}n to={FALL_NS}n",
        f"  meas tran released_min min v(xdut.$net) from={STOP_NS - WINDOW_NS}n to={STOP_NS}n",
        "  if (idle_min lt upper) or (asserted_max gt lower) or (released_min lt upper)",
        f"    echo Error: shifter: $net does not reach within {RAIL * 100:g} % of its rails",
        "    quit 1",
        "  end",
        "",
        "  let fall_ns[index - 1] = fall_delay * 1e9",
        "  let rise_ns[index - 1] = rise_delay * 1e9",
        "  if fall_delay gt worst",
        "    let worst = fall_delay",
        "    set worst_net  = $net",
        "    set worst_edge = fall",
        "  end",
        "  if rise_delay gt worst",
        "    let worst = rise_delay",
        "    set worst_net  = $net",
        "    set worst_edge = rise",
        "  end",
        "end",
        "",
        "* figure",
        "let shifter_delay_ns = worst * 1e9",
        "echo slowest: $worst_net $worst_edge",
        "print shifter_delay_ns",
        "",
        "* one row per level shifter in the order above, named by the edge of its gate net",
        "setscale shifters",
        "set wr_singlescale",
        "wrdata shifter_delays.txt fall_ns rise_ns",
        "",
        ".endc",
        ".end",
        "",
    ])
