Wulex launched step bench

.include $[header]
.include $[cells]

* Supply and the inputs of the rising and the falling output
Vdd vdd 0 {vdd}
Vup up 0 pwl(0 $[up_start] $[edge_at] $[up_start] $[edge_end] $[up_end])
Vdown down 0 pwl(0 $[down_start] $[edge_at] $[down_start] $[edge_end] $[down_end])

* One copy of the cell for each Z0 and edge, into an ideal line terminated in Z0
* The line is longer than the run, so no reflection returns and the near end sees Z0 alone.
$[copies]

.control
set num_threads=1
set numdgt=12
tran $[step] $[stop]
meas tran supply find v(vdd) at=$[last]
$[measures]
.endc
.end
