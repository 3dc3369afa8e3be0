#!/usr/bin/env tclsh
# Mixer output spectrum

package require Tcl 8.6
package require math::fourier

namespace eval spectrum {
    variable pi [expr {acos(-1.0)}]
    variable bandTop 20e6
    variable toneLimit 5e6
    variable divisions 10
    variable phases 5
    variable guard 6e-9
    variable searchStep 0.25e-9
    variable searchReach 4
    variable fewestEdges 10
    variable defaults [dict create raw {} f1 {} f2 {} clockdelay1 {} clockdelay2 {} \
        clockrise {} mode difference fullscale 1e-3 \
        signal idiff clock1 v(ck1) clock2 v(ck2) start 0.5e-6 end 8.5e-6 \
        intervals 16384 order 20 present 90.0 bins 0 table {}]

    # Rounding allowance of the clock check, a share of the ramp
    # A computed edge may lie this far outside the record's crossing step,
    # for the rounding of the simulator's own edge times.
    variable edgeAllowance 1e-3
    variable settings {}
    variable levelTable {}
    variable printer puts
}

# Progress and result lines
proc spectrum::say {text} {
    variable printer
    {*}$printer $text
}

# Command line
proc spectrum::usage {} {
    return "usage: tclsh spectrum.tcl -raw FILE -f1 HZ -f2 HZ\
        -clockdelay1 S -clockdelay2 S -clockrise S\
        \[-mode difference|sum\] \[-fullscale AMPS\] \[-signal NAME\]\
        \[-clock1 NAME\] \[-clock2 NAME\] \[-start S\] \[-end S\] \[-intervals N\]\
        \[-order N\] \[-present DB\] \[-bins\] \[-table FILE\]"
}

# Finite number test
#
# Tcl reads NaN and Inf as doubles, and expr refuses them as operands.
proc spectrum::isFinite {value} {
    if {![string is double -strict $value]} { return 0 }
    return [expr {![catch {expr {$value * 0.0}}]}]
}

proc spectrum::parseArguments {arguments} {
    variable defaults
    set options $defaults
    set numeric {f1 f2 clockdelay1 clockdelay2 clockrise fullscale start end present}
    set whole {intervals order}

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
        if {$name in $numeric && ![isFinite $value]} {
            error "option $flag takes a finite number, not '$value'"
        }
        if {$name in $whole && ![string is integer -strict $value]} {
            error "option $flag takes a whole number, not '$value'"
        }
        dict set options $name $value
    }

    # Check what was given
    foreach name {raw f1 f2 clockdelay1 clockdelay2 clockrise} {
        if {[dict get $options $name] eq ""} {
            error "option -$name is required\n[usage]"
        }
    }
    foreach name {clockdelay1 clockdelay2} {
        if {[dict get $options $name] < 0.0} {
            error "option -$name must not be negative, since the clock starts low at time zero"
        }
    }
    if {[dict get $options clockrise] <= 0.0} {
        error "option -clockrise must be positive, not '[dict get $options clockrise]'"
    }
    if {[dict get $options mode] ni {difference sum}} {
        error "option -mode takes difference or sum, not '[dict get $options mode]'"
    }
    if {[dict get $options fullscale] <= 0.0} {
        error "option -fullscale must be positive, not '[dict get $options fullscale]'"
    }
    if {[dict get $options present] <= 0.0} {
        error "option -present must be a positive number of dB"
    }
    if {[dict get $options order] < 0} {
        error "option -order must not be negative"
    }

    # Require a power of two of intervals
    set intervals [dict get $options intervals]
    if {$intervals < 2 || ($intervals & ($intervals - 1)) != 0} {
        error "option -intervals must be a power of two, not $intervals"
    }
    return $options
}

# Window in microseconds for messages
proc spectrum::windowText {} {
    variable settings
    return "[format %.6g [expr {[dict get $settings start] * 1e6}]] to\
        [format %.6g [expr {[dict get $settings end] * 1e6}]] us"
}

# Frequency plan
proc spectrum::checkFrequencies {} {
    variable settings
    variable toneLimit
    variable bandTop
    set f1 [dict get $settings f1]
    set f2 [dict get $settings f2]
    set start [dict get $settings start]
    set end [dict get $settings end]
    set window [expr {$end - $start}]

    # Reject a window that runs backwards
    if {$start < 0.0 || $window <= 0.0} {
        error "the window [windowText] is empty or starts before time zero"
    }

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
            error "the [windowText] window is not a whole number of common\
                periods of F1 and F2 ($name makes [format %.4f $cycles] cycles,\
                common period $common)"
        }
    }

    # Keep the band below half the averaged sample rate
    set count [expr {int(round($bandTop * $window)) + 1}]
    if {2 * $count > [dict get $settings intervals]} {
        error "[dict get $settings intervals] intervals over the [windowText] window\
            sample too slowly for the 20 MHz band"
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
#
# Returns the time column and one column for each name, in order. Roles,
# when given, name what each vector is for in the messages.
proc spectrum::readRaw {path names {roles {}}} {
    if {![file readable $path]} {
        error "cannot read raw file '$path'"
    }
    set channel [open $path rb]
    try {
        set header [readHeader $channel]
        set held [dict get $header names]
        set width [llength $held]
        set points [dict get $header "No. Points"]

        # Find the wanted columns
        set columns {}
        foreach name $names role $roles {
            set column [lsearch -exact -nocase $held $name]
            if {$column < 1} {
                set what [expr {$role eq "" ? "vector" : "$role vector"}]
                error "raw file has no $what '$name' (it has [join $held {, }])"
            }
            lappend columns $column
        }

        # Read binary doubles or ASCII values
        if {[dict get $header format] eq "Binary"} {
            set size [expr {8 * $width * $points}]
            set data [read $channel $size]
            if {[string length $data] < $size} {
                set whole [expr {[string length $data] / (8 * $width)}]
                error "raw file is truncated: the header says $points points,\
                    the file holds $whole"
            }
            binary scan $data q* values
        } else {
            set values [readValues $channel $width $points]
        }
    } finally {
        close $channel
    }

    # Split the columns
    set total [llength $values]
    set result {}
    foreach column [list 0 {*}$columns] {
        set vector {}
        for {set i $column} {$i < $total} {incr i $width} {
            lappend vector [lindex $values $i]
        }
        lappend result $vector
    }
    return $result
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

# Reject NaN and infinite samples
proc spectrum::checkFinite {name values} {
    if {![catch {foreach value $values { expr {$value * 0.0} }}]} return
    set index 0
    foreach value $values {
        if {![isFinite $value]} {
            error "raw vector '$name' holds '$value' at point $index,\
                not a finite number"
        }
        incr index
    }
}

# Record checks
proc spectrum::checkRecord {times} {
    variable settings
    set start [dict get $settings start]
    set end [dict get $settings end]
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$last < $end * (1.0 - 1e-9)} {
        error "raw file is truncated: it ends at [format %.4g [expr {$last * 1e6}]] us,\
            before [format %.6g [expr {$end * 1e6}]] us"
    }
    if {$first > $start} {
        error "raw file starts at [format %.4g [expr {$first * 1e6}]] us,\
            after [format %.6g [expr {$start * 1e6}]] us"
    }
    checkMonotonic $times
}

# Reject a record whose time runs backwards
proc spectrum::checkMonotonic {times} {
    set previous [lindex $times 0]
    foreach t $times {
        if {$t < $previous} {
            error "raw file time is not monotonic near $previous s"
        }
        set previous $t
    }
}

# Interval averages of the piecewise-linear record
proc spectrum::averageRecord {times samples} {
    variable settings
    set start [dict get $settings start]
    set end [dict get $settings end]
    set intervals [dict get $settings intervals]
    set step [expr {($end - $start) / $intervals}]
    set averages {}
    set boundary 0
    set edge $start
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
                set edge [expr {$start + $boundary * $step}]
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
        error "the record does not cover the [windowText] window"
    }
    return $averages
}

# Last index whose time is at or before t
proc spectrum::bisect {times t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$t < [lindex $times 0]} { return -1 }
    while {$low < $high} {
        set middle [expr {($low + $high + 1) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high [expr {$middle - 1}]
        }
    }
    return $low
}

# Record value at one time
proc spectrum::valueAt {times values t} {
    set i [bisect $times $t]
    if {$i < 0} { return [lindex $values 0] }
    if {$i >= [llength $times] - 1} { return [lindex $values end] }
    set ta [lindex $times $i]
    set tb [lindex $times $i+1]
    set va [lindex $values $i]
    if {$tb <= $ta} { return $va }
    return [expr {$va + ([lindex $values $i+1] - $va) * ($t - $ta) / ($tb - $ta)}]
}

# Record values on an even grid of times
proc spectrum::sampleGrid {times values first spacing count} {
    set last [expr {[llength $times] - 1}]
    set i [expr {max([bisect $times $first], 0)}]
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {$first + $k * $spacing}]
        while {$i < $last - 1 && [lindex $times $i+1] <= $t} { incr i }
        set ta [lindex $times $i]
        set tb [lindex $times $i+1]
        set va [lindex $values $i]
        if {$tb <= $ta || $t <= $ta} {
            lappend result $va
        } elseif {$t >= $tb} {
            lappend result [lindex $values $i+1]
        } else {
            lappend result [expr {$va + ([lindex $values $i+1] - $va) * ($t - $ta) / ($tb - $ta)}]
        }
    }
    return $result
}

# Mean of the piecewise-linear record between two times
proc spectrum::meanOver {times values from to} {
    set last [expr {[llength $times] - 1}]
    set i [expr {max([bisect $times $from], 0)}]
    set ta $from
    set va [valueAt $times $values $from]
    set integral 0.0
    while {$i < $last && [lindex $times $i+1] < $to} {
        incr i
        set tb [lindex $times $i]
        set vb [lindex $values $i]
        if {$tb > $ta} {
            set integral [expr {$integral + 0.5 * ($tb - $ta) * ($va + $vb)}]
            set ta $tb
            set va $vb
        }
    }
    set vb [valueAt $times $values $to]
    set integral [expr {$integral + 0.5 * ($to - $ta) * ($va + $vb)}]
    return [expr {$integral / ($to - $from)}]
}

# Rising edges of one clock from its source
#
# The bench's clock is a repeating PWL source delayed by its first-edge
# delay, whose ramp crosses 50 % half a ramp later, and again every tenth
# of a tone period. Each edge is counted from time zero, so rounding does
# not pile up over a long record.
proc spectrum::clockEdges {delay rise frequency last} {
    variable divisions
    set first [expr {$delay + 0.5 * $rise}]
    set edges {}
    for {set i 0} {1} {incr i} {
        set edge [expr {$first + $i / ($divisions * $frequency)}]
        if {$edge > $last} break
        lappend edges $edge
    }
    return $edges
}

# Reject a clock ramp longer than half a period
proc spectrum::checkClockDefinition {} {
    variable settings
    variable divisions
    set rise [dict get $settings clockrise]
    foreach name {F1 F2} key {f1 f2} {
        set half [expr {0.5 / ($divisions * [dict get $settings $key])}]
        if {$rise >= $half} {
            error "the clock ramp of [format %g [expr {$rise * 1e9}]] ns does not fit in\
                the [format %g [expr {$half * 1e9}]] ns half period of the $name clock"
        }
    }
}

# Time steps in which one clock vector rises through its threshold
#
# The threshold is the middle of the vector's swing. A crossing counts once,
# and the next one only after the vector fell below a quarter of its swing,
# so a ringing edge gives one crossing. Returns the steps, each the times
# before and after the crossing, and the threshold.
proc spectrum::crossingSteps {name times values} {
    set low [lindex $values 0]
    set high $low
    foreach value $values {
        if {$value < $low} { set low $value }
        if {$value > $high} { set high $value }
    }
    set swing [expr {$high - $low}]
    if {$swing <= 0.0} {
        error "clock vector '$name' does not switch"
    }
    set threshold [expr {0.5 * ($low + $high)}]
    set lowMark [expr {$low + 0.25 * $swing}]

    # Refuse a clock that starts high
    if {[lindex $values 0] >= $threshold} {
        error "clock vector '$name' starts high, so an edge before the record\
            may be missing from the count of counter states"
    }

    # Walk the record with hysteresis
    set steps {}
    set armed 1
    set ta [lindex $times 0]
    set va [lindex $values 0]
    foreach tb [lrange $times 1 end] vb [lrange $values 1 end] {
        if {$armed && $va < $threshold && $vb >= $threshold} {
            lappend steps [list $ta $tb $va $vb]
            set armed 0
        } elseif {!$armed && $vb <= $lowMark} {
            set armed 1
        }
        set ta $tb
        set va $vb
    }
    return [list $steps $threshold]
}

# Check the computed edges of one clock against its vector in the record
#
# Each computed edge must lie in the record's time step in which the sampled
# clock rises through its threshold, and the record must hold as many rising
# edges as the definition gives up to its end. A record run with another
# frequency or first edge than the one stated fails here. Returns the
# threshold and the largest distance from an edge to the crossing that
# interpolation between the record's time points would give.
proc spectrum::checkClock {name label edges times values frequency delay} {
    variable settings
    variable edgeAllowance
    set rise [dict get $settings clockrise]
    set definition [format "first-edge delay %g ns, ramp %g ns, %g Hz" \
        [expr {$delay * 1e9}] [expr {$rise * 1e9}] $frequency]
    lassign [crossingSteps $name $times $values] steps threshold

    # Compare the edge counts
    set start [lindex $times 0]
    set inside {}
    foreach edge $edges {
        if {$edge > $start} { lappend inside $edge }
    }
    if {[llength $steps] != [llength $inside]} {
        error "clock vector '$name' has [llength $steps] rising edges in the record up to\
            [format %.6g [expr {[lindex $times end] * 1e6}]] us, where the $label definition\
            ($definition) gives [llength $inside], so the record was run with another clock"
    }

    # Place each edge in its crossing step
    set allowance [expr {$edgeAllowance * $rise}]
    set wrong 0
    set first {}
    set largest 0.0
    set index 0
    foreach edge $inside step $steps {
        lassign $step ta tb va vb
        if {$edge < $ta - $allowance || $edge > $tb + $allowance} {
            incr wrong
            if {$first eq ""} {
                set first [format "edge %d, counted from 0, at %.4f ns against the step from %.4f to %.4f ns" \
                    $index [expr {$edge * 1e9}] [expr {$ta * 1e9}] [expr {$tb * 1e9}]]
            }
        }
        set sampled [expr {$ta + ($threshold - $va) * ($tb - $ta) / ($vb - $va)}]
        set largest [expr {max($largest, abs($sampled - $edge))}]
        incr index
    }
    if {$wrong > 0} {
        error "$wrong of [llength $inside] $label edges from the definition ($definition)\
            do not lie in the time step in which clock vector '$name' rises through\
            [format %.3f $threshold] V, so the record was run with another clock (the first is\
            $first)"
    }
    return [list $threshold $largest]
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

# Output steps of the ideal for given path delays
#
# Both counters leave reset in state 0 before their first edge, which
# follows time zero. Each step is time, level change, clock, clock edge.
proc spectrum::stepTrain {edgesA edgesB delayA delayB} {
    variable divisions
    variable levelTable
    set events {}
    foreach edge $edgesA { lappend events [list [expr {$edge + $delayA}] A $edge] }
    foreach edge $edgesB { lappend events [list [expr {$edge + $delayB}] B $edge] }

    # Merge the two trains, CK1 first on a tie
    set stateA 0
    set stateB 0
    set initial [lindex $levelTable 0]
    set level $initial
    set steps {}
    foreach event [lsort -real -index 0 $events] {
        lassign $event time clock edge
        if {$clock eq "A"} {
            set stateA [expr {($stateA + 1) % $divisions}]
        } else {
            set stateB [expr {($stateB + 1) % $divisions}]
        }
        set next [lindex $levelTable [expr {$stateA * $divisions + $stateB}]]
        lappend steps [list $time [expr {$next - $level}] $clock $edge]
        set level $next
    }
    return [list $initial $steps]
}

# Largest ideal step of one clock
proc spectrum::largestStep {steps clock} {
    set largest 0.0
    foreach step $steps {
        lassign $step time change which
        if {$which eq $clock && abs($change) > $largest} { set largest [expr {abs($change)}] }
    }
    return $largest
}

# Rough delay of one clock path by correlation
#
# Sums the record's rise across each trial delay after each large ideal
# step, the mean level over the search reach after the trial less that over
# the reach before it, signed by the step, for every trial delay within one
# clock period.
proc spectrum::roughDelay {times values steps clock period} {
    variable searchStep
    variable searchReach
    set largest [largestStep $steps $clock]
    set points [expr {int(ceil($period / $searchStep))}]
    set sums [lrepeat $points 0.0]
    set last [lindex $times end]
    set span [expr {$searchReach * $searchStep}]

    foreach step $steps {
        lassign $step time change which edge
        if {$which ne $clock || abs($change) < 0.5 * $largest} continue
        if {$edge - $span < [lindex $times 0]
                || $edge + $period + $span > $last} continue

        # Sample the record on the search grid
        # Each trial compares the mean level over the reach after it with the
        # mean over the reach before it, so a short feedthrough spike of the
        # gates, which can outgrow a low-range step, adds little.
        set sign [expr {$change > 0 ? 1.0 : -1.0}]
        set grid [sampleGrid $times $values [expr {$edge - $span}] $searchStep \
            [expr {$points + 2 * $searchReach}]]
        for {set i 0} {$i < $points} {incr i} {
            set after [tcl::mathop::+ {*}[lrange $grid $i+$searchReach [expr {$i + 2 * $searchReach - 1}]]]
            set before [tcl::mathop::+ {*}[lrange $grid $i [expr {$i + $searchReach - 1}]]]
            lset sums $i [expr {[lindex $sums $i] + $sign * ($after - $before) / $searchReach}]
        }
    }

    # Take the strongest trial, either sign
    set best 0
    for {set i 1} {$i < $points} {incr i} {
        if {abs([lindex $sums $i]) > abs([lindex $sums $best])} { set best $i }
    }
    return [expr {$best * $searchStep}]
}

# Measured delay of one clock path
#
# Takes the isolated large steps of the ideal placed with the rough delays.
# Each gives the crossing of the midpoint between the settled levels before
# and after it, and the delay is the median over these edges.
proc spectrum::measureDelay {times values steps clock} {
    variable guard
    set largest [largestStep $steps $clock]
    set first [lindex $times 0]
    set last [lindex $times end]
    set count [llength $steps]
    set delays {}

    for {set j 0} {$j < $count} {incr j} {
        lassign [lindex $steps $j] centre change which edge
        if {$which ne $clock || abs($change) < 0.5 * $largest} continue

        # Skip steps with another edge near
        set previous [expr {$j > 0 ? [lindex $steps $j-1 0] : -Inf}]
        set next [expr {$j < $count - 1 ? [lindex $steps $j+1 0] : Inf}]
        if {$centre - $previous < $guard || $next - $centre < $guard} continue
        if {$centre - 0.5 * $guard < $first || $centre + 0.5 * $guard > $last} continue

        # Read the settled levels on both sides
        set before [meanOver $times $values [expr {$centre - 0.5 * $guard}] \
            [expr {$centre - 0.25 * $guard}]]
        set after [meanOver $times $values [expr {$centre + 0.25 * $guard}] \
            [expr {$centre + 0.5 * $guard}]]
        if {$after == $before} continue
        set middle [expr {0.5 * ($before + $after)}]
        set direction [expr {$after > $before ? 1.0 : -1.0}]

        # Find the first crossing of the midpoint
        set from [expr {$centre - 0.25 * $guard}]
        set to [expr {$centre + 0.25 * $guard}]
        set ta $from
        set va [valueAt $times $values $from]
        if {($va - $middle) * $direction >= 0.0} continue
        set i [bisect $times $from]
        set crossing {}
        while {$ta < $to} {
            incr i
            set tb [expr {min([lindex $times $i], $to)}]
            if {$tb < [lindex $times $i]} {
                set vb [valueAt $times $values $tb]
            } else {
                set vb [lindex $values $i]
            }
            if {($vb - $middle) * $direction >= 0.0 && $tb > $ta} {
                set crossing [expr {$ta + ($middle - $va) * ($tb - $ta) / ($vb - $va)}]
                break
            }
            set ta $tb
            set va $vb
        }
        if {$crossing ne ""} { lappend delays [expr {$crossing - $edge}] }
    }
    return $delays
}

# Median of a list
proc spectrum::median {values} {
    set sorted [lsort -real $values]
    set n [llength $sorted]
    if {$n % 2} { return [lindex $sorted [expr {$n / 2}]] }
    return [expr {0.5 * ([lindex $sorted [expr {$n / 2 - 1}]] + [lindex $sorted [expr {$n / 2}]])}]
}

# Both path delays from the record
proc spectrum::pathDelays {times samples edgesA edgesB} {
    variable settings
    variable divisions
    variable fewestEdges
    variable guard
    set periodA [expr {1.0 / ($divisions * [dict get $settings f1])}]
    set periodB [expr {1.0 / ($divisions * [dict get $settings f2])}]

    # Find rough delays with the states at the clock edges
    lassign [stepTrain $edgesA $edgesB 0.0 0.0] initial steps
    set roughA [roughDelay $times $samples $steps A $periodA]
    set roughB [roughDelay $times $samples $steps B $periodB]
    say [format "spectrum: rough delays %.2f ns (CK1) and %.2f ns (CK2)" \
        [expr {1e9 * $roughA}] [expr {1e9 * $roughB}]]

    # Measure each path at its isolated edges
    lassign [stepTrain $edgesA $edgesB $roughA $roughB] initial steps
    set result {}
    foreach clock {A B} name {CK1 CK2} {
        set delays [measureDelay $times $samples $steps $clock]
        if {[llength $delays] < $fewestEdges} {
            error "only [llength $delays] edges of $name qualify for the delay\
                measurement (a large ideal step, no other edge within\
                [format %g [expr {$guard * 1e9}]] ns, a clean midpoint crossing),\
                $fewestEdges are needed"
        }
        set sorted [lsort -real $delays]
        set quarter [expr {[llength $sorted] / 4}]
        lappend result [median $delays] [llength $delays] \
            [expr {[lindex $sorted end-$quarter] - [lindex $sorted $quarter]}]
    }
    return $result
}

# Interval averages of the ideal step waveform
proc spectrum::idealAverages {initial steps} {
    variable settings
    set start [dict get $settings start]
    set end [dict get $settings end]
    set intervals [dict get $settings intervals]
    set width [expr {($end - $start) / $intervals}]
    set carry [lrepeat [expr {$intervals + 1}] 0.0]
    set partial [lrepeat $intervals 0.0]
    set level $initial

    # Spread each step over its own interval and the later ones
    foreach step $steps {
        lassign $step time change
        if {$time >= $end} break
        if {$time <= $start} {
            set level [expr {$level + $change}]
            continue
        }
        set position [expr {($time - $start) / $width}]
        set index [expr {min(int($position), $intervals - 1)}]
        set fraction [expr {$position - $index}]
        lset partial $index [expr {[lindex $partial $index] + $change * (1.0 - $fraction)}]
        lset carry $index+1 [expr {[lindex $carry $index+1] + $change}]
    }

    # Accumulate the carried steps
    set averages {}
    for {set i 0} {$i < $intervals} {incr i} {
        set level [expr {$level + [lindex $carry $i]}]
        lappend averages [expr {$level + [lindex $partial $i]}]
    }
    return $averages
}

# Bins from DC to the band top
proc spectrum::transform {averages count} {
    return [lrange [math::fourier::dft $averages] 0 $count-1]
}

# Best complex gain of the ideal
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

# Peak amplitude of one bin
proc spectrum::amplitude {bin k} {
    variable settings
    lassign $bin re im
    set magnitude [expr {hypot($re, $im) / [dict get $settings intervals]}]
    return [expr {$k == 0 ? $magnitude : 2.0 * $magnitude}]
}

# Ratio in dB, floored at -300
proc spectrum::decibel {ratio} {
    return [expr {$ratio > 1e-15 ? 20.0 * log10($ratio) : -300.0}]
}

# Every product up to the order limit on each bin
#
# Lists k and m with k > 0, or k = 0 and m >= 0, lowest order first, after
# folding at the averaged sample rate.
proc spectrum::productLabels {count} {
    variable settings
    set intervals [dict get $settings intervals]
    set window [expr {[dict get $settings end] - [dict get $settings start]}]
    set cyclesA [expr {round([dict get $settings f1] * $window)}]
    set cyclesB [expr {round([dict get $settings f2] * $window)}]
    set labels [lrepeat $count {}]

    for {set order 0} {$order <= [dict get $settings order]} {incr order} {
        for {set k $order} {$k >= 0} {incr k -1} {
            set rest [expr {$order - $k}]
            foreach m [lsort -integer -unique [list [expr {-$rest}] $rest]] {
                if {$k == 0 && $m < 0} continue
                set bin [expr {($k * $cyclesA + $m * $cyclesB) % $intervals}]
                if {$bin > $intervals / 2} { set bin [expr {$intervals - $bin}] }
                if {$bin < $count} {
                    lset labels $bin [concat [lindex $labels $bin] [list "$k,$m"]]
                }
            }
        }
    }
    return $labels
}

# Plain data table for the plot
proc spectrum::writeTable {path rows tone present} {
    variable settings
    set channel [open $path w]
    puts $channel "# Spectrum table, generated by tools/spectrum.tcl from [dict get $settings raw]"
    puts $channel "# Columns: frequency (MHz), measured, ideal and residual (dBc),\
        1 if present in the ideal"
    foreach row $rows {
        lassign $row frequency level ideal residual
        puts $channel [format "%.6f %.3f %.3f %.3f %d" $frequency \
            [decibel [expr {$level / $tone}]] [decibel [expr {$ideal / $tone}]] \
            [decibel [expr {$residual / $tone}]] [expr {$ideal >= $present}]]
    }
    close $channel
}

# Whole analysis of one record
#
# Returns the figures, the worst bin and the measured delays, and reports
# progress through the printer.
proc spectrum::analyse {arguments} {
    variable settings
    variable bandTop
    set started [clock milliseconds]

    set settings [parseArguments $arguments]
    set f1 [dict get $settings f1]
    set f2 [dict get $settings f2]
    set mode [dict get $settings mode]
    set intervals [dict get $settings intervals]
    checkFrequencies
    checkClockDefinition
    set window [expr {[dict get $settings end] - [dict get $settings start]}]
    set binWidth [expr {1.0 / $window}]
    set count [expr {int(round($bandTop / $binWidth)) + 1}]
    if {$mode eq "sum"} {
        set toneBin [expr {int(round(($f1 + $f2) / $binWidth))}]
    } else {
        set toneBin [expr {int(round(abs($f1 - $f2) / $binWidth))}]
    }
    set differenceBin [expr {int(round(abs($f1 - $f2) / $binWidth))}]

    # Read and check the record
    say "spectrum: reading [dict get $settings raw]"
    set clock1 [dict get $settings clock1]
    set clock2 [dict get $settings clock2]
    lassign [readRaw [dict get $settings raw] \
        [list [dict get $settings signal] $clock1 $clock2] {signal CK1 CK2}] \
        times samples wave1 wave2
    foreach name [list time [dict get $settings signal] $clock1 $clock2] \
            values [list $times $samples $wave1 $wave2] {
        checkFinite $name $values
    }
    checkRecord $times
    say "spectrum: [llength $times] points from [format %.4g [expr {[lindex $times 0] * 1e6}]]\
        to [format %.4g [expr {[lindex $times end] * 1e6}]] us"

    # Compute the clock edges and check them against the record
    set last [lindex $times end]
    set delay1 [dict get $settings clockdelay1]
    set delay2 [dict get $settings clockdelay2]
    set rise [dict get $settings clockrise]
    set edgesA [clockEdges $delay1 $rise $f1 $last]
    set edgesB [clockEdges $delay2 $rise $f2 $last]
    foreach name {CK1 CK2} edges [list $edgesA $edgesB] {
        if {[llength $edges] == 0} {
            error "the record ends before the first $name edge of the definition"
        }
    }
    lassign [checkClock $clock1 CK1 $edgesA $times $wave1 $f1 $delay1] threshold1 offset1
    lassign [checkClock $clock2 CK2 $edgesB $times $wave2 $f2 $delay2] threshold2 offset2
    unset wave1 wave2
    say [format "spectrum: %d edges of CK1 from %.4f ns and %d of CK2 from %.4f ns,\
        each in the time step where %s and %s cross %.3f and %.3f V" \
        [llength $edgesA] [expr {1e9 * [lindex $edgesA 0]}] \
        [llength $edgesB] [expr {1e9 * [lindex $edgesB 0]}] \
        $clock1 $clock2 $threshold1 $threshold2]
    say [format "spectrum: crossings interpolated in the record lie up to %.1f ps (CK1)\
        and %.1f ps (CK2) from the computed edges" [expr {1e12 * $offset1}] [expr {1e12 * $offset2}]]

    # Measure both path delays
    buildLevels $mode
    lassign [pathDelays $times $samples $edgesA $edgesB] \
        delayA usedA spreadA delayB usedB spreadB
    say [format "spectrum: measured delays %.4f ns (CK1, %d edges) and %.4f ns (CK2, %d edges)" \
        [expr {1e9 * $delayA}] $usedA [expr {1e9 * $delayB}] $usedB]
    say [format "spectrum: interquartile spread %.1f ps (CK1) and %.1f ps (CK2)" \
        [expr {1e12 * $spreadA}] [expr {1e12 * $spreadB}]]

    # Average and transform the record
    say "spectrum: averaging over $intervals intervals of [windowText]"
    set measured [transform [averageRecord $times $samples] $count]
    unset times samples

    # Build the ideal and fit its gain
    say "spectrum: fitting the gain of the ideal $mode product"
    lassign [stepTrain $edgesA $edgesB $delayA $delayB] initial steps
    set ideal [transform [idealAverages $initial $steps] $count]
    lassign [bestGain $measured $ideal] gr gi
    set fitted {}
    foreach y $ideal {
        lassign $y yr yi
        lappend fitted [list [expr {$gr * $yr - $gi * $yi}] [expr {$gr * $yi + $gi * $yr}]]
    }

    # Scale the DC bin by the real part only
    lset fitted 0 [list [expr {$gr * [lindex $ideal 0 0]}] 0.0]
    say [format "spectrum: gain %.6g A at %.3f degrees" \
        [expr {hypot($gr, $gi)}] [expr {atan2($gi, $gr) * 180.0 / acos(-1.0)}]]

    # Judge every bin against the tone
    set tone [amplitude [lindex $measured $toneBin] $toneBin]
    if {$tone <= 0.0} {
        error "the wanted tone is absent from the record"
    }
    set worst -1
    set worstLevel -1.0
    set rows {}
    set residuals {}
    for {set k 0} {$k < $count} {incr k} {
        lassign [lindex $measured $k] xr xi
        lassign [lindex $fitted $k] yr yi
        set residual [amplitude [list [expr {$xr - $yr}] [expr {$xi - $yi}]] $k]
        lappend residuals $residual
        lappend rows [list [expr {$k * $binWidth / 1e6}] [amplitude [lindex $measured $k] $k] \
            [amplitude [lindex $fitted $k] $k] $residual]
        if {$k != $toneBin && $residual > $worstLevel} {
            set worst $k
            set worstLevel $residual
        }
    }
    set labels [productLabels $count]
    set present [expr {$tone * 10.0 ** (-[dict get $settings present] / 20.0)}]

    # Print the table of bins
    if {[dict get $settings bins]} {
        say "spectrum bins: MHz, measured, ideal, residual (dBc), ideal line,\
            every k,m up to order [dict get $settings order]"
        foreach row $rows label $labels {
            lassign $row frequency level ideal residual
            say [format "%8.3f %9.2f %9.2f %9.2f  %-7s %s" $frequency \
                [decibel [expr {$level / $tone}]] [decibel [expr {$ideal / $tone}]] \
                [decibel [expr {$residual / $tone}]] \
                [expr {$ideal >= $present ? "present" : "absent"}] \
                [expr {$label eq "" ? "-" : [join $label " "]}]]
        }
    }

    # Write the data table on request
    if {[dict get $settings table] ne ""} {
        writeTable [dict get $settings table] $rows $tone $present
        say "spectrum: table written to [dict get $settings table]"
    }

    # Report the figures
    set worstRow [lindex $rows $worst]
    set worstLabel [lindex $labels $worst]
    set figures [dict create \
        spur_dbc [decibel [expr {$worstLevel / $tone}]] \
        tone_dbfs [decibel [expr {$tone / [dict get $settings fullscale]}]]]
    if {$mode eq "sum"} {
        dict set figures difference_dbc \
            [decibel [expr {[lindex $residuals $differenceBin] / $tone}]]
    }
    say [format "spectrum: largest residual in bin %d at %.3f MHz (k,m %s),\
        %s in the ideal" $worst [lindex $worstRow 0] \
        [expr {$worstLabel eq "" ? "none" : [join $worstLabel " "]}] \
        [expr {[lindex $worstRow 2] >= $present ? "present" : "absent"}]]
    say [format "spectrum: run time %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
    dict for {name value} $figures {
        say [format "%s = %.3f" $name $value]
    }
    return [dict create figures $figures worst [lindex $worstRow 0] \
        delays [list $delayA $delayB] edges [list $usedA $usedB]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {spectrum::analyse $argv} message]} {
        puts stderr "spectrum: error: $message"
        exit 1
    }
}
