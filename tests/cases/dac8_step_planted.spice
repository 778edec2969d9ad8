* ----------------------------------------------------------------------------
* dac8_step_planted.spice : ideal 8-bit step behind 1 kOhm with late bumps
* ----------------------------------------------------------------------------
* The output is VREF (d + 1/2) / 256 behind 1 kOhm, so with the 2 pF load tau
* is 2 ns and a full-scale step settles to 0.5 LSB in 2 ln(510) = 12.469 ns in
* either direction. Every planted parameter must be given by the test:
*
*   planted_rise_lsb  bump from 30 to 50 ns after the b7 edge into code 255
*   planted_fall_lsb  bump from 30 to 50 ns after the b7 edge into code 0
*   planted_full_ma   current from vref to vss, planted_full_ma * d / 255 mA
*                     at vref = vdd, and in proportion to vref below it
*
* Bumps are in LSB of VREF / 256. A bump of A > 0.5 LSB moves the settling of
* its direction to 50 + 2 ln(A / 0.5) ns (A = 0.51 gives 50.040 ns), while a
* bump of 0.49 LSB stays inside the band and leaves it at 12.469 ns. The step
* deck must print each direction and the worse as settle_ns. With
* planted_full_ma above 3 the vref current at code 255 leaves 0 to 3 mA, and
* the deck must void the run without a figure.

.subckt gouldr_dac8 b0 b1 b2 b3 b4 b5 b6 b7 trim0 trim1 trim2 out vref vlogic vss

* code
bcode code vss v = u(v(b0,vss) - v(vlogic,vss) / 2)
+                + 2   * u(v(b1,vss) - v(vlogic,vss) / 2)
+                + 4   * u(v(b2,vss) - v(vlogic,vss) / 2)
+                + 8   * u(v(b3,vss) - v(vlogic,vss) / 2)
+                + 16  * u(v(b4,vss) - v(vlogic,vss) / 2)
+                + 32  * u(v(b5,vss) - v(vlogic,vss) / 2)
+                + 64  * u(v(b6,vss) - v(vlogic,vss) / 2)
+                + 128 * u(v(b7,vss) - v(vlogic,vss) / 2)

* time since b7 rose and since it fell, 1 V a ns up to 100, cleared through
* 1 kOhm while b7 is on the other side
brise  vss    rise i = 1m * u(v(b7,vss) - v(vlogic,vss) / 2)
+                   - 1m * v(rise,vss) * (1 - u(v(b7,vss) - v(vlogic,vss) / 2))
+                   - max(0, v(rise,vss) - 100)
crise  rise   vss 1p
rrise  rise   vss 1g
bfall  vss    fall i = 1m * (1 - u(v(b7,vss) - v(vlogic,vss) / 2))
+                   - 1m * v(fall,vss) * u(v(b7,vss) - v(vlogic,vss) / 2)
+                   - max(0, v(fall,vss) - 100)
cfall  fall   vss 1p
rfall  fall   vss 1g

* bumps, selected by b0 so that only the full-scale edges carry them, each
* ending in a 0.2 ns ramp centred on 50 ns that a 100 ps time step resolves
bbump  bump   vss v = v(vref,vss) / 256 * (
+        {planted_rise_lsb} * u(v(b0,vss) - v(vlogic,vss) / 2) * u(v(b7,vss) - v(vlogic,vss) / 2)
+          * u(v(rise,vss) - 30) * max(0, min(1, (50.1 - v(rise,vss)) / 0.2))
+      + {planted_fall_lsb} * (1 - u(v(b0,vss) - v(vlogic,vss) / 2)) * (1 - u(v(b7,vss) - v(vlogic,vss) / 2))
+          * u(v(fall,vss) - 30) * max(0, min(1, (50.1 - v(fall,vss)) / 0.2)))

* output and vref load
bsrc   src    vss v = v(vref,vss) * (v(code,vss) + 0.5) / 256 + v(bump,vss)
rout   src    out 1k
bload  vref   vss i = {planted_full_ma} * 1m * v(code,vss) / 255 * v(vref,vss) / {vdd}
.ends
