# Keep the synthesised netlist

# Connect the supplies first
# global_connect skips dont_touch cells, so the cells must be on VDD and VSS
# before they are marked.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# Mark every cell and signal net
set signal_nets {}
foreach net [get_nets *] {
  if {[lsearch -exact {VDD VSS} [get_full_name $net]] < 0} {
    lappend signal_nets $net
  }
}
puts "keep_netlist: marking [llength [get_cells *]] cells and [llength $signal_nets] nets as dont_touch"
set_dont_touch [get_cells *]
set_dont_touch $signal_nets
