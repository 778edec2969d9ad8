* ----------------------------------------------------------------------------
* dac8_stuck.spice : 8-bit stand-in whose output never moves
* ----------------------------------------------------------------------------
* out sits at VREF / 2 behind 1 kOhm at every code, so the endpoint LSB is 0.
* The static deck must stop with an error and print no figure.

.subckt gouldr_dac8 b0 b1 b2 b3 b4 b5 b6 b7 trim0 trim1 trim2 out vref vlogic vss
bsrc src vss v = v(vref,vss) / 2
rout src out 1k
.ends
