#!/usr/bin/env tclsh
# Flow bench report tests

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] case_common.tcl]

namespace eval flowTest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable tool [file join $root tools flow_bench.tcl]
    variable cases [file join $root tests cases]
    variable scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        flow_test.[pid]]
    variable figures {setup_slack_ns hold_slack_ns route_violations output_spread_ns}
    namespace import ::cases::*
}

# Read a test input
proc flowTest::lines {name} {
    variable cases
    set channel [open [file join $cases $name]]
    set text [read $channel]
    close $channel
    return [split [string trimright $text \n] \n]
}

# Write a variant of a test input into the scratch folder
proc flowTest::variant {name lines} {
    variable scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Run the bench on three reports and read its figures
proc flowTest::run {timing drc log} {
    variable tool
    variable scratch
    variable figures
    set result [runTool $scratch $tool [list -parse $timing $drc $log]]
    foreach figure $figures {
        set value {}
        regexp -line "^$figure = (\\S+)\$" [dict get $result output] -> value
        dict set result $figure $value
    }
    return $result
}

# Check every figure against its known value
proc flowTest::known {name result expected} {
    set ok [expr {[dict get $result status] == 0}]
    set detail {}
    dict for {figure value} $expected {
        set got [dict get $result $figure]
        if {$got eq "" || abs($got - $value) > 1e-4} { set ok 0 }
        lappend detail "$figure '$got' (expected $value)"
    }
    check $name $ok "[join $detail {, }], exit [dict get $result status] [dict get $result message]"
}

proc flowTest::main {} {
    variable cases
    variable scratch
    file mkdir $scratch
    puts "flow_test: variants in $scratch"

    set timing [lines flow_timing.rpt]
    set drc [file join $cases flow_route_drc.rpt]
    set log [file join $cases flow_route.log]
    set answer {setup_slack_ns 1.25 hold_slack_ns 0.2 route_violations 3 output_spread_ns 0.4}

    # Known answer
    puts "case: test reports with two setup lines, three violations and four spreads"
    known "known answer" [run [file join $cases flow_timing.rpt] $drc $log] $answer

    # Unequal values in both orders
    # Reversing the lines before the end line puts the larger setup slack and
    # the smaller spread last, and swapping the slow spreads moves the worst to CK1.
    puts "case: worst values in both orders"
    set reversed [concat [lreverse [lrange $timing 0 end-1]] [list [lindex $timing end]]]
    known "lines in reverse order" [run [variant reversed.rpt $reversed] $drc $log] $answer
    set swapped [lmap line $timing {
        string map {"CK1 slow nominal 0.300000 1.000000 1.300000" "CK1 slow nominal 0.400000 0.950000 1.350000"
                    "CK2 slow nominal 0.400000 0.950000 1.350000" "CK2 slow nominal 0.300000 1.000000 1.300000"} $line
    }]
    known "worst spread on CK1" [run [variant swapped.rpt $swapped] $drc $log] $answer

    # No violations
    puts "case: an empty router report after a clean last pass"
    set clean [variant clean.log [list {[INFO DRT-0199]   Number of violations = 7.} {[INFO DRT-0199]   Number of violations = 0.}]]
    known "clean route" [run [file join $cases flow_timing.rpt] [variant empty.rpt {}] $clean] \
        {setup_slack_ns 1.25 hold_slack_ns 0.2 route_violations 0 output_spread_ns 0.4}

    # Reports that must be refused
    puts "case: garbled, cut and missing reports"
    set garbled [lmap line $timing { string map {"hold_slack fast derated 0.200000" "hold_slack fast derated nan"} $line }]
    refused "hold slack that is not a number" [run [variant garbled.rpt $garbled] $drc $log] \
        output_spread_ns "hold_slack fast derated nan"
    refused "timing report without its end line" [run [variant cut.rpt [lrange $timing 0 end-1]] $drc $log] \
        output_spread_ns "no end line"
    set noFast [lsearch -all -inline -not -glob $timing "spread CK2 fast nominal*"]
    refused "timing report without the fast spread of CK2" [run [variant nofast.rpt $noFast] $drc $log] \
        output_spread_ns "no spread of CK2 at fast"
    refused "missing timing report" [run [file join $scratch none.rpt] $drc $log] \
        output_spread_ns "cannot read the timing report"
    set drcLines [lines flow_route_drc.rpt]
    refused "garbled router report" [run [file join $cases flow_timing.rpt] \
        [variant garbled_drc.rpt [lreplace $drcLines 1 1 "srcs net:CK1"]] $log] \
        route_violations "line 2 of .* is not understood"
    refused "router report that disagrees with its log" [run [file join $cases flow_timing.rpt] \
        [variant short_drc.rpt [lrange $drcLines 0 end-3]] $log] \
        route_violations "ends with 3 violations but .* lists 2"
    refused "missing router report" [run [file join $cases flow_timing.rpt] [file join $scratch none_drc.rpt] $log] \
        route_violations "cannot read the router report"
    refused "router log without a count" [run [file join $cases flow_timing.rpt] $drc [variant nocount.log {{[INFO DRT-0198] Complete detail routing.}}]] \
        route_violations "holds no count of violations"

    # Report
    file delete -force $scratch
    return [report flow_test]
}

exit [flowTest::main]
