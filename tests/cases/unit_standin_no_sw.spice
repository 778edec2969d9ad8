* ----------------------------------------------------------------------------
* unit_standin_no_sw.spice : stand-in whose switch node has another name
* ----------------------------------------------------------------------------
* The unit deck probes xdut.sw, so this cell must void the run.

.model pull_down sw vt=1.65 vh=0 ron=100 roff=1e12
.model pull_up   sw vt=1.65 vh=0 ron=200 roff=1e12

.subckt gouldr_unit in out vref vss
s_down node vss in   vss  pull_down
s_up   vref node vref in  pull_up
ra     node mid 7900
rb     mid  out 7900
.ends
