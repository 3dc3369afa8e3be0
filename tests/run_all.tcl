#!/usr/bin/env tclsh
# Project test runner

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set suites {
    tests/weights_test.tcl
    tests/spectrum_test.tcl
    tests/logic_codes.tcl
    tests/logic_reset.tcl
}

# Read the listed misses
# Each line of tests/misses.txt names a suite and a case that is known to fail,
# then the reason. Such a case is reported but does not fail the run.
set listed {}
set channel [open tests/misses.txt]
foreach line [split [read $channel] \n] {
    if {[regexp {^\s*(#|$)} $line]} continue
    lassign $line suite name
    lappend listed "$suite $name"
}
close $channel

set passed 0
set failed 0
set misses {}
set broken {}

# Run each suite and read its closing line
foreach suite $suites {
    puts "run_all: $suite"
    set status [catch {exec tclsh $suite 2>@1} output]
    puts $output

    set counted 0
    set names {}
    foreach line [split $output \n] {
        if {[regexp {^(\d+) passed, (\d+) failed} $line -> p f]} {
            incr passed $p
            incr failed $f
            set counted 1
        }
        if {[regexp {FAIL\s+(\S+)} $line -> name]} { lappend names $name }
        if {[regexp {^unknown_outputs = (\d+)$} $line -> unknown]} {
            set counted 1
            if {$unknown == 0} { incr passed } else { incr failed; lappend names unknown_outputs }
        }
    }

    # Sort failures into listed misses and breakage
    if {!$counted} {
        lappend broken "$suite (no closing line, exit $status)"
        continue
    }
    foreach name $names {
        if {"[file tail $suite] $name" in $listed} {
            lappend misses "[file tail $suite] $name"
        } else {
            lappend broken "[file tail $suite] $name"
        }
    }
    if {$status != 0 && [llength $names] == 0} {
        lappend broken "$suite (exit $status with no failed case named)"
    }
}

foreach miss $misses { puts "run_all: listed miss $miss" }
foreach item $broken { puts "run_all: FAILED $item" }
puts "$passed passed, $failed failed"
exit [expr {[llength $broken] > 0}]
