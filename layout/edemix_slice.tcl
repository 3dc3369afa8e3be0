# Phase slice layout

# Name the files
# Magic runs this from the project root through layout/batch.tcl, after the
# kit's magicrc has loaded the sg13g2 device generators.
source layout/draw.tcl
set topCell edemix_slice
set netlist circuit/edemix_slice.spice
set output build/layout/edemix_slice.gds

# Set the array plan
set columns 10
set trackPitch 0.48
set tileMarginX 0.62
set tileMarginY 0.75
set blockGap 1.0
set ringMargin 1.0

# Stack tracks from the bottom
# Returns net and offset pairs. A net listed twice keeps its first track.
proc stack {nets bottom} {
    global trackPitch
    set tracks {}
    set index 0
    foreach net $nets {
        lappend tracks [list $net [expr {$bottom + $index * $trackPitch}]]
        incr index
    }
    return $tracks
}

# Find the offset of a net's first track
proc trackOf {tracks net} {
    foreach entry $tracks {
        if {[lindex $entry 0] eq $net} {
            return [lindex $entry 1]
        }
    }
    error "no track for $net"
}

# Read the slice netlist
# Each weight is one unit device XU<set><weight> and one cascode
# XC<set><weight>, each with m equal to its unit count.
set sets {V W}
set file [open $netlist r]
set ports {}
set weights {}
while {[gets $file line] >= 0} {
    if {[regexp -nocase {^\.subckt\s+edemix_slice\s+(.*)$} $line -> names]} {
        set ports [regexp -all -inline {\S+} $names]
    }
    if {[regexp -nocase {^X([UC])([VW])([0-9]+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sg13_lv_nmos\s+(.*)$} \
            $line -> kind set weight drain gate source bulk values]} {
        regexp -nocase {\mw=([0-9.]+)u} $values -> width
        regexp -nocase {\ml=([0-9.]+)u} $values -> length
        regexp -nocase {\mm=([0-9]+)} $values -> count
        dict set devices $kind $set $weight [dict create drain $drain gate $gate source $source \
            width $width length $length count $count]
        if {$weight ni $weights} {
            lappend weights $weight
        }
    }
}
close $file
set weights [lsort -integer $weights]
if {[llength $ports] == 0 || [llength $weights] == 0} {
    error "no edemix_slice weights found in $netlist"
}

# Check that the sets match
foreach weight $weights {
    foreach kind {U C} {
        set v [dict get $devices $kind V $weight]
        set w [dict get $devices $kind W $weight]
        foreach key {width length count} {
            if {[dict get $v $key] != [dict get $w $key]} {
                error "weight $weight differs between V and W in $key"
            }
        }
    }
    dict set counts $weight [dict get $devices U V $weight count]
}
set unitDevice [dict get $devices U V [lindex $weights 0]]
set cascodeDevice [dict get $devices C V [lindex $weights 0]]
set vbn [dict get $unitDevice gate]
set vbc [dict get $cascodeDevice gate]
set vss [dict get $unitDevice source]
say "weights [dict values $counts] units, ports $ports"

# Start the top cell
load edemix_slice
box values 0 0 0 0

# Generate the unit source
# The gate contact sits on top, so the bottom of each drain and source
# strip is free for tracks. The generator puts a via and metal2 on the gate.
set unitCell [magic::gencell_makecell sg13g2::sg13_lv_nmos \
    w [dict get $unitDevice width] l [dict get $unitDevice length] nf 1 m 1 \
    topc 1 botc 0 viasrc 0 viadrn 0 viagate 100 guard 0 doports 1]
lassign [labelAt $unitCell D] unitDrainX unitStripY
lassign [labelAt $unitCell S] unitSourceX
set unitGateY [lindex [labelAt $unitCell G] 1]
load $unitCell
select top cell
lassign [box values] unitLeft unitBottom unitRight unitTop
load edemix_slice
set surround [dict get $sg13g2::ruleset diff_surround]
set unitStripHalf [expr {[dict get $unitDevice width] / 2.0 - $surround}]
set unitLength [dict get $unitDevice length]
set unitWidth [dict get $unitDevice width]

# Size the tile
set pitchX [snap [expr {$unitRight - $unitLeft + $tileMarginX}]]
set pitchY [snap [expr {$unitTop - $unitBottom + $tileMarginY}]]

# Order the row tracks
# Every row carries the same tracks, so every unit sees the same wiring.
# The W tracks mirror the V tracks about the middle, and a ground track at
# each end gives the outer pair the same neighbours, so each V source net
# carries the capacitance of its W partner.
set rowNets [list $vss]
foreach weight [lsort -integer -decreasing $weights] {
    lappend rowNets [dict get $devices U V $weight drain]
}
foreach weight $weights {
    lappend rowNets [dict get $devices U W $weight drain]
}
lappend rowNets $vss
set stripBottom [expr {$unitStripY - $unitStripHalf}]
set rowTracks [stack $rowNets [expr {$stripBottom + 0.2}]]
if {[lindex $rowTracks end 1] + $trackWidth / 2.0 + 0.21 > $unitGateY - 0.15} {
    error "[llength $rowNets] tracks do not fit under a unit's gate track"
}

# Size the array
set total 0
foreach weight $weights {
    incr total [expr {2 * [dict get $counts $weight]}]
}
set rows [expr {($total + $columns - 1) / $columns}]
set centreColumn [expr {($columns - 1) / 2.0}]
set centreRow [expr {($rows - 1) / 2.0}]
say "$total units in $rows rows of $columns, tile $pitchX by $pitchY um"

# List the slot pairs
# Each slot in the lower half has its mirror through the array centre.
# Pairs nearest the centre come first.
set pairs {}
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        if {$row < $centreRow || ($row == $centreRow && $column < $centreColumn)} {
            set dx [expr {($column - $centreColumn) * $pitchX}]
            set dy [expr {($row - $centreRow) * $pitchY}]
            lappend pairs [list [expr {$dx * $dx + $dy * $dy}] $column $row]
        }
    }
}
set pairs [lsort -real -index 0 $pairs]

# Assign the weights to the pairs
# A pair holds two units of one set, so each set's centroid is the array
# centre. An odd count puts its first V and W units on one pair, V in the
# lower half and W in the upper. The sets alternate along the list.
set slots [dict create]
set next 0
foreach weight $weights {
    set count [dict get $counts $weight]
    set alternate 0
    for {set n 0} {$n < $count} {incr n} {
        lassign [lindex $pairs $next] distance column row
        incr next
        set mirrorColumn [expr {$columns - 1 - $column}]
        set mirrorRow [expr {$rows - 1 - $row}]
        if {$count % 2 == 1 && $n == 0} {
            dict set slots $column,$row [list V $weight]
            dict set slots $mirrorColumn,$mirrorRow [list W $weight]
        } else {
            set set [lindex $sets [expr {$alternate % 2}]]
            incr alternate
            dict set slots $column,$row [list $set $weight]
            dict set slots $mirrorColumn,$mirrorRow [list $set $weight]
        }
    }
}

# Find a column's centre
proc columnX {column} {
    global pitchX centreColumn
    return [expr {($column - $centreColumn) * $pitchX}]
}

# Generate the cascodes
# One device a weight, with one finger a unit. Contacts alternate drain
# and source from the left, and each is a metal1 strip that runs up
# through the channel above.
set cascodeCells [dict create]
set blockWidths [dict create]
foreach set $sets {
    foreach weight $weights {
        set device [dict get $devices C $set $weight]
        set fingers [dict get $device count]
        set cell [magic::gencell_makecell sg13g2::sg13_lv_nmos \
            w [dict get $device width] l [dict get $device length] nf $fingers m 1 \
            topc 0 botc 1 viasrc 0 viadrn 0 viagate 100 conn_gates 1 guard 0 doports 1]
        dict set cascodeCells $set $weight $cell
        if {$fingers == 1} {
            lassign [labelAt $cell D] firstX cascodeStripY
            lassign [labelAt $cell S] secondX
        } else {
            lassign [labelAt $cell D0] firstX cascodeStripY
            lassign [labelAt $cell S1] secondX
        }
        set cascodeGateY [lindex [labelAt $cell G] 1]
        set contactPitch [expr {$secondX - $firstX}]
        load $cell
        select top cell
        lassign [box values] left bottom right top
        load edemix_slice
        dict set blockWidths $set $weight [expr {$right - $left}]
        dict set blockShapes $set $weight [list $firstX $contactPitch $left $bottom $right $top]
    }
}
set cascodeStripHalf [expr {[dict get $cascodeDevice width] / 2.0 - $surround}]

# Lay out the cascode row
# The V blocks run from the centre to the left, W mirrors them.
set order {}
foreach weight [lsort -integer -decreasing $weights] {
    lappend order [list V $weight]
}
foreach weight $weights {
    lappend order [list W $weight]
}
set rowWidth [expr {$blockGap * ([llength $order] - 1)}]
foreach entry $order {
    set rowWidth [expr {$rowWidth + [dict get $blockWidths {*}$entry]}]
}
set arrayLeft [expr {[columnX 0] - $pitchX / 2.0}]
set arrayRight [expr {[columnX [expr {$columns - 1}]] + $pitchX / 2.0}]
if {$rowWidth > $arrayRight - $arrayLeft} {
    error "the cascode row is wider than the array"
}

# Stack the rows
# From the bottom: cascode gate track, cascodes, channel, bottom dummy row,
# unit rows, top dummy row.
set cascodeY 0.0
set cascodeTop [expr {$cascodeY + $cascodeStripY + $cascodeStripHalf}]

# Order the channel tracks
# V nets from the middle down, W nets mirrored up, ground at both ends.
set channelNets [list $vss]
foreach weight [lsort -integer -decreasing $weights] {
    lappend channelNets [dict get $devices C V $weight source]
}
foreach weight [lsort -integer -decreasing $weights] {
    lappend channelNets [dict get $devices C V $weight drain]
}
foreach weight $weights {
    lappend channelNets [dict get $devices C W $weight drain]
}
foreach weight $weights {
    lappend channelNets [dict get $devices C W $weight source]
}
lappend channelNets $vss
set channelTracks [stack $channelNets [expr {$cascodeTop + 0.6}]]
set channelTop [expr {[lindex $channelTracks end 1] + $trackWidth / 2.0}]
set dummyRowY [expr {$channelTop + 0.5 - $unitBottom}]

# Find a row's centre
proc rowY {row} {
    global dummyRowY pitchY
    return [expr {$dummyRowY + ($row + 1) * $pitchY}]
}

# Draw the unit tiles
# Every unit drain goes up its strip to the track of its own weight.
set drainNets [dict create]
foreach set $sets {
    foreach weight $weights {
        dict set drainNets $set $weight [dict get $devices U $set $weight drain]
    }
}
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set x [columnX $column]
        set y [rowY $row]
        if {![dict exists $slots $column,$row]} {
            continue
        }
        lassign [dict get $slots $column,$row] set weight
        place $unitCell $x $y

        # Choose the drain track
        set drain [dict get $drainNets $set $weight]

        # Connect drain and source
        via1 [expr {$x + $unitDrainX}] [expr {$y + [trackOf $rowTracks $drain]}]
        via1 [expr {$x + $unitSourceX}] [expr {$y + [trackOf $rowTracks $vss]}]
    }
}
say "[dict size $slots] unit sources placed"

# Write the placement table
# layout/render.py marks each unit with its weight from this table.
set table [file rootname $output]_marks.txt
file mkdir [file dirname $table]
set file [open $table w]
puts $file "# Unit placement of edemix_slice"
puts $file "# Generated by layout/edemix_slice.tcl (make layout). Columns: column row mark x_um y_um"
dict for {slot entry} $slots {
    lassign [split $slot ,] column row
    puts $file [format "%d %d %s%s %.3f %.3f" $column $row {*}$entry [columnX $column] [rowY $row]]
}
close $file

# Draw the edge dummies
# Poly alone, the size of a unit gate, so the extraction finds no device.
set dummyBottom [expr {$unitStripY - $unitWidth / 2.0 - 0.18}]
set dummyTop [expr {$unitStripY + $unitWidth / 2.0 + 0.18}]
set dummies 0
for {set row -1} {$row <= $rows} {incr row} {
    for {set column -1} {$column <= $columns} {incr column} {
        if {[dict exists $slots $column,$row]} {
            continue
        }
        set x [columnX $column]
        set y [rowY $row]
        rect poly [expr {$x - $unitLength / 2.0}] [expr {$y + $dummyBottom}] \
            [expr {$x + $unitLength / 2.0}] [expr {$y + $dummyTop}]
        incr dummies
    }
}
say "$dummies edge dummies drawn"

# Place the guard ring
set ringLeft [expr {[columnX -1] - $pitchX / 2.0 - $ringMargin}]
set ringRight [expr {[columnX $columns] + $pitchX / 2.0 + $ringMargin}]
set ringBottom [expr {$cascodeY + $cascodeGateY - $wireWidth / 2.0 - $ringMargin}]
set ringTop [expr {[rowY $rows] + $pitchY / 2.0 + $ringMargin}]
tieRing $ringLeft $ringBottom $ringRight $ringTop psd psc psub

# Tie the substrate between the rows
# IHP's latch-up rule LU.b wants a substrate tie within 20 um of every
# n+ diffusion. A tie strip in every gap keeps all unit rows alike.
set contactSize [dict get $sg13g2::ruleset contact_size]
set metalSurround [dict get $sg13g2::ruleset metal_surround]
for {set row -1} {$row < $rows} {incr row} {
    set y [snap [expr {[rowY $row] + $pitchY / 2.0}]]
    box values [snap [expr {($ringLeft + $ringRight) / 2.0}]]um ${y}um \
        [snap [expr {($ringLeft + $ringRight) / 2.0}]]um ${y}um
    units internal
    sg13g2::draw_contact [snap [expr {$ringRight - $ringLeft}]] $contactSize $surround $metalSurround \
        $contactSize psd psc metal1 horz
    units microns
}

# Draw a set of tracks
# Ground tracks end on the ring at both sides, the others at the array.
proc drawTracks {tracks y} {
    global vss ringLeft ringRight arrayLeft arrayRight
    foreach entry $tracks {
        lassign $entry net offset
        set trackY [expr {$y + $offset}]
        if {$net eq $vss} {
            hwire metal2 [expr {$ringLeft - 0.15}] [expr {$ringRight + 0.15}] $trackY
            via1 $ringLeft $trackY
            via1 $ringRight $trackY
        } else {
            hwire metal2 $arrayLeft $arrayRight $trackY
        }
    }
}

# Draw the row tracks
# The gate track of each row ends on the bias strap at the left.
set biasX [columnX -1]
for {set row 0} {$row < $rows} {incr row} {
    set y [rowY $row]
    drawTracks $rowTracks $y
    hwire metal2 [expr {$biasX - 0.15}] $arrayRight [expr {$y + $unitGateY}]
    via2 $biasX [expr {$y + $unitGateY}]
}

# Place the cascodes
set channelStripTop [lindex $channelTracks end-1 1]
set blockX [expr {-$rowWidth / 2.0}]
foreach entry $order {
    lassign $entry set weight
    lassign [dict get $blockShapes $set $weight] firstX contactPitch left bottom right top
    set originX [expr {$blockX - $left}]
    place [dict get $cascodeCells $set $weight] $originX $cascodeY
    set device [dict get $devices C $set $weight]
    set contacts [expr {[dict get $device count] + 1}]

    # Run each contact through the channel
    # Every strip crosses every track and drops its via on its own, so V
    # and W strips carry the same load.
    for {set contact 0} {$contact < $contacts} {incr contact} {
        set x [expr {$originX + $firstX + $contact * $contactPitch}]
        if {$contact % 2 == 0} {
            set net [dict get $device drain]
        } else {
            set net [dict get $device source]
        }
        rect metal1 [expr {$x - 0.13}] [expr {$cascodeY + $cascodeStripY}] \
            [expr {$x + 0.13}] [expr {$channelStripTop + 0.145}]
        via1 $x [trackOf $channelTracks $net]
    }
    set blockX [expr {$blockX + ($right - $left) + $blockGap}]
}

# Draw the channel tracks
drawTracks $channelTracks 0.0

# Draw the cascode gate track
set cascodeBiasX [columnX $columns]
hwire metal2 [expr {-$rowWidth / 2.0}] [expr {$cascodeBiasX + 0.15}] [expr {$cascodeY + $cascodeGateY}]
via2 $cascodeBiasX [expr {$cascodeY + $cascodeGateY}]

# Draw the straps
# Each weight's source net has a metal3 strap that climbs through every
# row, and each output a strap that drops to the bottom edge. V straps sit
# left of the centre, W straps mirror them.
set edgeY [expr {$ringBottom - 1.5}]
set topRowY [rowY [expr {$rows - 1}]]
if {[llength $weights] > $columns / 2} {
    error "$columns columns hold no more than [expr {$columns / 2}] pairs of straps"
}
set offset 0
foreach weight $weights {
    set columnV [expr {$columns / 2 - 1 - $offset}]
    set columnW [expr {$columns - 1 - $columnV}]
    foreach set $sets column [list $columnV $columnW] side {-1 1} {
        set x [columnX $column]
        set source [dict get $devices C $set $weight source]
        set outputNet [dict get $devices C $set $weight drain]

        # Climb with the source net
        set startY [trackOf $channelTracks $source]
        vwire metal3 $x [expr {$startY - 0.15}] [expr {$topRowY + [trackOf $rowTracks $source] + 0.15}]
        via2 $x $startY
        for {set row 0} {$row < $rows} {incr row} {
            via2 $x [expr {[rowY $row] + [trackOf $rowTracks $source]}]
        }
        tag $source metal2 [expr {$x + 1.0}] $startY

        # Drop with the output
        set outputX [expr {$x + $side * 2.5}]
        set startY [trackOf $channelTracks $outputNet]
        vwire metal3 $outputX $edgeY [expr {$startY + 0.15}]
        via2 $outputX $startY
        tag $outputNet metal3 $outputX [expr {$edgeY + 0.15}] [lsearch $ports $outputNet]
    }
    incr offset
}

# Drop the bias straps
vwire metal3 $biasX $edgeY [expr {$topRowY + $unitGateY + 0.15}]
tag $vbn metal3 $biasX [expr {$edgeY + 0.15}] [lsearch $ports $vbn]
vwire metal3 $cascodeBiasX $edgeY [expr {$cascodeY + $cascodeGateY + 0.15}]
tag $vbc metal3 $cascodeBiasX [expr {$edgeY + 0.15}] [lsearch $ports $vbc]

# Label the ground on the lowest source track
tag $vss metal2 [expr {$ringLeft + 1.0}] [expr {[rowY 0] + [trackOf $rowTracks $vss]}] [lsearch $ports $vss]

# Write the GDS
writeLayout "slice" $output
