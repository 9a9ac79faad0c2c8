Wulex pull-network DC sweeps of $[title]

.include $[header]
.include $[cells]

* Supply and the two swept levels
Vdd vdd 0 {vdd}
Vout out_level 0 0
Vin in_level 0 0

* Each output edge twice: its output swept from its rail towards mid-rail with the switching
* input fully on, and its output held at its rail with the input swept from off to fully on.
* A zero-volt source in series with each output senses its current.
$[circuits]

.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
dc Vout 0 $[half] $[step]
meas dc supply find v(vdd) at=0
wrdata $[output_data] $[output_vectors]
dc Vin 0 $[full] $[step]
wrdata $[input_data] $[input_vectors]
.endc
.end
