* ----------------------------------------------------------------------------
* dac8_shifter.spice : 8-bit gate nets with delays set from parameters
* ----------------------------------------------------------------------------
* Each switch gate net follows its input pin inverted, after fall_<net> when
* the pin rises and rise_<net> when it falls, both given as parameters. The
* unary nets follow b7. The shifter deck must print shifter_delay_ns at the
* largest of these delays in ns, and write every one to its own row of
* shifter_delays.txt.

.subckt standin_shifter pin gate vref vlogic vss fall=0.5n rise=0.5n low=0 high=1
* The gate is the pin inverted and scaled linearly from vlogic to vref, so its
* 50 % point stays on the pin's wherever the time steps fall. Only the
* decision is delayed and vref scales it afterwards, so the gate follows the
* vref ramp at once, as a shifter's output stage does.
bdecide decided vss v = {low} + ({high} - {low})
+                     * min(1, max(0, 1 - v(pin,vss) / v(vlogic,vss)))

* one delay line per edge
tfall   decided vss falling vss z0=50 td={fall}
rfall   falling vss 50
trise   decided vss rising  vss z0=50 td={rise}
rrise   rising  vss 50

* min takes the earlier fall and the later rise, max the reverse
bgate   gate vss v = v(vref,vss) * ({fall <= rise} ? min(v(falling,vss), v(rising,vss))
+                                                 : max(v(falling,vss), v(rising,vss)))
.ends

.subckt gouldr_dac8 b0 b1 b2 b3 b4 b5 b6 b7 trim0 trim1 trim2 out vref vlogic vss
xshift_b0     b0    gb0    vref vlogic vss standin_shifter fall={fall_gb0} rise={rise_gb0}
xshift_b1     b1    gb1    vref vlogic vss standin_shifter fall={fall_gb1} rise={rise_gb1}
xshift_b2     b2    gb2    vref vlogic vss standin_shifter fall={fall_gb2} rise={rise_gb2}
xshift_b3     b3    gb3    vref vlogic vss standin_shifter fall={fall_gb3} rise={rise_gb3}
xshift_t1     b7    gt1    vref vlogic vss standin_shifter fall={fall_gt1} rise={rise_gt1}
xshift_t2     b7    gt2    vref vlogic vss standin_shifter fall={fall_gt2} rise={rise_gt2}
xshift_t3     b7    gt3    vref vlogic vss standin_shifter fall={fall_gt3} rise={rise_gt3}
xshift_t4     b7    gt4    vref vlogic vss standin_shifter fall={fall_gt4} rise={rise_gt4}
xshift_t5     b7    gt5    vref vlogic vss standin_shifter fall={fall_gt5} rise={rise_gt5}
xshift_t6     b7    gt6    vref vlogic vss standin_shifter fall={fall_gt6} rise={rise_gt6}
xshift_t7     b7    gt7    vref vlogic vss standin_shifter fall={fall_gt7} rise={rise_gt7}
xshift_t8     b7    gt8    vref vlogic vss standin_shifter fall={fall_gt8} rise={rise_gt8}
xshift_t9     b7    gt9    vref vlogic vss standin_shifter fall={fall_gt9} rise={rise_gt9}
xshift_t10    b7    gt10   vref vlogic vss standin_shifter fall={fall_gt10} rise={rise_gt10}
xshift_t11    b7    gt11   vref vlogic vss standin_shifter fall={fall_gt11} rise={rise_gt11}
xshift_t12    b7    gt12   vref vlogic vss standin_shifter fall={fall_gt12} rise={rise_gt12}
xshift_t13    b7    gt13   vref vlogic vss standin_shifter fall={fall_gt13} rise={rise_gt13}
xshift_t14    b7    gt14   vref vlogic vss standin_shifter fall={fall_gt14} rise={rise_gt14}
xshift_t15    b7    gt15   vref vlogic vss standin_shifter fall={fall_gt15} rise={rise_gt15}
xshift_trim0  trim0 gtrim0 vref vlogic vss standin_shifter fall={fall_gtrim0} rise={rise_gtrim0}
xshift_trim1  trim1 gtrim1 vref vlogic vss standin_shifter fall={fall_gtrim1} rise={rise_gtrim1}
xshift_trim2  trim2 gtrim2 vref vlogic vss standin_shifter fall={fall_gtrim2} rise={rise_gtrim2}
rout out vss 1k
.ends
