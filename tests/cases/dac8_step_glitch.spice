* ----------------------------------------------------------------------------
* dac8_step_glitch.spice : ideal 8-bit step with planted mid-scale pulses
* ----------------------------------------------------------------------------
* The code is held while any input moves and read once every input has
* settled, so the unequal rise and fall times of the input buffers give no
* glitch of their own. The output is VREF (d + 1/2) / 256 plus a pulse, behind
* 1 kOhm, so tau is 2 ns with the 2 pF load. Both planted parameters must be
* given by the test:
*
*   planted_rise_v  pulse of this height for W = 5 ns from every step of the
*                   code up through 127.5
*   planted_fall_v  pulse of this depth for W = 5 ns from every step down
*   planted_late_ns start of both pulses after their step, 0 for at once
*
* Pulses of 0.1 V or less stay between the two levels of a full-scale edge,
* so only the mid-scale edges carry a glitch. A pulse of P on a step of
* L = VREF / 256 leaves the band between the two levels from tau ln(1 + L / P)
* after the edge, and the area outside it is exactly P (W - tau ln(1 + L / P)).
* At VREF 3.3 V that is 475.75 pV*s for 0.1 V and 227.06 pV*s for 0.05 V. The step deck must print the area of
* each edge and the larger as glitch_pvs. A pulse of 5 V takes out above the
* rails, and the deck must void the run without a figure. A late pulse lies
* wholly outside the band once out has settled, so its area is P W
* (250 pV*s for 0.05 V).

.subckt gouldr_dac8 b0 b1 b2 b3 b4 b5 b6 b7 trim0 trim1 trim2 out vref vlogic vss

* code, held while an input moves
braw   raw    vss v = u(v(b0,vss) - v(vlogic,vss) / 2)
+                   + 2   * u(v(b1,vss) - v(vlogic,vss) / 2)
+                   + 4   * u(v(b2,vss) - v(vlogic,vss) / 2)
+                   + 8   * u(v(b3,vss) - v(vlogic,vss) / 2)
+                   + 16  * u(v(b4,vss) - v(vlogic,vss) / 2)
+                   + 32  * u(v(b5,vss) - v(vlogic,vss) / 2)
+                   + 64  * u(v(b6,vss) - v(vlogic,vss) / 2)
+                   + 128 * u(v(b7,vss) - v(vlogic,vss) / 2)
bsolid solid  vss v = (u(v(b0,vss) - 0.9 * v(vlogic,vss)) + u(0.1 * v(vlogic,vss) - v(b0,vss)))
+                   * (u(v(b1,vss) - 0.9 * v(vlogic,vss)) + u(0.1 * v(vlogic,vss) - v(b1,vss)))
+                   * (u(v(b2,vss) - 0.9 * v(vlogic,vss)) + u(0.1 * v(vlogic,vss) - v(b2,vss)))
+                   * (u(v(b3,vss) - 0.9 * v(vlogic,vss)) + u(0.1 * v(vlogic,vss) - v(b3,vss)))
+                   * (u(v(b4,vss) - 0.9 * v(vlogic,vss)) + u(0.1 * v(vlogic,vss) - v(b4,vss)))
+                   * (u(v(b5,vss) - 0.9 * v(vlogic,vss)) + u(0.1 * v(vlogic,vss) - v(b5,vss)))
+                   * (u(v(b6,vss) - 0.9 * v(vlogic,vss)) + u(0.1 * v(vlogic,vss) - v(b6,vss)))
+                   * (u(v(b7,vss) - 0.9 * v(vlogic,vss)) + u(0.1 * v(vlogic,vss) - v(b7,vss)))
* steady charges over about 150 ps once every input is outside 10 % to
* 90 % of vlogic, and drops within picoseconds when one moves, so the code
* follows only after the last input has settled
bsteady vss   steady i = 1m * (v(solid,vss) - v(steady,vss)) * (1 + 9 * (1 - v(solid,vss)))
csteady steady vss 50f
bhold  vss    code i = 1m * u(v(steady,vss) - 0.95) * (v(raw,vss) - v(code,vss))
chold  code   vss 10f
rhold  code   raw 1g

* time since the code rose through 127.5 and since it fell through it, 1 V
* a ns up to 100, cleared through 1 kOhm while the code is on the other side
brise  vss    rise i = 1m * u(v(code,vss) - 127.5)
+                   - 1m * v(rise,vss) * (1 - u(v(code,vss) - 127.5))
+                   - max(0, v(rise,vss) - 100)
crise  rise   vss 1p
rrise  rise   vss 1g
bfall  vss    fall i = 1m * (1 - u(v(code,vss) - 127.5))
+                   - 1m * v(fall,vss) * u(v(code,vss) - 127.5)
+                   - max(0, v(fall,vss) - 100)
cfall  fall   vss 1p
rfall  fall   vss 1g

* pulses for 5 ns from every step of the code through 127.5, each ending in
* a 0.2 ns ramp centred on 5 ns that a 100 ps time step resolves, and a late
* pulse also starting in a 0.2 ns ramp centred on its start, at codes 127 and
* 128 only, because on a settled full-scale level it would leave the rails
bstart start  vss v = {planted_late_ns} > 0 ? 1 : 0
bmid   mid    vss v = u(v(code,vss) - 126.5) * u(128.5 - v(code,vss))
bpulse pulse  vss v = (1 - v(start,vss) + v(start,vss) * v(mid,vss)) * {planted_rise_v} * u(v(code,vss) - 127.5)
+                   * max(0, min(1, ({planted_late_ns} + 5.1 - v(rise,vss)) / 0.2))
+                   * (1 - v(start,vss) + v(start,vss) * max(0, min(1, (v(rise,vss) - {planted_late_ns} + 0.1) / 0.2)))
+                   - (1 - v(start,vss) + v(start,vss) * v(mid,vss)) * {planted_fall_v} * (1 - u(v(code,vss) - 127.5))
+                   * max(0, min(1, ({planted_late_ns} + 5.1 - v(fall,vss)) / 0.2))
+                   * (1 - v(start,vss) + v(start,vss) * max(0, min(1, (v(fall,vss) - {planted_late_ns} + 0.1) / 0.2)))

* output
bsrc   src    vss v = v(vref,vss) * (v(code,vss) + 0.5) / 256 + v(pulse,vss)
rout   src    out 1k
.ends
