* gouldr_dac8 output resistance
* ----------------------------------------------------------------------------
* rout.sp : output resistance at every code
* ----------------------------------------------------------------------------

xdut b0 b1 b2 b3 b4 b5 b6 b7 out vref vlogic vss gouldr_dac8

* supplies and load
vlogic vlogic 0   {vlogic}
vss    vss    0   0
cload  out    vss {cload}

* code, vref and bit sources
* vref rises from 0 V over the ten points before code 0, so each sweep starts
* from the network at rest, as in the static bench.
* Each bit decodes the code plus one half, so that floor() is never evaluated
* on one of its steps.
vcode code 0 0
bvref vref 0 v = {vdd} * min(1, max(0, (v(code) + 10) / 10))
ba0 a0 0 v = {vlogic} * (floor((max(v(code), 0) + 0.5) / 1)   - 2 * floor((max(v(code), 0) + 0.5) / 2))
ba1 a1 0 v = {vlogic} * (floor((max(v(code), 0) + 0.5) / 2)   - 2 * floor((max(v(code), 0) + 0.5) / 4))
ba2 a2 0 v = {vlogic} * (floor((max(v(code), 0) + 0.5) / 4)   - 2 * floor((max(v(code), 0) + 0.5) / 8))
ba3 a3 0 v = {vlogic} * (floor((max(v(code), 0) + 0.5) / 8)   - 2 * floor((max(v(code), 0) + 0.5) / 16))
ba4 a4 0 v = {vlogic} * (floor((max(v(code), 0) + 0.5) / 16)  - 2 * floor((max(v(code), 0) + 0.5) / 32))
ba5 a5 0 v = {vlogic} * (floor((max(v(code), 0) + 0.5) / 32)  - 2 * floor((max(v(code), 0) + 0.5) / 64))
ba6 a6 0 v = {vlogic} * (floor((max(v(code), 0) + 0.5) / 64)  - 2 * floor((max(v(code), 0) + 0.5) / 128))
ba7 a7 0 v = {vlogic} * (floor((max(v(code), 0) + 0.5) / 128) - 2 * floor((max(v(code), 0) + 0.5) / 256))

* input buffers
xbuf0 a0 vss vss vlogic vlogic b0 sky130_fd_sc_hd__buf_1
xbuf1 a1 vss vss vlogic vlogic b1 sky130_fd_sc_hd__buf_1
xbuf2 a2 vss vss vlogic vlogic b2 sky130_fd_sc_hd__buf_1
xbuf3 a3 vss vss vlogic vlogic b3 sky130_fd_sc_hd__buf_1
xbuf4 a4 vss vss vlogic vlogic b4 sky130_fd_sc_hd__buf_1
xbuf5 a5 vss vss vlogic vlogic b5 sky130_fd_sc_hd__buf_1
xbuf6 a6 vss vss vlogic vlogic b6 sky130_fd_sc_hd__buf_1
xbuf7 a7 vss vss vlogic vlogic b7 sky130_fd_sc_hd__buf_1

* test current
* Rout is the rise of out for a 10 uA test current, from two warm sweeps.
* A tf at each code would solve its own cold operating point, which lands on
* false roots of the stripe model at some codes (63 Ohm at codes 224 and 225
* at tt).
itest vss out dc 0

* Newton runs as in the static bench
.option itl2=400

.control

* both sweeps
dc vcode -10 255 1
if length(v(out)) ne 266
  echo Error: rout: the first sweep stopped short of code 255
  quit 1
end
let base  = v(out)[10,265]
alter itest dc = 10u
dc vcode -10 255 1
if length(v(out)) ne 266
  echo Error: rout: the second sweep stopped short of code 255
  quit 1
end
let moved = v(out)[10,265]
let vref_volt = v(vref)[10]

* rails
* A point more than one LSB outside the rails is a false root of the solver,
* as in the static bench, so it voids the run.
let ideal_lsb = vref_volt / 256
let low       = vecmin(dc1.base) lt -ideal_lsb
let high      = vecmax(moved) gt vref_volt + ideal_lsb
if low or high
  echo Error: rout: the output leaves the rails at some code
  quit 1
end

* vref current
* A false root of two stripes past the pole can keep out inside the rails
* while tens of mA circulate, so a current from vref outside 0 to 2 mA
* (about 1 mA at mid-scale) voids the run too.
let iref = -bvref#branch
let iref_codes = iref[10,265]
if (vecmin(iref_codes) lt -1u) or (vecmax(iref_codes) gt 2m)
  echo Error: rout: the current from vref leaves 0 to 2 mA at some code
  quit 1
end

* figures
let rout_ohm = (moved - dc1.base) / 10u
if not (vecmin(rout_ohm) gt 0)
  echo Error: rout: an output resistance is not positive
  quit 1
end
let rout_min_ohm = vecmin(rout_ohm)
let rout_max_ohm = vecmax(rout_ohm)
print rout_min_ohm rout_max_ohm

* The sweep's own scale starts ten points early, so the curve takes the codes.
let codes = vector(256)
setscale codes
wrdata rout_curve.txt rout_ohm

.endc
.end
