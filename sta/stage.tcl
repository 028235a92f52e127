# One stage timed by OpenSTA. A prelude sets the stage_* variables checked
# below, in SI units (stage_ties as {pin 0|1 ...}), and sources this file. Each
# receiver pin's path is found by find_timing_paths -unconstrained -rise_from
# (or -fall_from) in -through the pin, its arrival is Path_arrival there less
# that at in, and its slew is Vertex_slew at the path's edge, both in seconds.
# The tagged lines are printed only once every pin has one:
#
#   pecan-sta arc drv/A0 drv/X !A1*!S 0    (the when, or -, and the default arcs' state)
#   pecan-sta driver drv/Y fall ARRIVAL SLEW
#   pecan-sta sink rcv1/A1 rise ARRIVAL SLEW
#   pecan-sta end SINKS

foreach name {stage_liberty stage_verilog stage_spef stage_module stage_calculator stage_input_transition
              stage_input_edge stage_output_load stage_ties} {
  if {![info exists $name]} {
    error "stage.tcl: the prelude does not set $name"
  }
}
if {$stage_input_edge ne "rise" && $stage_input_edge ne "fall"} {
  error "stage.tcl: input edge '$stage_input_edge' is neither rise nor fall"
}
if {![sta::is_delay_calc_name $stage_calculator]} {
  error "stage.tcl: this OpenSTA has no delay calculator $stage_calculator (it has [sta::delay_calc_names])"
}

# design
read_liberty $stage_liberty
read_verilog $stage_verilog
link_design $stage_module
read_spef $stage_spef

# tied side inputs
foreach {pin_name value} $stage_ties {
  set pin [get_pins $pin_name]
  if {$value ne "0" && $value ne "1"} {
    error "stage.tcl: $pin_name is tied to '$value', not 0 or 1"
  }
  if {[sta::pin_sim_logic_value $pin] ne $value} {
    if {$value} {
      set_logic_one $pin
    } else {
      set_logic_zero $pin
    }
  }
  if {[sta::pin_sim_logic_value $pin] ne $value} {
    error "stage.tcl: $pin_name is [sta::pin_sim_logic_value $pin] after tying it to $value"
  }
}

# constraints
set_input_transition [sta::time_sta_ui $stage_input_transition] [get_ports in]
set_load [sta::capacitance_sta_ui $stage_output_load] [all_outputs]
set_delay_calculator $stage_calculator

# driver and receivers
set inputs [get_pins -quiet -of_objects [get_nets in] -filter "direction == input"]
set drivers [get_pins -quiet drv/* -filter "direction == output"]
if {[llength $inputs] != 1 || [get_full_name [$inputs instance]] ne "drv"} {
  error "stage.tcl: in must drive exactly one pin of drv, it drives [llength $inputs] pins"
}
if {[llength $drivers] != 1} {
  error "stage.tcl: drv has [llength $drivers] output pins, 1 expected"
}
set input [lindex $inputs 0]
set driver [lindex $drivers 0]
set net [get_nets -quiet -of_objects $driver]
if {[llength $net] != 1} {
  error "stage.tcl: [get_full_name $driver] drives no net"
}
set receivers [get_pins -quiet -of_objects $net -filter "direction == input"]
if {[llength $receivers] == 0} {
  error "stage.tcl: [get_full_name $net] has no receiver"
}

# Default arcs stay off so that only the tied state's own arc is timed. This
# OpenSTA also marks an unconditional arc as a cond default when any other arc
# into the same output has a when, as on sg13g2_a21oi_2 A1 to Y, whose only
# arc is unconditional; for such a driver arc the default arcs go back on.
set sta_cond_default_arcs_enabled 0
if {[sta::cond_default_arcs_enabled]} {
  error "stage.tcl: sta_cond_default_arcs_enabled did not turn the default arcs off"
}
set live {}
foreach vertex [$input vertices] {
  set iterator [$vertex out_edge_iterator]
  while {[$iterator has_next]} {
    set edge [$iterator next]
    if {[get_full_name [$edge to_pin]] eq [get_full_name $driver] && ![$edge is_disabled_constant]} {
      lappend live $edge
    }
  }
  $iterator finish
}
if {[llength $live] != 1} {
  error "stage.tcl: [llength $live] arcs from [get_full_name $input] to [get_full_name $driver] are left\
         by the tied inputs, 1 expected"
}
set arc [lindex $live 0]
set condition [string map {" " ""} [$arc cond]]
if {$condition eq ""} {
  set condition "-"
  if {[$arc is_disabled_cond_default]} {
    set sta_cond_default_arcs_enabled 1
  }
}

proc stage_edge_name {path} {
  switch -- [sta::Path_edge $path] {
    "^" { return rise }
    "v" { return fall }
  }
  error "stage.tcl: path edge '[sta::Path_edge $path]' is neither ^ nor v"
}

# One tagged line for a pin on the path from in with the input edge through it.
proc stage_line {kind pin} {
  global stage_input_edge
  set pin_name [get_full_name $pin]
  set ends [find_timing_paths -unconstrained -${stage_input_edge}_from [get_ports in] -through $pin \
              -path_delay max]
  if {[llength $ends] != 1} {
    error "stage.tcl: [llength $ends] paths from in ($stage_input_edge) through $pin_name, 1 expected"
  }
  set points [get_property [lindex $ends 0] points]
  set start [lindex $points 0]
  if {[get_full_name [get_property $start pin]] ne "in" || [stage_edge_name $start] ne $stage_input_edge} {
    error "stage.tcl: the path through $pin_name starts at [get_full_name [get_property $start pin]]\
           [stage_edge_name $start], not at in $stage_input_edge"
  }
  foreach point $points {
    if {[get_full_name [get_property $point pin]] eq $pin_name} {
      set edge [stage_edge_name $point]
      set arrival [expr {[sta::Path_arrival $point] - [sta::Path_arrival $start]}]
      set slew [sta::Vertex_slew [lindex [sta::Pin_vertices $pin] 0] $edge max]
      return [format "pecan-sta %s %s %s %.9e %.9e" $kind $pin_name $edge $arrival $slew]
    }
  }
  error "stage.tcl: the path from in through $pin_name does not reach it"
}

set lines [list [format "pecan-sta arc %s %s %s %d" [get_full_name $input] [get_full_name $driver] $condition \
                   [sta::cond_default_arcs_enabled]]]
lappend lines [stage_line driver $driver]
foreach receiver $receivers {
  lappend lines [stage_line sink $receiver]
}
lappend lines "pecan-sta end [llength $receivers]"
puts [join $lines "\n"]
