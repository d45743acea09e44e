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

puts "utsens units"
report_units

# VECTORS
set sta_cond_default_arcs_enabled 0
foreach vector $vectors {
  lassign $vector id input edge sides outputs
  foreach {port value} $sides {
    set_case_analysis $value [get_ports $port]
  }
  foreach output $outputs {
    puts "utsens path $id $output"
    report_checks -${edge}_from [get_ports $input] -to [get_ports $output] -path_delay max \
      -unconstrained -fields {input_pin slew cap} -digits 6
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
    report_checks -from $input -to $output -path_delay max \
      -unconstrained -fields {input_pin slew cap} -digits 6
  }
}

# Written with every arc enabled and no case analysis, so the default IOPATHs carry their
# own delays instead of zero.
if {[info exists write_sdf_to]} {
  write_sdf -digits 6 -no_timestamp $write_sdf_to
}
