# Times the paths of one kit and corner and writes SDF. uxtri paths sets the uxtri_ variables
# in run.tcl before it sources this file.
read_liberty $uxtri_liberty
read_verilog $uxtri_verilog
link_design $uxtri_top
read_spef $uxtri_spef

set index 0
foreach slew $uxtri_slews {
  # the same ramp as the deck's sources, on every input port
  set_input_transition $slew [all_inputs]
  foreach path $uxtri_paths {
    lassign $path name from to edge end
    report_checks -${edge}_from [get_ports $from] -${end}_to [get_ports $to] -unconstrained \
      -format json > $uxtri_out/sta_s${index}_${name}_${edge}.json
  }
  write_sdf -digits 6 $uxtri_out/sta_s${index}.sdf
  incr index
}
