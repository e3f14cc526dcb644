# ----------------------------------------------------------------------------
# keep.tcl  Keeps every rowmix instance as the netlist gives it
# ----------------------------------------------------------------------------
# Without set_dont_touch, the flow's repairs would resize, remove or add
# cells. global_connect skips such instances, so their supply pins are joined
# first. The script runs before the floorplan and again after clock-tree
# synthesis, when it keeps the tree buffers as well.
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect

set_dont_touch [get_cells *]
