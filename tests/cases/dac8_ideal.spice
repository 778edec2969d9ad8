* ----------------------------------------------------------------------------
* dac8_ideal.spice : ideal 8-bit transfer function through 1 kOhm
* ----------------------------------------------------------------------------
* The output is exactly VREF (d + 1/2) / 256 behind 1 kOhm. The static deck
* must print inl_lsb, dnl_lsb, zero_error_lsb, full_scale_lsb and inl_mid_lsb
* at 0 (within 1e-3 LSB) and dnl_pass 1, and the rout deck must print
* rout_min_ohm and rout_max_ohm at 1000.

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
.ends
