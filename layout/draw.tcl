# Drawing helpers for the Magic scripts

# Set the wire plan
# Each block script may override these before it draws.
set trackWidth 0.26
set wireWidth 0.30
set viaSize 0.20

# Print progress
proc say {text} {
    puts "layout: $text"
}

# Snap a length to the 5 nm grid
proc snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

# Paint one rectangle
proc rect {layer x0 y0 x1 y1} {
    box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    paint $layer
}

# Draw a horizontal track
proc hwire {layer x0 x1 y} {
    global trackWidth
    set half [expr {$trackWidth / 2.0}]
    rect $layer $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

# Draw a vertical wire
proc vwire {layer x y0 y1} {
    global wireWidth
    set half [expr {$wireWidth / 2.0}]
    rect $layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# Drop a via from a horizontal metal2 track to a vertical metal1 strip
# The kit's via procedures measure the box in internal units.
proc via1 {x y} {
    global viaSize
    set half [expr {$viaSize / 2.0}]
    set x [snap $x]
    set y [snap $y]
    box values [expr {$x - $half}]um [expr {$y - $half}]um [expr {$x + $half}]um [expr {$y + $half}]um
    units internal
    sg13g2::via1_draw vert
    units microns
}

# Drop a via between a horizontal and a vertical wire
# The kit's via2 procedure puts the metal2 ends north and south, across
# horizontal tracks, so paint the cut with the lower metal's ends east and
# west and the upper metal's ends north and south instead.
proc viaCut {cut lower upper x y} {
    global viaSize
    set half [expr {$viaSize / 2.0}]
    set x [snap $x]
    set y [snap $y]
    box values [expr {$x - $half}]um [expr {$y - $half}]um [expr {$x + $half}]um [expr {$y + $half}]um
    paint $cut
    box values [expr {$x - $half - 0.045}]um [expr {$y - $half}]um [expr {$x + $half + 0.045}]um [expr {$y + $half}]um
    paint $lower
    box values [expr {$x - $half}]um [expr {$y - $half - 0.045}]um [expr {$x + $half}]um [expr {$y + $half + 0.045}]um
    paint $upper
}

# Drop a via from a vertical metal3 strap to a horizontal metal2 track
proc via2 {x y} {
    viaCut via2 metal2 metal3 $x $y
}

# Drop a via from a vertical metal4 strap to a metal3 pad
proc via3 {x y} {
    viaCut via3 metal3 metal4 $x $y
}

# Place a generated cell with its origin at a point
# A cell placed sideways is mirrored left to right about its origin.
proc place {cell x y {sideways 0}} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    set name [getcell $cell child 0 0]
    if {$sideways} {
        sideways
    }
    select clear
    return $name
}

# Find a label of a generated cell, relative to its origin
# findlabel leaves the box where it was when the label is missing.
proc labelAt {cell name} {
    global topCell
    load $cell
    box values -1000um -1000um -1000um -1000um
    findlabel $name
    set where [box values]
    load $topCell
    if {[lindex $where 0] == -1000} {
        error "the generated cell $cell has no label $name"
    }
    return [list [lindex $where 0] [lindex $where 1]]
}

# Find a generated cell's bounding box
proc cellBox {cell} {
    global topCell
    load $cell
    select top cell
    set bounds [box values]
    load $topCell
    return $bounds
}

# Put a label on metal
# A small box keeps the label on its metal where Magic trims it to the shape.
proc tag {text layer x y {port -1}} {
    box values [snap [expr {$x - 0.05}]]um [snap [expr {$y - 0.05}]]um \
        [snap [expr {$x + 0.05}]]um [snap [expr {$y + 0.05}]]um
    label $text c $layer
    if {$port >= 0} {
        select area label
        port make $port
        select clear
    }
}

# Draw a ring of tie diffusion
# The ring's centre line runs at the given bounds, with metal1 all round.
proc tieRing {left bottom right top diffusion contact substrate} {
    set parameters [dict merge $sg13g2::ruleset [dict create \
        plus_diff_type $diffusion plus_contact_type $contact sub_type $substrate full_metal 1]]
    set x [snap [expr {($left + $right) / 2.0}]]
    set y [snap [expr {($bottom + $top) / 2.0}]]
    box values ${x}um ${y}um ${x}um ${y}um
    sg13g2::guard_ring [snap [expr {$right - $left}]] [snap [expr {$top - $bottom}]] $parameters
}

# Write the top cell to GDS
proc writeLayout {name output} {
    select top cell
    lassign [box values] left bottom right top
    say [format "%s %.2f um by %.2f um" $name [expr {$right - $left}] [expr {$top - $bottom}]]
    file mkdir [file dirname $output]
    gds write $output
    say "wrote $output"
}
