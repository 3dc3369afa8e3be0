# Slice block row and rail pins

# Find the core
set block [ord::get_db_block]
set units [$block getDbUnitsPerMicron]
set core [$block getCoreArea]
set coreX [$core xMin]
set coreY [$core yMin]

# Place the five copies in a row
# Every copy has the same orientation and sits on the core's lower edge, one
# pitch of 300 sites from the last, so each keeps its place above its own
# switch block.
set pitch [expr {round(144.0 * $units)}]
set copies {}
for {set n 0} {$n < 5} {incr n} {
    set inst [$block findInst slice_$n]
    if {$inst eq "NULL"} { error "slice_row: no instance slice_$n" }
    $inst setOrient R0
    $inst setLocation [expr {$coreX + $n * $pitch}] $coreY
    $inst setPlacementStatus FIRM
    lappend copies $inst
}

# Put every rail pin under its copy's pin
# The rails then run straight down, the same way in every copy, and the pins
# lie on the Metal2 tracks, since the copies sit on whole sites.
set placed 0
foreach inst $copies {
    set n [string range [$inst getName] end end]
    set x0 [lindex [$inst getLocation] 0]
    foreach mterm [[$inst getMaster] getMTerms] {
        if {![regexp {^(T|C)\[(\d+)\]$} [$mterm getName] -> rail bit]} continue
        set box [lindex [[lindex [$mterm getMPins] 0] getGeometry] 0]
        set centre [expr {$x0 + ([$box xMin] + [$box xMax]) / 2}]
        set port "$rail\[[expr {8 * $n + $bit}]\]"
        place_pin -pin_name $port -layer Metal2 -location [list [expr {double($centre) / $units}] 0.0] \
            -pin_size {0.2 1.0} -force_to_die_boundary
        incr placed
    }
}
if {$placed != 80} { error "slice_row: placed $placed of 80 rail pins" }

# Put the inputs at the middle of the top edge
# The clock roots then sit above the middle copy, at the same distance from
# copies 1 and 3 and from copies 0 and 4.
set die [$block getDieArea]
set last [lindex $copies end]
set middle [expr {($coreX + [lindex [$last getLocation] 0] + [[$last getMaster] getWidth]) / 2}]
set track [expr {round(0.48 * $units)}]
foreach port {RST_N CK1 CK2 MODE} offset {-3 -1 1 3} {
    set x [expr {(($middle + $offset * 2 * $track) / $track) * $track}]
    place_pin -pin_name $port -layer Metal2 -location [list [expr {double($x) / $units}] [expr {double([$die yMax]) / $units}]] \
        -pin_size {0.2 1.0} -force_to_die_boundary
}
puts "slice_row: five slice blocks placed in a row at a pitch of [expr {double($pitch) / $units}] um, 80 rail pins under their pins"
