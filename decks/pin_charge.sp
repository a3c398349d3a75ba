* Uxtri input pin charge for timing, {kit} at {corner}
{models}
.include "{netlist}"
.temp {temp}
.param vdd={vdd}

* edge times, set by each step: the data pin moves at tp1 and tp2, the enable pin at tp3 and tp4
.param tp1=100p tp2=1n tp3=2n tp4=3n

{fixtures}
.end
