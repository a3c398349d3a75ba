* Uxtri characterisation session for {kit} at {corner}
{models}
.include "{netlist}"
.temp {temp}
.param vdd={vdd}

* enable levels
.param en_low_on=0 en_low_off='vdd'
.param en_high_on='vdd' en_high_off=0

* edge times, set by each step
.param ta0=100p tra0=10p ta1=1n tra1=10p ta2=1 tra2=10p ta3=2 tra3=10p
.param te0=100p te1=1n te2=1 te3=2
.param tz0=100p trz0=10p tz1=1n trz1=10p
.param pcon=0 tpo=50p

* The precharge releases through a conductance that ramps to zero over 5 ps. An ideal
* switch that opens while the cell drives against it stalls the time step.
vpc uxtri_pc 0 pwl(0 'pcon' 'tpo' 'pcon' 'tpo+5p' 0)

{fixtures}
.control
set num_threads=1
{steps}
.endc
.end
