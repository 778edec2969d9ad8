* gouldr_dac6 step response
* ----------------------------------------------------------------------------
* step.sp : full-scale settling and mid-scale glitch
* ----------------------------------------------------------------------------
* Written by gouldr/bench (make benches) for this variant, so edit the
* generator rather than this file.

xdut b0 b1 b2 b3 b4 b5 trim0 trim1 trim2 out vref vlogic vss gouldr_dac6

* supplies and load
vlogic vlogic 0   dc {vlogic}
vss    vss    0   0
cload  out    vss {cload}

* The first point of each sweep starts every node at 0 V, where vref starts.
* From the point before, or from the device models' own starting values,
* the Newton run can keep out at several volts while every switch is off,
* or reach a root where current circulates through stripes past their pole
* (out at -0.7 V at ss).
.nodeset all=0

* code, trim, vref and bit sources
* In the dc analyses the bits decode the code node as in the static bench,
* and the edge sources added to them stay at 0. In the transients the code
* node is 0, vref rises from 0 V over the first 20 ns, and the edge sources
* alone switch the bits, together and with 100 ps edges.
vcode code 0 dc 0 pwl(0 0)
vsel  sel  0 0
vramp ramp 0 dc 0 pwl(0 -10 20n 0)
* Above a VREF of 3.4 V the dc sweeps set vdip, and vref dips to 3.0 V
* between whole values of code and sel.
vdip  dip  0 0
bvref vref 0 v = ({vdd} - v(dip) * (1 - cos(2 * pi * v(code)) * cos(2 * pi * v(sel))) / 2) * min(1, max(0, (min(v(ramp), v(sel)) + 10) / 10))
ba0 a0 0 v = {vlogic} * (floor((max(v(code), 0) + 0.5) / 1) - 2 * floor((max(v(code), 0) + 0.5) / 2) + v(e0))
ve0 e0 0 dc 0 pwl(0 0 60n 0 60.1n 1 132n 1 132.1n 0)
ba1 a1 0 v = {vlogic} * (floor((max(v(code), 0) + 0.5) / 2) - 2 * floor((max(v(code), 0) + 0.5) / 4) + v(e1))
ve1 e1 0 dc 0 pwl(0 0 60n 0 60.1n 1 132n 1 132.1n 0)
ba2 a2 0 v = {vlogic} * (floor((max(v(code), 0) + 0.5) / 4) - 2 * floor((max(v(code), 0) + 0.5) / 8) + v(e2))
ve2 e2 0 dc 0 pwl(0 0 60n 0 60.1n 1 132n 1 132.1n 0)
ba3 a3 0 v = {vlogic} * (floor((max(v(code), 0) + 0.5) / 8) - 2 * floor((max(v(code), 0) + 0.5) / 16) + v(e3))
ve3 e3 0 dc 0 pwl(0 0 60n 0 60.1n 1 132n 1 132.1n 0)
ba4 a4 0 v = {vlogic} * (floor((max(v(code), 0) + 0.5) / 16) - 2 * floor((max(v(code), 0) + 0.5) / 32) + v(e4))
ve4 e4 0 dc 0 pwl(0 0 60n 0 60.1n 1 132n 1 132.1n 0)
ba5 a5 0 v = {vlogic} * (floor((max(v(code), 0) + 0.5) / 32) - 2 * floor((max(v(code), 0) + 0.5) / 64) + v(e5))
ve5 e5 0 dc 0 pwl(0 0 60n 0 60.1n 1 132n 1 132.1n 0)
bs0 s0 0 v = {vlogic} * ((floor((max(v(sel), 0) + 0.5) / 1) - 2 * floor((max(v(sel), 0) + 0.5) / 2)) + (floor((max(v(sel), 0) + 0.5) / 2) - 2 * floor((max(v(sel), 0) + 0.5) / 4)) - 2 * (floor((max(v(sel), 0) + 0.5) / 1) - 2 * floor((max(v(sel), 0) + 0.5) / 2)) * (floor((max(v(sel), 0) + 0.5) / 2) - 2 * floor((max(v(sel), 0) + 0.5) / 4)))
bs1 s1 0 v = {vlogic} * ((floor((max(v(sel), 0) + 0.5) / 2) - 2 * floor((max(v(sel), 0) + 0.5) / 4)) + (floor((max(v(sel), 0) + 0.5) / 4) - 2 * floor((max(v(sel), 0) + 0.5) / 8)) - 2 * (floor((max(v(sel), 0) + 0.5) / 2) - 2 * floor((max(v(sel), 0) + 0.5) / 4)) * (floor((max(v(sel), 0) + 0.5) / 4) - 2 * floor((max(v(sel), 0) + 0.5) / 8)))
bs2 s2 0 v = {vlogic} * (floor((max(v(sel), 0) + 0.5) / 4) - 2 * floor((max(v(sel), 0) + 0.5) / 8))

* input buffers
xbuf0 a0 vss vss vlogic vlogic b0 sky130_fd_sc_hd__buf_1
xbuf1 a1 vss vss vlogic vlogic b1 sky130_fd_sc_hd__buf_1
xbuf2 a2 vss vss vlogic vlogic b2 sky130_fd_sc_hd__buf_1
xbuf3 a3 vss vss vlogic vlogic b3 sky130_fd_sc_hd__buf_1
xbuf4 a4 vss vss vlogic vlogic b4 sky130_fd_sc_hd__buf_1
xbuf5 a5 vss vss vlogic vlogic b5 sky130_fd_sc_hd__buf_1
xtrimbuf0 s0 vss vss vlogic vlogic trim0 sky130_fd_sc_hd__buf_1
xtrimbuf1 s1 vss vss vlogic vlogic trim1 sky130_fd_sc_hd__buf_1
xtrimbuf2 s2 vss vss vlogic vlogic trim2 sky130_fd_sc_hd__buf_1

* test current for the trim setting
itest vss out dc 0

.csparam settle_lsb = {settle_lsb}
.csparam logic_high = {vlogic}
.csparam vref_level = {vdd}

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
.option reltol=1e-5

.control

* path
* The transient staircase runs only where a dc sweep has left its branch.
let good = 0
let good = const.vref_level gt 0
if good eq 0
  echo Error: step: vref_level cannot be read
  quit 1
end
let transient = 0

* trim setting
* Each setting's Rout at mid-scale is the rise of out for the test current.
* The settings are taken in Gray order. The nearest to 1 kOhm is chosen,
* and of two at the same distance the lower setting.
if transient eq 0
alter vcode dc = 32
let good = 0
let good = const.vref_level gt 0
if good eq 0
  echo Error: step: vref_level cannot be read
  quit 1
end
let dip_on = 0
let dip_on = const.vref_level gt 3.4
let dip_steps = 1 + 15 * dip_on
let dip_step = 1 / dip_steps
let dip_depth = dip_on * (const.vref_level - 3.0)
alter vdip dc = $&dip_depth
dc vsel -10 7 $&dip_step
alter vdip dc = 0
let whole = floor((length(v(out)) + dip_steps - 1) / dip_steps) - 10
let good = 0
let good = length(v(out)) eq 17 * dip_steps + 1
if good eq 0
  echo Error: step: the first trim sweep stopped after $&whole of 8 settings
  quit 1
end
let trim_base = vector(8)
let misread = 0
let point = 0
while point lt 8
  let full = (point + 10) * dip_steps
  let trim_base[point] = v(out)[full]
  let misread = misread + abs(v(sel)[full] - point) + abs(v(vref)[full] - const.vref_level)
  let point = point + 1
end
let good = 0
let good = misread lt 1u
if good eq 0
  echo Error: step: the first trim sweep is not read at whole values at full vref
  quit 1
end
set trim_plot = $curplot
alter itest dc = 10u
let good = 0
let good = const.vref_level gt 0
if good eq 0
  echo Error: step: vref_level cannot be read
  quit 1
end
let dip_on = 0
let dip_on = const.vref_level gt 3.4
let dip_steps = 1 + 15 * dip_on
let dip_step = 1 / dip_steps
let dip_depth = dip_on * (const.vref_level - 3.0)
alter vdip dc = $&dip_depth
dc vsel -10 7 $&dip_step
alter vdip dc = 0
let whole = floor((length(v(out)) + dip_steps - 1) / dip_steps) - 10
let good = 0
let good = length(v(out)) eq 17 * dip_steps + 1
if good eq 0
  echo Error: step: the second trim sweep stopped after $&whole of 8 settings
  quit 1
end
let trim_moved = vector(8)
let iref_codes = vector(8)
let misread = 0
let point = 0
while point lt 8
  let full = (point + 10) * dip_steps
  let trim_moved[point] = v(out)[full]
  let iref_codes[point] = -bvref#branch[full]
  let misread = misread + abs(v(sel)[full] - point) + abs(v(vref)[full] - const.vref_level)
  let point = point + 1
end
let good = 0
let good = misread lt 1u
if good eq 0
  echo Error: step: the second trim sweep is not read at whole values at full vref
  quit 1
end
let trim_top = v(vref)[10 * dip_steps]
alter itest dc = 0
let trim_base = {$trim_plot}.trim_base
* branch check
* A dc sweep that lands on a false root of the stripe model runs again as
* the transient staircase from rest (dac8 sample 7 and dac6 sample 20).
let branch_lsb = trim_top / 64
let branch_ok = 0
let branch_ok = (vecmin(trim_base) ge -branch_lsb) and (vecmax(trim_moved) le trim_top + branch_lsb) and (vecmin(iref_codes) ge -1u) and (vecmax(iref_codes) le 3m) and (vecmin(trim_moved - trim_base) gt 0)
if branch_ok eq 0
  echo note: step: the dc trim sweeps left the branch and the transient staircase runs instead
  let transient = 1
end
end
if transient
alter @vcode[pwl] = [ 0 32 ]
alter @ve0[pwl] = [ 0 0 ]
alter @ve1[pwl] = [ 0 0 ]
alter @ve2[pwl] = [ 0 0 ]
alter @ve3[pwl] = [ 0 0 ]
alter @ve4[pwl] = [ 0 0 ]
alter @ve5[pwl] = [ 0 0 ]
alter @vsel[pwl] = [ 0 -10 200n 0 280n 0 281n 1 360n 1 361n 2 440n 2 441n 3 520n 3 521n 4 600n 4 601n 5 680n 5 681n 6 760n 6 761n 7 ]
alter @itest[pulse] = [ 0 10u 240n 1n 1n 39n 80n ]
* The reltol of the dc sweeps would hold the steps far below the cap. At
* 1e-3 every code read within 1e-4 LSB of a dc sweep at a reltol of 1e-7 on
* the schematic at tt, and within 3e-4 LSB on the extracted block at ff.
option reltol=1e-3
tran 1n 840n 0 1n uic
let good = 0
let good = time[length(time) - 1] ge 840n - 1p
if good eq 0
  echo Error: step: the trim transient stopped short
  quit 1
end
linearize v(out) v(vref) bvref#branch
let good = 0
let good = length(time) gt 838
if good eq 0
  echo Error: step: the trim transient stopped short
  quit 1
end
let trim_base  = vector(8)
let trim_moved = vector(8)
let iref_codes = vector(16)
let point = 0
while point lt 8
  let first  = 238 + point * 80
  let second = first + 40
  let trim_base[point]  = v(out)[first]
  let trim_moved[point] = v(out)[second]
  let iref_codes[point] = -bvref#branch[first]
  let slot = point + 8
  let iref_codes[slot]  = -bvref#branch[second]
  let point = point + 1
end
let trim_top = v(vref)[838]
end
let trim_lsb = trim_top / 64
let trim_low = vecmin(trim_base)
let good = 0
let good = (trim_low ge -trim_lsb) and (vecmax(trim_moved) le trim_top + trim_lsb)
if good eq 0
  echo Error: step: the output leaves the rails at some code
  quit 1
end
let good = 0
let good = (vecmin(iref_codes) ge -1u) and (vecmax(iref_codes) le 3m)
if good eq 0
  echo Error: step: the current from vref leaves 0 to 3 mA at some code
  quit 1
end
let trim_rout = (trim_moved - trim_base) / 10u
if not (vecmin(trim_rout) gt 0)
  echo Error: step: a trim setting gives no positive output resistance
  quit 1
end
compose trim_order values 0 1 3 2 6 7 5 4
let trim_step = 0
let trim_setting = trim_order[0]
let trim_distance = abs(trim_rout[0] - 1000)
let step = 1
while step lt 8
  let distance = abs(trim_rout[step] - 1000)
  let nearer = (distance lt trim_distance)
  let lower = (distance eq trim_distance) and (trim_order[step] lt trim_setting)
  let better = nearer or lower
  if better
    let trim_step = step
    let trim_setting = trim_order[step]
    let trim_distance = distance
  end
  let step = step + 1
end
let trim_rout_ohm = trim_rout[trim_step]
set trim_setting = $&trim_setting
set trim_rout_ohm = $&trim_rout_ohm
set trim_index = $&trim_step
alter vsel dc = $trim_index
if transient
reset
alter vsel dc = $trim_index
end

* settling transient
* Its operating point at vref 0 V lands on a false root of the stripe model
* in a plain Newton run at some trim settings (setting 2 at tt), so every
* transient starts with gmin stepping.
option noopiter
option reltol=1e-4
tran 10p 204n 0 200p
let good = 0
let good = time[length(time) - 1] ge 204n - 1p
if good eq 0
  echo Error: step: the transient stopped short
  quit 1
end
let index = vector(length(time))
let last  = length(time) - 1
let half  = logic_high / 2

let end0   = vecmax((time le 60n) * index)
let still0 = vecmax((time le 50n) * index)
let level0 = v(out)[end0]
let end1   = vecmax((time le 132n) * index)
let still1 = vecmax((time le 122n) * index)
let level1 = v(out)[end1]
let end2   = vecmax((time le 204n) * index)
let still2 = vecmax((time le 194n) * index)
let level2 = v(out)[end2]

* endpoint lsb and band
let lsb  = (level1 - level2) / 63
let good = 0
let good = lsb gt 0
if good eq 0
  echo Error: step: the output does not rise from code 0 to code 63
  quit 1
end
let band = settle_lsb * lsb

* rails
* vref is 0 V at the start, so out must start at rest, and it must stay
* within one LSB of the rails throughout.
let top = v(vref)[last]
let good = 0
let good = (abs(v(out)[0]) le top / 64) and (abs(bvref#branch[0]) le 1u)
if good eq 0
  echo Error: step: the transient does not start from rest
  quit 1
end
let good = 0
let good = (vecmin(v(out)) ge -top / 64) and (vecmax(v(out)) le top * 65 / 64)
if good eq 0
  echo Error: step: the output leaves the rails
  quit 1
end

* settled levels
let good = 0
let good = abs(level0 - v(out)[still0]) le band * 0.01
if good eq 0
  echo Error: step: the output still moves at the end of hold 0
  quit 1
end
let good = 0
let good = abs(level1 - v(out)[still1]) le band * 0.01
if good eq 0
  echo Error: step: the output still moves at the end of hold 1
  quit 1
end
let good = 0
let good = abs(level2 - v(out)[still2]) le band * 0.01
if good eq 0
  echo Error: step: the output still moves at the end of hold 2
  quit 1
end

* repeated codes
let good = 0
let good = abs(level2 - level0) le band * 0.1
if good eq 0
  echo Error: step: holds 0 and 2 of code 0 end at different levels
  quit 1
end

* vref current at the end of every hold
let iref = -bvref#branch
let iref_codes = iref[end0,end0]
let good = 0
let good = (vecmin(iref_codes) ge -1u) and (vecmax(iref_codes) le 3m)
if good eq 0
  echo Error: step: the current from vref leaves 0 to 3 mA at some code
  quit 1
end
let iref = -bvref#branch
let iref_codes = iref[end1,end1]
let good = 0
let good = (vecmin(iref_codes) ge -1u) and (vecmax(iref_codes) le 3m)
if good eq 0
  echo Error: step: the current from vref leaves 0 to 3 mA at some code
  quit 1
end
let iref = -bvref#branch
let iref_codes = iref[end2,end2]
let good = 0
let good = (vecmin(iref_codes) ge -1u) and (vecmax(iref_codes) le 3m)
if good eq 0
  echo Error: step: the current from vref leaves 0 to 3 mA at some code
  quit 1
end

* settling into hold 1
let first  = vecmax((time le 60n) * index)
let window = vecmax((time le 65n) * index)
let before = vecmax((index ge first) * (index le window) * (v(b5) lt half) * index)
let good = 0
let good = (before ge first) and (before lt window) and (v(b5)[first] lt half)
if good eq 0
  echo Error: step: the b5 edge into hold 1 was not found
  quit 1
end
let after  = before + 1
let edge   = time[before] + (half - v(b5)[before]) * (time[after] - time[before]) / (v(b5)[after] - v(b5)[before])
let miss    = abs(v(out) - level1) - band
let outside = vecmax((index gt before) * (index le end1) * (miss gt 0) * index)
let good = 0
let good = outside gt before
if good eq 0
  echo Error: step: the output never leaves the band after the edge into hold 1
  quit 1
end
let good = 0
let good = outside lt end1
if good eq 0
  echo Error: step: the output does not settle within hold 1
  quit 1
end
let inside  = outside + 1
let settled = time[outside] + miss[outside] * (time[inside] - time[outside]) / (miss[outside] - miss[inside])
let settle_rise_ns = (settled - edge) * 1e9

* settling into hold 2
let first  = vecmax((time le 132n) * index)
let window = vecmax((time le 137n) * index)
let before = vecmax((index ge first) * (index le window) * (v(b5) gt half) * index)
let good = 0
let good = (before ge first) and (before lt window) and (v(b5)[first] gt half)
if good eq 0
  echo Error: step: the b5 edge into hold 2 was not found
  quit 1
end
let after  = before + 1
let edge   = time[before] + (half - v(b5)[before]) * (time[after] - time[before]) / (v(b5)[after] - v(b5)[before])
let miss    = abs(v(out) - level2) - band
let outside = vecmax((index gt before) * (index le end2) * (miss gt 0) * index)
let good = 0
let good = outside gt before
if good eq 0
  echo Error: step: the output never leaves the band after the edge into hold 2
  quit 1
end
let good = 0
let good = outside lt end2
if good eq 0
  echo Error: step: the output does not settle within hold 2
  quit 1
end
let inside  = outside + 1
let settled = time[outside] + miss[outside] * (time[inside] - time[outside]) / (miss[outside] - miss[inside])
let settle_fall_ns = (settled - edge) * 1e9
set settle_plot = $curplot

* glitch transient
* The bits step to the mid-scale codes, again from rest, and the band of
* the settled check is the one of the settling transient. The part of out
* outside the band is integrated exactly on the straight line between time
* points, so the points where out re-enters the band need no short step.
alter @ve0[pwl] = [ 0 1 70n 1 70.1n 0 142n 0 142.1n 1 ]
alter @ve1[pwl] = [ 0 1 70n 1 70.1n 0 142n 0 142.1n 1 ]
alter @ve2[pwl] = [ 0 1 70n 1 70.1n 0 142n 0 142.1n 1 ]
alter @ve3[pwl] = [ 0 1 70n 1 70.1n 0 142n 0 142.1n 1 ]
alter @ve4[pwl] = [ 0 1 70n 1 70.1n 0 142n 0 142.1n 1 ]
alter @ve5[pwl] = [ 0 0 70n 0 70.1n 1 142n 1 142.1n 0 ]
option reltol=1e-5
tran 10p 214n 0 2000p
let good = 0
let good = time[length(time) - 1] ge 214n - 1p
if good eq 0
  echo Error: step: the transient stopped short
  quit 1
end
let index = vector(length(time))
let last  = length(time) - 1
let half  = logic_high / 2
let band = {$settle_plot}.band

let end3   = vecmax((time le 70n) * index)
let still3 = vecmax((time le 60n) * index)
let level3 = v(out)[end3]
let end4   = vecmax((time le 142n) * index)
let still4 = vecmax((time le 132n) * index)
let level4 = v(out)[end4]
let end5   = vecmax((time le 214n) * index)
let still5 = vecmax((time le 204n) * index)
let level5 = v(out)[end5]

* rails
* vref is 0 V at the start, so out must start at rest, and it must stay
* within one LSB of the rails throughout.
let top = v(vref)[last]
let good = 0
let good = (abs(v(out)[0]) le top / 64) and (abs(bvref#branch[0]) le 1u)
if good eq 0
  echo Error: step: the transient does not start from rest
  quit 1
end
let good = 0
let good = (vecmin(v(out)) ge -top / 64) and (vecmax(v(out)) le top * 65 / 64)
if good eq 0
  echo Error: step: the output leaves the rails
  quit 1
end

* settled levels
let good = 0
let good = abs(level3 - v(out)[still3]) le band * 0.01
if good eq 0
  echo Error: step: the output still moves at the end of hold 3
  quit 1
end
let good = 0
let good = abs(level4 - v(out)[still4]) le band * 0.01
if good eq 0
  echo Error: step: the output still moves at the end of hold 4
  quit 1
end
let good = 0
let good = abs(level5 - v(out)[still5]) le band * 0.01
if good eq 0
  echo Error: step: the output still moves at the end of hold 5
  quit 1
end

* repeated codes
let good = 0
let good = abs(level5 - level3) le band * 0.1
if good eq 0
  echo Error: step: holds 3 and 5 of code 31 end at different levels
  quit 1
end

* vref current at the end of every hold
let iref = -bvref#branch
let iref_codes = iref[end3,end3]
let good = 0
let good = (vecmin(iref_codes) ge -1u) and (vecmax(iref_codes) le 3m)
if good eq 0
  echo Error: step: the current from vref leaves 0 to 3 mA at some code
  quit 1
end
let iref = -bvref#branch
let iref_codes = iref[end4,end4]
let good = 0
let good = (vecmin(iref_codes) ge -1u) and (vecmax(iref_codes) le 3m)
if good eq 0
  echo Error: step: the current from vref leaves 0 to 3 mA at some code
  quit 1
end
let iref = -bvref#branch
let iref_codes = iref[end5,end5]
let good = 0
let good = (vecmin(iref_codes) ge -1u) and (vecmax(iref_codes) le 3m)
if good eq 0
  echo Error: step: the current from vref leaves 0 to 3 mA at some code
  quit 1
end

* glitch into hold 4
let first  = vecmax((time le 70n) * index)
let finish = end4
let high   = (level3 + level4) / 2 + abs(level3 - level4) / 2
let low    = (level3 + level4) / 2 - abs(level3 - level4) / 2
let span   = time[first + 1, finish] - time[first, finish - 1]
let piece  = span * 0
let above_a = v(out)[first, finish - 1] - high
let above_b = v(out)[first + 1, finish] - high
let over_a  = above_a gt 0
let over_b  = above_b gt 0
let gap     = abs(above_a - above_b) + (above_a eq above_b)
let piece   = piece + span * (over_a * over_b * (above_a + above_b) / 2 + over_a * (1 - over_b) * above_a * above_a / (2 * gap) + (1 - over_a) * over_b * above_b * above_b / (2 * gap))
let above_a = low - v(out)[first, finish - 1]
let above_b = low - v(out)[first + 1, finish]
let over_a  = above_a gt 0
let over_b  = above_b gt 0
let gap     = abs(above_a - above_b) + (above_a eq above_b)
let piece   = piece + span * (over_a * over_b * (above_a + above_b) / 2 + over_a * (1 - over_b) * above_a * above_a / (2 * gap) + (1 - over_a) * over_b * above_b * above_b / (2 * gap))
let glitch_rise_pvs = mean(piece) * length(piece) * 1e12

* glitch into hold 5
let first  = vecmax((time le 142n) * index)
let finish = end5
let high   = (level4 + level5) / 2 + abs(level4 - level5) / 2
let low    = (level4 + level5) / 2 - abs(level4 - level5) / 2
let span   = time[first + 1, finish] - time[first, finish - 1]
let piece  = span * 0
let above_a = v(out)[first, finish - 1] - high
let above_b = v(out)[first + 1, finish] - high
let over_a  = above_a gt 0
let over_b  = above_b gt 0
let gap     = abs(above_a - above_b) + (above_a eq above_b)
let piece   = piece + span * (over_a * over_b * (above_a + above_b) / 2 + over_a * (1 - over_b) * above_a * above_a / (2 * gap) + (1 - over_a) * over_b * above_b * above_b / (2 * gap))
let above_a = low - v(out)[first, finish - 1]
let above_b = low - v(out)[first + 1, finish]
let over_a  = above_a gt 0
let over_b  = above_b gt 0
let gap     = abs(above_a - above_b) + (above_a eq above_b)
let piece   = piece + span * (over_a * over_b * (above_a + above_b) / 2 + over_a * (1 - over_b) * above_a * above_a / (2 * gap) + (1 - over_a) * over_b * above_b * above_b / (2 * gap))
let glitch_fall_pvs = mean(piece) * length(piece) * 1e12

* figures
let settle_rise_ns = {$settle_plot}.settle_rise_ns
let settle_fall_ns = {$settle_plot}.settle_fall_ns
let settle_ns  = (settle_rise_ns + settle_fall_ns) / 2 + abs(settle_rise_ns - settle_fall_ns) / 2
let glitch_pvs = (glitch_rise_pvs + glitch_fall_pvs) / 2 + abs(glitch_rise_pvs - glitch_fall_pvs) / 2
echo trim_setting = $trim_setting
echo trim_rout_ohm = $trim_rout_ohm
print settle_rise_ns settle_fall_ns glitch_rise_pvs glitch_fall_pvs
print settle_ns glitch_pvs

.endc
.end
