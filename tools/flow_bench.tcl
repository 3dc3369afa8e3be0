#!/usr/bin/env tclsh
# Logic flow bench

package require Tcl 8.6

namespace eval flowBench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable clocks {CK1 CK2}
    variable corners {slow fast}
    variable rails {T C}
    variable bits 40
}

# Finite number test
proc flowBench::isNumber {value} {
    if {![string is double -strict $value]} { return 0 }
    return [expr {![catch {expr {$value * 0.0}}]}]
}

# Read a whole file
proc flowBench::readText {path what} {
    if {![file isfile $path] || ![file readable $path]} { error "cannot read the $what $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Read the timing report of flow/timing.tcl
#
# Several slack lines may stand for one corner, and the worst counts. The
# spread of each clock and corner must come once without the derate, the
# slice skew once for each corner, and the report must close with its end
# line.
proc flowBench::readTiming {path} {
    variable clocks
    variable corners
    set text [readText $path "timing report"]
    set setup {}
    set hold {}
    set spreads [dict create]
    set skews [dict create]
    set closed 0
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*(#|$)} $line]} continue
        if {$closed} { error "line $number of $path follows the end line: '$line'" }
        set fields [regexp -all -inline {\S+} $line]
        if {$fields eq "end"} {
            set closed 1
        } elseif {[llength $fields] == 4 && [lindex $fields 0] eq "setup_slack"
                && [lrange $fields 1 2] eq "slow derated" && [isNumber [lindex $fields 3]]} {
            lappend setup [lindex $fields 3]
        } elseif {[llength $fields] == 4 && [lindex $fields 0] eq "hold_slack"
                && [lrange $fields 1 2] eq "fast derated" && [isNumber [lindex $fields 3]]} {
            lappend hold [lindex $fields 3]
        } elseif {[llength $fields] == 7 && [lindex $fields 0] eq "spread"} {
            lassign $fields - clock corner derate value earliest latest
            foreach figure [list $value $earliest $latest] {
                if {![isNumber $figure]} { error "line $number of $path holds '$figure' where a number belongs" }
            }
            if {$derate ni {derated nominal}} { error "line $number of $path names derate '$derate'" }
            if {abs($latest - $earliest - $value) > 1e-5} {
                error "line $number of $path gives a spread of $value between $earliest and $latest"
            }
            if {$derate eq "nominal"} {
                if {[dict exists $spreads "$clock $corner"]} { error "spread of $clock at $corner twice in $path" }
                dict set spreads "$clock $corner" $value
            }
        } elseif {[llength $fields] == 3 && [lindex $fields 0] eq "slice_skew"
                && [lindex $fields 1] in $corners && [isNumber [lindex $fields 2]] && [lindex $fields 2] >= 0} {
            lassign $fields - corner value
            if {[dict exists $skews $corner]} { error "slice skew at $corner twice in $path" }
            dict set skews $corner $value
        } else {
            error "line $number of $path is not understood: '$line'"
        }
    }
    if {!$closed} { error "$path has no end line, the report is cut short" }
    if {[llength $setup] == 0} { error "$path has no setup slack at the slow corner" }
    if {[llength $hold] == 0} { error "$path has no hold slack at the fast corner" }
    foreach clock $clocks {
        foreach corner $corners {
            if {![dict exists $spreads "$clock $corner"]} { error "$path has no spread of $clock at $corner" }
        }
        if {![dict exists $skews $corner]} { error "$path has no slice skew at $corner" }
    }
    return [dict create setup [tcl::mathfunc::min {*}$setup] hold [tcl::mathfunc::min {*}$hold] spreads $spreads \
        skews $skews]
}

# Count the violations of the detailed router
#
# The router writes one entry a violation, a type line and indented detail
# lines, and nothing at all when it leaves none. Its log closes each pass with
# the count, and the last pass must agree with the entries.
proc flowBench::readViolations {reportPath logPath} {
    set text [readText $reportPath "router report"]
    set count 0
    set number 0
    set inEntry 0
    foreach line [split $text \n] {
        incr number
        if {$line eq ""} continue
        if {[regexp {^violation type: \S} $line]} {
            incr count
            set inEntry 1
        } elseif {$inEntry && [regexp {^\s+(srcs:|bbox = )} $line]} {
            continue
        } else {
            error "line $number of $reportPath is not understood: '$line'"
        }
    }
    set log [readText $logPath "router log"]
    set passes [regexp -all -inline -line {Number of violations = (\d+)\.} $log]
    if {[llength $passes] == 0} { error "$logPath holds no count of violations" }
    set last [lindex $passes end]
    if {$last != $count} { error "$logPath ends with $last violations but $reportPath lists $count" }
    return $count
}

# Read the arrival table of flow/timing.tcl
#
# Each row holds corner, clock, rail, bit and the four arrivals. Every rail
# and bit must come once for each clock at the slow and fast corner. Returns
# a dictionary from corner, clock, rail and bit to the arrivals.
proc flowBench::readArrivals {path} {
    variable clocks
    variable corners
    variable rails
    variable bits
    set text [readText $path "arrival table"]
    set arrivals [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*(#|$)} $line]} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 8} { error "line $number of $path is not understood: '$line'" }
        lassign $fields corner clock rail bit
        if {$corner ni {slow typical fast} || $clock ni $clocks || $rail ni $rails
                || ![string is digit -strict $bit] || $bit >= $bits} {
            error "line $number of $path names no known corner, clock, rail and bit: '$line'"
        }
        foreach value [lrange $fields 4 end] {
            if {![isNumber $value]} { error "line $number of $path holds '$value' where a number belongs" }
        }
        set key [list $corner $clock $rail [scan $bit %d]]
        if {[dict exists $arrivals $key]} { error "line $number of $path repeats $key" }
        dict set arrivals $key [lrange $fields 4 end]
    }
    foreach corner $corners {
        foreach clock $clocks {
            foreach rail $rails {
                for {set bit 0} {$bit < $bits} {incr bit} {
                    if {![dict exists $arrivals [list $corner $clock $rail $bit]]} {
                        error "$path has no arrivals of $rail\[$bit\] after $clock at $corner"
                    }
                }
            }
        }
    }
    return $arrivals
}

# Largest skew between the rails of one bit at one corner
#
# A bit switches when T rises and C falls, or T falls and C rises, so the
# latest arrivals of those opposite edges are compared. Returns the skew and
# the clock, bit and T edge where it occurs.
proc flowBench::railSkew {arrivals corner} {
    variable clocks
    variable bits
    set worst {}
    foreach clock $clocks {
        for {set bit 0} {$bit < $bits} {incr bit} {
            lassign [dict get $arrivals [list $corner $clock T $bit]] - trueRise - trueFall
            lassign [dict get $arrivals [list $corner $clock C $bit]] - complementRise - complementFall
            foreach skew [list [expr {abs($trueRise - $complementFall)}] [expr {abs($trueFall - $complementRise)}]] \
                    edge {rising falling} {
                if {$worst eq "" || $skew > [lindex $worst 0]} { set worst [list $skew $clock $bit $edge] }
            }
        }
    }
    return $worst
}

# Print the figures of one run
# The router's report and log come in pairs, one for each routed design, and
# the violations of all of them add up.
proc flowBench::report {timingPath arrivalsPath routes} {
    variable clocks
    variable corners
    set timing [readTiming $timingPath]
    set arrivals [readArrivals $arrivalsPath]
    set violations 0
    foreach {reportPath logPath} $routes {
        set count [readViolations $reportPath $logPath]
        puts "flow_bench: $count violations in [file tail $reportPath] of [file tail [file dirname [file dirname $reportPath]]]"
        incr violations $count
    }

    # Show every spread, then the largest
    # The spread leaves the 5 % derate out: it would add a tenth of each
    # arrival, where the plan's 0.05 ns budget is for the skew between bits.
    set worst {}
    foreach clock $clocks {
        foreach corner $corners {
            set value [dict get $timing spreads "$clock $corner"]
            puts "flow_bench: spread after $clock at the $corner corner [format %.4f $value] ns, without the derate"
            if {$worst eq "" || $value > $worst} { set worst $value }
        }
    }

    # Show the rail skew of each corner, then the largest
    set skew {}
    foreach corner $corners {
        lassign [railSkew $arrivals $corner] value clock bit edge
        puts "flow_bench: rail skew at the $corner corner [format %.4f $value] ns, bit $bit after $clock with T $edge, without the derate"
        if {$skew eq "" || $value > $skew} { set skew $value }
    }

    # Show the slice skew of each corner, then the largest
    set sliceSkew {}
    foreach corner $corners {
        set value [dict get $timing skews $corner]
        puts "flow_bench: slice skew at the $corner corner [format %.4f $value] ns, without the derate"
        if {$sliceSkew eq "" || $value > $sliceSkew} { set sliceSkew $value }
    }

    puts "setup_slack_ns = [format %.4f [dict get $timing setup]]"
    puts "hold_slack_ns = [format %.4f [dict get $timing hold]]"
    puts "route_violations = $violations"
    puts "output_spread_ns = [format %.4f $worst]"
    puts "rail_skew_ns = [format %.4f $skew]"
    puts "slice_skew_ns = [format %.4f $sliceSkew]"
}

# Run the flow and read its reports
proc flowBench::main {arguments} {
    variable root
    set usage "usage: tclsh flow_bench.tcl \[-parse TIMING_REPORT ARRIVALS ROUTER_REPORT ROUTER_LOG ?ROUTER_REPORT ROUTER_LOG ...?\]"
    if {[lindex $arguments 0] eq "-parse"} {
        if {[llength $arguments] < 5 || [llength $arguments] % 2 != 1} { error $usage }
        report [lindex $arguments 1] [lindex $arguments 2] [lrange $arguments 3 end]
        return
    }
    if {[llength $arguments] != 0} { error $usage }

    # Run the flow from the sources
    # Every run starts from an empty folder, so the figures belong to the
    # sources as they stand. Under signoff the folder is the run's own.
    global env
    if {[info exists env(SIGNOFF_DIR)]} {
        set work [file join $env(SIGNOFF_DIR) flow]
    } else {
        set work [file join $root build flow]
    }
    puts "flow_bench: running tclsh flow/flow.tcl $work"
    set status [catch {exec [info nameofexecutable] [file join $root flow flow.tcl] $work >@stdout 2>@stderr} message]
    if {$status} { error "the flow failed: $message" }

    set routes {}
    foreach design {edemix_slice_logic edemix_logic} {
        set base [file join ihp-sg13g2 $design base]
        lappend routes [file join $work reports $base 5_route_drc.rpt] [file join $work logs $base 5_2_route.log]
    }
    report [file join $work timing.rpt] [file join $work edemix_arrivals.txt] $routes
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {flowBench::main $argv} message]} {
        puts stderr "flow_bench: FAIL $message"
        exit 1
    }
}
