Wulex arc session of $[cell], pin $[pin]$[state]

.include $[header]
.include $[cells]

* Point values, set again by alterparam before each point
.param ramp=$[ramp] cload=$[cload] t1=$[t1] t2=$[t2]

* Supply and both input edges
Vdd vdd 0 {vdd}
Vin in 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} 0)

* Cell under test and its load
$[dut]
Cload out 0 {cload}

* Step control on the load's charge, because the devices give no truncation error
.options chgtol=$[chgtol] trtol=$[trtol]

.control
set num_threads=1
set numdgt=12
$[points]
.endc
.end
