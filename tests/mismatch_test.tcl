#!/usr/bin/env tclsh
# Mismatch spur tests

package require Tcl 8.6

namespace eval mismatchTest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable tool [file join $root tools mismatch_spur.tcl]
    variable scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        mismatch_test.[pid]]
    variable units {1 6 10 38}
    variable unitCurrent 2.5e-6
    variable passed 0
    variable failed 0
    variable misses {}
}

# Write one cells log
#
# Scale is a dictionary from slice and set to a factor, and garble
# removes or spoils one line.
proc mismatchTest::writeLog {name {scale {}} {garble none}} {
    variable scratch
    variable units
    variable unitCurrent
    set path [file join $scratch $name.log]
    set channel [open $path w]
    puts $channel "cells: written by tests/mismatch_test.tcl"
    for {set slice 0} {$slice < 5} {incr slice} {
        foreach set {V W} {
            set factor 1.0
            if {[dict exists $scale $slice $set]} {
                set factor [dict get $scale $slice $set]
            }
            foreach weight {0 1 2 3} count $units {
                set current [expr {$count * $unitCurrent * $factor}]
                set line [format "weight_current %d %s %d %.9e %.9e" $slice $set $weight \
                    $current $current]
                if {$slice == 2 && $set eq "W" && $weight == 3} {
                    switch -- $garble {
                        missing { continue }
                        nan { set line "weight_current 2 W 3 nan nan" }
                        negative { set line [format "weight_current 2 W 3 %.9e %.9e" \
                            [expr {-$current}] $current] }
                    }
                }
                puts $channel $line
            }
        }
    }
    close $channel
    return $path
}

# Run the tool on one log
proc mismatchTest::run {path args} {
    variable tool
    variable scratch
    set errors [file join $scratch stderr.txt]
    set status [catch {exec [info nameofexecutable] $tool {*}$args $path 2> $errors} output]
    set channel [open $errors]
    set message [string trim [read $channel]]
    close $channel
    set spur {}
    regexp -line {^mismatch_spur_dbc = (\S+)$} $output -> spur
    return [dict create status $status message $message spur $spur]
}

# Record one check
#
# Writes pass or FAIL, the case name and the detail, separated by tabs.
proc mismatchTest::check {name ok detail} {
    variable passed
    variable failed
    variable misses
    set detail [string map {"\t" " " "\n" " "} $detail]
    if {$ok} {
        incr passed
        puts "pass\t$name\t$detail"
    } else {
        incr failed
        lappend misses $name
        puts "FAIL\t$name\t$detail"
    }
}

# Check a spur against its known level
proc mismatchTest::level {name result expected tolerance} {
    set value [dict get $result spur]
    set ok [expr {[dict get $result status] == 0 && $value ne ""
        && abs($value - $expected) <= $tolerance}]
    check $name $ok "mismatch_spur_dbc '$value', expected $expected within $tolerance dB,\
        exit [dict get $result status] [dict get $result message]"
}

# Check that a log was refused with a message
proc mismatchTest::refused {name result pattern} {
    set message [dict get $result message]
    set ok [expr {[dict get $result status] != 0 && [dict get $result spur] eq ""
        && [regexp -nocase -- $pattern $message]}]
    check $name $ok "exit [dict get $result status], '$message'"
}

proc mismatchTest::main {} {
    variable scratch
    variable passed
    variable failed
    variable misses
    file mkdir $scratch
    puts "mismatch_test: logs in $scratch"

    # Matched units leave the quantization of the levels alone
    #
    # The levels 1, 6, 10 and 38 units approximate the cosine products, and
    # the largest residual of that rounding is -77.6 dBc in difference mode.
    puts "case: matched units, difference mode"
    level "matched units leave the quantization spur" [run [writeLog matched]] -77.6 0.5

    # One slice 1 % high leaves an image of its phase
    #
    # The plan puts this image at -54 dBc, which sets the slice gain spread budget.
    puts "case: slice 2 high by 1 %, both sets"
    level "one slice 1 % high reads -54 dBc" \
        [run [writeLog slice [dict create 2 [dict create V 1.01 W 1.01]]]] -54.0 1.0

    # Logs that must be refused
    puts "case: logs that miss or spoil a weight"
    refused "missing weight line" [run [writeLog missing {} missing]] "lacks the current of slice 2 weight W3"
    refused "NaN current" [run [writeLog nan {} nan]] "unparsed weight line"
    refused "negative current" [run [writeLog negative {} negative]] "unparsed weight line"
    refused "missing log" [run [file join $scratch absent.log]] "cannot read"

    # Report
    file delete -force $scratch
    if {[llength $misses] > 0} {
        puts "mismatch_test: missed [join $misses {, }]"
    }
    puts "$passed passed, $failed failed"
    return [expr {$failed == 0 ? 0 : 1}]
}

exit [mismatchTest::main]
