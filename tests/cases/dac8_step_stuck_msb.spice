* ----------------------------------------------------------------------------
* dac8_step_stuck_msb.spice : ideal 8-bit step whose b7 pin is held low
* ----------------------------------------------------------------------------
* The ideal output of dac8_step_planted.spice with 10 Ohm from b7 to vss, so
* the input buffer cannot lift b7 through its 50 % point and the code never
* reaches 128. The step deck finds no b7 edge to time the settling from, and
* it must void the run and print no settle_ns or glitch_pvs.

.subckt gouldr_dac8 b0 b1 b2 b3 b4 b5 b6 b7 trim0 trim1 trim2 out vref vlogic vss
bcode  code vss v = u(v(b0,vss) - v(vlogic,vss) / 2)
+                 + 2   * u(v(b1,vss) - v(vlogic,vss) / 2)
+                 + 4   * u(v(b2,vss) - v(vlogic,vss) / 2)
+                 + 8   * u(v(b3,vss) - v(vlogic,vss) / 2)
+                 + 16  * u(v(b4,vss) - v(vlogic,vss) / 2)
+                 + 32  * u(v(b5,vss) - v(vlogic,vss) / 2)
+                 + 64  * u(v(b6,vss) - v(vlogic,vss) / 2)
+                 + 128 * u(v(b7,vss) - v(vlogic,vss) / 2)
bsrc   src  vss v = v(vref,vss) * (v(code,vss) + 0.5) / 256
rout   src  out 1k
rstuck b7   vss 10
.ends
