#!/usr/bin/env tclsh
# Project test runner

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set started [clock milliseconds]

set suites {
    tests/weights_test.tcl
    tests/deck_values_test.tcl
    tests/spectrum_test.tcl
    tests/range_test.tcl
    tests/mismatch_test.tcl
    tests/logic_codes.tcl
    tests/logic_reset.tcl
    tests/model_test.tcl
    tests/flow_test.tcl
    tests/record_test.tcl
    tests/slice_sweep_test.tcl
}

# Read the listed misses
# The format is described at the top of tests/misses.txt.
set listed [dict create]
set channel [open tests/misses.txt]
set number 0
foreach line [split [read $channel] \n] {
    incr number
    if {[regexp {^\s*(#|$)} $line]} continue
    set fields [split $line \t]
    if {[llength $fields] != 3 || [lsearch -exact $fields ""] >= 0} {
        puts "run_all: tests/misses.txt line $number does not hold suite, case and reason\
            separated by tabs: '$line'"
        puts "0 passed, 1 failed"
        exit 1
    }
    lassign $fields suite name reason
    dict set listed "$suite\t$name" $reason
}
close $channel

# Case name of one result line
#
# Suites print pass or FAIL, the whole case name and the detail, separated
# by tabs. An older suite prints "pass NAME (DETAIL)" after its own name and
# a colon, and its case name is read up to the first " (".
proc resultLine {line} {
    if {[regexp {^(pass|FAIL)\t([^\t]+)(\t|$)} $line -> verdict name]} {
        return [list $verdict $name]
    }
    if {[regexp {^(?:\w+: )?(pass|FAIL) (.+?)(?: \(.*\))?$} $line -> verdict name]} {
        return [list $verdict $name]
    }
    return {}
}

set passed 0
set failed 0
set misses {}
set cured {}
set broken {}

# Run each suite and read its closing line
foreach suite $suites {
    puts "run_all: $suite"
    set status [catch {exec [info nameofexecutable] $suite 2>@1} output]
    puts $output
    set tail [file tail $suite]

    set counted 0
    set names {}
    set seen {}
    foreach line [split $output \n] {
        if {[regexp {^(\d+) passed, (\d+) failed} $line -> p f]} {
            incr passed $p
            incr failed $f
            set counted 1
        }
        set result [resultLine $line]
        if {$result ne ""} {
            lassign $result verdict name
            lappend seen $name
            if {$verdict eq "FAIL"} {
                lappend names $name
            } elseif {[dict exists $listed "$tail\t$name"]} {
                lappend cured "$tail\t$name"
            }
        }
        if {[regexp {^unknown_outputs = (\d+)$} $line -> unknown]} {
            set counted 1
            lappend seen unknown_outputs
            if {$unknown == 0} {
                incr passed
                if {[dict exists $listed "$tail\tunknown_outputs"]} { lappend cured "$tail\tunknown_outputs" }
            } else {
                incr failed
                lappend names unknown_outputs
            }
        }
    }

    # Sort failures into listed misses and breakage
    if {!$counted} {
        lappend broken "$suite (no closing line, exit $status)"
        continue
    }
    foreach name $names {
        if {[dict exists $listed "$tail\t$name"]} {
            lappend misses "$tail\t$name"
        } else {
            lappend broken "$tail\t$name"
        }
    }
    if {$status != 0 && [llength $names] == 0} {
        lappend broken "$suite (exit $status with no failed case named)"
    }

    # Find listed misses of this suite that did not run
    foreach key [dict keys $listed "$tail\t*"] {
        set name [lindex [split $key \t] 1]
        if {$name ni $seen} { lappend broken "$key (listed miss that did not run)" }
    }
}

# Catch listed misses of suites that are not run
foreach key [dict keys $listed] {
    set suite [lindex [split $key \t] 0]
    if {[lsearch -exact [lmap path $suites {file tail $path}] $suite] < 0} {
        lappend broken "$key (listed miss of a suite that is not run)"
    }
}

foreach miss $misses { puts "run_all: listed miss\t$miss" }
foreach item $cured { puts "run_all: listed miss now passes, remove it from tests/misses.txt\t$item" }
foreach item $broken { puts "run_all: FAILED\t$item" }
puts [format "run_all: run time %.0f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
puts "$passed passed, $failed failed"
exit [expr {[llength $broken] > 0}]
