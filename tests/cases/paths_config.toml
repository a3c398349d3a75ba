# timed paths of a test kit
netlist = "paths/sky130hd.v"
top = "paths_sky130hd"
wire_ff_per_net = 2.0
wire_ff_per_sink = 1.0
input_slews_ns = [0.05, 0.4]
