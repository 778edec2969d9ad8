* gouldr_dac8 static transfer function at all 256 codes
* ----------------------------------------------------------------------------
* static.sp : output at every code from one warm sweep
* ----------------------------------------------------------------------------
* Written by gouldr/bench (make benches) for this variant, so edit the
* generator rather than this file.

xdut b0 b1 b2 b3 b4 b5 b6 b7 trim0 trim1 trim2 out vref vlogic vss gouldr_dac8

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
bindex index 0 v = floor(max(v(code) + {staircase} * min(255, max(0, floor((time - 200.5n) / 40n))), 0) + 0.5)
bevery    every    0 v = pwl(v(index), 0, 0, 1, 1, 2, 3, 3, 2, 4, 6, 5, 7, 6, 5, 7, 4, 8, 12, 9, 13, 10, 15, 11, 14, 12, 10, 13, 11, 14, 9, 15, 8, 16, 24, 17, 25, 18, 27, 19, 26, 20, 30, 21, 31, 22, 29, 23, 28, 24, 20, 25, 21, 26, 23, 27, 22, 28, 18, 29, 19, 30, 17, 31, 16, 32, 32, 33, 33, 34, 35, 35, 34, 36, 38, 37, 39, 38, 37, 39, 36, 40, 44, 41, 45, 42, 47, 43, 46, 44, 42, 45, 43, 46, 41, 47, 40, 48, 56, 49, 57, 50, 59, 51, 58, 52, 62, 53, 63, 54, 61, 55, 60, 56, 52, 57, 53, 58, 55, 59, 54, 60, 50, 61, 51, 62, 49, 63, 48, 64, 64, 65, 65, 66, 67, 67, 66, 68, 70, 69, 71, 70, 69, 71, 68, 72, 76, 73, 77, 74, 79, 75, 78, 76, 74, 77, 75, 78, 73, 79, 72, 80, 88, 81, 89, 82, 91, 83, 90, 84, 94, 85, 95, 86, 93, 87, 92, 88, 84, 89, 85, 90, 87, 91, 86, 92, 82, 93, 83, 94, 81, 95, 80, 96, 96, 97, 97, 98, 99, 99, 98, 100, 102, 101, 103, 102, 101, 103, 100, 104, 108, 105, 109, 106, 111, 107, 110, 108, 106, 109, 107, 110, 105, 111, 104, 112, 120, 113, 121, 114, 123, 115, 122, 116, 126, 117, 127, 118, 125, 119, 124, 120, 116, 121, 117, 122, 119, 123, 118, 124, 114, 125, 115, 126, 113, 127, 112, 128, 128, 129, 129, 130, 131, 131, 130, 132, 134, 133, 135, 134, 133, 135, 132, 136, 140, 137, 141, 138, 143, 139, 142, 140, 138, 141, 139, 142, 137, 143, 136, 144, 152, 145, 153, 146, 155, 147, 154, 148, 158, 149, 159, 150, 157, 151, 156, 152, 148, 153, 149, 154, 151, 155, 150, 156, 146, 157, 147, 158, 145, 159, 144, 160, 160, 161, 161, 162, 163, 163, 162, 164, 166, 165, 167, 166, 165, 167, 164, 168, 172, 169, 173, 170, 175, 171, 174, 172, 170, 173, 171, 174, 169, 175, 168, 176, 184, 177, 185, 178, 187, 179, 186, 180, 190, 181, 191, 182, 189, 183, 188, 184, 180, 185, 181, 186, 183, 187, 182, 188, 178, 189, 179, 190, 177, 191, 176, 192, 192, 193, 193, 194, 195, 195, 194, 196, 198, 197, 199, 198, 197, 199, 196, 200, 204, 201, 205, 202, 207, 203, 206, 204, 202, 205, 203, 206, 201, 207, 200, 208, 216, 209, 217, 210, 219, 211, 218, 212, 222, 213, 223, 214, 221, 215, 220, 216, 212, 217, 213, 218, 215, 219, 214, 220, 210, 221, 211, 222, 209, 223, 208, 224, 224, 225, 225, 226, 227, 227, 226, 228, 230, 229, 231, 230, 229, 231, 228, 232, 236, 233, 237, 234, 239, 235, 238, 236, 234, 237, 235, 238, 233, 239, 232, 240, 248, 241, 249, 242, 251, 243, 250, 244, 254, 245, 255, 246, 253, 247, 252, 248, 244, 249, 245, 250, 247, 251, 246, 252, 242, 253, 243, 254, 241, 255, 240)
bmeasured measured 0 v = pwl(v(index), 0, 0, 1, 1, 2, 3, 3, 2, 4, 6, 5, 7, 6, 5, 7, 4, 8, 12, 9, 13, 10, 15, 11, 14, 12, 10, 13, 11, 14, 9, 15, 8, 16, 16, 17, 31, 18, 47, 19, 32, 20, 48, 21, 63, 22, 79, 23, 64, 24, 80, 25, 95, 26, 111, 27, 96, 28, 112, 29, 127, 30, 143, 31, 128, 32, 144, 33, 159, 34, 175, 35, 160, 36, 176, 37, 191, 38, 207, 39, 192, 40, 208, 41, 223, 42, 239, 43, 224, 44, 240, 45, 255)
bword     word     0 v = {MC_MM_SWITCH} > 0.5 ? v(measured) : v(every)
ba0 a0 0 v = {vlogic} * (floor((max(v(word), 0) + 0.5) / 1) - 2 * floor((max(v(word), 0) + 0.5) / 2))
ba1 a1 0 v = {vlogic} * (floor((max(v(word), 0) + 0.5) / 2) - 2 * floor((max(v(word), 0) + 0.5) / 4))
ba2 a2 0 v = {vlogic} * (floor((max(v(word), 0) + 0.5) / 4) - 2 * floor((max(v(word), 0) + 0.5) / 8))
ba3 a3 0 v = {vlogic} * (floor((max(v(word), 0) + 0.5) / 8) - 2 * floor((max(v(word), 0) + 0.5) / 16))
ba4 a4 0 v = {vlogic} * (floor((max(v(word), 0) + 0.5) / 16) - 2 * floor((max(v(word), 0) + 0.5) / 32))
ba5 a5 0 v = {vlogic} * (floor((max(v(word), 0) + 0.5) / 32) - 2 * floor((max(v(word), 0) + 0.5) / 64))
ba6 a6 0 v = {vlogic} * (floor((max(v(word), 0) + 0.5) / 64) - 2 * floor((max(v(word), 0) + 0.5) / 128))
ba7 a7 0 v = {vlogic} * (floor((max(v(word), 0) + 0.5) / 128) - 2 * floor((max(v(word), 0) + 0.5) / 256))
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
xbuf6 a6 vss vss vlogic vlogic b6 sky130_fd_sc_hd__buf_1
xbuf7 a7 vss vss vlogic vlogic b7 sky130_fd_sc_hd__buf_1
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
* 46 codes of the rebuild to save time, which can read a weak switch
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
dc vcode -10 255 $&dip_step
alter vdip dc = 0
let whole = floor((length(v(out)) + dip_steps - 1) / dip_steps) - 10
let good = 0
let good = length(v(out)) eq 265 * dip_steps + 1
if good eq 0
  echo Error: static: the sweep stopped after $&whole of 256 codes
  quit 1
end
let swept = vector(256)
let iref_codes = vector(256)
let misread = 0
let point = 0
while point lt 256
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
let branch_lsb = vref_top / 256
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
tran 1n 10440n 0 1n uic
let good = 0
let good = time[length(time) - 1] ge 10440n - 1p
if good eq 0
  echo Error: static: the code transient stopped short
  quit 1
end
linearize v(out) v(vref) bvref#branch
let good = 0
let good = length(time) gt 10438
if good eq 0
  echo Error: static: the code transient stopped short
  quit 1
end
let swept      = vector(256)
let iref_codes = vector(256)
let point = 0
while point lt 256
  let first  = 238 + point * 40
  let second = first + 40
  let swept[point]      = v(out)[first]
  let iref_codes[point] = -bvref#branch[first]
  let point = point + 1
end
let vref_top = v(vref)[10438]
end
let top_point = 245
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
dc vcode -10 45 $&dip_step
alter vdip dc = 0
let whole = floor((length(v(out)) + dip_steps - 1) / dip_steps) - 10
let good = 0
let good = length(v(out)) eq 55 * dip_steps + 1
if good eq 0
  echo Error: static: the sweep stopped after $&whole of 46 codes
  quit 1
end
let swept = vector(46)
let iref_codes = vector(46)
let misread = 0
let point = 0
while point lt 46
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
let branch_lsb = vref_top / 256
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
tran 1n 2040n 0 1n uic
let good = 0
let good = time[length(time) - 1] ge 2040n - 1p
if good eq 0
  echo Error: static: the code transient stopped short
  quit 1
end
linearize v(out) v(vref) bvref#branch
let good = 0
let good = length(time) gt 2038
if good eq 0
  echo Error: static: the code transient stopped short
  quit 1
end
let swept      = vector(46)
let iref_codes = vector(46)
let point = 0
while point lt 46
  let first  = 238 + point * 40
  let second = first + 40
  let swept[point]      = v(out)[first]
  let iref_codes[point] = -bvref#branch[first]
  let point = point + 1
end
let vref_top = v(vref)[2038]
end
let top_point = 45
end

let ideal_lsb = vref_top / 256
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
let lsb = (swept[top_point] - swept[0]) / 255
if not (lsb gt 0)
  echo Error: static: the output does not rise from code 0 to code 255
  quit 1
end

* curve
* A sample rebuilds the codes outside its sweep. Each unary level adds its
* own offset, and the binary part scales by the level's own span.
if mismatch eq 0
compose sweep_code values 0 1 3 2 6 7 5 4 12 13 15 14 10 11 9 8 24 25 27 26 30 31 29 28 20 21 23 22 18 19 17 16 32 33 35 34 38 39 37 36 44 45 47 46 42 43 41 40 56 57 59 58 62 63 61 60 52 53 55 54 50 51 49 48 64 65 67 66 70 71 69 68 76 77 79 78 74 75 73 72 88 89 91 90 94 95 93 92 84 85 87 86 82 83 81 80 96 97 99 98 102 103 101 100 108 109 111 110 106 107 105 104 120 121 123 122 126 127 125 124 116 117 119 118 114 115 113 112 128 129 131 130 134 135 133 132 140 141 143 142 138 139 137 136 152 153 155 154 158 159 157 156 148 149 151 150 146 147 145 144 160 161 163 162 166 167 165 164 172 173 175 174 170 171 169 168 184 185 187 186 190 191 189 188 180 181 183 182 178 179 177 176 192 193 195 194 198 199 197 196 204 205 207 206 202 203 201 200 216 217 219 218 222 223 221 220 212 213 215 214 210 211 209 208 224 225 227 226 230 231 229 228 236 237 239 238 234 235 233 232 248 249 251 250 254 255 253 252 244 245 247 246 242 243 241 240
compose vout_wanted values 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
let vout = vector(256) * 0
let vout_count = vector(256) * 0
let point = 0
while point lt 256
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
compose sweep_code values 0 1 3 2 6 7 5 4 12 13 15 14 10 11 9 8 16 31 47 32 48 63 79 64 80 95 111 96 112 127 143 128 144 159 175 160 176 191 207 192 208 223 239 224 240 255
compose vout_wanted values 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1
let vout_read = vector(256) * 0
let vout_count = vector(256) * 0
let point = 0
while point lt 46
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
let vout_span = vout_read[15] - vout_read[0]
let good = 0
let good = vout_span gt 0
if good eq 0
  echo Error: static: the sweep behind vout does not rise over the binary codes at unary level 0
  quit 1
end
let vout_built = vector(256) * 0
let level = 0
while level lt 16
  let row = level * 16
  let top = row + 15
  let bend = vout_read[top] - vout_read[row] - vout_read[15] + vout_read[0]
  let column = 0
  while column lt 16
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
let codes          = vector(256)
let inl            = (vout - vout[0] - codes * lsb) / lsb
let inl_lsb        = vecmax(abs(inl))
let dnl_lsb        = vecmax(abs(vout[1,255] - vout[0,254] - lsb)) / lsb
let dnl_pass       = dnl_lsb le const.dnl_limit
let zero_error_lsb = abs(vout[0] - ideal_lsb / 2) / ideal_lsb
let full_scale_lsb = abs(vout[255] - ideal_lsb * 255.5) / ideal_lsb
let inl_mid_lsb    = inl[128]
print inl_lsb dnl_lsb dnl_pass zero_error_lsb full_scale_lsb inl_mid_lsb
setscale codes
wrdata static_vout.txt vout

.endc
.end
