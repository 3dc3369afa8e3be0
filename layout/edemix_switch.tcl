# Switch block layout

# Name the files
# Magic runs this from the project root through layout/batch.tcl, after the
# kit's magicrc has loaded the sg13g2 device generators.
source layout/draw.tcl
set topCell edemix_switch
set netlist circuit/edemix_switch.spice
set output build/layout/edemix_switch.gds

# Set the row plan
set trackPitch 0.48
set gatePitch 0.8
set channelBottom 0.35
set deviceGap 0.45
set columnGap 1.2
set jumperGap 1.6
set ringMargin 1.0
set middleGap 3.6
set headDepth 0.15

# Read the switch netlist
# Each weight k has its pair XP<k> and XN<k>, the dummies XDP<k> and XDN<k>,
# and two chains: XIT<k> and XFP<k> from T<k> to GP<k>, XIC<k> and XFN<k>
# from C<k> to GN<k>, each stage a P and an N device.
set file [open $netlist r]
set ports {}
set devices [dict create]
while {[gets $file line] >= 0} {
    if {[regexp -nocase {^\.subckt\s+edemix_switch\s+(.*)$} $line -> names]} {
        set ports [regexp -all -inline {\S+} $names]
    }
    if {[regexp -nocase {^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$} \
            $line -> name drain gate source bulk model values]} {
        regexp -nocase {\mw=([0-9.]+)u} $values -> width
        regexp -nocase {\ml=([0-9.]+)u} $values -> length
        regexp -nocase {\mm=([0-9]+)} $values -> count
        dict set devices $name [dict create drain $drain gate $gate source $source bulk $bulk \
            model $model width $width length $length count $count]
    }
}
close $file
set pairs [lsort -integer [lmap name [dict keys $devices] {
    if {![regexp {^XP([0-9]+)$} $name -> k]} continue
    set k
}]]
if {[llength $ports] != 29 || [llength $pairs] != 8} {
    error "expected 29 ports and 8 pairs in $netlist, found [llength $ports] and [llength $pairs]"
}

# Check the mirrored halves
# Both devices of a pair, both dummies and both chains must match, or the
# mirror drawing below would hide a difference.
foreach k $pairs {
    foreach {one other} [list XP$k XN$k XDP$k XDN$k XFP${k}P XFN${k}P XFP${k}N XFN${k}N \
            XIT${k}P XIC${k}P XIT${k}N XIC${k}N] {
        foreach key {width length count model} {
            if {[dict get $devices $one $key] ne [dict get $devices $other $key]} {
                error "$one and $other differ in $key"
            }
        }
    }
}
set vss [dict get $devices XP0 bulk]
set vdda [dict get $devices XFP0P source]
set vddd [dict get $devices XIT0P source]
say "pairs of [lmap k $pairs {dict get $devices XP$k count}] units, ports $ports"

# Start the top cell
load edemix_switch
box values 0 0 0 0

# Generate one cell a device kind
# Gate contacts sit on top with a via to metal2, so the bottom of every
# strip is free to drop to the channel tracks. The pair's fingers keep
# their gates apart, so P and N fingers can share one diffusion.
proc generate {name fingers connect} {
    global devices
    set device [dict get $devices $name]
    return [magic::gencell_makecell sg13g2::[dict get $device model] \
        w [dict get $device width] l [dict get $device length] nf $fingers m 1 \
        topc 1 botc 0 viasrc 0 viadrn 0 viagate 100 conn_gates $connect guard 0 doports 1]
}

# Measure a generated cell
# Returns the first contact's x, the contact pitch, the gate pad's y and the
# cell's bounds, all relative to its origin.
proc measure {cell fingers} {
    if {$fingers == 1} {
        set first [labelAt $cell D]
        set second [labelAt $cell S]
    } else {
        set first [labelAt $cell D0]
        set second [labelAt $cell S1]
    }
    if {$fingers == 1} {
        set gate [labelAt $cell G]
    } elseif {[catch {labelAt $cell G0} gate]} {
        set gate [labelAt $cell G]
    }
    set pitch [expr {[lindex $second 0] - [lindex $first 0]}]
    return [dict create first [lindex $first 0] pitch $pitch strip [lindex $first 1] \
        gate [lindex $gate 1] bounds [cellBox $cell]]
}

# Generate the cells
# The pair of weight k is one device of 2 x count fingers, P N N P repeated,
# so every P finger shares a tail contact with an N finger and both devices
# of the larger pairs share a centroid.
set cells [dict create]
foreach k $pairs {
    set fingers [expr {2 * [dict get $devices XP$k count]}]
    set cell [generate XP$k $fingers 0]
    dict set cells pair$k [dict merge [measure $cell $fingers] [dict create name $cell fingers $fingers]]
    set fingers [dict get $devices XDP$k count]
    set cell [generate XDP$k $fingers 1]
    dict set cells dummy$k [dict merge [measure $cell $fingers] [dict create name $cell fingers $fingers]]
}
foreach {kind name} {lastN XFP0N lastP XFP0P firstN XIT0N firstP XIT0P} {
    set fingers [dict get $devices $name count]
    set cell [generate $name $fingers 1]
    dict set cells $kind [dict merge [measure $cell $fingers] [dict create name $cell fingers $fingers]]
}

# Find the contacts of a placed cell
# A cell placed sideways has its contacts mirrored about its origin.
proc contacts {kind x side} {
    global cells
    set cell [dict get $cells $kind]
    set list {}
    for {set j 0} {$j <= [dict get $cell fingers]} {incr j} {
        lappend list [expr {$x + $side * ([dict get $cell first] + $j * [dict get $cell pitch])}]
    }
    return $list
}

# Find the gate pads of a placed cell
proc gates {kind x side} {
    global cells
    set cell [dict get $cells $kind]
    set list {}
    for {set j 0} {$j < [dict get $cell fingers]} {incr j} {
        lappend list [expr {$x + $side * ([dict get $cell first] + ($j + 0.5) * [dict get $cell pitch])}]
    }
    return $list
}

# Find a cell's width and its depth below the gate pads
proc width {kind} {
    global cells
    lassign [dict get $cells $kind bounds] left bottom right top
    return [expr {$right - $left}]
}
proc depth {kind} {
    global cells
    lassign [dict get $cells $kind bounds] left bottom right top
    return [expr {[dict get $cells $kind gate] - $bottom}]
}

# Set the finger grid of the largest pair
set gridFingers 0
foreach k $pairs {
    set gridFingers [expr {max($gridFingers, [dict get $cells pair$k fingers])}]
    if {![info exists gridPitch]} {
        set gridPitch [dict get $cells pair$k pitch]
    }
}

# Stack the row
# From the bottom: four channel tracks, the devices hanging from one gate
# line, then two gate tracks. Channel level 0 is VSS, 1 OUTN and the chains'
# outputs, 2 the tail and the chains' supplies, 3 OUTP.
set levels [list]
for {set level 0} {$level < 4} {incr level} {
    lappend levels [expr {$channelBottom + $level * $trackPitch}]
}
set channelTop [expr {[lindex $levels end] + $trackWidth / 2.0}]
set deepest 0.0
foreach kind [dict keys $cells] {
    set deepest [expr {max($deepest, [depth $kind])}]
}
set gateLine [snap [expr {$channelTop + $deviceGap + $deepest}]]
set lowTrack [snap [expr {$gateLine + 0.62}]]
set highTrack [snap [expr {$lowTrack + $gatePitch}]]
set rowPitch [snap [expr {$highTrack + $trackWidth / 2.0 + 0.45}]]
say [format "row pitch %.2f um, gate line %.2f um" $rowPitch $gateLine]

# Order the rows
# V rows from the bottom, W rows mirrored above them, so each V weight and
# its W partner sit at the same distance from the middle tie strip.
set order {0 1 2 3 7 6 5 4}
proc rowBase {row} {
    global rowPitch middleGap
    set base [expr {$row * $rowPitch}]
    if {$row >= 4} {
        set base [expr {$base + $middleGap}]
    }
    return $base
}

# Set the columns of the right half
# From the centre: the pair, its dummy, the jumper to the gate track, the
# last stage's N and P devices, the jumper to the first stage's output, the
# first stage's N and P devices. The left half mirrors it.
set pairHalf 0.0
foreach k $pairs {
    set pairHalf [expr {max($pairHalf, [width pair$k] / 2.0)}]
}
set dummyWidth 0.0
foreach k $pairs {
    set dummyWidth [expr {max($dummyWidth, [width dummy$k])}]
}
set x [expr {$pairHalf + $columnGap}]
set dummyX [expr {$x + $dummyWidth / 2.0}]
set x [expr {$x + $dummyWidth + $jumperGap / 2.0}]
set gateJumperX $x
set x [expr {$x + $jumperGap / 2.0}]

# Place one stage's columns from x
# The N device, then the P device inside its well's tie ring. Returns the
# centres of both devices and the ring's sides.
proc stageColumns {x kind} {
    global columnGap ringMargin
    set centreN [expr {$x + [width ${kind}N] / 2.0}]
    set ringLeft [expr {$x + [width ${kind}N] + $columnGap + $ringMargin}]
    set centreP [expr {$ringLeft + $ringMargin + [width ${kind}P] / 2.0}]
    set ringRight [expr {$ringLeft + $ringMargin + [width ${kind}P] + $ringMargin}]
    return [list $centreN $centreP $ringLeft $ringRight]
}
lassign [stageColumns $x last] lastNX lastPX lastRingLeft lastRingRight
set x [expr {$lastRingRight + $ringMargin + $jumperGap / 2.0}]
set middleJumperX $x
set x [expr {$x + $jumperGap / 2.0}]
lassign [stageColumns $x first] firstNX firstPX firstRingLeft firstRingRight
set outerRight [expr {$firstRingRight + $ringMargin + 1.0}]
set outerLeft [expr {-$outerRight}]
set outerBottom -1.6
set outerTop [expr {[rowBase 7] + $rowPitch + 1.6}]
say [format "right half: pair to %.2f, dummy at %.2f, last stage at %.2f and %.2f, first stage at %.2f and %.2f um" \
    $pairHalf $dummyX $lastNX $lastPX $firstNX $firstPX]
set edgeRight [expr {$outerRight + 1.2}]
set edgeLeft [expr {-$edgeRight}]
set edgeBottom [expr {$outerBottom - 1.2}]
set edgeTop [expr {$outerTop + 1.2}]

# Set the vertical straps
# OUTP and OUTN run through every row left and right of the centre. Each
# tail strap leaves its row towards the nearer edge, V tails down and W
# tails up, at the same place for a weight and its partner.
set outputStrap [expr {$pairHalf - 1.0}]
set tailStraps {-4.0 -2.0 2.0 4.0}

# Drop a strip to a channel track
# The strip runs from the contact's diffusion down to the track, where a
# via joins it.
proc drop {x stripY level} {
    rect metal1 [expr {$x - 0.13}] [expr {$level - 0.15}] [expr {$x + 0.13}] $stripY
    via1 $x $level
}

# Draw a gate of poly alone with its contact head
# The shapes repeat the pair generator's finger of 0.3 um around its gate
# pad, from the poly's foot 1.4 um below the pad to 0.15 um above it.
proc head {x y} {
    global headDepth
    rect poly [expr {$x - 0.15}] [expr {$y - $headDepth}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect polycont [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    rect metal1 [expr {$x - 0.215}] [expr {$y - 0.105}] [expr {$x + 0.215}] [expr {$y + 0.105}]
    via1 $x $y
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
}

# Raise a gate stub to its gate track
# A stub ends at its own track, so only the stubs to the high track cross
# the low one, once each.
proc raise {x padY level} {
    vwire metal2 $x $padY [expr {$level + 0.15}]
    via2 $x $level
}

# Stack a via from a metal2 track up to a metal4 strap
# The metal3 between them is a square pad that meets the minimum area.
proc stackUp {x y} {
    via2 $x $y
    via3 $x $y
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Draw one row
proc drawRow {row k} {
    global cells devices levels gateLine lowTrack highTrack pairHalf dummyX gateJumperX \
        lastNX lastPX middleJumperX firstNX firstPX lastRingLeft lastRingRight \
        firstRingLeft firstRingRight outerLeft outerRight edgeLeft edgeRight \
        outputStrap tailStraps ports vss vdda vddd gridFingers gridPitch
    set base [rowBase $row]
    lassign [lmap level $levels {expr {$base + $level}}] vssY outnY tailY outpY
    set chainY $outnY
    set supplyY $tailY
    set low [expr {$base + $lowTrack}]
    set high [expr {$base + $highTrack}]
    set gate [expr {$base + $gateLine}]

    # Place the pair
    # The pair's fingers take their places on the grid of the largest pair,
    # P N N P repeated from its left end, so a smaller pair sits near the
    # centre with the same pattern. Every strip of the pair reaches the
    # lowest output track, so OUTP, OUTN and the tail carry the same strip
    # metal.
    set pair [dict get $cells pair$k]
    set count [dict get $devices XP$k count]
    set start [expr {4 * round(($gridFingers / 2 - $count) / 4.0)}]
    set centre [expr {($start + $count - $gridFingers / 2) * $gridPitch}]
    set origin [expr {$gate - [dict get $pair gate]}]
    place [dict get $pair name] $centre $origin
    set strip [expr {$origin + [dict get $pair strip]}]
    set j 0
    foreach x [contacts pair$k $centre 1] {
        rect metal1 [expr {$x - 0.13}] [expr {$outnY - 0.15}] [expr {$x + 0.13}] $strip
        if {$j % 2 == 1} {
            drop $x $strip $tailY
        } elseif {$j % 4 == 0} {
            drop $x $strip $outpY
        } else {
            drop $x $strip $outnY
        }
        incr j
    }

    # Raise a stub at every finger of the grid
    # Where the pair has no finger, a gate of poly alone with the generator's
    # contact head stands in, so every weight's gate tracks carry the same
    # heads and stubs. The places next to the pair's ends keep only the
    # metal, since their poly would come too close to the pair's diffusion.
    for {set j 0} {$j < $gridFingers} {incr j} {
        set x [expr {($j + 0.5 - $gridFingers / 2) * $gridPitch}]
        if {$j < $start - 1 || $j > $start + 2 * $count} {
            head $x $gate
        } elseif {$j == $start - 1 || $j == $start + 2 * $count} {
            rect metal2 [expr {$x - 0.1}] [expr {$gate - 0.145}] [expr {$x + 0.1}] [expr {$gate + 0.145}]
        }
        if {$j % 4 == 0 || $j % 4 == 3} {
            raise $x $gate $low
        } else {
            raise $x $gate $high
        }
    }

    # Draw the pair's tracks
    # Every weight's tracks span the widest pair, so all eight weights carry
    # the same output, tail and gate wire.
    foreach y [list $outnY $tailY $outpY] {
        hwire metal2 [expr {-$pairHalf}] $pairHalf $y
    }

    # Join the outputs to their straps
    foreach x [list [expr {-$outputStrap}] $outputStrap] y [list $outpY $outnY] {
        stackUp $x $y
    }

    # Drop the tail to its strap
    set index [expr {$k % 4}]
    set tailX [lindex $tailStraps $index]
    stackUp $tailX $tailY

    # Draw both halves
    # side 1 is the T chain to GP on the right, side -1 the C chain to GN on
    # the left. The gate and input tracks swap between the two gate tracks.
    foreach side {1 -1} {
        if {$side == 1} {
            set input T$k
            set middle TB$k
            set output GP$k
            set dummy XDP$k
            set outputTrack $low
            set middleTrack $high
            set inputTrack $low
        } else {
            set input C$k
            set middle CB$k
            set output GN$k
            set dummy XDN$k
            set outputTrack $high
            set middleTrack $low
            set inputTrack $high
        }
        set mirrored [expr {$side < 0}]

        # Place the dummy
        set cell [dict get $cells dummy$k]
        set x [expr {$side * $dummyX}]
        set origin [expr {$gate - [dict get $cell gate]}]
        place [dict get $cell name] $x $origin $mirrored
        set strip [expr {$origin + [dict get $cell strip]}]
        foreach contact [contacts dummy$k $x $side] {
            drop $contact $strip $vssY
        }
        foreach pad [gates dummy$k $x $side] {
            raise $pad $gate $outputTrack
        }

        # Place the chain
        # Contacts alternate drain and source from the cell's first contact.
        foreach {kind centre drainNet drainY sourceNet sourceY gateNet gateTrack} [list \
                lastN [expr {$side * $lastNX}] $output $chainY $vss $vssY $middle $middleTrack \
                lastP [expr {$side * $lastPX}] $output $chainY $vdda $supplyY $middle $middleTrack \
                firstN [expr {$side * $firstNX}] $middle $chainY $vss $vssY $input $inputTrack \
                firstP [expr {$side * $firstPX}] $middle $chainY $vddd $supplyY $input $inputTrack] {
            set cell [dict get $cells $kind]
            set origin [expr {$gate - [dict get $cell gate]}]
            place [dict get $cell name] $centre $origin $mirrored
            set strip [expr {$origin + [dict get $cell strip]}]
            set j 0
            foreach contact [contacts $kind $centre $side] {
                if {$j % 2 == 0} {
                    drop $contact $strip $drainY
                } else {
                    drop $contact $strip $sourceY
                }
                incr j
            }
            foreach pad [gates $kind $centre $side] {
                raise $pad $gate $gateTrack
            }
        }

        # Draw the chain's channel tracks
        set ends [list [expr {$side * $gateJumperX}] [expr {$side * ($lastRingRight + 0.3)}]]
        hwire metal2 [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends] $chainY
        set ends [list [expr {$side * $middleJumperX}] [expr {$side * ($firstRingRight + 0.3)}]]
        hwire metal2 [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends] $chainY
        foreach {left right} [list $lastRingLeft $lastRingRight $firstRingLeft $firstRingRight] {
            set ends [list [expr {$side * $left}] [expr {$side * $right}]]
            hwire metal2 [expr {[tcl::mathfunc::min {*}$ends] - 0.15}] \
                [expr {[tcl::mathfunc::max {*}$ends] + 0.15}] $supplyY
            via1 [lindex $ends 0] $supplyY
            via1 [lindex $ends 1] $supplyY
        }

        # Lift the stage outputs to their gate tracks
        set jumper [expr {$side * $gateJumperX}]
        via2 $jumper $chainY
        vwire metal3 $jumper [expr {$chainY - 0.15}] [expr {$outputTrack + 0.15}]
        set jumper [expr {$side * $middleJumperX}]
        via2 $jumper $chainY
        vwire metal3 $jumper [expr {$chainY - 0.15}] [expr {$middleTrack + 0.15}]

        # Draw the gate tracks
        # The output track runs from its jumper across the dummy and the
        # whole pair width, the others only along their stage.
        set ends [list [expr {$side * ($gateJumperX + 0.15)}] [expr {-$side * $pairHalf}]]
        hwire metal3 [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends] $outputTrack
        set ends [list [expr {$side * ($lastNX - [width lastN] / 2.0)}] [expr {$side * ($middleJumperX + 0.15)}]]
        hwire metal3 [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends] $middleTrack
        set ends [list [expr {$side * ($firstNX - [width firstN] / 2.0)}] [expr {$side * $edgeRight}]]
        hwire metal3 [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends] $inputTrack

        # Name the inner nets and the input port
        tag $output metal3 [expr {$side * ($gateJumperX - 0.5)}] $outputTrack
        tag $middle metal3 [expr {$side * ($middleJumperX - 0.5)}] $middleTrack
        tag $input metal3 [expr {$side * ($edgeRight - 0.2)}] $inputTrack [lsearch $ports $input]
    }

    # Draw the ground tracks
    # Each half's track ends on the outer ring and stops short of the pair,
    # so no ground runs beside OUTN alone.
    hwire metal2 [expr {$outerLeft - 0.15}] [expr {-$pairHalf - 0.6}] $vssY
    hwire metal2 [expr {$pairHalf + 0.6}] [expr {$outerRight + 0.15}] $vssY
    via1 $outerLeft $vssY
    via1 $outerRight $vssY
}

# Draw the rows
foreach row {0 1 2 3 4 5 6 7} k $order {
    drawRow $row $k
}
say "8 rows drawn"

# Draw the straps
# The output straps leave at the bottom edge, each tail at its own edge.
set bottomEnd [expr {$edgeBottom + 0.3}]
set topEnd [expr {$edgeTop - 0.3}]
foreach x [list [expr {-$outputStrap}] $outputStrap] net {OUTP OUTN} {
    set topY [expr {[rowBase 7] + [lindex $levels 3] + 0.15}]
    vwire metal4 $x [expr {$bottomEnd - 0.1}] $topY
    tag $net metal4 $x $bottomEnd [lsearch $ports $net]
}
foreach row {0 1 2 3 4 5 6 7} k $order {
    set x [lindex $tailStraps [expr {$k % 4}]]
    set y [expr {[rowBase $row] + [lindex $levels 2]}]
    set net [dict get $devices XP$k source]
    if {$row < 4} {
        vwire metal4 $x [expr {$bottomEnd - 0.1}] [expr {$y + 0.15}]
        tag $net metal4 $x $bottomEnd [lsearch $ports $net]
    } else {
        vwire metal4 $x [expr {$y - 0.15}] [expr {$topEnd + 0.1}]
        tag $net metal4 $x $topEnd [lsearch $ports $net]
    }
}

# Place the outer guard ring
# The kit's ring fills its inside with substrate, so the wells come after it.
tieRing $outerLeft $outerBottom $outerRight $outerTop psd psc psub

# Draw the wells and their ties
# Each P column sits in its own n-well with an n+ tie ring on its supply.
set wellTop [expr {[rowBase 7] + $rowPitch}]
foreach {left right} [list $lastRingLeft $lastRingRight $firstRingLeft $firstRingRight] {
    foreach side {1 -1} {
        set ends [lsort -real [list [expr {$side * $left}] [expr {$side * $right}]]]
        rect nwell [expr {[lindex $ends 0] - 0.6}] -0.6 [expr {[lindex $ends 1] + 0.6}] [expr {$wellTop + 0.6}]
        tieRing [lindex $ends 0] 0.0 [lindex $ends 1] $wellTop nsd nsc nwell
    }
}

# Tie the substrate in the middle
# IHP's latch-up rule LU.b wants a substrate tie within 20 um of every n+
# diffusion. The strip stops short of each n-well.
set middleY [expr {[rowBase 4] - $middleGap / 2.0}]
set contactSize [dict get $sg13g2::ruleset contact_size]
set surround [dict get $sg13g2::ruleset diff_surround]
set metalSurround [dict get $sg13g2::ruleset metal_surround]
set breaks [list $outerLeft]
foreach {left right} [list $firstRingRight $firstRingLeft $lastRingRight $lastRingLeft] {
    lappend breaks [expr {-$left - 1.6}] [expr {-$right + 1.6}]
}
foreach {left right} [list $lastRingLeft $lastRingRight $firstRingLeft $firstRingRight] {
    lappend breaks [expr {$left - 1.6}] [expr {$right + 1.6}]
}
lappend breaks $outerRight
foreach {left right} $breaks {
    box values [snap [expr {($left + $right) / 2.0}]]um [snap $middleY]um \
        [snap [expr {($left + $right) / 2.0}]]um [snap $middleY]um
    units internal
    sg13g2::draw_contact [snap [expr {$right - $left}]] $contactSize $surround $metalSurround \
        $contactSize psd psc metal1 horz
    units microns
    via1 [expr {($left + $right) / 2.0}] $middleY
}
hwire metal2 [expr {$outerLeft - 0.15}] [expr {$outerRight + 0.15}] $middleY
via1 $outerLeft $middleY
via1 $outerRight $middleY

# Join the supplies across the block
# VDDA and VDDD tracks cross the middle gap and land on every ring of
# their supply.
foreach net [list $vdda $vddd] y [list [expr {$middleY - 1.0}] [expr {$middleY + 1.0}]] \
        rings [list [list $lastRingLeft $lastRingRight] [list $firstRingLeft $firstRingRight]] {
    lassign $rings left right
    hwire metal2 [expr {-$right - 0.15}] [expr {$right + 0.15}] $y
    foreach x [list $left $right [expr {-$left}] [expr {-$right}]] {
        via1 $x $y
    }
    tag $net metal2 [expr {$right - 0.5}] $y [lsearch $ports $net]
}
tag $vss metal2 [expr {$outerLeft + 1.0}] $middleY [lsearch $ports $vss]

# Write the mark table
# layout/render.py names each pair from this table.
set table [file rootname $output]_marks.txt
set file [open $table w]
puts $file "# Pair rows of edemix_switch"
puts $file "# Generated by layout/edemix_switch.tcl (make layout-switch). Columns: row mark x_um y_um"
foreach row {0 1 2 3 4 5 6 7} k $order {
    set name [expr {$k < 4 ? "V$k" : "W[expr {$k - 4}]"}]
    puts $file [format "%d %s %.3f %.3f" $row $name [expr {$edgeLeft - 5.0}] [expr {[rowBase $row] + $gateLine}]]
}
close $file

# Write the GDS
writeLayout "switch block" $output
