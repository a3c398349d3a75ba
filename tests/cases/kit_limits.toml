kind = "models"
kit = "sky130hd"

[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.80
temp = 25

[[corner]]
name = "ss_100C_1v60"
process = "ss"
vdd = 1.60
temp = 100

[[corner]]
name = "ff_n40C_1v95"
process = "ff"
vdd = 1.95
temp = -40

[library]
cells = ["sky130_fd_sc_hd__ebufn_1", "sky130_fd_sc_hd__einvp_2", "sky130_fd_sc_hd__einvn_4"]
