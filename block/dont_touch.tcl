# Hold every instance and signal net of the column slice

# Run as PRE_FLOORPLAN_TCL: the floorplan step's repair_tie_fanout and repair_timing
# (sizeup, swap) come after it, and so does eliminate_dead_logic, which would drop the
# tap and fill instances that drive nothing.

# Hold signal nets before the supply nets exist: pdngen must still add their pins.
set nets [get_nets *]
set_dont_touch $nets

# Connect supplies next: global_connect passes over a dont_touch instance.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# Hold instances
set instances [get_cells *]
set_dont_touch $instances
puts "dont_touch: [llength $instances] instances, [llength $nets] nets"
