* Uxtri characterisation session for {kit} at {corner}
{models}
.include "{netlist}"
.temp {temp}
.param vdd={vdd}

* enable levels
.param en_low_on=0 en_low_off='vdd'
.param en_high_on='vdd' en_high_off=0

* edge times, set by each step
* Each step sets the sources, resistors and capacitors below and in the fixtures with alter,
* which needs no reset (src/deck/steps.hpp). Each enable source takes its two levels from the
* enable levels above, and the steps give it their edges in those levels.

* The precharge releases through a conductance that ramps to zero over 5 ps. An ideal
* switch that opens while the cell drives against it stalls the time step.
vpc uxtri_pc 0 pwl(0 0 50p 0 55p 0)

{fixtures}
.control
set num_threads=1
{steps}
.endc
.end
