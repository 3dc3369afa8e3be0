#!/usr/bin/env tclsh
# Range step tests

package require Tcl 8.6

namespace eval rangeTest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable tool [file join $root tools range_post.tcl]
    variable generator [file join $root tests cases spectrum_generate.tcl]
    variable scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        range_test.[pid]]
    variable passed 0
    variable failed 0
    variable misses {}
}

# Write one run folder with its range record
proc rangeTest::folder {name arguments} {
    variable generator
    variable scratch
    set path [file join $scratch $name]
    file mkdir $path
    exec [info nameofexecutable] $generator -out [file join $path range.raw] {*}$arguments
    return $path
}

# Run range_post on a folder
proc rangeTest::run {path} {
    variable tool
    variable scratch
    set errors [file join $scratch stderr.txt]
    set status [catch {exec [info nameofexecutable] $tool $path 2> $errors} output]
    set channel [open $errors]
    set message [string trim [read $channel]]
    close $channel
    set ratio {}
    regexp -line {^range_ratio = (\S+)$} $output -> ratio
    return [dict create status $status message $message ratio $ratio]
}

# Record one check
#
# Writes pass or FAIL, the case name and the detail, separated by tabs.
proc rangeTest::check {name ok detail} {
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

# Check the ratio against its known value
proc rangeTest::ratio {name result expected tolerance} {
    set value [dict get $result ratio]
    set ok [expr {[dict get $result status] == 0 && $value ne ""
        && abs($value - $expected) <= $tolerance}]
    check $name $ok "range_ratio '$value', expected $expected within $tolerance,\
        exit [dict get $result status] [dict get $result message]"
}

# Check that a run was refused with a message
proc rangeTest::refused {name result pattern} {
    set message [dict get $result message]
    set ok [expr {[dict get $result status] != 0 && [dict get $result ratio] eq ""
        && [regexp -nocase -- $pattern $message]}]
    check $name $ok "exit [dict get $result status], '$message'"
}

proc rangeTest::main {} {
    variable scratch
    variable passed
    variable failed
    variable misses
    file mkdir $scratch
    puts "range_test: records in $scratch"

    # Ideal mixer at 5 and 4 MHz, gain four times higher after 2 us
    #
    # A factor of 2 reads 0.5 or 0.125, swapped windows read 4.
    puts "case: ideal product of 0.25 mA, then 1 mA from 2 us"
    set path [folder ideal {-f1 5e6 -f2 4e6 -gain 0.25e-3 -rescale {2e-6 4.0} -end 4e-6}]
    ratio "known ratio of the ideal product" [run $path] 0.25 0.0005

    # Plain tone, three times higher after 2 us
    puts "case: 1 MHz tone of 0.1 mA, then 0.3 mA from 2 us"
    set path [folder tone {-kind tone -f1 5e6 -f2 4e6 -tones {1e6 1e-4 0.3} \
        -rescale {2e-6 3.0} -end 4e-6}]
    ratio "known ratio of a plain tone" [run $path] [expr {1.0 / 3.0}] 0.0005

    # Records that must be refused
    puts "case: records that miss a window"
    set path [folder late {-f1 5e6 -f2 4e6 -begin 0.6e-6 -end 4e-6}]
    refused "record starting at 0.6 us" [run $path] "starts at 0.6 us, after the low-range window"
    set path [folder short {-f1 5e6 -f2 4e6 -end 3.8e-6}]
    refused "record ending at 3.8 us" [run $path] "ends at 3.8 us"
    set path [folder nan {-f1 5e6 -f2 4e6 -end 4e-6 -garble nan}]
    refused "NaN sample" [run $path] "not a finite number"
    set path [file join $scratch empty]
    file mkdir $path
    refused "missing record" [run $path] "cannot read"

    # Report
    file delete -force $scratch
    if {[llength $misses] > 0} {
        puts "range_test: missed [join $misses {, }]"
    }
    puts "$passed passed, $failed failed"
    return [expr {$failed == 0 ? 0 : 1}]
}

exit [rangeTest::main]
