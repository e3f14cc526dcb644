# ----------------------------------------------------------------------------
# ends.tcl  Row-end cells, the long net's port and its gate
# ----------------------------------------------------------------------------
source $::env(HUFT_ROOT)/build/blocks/rowmix/ends.tcl

set block [ord::get_db_block]
set rows  [lsort -integer -index 0 [lmap row [$block getRows] {
  list [lindex [[$row getBBox] ll] 1] $row
}]]

proc place_fixed { block name x y orient } {
  set inst [$block findInst $name]
  if { $inst eq "NULL" } {
    error "rowmix: no instance $name to place"
  }
  $inst setOrient $orient
  $inst setLocation $x $y
  $inst setPlacementStatus FIRM
}

# ----------------------------------------------------------------------------
# Row ends
# ----------------------------------------------------------------------------
foreach end {start end} {
  foreach placed [set rowmix_$end] {
    lassign $placed index name
    if { $index >= [llength $rows] } {
      error "rowmix: $name needs row $index, and the core has [llength $rows] rows"
    }
    set row [lindex $rows $index 1]
    set box [$row getBBox]
    set master [[$block findInst $name] getMaster]
    if { $end eq "start" } {
      set x [$box xMin]
    } else {
      set x [expr {[$box xMax] - [$master getWidth]}]
    }
    place_fixed $block $name $x [$box yMin] [$row getOrient]
  }
}

# ----------------------------------------------------------------------------
# Long net
# ----------------------------------------------------------------------------
set first [lindex $rows 0 1]
set box   [$first getBBox]
set gate  [[$block findInst $rowmix_long_gate] getMaster]
place_fixed $block $rowmix_long_gate [expr {[$box xMax] - [$gate getWidth]}] \
  [$box yMin] [$first getOrient]
set dbu [$block getDbUnitsPerMicron]
place_pin -pin_name $rowmix_long_net -layer met3 -pin_size {0.8 0.8} \
  -location [list 0.4 [expr {([$box yMin] + [$box yMax]) / 2.0 / $dbu}]]
