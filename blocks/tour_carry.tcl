set project [file normalize [file join [file dirname [info script]] ..]]
set results $project/build/tour/orfs/results/ihp-sg13g2/tour/base

if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
  error "tour_carry.tcl: PDK_ROOT is not set"
}
set libraries [list \
  $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib \
  $project/views/lib/umpire_adders_tt_1p20V_25C.lib]
set database $project/build/tour/6_final.odb
set sdc $results/6_final.sdc
set spef $results/6_final.spef

# chains of the tour block, by instance prefix
set masters {adder um_fa_gla_1 mirror um_fa_mirror_1 hampel um_fa_hampel_1}
set bits 4
if {[info exists ::env(CHAINS)] && [string trim $::env(CHAINS)] ne ""} {
  set chains $::env(CHAINS)
} else {
  set chains [dict keys $masters]
}
foreach chain $chains {
  if {![dict exists $masters $chain]} {
    error "tour_carry.tcl: no chain $chain in the tour block (known: [dict keys $masters])"
  }
}

foreach file [concat $libraries [list $database $sdc $spef]] {
  if {![file isfile $file]} {
    error "tour_carry.tcl: $file is missing"
  }
}

# routed design with its extracted parasitics
foreach library $libraries {
  read_liberty $library
}
read_db $database
read_sdc $sdc
read_spef $spef
set_propagated_clock [all_clocks]

set picoseconds [expr {[sta::unit_scale time] / 1e-12}]

proc format_ps {value} {
  return [format %.1f $value]
}

proc check_chain {chain master bits} {
  if {[llength [get_lib_cells -quiet */$master]] == 0} {
    error "tour_carry.tcl: no Liberty cell $master is loaded"
  }
  for {set bit 0} {$bit < $bits} {incr bit} {
    set instance $chain$bit
    set cell [get_cells -quiet $instance]
    if {[llength $cell] != 1} {
      error "tour_carry.tcl: the routed block has no instance $instance"
    }
    set reference [get_property $cell ref_name]
    if {$reference ne $master} {
      error "tour_carry.tcl: $instance is a $reference, not a $master"
    }
    foreach pin {CI CO} {
      if {[llength [get_pins -quiet $instance/$pin]] != 1} {
        error "tour_carry.tcl: the routed block has no pin $instance/$pin"
      }
    }
  }
}

# arrival in ps at every CI and CO pin of the worst path that enters the
# chain with the given edge at bit 0 and runs through every carry out
proc chain_arrivals {chain bits edge} {
  global picoseconds
  set throughs [list -${edge}_through [get_pins ${chain}0/CI]]
  for {set bit 0} {$bit < $bits} {incr bit} {
    lappend throughs -through [get_pins $chain$bit/CO]
  }
  set ends [find_timing_paths -path_delay max {*}$throughs]
  if {[llength $ends] == 0} {
    error "tour_carry.tcl: no timed path runs through the $chain chain with CI ${edge} at ${chain}0"
  }

  set arrivals [dict create]
  foreach point [get_property [lindex $ends 0] points] {
    set arrival [get_property $point arrival]
    if {![string is double -strict $arrival]} {
      error "tour_carry.tcl: unreadable arrival $arrival on the $chain chain"
    }
    dict set arrivals [get_full_name [get_property $point pin]] [expr {$arrival * $picoseconds}]
  }
  for {set bit 0} {$bit < $bits} {incr bit} {
    foreach pin {CI CO} {
      if {![dict exists $arrivals $chain$bit/$pin]} {
        error "tour_carry.tcl: the worst path through the $chain chain misses $chain$bit/$pin"
      }
    }
  }
  return $arrivals
}

proc mean {values} {
  return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# A register drives bit 0 and the last bit drives one, so only the middle
# bits give the delay of a bit inside a longer chain.
proc report_chain {chain master bits} {
  set middle_arcs {}
  foreach edge {rise fall} {
    set arrivals [chain_arrivals $chain $bits $edge]
    puts ""
    puts "$chain chain ($master), carry [dict get {rise rising fall falling} $edge] into ${chain}0"
    puts [format "  %-4s %-9s %10s %10s %14s %14s" bit instance "CI (ps)" "CO (ps)" "CI to CO (ps)" "CO to CO (ps)"]

    set arcs {}
    set steps {}
    for {set bit 0} {$bit < $bits} {incr bit} {
      set ci [dict get $arrivals $chain$bit/CI]
      set co [dict get $arrivals $chain$bit/CO]
      set arc [expr {$co - $ci}]
      if {$arc <= 0} {
        error "tour_carry.tcl: $chain$bit has a CI to CO delay of $arc ps"
      }
      set step "-"
      if {$bit > 0} {
        set previous [dict get $arrivals $chain[expr {$bit - 1}]/CO]
        # A routed net with parasitics always has some wire delay, so none
        # means the SPEF did not annotate the net.
        if {$ci - $previous <= 0} {
          error "tour_carry.tcl: no wire delay from $chain[expr {$bit - 1}]/CO to $chain$bit/CI"
        }
        set step [format_ps [expr {$co - $previous}]]
      }
      if {$bit > 0 && $bit < $bits - 1} {
        lappend arcs $arc
        lappend steps [expr {$co - $previous}]
      }
      puts [format "  %-4d %-9s %10s %10s %14s %14s" $bit $chain$bit \
        [format_ps $ci] [format_ps $co] [format_ps $arc] $step]
    }

    puts "  mean of bits 1 to [expr {$bits - 2}]: CI to CO [format_ps [mean $arcs]] ps, CO to CO [format_ps [mean $steps]] ps"
    lappend middle_arcs {*}$arcs
  }
  puts "$chain chain ($master): CI to CO of the middle bits, mean of both edges [format_ps [mean $middle_arcs]] ps"
}

foreach chain $chains {
  check_chain $chain [dict get $masters $chain] $bits
}
foreach chain $chains {
  report_chain $chain [dict get $masters $chain] $bits
}
