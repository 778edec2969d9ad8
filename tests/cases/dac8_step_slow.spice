* ----------------------------------------------------------------------------
* dac8_step_slow.spice : ideal 8-bit step that never settles in its hold
* ----------------------------------------------------------------------------
* The ideal output of dac8_step_planted.spice with 98 pF inside on out, so
* with the 2 pF load tau is 100 ns and a full-scale step needs 623 ns to come
* within 0.5 LSB, far longer than any hold of the step deck. The deck must
* void the run and print no settle_ns or glitch_pvs.

.subckt gouldr_dac8 b0 b1 b2 b3 b4 b5 b6 b7 trim0 trim1 trim2 out vref vlogic vss
bcode code vss v = u(v(b0,vss) - v(vlogic,vss) / 2)
+                + 2   * u(v(b1,vss) - v(vlogic,vss) / 2)
+                + 4   * u(v(b2,vss) - v(vlogic,vss) / 2)
+                + 8   * u(v(b3,vss) - v(vlogic,vss) / 2)
+                + 16  * u(v(b4,vss) - v(vlogic,vss) / 2)
+                + 32  * u(v(b5,vss) - v(vlogic,vss) / 2)
+                + 64  * u(v(b6,vss) - v(vlogic,vss) / 2)
+                + 128 * u(v(b7,vss) - v(vlogic,vss) / 2)
bsrc  src  vss v = v(vref,vss) * (v(code,vss) + 0.5) / 256
rout  src  out 1k
cslow out  vss 98p
.ends
