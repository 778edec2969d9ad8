* ----------------------------------------------------------------------------
* dac8_trim.spice : ideal 8-bit output behind a trimmed Rout
* ----------------------------------------------------------------------------
* The output is exactly VREF (d + 1/2) / 256 behind Rout(s), where s is the
* trim setting on trim2..trim0 and planted_trim_0 .. planted_trim_7 give Rout
* in Ohm for each setting, the same at every code. The static and rout decks
* must choose the setting whose Rout lies nearest 1000 Ohm and print it as
* trim_setting, with its Rout as trim_rout_ohm, and the rout deck must print
* that Rout as rout_min_ohm and rout_max_ohm.

.subckt gouldr_dac8 b0 b1 b2 b3 b4 b5 b6 b7 trim0 trim1 trim2 out vref vlogic vss

* code and setting
bcode code vss v = u(v(b0,vss) - v(vlogic,vss) / 2)
+                + 2   * u(v(b1,vss) - v(vlogic,vss) / 2)
+                + 4   * u(v(b2,vss) - v(vlogic,vss) / 2)
+                + 8   * u(v(b3,vss) - v(vlogic,vss) / 2)
+                + 16  * u(v(b4,vss) - v(vlogic,vss) / 2)
+                + 32  * u(v(b5,vss) - v(vlogic,vss) / 2)
+                + 64  * u(v(b6,vss) - v(vlogic,vss) / 2)
+                + 128 * u(v(b7,vss) - v(vlogic,vss) / 2)
bsetting setting vss v = u(v(trim0,vss) - v(vlogic,vss) / 2)
+                      + 2 * u(v(trim1,vss) - v(vlogic,vss) / 2)
+                      + 4 * u(v(trim2,vss) - v(vlogic,vss) / 2)

* Rout of the setting
brout rout vss v = {planted_trim_0} * (1 - u(abs(v(setting,vss) - 0) - 0.5))
+                + {planted_trim_1} * (1 - u(abs(v(setting,vss) - 1) - 0.5))
+                + {planted_trim_2} * (1 - u(abs(v(setting,vss) - 2) - 0.5))
+                + {planted_trim_3} * (1 - u(abs(v(setting,vss) - 3) - 0.5))
+                + {planted_trim_4} * (1 - u(abs(v(setting,vss) - 4) - 0.5))
+                + {planted_trim_5} * (1 - u(abs(v(setting,vss) - 5) - 0.5))
+                + {planted_trim_6} * (1 - u(abs(v(setting,vss) - 6) - 0.5))
+                + {planted_trim_7} * (1 - u(abs(v(setting,vss) - 7) - 0.5))

* output
bsrc   src   vss v = v(vref,vss) * (v(code,vss) + 0.5) / 256
bout   src   out i = v(src,out) / v(rout,vss)
.ends
