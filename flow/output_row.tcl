# Output row and pins

source [file join [file dirname [info script]] network.tcl]

# Find the lowest rows
set block [ord::get_db_block]
set rows [lsort -command {apply {{a b} { expr {[lindex [$a getOrigin] 1] - [lindex [$b getOrigin] 1]} }}} [$block getRows]]
set lowest [lindex $rows 0]
if {$lowest eq ""} { error "output_row: no rows" }
lassign [$lowest getOrigin] rowX rowY
set site [$lowest getSite]
set siteWidth [$site getWidth]
set sites [$lowest getSiteCount]

# Spread the drivers evenly over the row
# T[0] sits on the left with C[0] beside it, then T[1] and C[1], and so on.
# Each driver is fixed before placement, so the placer builds every rail's
# network towards its own driver.
set ports [network::ports]
set count [llength $ports]
set drivers [lmap port $ports { network::driver $port }]
set width [expr {[[[lindex $drivers 0] getMaster] getWidth] / $siteWidth}]
set pitch [expr {$sites / $count}]
if {$pitch < $width} { error "output_row: $sites sites hold no $count drivers of $width sites" }
set start [expr {($sites - $count * $pitch) / 2 + ($pitch - $width) / 2}]

set tech [ord::get_db_tech]
set grid [$block findTrackGrid [$tech findLayer Metal2]]
set tracks [$grid getGridX]
set units [$block getDbUnitsPerMicron]

set position 0
foreach inst $drivers port $ports {
    set x [expr {$rowX + ($start + $position * $pitch) * $siteWidth}]
    $inst setOrient [$lowest getOrient]
    $inst setLocation $x $rowY
    $inst setPlacementStatus FIRM

    # Put the pin on the nearest track under the driver
    set centre [expr {$x + [[$inst getMaster] getWidth] / 2}]
    set best [lindex $tracks 0]
    foreach track $tracks {
        if {abs($track - $centre) < abs($best - $centre)} { set best $track }
    }
    # Fix the join and product gates in a column above the driver
    set gates [network::gates $port]
    set join [lindex $gates 1]
    set rowJoin [lindex $rows 1]
    set rowProducts [lindex $rows 2]
    set driverSites [expr {[[$inst getMaster] getWidth] / $siteWidth}]
    set joinSites [expr {[[$join getMaster] getWidth] / $siteWidth}]
    set productSites [expr {[[[lindex $gates 2] getMaster] getWidth] / $siteWidth}]
    set first [expr {$start + $position * $pitch}]
    set joinX [expr {$rowX + ($first + ($driverSites - $joinSites) / 2) * $siteWidth}]
    $join setOrient [$rowJoin getOrient]
    $join setLocation $joinX [lindex [$rowJoin getOrigin] 1]
    $join setPlacementStatus FIRM
    set productX [expr {$rowX + ($first + $driverSites / 2 - $productSites) * $siteWidth}]
    foreach product [lrange $gates 2 3] {
        $product setOrient [$rowProducts getOrient]
        $product setLocation $productX [lindex [$rowProducts getOrigin] 1]
        $product setPlacementStatus FIRM
        set productX [expr {$productX + $productSites * $siteWidth}]
    }

    place_pin -pin_name $port -layer Metal2 -location [list [expr {double($best) / $units}] 0.0] \
        -pin_size {0.2 1.0} -force_to_die_boundary
    incr position
}
puts "output_row: $count drivers fixed in the lowest row, pitch $pitch sites, first at site $start"

# Put the clock pins at the middle of the top edge
# Every copy of the block then takes its clocks at the same point, above the
# middle of its rails.
set die [$block getDieArea]
set middle [expr {([$die xMin] + [$die xMax]) / 2}]
set trackPitch [expr {[lindex $tracks 1] - [lindex $tracks 0]}]
foreach port {CK1 CK2} offset {-1 1} {
    set x [expr {[lindex $tracks 0] + (($middle - [lindex $tracks 0]) / $trackPitch + $offset) * $trackPitch}]
    place_pin -pin_name $port -layer Metal2 -location [list [expr {double($x) / $units}] [expr {double([$die yMax]) / $units}]] \
        -pin_size {0.2 1.0} -force_to_die_boundary
}
puts "output_row: CK1 and CK2 at the middle of the top edge"
