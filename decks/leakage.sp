Wulex leakage bench

.include $[header]
.include $[cells]

* Supply and inputs, each input at VDD times its bit
.param $[bits]
Vdd vdd 0 {vdd}
$[inputs]

* Cell under test
$[cell]

.control
set num_threads=1
set numdgt=12
$[states]
.endc
.end
