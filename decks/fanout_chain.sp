Wulex fanout-of-h chain bench

.include $[header]
.include $[cells]

* Supply and input pulse
Vdd vdd 0 {vdd}
Vin n0 0 pwl(0 0 $[rise_at] 0 $[rise_end] {vdd} $[fall_at] {vdd} $[fall_end] 0)

* Five stages, each loaded by the next and one dummy of m = h - 1, and a last load of h
$[stages]

.control
set num_threads=1
set numdgt=12
tran $[step] $[stop]
$[measures]
meas tran supply find v(vdd) at=$[last]
meas tran settled_first find v(n3) at=$[fall_at]
meas tran settled_second find v(n3) at=$[last]
.endc
.end
