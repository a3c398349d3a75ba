* Uxtri timing capacitance check, {kit} at {corner}
{models}
.include "{netlist}"
.temp {temp}
.param vdd={vdd}
vsupply vp 0 'vdd'
vground vg 0 0

* Each case: one kit buffer drives the real pin of a copy of the cell, the others drive linear
* capacitors, all from the same input ramp.
{cases}
.control
set num_threads=1
set numdgt=10
tran {step} {stop} 0 {step}
{measures}
.endc
.end
