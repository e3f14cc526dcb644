# ----------------------------------------------------------------------------
# repair_antennas.tcl  Antenna repair after global routing, by diodes
# ----------------------------------------------------------------------------
# The flow's own repair hops a long net up a layer with jumpers first, so the
# library's diode would never be placed. Here only diodes repair a net.
puts "Repair antennas with $::env(ANTENNA_DIODE_CELL)..."
repair_antennas $::env(ANTENNA_DIODE_CELL) -iterations $::env(MAX_REPAIR_ANTENNAS_ITER_GRT) \
  -diode_only
check_placement -verbose
check_antennas -report_file $::env(REPORTS_DIR)/grt_antennas.log
