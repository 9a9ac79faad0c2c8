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

* A high resistance from every node to ground. Without it the operating point of a stimulus can
* be singular: a side input held at a rail leaves a net inside an off stack of the kit's mux2_1
* floating (A0 with A1 high and S low, at slow). 1e12 ohm still left the first operating point
* at typ singular at a nand2_1 output, and 1e9 ohm cleared both. 1 Gohm on femtofarads acts over
* microseconds, and draws about 1 nA where the devices carry tens of microamperes.
.options rshunt=1e9

.control
set num_threads=1
set numdgt=12
$[stimuli]
.endc
.end
