* Uxtri held-start enable edge of {cell}, {kit} at {corner}
{models}
.include "{netlist}"
.temp {temp}
.option seed={seed} method=gear

* supplies and data pin
vsupply vp 0 {vdd}
vground vg 0 0
vdata a 0 {data_level}

* enable, disabled to enabled, in the shape of the library's driver waveform
venable en 0 pwl(0 {enable_off} {enable_edge})

xcell {ports} {cell}
cload z 0 {load}

* Z is tied to its start rail from the operating point on, so the inner nodes start where a
* cell left disabled for long has them. The tie fades out over 5 ps because an ideal switch
* that opens against the driver stalls the time step.
vhold hold 0 pwl(0 1 {release_start} 1 {release_end} 0)
bhold z 0 i='(v(z)-{z_start})*v(hold)/{hold_resistance}'

.control
set num_threads=1
set numdgt=10
tran {step} {stop} 0 {step}
meas tran held_delay trig v(en) val={enable_threshold} cross=1 targ v(z) val={z_threshold} {z_edge}=1
meas tran held_slew trig v(z) val={slew_from} {z_edge}=1 targ v(z) val={slew_to} {z_edge}=1
meas tran held_zstart find v(z) at={ramp_start}
meas tran held_zend find v(z) at={z_end_at}
print held_delay >> results.txt
print held_slew >> results.txt
print held_zstart >> results.txt
print held_zend >> results.txt
.endc
.end
