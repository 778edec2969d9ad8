* ----------------------------------------------------------------------------
* dac8_supply_coupled.spice : ideal 8-bit output with a capacitor from vlogic
* ----------------------------------------------------------------------------
* The output is VREF (d + 1/2) / 256 behind R = 1 kOhm, with planted_couple
* (in F, given by the test) from vlogic to out. With the 2 pF load CL,
*
*   |v(out) / v(vlogic)| = w R C / sqrt(1 + (w R (CL + C))^2)
*
* so at 10 MHz 100 fF gives 44.111 dB and 160 fF 40.033 dB. The supply deck
* must print that as rejection_db, and the transient of its tone deck must
* agree. With planted_couple at 0 the output does not respond to vlogic, and
* the supply deck must void the run without a figure.

.subckt gouldr_dac8 b0 b1 b2 b3 b4 b5 b6 b7 trim0 trim1 trim2 out vref vlogic vss
bcode   code   vss v = u(v(b0,vss) - v(vlogic,vss) / 2)
+                    + 2   * u(v(b1,vss) - v(vlogic,vss) / 2)
+                    + 4   * u(v(b2,vss) - v(vlogic,vss) / 2)
+                    + 8   * u(v(b3,vss) - v(vlogic,vss) / 2)
+                    + 16  * u(v(b4,vss) - v(vlogic,vss) / 2)
+                    + 32  * u(v(b5,vss) - v(vlogic,vss) / 2)
+                    + 64  * u(v(b6,vss) - v(vlogic,vss) / 2)
+                    + 128 * u(v(b7,vss) - v(vlogic,vss) / 2)
bsrc    src    vss v = v(vref,vss) * (v(code,vss) + 0.5) / 256
rout    src    out 1k
ccouple vlogic out {planted_couple}
.ends
