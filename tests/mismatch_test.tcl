#!/usr/bin/env tclsh
# Mismatch spur tests

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] case_common.tcl]

namespace eval mismatchTest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable tool [file join $root tools mismatch_spur.tcl]
    variable scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        mismatch_test.[pid]]
    variable units {1 6 10 38}
    variable unitCurrent 2.5e-6
    namespace import ::cases::*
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
    set result [runTool $scratch $tool [concat $args [list $path]]]
    set spur {}
    regexp -line {^mismatch_spur_dbc = (\S+)$} [dict get $result output] -> spur
    return [dict set result spur $spur]
}

# Check a spur against its known level
proc mismatchTest::level {name result expected tolerance} {
    set value [dict get $result spur]
    set ok [expr {[dict get $result status] == 0 && $value ne ""
        && abs($value - $expected) <= $tolerance}]
    check $name $ok "mismatch_spur_dbc '$value', expected $expected within $tolerance dB,\
        exit [dict get $result status] [dict get $result message]"
}

proc mismatchTest::main {} {
    variable scratch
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
    refused "missing weight line" [run [writeLog missing {} missing]] spur "lacks the current of slice 2 weight W3"
    refused "NaN current" [run [writeLog nan {} nan]] spur "unparsed weight line"
    refused "negative current" [run [writeLog negative {} negative]] spur "unparsed weight line"
    refused "missing log" [run [file join $scratch absent.log]] spur "cannot read"

    # Report
    file delete -force $scratch
    return [report mismatch_test]
}

exit [mismatchTest::main]
