# A hand-written structural netlist is kept as written: no buffer removal, resizing or cloning.
# global_connect skips dont_touch instances, so the supplies are connected first.
source [file join [file dirname [info script]] global_connect.tcl]
set insts [get_cells *]
set_dont_touch $insts
puts "ug130: [llength $insts] instances marked dont_touch"
