* ----------------------------------------------------------------------------
* dac8_no_solution.spice : ideal 8-bit stand-in without a solution at code 37
* ----------------------------------------------------------------------------
* Node flip is 1 when it is below 1/2 and 0 when it is above, at code 37 only,
* so that code has no operating point. The static deck must stop when its
* sweep ends early, and the rout deck when it cannot read code 37. Neither
* may print a figure.

.subckt gouldr_dac8 b0 b1 b2 b3 b4 b5 b6 b7 trim0 trim1 trim2 out vref vlogic vss
bcode code vss v = u(v(b0,vss) - v(vlogic,vss) / 2)
+                + 2   * u(v(b1,vss) - v(vlogic,vss) / 2)
+                + 4   * u(v(b2,vss) - v(vlogic,vss) / 2)
+                + 8   * u(v(b3,vss) - v(vlogic,vss) / 2)
+                + 16  * u(v(b4,vss) - v(vlogic,vss) / 2)
+                + 32  * u(v(b5,vss) - v(vlogic,vss) / 2)
+                + 64  * u(v(b6,vss) - v(vlogic,vss) / 2)
+                + 128 * u(v(b7,vss) - v(vlogic,vss) / 2)
bflip flip vss v = (1 - u(v(flip,vss) - 0.5)) * (1 - u(abs(v(code,vss) - 37) - 0.5))
bsrc  src  vss v = v(vref,vss) * (v(code,vss) + 0.5) / 256
rout  src  out 1k
.ends
