* ----------------------------------------------------------------------------
* dac8_step_slow_mid.spice : ideal 8-bit step with a slow tail at code 128
* ----------------------------------------------------------------------------
* The output is VREF (d + 1/2) / 256 behind 1 kOhm and the 2 pF load, plus a
* tail of planted_tail_lsb LSB of VREF / 256 that starts when b7 rises with
* b0 low (code 128 only) and decays with 20 ns, so no other code carries it.
* The parameter must be given by the test.
*
* Behind the 2 ns of the load the tail on out is about 20 / 18 of the tail on
* src. Over the last 10 ns of a 72 ns hold, from 62 to 72 ns after the edge,
* it falls by (20 / 18) (exp(-3.1) - exp(-3.6)) = 0.0197 of its size, and the
* step deck's settled check allows 0.005 LSB (a hundredth of its 0.5 LSB
* band). A tail of 0.2 LSB falls by 0.0039 LSB and passes, one of 0.3 LSB
* falls by 0.0059 LSB, and the deck must void the run at hold 4.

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

* time since b7 rose, 1 V a ns up to 100, cleared through 1 kOhm while b7 is low
brise  vss    rise i = 1m * u(v(b7,vss) - v(vlogic,vss) / 2)
+                   - 1m * v(rise,vss) * (1 - u(v(b7,vss) - v(vlogic,vss) / 2))
+                   - max(0, v(rise,vss) - 100)
crise  rise   vss 1p
rrise  rise   vss 1g

* tail, at code 128 only
btail  tail   vss v = v(vref,vss) / 256 * {planted_tail_lsb}
+        * (1 - u(v(b0,vss) - v(vlogic,vss) / 2)) * u(v(b7,vss) - v(vlogic,vss) / 2)
+        * exp(-v(rise,vss) / 20)

* output
bsrc   src    vss v = v(vref,vss) * (v(code,vss) + 0.5) / 256 + v(tail,vss)
rout   src    out 1k
.ends
