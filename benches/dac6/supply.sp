* gouldr_dac6 logic supply rejection
* ----------------------------------------------------------------------------
* supply.sp : tone on vlogic to the output at mid-scale
* ----------------------------------------------------------------------------
* Written by gouldr/bench (make benches) for this variant, so edit the
* generator rather than this file.

xdut b0 b1 b2 b3 b4 b5 trim0 trim1 trim2 out vref vlogic vss gouldr_dac6

* supplies and load
vlogic vlogic 0   dc {vlogic} ac 1
vss    vss    0   0
cload  out    vss {cload}

* The first point of each sweep starts every node at 0 V, where vref starts.
* From the point before, or from the device models' own starting values,
* the Newton run can keep out at several volts while every switch is off,
* or reach a root where current circulates through stripes past their pole
* (out at -0.7 V at ss).
.nodeset all=0

* code, trim, vref and bit sources
* The code is held at mid-scale. vref follows the trim selection sweeps up
* from 0 V, and the ramp does the same at the start of a transient.
vcode code 0 19
vsel  sel  0 0
vramp ramp 0 dc 0 pwl(0 -10 20n 0)
* Above a VREF of 3.4 V the dc sweeps set vdip, and vref dips to 3.0 V
* between whole values of code and sel.
vdip  dip  0 0
bvref vref 0 v = ({vdd} - v(dip) * (1 - cos(2 * pi * v(code)) * cos(2 * pi * v(sel))) / 2) * min(1, max(0, (min(v(ramp), v(sel)) + 10) / 10))
bindex index 0 v = floor(max(v(code), 0) + 0.5)
bword  word  0 v = pwl(v(index), 0, 0, 1, 1, 2, 3, 3, 2, 4, 4, 5, 7, 6, 11, 7, 8, 8, 12, 9, 15, 10, 19, 11, 16, 12, 20, 13, 23, 14, 27, 15, 24, 16, 28, 17, 31, 18, 35, 19, 32, 20, 36, 21, 39, 22, 43, 23, 40, 24, 44, 25, 47, 26, 51, 27, 48, 28, 52, 29, 55, 30, 59, 31, 56, 32, 60, 33, 63)
ba0 a0 0 v = {vlogic} * (floor((max(v(word), 0) + 0.5) / 1) - 2 * floor((max(v(word), 0) + 0.5) / 2))
ba1 a1 0 v = {vlogic} * (floor((max(v(word), 0) + 0.5) / 2) - 2 * floor((max(v(word), 0) + 0.5) / 4))
ba2 a2 0 v = {vlogic} * (floor((max(v(word), 0) + 0.5) / 4) - 2 * floor((max(v(word), 0) + 0.5) / 8))
ba3 a3 0 v = {vlogic} * (floor((max(v(word), 0) + 0.5) / 8) - 2 * floor((max(v(word), 0) + 0.5) / 16))
ba4 a4 0 v = {vlogic} * (floor((max(v(word), 0) + 0.5) / 16) - 2 * floor((max(v(word), 0) + 0.5) / 32))
ba5 a5 0 v = {vlogic} * (floor((max(v(word), 0) + 0.5) / 32) - 2 * floor((max(v(word), 0) + 0.5) / 64))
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

.csparam tone_hz    = {tone_hz}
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
.option keepopinfo

.control

* path
* The transient staircase runs only where a dc sweep has left its branch.
let good = 0
let good = const.vref_level gt 0
if good eq 0
  echo Error: supply: vref_level cannot be read
  quit 1
end
let transient = 0

* trim setting
* Each setting's Rout at mid-scale is the rise of out for the test current.
* The settings are taken in Gray order. The nearest to 1 kOhm is chosen,
* and of two at the same distance the lower setting.
if transient eq 0
let good = 0
let good = const.vref_level gt 0
if good eq 0
  echo Error: supply: vref_level cannot be read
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
  echo Error: supply: the first trim sweep stopped after $&whole of 8 settings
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
  echo Error: supply: the first trim sweep is not read at whole values at full vref
  quit 1
end
set trim_plot = $curplot
alter itest dc = 10u
let good = 0
let good = const.vref_level gt 0
if good eq 0
  echo Error: supply: vref_level cannot be read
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
  echo Error: supply: the second trim sweep stopped after $&whole of 8 settings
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
  echo Error: supply: the second trim sweep is not read at whole values at full vref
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
  echo note: supply: the dc trim sweeps left the branch and the transient staircase runs instead
  let transient = 1
end
end
if transient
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
  echo Error: supply: the trim transient stopped short
  quit 1
end
linearize v(out) v(vref) bvref#branch
let good = 0
let good = length(time) gt 838
if good eq 0
  echo Error: supply: the trim transient stopped short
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
  echo Error: supply: the output leaves the rails at some code
  quit 1
end
let good = 0
let good = (vecmin(iref_codes) ge -1u) and (vecmax(iref_codes) le 3m)
if good eq 0
  echo Error: supply: the current from vref leaves 0 to 3 mA at some code
  quit 1
end
let trim_rout = (trim_moved - trim_base) / 10u
if not (vecmin(trim_rout) gt 0)
  echo Error: supply: a trim setting gives no positive output resistance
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

* ac
* The ac analysis solves its operating point cold at full VREF, and a plain
* Newton run from there lands on a false root of the stripe model at some
* trim settings (setting 6 at tt and 1 at ss for gouldr_dac8). Gmin stepping
* from the start found the physical point at every setting of both
* variants at tt, ss and ff.
option noopiter
let tone = const.tone_hz
ac lin 1 $&tone $&tone

* operating point of the ac analysis
* keepopinfo stores it as the plot before the ac plot.
setplot previous
let good = 0
let good = length(v(out)) eq 1
if good eq 0
  echo Error: supply: the operating point of the ac analysis was not kept
  quit 1
end
let ideal_lsb  = v(vref) / 64
let op_out_lsb = (v(out) - v(vref) * 32.5 / 64) / ideal_lsb
let op_iref_ma = -bvref#branch * 1e3
let good = 0
let good = abs(op_out_lsb) le 2
if good eq 0
  echo Error: supply: the output of the ac operating point lies $&op_out_lsb LSB from mid-scale, more than 2
  quit 1
end
let good = 0
let good = (op_iref_ma ge -1m) and (op_iref_ma le 3)
if good eq 0
  echo Error: supply: the current from vref at the ac operating point is $&op_iref_ma mA, outside 0 to 3 mA
  quit 1
end
set op_out_lsb = $&op_out_lsb
set op_iref_ma = $&op_iref_ma
setplot next

* figure
let gain = abs(v(out)) / abs(v(vlogic))
let good = 0
let good = gain gt 0
if good eq 0
  echo Error: supply: the output does not respond to vlogic
  quit 1
end
let rejection_db = -20 * log10(gain)
echo trim_setting = $trim_setting
echo trim_rout_ohm = $trim_rout_ohm
echo op_out_lsb = $op_out_lsb
echo op_iref_ma = $op_iref_ma
print rejection_db

.endc
.end
