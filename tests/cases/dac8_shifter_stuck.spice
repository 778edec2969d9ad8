* ----------------------------------------------------------------------------
* dac8_shifter_stuck.spice : 8-bit gate nets, gt8 never switches
* ----------------------------------------------------------------------------
* Every gate net switches 0.5 ns after its pin rises and 0.6 ns after it falls,
* except gt8, which stays at vref. The shifter deck must stop with an error on
* gt8 and print no figure.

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
xshift_b0     b0    gb0    vref vlogic vss standin_shifter fall=0.5n rise=0.6n
xshift_b1     b1    gb1    vref vlogic vss standin_shifter fall=0.5n rise=0.6n
xshift_b2     b2    gb2    vref vlogic vss standin_shifter fall=0.5n rise=0.6n
xshift_b3     b3    gb3    vref vlogic vss standin_shifter fall=0.5n rise=0.6n
xshift_t1     b7    gt1    vref vlogic vss standin_shifter fall=0.5n rise=0.6n
xshift_t2     b7    gt2    vref vlogic vss standin_shifter fall=0.5n rise=0.6n
xshift_t3     b7    gt3    vref vlogic vss standin_shifter fall=0.5n rise=0.6n
xshift_t4     b7    gt4    vref vlogic vss standin_shifter fall=0.5n rise=0.6n
xshift_t5     b7    gt5    vref vlogic vss standin_shifter fall=0.5n rise=0.6n
xshift_t6     b7    gt6    vref vlogic vss standin_shifter fall=0.5n rise=0.6n
xshift_t7     b7    gt7    vref vlogic vss standin_shifter fall=0.5n rise=0.6n
bstuck gt8 vss v = v(vref,vss)
xshift_t9     b7    gt9    vref vlogic vss standin_shifter fall=0.5n rise=0.6n
xshift_t10    b7    gt10   vref vlogic vss standin_shifter fall=0.5n rise=0.6n
xshift_t11    b7    gt11   vref vlogic vss standin_shifter fall=0.5n rise=0.6n
xshift_t12    b7    gt12   vref vlogic vss standin_shifter fall=0.5n rise=0.6n
xshift_t13    b7    gt13   vref vlogic vss standin_shifter fall=0.5n rise=0.6n
xshift_t14    b7    gt14   vref vlogic vss standin_shifter fall=0.5n rise=0.6n
xshift_t15    b7    gt15   vref vlogic vss standin_shifter fall=0.5n rise=0.6n
xshift_trim0  trim0 gtrim0 vref vlogic vss standin_shifter fall=0.5n rise=0.6n
xshift_trim1  trim1 gtrim1 vref vlogic vss standin_shifter fall=0.5n rise=0.6n
xshift_trim2  trim2 gtrim2 vref vlogic vss standin_shifter fall=0.5n rise=0.6n
rout out vss 1k
.ends
