# Output row and pins

source [file join [file dirname [info script]] network.tcl]

# Find the lowest row
set block [ord::get_db_block]
set lowest {}
foreach row [$block getRows] {
    if {$lowest eq "" || [lindex [$row getOrigin] 1] < [lindex [$lowest getOrigin] 1]} { set lowest $row }
}
if {$lowest eq ""} { error "output_row: no rows" }
lassign [$lowest getOrigin] rowX rowY
set site [$lowest getSite]
set siteWidth [$site getWidth]
set sites [$lowest getSiteCount]

# Spread the drivers evenly over the row
# D[0] sits on the left. Each driver is fixed before placement, so the
# placer builds every bit's network towards its own driver.
set drivers [lsort -dictionary -command {apply {{x y} {
    regexp {slice\\?\[(\d+)\\?\]\.steering\\?\[(\d+)\\?\]} [$x getName] -> sx kx
    regexp {slice\\?\[(\d+)\\?\]\.steering\\?\[(\d+)\\?\]} [$y getName] -> sy ky
    expr {(8 * $sx + $kx) - (8 * $sy + $ky)}
}}} [network::instances drive]]
set width [expr {[[[lindex $drivers 0] getMaster] getWidth] / $siteWidth}]
set pitch [expr {$sites / 40}]
if {$pitch < $width} { error "output_row: $sites sites hold no 40 drivers of $width sites" }
set start [expr {($sites - 40 * $pitch) / 2 + ($pitch - $width) / 2}]

set tech [ord::get_db_tech]
set grid [$block findTrackGrid [$tech findLayer Metal2]]
set tracks [$grid getGridX]
set units [$block getDbUnitsPerMicron]

set bit 0
foreach inst $drivers {
    set x [expr {$rowX + ($start + $bit * $pitch) * $siteWidth}]
    $inst setOrient [$lowest getOrient]
    $inst setLocation $x $rowY
    $inst setPlacementStatus FIRM

    # Put the pin on the nearest track under the driver
    set centre [expr {$x + [[$inst getMaster] getWidth] / 2}]
    set best [lindex $tracks 0]
    foreach track $tracks {
        if {abs($track - $centre) < abs($best - $centre)} { set best $track }
    }
    place_pin -pin_name "D\[$bit\]" -layer Metal2 -location [list [expr {double($best) / $units}] 0.0] \
        -pin_size {0.2 1.0} -force_to_die_boundary
    incr bit
}
puts "output_row: 40 drivers fixed in the lowest row, pitch $pitch sites, first at site $start"
