# Rails first, then dont_touch

# Connect the rails before dont_touch: global_connect skips an instance already marked (ODB-0383).
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

# Keep every instance: the resizer sees both styles of a gate as one class, and
# remove_buffers would take out the netlist's own buffers.
set_dont_touch [get_cells *]
