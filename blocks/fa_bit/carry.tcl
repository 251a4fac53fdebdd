foreach name {FA_BIT_LIBERTY FA_BIT_NETLIST FA_BIT_DELAYS} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "carry.tcl: $name is not set"
  }
}

# the library's grid, in ns and pF
set slews {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074}
set loads {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3}

# mapped bit
read_liberty $::env(FA_BIT_LIBERTY)
read_verilog $::env(FA_BIT_NETLIST)
link_design fa_bit

foreach {quantity scale} {time 1e-9 capacitance 1e-12} {
  if {abs([sta::unit_scale $quantity] / $scale - 1) > 1e-6} {
    error "carry.tcl: the $quantity unit is not $scale"
  }
}

set_input_transition 0 [get_ports {a b}]

proc arrival {edge} {
  set ends [find_timing_paths -path_delay max -${edge}_from [get_ports ci] -to [get_ports co] -unconstrained]
  if {[llength $ends] != 1} {
    error "carry.tcl: no path runs from a [dict get {rise rising fall falling} $edge] ci to co"
  }
  return [expr {[[lindex $ends 0] data_arrival_time] / [sta::unit_scale time]}]
}

# worse edge at every grid point
set lines {}
foreach slew $slews {
  set_input_transition $slew [get_ports ci]
  foreach load $loads {
    set_load $load [get_ports co]
    set delay [tcl::mathfunc::max [arrival rise] [arrival fall]]
    lappend lines [format "carry_delay_ns,%s,%s,%.6g" $slew $load $delay]
  }
}

set channel [open $::env(FA_BIT_DELAYS) w]
puts $channel [join $lines \n]
close $channel
