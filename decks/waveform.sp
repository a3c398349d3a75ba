* Uxtri driver waveform of {buffer}, {kit} at {corner}
{models}
.include "{netlist}"
.temp {temp}
.param vdd={vdd}
vsupply uxtri_vp 0 'vdd'
vground uxtri_vg 0 0

* A first buffer shapes the input ramp, so that the buffer measured sees a real edge. Both
* pairs see both edges; the rising output is taken from the pair loaded by crise and the
* falling one from the pair loaded by cfall. The steps set the ramp and both capacitors.
vin uxtri_in 0 pwl(0 0 1 0)
{pairs}
crise uxtri_or 0 1e-18
cfall uxtri_of 0 1e-18

* replays of the written rows, beside the buffers that they stand for
vrise uxtri_rr 0 pwl(0 0 1 0)
vfall uxtri_rf 0 pwl(0 'vdd' 1 'vdd')

.control
set num_threads=1
* Share 1 lies 0.1% of the swing from the end rail, as close as ngspice's default reltol
* solves a node, so the edges are solved ten times closer.
option reltol=1e-4
set wr_singlescale
set wr_vecnames
{steps}
.endc
.end
