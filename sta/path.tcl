# A path timed by OpenSTA from its input in through the receiver pins listed in
# path_sinks, either by a delay calculator on the SPEF or, with path_sdf set,
# from an SDF file alone. A prelude sets the path_* variables checked below, in
# SI units, and sources this file. The tagged lines are printed only once every
# pin has one:
#
#   pecan-sta defaults 0|1                (the default arcs' state as timed)
#   pecan-sta sink u2/A fall ARRIVAL
#   pecan-sta end SINKS

foreach name {path_liberty path_verilog path_spef path_sdf path_module path_calculator path_input_transition
              path_input_edge path_output_load path_sinks} {
  if {![info exists $name]} {
    error "path.tcl: the prelude does not set $name"
  }
}
if {$path_input_edge ne "rise" && $path_input_edge ne "fall"} {
  error "path.tcl: input edge '$path_input_edge' is neither rise nor fall"
}
if {$path_sdf eq "" && ![sta::is_delay_calc_name $path_calculator]} {
  error "path.tcl: this OpenSTA has no delay calculator $path_calculator (it has [sta::delay_calc_names])"
}

# design, and its delays from the SPEF or the SDF
read_liberty $path_liberty
read_verilog $path_verilog
link_design $path_module
if {$path_sdf eq ""} {
  read_spef $path_spef
  set_delay_calculator $path_calculator
} else {
  read_sdf $path_sdf
}
set_input_transition [sta::time_sta_ui $path_input_transition] [get_ports in]
set_load [sta::capacitance_sta_ui $path_output_load] [all_outputs]

# Default arcs stay off so that each tied state's own arc is timed. This
# OpenSTA marks an unconditional arc as a cond default when another arc into
# the same output has a when (sg13g2_a21oi_2 A1 to Y), and a path through such
# a cell has no arc left; the default arcs then go back on.
set sta_cond_default_arcs_enabled 0
set last [get_pins [lindex $path_sinks end]]
if {[llength [find_timing_paths -unconstrained -${path_input_edge}_from [get_ports in] -through $last]] == 0} {
  set sta_cond_default_arcs_enabled 1
}

# Every cell on the path must keep exactly one live arc from its input on the
# path to its output, so that turning the default arcs back on for the design
# cannot let a default arc stand beside a tied state's own.
set path_inputs [get_pins -of_objects [get_nets in] -filter "direction == input"]
foreach sink [lrange $path_sinks 0 end-1] {
  lappend path_inputs [get_pins $sink]
}
foreach input $path_inputs {
  set outputs [get_pins -of_objects [$input instance] -filter "direction == output"]
  if {[llength $outputs] != 1} {
    error "path.tcl: [get_full_name [$input instance]] has [llength $outputs] outputs, 1 expected"
  }
  set live 0
  foreach vertex [$input vertices] {
    set iterator [$vertex out_edge_iterator]
    while {[$iterator has_next]} {
      set edge [$iterator next]
      if {[get_full_name [$edge to_pin]] ne [get_full_name [lindex $outputs 0]] || [$edge is_disabled_constant]} {
        continue
      }
      if {[$edge is_disabled_cond_default] && ![sta::cond_default_arcs_enabled]} {
        continue
      }
      incr live
    }
    $iterator finish
  }
  if {$live != 1} {
    error "path.tcl: $live live arcs from [get_full_name $input] to [get_full_name [lindex $outputs 0]], 1 expected"
  }
}

proc path_line {pin_name} {
  global path_input_edge
  set pin [get_pins $pin_name]
  set ends [find_timing_paths -unconstrained -${path_input_edge}_from [get_ports in] -through $pin \
              -path_delay max]
  if {[llength $ends] != 1} {
    error "path.tcl: [llength $ends] paths from in ($path_input_edge) through $pin_name, 1 expected"
  }
  set points [get_property [lindex $ends 0] points]
  set start [lindex $points 0]
  if {[get_full_name [get_property $start pin]] ne "in"} {
    error "path.tcl: the path through $pin_name starts at [get_full_name [get_property $start pin]], not at in"
  }
  foreach point $points {
    if {[get_full_name [get_property $point pin]] eq $pin_name} {
      set edge [expr {[sta::Path_edge $point] eq "^" ? "rise" : "fall"}]
      return [format "pecan-sta sink %s %s %.9e" $pin_name $edge \
                [expr {[sta::Path_arrival $point] - [sta::Path_arrival $start]}]]
    }
  }
  error "path.tcl: the path from in through $pin_name does not reach it"
}

set lines [list "pecan-sta defaults [sta::cond_default_arcs_enabled]"]
foreach sink $path_sinks {
  lappend lines [path_line $sink]
}
lappend lines "pecan-sta end [llength $path_sinks]"
puts [join $lines "\n"]
