Wulex input capacitance bench

.include $[header]
.include $[cells]

* Supply, input ramp and current sense
Vdd vdd 0 {vdd}
Vin source 0 pwl(0 $[start] $[rise_at] $[start] $[rise_end] $[end] $[fall_at] $[end] $[fall_end] $[start])
Vsense source in 0

* Cell under test and its load of h copies
$[cell]
$[load]

.control
set num_threads=1
set numdgt=12
tran $[step] $[stop]
meas tran q_rise integ i(Vsense) from=$[rise_at] to=$[fall_at]
meas tran q_fall integ i(Vsense) from=$[fall_at] to=$[last]
* the same charges up to the input's crossing of mid-rail, the delay threshold
meas tran half_rise when v(in)=$[half] rise=1
meas tran half_fall when v(in)=$[half] fall=1
meas tran q_rise_half integ i(Vsense) from=$[rise_at] to=half_rise
meas tran q_fall_half integ i(Vsense) from=$[fall_at] to=half_fall
meas tran supply find v(vdd) at=$[last]
meas tran settled_rise find v(out) at=$[fall_at]
meas tran settled_fall find v(out) at=$[last]
let charge_rise = q_rise
let charge_fall = q_fall
let charge_rise_half = q_rise_half
let charge_fall_half = q_fall_half
print charge_rise charge_fall charge_rise_half charge_fall_half
.endc
.end
