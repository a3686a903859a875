# The cells on the analog pins are the ones that the trim testbench simulates, so neither they
# nor their nets may be resized, removed or buffered.
set kept [get_cells {receive_comp drive_*}]
if { [llength $kept] != 7 } {
  error "expected 7 driver and receiver cells, found [llength $kept]"
}

# SUPPLIES
# Global connection skips cells marked dont_touch, so these are connected first.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_dont_touch $kept
set_dont_touch [get_nets {comp comp_sar code[*] code_sar[*] busy busy_sar}]
