Wulex link path bench

.include $[header]
.include $[cells]

* Wire of the link, the same segments as its SPEF
$[wire]

* Supply and input pulse, each edge linear from 0 to 100% in t_ramp
Vdd vdd 0 {vdd}
Vin in 0 pwl(0 0 $[rise_at] 0 $[rise_end] $[high] $[fall_at] $[high] $[fall_end] 0)

* Driver, wire, receiver and its fixed load
$[driver]
Xlink near far link_wire
Xreceiver out far vdd 0 sg13g2_inv_1
Cload out 0 $[load]

.control
set num_threads=1
set numdgt=12
tran $[step] $[stop]
meas tran m_delay_rise trig v(in) val=$[half] rise=1 targ v(out) val=$[half] $[after_rise]=1
meas tran m_delay_fall trig v(in) val=$[half] fall=1 targ v(out) val=$[half] $[after_fall]=1
meas tran m_near_rise trig v(in) val=$[half] rise=1 targ v(near) val=$[half] $[near_after_rise]=1
let delay_rise = m_delay_rise
let delay_fall = m_delay_fall
let near_rise = m_near_rise
print delay_rise delay_fall near_rise
meas tran supply find v(vdd) at=$[last]
meas tran settled_first find v(out) at=$[fall_at]
meas tran settled_second find v(out) at=$[last]
.endc
.end
