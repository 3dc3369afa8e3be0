#!/usr/bin/env tclsh
# Logic record tests

package require Tcl 8.6
source [file join [file dirname [file dirname [file normalize [info script]]]] tools logic_record.tcl]

namespace eval recordTest {
    variable scratch [file join [file dirname [file dirname [file normalize [info script]]]] build tests record]
    variable passed 0
    variable failed 0
}

# Report one case
proc recordTest::check {name ok detail} {
    variable passed
    variable failed
    if {$ok} {
        incr passed
        puts "pass\t$name\t$detail"
    } else {
        incr failed
        puts "FAIL\t$name\t$detail"
    }
}

# Expect an error that matches a pattern
proc recordTest::expectError {name pattern script} {
    if {[catch {uplevel 1 $script} message]} {
        check $name [string match $pattern $message] $message
    } else {
        check $name 0 "no error"
    }
}

# Write a small record file
proc recordTest::writeRecord {path lines {closed 1}} {
    set channel [open $path w]
    puts $channel "# edemix logic record: time_ns rail bit level"
    foreach line $lines { puts $channel $line }
    if {$closed} { puts $channel "# end of record at 100.0000 ns" }
    close $channel
    return $path
}

# Record lines of bit 0 rising at t and every other rail held low or high
proc recordTest::quietRails {} {
    set lines {}
    for {set bit 0} {$bit < 40} {incr bit} {
        lappend lines "1.5000 T $bit 0" "1.5000 C $bit 1"
    }
    return $lines
}

# STA windows with every arc from 1.0 to 1.2 ns after either clock
proc recordTest::windows {} {
    set windows [dict create]
    foreach clock {CK1 CK2} {
        foreach rail {T C} {
            for {set bit 0} {$bit < 40} {incr bit} {
                dict set windows $clock $rail $bit {1 1.0 1.2 0 1.0 1.2}
            }
        }
    }
    return $windows
}

proc recordTest::run {} {
    variable scratch
    variable passed
    variable failed
    file delete -force $scratch
    file mkdir $scratch
    set options [dict create first 30.0 f1 5e6 f2 2.75e6]

    # Check the corner choice
    puts "record_test: Liberty corner of each logic supply"
    check "1.08 V takes the slow Liberty" [expr {[record::library 1.08] eq "slow"}] [record::library 1.08]
    check "1.32 V takes the fast Liberty" [expr {[record::library 1.32] eq "fast"}] [record::library 1.32]
    expectError "a supply between corners fails" "no Liberty corner*" { record::library 1.15 }

    # Hold edges to the STA window
    puts "record_test: holding recorded edges to the STA window"
    set path [writeRecord [file join $scratch inside.txt] \
        [concat [quietRails] {"31.1000 T 0 1" "31.1100 C 0 0"}]]
    set edges [record::readEdges $path 20.0 100.0]
    check "an edge 1.1 ns after a clock edge passes" \
        [expr {![catch {record::check $edges [windows] $options typical} message]}] \
        [expr {[info exists message] ? $message : ""}]
    set path [writeRecord [file join $scratch early.txt] \
        [concat [quietRails] {"30.9700 T 0 1" "30.9800 C 0 0"}]]
    set edges [record::readEdges $path 20.0 100.0]
    expectError "an edge 0.03 ns before the earliest arrival fails" "2 of 2 recorded edges fall outside*" {
        record::check $edges [windows] $options typical
    }

    # Pass an edge between two close launches
    # CK1 and CK2 both rise at 30 ns. With CK2's arcs 0.3 ns later than CK1's,
    # an edge at 31.25 ns fits neither clock alone but lies between the two.
    set skewed [windows]
    foreach rail {T C} {
        for {set bit 0} {$bit < 40} {incr bit} { dict set skewed CK2 $rail $bit {1 1.3 1.5 0 1.3 1.5} }
    }
    set path [writeRecord [file join $scratch between.txt] \
        [concat [quietRails] {"31.2500 T 0 1" "31.2500 C 0 0"}]]
    set edges [record::readEdges $path 20.0 100.0]
    set accepted [expr {![catch {record::check $edges $skewed $options typical} result]}]
    check "an edge between close launches of both clocks passes as a two-launch edge" \
        [expr {$accepted && [dict get $result two_launch] == 2}] $result
    set path [writeRecord [file join $scratch apart.txt] \
        [concat [quietRails] {"51.2500 T 0 1" "51.2500 C 0 0"}]]
    set edges [record::readEdges $path 20.0 100.0]
    expectError "the same delay after a lone CK1 edge fails" "2 of 2 recorded edges fall outside*" {
        record::check $edges $skewed $options typical
    }

    # Refuse broken records
    puts "record_test: refusing broken records"
    set path [writeRecord [file join $scratch short.txt] [quietRails] 0]
    expectError "a record with no end mark fails" "*ends before*" { record::readEdges $path 20.0 100.0 }
    set path [writeRecord [file join $scratch unknown.txt] [lrange [quietRails] 2 end]]
    expectError "a rail unknown at the reset's release fails" "T0 is 'x' when the reset is released" { record::readEdges $path 20.0 100.0 }
    set path [writeRecord [file join $scratch equal.txt] [concat [quietRails] {"1.6000 C 0 0"}]]
    set edges [record::readEdges $path 20.0 100.0]
    expectError "rails equal after reset fail" "T0 and C0 are equal after reset" { record::pairs $edges }
    set path [writeRecord [file join $scratch lone.txt] [concat [quietRails] {"31.1000 T 0 1"}]]
    set edges [record::readEdges $path 20.0 100.0]
    expectError "a true rail that moves alone and stays fails" "T0 and C0 are equal at the end*" { record::pairs $edges }
    set path [writeRecord [file join $scratch stuck.txt] [concat [quietRails] {"31.1000 T 0 1" "33.1000 C 0 0"}]]
    set edges [record::readEdges $path 20.0 100.0]
    expectError "rails equal for 2 ns fail" "T0 and C0 stay equal from 31.1000 to 33.1000 ns" { record::pairs $edges }

    # Tell transitions from glitches
    puts "record_test: pairing the rails"
    set path [writeRecord [file join $scratch glitch.txt] \
        [concat [quietRails] {"31.1000 T 0 1" "31.2000 T 0 0" "41.1000 C 0 0" "41.1200 T 0 1"}]]
    set edges [record::readEdges $path 20.0 100.0]
    lassign [record::pairs $edges] events glitches
    check "a pulse on one rail is a glitch, not a transition" \
        [expr {[llength $glitches] == 1 && [llength $events] == 1}] "events $events, glitches $glitches"
    lassign [lindex $events 0] time bit level skew
    check "a transition sits at the mean of its rails with T minus C as skew" \
        [expr {abs($time - 41.11) < 1e-9 && $bit == 0 && $level == 1 && abs($skew - 0.02) < 1e-9}] \
        "time $time, bit $bit, level $level, skew $skew"

    # Start the switching instants at the reset levels
    puts "record_test: writing the switching instants"
    lassign [record::pairs $edges] events glitches initial
    set path [record::writeSwitching [file join $scratch switching.txt] $events $initial 0.0]
    set channel [open $path]
    set lines [lsearch -all -inline -not -glob [split [read $channel] \n] "#*"]
    close $channel
    check "the switching instants start with every bit's reset level at time zero" \
        [expr {[lindex $lines 0] eq "0.0000 0 0" && [lindex $lines 1] eq "0.0000 1 0" && [lindex $lines 40] eq "41.1100 0 1"}] \
        "[lrange $lines 0 1] ... [lindex $lines 40]"

    # Write the rails
    puts "record_test: writing the rails"
    set path [writeRecord [file join $scratch close.txt] \
        [concat [quietRails] {"31.1000 T 0 1" "31.1000 C 0 0" "31.2000 T 0 0" "31.2000 C 0 1"}]]
    set edges [record::readEdges $path 20.0 100.0]
    set slews [dict create]
    foreach rail {T C} {
        for {set bit 0} {$bit < 40} {incr bit} { dict set slews $rail $bit {0.12 0.12} }
    }
    foreach breakpoints {1 0} {
        set rails [record::writeRails [file join $scratch rails_$breakpoints.spice] $edges $slews 1.2 $breakpoints]
        set channel [open $rails]
        set text [read $channel]
        close $channel
        set times [regexp -all -inline {[0-9.]+n} [lindex [regexp -inline {T0 0 [^\n]*\n(\+[^\n]*\n)+} $text] 0]]
        set ordered 1
        set previous -1.0
        foreach time $times {
            set value [string trimright $time n]
            if {$value <= $previous} { set ordered 0 }
            set previous $value
        }
        check "rail corners stay in time order with breakpoints $breakpoints" \
            [expr {$ordered && [llength $times] == 4}] "[llength $times] corners: [join $times]"
    }

    puts "$passed passed, $failed failed"
    return $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [expr {[recordTest::run] > 0}]
}
