Wulex design paths of $[top]

.include $[header]
.include $[cells]
.include $[netlist]

* Each input's level before its rising edge and after it, set again by alterparam for each
* stimulus; an input that holds its level has both at that level
.param ramp=$[ramp] t1=$[t1] t2=$[t2]
$[levels]

* Supply, inputs, the design and the loads of its outputs
Vdd vdd 0 {vdd}
$[sources]
$[design]
$[loads]

.control
set num_threads=1
set numdgt=12
$[stimuli]
.endc
.end
