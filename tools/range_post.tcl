#!/usr/bin/env tclsh
# Range step figure

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools spectrum.tcl]

# Find the run folder
if {[llength $argv] > 0} {
    set dir [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set dir $env(SIGNOFF_DIR)
} else {
    puts stderr "range_post: no run folder given and SIGNOFF_DIR is not set"
    exit 1
}

set pi [expr {acos(-1.0)}]
set tone 1e6
set windows {low {0.5e-6 1.5e-6} high {3.0e-6 4.0e-6}}

# Correlate one window with the tone
#
# The record is piecewise linear between time points, so the trapezoid rule
# on the simulator's own points is exact for the signal and close for the
# tone. Both window ends are interpolated, so the window is exactly 1 us.
proc toneAmplitude {times samples start end} {
    global pi tone
    set first [spectrum::bisect $times $start]
    set last [spectrum::bisect $times $end]
    if {$first < 0 || $last <= $first} { error "no points between $start and $end s" }

    # Take the window ends and the points between them
    set points [list [list $start [spectrum::valueAt $times $samples $start]]]
    for {set i [expr {$first + 1}]} {$i <= $last} {incr i} {
        set t [lindex $times $i]
        if {$t > $start && $t < $end} { lappend points [list $t [lindex $samples $i]] }
    }
    lappend points [list $end [spectrum::valueAt $times $samples $end]]

    # Integrate the products with the tone
    set re 0.0
    set im 0.0
    set previous {}
    foreach point $points {
        lassign $point t x
        set w [expr {2.0 * $pi * $tone * $t}]
        set c [expr {$x * cos($w)}]
        set s [expr {$x * sin($w)}]
        if {$previous ne ""} {
            lassign $previous t0 c0 s0
            set re [expr {$re + 0.5 * ($c + $c0) * ($t - $t0)}]
            set im [expr {$im + 0.5 * ($s + $s0) * ($t - $t0)}]
        }
        set previous [list $t $c $s]
    }
    return [expr {2.0 * hypot($re, $im) / ($end - $start)}]
}

# Read the record
set raw [file join $dir range.raw]
puts "range_post: reading $raw"
if {[catch {
    lassign [spectrum::readRaw $raw idiff] times samples
    spectrum::checkFinite time $times
    spectrum::checkFinite idiff $samples
} message]} {
    puts stderr "range_post: $message"
    exit 1
}

# Check that the record holds both windows
set opens [lindex [dict get $windows low] 0]
set closes [lindex [dict get $windows high] 1]
if {[lindex $times 0] > $opens} {
    puts stderr "range_post: the record starts at [format %.4g [expr {[lindex $times 0] * 1e6}]] us,\
        after the low-range window opens at [format %.4g [expr {$opens * 1e6}]] us"
    exit 1
}
if {[lindex $times end] < $closes * (1.0 - 1e-9)} {
    puts stderr "range_post: the record ends at [format %.4g [expr {[lindex $times end] * 1e6}]] us,\
        before the high-range window closes at [format %.4g [expr {$closes * 1e6}]] us"
    exit 1
}
if {[catch {spectrum::checkMonotonic $times} message]} {
    puts stderr "range_post: $message"
    exit 1
}

# Compare the two windows
set low [toneAmplitude $times $samples {*}[dict get $windows low]]
set high [toneAmplitude $times $samples {*}[dict get $windows high]]
if {$high <= 0.0} {
    puts stderr "range_post: no 1 MHz tone at high range"
    exit 1
}
puts "range_post: tone amplitude [format %.4g $low] A at low range, [format %.4g $high] A at high range"
puts "range_ratio = [format %.5f [expr {$low / $high}]]"
