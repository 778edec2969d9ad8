* gouldr_unit switch and path resistance
* ----------------------------------------------------------------------------
* unit.sp : switch and path resistance of one source unit
* ----------------------------------------------------------------------------
* out is held at mid-rail, where a unit of the DAC sits near mid-scale.

xdut in out vref vss gouldr_unit

vref vref 0 {vdd}
vss  vss  0 0
vin  in   0 {vdd}
vout out  0 {vdd/2}

.control

* nmos on
op
let i_n        = -i(vout)
let ro_n_ohm   = v(xdut.sw) / i_n
let path_ohm   = v(out) / i_n
let share_n_pct = 100 * ro_n_ohm / path_ohm
print ro_n_ohm path_ohm share_n_pct
set ro_n = "$&ro_n_ohm"

* pmos on
alter vin dc = 0
op
let i_p         = i(vout)
let ro_p_ohm    = (v(vref) - v(xdut.sw)) / i_p
let path_ohm    = (v(vref) - v(out)) / i_p
let share_p_pct = 100 * ro_p_ohm / path_ohm
let np_ratio    = ro_p_ohm / $ro_n
print ro_p_ohm path_ohm share_p_pct np_ratio

.endc
.end
