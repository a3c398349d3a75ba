kit = "sky130hd"
limits = "signoff/kit_limits.toml"
seed = 20261220
liberty = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"
netlist = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
lef = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
spiceinit = ["set ngbehavior=hsa", "set num_threads=1"]
supply = "VPWR"
ground = "VGND"
nwell = "VPB"
pwell = "VNB"

[[model]]
lib = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
section = "{process}"

[[cell]]
name = "sky130_fd_sc_hd__ebufn_1"
family = "ebufn"

[cell.corner.tt_025C_1v80]
drive_kohm = 8.0
slews_ns = [0.01, 0.03, 0.08, 0.16, 0.3, 0.42, 0.59, 0.83, 1.16, 1.5]
loads_pf = [0.0027, 0.0045, 0.0075, 0.0125, 0.021, 0.035, 0.058]

[cell.corner.ss_100C_1v60]
drive_kohm = 13.0
slews_ns = [0.01, 0.1, 1.0, 5.0]
loads_pf = [0.0028, 0.02, 0.159]

[cell.corner.ff_n40C_1v95]
drive_kohm = 6.0
slews_ns = [0.01, 0.2, 1.5]
loads_pf = [0.0028, 0.01, 0.1]

[[cell]]
name = "sky130_fd_sc_hd__einvp_2"
family = "einvp"

[cell.corner.tt_025C_1v80]
drive_kohm = 4.0
slews_ns = [0.01, 0.5, 1.5]
loads_pf = [0.0027, 0.01, 0.1]

[cell.corner.ss_100C_1v60]
drive_kohm = 6.5
slews_ns = [0.01, 0.5, 5.0]
loads_pf = [0.0029, 0.03, 0.28]

[cell.corner.ff_n40C_1v95]
drive_kohm = 3.0
slews_ns = [0.01, 0.5, 1.5]
loads_pf = [0.003, 0.02, 0.18]

# The kit's smallest buffer drives every input pin for its rise and fall capacitance, and
# drives it again beside a linear capacitor of the written value as the check.
[timing_buffer]
cell = "sky130_fd_sc_hd__buf_1"
input = "A"
output = "X"
