* ----------------------------------------------------------------------------
* unit_standin.spice : ideal source unit with hand-worked figures
* ----------------------------------------------------------------------------
* Ron 100 Ohm to vss when in is high, 200 Ohm to vref when in is low, and two
* 7900 Ohm stripes. At VREF 3.3 V and out at 1.65 V the unit deck must print
* ro_n_ohm 100, ro_p_ohm 200, path_ohm 15900 and 16000, share_n_pct 0.6289,
* share_p_pct 1.25 and np_ratio 2.

.model pull_down sw vt=1.65 vh=0 ron=100 roff=1e12
.model pull_up   sw vt=1.65 vh=0 ron=200 roff=1e12

.subckt gouldr_unit in out vref vss
s_down sw   vss in   vss  pull_down
s_up   vref sw  vref in   pull_up
ra     sw   mid 7900
rb     mid  out 7900
.ends
