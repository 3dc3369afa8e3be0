#!/usr/bin/env tclsh
# Mixer output spectrum

package require Tcl 8.6
package require math::fourier

namespace eval spectrum {
    variable pi [expr {acos(-1.0)}]
    variable windowStart 0.5e-6
    variable windowEnd 8.5e-6
    variable intervals 16384
    variable bandTop 20e6
    variable toneLimit 5e6
    variable divisions 10
    variable phases 5
    variable presentFloor 90.0
    variable orderLimit 60
    variable gridSteps 16
    variable gridBins 24
    variable settings {}
    variable cosTable {}
    variable sinTable {}
    variable levelTable {}
}

# Command line
proc spectrum::usage {} {
    return "usage: tclsh spectrum.tcl -raw FILE -f1 HZ -f2 HZ\
        \[-mode difference|sum\] \[-fullscale AMPS\] \[-signal NAME\]\
        \[-t1 S\] \[-t2 S\] \[-bins\] \[-png FILE\]"
}

proc spectrum::parseArguments {arguments} {
    set options [dict create raw {} f1 {} f2 {} mode difference fullscale 1e-3 \
        signal idiff t1 0.0 t2 0.0 bins 0 png {}]
    set numeric {f1 f2 fullscale t1 t2}

    # Walk the options
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments flag]
        set name [string range $flag 1 end]
        if {[string index $flag 0] ne "-" || ![dict exists $options $name]} {
            error "unknown argument '$flag'\n[usage]"
        }
        if {$name eq "bins"} {
            dict set options bins 1
            continue
        }
        if {[llength $arguments] == 0} {
            error "option $flag needs a value\n[usage]"
        }
        set arguments [lassign $arguments value]
        if {$name in $numeric && ![string is double -strict $value]} {
            error "option $flag takes a number, not '$value'"
        }
        dict set options $name $value
    }

    # Check what was given
    foreach name {raw f1 f2} {
        if {[dict get $options $name] eq ""} {
            error "option -$name is required\n[usage]"
        }
    }
    if {[dict get $options mode] ni {difference sum}} {
        error "option -mode takes difference or sum, not '[dict get $options mode]'"
    }
    if {[dict get $options fullscale] <= 0.0} {
        error "option -fullscale must be positive"
    }
    return $options
}

# Frequency plan
proc spectrum::checkFrequencies {f1 f2} {
    variable toneLimit
    variable windowStart
    variable windowEnd
    set window [expr {$windowEnd - $windowStart}]

    # Reject tones that the window cannot hold
    foreach name {F1 F2} value [list $f1 $f2] {
        if {$value <= 0.0} {
            error "$name of $value Hz is not a positive frequency"
        }
        if {$value > $toneLimit * (1.0 + 1e-12)} {
            error "$name of $value Hz is above the 5 MHz limit"
        }
    }
    if {abs($f1 - $f2) < 1e-9 * $f1} {
        error "F1 equals F2, so the difference tone sits at DC"
    }

    # Require whole cycles of both tones in the window
    foreach name {F1 F2} value [list $f1 $f2] {
        set cycles [expr {$value * $window}]
        if {abs($cycles - round($cycles)) > 1e-6} {
            set common [commonPeriod $f1 $f2]
            error "the 0.5 to 8.5 us window is not a whole number of common\
                periods of F1 and F2 ($name makes [format %.4f $cycles] cycles,\
                common period $common)"
        }
    }
}

# Describe the common period for a message
proc spectrum::commonPeriod {f1 f2} {
    set a [expr {round($f1)}]
    set b [expr {round($f2)}]
    if {$a != $f1 || $b != $f2} {
        return "not a whole number of seconds in Hz steps"
    }
    while {$b != 0} {
        set r [expr {$a % $b}]
        set a $b
        set b $r
    }
    return "[format %.6g [expr {1e6 / $a}]] us"
}

# Raw file header
proc spectrum::readHeader {channel} {
    set header [dict create flags real]
    set count 0
    while {1} {
        if {[gets $channel line] < 0} {
            error "the raw file ends inside its header"
        }
        incr count
        if {[string trim $line] eq ""} continue
        if {![regexp {^([A-Za-z][A-Za-z. ]*):\s*(.*)$} $line -> key value]} {
            error "unparsed raw header line $count: '$line'"
        }
        switch -- $key {
            "Title" - "Date" - "Plotname" - "Command" - "Option" - "Dimensions" {
                dict set header $key $value
            }
            "Flags" {
                dict set header flags [string tolower [string trim $value]]
            }
            "No. Variables" - "No. Points" {
                set value [string trim $value]
                if {![string is integer -strict $value] || $value < 1} {
                    error "raw header line $count has '$key' of '$value'"
                }
                dict set header $key $value
            }
            "Variables" {
                if {![dict exists $header "No. Variables"]} {
                    error "the raw header lists variables before their number"
                }
                set names {}
                for {set i 0} {$i < [dict get $header "No. Variables"]} {incr i} {
                    if {[gets $channel line] < 0} {
                        error "the raw file ends inside its variable list"
                    }
                    incr count
                    if {![regexp {^\s*(\d+)\s+(\S+)\s+(\S+)} $line -> index name kind]
                            || $index != $i} {
                        error "unparsed raw variable line $count: '$line'"
                    }
                    lappend names $name
                    if {$i == 0} { dict set header firstKind $kind }
                }
                dict set header names $names
            }
            "Binary" - "Values" {
                dict set header format $key
                break
            }
            default {
                error "unknown raw header line $count: '$line'"
            }
        }
    }

    # Check the header is whole
    foreach key {"No. Variables" "No. Points" names} {
        if {![dict exists $header $key]} {
            error "the raw header has no '[string map {names Variables} $key]' entry"
        }
    }
    if {[lindex [split [dict get $header flags]] 0] ne "real"} {
        error "the raw file holds '[dict get $header flags]' data, only real is read"
    }
    set first [string tolower [lindex [dict get $header names] 0]]
    if {$first ne "time" && [dict get $header firstKind] ne "time"} {
        error "the first raw variable is '$first', not time"
    }
    return $header
}

# Raw file data
proc spectrum::readRaw {path signal} {
    if {![file readable $path]} {
        error "cannot read raw file '$path'"
    }
    set channel [open $path rb]
    try {
        set header [readHeader $channel]
        set names [dict get $header names]
        set width [llength $names]
        set points [dict get $header "No. Points"]

        # Find the signal column
        set column [lsearch -exact -nocase $names $signal]
        if {$column < 1} {
            error "raw file has no vector '$signal' (it has [join $names {, }])"
        }

        # Read binary doubles or ASCII values
        if {[dict get $header format] eq "Binary"} {
            set size [expr {8 * $width * $points}]
            set data [read $channel $size]
            if {[string length $data] < $size} {
                set held [expr {[string length $data] / (8 * $width)}]
                error "raw file is truncated: the header says $points points,\
                    the file holds $held"
            }
            binary scan $data q* values
        } else {
            set values [readValues $channel $width $points]
        }
    } finally {
        close $channel
    }

    # Split time and signal
    set times {}
    set samples {}
    for {set i 0} {$i < $points} {incr i} {
        set base [expr {$i * $width}]
        lappend times [lindex $values $base]
        lappend samples [lindex $values [expr {$base + $column}]]
    }
    return [list $times $samples]
}

# ASCII value block
proc spectrum::readValues {channel width points} {
    set tokens [regexp -all -inline {\S+} [read $channel]]
    set values {}
    set position 0
    for {set i 0} {$i < $points} {incr i} {
        if {$position + $width + 1 > [llength $tokens]} {
            error "raw file is truncated: the header says $points points,\
                the file holds $i"
        }
        set index [lindex $tokens $position]
        if {![string is integer -strict $index] || $index != $i} {
            error "unparsed raw value block at point $i: '$index'"
        }
        foreach value [lrange $tokens $position+1 $position+$width] {
            if {![string is double -strict $value]} {
                error "unparsed raw value '$value' at point $i"
            }
            lappend values $value
        }
        incr position [expr {$width + 1}]
    }
    return $values
}

# Record checks
proc spectrum::checkRecord {times} {
    variable windowStart
    variable windowEnd
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$last < $windowEnd * (1.0 - 1e-9)} {
        error "raw file is truncated: it ends at [format %.4g [expr {$last * 1e6}]] us,\
            before 8.5 us"
    }
    if {$first > $windowStart} {
        error "raw file starts at [format %.4g [expr {$first * 1e6}]] us, after 0.5 us"
    }
    set previous $first
    foreach t $times {
        if {![string is double -strict $t] || $t < $previous} {
            error "raw file time is not monotonic near $previous s"
        }
        set previous $t
    }
}

# Interval averages of the piecewise-linear record
proc spectrum::averageRecord {times samples} {
    variable windowStart
    variable windowEnd
    variable intervals
    set step [expr {($windowEnd - $windowStart) / $intervals}]
    set averages {}
    set boundary 0
    set edge $windowStart
    set integral 0.0
    set previousIntegral {}
    set ta [lindex $times 0]
    set va [lindex $samples 0]

    # Integrate segment by segment and cut at each boundary
    foreach tb [lrange $times 1 end] vb [lrange $samples 1 end] {
        set length [expr {$tb - $ta}]
        if {$length > 0.0} {
            while {$edge <= $tb} {
                set offset [expr {$edge - $ta}]
                set value [expr {$va + ($vb - $va) * $offset / $length}]
                set here [expr {$integral + 0.5 * $offset * ($va + $value)}]
                if {$previousIntegral ne ""} {
                    lappend averages [expr {($here - $previousIntegral) / $step}]
                }
                set previousIntegral $here
                incr boundary
                if {$boundary > $intervals} break
                set edge [expr {$windowStart + $boundary * $step}]
            }
            if {$boundary > $intervals} break
            set integral [expr {$integral + 0.5 * $length * ($va + $vb)}]
        }
        set ta $tb
        set va $vb
    }

    # Accept a last boundary that rounding put past the end
    if {$boundary == $intervals && abs($edge - $ta) < 1e-6 * $step} {
        lappend averages [expr {($integral - $previousIntegral) / $step}]
        incr boundary
    }
    if {[llength $averages] != $intervals} {
        error "the record does not cover the 0.5 to 8.5 us window"
    }
    return $averages
}

# Measured bins from DC to the band top
proc spectrum::measuredBins {averages count} {
    set transform [math::fourier::dft $averages]
    return [lrange $transform 0 $count-1]
}

# Ideal level of each pair of counter states
proc spectrum::buildLevels {mode} {
    variable pi
    variable divisions
    variable phases
    variable levelTable
    set levels {}
    for {set i 0} {$i < $divisions} {incr i} {
        lappend levels [expr {cos(2.0 * $pi * $i / $divisions + $pi / $divisions)}]
    }
    set top [expr {$phases * [lindex $levels 0] ** 2}]
    set sign [expr {$mode eq "sum" ? -1 : 1}]

    # Sum the five slice products, full scale at 1
    set levelTable {}
    for {set a 0} {$a < $divisions} {incr a} {
        for {set b 0} {$b < $divisions} {incr b} {
            set sum 0.0
            for {set n 0} {$n < $phases} {incr n} {
                set la [lindex $levels [expr {($a + 2 * $n) % $divisions}]]
                set lb [lindex $levels [expr {($b + $sign * 2 * $n) % $divisions}]]
                set sum [expr {$sum + $la * $lb}]
            }
            lappend levelTable [expr {$sum / $top}]
        }
    }
}

# Twiddle tables of the transform length
proc spectrum::buildTables {} {
    variable pi
    variable intervals
    variable cosTable
    variable sinTable
    set cosTable {}
    set sinTable {}
    for {set i 0} {$i < $intervals} {incr i} {
        set angle [expr {2.0 * $pi * $i / $intervals}]
        lappend cosTable [expr {cos($angle)}]
        lappend sinTable [expr {sin($angle)}]
    }
}

# Steps of the ideal waveform inside the window
proc spectrum::idealSteps {firstA firstB} {
    variable settings
    variable divisions
    variable levelTable
    variable windowStart
    variable windowEnd
    variable intervals
    set periodA [expr {1.0 / ($divisions * [dict get $settings f1])}]
    set periodB [expr {1.0 / ($divisions * [dict get $settings f2])}]
    set step [expr {($windowEnd - $windowStart) / $intervals}]

    # Count the edges before the window
    set countA [expr {$windowStart < $firstA ? 0
        : int(floor(($windowStart - $firstA) / $periodA)) + 1}]
    set countB [expr {$windowStart < $firstB ? 0
        : int(floor(($windowStart - $firstB) / $periodB)) + 1}]
    set stateA [expr {$countA % $divisions}]
    set stateB [expr {$countB % $divisions}]
    set level [lindex $levelTable [expr {$stateA * $divisions + $stateB}]]
    set initial $level

    # Merge the two edge trains
    set edgeA [expr {$firstA + $countA * $periodA}]
    set edgeB [expr {$firstB + $countB * $periodB}]
    set stepsA {}
    set stepsB {}
    while {1} {
        if {$edgeA <= $edgeB} {
            set time $edgeA
            set clock A
        } else {
            set time $edgeB
            set clock B
        }
        if {$time >= $windowEnd} break
        if {$clock eq "A"} {
            incr countA
            set stateA [expr {$countA % $divisions}]
            set edgeA [expr {$firstA + $countA * $periodA}]
        } else {
            incr countB
            set stateB [expr {$countB % $divisions}]
            set edgeB [expr {$firstB + $countB * $periodB}]
        }
        set next [lindex $levelTable [expr {$stateA * $divisions + $stateB}]]
        set change [expr {$next - $level}]
        set level $next
        if {$change == 0.0} continue

        # Place the step inside its interval
        set position [expr {($time - $windowStart) / $step}]
        set index [expr {int(floor($position))}]
        set fraction [expr {$position - $index}]
        if {$index < 0} {
            set index 0
            set fraction 0.0
        }
        if {$clock eq "A"} {
            lappend stepsA $index $change $fraction
        } else {
            lappend stepsB $index $change $fraction
        }
    }
    return [list $initial $stepsA $stepsB]
}

# Ideal bins and their delay slopes, exact for the averaged record
#
# Each step of the ideal adds its height to every later interval and a
# fraction of it to its own, so bin k of the averaged record has a closed
# form in the step positions. This equals averaging the ideal and taking
# the FFT, without the 2^14-point transform at every trial delay.
proc spectrum::idealBins {firstA firstB bins} {
    variable pi
    variable intervals
    variable cosTable
    variable sinTable
    variable windowStart
    variable windowEnd
    lassign [idealSteps $firstA $firstB] initial stepsA stepsB
    set mask [expr {$intervals - 1}]
    set scale [expr {-1e-9 * $intervals / ($windowEnd - $windowStart)}]

    # Total height of the steps of each clock
    set totalA 0.0
    foreach {index change fraction} $stepsA { set totalA [expr {$totalA + $change}] }
    set total $totalA
    foreach {index change fraction} $stepsB { set total [expr {$total + $change}] }

    set ideal {}
    set slopeA {}
    set slopeB {}
    foreach k $bins {
        # Sum the step phasors of each clock
        set ar 0.0
        set ai 0.0
        set br 0.0
        set bi 0.0
        set fr 0.0
        set fi 0.0
        set dc 0.0
        foreach {index change fraction} $stepsA {
            set i [expr {($k * $index) & $mask}]
            set c [lindex $cosTable $i]
            set s [lindex $sinTable $i]
            set ar [expr {$ar + $change * $c}]
            set ai [expr {$ai - $change * $s}]
            set fr [expr {$fr + $change * $fraction * $c}]
            set fi [expr {$fi - $change * $fraction * $s}]
            set dc [expr {$dc + $change * ($intervals - $index - $fraction)}]
        }
        foreach {index change fraction} $stepsB {
            set i [expr {($k * $index) & $mask}]
            set c [lindex $cosTable $i]
            set s [lindex $sinTable $i]
            set br [expr {$br + $change * $c}]
            set bi [expr {$bi - $change * $s}]
            set fr [expr {$fr + $change * $fraction * $c}]
            set fi [expr {$fi - $change * $fraction * $s}]
            set dc [expr {$dc + $change * ($intervals - $index - $fraction)}]
        }

        # Apply the geometric sum of the later intervals
        if {$k == 0} {
            lappend ideal [list [expr {$initial * $intervals + $dc}] 0.0]
            lappend slopeA [list [expr {$scale * $totalA}] 0.0]
            lappend slopeB [list [expr {$scale * ($total - $totalA)}] 0.0]
            continue
        }
        set c [lindex $cosTable $k]
        set s [lindex $sinTable $k]
        set denominator [expr {(1.0 - $c) ** 2 + $s * $s}]
        set qr [expr {(1.0 - $c) / $denominator}]
        set qi [expr {-$s / $denominator}]
        set ur [expr {$ar + $br - $total}]
        set ui [expr {$ai + $bi}]
        lappend ideal [list [expr {$qr * $ur - $qi * $ui - $fr}] \
            [expr {$qr * $ui + $qi * $ur - $fi}]]
        lappend slopeA [list [expr {$scale * $ar}] [expr {$scale * $ai}]]
        lappend slopeB [list [expr {$scale * $br}] [expr {$scale * $bi}]]
    }
    return [list $ideal $slopeA $slopeB]
}

# Best complex gain for fixed delays
proc spectrum::bestGain {measured ideal} {
    set nr 0.0
    set ni 0.0
    set power 0.0
    foreach x [lrange $measured 1 end] y [lrange $ideal 1 end] {
        lassign $x xr xi
        lassign $y yr yi
        set nr [expr {$nr + $yr * $xr + $yi * $xi}]
        set ni [expr {$ni + $yr * $xi - $yi * $xr}]
        set power [expr {$power + $yr * $yr + $yi * $yi}]
    }
    if {$power == 0.0} { return {0.0 0.0} }
    return [list [expr {$nr / $power}] [expr {$ni / $power}]]
}

# Residual power for fixed delays, gain fitted
proc spectrum::residualPower {measured ideal} {
    lassign [bestGain $measured $ideal] gr gi
    set sum 0.0
    foreach x [lrange $measured 1 end] y [lrange $ideal 1 end] {
        lassign $x xr xi
        lassign $y yr yi
        set rr [expr {$xr - $gr * $yr + $gi * $yi}]
        set ri [expr {$xi - $gr * $yi - $gi * $yr}]
        set sum [expr {$sum + $rr * $rr + $ri * $ri}]
    }
    return $sum
}

# Solve a small dense system
proc spectrum::solve {matrix vector} {
    set n [llength $vector]
    for {set col 0} {$col < $n} {incr col} {
        set pivot $col
        for {set row [expr {$col + 1}]} {$row < $n} {incr row} {
            if {abs([lindex $matrix $row $col]) > abs([lindex $matrix $pivot $col])} {
                set pivot $row
            }
        }
        if {[lindex $matrix $pivot $col] == 0.0} { return {} }
        if {$pivot != $col} {
            set swap [lindex $matrix $col]
            lset matrix $col [lindex $matrix $pivot]
            lset matrix $pivot $swap
            set swap [lindex $vector $col]
            lset vector $col [lindex $vector $pivot]
            lset vector $pivot $swap
        }
        for {set row [expr {$col + 1}]} {$row < $n} {incr row} {
            set factor [expr {[lindex $matrix $row $col] / [lindex $matrix $col $col]}]
            for {set k $col} {$k < $n} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k]
                    - $factor * [lindex $matrix $col $k]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $col]}]
        }
    }
    set result [lrepeat $n 0.0]
    for {set row [expr {$n - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set k [expr {$row + 1}]} {$k < $n} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $result $k]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# Levenberg-Marquardt refinement of gain and both delays
proc spectrum::refine {measured bins delayA delayB} {
    variable settings
    variable divisions
    set t1 [dict get $settings t1]
    set t2 [dict get $settings t2]
    set periodA [expr {1.0 / ($divisions * [dict get $settings f1])}]
    set periodB [expr {1.0 / ($divisions * [dict get $settings f2])}]
    lassign [idealBins [expr {$t1 + $delayA}] [expr {$t2 + $delayB}] $bins] ideal slopeA slopeB
    set cost [residualPower $measured $ideal]
    set damping 1e-3

    for {set iteration 0} {$iteration < 40} {incr iteration} {
        lassign [bestGain $measured $ideal] gr gi

        # Build the normal equations in gain and delay (ns)
        set matrix [lrepeat 4 [lrepeat 4 0.0]]
        set vector [lrepeat 4 0.0]
        foreach x [lrange $measured 1 end] y [lrange $ideal 1 end] \
                da [lrange $slopeA 1 end] db [lrange $slopeB 1 end] {
            lassign $x xr xi
            lassign $y yr yi
            lassign $da ar ai
            lassign $db br bi
            set rr [expr {$xr - $gr * $yr + $gi * $yi}]
            set ri [expr {$xi - $gr * $yi - $gi * $yr}]
            set columns [list \
                [list $yr $yi] \
                [list [expr {-$yi}] $yr] \
                [list [expr {$gr * $ar - $gi * $ai}] [expr {$gr * $ai + $gi * $ar}]] \
                [list [expr {$gr * $br - $gi * $bi}] [expr {$gr * $bi + $gi * $br}]]]
            for {set p 0} {$p < 4} {incr p} {
                lassign [lindex $columns $p] pr pi
                lset vector $p [expr {[lindex $vector $p] + $pr * $rr + $pi * $ri}]
                for {set q $p} {$q < 4} {incr q} {
                    lassign [lindex $columns $q] qr qi
                    lset matrix $p $q [expr {[lindex $matrix $p $q] + $pr * $qr + $pi * $qi}]
                }
            }
        }
        for {set p 0} {$p < 4} {incr p} {
            for {set q 0} {$q < $p} {incr q} {
                lset matrix $p $q [lindex $matrix $q $p]
            }
        }

        # Raise the damping until the residual falls
        set accepted 0
        for {set attempt 0} {$attempt < 12} {incr attempt} {
            set damped $matrix
            for {set p 0} {$p < 4} {incr p} {
                lset damped $p $p [expr {(1.0 + $damping) * [lindex $matrix $p $p]}]
            }
            set delta [solve $damped $vector]
            if {$delta eq ""} break
            set moveA [expr {1e-9 * [lindex $delta 2]}]
            set moveB [expr {1e-9 * [lindex $delta 3]}]
            set trialA [expr {$delayA + $moveA}]
            set trialB [expr {$delayB + $moveB}]

            # Keep each delay near the searched clock period
            if {$trialA < -0.5 * $periodA || $trialA > $periodA
                    || $trialB < -0.5 * $periodB || $trialB > $periodB} {
                set damping [expr {$damping * 8.0}]
                continue
            }
            set trial [idealBins [expr {$t1 + $trialA}] [expr {$t2 + $trialB}] $bins]
            set trialCost [residualPower $measured [lindex $trial 0]]
            if {$trialCost <= $cost} {
                set accepted 1
                set damping [expr {max($damping / 4.0, 1e-9)}]
                break
            }
            set damping [expr {$damping * 8.0}]
        }
        if {!$accepted} break

        # Take the step and stop once it no longer pays
        set delayA $trialA
        set delayB $trialB
        lassign $trial ideal slopeA slopeB
        set improvement [expr {$cost - $trialCost}]
        set cost $trialCost
        if {abs($moveA) < 1e-14 && abs($moveB) < 1e-14} break
        if {$improvement <= 1e-5 * $cost} break
    }
    return [list $cost $delayA $delayB $ideal]
}

# Fit gain and delays to the measured bins
proc spectrum::fitIdeal {measured} {
    variable settings
    variable divisions
    variable gridSteps
    variable gridBins
    set t1 [dict get $settings t1]
    set t2 [dict get $settings t2]
    set count [llength $measured]
    set bins {}
    for {set k 0} {$k < $count} {incr k} { lappend bins $k }

    # Pick the strongest ideal bins for the coarse search
    lassign [idealBins $t1 $t2 $bins] ideal
    set ranked {}
    for {set k 1} {$k < $count} {incr k} {
        lassign [lindex $ideal $k] yr yi
        lappend ranked [list $k [expr {$yr * $yr + $yi * $yi}]]
    }
    set strong {0}
    foreach pair [lrange [lsort -real -decreasing -index 1 $ranked] 0 $gridBins-1] {
        lappend strong [lindex $pair 0]
    }
    set strongMeasured {}
    foreach k $strong { lappend strongMeasured [lindex $measured $k] }

    # Search one clock period of each path, mostly late
    set periodA [expr {1.0 / ($divisions * [dict get $settings f1])}]
    set periodB [expr {1.0 / ($divisions * [dict get $settings f2])}]
    set grid [dict create]
    for {set i 0} {$i < $gridSteps} {incr i} {
        set delayA [expr {$periodA * (double($i) / $gridSteps - 0.25)}]
        for {set j 0} {$j < $gridSteps} {incr j} {
            set delayB [expr {$periodB * (double($j) / $gridSteps - 0.25)}]
            lassign [idealBins [expr {$t1 + $delayA}] [expr {$t2 + $delayB}] $strong] trial
            dict set grid $i,$j [list $delayA $delayB [residualPower $strongMeasured $trial]]
        }
    }

    # Keep the grid points lower than their neighbours
    set starts {}
    dict for {key point} $grid {
        lassign [split $key ,] i j
        set lowest 1
        foreach {di dj} {-1 -1 -1 0 -1 1 0 -1 0 1 1 -1 1 0 1 1} {
            set neighbour [expr {$i + $di}],[expr {$j + $dj}]
            if {[dict exists $grid $neighbour]
                    && [lindex [dict get $grid $neighbour] 2] < [lindex $point 2]} {
                set lowest 0
                break
            }
        }
        if {$lowest} { lappend starts $point }
    }

    # Refine the three best minima on every bin
    set best {}
    foreach start [lrange [lsort -real -index 2 $starts] 0 2] {
        lassign $start delayA delayB
        set result [refine $measured $bins $delayA $delayB]
        if {$best eq "" || [lindex $result 0] < [lindex $best 0]} {
            set best $result
        }
    }
    lassign $best cost delayA delayB ideal
    lassign [bestGain $measured $ideal] gr gi

    # Scale the ideal by the gain, real part only at DC
    set fitted {}
    foreach y $ideal k $bins {
        lassign $y yr yi
        if {$k == 0} {
            lappend fitted [list [expr {$gr * $yr}] 0.0]
        } else {
            lappend fitted [list [expr {$gr * $yr - $gi * $yi}] [expr {$gr * $yi + $gi * $yr}]]
        }
    }
    return [dict create delayA $delayA delayB $delayB gain [list $gr $gi] fitted $fitted]
}

# Peak amplitude of one bin
proc spectrum::amplitude {bin k} {
    variable intervals
    lassign $bin re im
    set magnitude [expr {hypot($re, $im) / $intervals}]
    return [expr {$k == 0 ? $magnitude : 2.0 * $magnitude}]
}

# Ratio in dB, floored at -300
proc spectrum::decibel {ratio} {
    return [expr {$ratio > 1e-15 ? 20.0 * log10($ratio) : -300.0}]
}

# Lowest-order product on each bin
proc spectrum::productLabels {count} {
    variable settings
    variable orderLimit
    variable intervals
    variable windowStart
    variable windowEnd
    set window [expr {$windowEnd - $windowStart}]
    set cyclesA [expr {round([dict get $settings f1] * $window)}]
    set cyclesB [expr {round([dict get $settings f2] * $window)}]
    set labels [lrepeat $count {}]

    # Walk the orders and fold at the averaged sample rate
    for {set order 0} {$order <= $orderLimit} {incr order} {
        for {set k $order} {$k >= 0} {incr k -1} {
            set rest [expr {$order - $k}]
            foreach m [lsort -unique [list $rest [expr {-$rest}]]] {
                if {$k == 0 && $m < 0} continue
                set bin [expr {($k * $cyclesA + $m * $cyclesB) % $intervals}]
                if {$bin > $intervals / 2} { set bin [expr {$intervals - $bin}] }
                if {$bin < $count && [lindex $labels $bin] eq ""} {
                    lset labels $bin [list $k $m]
                }
            }
        }
    }
    return $labels
}

# Plot glyphs, 5 by 7
namespace eval spectrum {
    variable glyphs [dict create \
        0 {" ### " "#   #" "#  ##" "# # #" "##  #" "#   #" " ### "} \
        1 {"  #  " " ##  " "  #  " "  #  " "  #  " "  #  " " ### "} \
        2 {" ### " "#   #" "    #" "   # " "  #  " " #   " "#####"} \
        3 {"#####" "   # " "  #  " "   # " "    #" "#   #" " ### "} \
        4 {"   # " "  ## " " # # " "#  # " "#####" "   # " "   # "} \
        5 {"#####" "#    " "#### " "    #" "    #" "#   #" " ### "} \
        6 {"  ## " " #   " "#    " "#### " "#   #" "#   #" " ### "} \
        7 {"#####" "    #" "   # " "  #  " " #   " " #   " " #   "} \
        8 {" ### " "#   #" "#   #" " ### " "#   #" "#   #" " ### "} \
        9 {" ### " "#   #" "#   #" " ####" "    #" "   # " " ##  "} \
        - {"     " "     " "     " " ### " "     " "     " "     "} \
        . {"     " "     " "     " "     " "     " " ##  " " ##  "} \
        m {"     " "     " "## # " "# # #" "# # #" "#   #" "#   #"} \
        e {"     " "     " " ### " "#   #" "#####" "#    " " ### "} \
        a {"     " "     " " ### " "    #" " ####" "#   #" " ####"} \
        s {"     " "     " " ####" "#    " " ### " "    #" "#### "} \
        u {"     " "     " "#   #" "#   #" "#   #" "#  ##" " ## #"} \
        r {"     " "     " "# ## " "##  #" "#    " "#    " "#    "} \
        d {"    #" "    #" " ## #" "#  ##" "#   #" "#   #" " ####"} \
        i {"  #  " "     " " ##  " "  #  " "  #  " "  #  " " ### "} \
        l {" ##  " "  #  " "  #  " "  #  " "  #  " "  #  " " ### "} \
        c {"     " "     " " ### " "#    " "#    " "#   #" " ### "} \
        z {"     " "     " "#####" "   # " "  #  " " #   " "#####"} \
        M {"#   #" "## ##" "# # #" "# # #" "#   #" "#   #" "#   #"} \
        H {"#   #" "#   #" "#   #" "#####" "#   #" "#   #" "#   #"} \
        B {"#### " "#   #" "#   #" "#### " "#   #" "#   #" "#### "}]
}

# Fill a rectangle of the pixel raster
proc spectrum::fillBox {rasterName x0 y0 x1 y1 color} {
    upvar 1 $rasterName raster
    set height [llength $raster]
    set width [llength [lindex $raster 0]]
    for {set y [expr {max($y0, 0)}]} {$y <= min($y1, $height - 1)} {incr y} {
        for {set x [expr {max($x0, 0)}]} {$x <= min($x1, $width - 1)} {incr x} {
            lset raster $y $x $color
        }
    }
}

# Draw text with its top left corner at x, y
proc spectrum::drawText {rasterName x y text color} {
    variable glyphs
    upvar 1 $rasterName raster
    foreach character [split $text ""] {
        if {[dict exists $glyphs $character]} {
            set row 0
            foreach line [dict get $glyphs $character] {
                for {set column 0} {$column < 5} {incr column} {
                    if {[string index $line $column] eq "#"} {
                        lset raster [expr {$y + $row}] [expr {$x + $column}] $color
                    }
                }
                incr row
            }
        }
        incr x 6
    }
}

# PNG chunk with its length and CRC
proc spectrum::pngChunk {type data} {
    set body "$type$data"
    return [binary format Ia*I [string length $data] $body [zlib crc32 $body]]
}

# Plot measured and residual levels against frequency
#
# Neither gnuplot nor matplotlib nor a display for Tk is certain on the
# build machines, so the plot is drawn into a palette raster here and
# written with Tcl's own zlib.
proc spectrum::writePlot {path frequencies measured residual} {
    set width 640
    set height 400
    set left 56
    set right 624
    set top 24
    set bottom 360
    set floor -140.0
    set ceiling 0.0
    set fmax [lindex $frequencies end]
    set raster [lrepeat $height [lrepeat $width 0]]

    # Draw the grid and axis labels
    for {set level 0} {$level >= -140} {incr level -20} {
        set y [expr {$top + round(($ceiling - $level) / ($ceiling - $floor) * ($bottom - $top))}]
        fillBox raster $left $y $right $y 2
        drawText raster [expr {$left - 6 * [string length $level] - 6}] [expr {$y - 3}] $level 1
    }
    for {set step 0} {$step <= 8} {incr step} {
        set frequency [expr {$step * $fmax / 8.0}]
        set x [expr {$left + round($frequency / $fmax * ($right - $left))}]
        fillBox raster $x $top $x $bottom 2
        set label [format %g $frequency]
        drawText raster [expr {$x - 3 * [string length $label]}] [expr {$bottom + 6}] $label 1
    }
    fillBox raster $left $top $left $bottom 1
    fillBox raster $left $bottom $right $bottom 1
    drawText raster [expr {($left + $right) / 2 - 9}] [expr {$bottom + 20}] MHz 1
    drawText raster 8 8 dBc 1

    # Draw measured stems and residual marks
    foreach frequency $frequencies level $measured miss $residual {
        set x [expr {$left + round($frequency / $fmax * ($right - $left))}]
        if {$level > $floor} {
            set y [expr {$top + round(($ceiling - min($level, $ceiling)) / ($ceiling - $floor) * ($bottom - $top))}]
            fillBox raster [expr {$x - 1}] $y $x [expr {$bottom - 1}] 3
        }
        if {$miss > $floor} {
            set y [expr {$top + round(($ceiling - min($miss, $ceiling)) / ($ceiling - $floor) * ($bottom - $top))}]
            fillBox raster [expr {$x - 2}] [expr {$y - 2}] [expr {$x + 2}] [expr {$y + 2}] 4
        }
    }

    # Draw the legend
    fillBox raster 470 8 480 14 3
    drawText raster 484 8 measured 1
    fillBox raster 550 8 560 14 4
    drawText raster 564 8 residual 1

    # Encode rows with filter 0 and a five-colour palette
    set rows ""
    foreach row $raster {
        append rows [binary format cc* 0 $row]
    }
    set palette [binary format c* {
        -1 -1 -1  0 0 0  -35 -35 -35  31 90 -76  -52 40 40}]
    set data "\x89PNG\r\n\x1a\n"
    append data [pngChunk IHDR [binary format IIccccc $width $height 8 3 0 0 0]]
    append data [pngChunk PLTE $palette]
    append data [pngChunk IDAT [zlib compress $rows 9]]
    append data [pngChunk IEND ""]
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
}

# Whole run
proc spectrum::main {arguments} {
    variable settings
    variable intervals
    variable bandTop
    variable windowStart
    variable windowEnd
    variable presentFloor
    set started [clock milliseconds]

    set settings [parseArguments $arguments]
    set f1 [dict get $settings f1]
    set f2 [dict get $settings f2]
    set mode [dict get $settings mode]
    checkFrequencies $f1 $f2
    set window [expr {$windowEnd - $windowStart}]
    set binWidth [expr {1.0 / $window}]
    set count [expr {int(round($bandTop / $binWidth)) + 1}]
    if {$mode eq "sum"} {
        set toneBin [expr {int(round(($f1 + $f2) / $binWidth))}]
    } else {
        set toneBin [expr {int(round(abs($f1 - $f2) / $binWidth))}]
    }
    set differenceBin [expr {int(round(abs($f1 - $f2) / $binWidth))}]

    # Read and check the record
    puts "spectrum: reading [dict get $settings raw]"
    lassign [readRaw [dict get $settings raw] [dict get $settings signal]] times samples
    checkRecord $times
    puts "spectrum: [llength $times] points from [format %.4g [expr {[lindex $times 0] * 1e6}]]\
        to [format %.4g [expr {[lindex $times end] * 1e6}]] us"

    # Average and transform
    puts "spectrum: averaging over $intervals intervals of 0.5 to 8.5 us"
    set averages [averageRecord $times $samples]
    unset times samples
    set measured [measuredBins $averages $count]

    # Fit the ideal product
    puts "spectrum: fitting the ideal $mode product"
    buildLevels $mode
    buildTables
    set fit [fitIdeal $measured]
    set fitted [dict get $fit fitted]
    lassign [dict get $fit gain] gr gi
    puts [format "spectrum: fitted delays %.4f ns (CK1) and %.4f ns (CK2),\
        gain %.6g A at %.3f degrees" \
        [expr {1e9 * [dict get $fit delayA]}] [expr {1e9 * [dict get $fit delayB]}] \
        [expr {hypot($gr, $gi)}] [expr {atan2($gi, $gr) * 180.0 / acos(-1.0)}]]

    # Judge every bin against the tone
    set tone [amplitude [lindex $measured $toneBin] $toneBin]
    if {$tone <= 0.0} {
        error "the wanted tone is absent from the record"
    }
    set worst -1
    set worstLevel -1.0
    set rows {}
    for {set k 0} {$k < $count} {incr k} {
        lassign [lindex $measured $k] xr xi
        lassign [lindex $fitted $k] yr yi
        set residual [amplitude [list [expr {$xr - $yr}] [expr {$xi - $yi}]] $k]
        lappend rows [list $k [amplitude [lindex $measured $k] $k] \
            [amplitude [lindex $fitted $k] $k] $residual]
        if {$k != $toneBin && $residual > $worstLevel} {
            set worst $k
            set worstLevel $residual
        }
    }
    set labels [productLabels $count]
    set floor [expr {$tone * 10.0 ** (-$presentFloor / 20.0)}]

    # Print the table of bins
    if {[dict get $settings bins]} {
        puts "spectrum bins: MHz, measured, ideal, residual (dBc), ideal line, lowest k m"
        foreach row $rows label $labels {
            lassign $row k level ideal residual
            set present [expr {$ideal >= $floor ? "present" : "absent"}]
            if {$label eq ""} { set label {{} {}} }
            puts [format "%8.3f %9.2f %9.2f %9.2f  %-7s %4s %4s" \
                [expr {$k * $binWidth / 1e6}] [decibel [expr {$level / $tone}]] \
                [decibel [expr {$ideal / $tone}]] [decibel [expr {$residual / $tone}]] \
                $present {*}$label]
        }
    }

    # Plot on request
    if {[dict get $settings png] ne ""} {
        set frequencies {}
        set levels {}
        set residuals {}
        foreach row $rows {
            lassign $row k level ideal residual
            lappend frequencies [expr {$k * $binWidth / 1e6}]
            lappend levels [decibel [expr {$level / $tone}]]
            lappend residuals [decibel [expr {$residual / $tone}]]
        }
        writePlot [dict get $settings png] $frequencies $levels $residuals
        puts "spectrum: plot written to [dict get $settings png]"
    }

    # Report the figures
    set worstRow [lindex $rows $worst]
    set worstLabel [lindex $labels $worst]
    set presence [expr {[lindex $worstRow 2] >= $floor ? "present" : "absent"}]
    puts [format "spectrum: largest residual in bin %d at %.3f MHz (lowest k m %s),\
        %s in the ideal" $worst [expr {$worst * $binWidth / 1e6}] \
        [expr {$worstLabel eq "" ? "none" : $worstLabel}] $presence]
    puts [format "spectrum: run time %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
    puts [format "spur_dbc = %.3f" [decibel [expr {$worstLevel / $tone}]]]
    puts [format "tone_dbfs = %.3f" [decibel [expr {$tone / [dict get $settings fullscale]}]]]
    if {$mode eq "sum"} {
        set difference [amplitude [lindex $measured $differenceBin] $differenceBin]
        puts [format "difference_dbc = %.3f" [decibel [expr {$difference / $tone}]]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {spectrum::main $argv} message]} {
        puts stderr "spectrum: error: $message"
        exit 1
    }
}
