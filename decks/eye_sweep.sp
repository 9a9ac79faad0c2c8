Wulex eye sweep bench

.param gp=0 rt=50 len=1e-3 tbit=1e-10
.param rp=$[rp] lp=$[lp] cp=$[cp] z0=$[z0] nseg=$[nseg] rise=$[rise]

* One R-L segment with shunt C, and G'l/(4 nseg) when the shunts are spread
.subckt segment a b
R1 a m {rp*len/(4*nseg)}
L1 m b {lp*len/(4*nseg)}
C1 b 0 {cp*len/(4*nseg)}
$[segment_shunt]
.ends

* Quarter of the line
.subckt section a b
$[segments]
.ends

* Bit pattern with linear edges of rise*tbit, and DC 1 for the operating point
V1 source 0 DC 1 PWL($[stimulus])
Rs source near {z0}

* Line of four sections, with lumped shunts at l/4, l/2 and 3l/4 unless they are spread
* The shunts are G elements because G' may be zero, where a resistor would be infinite.
X1 near j1 section
X2 j1 j2 section
X3 j2 j3 section
X4 j3 far section
$[line_shunts]

* Termination
Rt far 0 {rt}

.control
set num_threads=1
set numdgt=12
$[configurations]
.endc
.end
