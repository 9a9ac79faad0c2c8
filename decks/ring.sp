Wulex ring oscillator bench

.include $[header]
.include $[cells]

* Supply
Vdd vdd 0 {vdd}

* Eleven stages, each loaded by the next and one dummy of m = h - 1
$[stages]

* Start from alternating levels
.ic $[start]

.control
set num_threads=1
set numdgt=12
tran $[step] $[stop] 0 $[step] uic
meas tran supply find v(vdd) at=$[last]
wrdata $[data] v(n0)
.endc
.end
