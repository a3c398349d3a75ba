# Reads back the SDF of one input ramp and times the same paths from it. uxtri paths sets the
# uxtri_ variables in sdf_run.tcl before it sources this file.
read_liberty $uxtri_liberty
read_verilog $uxtri_verilog
link_design $uxtri_top
read_sdf $uxtri_sdf
set_input_transition $uxtri_slew [all_inputs]

foreach path $uxtri_paths {
  lassign $path name from to edge end
  report_checks -${edge}_from [get_ports $from] -${end}_to [get_ports $to] -unconstrained \
    -format json > $uxtri_out/sdf_${name}_${edge}.json
}
