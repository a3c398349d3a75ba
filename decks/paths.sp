* Uxtri timed paths of {top}, {kit} at {corner}
.include "{header}"
.include "{netlist}"
.option method=gear

* enable levels
.param en_low_on=0 en_low_off='vdd'
.param en_high_on='vdd' en_high_off=0

vsupply vdd 0 'vdd'

* input ports
{sources}
* cells
{instances}
* wire capacitors, as the SPEF gives them
{capacitors}
* The three-state nets of the enable paths are tied to the other rail until just before the
* edge, because a disabled output drifts to no defined level. The tie fades out over 5 ps
* so that the time step does not stall.
vhold hold 0 pwl(0 1 {release_start} 1 {release_end} 0)
{holds}
.control
set num_threads=1
set numdgt=10
tran {step} {stop} 0 {step}
{measures}
.endc
.end
