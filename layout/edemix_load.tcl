# Output load layout

# Name the files
# Magic runs this from the project root through layout/batch.tcl, after the
# kit's magicrc has loaded the sg13g2 device generators.
source layout/draw.tcl
set topCell edemix_load
set netlist circuit/edemix_load.spice
set output build/layout/edemix_load.gds

# Set the row plan
# Each load is two series halves. The halves of both loads sit in one row,
# OUTP, OUTN, OUTN, OUTP, with a shorted dummy at each end, so a gradient
# across the row moves both loads alike.
set order {dummy XRP XRN XRNOUT XRPOUT dummy}
set loads {OUTP {XRP XRPOUT} OUTN {XRN XRNOUT}}
set segmentGap 1.0
set stripWidth 1.0
set trackWidth 0.6
set trackPitch 1.2
set trackClearance 0.5
set viaWidth 0.8
set viaHeight 0.4
set extensionBlock 0.2
set ringMargin 1.0

# Drop a wide via from a metal1 strip to a metal2 track
# The resistor heads take a wider cut than the shared via1 procedure draws.
proc wideVia1 {x y} {
    global viaWidth viaHeight
    set halfWidth [expr {$viaWidth / 2.0}]
    set halfHeight [expr {$viaHeight / 2.0}]
    rect via1 [expr {$x - $halfWidth}] [expr {$y - $halfHeight}] \
        [expr {$x + $halfWidth}] [expr {$y + $halfHeight}]
}

# Read the load netlist
# Each half is NAME end end bulk rppd w= l=.
set file [open $netlist r]
set ports {}
set devices [dict create]
while {[gets $file line] >= 0} {
    if {[regexp -nocase {^\.subckt\s+edemix_load\s+(.*)$} $line -> names]} {
        set ports [regexp -all -inline {\S+} $names]
    }
    if {[regexp -nocase {^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+rppd\s+(.*)$} \
            $line -> name near far bulk values]} {
        regexp -nocase {\mw=([0-9.]+)u} $values -> width
        regexp -nocase {\ml=([0-9.]+)u} $values -> length
        dict set devices $name [dict create ends [list $near $far] bulk $bulk \
            width $width length $length]
    }
}
close $file
if {[llength $ports] == 0 || [dict size $devices] == 0} {
    error "no edemix_load resistors found in $netlist"
}
set vdda VDDA
set vss VSS
foreach port [list $vdda $vss {*}[dict keys $loads]] {
    if {$port ni $ports} {
        error "edemix_load in $netlist has no port $port"
    }
}

# Check the plan against the netlist
# Every half must be drawn once, have the size of the first one and sit
# on VSS.
set reference [dict get $devices [lindex [dict keys $devices] 0]]
set segmentWidth [dict get $reference width]
set segmentLength [dict get $reference length]
foreach name [dict keys $devices] {
    if {[llength [lsearch -all -exact $order $name]] != 1} {
        error "$name of $netlist needs one place in the row"
    }
    foreach key {width length} {
        if {[dict get $devices $name $key] != [dict get $reference $key]} {
            error "$name differs from the other halves in $key"
        }
    }
    if {[dict get $devices $name bulk] ne $vss} {
        error "the bulk of $name is not $vss"
    }
}
foreach name $order {
    if {$name ne "dummy" && ![dict exists $devices $name]} {
        error "the row names $name, which $netlist does not hold"
    }
}

# Check the common centroid
# Each load's halves must reach its output, and their mean place must be
# the other load's.
set centroids {}
dict for {load halves} $loads {
    set sum 0
    set reached 0
    foreach name $halves {
        incr sum [lsearch -exact $order $name]
        if {$load in [dict get $devices $name ends]} {
            set reached 1
        }
    }
    if {!$reached} {
        error "no half of the $load load reaches $load"
    }
    lappend centroids [expr {double($sum) / [llength $halves]}]
}
if {[lindex $centroids 0] != [lindex $centroids 1]} {
    error "the loads do not share a centroid: $centroids"
}
say "halves [lrange $order 1 end-1], $segmentWidth um by $segmentLength um, ports $ports"

# Start the top cell
load edemix_load
box values 0 0 0 0

# Generate one half
# Contact bars at both ends, no bar contacts (CntB.h1), no guard of its own.
set segmentCell [magic::gencell_makecell sg13g2::rppd \
    w $segmentWidth l $segmentLength nx 1 m 1 guard 0 bar 0 vias 0 doports 1]
set topContactY [lindex [labelAt $segmentCell R1] 1]
set bottomContactY [lindex [labelAt $segmentCell R2] 1]
load $segmentCell
select top cell
lassign [box values] segmentLeft segmentBottom segmentRight segmentTop
load edemix_load

# Find a position's centre
set pitch [snap [expr {$segmentWidth + $segmentGap}]]
set middle [expr {([llength $order] - 1) / 2.0}]
proc positionX {position} {
    global pitch middle
    return [expr {($position - $middle) * $pitch}]
}

# Place the halves and the dummies
set rowLeft [expr {[positionX 0] + $segmentLeft}]
set rowRight [expr {[positionX [expr {[llength $order] - 1}]] + $segmentRight}]
set position 0
foreach name $order {
    place $segmentCell [positionX $position] 0
    incr position
}
say "[llength $order] segments placed at a $pitch um pitch"

# Stack the tracks
# Ports run above the row in plan order, VDDA nearest, and each series
# join runs below, the inner pair's nearest.
set topNets [list $vdda]
foreach port $ports {
    if {$port ni [list $vdda $vss]} {
        lappend topNets $port
    }
}
set spans {}
set position 0
foreach name $order {
    if {$name ne "dummy"} {
        foreach end [dict get $devices $name ends] {
            if {$end ni $ports} {
                dict lappend spans $end $position
            }
        }
    }
    incr position
}
set bottomNets {}
dict for {net positions} $spans {
    lappend bottomNets [list $net [expr {[lindex $positions end] - [lindex $positions 0]}]]
}
set bottomNets [lmap entry [lsort -integer -index 1 $bottomNets] {lindex $entry 0}]
set tracks [dict create]
set index 0
foreach net $topNets {
    dict set tracks $net [expr {$segmentTop + $trackClearance + $trackWidth / 2.0 + $index * $trackPitch}]
    incr index
}
set index 0
foreach net $bottomNets {
    dict set tracks $net [expr {$segmentBottom - $trackClearance - $trackWidth / 2.0 - $index * $trackPitch}]
    incr index
}
set highest [expr {[dict get $tracks [lindex $topNets end]] + $trackWidth / 2.0}]
set lowest [expr {[dict get $tracks [lindex $bottomNets end]] - $trackWidth / 2.0}]

# Draw the tracks
# Port tracks span the whole row, so the level above can reach them anywhere.
foreach net $topNets {
    set y [dict get $tracks $net]
    rect metal2 $rowLeft [expr {$y - $trackWidth / 2.0}] $rowRight [expr {$y + $trackWidth / 2.0}]
}
foreach net $bottomNets {
    set y [dict get $tracks $net]
    set positions [dict get $spans $net]
    set left [expr {[positionX [lindex $positions 0]] - $stripWidth / 2.0}]
    set right [expr {[positionX [lindex $positions end]] + $stripWidth / 2.0}]
    rect metal2 $left [expr {$y - $trackWidth / 2.0}] $right [expr {$y + $trackWidth / 2.0}]

    # Name the series join
    # The merged extraction keeps the schematic's inner net names from it.
    tag $net metal2 [expr {($left + $right) / 2.0}] $y
}

# Connect each half
# A half's port end runs up on metal1 to its track, and its series join
# runs down to the track below.
set position 0
foreach name $order {
    set x [positionX $position]
    incr position
    if {$name eq "dummy"} {
        continue
    }
    foreach end [dict get $devices $name ends] {
        set y [dict get $tracks $end]
        if {$end in $ports} {
            rect metal1 [expr {$x - $stripWidth / 2.0}] $topContactY \
                [expr {$x + $stripWidth / 2.0}] [expr {$y + $trackWidth / 2.0}]
        } else {
            rect metal1 [expr {$x - $stripWidth / 2.0}] [expr {$y - $trackWidth / 2.0}] \
                [expr {$x + $stripWidth / 2.0}] $bottomContactY
        }
        wideVia1 $x $y
    }
}

# Block the extension implant over the row
# Magic writes rppd without EXTBlock (111/0), which the kit's rule Rppd.d
# wants around every rppd's poly, so give the top cell a mask hint for it.
set blockLeft [expr {$rowLeft - $extensionBlock}]
set blockRight [expr {$rowRight + $extensionBlock}]
set blockBottom [expr {$segmentBottom - $extensionBlock}]
set blockTop [expr {$segmentTop + $extensionBlock}]
box values [snap $blockLeft]um [snap $blockBottom]um [snap $blockRight]um [snap $blockTop]um
set hint {}
foreach value [box values] {
    lappend hint $value
}
property MASKHINTS_EXTBLOCK $hint
say [format "EXTBlock hint %.2f um by %.2f um" [expr {$blockRight - $blockLeft}] [expr {$blockTop - $blockBottom}]]

# Place the guard ring
# Its p+ ring is the block's substrate tie, and its metal1 carries VSS.
set ringLeft [expr {$rowLeft - $ringMargin}]
set ringRight [expr {$rowRight + $ringMargin}]
set ringBottom [expr {$lowest - $ringMargin}]
set ringTop [expr {$highest + $ringMargin}]
tieRing $ringLeft $ringBottom $ringRight $ringTop psd psc psub

# Short the dummies to the ring
# Both ends of a dummy go to VSS, so LVS drops it.
foreach position [list 0 [expr {[llength $order] - 1}]] ring [list $ringLeft $ringRight] {
    set x [positionX $position]
    foreach y [list $topContactY $bottomContactY] {
        set inner [expr {$ring < $x ? $x + $segmentWidth / 4.0 : $x - $segmentWidth / 4.0}]
        rect metal1 [expr {min($ring, $inner)}] [expr {$y - 0.25}] \
            [expr {max($ring, $inner)}] [expr {$y + 0.25}]
    }
}

# Label the ports
foreach net $topNets {
    tag $net metal2 [expr {$rowLeft + 1.0}] [dict get $tracks $net] [lsearch $ports $net]
}
tag $vss metal1 [expr {($ringLeft + $ringRight) / 2.0}] $ringBottom [lsearch $ports $vss]

# Write the segment table
# layout/render.py names each segment from this table.
set table [file rootname $output]_marks.txt
file mkdir [file dirname $table]
set file [open $table w]
puts $file "# Segment placement of edemix_load"
puts $file "# Generated by layout/edemix_load.tcl (make layout-load). Columns: position mark x_um y_um"
set position 0
foreach name $order {
    puts $file [format "%d %s %.3f %.3f" $position $name [positionX $position] 0.0]
    incr position
}
close $file

# Write the GDS
writeLayout "loads" $output
