* gouldr_dac8 static transfer function
* ----------------------------------------------------------------------------
* static.sp : output at every code in one warm sweep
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
* vref rises from 0 V over the ten points before code 0, and before trim
* setting 0, so each sweep starts from the network at rest and follows the
* one solution from there. A cold start at full VREF can land on a false
* root of the stripe model, where one stripe holds over 140 V and turns
* negative. Each bit decodes its value plus one half, so that floor() is
* never evaluated on one of its steps. In the transient path the sweep
* index steps up by one every hold.
vcode code 0 0
vsel  sel  0 0
bvref vref 0 v = {vdd} * min(1, max(0, (min(v(code), v(sel)) + 10) / 10))
bindex index 0 v = floor(max(v(code) + {staircase} * min(255, max(0, floor((time - 200.5n) / 40n))), 0) + 0.5)
bupper upper 0 v = floor(v(index) / 16)
blower lower 0 v = v(index) - 16 * v(upper)
bturn  turn  0 v = v(lower) + (15 - 2 * v(lower)) * (v(upper) - 2 * floor(v(upper) / 2))
ba0 a0 0 v = {vlogic} * ((floor((max(v(turn), 0) + 0.5) / 1) - 2 * floor((max(v(turn), 0) + 0.5) / 2)) + (floor((max(v(turn), 0) + 0.5) / 2) - 2 * floor((max(v(turn), 0) + 0.5) / 4)) - 2 * (floor((max(v(turn), 0) + 0.5) / 1) - 2 * floor((max(v(turn), 0) + 0.5) / 2)) * (floor((max(v(turn), 0) + 0.5) / 2) - 2 * floor((max(v(turn), 0) + 0.5) / 4)))
ba1 a1 0 v = {vlogic} * ((floor((max(v(turn), 0) + 0.5) / 2) - 2 * floor((max(v(turn), 0) + 0.5) / 4)) + (floor((max(v(turn), 0) + 0.5) / 4) - 2 * floor((max(v(turn), 0) + 0.5) / 8)) - 2 * (floor((max(v(turn), 0) + 0.5) / 2) - 2 * floor((max(v(turn), 0) + 0.5) / 4)) * (floor((max(v(turn), 0) + 0.5) / 4) - 2 * floor((max(v(turn), 0) + 0.5) / 8)))
ba2 a2 0 v = {vlogic} * ((floor((max(v(turn), 0) + 0.5) / 4) - 2 * floor((max(v(turn), 0) + 0.5) / 8)) + (floor((max(v(turn), 0) + 0.5) / 8) - 2 * floor((max(v(turn), 0) + 0.5) / 16)) - 2 * (floor((max(v(turn), 0) + 0.5) / 4) - 2 * floor((max(v(turn), 0) + 0.5) / 8)) * (floor((max(v(turn), 0) + 0.5) / 8) - 2 * floor((max(v(turn), 0) + 0.5) / 16)))
ba3 a3 0 v = {vlogic} * (floor((max(v(turn), 0) + 0.5) / 8) - 2 * floor((max(v(turn), 0) + 0.5) / 16))
ba4 a4 0 v = {vlogic} * (floor((max(v(upper), 0) + 0.5) / 1) - 2 * floor((max(v(upper), 0) + 0.5) / 2))
ba5 a5 0 v = {vlogic} * (floor((max(v(upper), 0) + 0.5) / 2) - 2 * floor((max(v(upper), 0) + 0.5) / 4))
ba6 a6 0 v = {vlogic} * (floor((max(v(upper), 0) + 0.5) / 4) - 2 * floor((max(v(upper), 0) + 0.5) / 8))
ba7 a7 0 v = {vlogic} * (floor((max(v(upper), 0) + 0.5) / 8) - 2 * floor((max(v(upper), 0) + 0.5) / 16))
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

* test current for the trim setting
itest vss out dc 0

.csparam dnl_limit  = {dnl_limit}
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
* The dc sweeps are voided at ff, so above a vref of 3.4 V the bench sweeps
* in transients that start from rest.
let good = 0
let good = const.vref_level gt 0
if good eq 0
  echo Error: static: vref_level cannot be read
  quit 1
end
let transient = 0
let transient = const.vref_level ge 3.4

* trim setting
* Each setting's Rout at mid-scale is the rise of out for the test current.
* The settings are taken in Gray order. The nearest to 1 kOhm is chosen,
* and of two at the same distance the lower setting.
if transient eq 0
alter vcode dc = 128
dc vsel -10 7 1
if length(v(out)) ne 18
  echo Error: static: the first trim sweep stopped short
  quit 1
end
let trim_base = v(out)[10,17]
set trim_plot = $curplot
alter itest dc = 10u
dc vsel -10 7 1
if length(v(out)) ne 18
  echo Error: static: the second trim sweep stopped short
  quit 1
end
let trim_moved = v(out)[10,17]
alter itest dc = 0
let iref = -bvref#branch
let iref_codes = iref[10,17]
let trim_top = v(vref)[10]
let trim_base = {$trim_plot}.trim_base
* branch check
* A dc sweep that lands on a false root of the stripe model runs again as
* the transient staircase from rest (dac8 sample 7 and dac6 sample 20).
let branch_lsb = trim_top / 256
let branch_ok = 0
let branch_ok = (vecmin(trim_base) ge -branch_lsb) and (vecmax(trim_moved) le trim_top + branch_lsb) and (vecmin(iref_codes) ge -1u) and (vecmax(iref_codes) le 3m) and (vecmin(trim_moved - trim_base) gt 0)
if branch_ok eq 0
  echo note: static: the dc trim sweeps left the branch and the transient staircase runs instead
  let transient = 1
end
end
if transient
alter @vcode[pwl] = [ 0 128 ]
alter @vsel[pwl] = [ 0 -10 200n 0 280n 0 281n 1 360n 1 361n 2 440n 2 441n 3 520n 3 521n 4 600n 4 601n 5 680n 5 681n 6 760n 6 761n 7 ]
alter @itest[pulse] = [ 0 10u 240n 1n 1n 39n 80n ]
* The reltol of the dc sweeps would hold the steps far below the cap. At
* 1e-3 every code reads within 1e-4 LSB of a dc sweep at a reltol of 1e-7.
option reltol=1e-3
tran 1n 840n 0 1n uic
let good = 0
let good = time[length(time) - 1] ge 840n - 1p
if good eq 0
  echo Error: static: the trim transient stopped short
  quit 1
end
linearize v(out) v(vref) bvref#branch
let good = 0
let good = length(time) gt 838
if good eq 0
  echo Error: static: the trim transient stopped short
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
let trim_lsb = trim_top / 256
let trim_low = vecmin(trim_base)
let good = 0
let good = (trim_low ge -trim_lsb) and (vecmax(trim_moved) le trim_top + trim_lsb)
if good eq 0
  echo Error: static: the output leaves the rails at some code
  quit 1
end
let good = 0
let good = (vecmin(iref_codes) ge -1u) and (vecmax(iref_codes) le 3m)
if good eq 0
  echo Error: static: the current from vref leaves 0 to 3 mA at some code
  quit 1
end
let trim_rout = (trim_moved - trim_base) / 10u
if not (vecmin(trim_rout) gt 0)
  echo Error: static: a trim setting gives no positive output resistance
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

* sweep
if transient eq 0
dc vcode -10 255 1
let swept  = v(out)[10,265]
let points = length(swept)
if points ne 256
  echo Error: static: the sweep stopped after $&points of 256 codes
  quit 1
end
let vref_top = v(vref)[10]
let iref = -bvref#branch
let iref_codes = iref[10,265]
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
* 1e-3 every code reads within 1e-4 LSB of a dc sweep at a reltol of 1e-7.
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

compose sweep_code values 0 1 3 2 6 7 5 4 12 13 15 14 10 11 9 8 24 25 27 26 30 31 29 28 20 21 23 22 18 19 17 16 32 33 35 34 38 39 37 36 44 45 47 46 42 43 41 40 56 57 59 58 62 63 61 60 52 53 55 54 50 51 49 48 64 65 67 66 70 71 69 68 76 77 79 78 74 75 73 72 88 89 91 90 94 95 93 92 84 85 87 86 82 83 81 80 96 97 99 98 102 103 101 100 108 109 111 110 106 107 105 104 120 121 123 122 126 127 125 124 116 117 119 118 114 115 113 112 128 129 131 130 134 135 133 132 140 141 143 142 138 139 137 136 152 153 155 154 158 159 157 156 148 149 151 150 146 147 145 144 160 161 163 162 166 167 165 164 172 173 175 174 170 171 169 168 184 185 187 186 190 191 189 188 180 181 183 182 178 179 177 176 192 193 195 194 198 199 197 196 204 205 207 206 202 203 201 200 216 217 219 218 222 223 221 220 212 213 215 214 210 211 209 208 224 225 227 226 230 231 229 228 236 237 239 238 234 235 233 232 248 249 251 250 254 255 253 252 244 245 247 246 242 243 241 240
let vout = vector(256)
let point = 0
while point lt 256
  let position = sweep_code[point]
  let vout[position] = swept[point]
  let point = point + 1
end

let ideal_lsb = vref_top / 256
* rails
* The block is a passive network between vss and vref, so a point more than
* one LSB outside them is a false root of the solver, not a figure. The kit's
* stripe model turns negative far outside the rails, which gives such roots.
let good = 0
let good = (vecmin(vout) ge -ideal_lsb) and (vecmax(vout) le vref_top + ideal_lsb)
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
let lsb = (vout[255] - vout[0]) / 255
if not (lsb gt 0)
  echo Error: static: the output does not rise from code 0 to code 255
  quit 1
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
echo trim_setting = $trim_setting
echo trim_rout_ohm = $trim_rout_ohm
* The curve takes the codes for its scale.
setscale codes
wrdata static_vout.txt vout

.endc
.end
