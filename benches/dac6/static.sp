* gouldr_dac6 static transfer function
* ----------------------------------------------------------------------------
* static.sp : output at every code in one warm sweep
* ----------------------------------------------------------------------------

xdut b0 b1 b2 b3 b4 b5 out vref vlogic vss gouldr_dac6

* supplies and load
vlogic vlogic 0   {vlogic}
vss    vss    0   0
cload  out    vss {cload}

* code, vref and bit sources
* vref rises from 0 V over the ten points before code 0, so the sweep starts
* from the network at rest and follows the one solution from there. A cold
* start at full VREF can land on a false root of the stripe model, where one
* stripe holds over 140 V and turns negative, in some mismatch samples.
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

* input buffers
xbuf0 a0 vss vss vlogic vlogic b0 sky130_fd_sc_hd__buf_1
xbuf1 a1 vss vss vlogic vlogic b1 sky130_fd_sc_hd__buf_1
xbuf2 a2 vss vss vlogic vlogic b2 sky130_fd_sc_hd__buf_1
xbuf3 a3 vss vss vlogic vlogic b3 sky130_fd_sc_hd__buf_1
xbuf4 a4 vss vss vlogic vlogic b4 sky130_fd_sc_hd__buf_1
xbuf5 a5 vss vss vlogic vlogic b5 sky130_fd_sc_hd__buf_1

.csparam dnl_limit = {dnl_limit}

* A point whose Newton run stops at the default 50 iterations falls back on
* gmin stepping, which can leave the branch that the sweep follows. The latch
* of each level shifter can take more than that where it flips.
.option itl2=400

.control

* sweep
dc vcode -10 63 1
let vout   = v(out)[10,73]
let points = length(vout)
if points ne 64
  echo Error: static: the sweep stopped after $&points of 64 codes
  quit 1
end

* rails
* The block is a passive network between vss and vref, so a point more than
* one LSB outside them is a false root of the solver, not a figure. The kit's
* stripe model turns negative far outside the rails, which gives such roots.
let vref_volt = v(vref)[10]
let ideal_lsb = vref_volt / 64
let inside    = (vecmin(vout) ge -ideal_lsb) and (vecmax(vout) le vref_volt + ideal_lsb)
if not inside
  echo Error: static: the output leaves the rails at some code
  quit 1
end

* vref current
* A false root of two stripes past the pole can keep out inside the rails
* while tens of mA circulate, so a current from vref outside 0 to 2 mA
* (about 1 mA at mid-scale) voids the run too.
let iref = -bvref#branch
let iref_codes = iref[10,73]
if (vecmin(iref_codes) lt -1u) or (vecmax(iref_codes) gt 2m)
  echo Error: static: the current from vref leaves 0 to 2 mA at some code
  quit 1
end

* endpoint lsb
let lsb = (vout[63] - vout[0]) / 63
if not (lsb gt 0)
  echo Error: static: the output does not rise from code 0 to code 63
  quit 1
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
* The sweep's own scale starts ten points early, so the curve takes the codes.
setscale codes
wrdata static_vout.txt vout

.endc
.end
