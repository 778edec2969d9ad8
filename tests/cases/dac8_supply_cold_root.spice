* ----------------------------------------------------------------------------
* dac8_supply_cold_root.spice : 8-bit output with a second root at full VREF
* ----------------------------------------------------------------------------
* Node state latches high once vref passes 1 V to 2 V, and is 0 below 1 V.
* Above 2 V it holds either value, so a warm sweep of vref from 0 V keeps it
* at 1, while an operating point solved cold at full VREF leaves it at 0. At 0
* the output moves by planted_offset_lsb LSB of VREF / 256 and the block
* draws planted_load_ma mA more from vref, both given by the test. The output
* is otherwise the ideal VREF (d + 1/2) / 256 behind 1 kOhm, with 100 fF from
* vlogic to out, so rejection_db is 44.111 dB.
*
* The trim selection of the supply deck sees state 1, and its ac analysis
* sees state 0. The deck must pass with the offset at 1.9 LSB or the current
* at 2.9 mA, and print op_out_lsb or op_iref_ma at that value, and it must
* void the run without a figure at 2.1 LSB or 3.1 mA.

.subckt gouldr_dac8 b0 b1 b2 b3 b4 b5 b6 b7 trim0 trim1 trim2 out vref vlogic vss
bcode   code   vss v = u(v(b0,vss) - v(vlogic,vss) / 2)
+                    + 2   * u(v(b1,vss) - v(vlogic,vss) / 2)
+                    + 4   * u(v(b2,vss) - v(vlogic,vss) / 2)
+                    + 8   * u(v(b3,vss) - v(vlogic,vss) / 2)
+                    + 16  * u(v(b4,vss) - v(vlogic,vss) / 2)
+                    + 32  * u(v(b5,vss) - v(vlogic,vss) / 2)
+                    + 64  * u(v(b6,vss) - v(vlogic,vss) / 2)
+                    + 128 * u(v(b7,vss) - v(vlogic,vss) / 2)
bstate  state  vss v = u(v(vref,vss) - 1)
+                    * u(u(2 - v(vref,vss)) + v(state,vss) - 0.5)
bsrc    src    vss v = v(vref,vss) * (v(code,vss) + 0.5
+                    + {planted_offset_lsb} * (1 - v(state,vss))) / 256
rout    src    out 1k
ccouple vlogic out 100f
bload   vref   vss i = {planted_load_ma} * 1m * (1 - v(state,vss))
.ends
