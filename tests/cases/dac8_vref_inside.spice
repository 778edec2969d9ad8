* ----------------------------------------------------------------------------
* dac8_vref_inside.spice : ideal 8-bit stand-in drawing 2.87 mA from vref
* ----------------------------------------------------------------------------
* The ideal network of dac8_ideal.spice with 1.15k Ohm from vref to vss, so it
* draws 2.87 mA from vref at VREF 3.3 V at every code. Both decks must
* pass with every figure as for the ideal network, because their current window is 0 to 3 mA.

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
rload vref vss 1.15k
.ends
