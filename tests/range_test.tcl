#!/usr/bin/env tclsh
# Range step tests

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] case_common.tcl]

namespace eval rangeTest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable tool [file join $root tools range_post.tcl]
    variable generator [file join $root tests cases spectrum_generate.tcl]
    variable scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        range_test.[pid]]
    namespace import ::cases::*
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
    set result [runTool $scratch $tool [list $path]]
    set ratio {}
    regexp -line {^range_ratio = (\S+)$} [dict get $result output] -> ratio
    return [dict set result ratio $ratio]
}

# Check the ratio against its known value
proc rangeTest::ratio {name result expected tolerance} {
    set value [dict get $result ratio]
    set ok [expr {[dict get $result status] == 0 && $value ne ""
        && abs($value - $expected) <= $tolerance}]
    check $name $ok "range_ratio '$value', expected $expected within $tolerance,\
        exit [dict get $result status] [dict get $result message]"
}

proc rangeTest::main {} {
    variable scratch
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
    refused "record starting at 0.6 us" [run $path] ratio "starts at 0.6 us, after the low-range window"
    set path [folder short {-f1 5e6 -f2 4e6 -end 3.8e-6}]
    refused "record ending at 3.8 us" [run $path] ratio "ends at 3.8 us"
    set path [folder nan {-f1 5e6 -f2 4e6 -end 4e-6 -garble nan}]
    refused "NaN sample" [run $path] ratio "not a finite number"
    set path [file join $scratch empty]
    file mkdir $path
    refused "missing record" [run $path] ratio "cannot read"

    # Report
    file delete -force $scratch
    return [report range_test]
}

exit [rangeTest::main]
