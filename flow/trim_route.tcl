read_db $::env(TRIM_RESULTS)/6_final.odb
set block [ord::get_db_block]

# ROUTING
# The detailed router leaves its last violations in the database as markers.
set category [$block findMarkerCategory DRC]
if {$category == "NULL" || [$category getSource] != "DRT"} {
  error "the routed database holds no markers from the detailed router"
}
puts "drc_violations = [$category getMarkerCount]"
puts "antenna_violations = [check_antennas]"

# SIZE
set cells 0
foreach instance [$block getInsts] {
  if {[[$instance getMaster] getType] == "CORE"} { incr cells }
}
set die [$block getDieArea]
set um [$block getDbUnitsPerMicron]
puts "cells = $cells"
puts [format "die_area_um2 = %.1f" [expr {double([$die dx]) * [$die dy] / $um / $um}]]
