* ----------------------------------------------------------------------------
* dac8_dip_outside.spice : ideal 8-bit stand-in that fails every guard in dips
* ----------------------------------------------------------------------------
* The ideal network of dac8_ideal.spice while vref is at VREF. Once vref lies
* more than 1 mV below VREF, out rises by twice the difference and a further
* 10 mA is drawn from vref, so every point of a dip of vref to 3.0 V lies
* outside the rails and outside the 0 to 3 mA window. With VREF 3.6 V the
* static and rout decks must read only points at VREF, take no transient and
* print the figures of the ideal network.

.subckt gouldr_dac8 b0 b1 b2 b3 b4 b5 b6 b7 trim0 trim1 trim2 out vref vlogic vss
bcode code vss v = u(v(b0,vss) - v(vlogic,vss) / 2)
+                + 2   * u(v(b1,vss) - v(vlogic,vss) / 2)
+                + 4   * u(v(b2,vss) - v(vlogic,vss) / 2)
+                + 8   * u(v(b3,vss) - v(vlogic,vss) / 2)
+                + 16  * u(v(b4,vss) - v(vlogic,vss) / 2)
+                + 32  * u(v(b5,vss) - v(vlogic,vss) / 2)
+                + 64  * u(v(b6,vss) - v(vlogic,vss) / 2)
+                + 128 * u(v(b7,vss) - v(vlogic,vss) / 2)
bbelow below vss v = u({vdd} - 1m - v(vref,vss))
bsrc  src  vss v = v(vref,vss) * (v(code,vss) + 0.5) / 256 + 2 * ({vdd} - v(vref,vss)) * v(below,vss)
rout  src  out 1k
bdraw vref vss i = 10m * v(below,vss)
.ends
