* ----------------------------------------------------------------------------
* dac6_step_ideal.spice : ideal 6-bit step behind 1 kOhm
* ----------------------------------------------------------------------------
* The output is VREF (d + 1/2) / 64 behind 1 kOhm, so with the 2 pF load tau
* is 2 ns. A full-scale step of 63 LSB settles to 0.5 LSB in 2 ln(126) =
* 9.672 ns in either direction, and the step deck must print that as
* settle_ns, read from the b5 edge.

.subckt gouldr_dac6 b0 b1 b2 b3 b4 b5 trim0 trim1 trim2 out vref vlogic vss
bcode code vss v = u(v(b0,vss) - v(vlogic,vss) / 2)
+                + 2   * u(v(b1,vss) - v(vlogic,vss) / 2)
+                + 4   * u(v(b2,vss) - v(vlogic,vss) / 2)
+                + 8   * u(v(b3,vss) - v(vlogic,vss) / 2)
+                + 16  * u(v(b4,vss) - v(vlogic,vss) / 2)
+                + 32  * u(v(b5,vss) - v(vlogic,vss) / 2)
bsrc  src  vss v = v(vref,vss) * (v(code,vss) + 0.5) / 64
rout  src  out 1k
.ends
