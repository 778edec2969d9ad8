* ----------------------------------------------------------------------------
* dac8_dc_outside.spice : ideal 8-bit stand-in that leaves the rails in dc only
* ----------------------------------------------------------------------------
* Node held is 1 V in every dc analysis and stays within 5 nV of 0 V over the
* first 5 us of a transient from rest, behind 1 Ohm and 1 kF. Out is the ideal
* network of dac8_ideal.spice plus 2 V times v(held), so every dc sweep ends
* above the rails and the transient path reads the ideal network. The static
* and rout decks must note the left branch, run the transient staircase and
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
iheld vss  held 1
rheld held vss  1
cheld held vss  1k
bsrc  src  vss v = v(vref,vss) * (v(code,vss) + 0.5) / 256 + 2 * v(held,vss)
rout  src  out 1k
.ends
