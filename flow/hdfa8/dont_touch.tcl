# hdfa8: the sky130hd platform's own supply connections first (global_connect skips dont_touch
# instances), then every instance dont_touch so that the chain stays as written.
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {VPWR} -power
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {VPB}
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {VGND} -ground
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {VNB}
global_connect
set insts [get_cells *]
set_dont_touch $insts
puts "hdfa8: [llength $insts] instances marked dont_touch"
