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
# The record is piecewise linear between time points, so the trapezoid rule on
# the simulator's own points is exact for the signal and close for the tone.
proc toneAmplitude {times samples start end} {
    global pi tone
    set re 0.0
    set im 0.0
    set previous {}
    foreach t $times x $samples {
        if {$t < $start || $t > $end} {
            if {$t > $end && $previous ne ""} { break }
            continue
        }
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
    if {$previous eq ""} { error "no points between $start and $end s" }
    set span [expr {$end - $start}]
    return [expr {2.0 * hypot($re, $im) / $span}]
}

# Read the record
set raw [file join $dir range.raw]
puts "range_post: reading $raw"
if {[catch {spectrum::readRaw $raw idiff} record]} {
    puts stderr "range_post: $record"
    exit 1
}
lassign $record times samples
if {[lindex $times end] < 4.0e-6 * (1.0 - 1e-9)} {
    puts stderr "range_post: the record ends at [lindex $times end] s, before 4 us"
    exit 1
}

# Compare the two windows
set low [toneAmplitude $times $samples {*}[dict get $windows low]]
set high [toneAmplitude $times $samples {*}[dict get $windows high]]
puts "range_post: tone amplitude [format %.4g $low] A at low range, [format %.4g $high] A at high range"
puts "range_ratio = [format %.5f [expr {$low / $high}]]"
