# Reads the mapped bus in OpenSTA; MAP_LIBERTY and MAP_NETLIST name the files
read_liberty $::env(MAP_LIBERTY)
read_verilog $::env(MAP_NETLIST)
link_design bus
report_checks -unconstrained
