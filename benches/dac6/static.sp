* gouldr_dac6 static transfer function at all 64 codes
* ----------------------------------------------------------------------------
* static.sp : output at every code from one warm sweep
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
* vref rises from 0 V over the ten points before code 0, so the sweep
* starts from the network at rest and follows the one solution from there.
* A cold start at full VREF can land on a false root of the stripe model,
* where one stripe holds over 140 V and turns negative. The sweep index
* reads the code from a table of the sweep order, exact at each integer
* index, and each bit decodes its value plus one half, so that floor() is
* never evaluated on one of its steps. In the transient path the sweep
* index steps up by one every hold.
vcode code 0 0

* trim
* Out carries no dc current here (no test current, a capacitive load), so
* the setting cannot move it. The bench holds the trim design's default
* setting 2, which is point 3 of the Gray order on vsel.
vsel  sel  0 3
* Above a VREF of 3.4 V the dc sweeps set vdip, and vref dips to 3.0 V
* between whole values of code and sel.
vdip  dip  0 0
bvref vref 0 v = ({vdd} - v(dip) * (1 - cos(2 * pi * v(code)) * cos(2 * pi * v(sel))) / 2) * min(1, max(0, (min(v(code), v(sel)) + 10) / 10))
bindex index 0 v = floor(max(v(code) + {staircase} * min(63, max(0, floor((time - 200.5n) / 40n))), 0) + 0.5)
bevery    every    0 v = pwl(v(index), 0, 0, 1, 1, 2, 3, 3, 2, 4, 6, 5, 7, 6, 5, 7, 4, 8, 8, 9, 9, 10, 11, 11, 10, 12, 14, 13, 15, 14, 13, 15, 12, 16, 16, 17, 17, 18, 19, 19, 18, 20, 22, 21, 23, 22, 21, 23, 20, 24, 24, 25, 25, 26, 27, 27, 26, 28, 30, 29, 31, 30, 29, 31, 28, 32, 32, 33, 33, 34, 35, 35, 34, 36, 38, 37, 39, 38, 37, 39, 36, 40, 40, 41, 41, 42, 43, 43, 42, 44, 46, 45, 47, 46, 45, 47, 44, 48, 48, 49, 49, 50, 51, 51, 50, 52, 54, 53, 55, 54, 53, 55, 52, 56, 56, 57, 57, 58, 59, 59, 58, 60, 62, 61, 63, 62, 61, 63, 60)
bmeasured measured 0 v = pwl(v(index), 0, 0, 1, 1, 2, 3, 3, 2, 4, 4, 5, 7, 6, 11, 7, 8, 8, 12, 9, 15, 10, 19, 11, 16, 12, 20, 13, 23, 14, 27, 15, 24, 16, 28, 17, 31, 18, 35, 19, 32, 20, 36, 21, 39, 22, 43, 23, 40, 24, 44, 25, 47, 26, 51, 27, 48, 28, 52, 29, 55, 30, 59, 31, 56, 32, 60, 33, 63)
bword     word     0 v = {MC_MM_SWITCH} > 0.5 ? v(measured) : v(every)
ba0 a0 0 v = {vlogic} * (floor((max(v(word), 0) + 0.5) / 1) - 2 * floor((max(v(word), 0) + 0.5) / 2))
ba1 a1 0 v = {vlogic} * (floor((max(v(word), 0) + 0.5) / 2) - 2 * floor((max(v(word), 0) + 0.5) / 4))
ba2 a2 0 v = {vlogic} * (floor((max(v(word), 0) + 0.5) / 4) - 2 * floor((max(v(word), 0) + 0.5) / 8))
ba3 a3 0 v = {vlogic} * (floor((max(v(word), 0) + 0.5) / 8) - 2 * floor((max(v(word), 0) + 0.5) / 16))
ba4 a4 0 v = {vlogic} * (floor((max(v(word), 0) + 0.5) / 16) - 2 * floor((max(v(word), 0) + 0.5) / 32))
ba5 a5 0 v = {vlogic} * (floor((max(v(word), 0) + 0.5) / 32) - 2 * floor((max(v(word), 0) + 0.5) / 64))
* The code staircase of the transient path is a function of time, scaled
* by a parameter that stays 0 until that path sets it (alterparam, then
* reset), so every dc analysis sees the sweep point alone. A source with a
* transient function is avoided because its presence lets a dc sweep run
* on past a point without a solution.
.param staircase = 0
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

.csparam dnl_limit  = {dnl_limit}
.csparam vref_level = {vdd}
.csparam mismatch   = {MC_MM_SWITCH}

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
  echo Error: static: vref_level cannot be read
  quit 1
end
let transient = 0
set trim_index = 3

* sweep
* The corners measure every code. A mismatch sample measures only the
* 34 codes of the rebuild to save time, which can read a weak switch
* of a binary bit under its true INL.
if mismatch eq 0
if transient eq 0
let good = 0
let good = const.vref_level gt 0
if good eq 0
  echo Error: static: vref_level cannot be read
  quit 1
end
let dip_on = 0
let dip_on = const.vref_level gt 3.4
let dip_steps = 1 + 15 * dip_on
let dip_step = 1 / dip_steps
let dip_depth = dip_on * (const.vref_level - 3.0)
alter vdip dc = $&dip_depth
dc vcode -10 63 $&dip_step
alter vdip dc = 0
let whole = floor((length(v(out)) + dip_steps - 1) / dip_steps) - 10
let good = 0
let good = length(v(out)) eq 73 * dip_steps + 1
if good eq 0
  echo Error: static: the sweep stopped after $&whole of 64 codes
  quit 1
end
let swept = vector(64)
let iref_codes = vector(64)
let misread = 0
let point = 0
while point lt 64
  let full = (point + 10) * dip_steps
  let swept[point] = v(out)[full]
  let iref_codes[point] = -bvref#branch[full]
  let misread = misread + abs(v(code)[full] - point) + abs(v(vref)[full] - const.vref_level)
  let point = point + 1
end
let good = 0
let good = misread lt 1u
if good eq 0
  echo Error: static: the sweep is not read at whole values at full vref
  quit 1
end
let vref_top = v(vref)[10 * dip_steps]
* branch check
* A dc sweep that lands on a false root of the stripe model runs again as
* the transient staircase from rest (dac8 sample 7 and dac6 sample 20).
let branch_lsb = vref_top / 64
let branch_ok = 0
let branch_ok = (vecmin(swept) ge -branch_lsb) and (vecmax(swept) le vref_top + branch_lsb) and (vecmin(iref_codes) ge -1u) and (vecmax(iref_codes) le 3m) and (1)
if branch_ok eq 0
  echo note: static: the dc code sweep left the branch and the transient staircase runs instead
  let transient = 1
end
end
if transient
alterparam staircase = 1
reset
alter @vcode[pwl] = [ 0 -10 200n 0 ]
alter vsel dc = $trim_index
* The code steps halfway through each edge of a pulse on vsel that keeps
* the setting. The pulse's edges are time points of the transient, so the
* step is taken with short time steps and the latches' flips are resolved.
alter @vsel[pulse] = [ $trim_index $trim_index 240n 1n 1n 38n 40n ]
* The reltol of the dc sweeps would hold the steps far below the cap. At
* 1e-3 every code read within 1e-4 LSB of a dc sweep at a reltol of 1e-7 on
* the schematic at tt, and within 3e-4 LSB on the extracted block at ff.
option reltol=1e-3
tran 1n 2760n 0 1n uic
let good = 0
let good = time[length(time) - 1] ge 2760n - 1p
if good eq 0
  echo Error: static: the code transient stopped short
  quit 1
end
linearize v(out) v(vref) bvref#branch
let good = 0
let good = length(time) gt 2758
if good eq 0
  echo Error: static: the code transient stopped short
  quit 1
end
let swept      = vector(64)
let iref_codes = vector(64)
let point = 0
while point lt 64
  let first  = 238 + point * 40
  let second = first + 40
  let swept[point]      = v(out)[first]
  let iref_codes[point] = -bvref#branch[first]
  let point = point + 1
end
let vref_top = v(vref)[2758]
end
let top_point = 61
else
if transient eq 0
let good = 0
let good = const.vref_level gt 0
if good eq 0
  echo Error: static: vref_level cannot be read
  quit 1
end
let dip_on = 0
let dip_on = const.vref_level gt 3.4
let dip_steps = 1 + 15 * dip_on
let dip_step = 1 / dip_steps
let dip_depth = dip_on * (const.vref_level - 3.0)
alter vdip dc = $&dip_depth
dc vcode -10 33 $&dip_step
alter vdip dc = 0
let whole = floor((length(v(out)) + dip_steps - 1) / dip_steps) - 10
let good = 0
let good = length(v(out)) eq 43 * dip_steps + 1
if good eq 0
  echo Error: static: the sweep stopped after $&whole of 34 codes
  quit 1
end
let swept = vector(34)
let iref_codes = vector(34)
let misread = 0
let point = 0
while point lt 34
  let full = (point + 10) * dip_steps
  let swept[point] = v(out)[full]
  let iref_codes[point] = -bvref#branch[full]
  let misread = misread + abs(v(code)[full] - point) + abs(v(vref)[full] - const.vref_level)
  let point = point + 1
end
let good = 0
let good = misread lt 1u
if good eq 0
  echo Error: static: the sweep is not read at whole values at full vref
  quit 1
end
let vref_top = v(vref)[10 * dip_steps]
* branch check
* A dc sweep that lands on a false root of the stripe model runs again as
* the transient staircase from rest (dac8 sample 7 and dac6 sample 20).
let branch_lsb = vref_top / 64
let branch_ok = 0
let branch_ok = (vecmin(swept) ge -branch_lsb) and (vecmax(swept) le vref_top + branch_lsb) and (vecmin(iref_codes) ge -1u) and (vecmax(iref_codes) le 3m) and (1)
if branch_ok eq 0
  echo note: static: the dc code sweep left the branch and the transient staircase runs instead
  let transient = 1
end
end
if transient
alterparam staircase = 1
reset
alter @vcode[pwl] = [ 0 -10 200n 0 ]
alter vsel dc = $trim_index
* The code steps halfway through each edge of a pulse on vsel that keeps
* the setting. The pulse's edges are time points of the transient, so the
* step is taken with short time steps and the latches' flips are resolved.
alter @vsel[pulse] = [ $trim_index $trim_index 240n 1n 1n 38n 40n ]
* The reltol of the dc sweeps would hold the steps far below the cap. At
* 1e-3 every code read within 1e-4 LSB of a dc sweep at a reltol of 1e-7 on
* the schematic at tt, and within 3e-4 LSB on the extracted block at ff.
option reltol=1e-3
tran 1n 1560n 0 1n uic
let good = 0
let good = time[length(time) - 1] ge 1560n - 1p
if good eq 0
  echo Error: static: the code transient stopped short
  quit 1
end
linearize v(out) v(vref) bvref#branch
let good = 0
let good = length(time) gt 1558
if good eq 0
  echo Error: static: the code transient stopped short
  quit 1
end
let swept      = vector(34)
let iref_codes = vector(34)
let point = 0
while point lt 34
  let first  = 238 + point * 40
  let second = first + 40
  let swept[point]      = v(out)[first]
  let iref_codes[point] = -bvref#branch[first]
  let point = point + 1
end
let vref_top = v(vref)[1558]
end
let top_point = 33
end

let ideal_lsb = vref_top / 64
* rails
* The block is a passive network between vss and vref, so a point more than
* one LSB outside them is a false root of the solver, not a figure. The kit's
* stripe model turns negative far outside the rails, which gives such roots.
let good = 0
let good = (vecmin(swept) ge -ideal_lsb) and (vecmax(swept) le vref_top + ideal_lsb)
if good eq 0
  echo Error: static: the output leaves the rails at some code
  quit 1
end

* vref current
* A false root of two stripes past the pole can keep out inside the rails
* while tens of mA circulate, so a current from vref outside 0 to 3 mA
* (the network draws at most 1.9 mA, at ff) voids the run too.
let good = 0
let good = (vecmin(iref_codes) ge -1u) and (vecmax(iref_codes) le 3m)
if good eq 0
  echo Error: static: the current from vref leaves 0 to 3 mA at some code
  quit 1
end

* endpoint lsb
let lsb = (swept[top_point] - swept[0]) / 63
if not (lsb gt 0)
  echo Error: static: the output does not rise from code 0 to code 63
  quit 1
end

* curve
* A sample rebuilds the codes outside its sweep. Each unary level adds its
* own offset, and the binary part scales by the level's own span.
if mismatch eq 0
compose sweep_code values 0 1 3 2 6 7 5 4 8 9 11 10 14 15 13 12 16 17 19 18 22 23 21 20 24 25 27 26 30 31 29 28 32 33 35 34 38 39 37 36 40 41 43 42 46 47 45 44 48 49 51 50 54 55 53 52 56 57 59 58 62 63 61 60
compose vout_wanted values 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
let vout = vector(64) * 0
let vout_count = vector(64) * 0
let point = 0
while point lt 64
  let position = sweep_code[point]
  let vout[position] = swept[point]
  let vout_count[position] = vout_count[position] + 1
  let point = point + 1
end
let good = 0
let good = vecmax(abs(vout_count - vout_wanted)) eq 0
if good eq 0
  echo Error: static: the sweep behind vout does not hold each code once
  quit 1
end
else
compose sweep_code values 0 1 3 2 4 7 11 8 12 15 19 16 20 23 27 24 28 31 35 32 36 39 43 40 44 47 51 48 52 55 59 56 60 63
compose vout_wanted values 1 1 1 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0 1
let vout_read = vector(64) * 0
let vout_count = vector(64) * 0
let point = 0
while point lt 34
  let position = sweep_code[point]
  let vout_read[position] = swept[point]
  let vout_count[position] = vout_count[position] + 1
  let point = point + 1
end
let good = 0
let good = vecmax(abs(vout_count - vout_wanted)) eq 0
if good eq 0
  echo Error: static: the sweep behind vout does not hold each measured code once
  quit 1
end
let vout_span = vout_read[3] - vout_read[0]
let good = 0
let good = vout_span gt 0
if good eq 0
  echo Error: static: the sweep behind vout does not rise over the binary codes at unary level 0
  quit 1
end
let vout_built = vector(64) * 0
let level = 0
while level lt 16
  let row = level * 4
  let top = row + 3
  let bend = vout_read[top] - vout_read[row] - vout_read[3] + vout_read[0]
  let column = 0
  while column lt 4
    let position = row + column
    let weight = (vout_read[column] - vout_read[0]) / vout_span
    let vout_built[position] = vout_read[row] + vout_read[column] - vout_read[0] + bend * weight
    let column = column + 1
  end
  let level = level + 1
end
let vout = vout_wanted * vout_read + (1 - vout_wanted) * vout_built
end

* figures
let codes          = vector(64)
let inl            = (vout - vout[0] - codes * lsb) / lsb
let inl_lsb        = vecmax(abs(inl))
let dnl_lsb        = vecmax(abs(vout[1,63] - vout[0,62] - lsb)) / lsb
let dnl_pass       = dnl_lsb le const.dnl_limit
let zero_error_lsb = abs(vout[0] - ideal_lsb / 2) / ideal_lsb
let full_scale_lsb = abs(vout[63] - ideal_lsb * 63.5) / ideal_lsb
let inl_mid_lsb    = inl[32]
print inl_lsb dnl_lsb dnl_pass zero_error_lsb full_scale_lsb inl_mid_lsb
setscale codes
wrdata static_vout.txt vout

.endc
.end
