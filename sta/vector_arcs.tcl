# OpenSTA 3.1.0 gives an output pin the worst slew of every arc into it, including arcs from pins
# held by set_case_analysis and arcs whose when is false under the held values. We time one vector
# at a time, so those arcs must be disabled for the output to keep the slew of the arc that
# switches. Later OpenSTA releases stop the merge in delay calculation ("dcalc: no slew merge for
# constant disabled arcs"), but the release installed here does not have that change.
#
# The caller passes every instance input pin with its value after the edge (u1/A 1) and the pins
# the vector holds. The returned scripts undo the disables and are run after the vector is reported.

proc utsens_vector_arcs {values held} {
  set actions {}
  set seen {}

  foreach cell [get_cells *] {
    set instance [get_full_name $cell]
    set inputs {}
    set outputs {}
    foreach pin [get_pins -of_objects $cell] {
      switch -- [get_property $pin direction] {
        input { lappend inputs $pin }
        output -
        tristate { lappend outputs $pin }
      }
    }

    foreach input $inputs {
      set input_name [get_full_name $input]
      set from [get_property $input lib_pin_name]
      set is_held [expr {$input_name in $held}]
      if {$is_held} {
        lappend seen $input_name
      }

      foreach output $outputs {
        set edges [get_timing_edges -from $input -to $output]

        # HELD INPUT
        if {$is_held} {
          if {$edges ne {}} {
            set to [get_property $output lib_pin_name]
            lappend actions [list set_disable_timing -from $from -to $to $cell] \
              [list unset_disable_timing -from $from -to $to $cell]
          }
          continue
        }

        # CONDITIONS
        foreach edge $edges {
          set name [get_full_name $edge]
          set prefix "$input_name -> [get_full_name $output] [$edge role]"
          if {[string first $prefix $name] != 0} {
            error "utsens_vector_arcs: edge name '$name' does not start with '$prefix'"
          }
          set condition [string trim [string range $name [string length $prefix] end]]
          if {$condition eq ""} {
            continue
          }

          # The text handed to expr holds only 0, 1, operators and parentheses.
          set text ""
          foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|\S} $condition] {
            switch -exact -- $token {
              ! { append text " !" }
              * { append text " &&" }
              + { append text " ||" }
              ( -
              ) { append text " $token" }
              default {
                if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $token]} {
                  error "utsens_vector_arcs: unknown token '$token' in edge '$name'"
                }
                set key $instance/$token
                if {![dict exists $values $key]} {
                  error "utsens_vector_arcs: no value for pin $key in edge '$name'"
                }
                set value [dict get $values $key]
                if {$value ne "0" && $value ne "1"} {
                  error "utsens_vector_arcs: value '$value' of pin $key is not 0 or 1 in edge '$name'"
                }
                append text " $value"
              }
            }
          }
          if {[catch {expr $text} active]} {
            error "utsens_vector_arcs: condition '$condition' of edge '$name' does not parse"
          }
          if {!$active} {
            lappend actions [list set_disable_timing $edge] [list unset_disable_timing $edge]
          }
        }
      }
    }
  }

  foreach pin $held {
    if {$pin ni $seen} {
      error "utsens_vector_arcs: held pin $pin is not an input pin of any instance"
    }
  }

  # Nothing is disabled until every condition has been read, so an error leaves the design as it was.
  set undos {}
  foreach {action undo} $actions {
    eval $action
    lappend undos $undo
  }
  return $undos
}
