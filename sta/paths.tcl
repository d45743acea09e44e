read_liberty $liberty
read_verilog $verilog
link_design $top
read_sdc $sdc
if {[info exists spef]} {
  read_spef $spef
}
if {[info exists sdf]} {
  read_sdf $sdf
}
source [file join [file dirname [info script]] vector_arcs.tcl]
if {![info exists path_delay]} {
  set path_delay max
}

puts "utsens units"
report_units

# VECTORS
# Each stage takes the when arc of its side inputs' values. With vector_arcs 1 (check-paths) no held
# or false arc merges its slew into an output either (utsens_vector_arcs). check-sdf leaves it 0,
# because the SDF is written with every arc's slew merged and must read back to the same delays.
set sta_cond_default_arcs_enabled 0
foreach vector $vectors {
  lassign $vector id input edge sides outputs values held
  foreach {port value} $sides {
    set_case_analysis $value [get_ports $port]
  }
  set undos {}
  if {$vector_arcs} {
    set undos [utsens_vector_arcs $values $held]
  }
  foreach pair $outputs {
    lassign $pair output output_edge
    puts "utsens path $id $output"
    report_checks -${edge}_from [get_ports $input] -${output_edge}_to [get_ports $output] -path_delay $path_delay \
      -unconstrained -fields {input_pin slew cap} -digits 6
  }
  foreach undo $undos {
    eval $undo
  }
  foreach {port value} $sides {
    unset_case_analysis [get_ports $port]
  }
}

# DEFAULT ARCS
set sta_cond_default_arcs_enabled 1
foreach input [all_inputs] {
  foreach output [all_outputs] {
    puts "utsens default [get_full_name $input] [get_full_name $output]"
    report_checks -from $input -to $output -path_delay $path_delay \
      -unconstrained -fields {input_pin slew cap} -digits 6
  }
}

# Written with every arc enabled and no case analysis, so the default IOPATHs carry their
# own delays instead of zero.
if {[info exists write_sdf_to]} {
  write_sdf -digits 6 -no_timestamp $write_sdf_to
}
