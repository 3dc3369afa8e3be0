#!/usr/bin/env tclsh
# Synthetic mixer records

package require Tcl 8.6

namespace eval generate {
    variable pi [expr {acos(-1.0)}]
    variable options [dict create \
        out {} format binary kind ideal mode difference f1 5e6 f2 2.75e6 \
        t1 30e-9 t2 30e-9 delay1 0.0 delay2 0.0 gain 1e-3 levels exact \
        slice -1 slicegain 1.0 tones {} step 1e-9 jitter 0.3 rise 20e-12 \
        begin 0.0 end 8.5e-6 drop 0 garble none seed 7 signal idiff \
        clocks both vddd 1.2 clockrise 0.2e-9 rescale {} skipcorners {0 0}]
}

# Read the command line
proc generate::parseArguments {arguments} {
    variable options
    foreach {flag value} $arguments {
        set name [string range $flag 1 end]
        if {[string index $flag 0] ne "-" || ![dict exists $options $name]} {
            error "unknown argument '$flag'"
        }
        dict set options $name $value
    }
    if {[dict get $options out] eq ""} {
        error "option -out is required"
    }
}

# Product of two counter levels, normalised to the top product
proc generate::product {a b} {
    variable pi
    variable options
    set la [expr {cos(2.0 * $pi * $a / 10 + $pi / 10)}]
    set lb [expr {cos(2.0 * $pi * $b / 10 + $pi / 10)}]
    set value [expr {$la * $lb / cos($pi / 10) ** 2}]
    if {[dict get $options levels] eq "exact"} {
        return $value
    }

    # Round to the integer unit levels of a 55-unit set
    set magnitude [expr {abs($value)}]
    set best 0.0
    foreach level {0.0 21.0 34.0 55.0} {
        if {abs($magnitude - $level / 55.0) < abs($magnitude - $best)} {
            set best [expr {$level / 55.0}]
        }
    }
    return [expr {$value < 0 ? -$best : $best}]
}

# Output of the five slices for two counter states
proc generate::level {stateA stateB} {
    variable options
    set sign [expr {[dict get $options mode] eq "sum" ? -1 : 1}]
    set sum 0.0
    for {set n 0} {$n < 5} {incr n} {
        set a [expr {($stateA + 2 * $n) % 10}]
        set b [expr {($stateB + $sign * 2 * $n) % 10}]
        set weight [expr {$n == [dict get $options slice] ? [dict get $options slicegain] : 1.0}]
        set sum [expr {$sum + $weight * [product $a $b]}]
    }
    return [expr {[dict get $options gain] * $sum / 5.0}]
}

# Clock edges of one clock, mid-swing of each rising edge
proc generate::clockEdges {clock} {
    variable options
    set end [expr {[dict get $options end] + 1e-9}]
    set first [dict get $options t$clock]
    set period [expr {0.1 / [dict get $options f$clock]}]
    set edges {}
    for {set j 0} {$first + $j * $period < $end} {incr j} {
        lappend edges [expr {$first + $j * $period}]
    }
    return $edges
}

# Counter steps as time, level change
proc generate::steps {} {
    variable options
    set edges {}
    foreach clock {1 2} {
        set delay [dict get $options delay$clock]
        foreach edge [clockEdges $clock] {
            lappend edges [list [expr {$edge + $delay}] $clock]
        }
    }
    set stateA 0
    set stateB 0
    set previous [level 0 0]
    set result {}
    foreach edge [lsort -real -index 0 $edges] {
        lassign $edge time clock
        if {$clock == 1} {
            set stateA [expr {($stateA + 1) % 10}]
        } else {
            set stateB [expr {($stateB + 1) % 10}]
        }
        set next [level $stateA $stateB]
        lappend result $time [expr {$next - $previous}]
        set previous $next
    }
    return [list [level 0 0] $result]
}

# Sample times, a jittered grid plus every ramp corner
proc generate::sampleTimes {stepList} {
    variable options
    set begin [dict get $options begin]
    set end [dict get $options end]
    set step [dict get $options step]
    set jitter [dict get $options jitter]
    set half [expr {0.5 * [dict get $options rise]}]
    set times [list $begin]
    set t $begin
    while {1} {
        set t [expr {$t + $step * (1.0 + $jitter * (2.0 * rand() - 1.0))}]
        if {$t >= $end} break
        lappend times $t
    }
    lappend times $end
    set corners {}
    foreach {time change} $stepList {
        lappend corners [expr {$time - $half}] [expr {$time + $half}]
    }

    # Add the corners of both clock vectors
    # As ngspice does, leave out the corners of every Nth clock period when
    # -skipcorners gives N for that clock.
    set edge [expr {0.5 * [dict get $options clockrise]}]
    foreach clock {1 2} skip [dict get $options skipcorners] {
        set period [expr {0.1 / [dict get $options f$clock]}]
        set index 0
        foreach rise [clockEdges $clock] {
            incr index
            if {$skip > 0 && $index % $skip == 0} continue
            foreach offset [list -$edge $edge [expr {0.5 * $period - $edge}] \
                    [expr {0.5 * $period + $edge}]] {
                lappend corners [expr {$rise + $offset}]
            }
        }
    }

    # Add the time of the gain change
    if {[llength [dict get $options rescale]] == 2} {
        lappend corners [lindex [dict get $options rescale] 0]
    }
    foreach corner $corners {
        if {$corner > $begin && $corner < $end} { lappend times $corner }
    }
    return [lsort -real -unique $times]
}

# Clock vector at one time, low before its first edge
proc generate::clockValue {clock t} {
    variable options
    set high [dict get $options vddd]
    set rise [dict get $options clockrise]
    set period [expr {0.1 / [dict get $options f$clock]}]
    set since [expr {$t - [dict get $options t$clock] + 0.5 * $rise}]
    if {$since < 0.0} { return 0.0 }

    # Place the time within its clock period
    set phase [expr {$since - floor($since / $period) * $period}]
    if {$phase < $rise} { return [expr {$high * $phase / $rise}] }
    if {$phase < 0.5 * $period} { return $high }
    if {$phase < 0.5 * $period + $rise} {
        return [expr {$high * (1.0 - ($phase - 0.5 * $period) / $rise)}]
    }
    return 0.0
}

# Waveform at each sample time
proc generate::waveform {} {
    variable options
    variable pi
    lassign [steps] initial stepList
    set times [sampleTimes $stepList]
    set rise [dict get $options rise]
    set half [expr {0.5 * $rise}]
    set count [expr {[llength $stepList] / 2}]
    set done 0
    set settled $initial
    set values {}
    set clocks {}
    lassign [concat [dict get $options rescale] {Inf 1.0}] rescaleTime rescaleFactor
    foreach t $times {
        # Add the ramps that have finished
        while {$done < $count && [lindex $stepList [expr {2 * $done}]] + $half <= $t} {
            set settled [expr {$settled + [lindex $stepList [expr {2 * $done + 1}]]}]
            incr done
        }

        # Add the ramps in progress
        set value $settled
        for {set i $done} {$i < $count} {incr i} {
            set time [lindex $stepList [expr {2 * $i}]]
            if {$time - $half >= $t} break
            set part [expr {($t - $time + $half) / $rise}]
            set value [expr {$value + $part * [lindex $stepList [expr {2 * $i + 1}]]}]
        }
        if {[dict get $options kind] eq "tone"} { set value 0.0 }

        # Add the plain tones
        foreach {frequency amplitude phase} [dict get $options tones] {
            set value [expr {$value + $amplitude * cos(2.0 * $pi * $frequency * $t + $phase)}]
        }

        # Scale the whole output after the gain change
        if {$t >= $rescaleTime} { set value [expr {$value * $rescaleFactor}] }
        lappend values $value
        lappend clocks [clockValue 1 $t] [clockValue 2 $t]
    }
    return [list $times $values $clocks]
}

# Raw file in the ngspice layout
proc generate::writeRaw {times values clocks} {
    variable options
    set points [llength $times]
    set written [expr {$points - [dict get $options drop]}]
    set garble [dict get $options garble]
    set withClocks [expr {[dict get $options clocks] eq "both"}]

    # Plant a value that is not a number
    if {$garble in {nan inf}} {
        set index [expr {$points / 2}]
        lset values $index [dict get {nan NaN inf Inf} $garble]
    }

    # Write the header
    set channel [open [dict get $options out] wb]
    puts $channel "Title: synthetic mixer record from tests/cases/spectrum_generate.tcl"
    puts $channel "Date: none"
    puts $channel "Plotname: Transient Analysis"
    puts $channel "Flags: real"
    puts $channel "No. Variables: [expr {$withClocks ? 5 : 3}]"
    if {$garble eq "points"} {
        puts $channel "No. Points: [expr {$points}]x"
    } else {
        puts $channel "No. Points: $points"
    }
    if {$garble ne "variables"} {
        puts $channel "Variables:"
    }
    puts $channel "\t0\ttime\ttime"
    puts $channel "\t1\tv(outp)\tvoltage"
    puts $channel "\t2\t[dict get $options signal]\tcurrent"
    if {$withClocks} {
        puts $channel "\t3\tv(ck1)\tvoltage"
        puts $channel "\t4\tv(ck2)\tvoltage"
    }

    # Write the values, short by the dropped points
    if {[dict get $options format] eq "binary"} {
        puts $channel "Binary:"
        set data {}
        foreach t [lrange $times 0 $written-1] v [lrange $values 0 $written-1] \
                {c1 c2} [lrange $clocks 0 [expr {2 * $written - 1}]] {
            if {[string is double -strict $v] && ![catch {expr {$v * 0.0}}]} {
                set outp [expr {0.6 + 250.0 * $v}]
            } else {
                set outp $v
            }
            lappend data $t $outp $v
            if {$withClocks} { lappend data $c1 $c2 }
        }
        puts -nonewline $channel [binary format q* $data]
    } else {
        puts $channel "Values:"
        set index 0
        foreach t [lrange $times 0 $written-1] v [lrange $values 0 $written-1] \
                {c1 c2} [lrange $clocks 0 [expr {2 * $written - 1}]] {
            puts $channel [format " %d\t%.16e" $index $t]
            if {[string is double -strict $v] && ![catch {expr {$v * 0.0}}]} {
                puts $channel [format "\t%.16e" [expr {0.6 + 250.0 * $v}]]
                puts $channel [format "\t%.16e" $v]
            } else {
                puts $channel "\t$v"
                puts $channel "\t$v"
            }
            if {$withClocks} {
                puts $channel [format "\t%.16e" $c1]
                puts $channel [format "\t%.16e" $c2]
            }
            incr index
        }
    }
    close $channel
    return $written
}

proc generate::main {arguments} {
    variable options
    parseArguments $arguments
    expr {srand([dict get $options seed])}
    lassign [waveform] times values clocks
    set written [writeRaw $times $values $clocks]
    puts "generate: wrote $written of [llength $times] points to [dict get $options out]"
}

if {[catch {generate::main $argv} message]} {
    puts stderr "generate: error: $message"
    exit 1
}
