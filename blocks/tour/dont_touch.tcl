set library_cells [get_cells -filter "ref_name =~ um_*"]
if {[llength $library_cells] == 0} {
  error "the netlist holds no um_ instance"
}

# global_connect skips dont_touch instances, so the supply pins are tied
# before the flag is set.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

set_dont_touch $library_cells
puts "dont_touch on [llength $library_cells] library instances"
