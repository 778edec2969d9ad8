* gouldr_dac8 level shifter cross-supply
* ----------------------------------------------------------------------------
* shifter.sp : every level shifter switched with vlogic at 1.6 V
* ----------------------------------------------------------------------------
* Written by gouldr/bench (make benches) for this variant, so edit the
* generator rather than this file.

xdut b0 b1 b2 b3 b4 b5 b6 b7 trim0 trim1 trim2 out vref vlogic vss gouldr_dac8

* supplies and load
vlogic vlogic 0   dc 1.6
vss    vss    0   0
cload  out    vss {cload}

* The first point of each sweep starts every node at 0 V, where vref starts.
* From the point before, or from the device models' own starting values,
* the Newton run can keep out at several volts while every switch is off,
* or reach a root where current circulates through stripes past their pole
* (out at -0.7 V at ss).
.nodeset all=0

* vref
* vlogic stays at 1.6 V at every corner while vref takes the corner's VREF, so
* the pull-downs meet the latch at their weakest (vref 3.6 V at ff). vref
* rises from 0 V over the first 2 ns, because a cold operating point at
* full VREF can land on a false root of the stripe model.
vref vref 0 pwl(0 0 2n {vdd})

* input steps
* Every input rises at 5 ns (code 255, trim setting 7) and falls at 15 ns.
* The code is held for 10 ns, because the delays after the falling edge
* depend on how far out and the trim have settled. A 5 ns hold moved them
* by up to 10 ps at ss on the schematic, and 8 ns by up to 1.3 ps.
va0  a0  0 pwl(0 0 5n 0 5.05n 1.6 15n 1.6 15.05n 0)
va1  a1  0 pwl(0 0 5n 0 5.05n 1.6 15n 1.6 15.05n 0)
va2  a2  0 pwl(0 0 5n 0 5.05n 1.6 15n 1.6 15.05n 0)
va3  a3  0 pwl(0 0 5n 0 5.05n 1.6 15n 1.6 15.05n 0)
va4  a4  0 pwl(0 0 5n 0 5.05n 1.6 15n 1.6 15.05n 0)
va5  a5  0 pwl(0 0 5n 0 5.05n 1.6 15n 1.6 15.05n 0)
va6  a6  0 pwl(0 0 5n 0 5.05n 1.6 15n 1.6 15.05n 0)
va7  a7  0 pwl(0 0 5n 0 5.05n 1.6 15n 1.6 15.05n 0)
vs0  s0  0 pwl(0 0 5n 0 5.05n 1.6 15n 1.6 15.05n 0)
vs1  s1  0 pwl(0 0 5n 0 5.05n 1.6 15n 1.6 15.05n 0)
vs2  s2  0 pwl(0 0 5n 0 5.05n 1.6 15n 1.6 15.05n 0)

* input buffers
xbuf0 a0 vss vss vlogic vlogic b0 sky130_fd_sc_hd__buf_1
xbuf1 a1 vss vss vlogic vlogic b1 sky130_fd_sc_hd__buf_1
xbuf2 a2 vss vss vlogic vlogic b2 sky130_fd_sc_hd__buf_1
xbuf3 a3 vss vss vlogic vlogic b3 sky130_fd_sc_hd__buf_1
xbuf4 a4 vss vss vlogic vlogic b4 sky130_fd_sc_hd__buf_1
xbuf5 a5 vss vss vlogic vlogic b5 sky130_fd_sc_hd__buf_1
xbuf6 a6 vss vss vlogic vlogic b6 sky130_fd_sc_hd__buf_1
xbuf7 a7 vss vss vlogic vlogic b7 sky130_fd_sc_hd__buf_1
xtrimbuf0 s0 vss vss vlogic vlogic trim0 sky130_fd_sc_hd__buf_1
xtrimbuf1 s1 vss vss vlogic vlogic trim1 sky130_fd_sc_hd__buf_1
xtrimbuf2 s2 vss vss vlogic vlogic trim2 sky130_fd_sc_hd__buf_1

* operating point
* The point at t = 0 is found by gmin stepping from the start. A plain Newton
* start overflows the field term of the short trim stripes at ff and prints
* an error, although the point then converges.
.option noopiter

.csparam vref_level = {vdd}

.control

tran 10p 20n
let half  = const.vref_level / 2
let upper = 0.9 * const.vref_level
let lower = 0.1 * const.vref_level

* delay figure
* Each delay runs from the 50 % point of the input pin to the 50 % point of
* the switch gate net in the vref domain, and the figure is the worst over
* every level shifter and both edges. Of the 20 ns settling at ss, the decoder,
* level shifter and switch may take 2 ns. The switch takes under 0.1 ns from
* the 50 % point of its gate to that of its drain at ss, so the sign-off row
* holds this figure at 1.8 ns, which keeps 0.2 ns for the switch and for the
* wiring that extraction adds. The unary paths are timed from b7, as settling
* is, so their delay includes the thermometer decoder.
let worst    = 0
let shifters = vector(22)
let fall_ns  = shifters * 0
let rise_ns  = shifters * 0
set worst_net  = none
set worst_edge = none
set pins = ( b0 b1 b2 b3 b7 b7 b7 b7 b7 b7 b7 b7 b7 b7 b7 b7 b7 b7 b7 trim0 trim1 trim2 )
let index = 0
foreach net gb0 gb1 gb2 gb3 gt1 gt2 gt3 gt4 gt5 gt6 gt7 gt8 gt9 gt10 gt11 gt12 gt13 gt14 gt15 gtrim0 gtrim1 gtrim2
  let index = index + 1
  set pin = $pins[$&index]

  * both edges
  * A measure that finds no crossing leaves its vector as it was, so each one
  * starts from a value that fails the check below.
  let fall_delay = -1
  let rise_delay = -1
  meas tran fall_delay trig v($pin) val=0.8 rise=1 td=4n targ v(xdut.$net) val=$&half fall=1 td=4n
  meas tran rise_delay trig v($pin) val=0.8 fall=1 td=14n targ v(xdut.$net) val=$&half rise=1 td=14n
  if (fall_delay le 0) or (rise_delay le 0)
    echo Error: shifter: $net does not follow $pin both ways
    quit 1
  end

  * rails at the end of each hold
  let idle_min     = -1
  let asserted_max = const.vref_level
  let released_min = -1
  meas tran idle_min min v(xdut.$net) from=4n to=5n
  meas tran asserted_max max v(xdut.$net) from=14n to=15n
  meas tran released_min min v(xdut.$net) from=19n to=20n
  if (idle_min lt upper) or (asserted_max gt lower) or (released_min lt upper)
    echo Error: shifter: $net does not reach within 10 % of its rails
    quit 1
  end

  let fall_ns[index - 1] = fall_delay * 1e9
  let rise_ns[index - 1] = rise_delay * 1e9
  if fall_delay gt worst
    let worst = fall_delay
    set worst_net  = $net
    set worst_edge = fall
  end
  if rise_delay gt worst
    let worst = rise_delay
    set worst_net  = $net
    set worst_edge = rise
  end
end

* figure
let shifter_delay_ns = worst * 1e9
echo slowest: $worst_net $worst_edge
print shifter_delay_ns

* one row per level shifter in the order above, named by the edge of its gate net
setscale shifters
set wr_singlescale
wrdata shifter_delays.txt fall_ns rise_ns

.endc
.end
