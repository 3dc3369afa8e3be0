#!/usr/bin/env tclsh
# Numerical floor of the transient

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root tools spectrum.tcl]

set out [file join $root build floor]
set tolerances {1e-3 1e-4}
set ranges {1 0}
set limits {1 -55.0 0 -50.0}
set f1 5e6
set f2 2.75e6

# Run one tt transient at one tolerance and range
# Two runs go at once, one thread each.
proc startRun {tolerance range} {
    global out
    set folder [file join $out reltol_${tolerance}_range_$range]
    file delete -force $folder
    puts "floor: starting tt tran, reltol $tolerance, range_high $range"
    return [open "|signoff sim signoff/edemix.toml tran --corner tt --at reltol=$tolerance\
        --at range_high=$range --at sum_mode=0 --at vdd=1.2 --at vddd=1.2 --out $folder 2>@1" r]
}

proc finishRun {channel} {
    set text [read $channel]
    if {[catch {close $channel} message]} {
        puts $text
        error "a floor run failed: $message"
    }
}

# Find the record of one run
proc record {tolerance range} {
    global out
    set folders [glob -nocomplain -type d [file join $out reltol_${tolerance}_range_$range spec tran *]]
    if {[llength $folders] != 1} {
        error "expected one run folder for reltol $tolerance, range_high $range, found [llength $folders]"
    }
    set raw [file join [lindex $folders 0] tran.raw]
    if {![file exists $raw]} {
        error "$raw is missing"
    }
    return $raw
}

# Averaged bins of one record
proc bins {raw count} {
    lassign [spectrum::readRaw $raw idiff] times samples
    spectrum::checkFinite idiff $samples
    spectrum::checkRecord $times
    return [spectrum::transform [spectrum::averageRecord $times $samples] $count]
}

# Run the four transients, two at a time
file mkdir $out
if {[lsearch $argv -reuse] < 0} {
    foreach range $ranges {
        set channels {}
        foreach tolerance $tolerances {
            lappend channels [startRun $tolerance $range]
        }
        foreach channel $channels { finishRun $channel }
    }
}

# Compare the records bin by bin
set spectrum::settings [dict merge $spectrum::defaults [dict create f1 $f1 f2 $f2]]
set window [expr {[dict get $spectrum::settings end] - [dict get $spectrum::settings start]}]
set count [expr {int(round($spectrum::bandTop * $window)) + 1}]
set toneBin [expr {int(round(abs($f1 - $f2) * $window))}]
set failed 0
foreach range $ranges {
    set fullscale [expr {$range ? 1e-3 : 0.25e-3}]
    set coarse [bins [record 1e-3 $range] $count]
    set fine [bins [record 1e-4 $range] $count]
    set tone [spectrum::amplitude [lindex $fine $toneBin] $toneBin]
    set worst 0.0
    set worstBin -1
    for {set k 0} {$k < $count} {incr k} {
        if {$k == $toneBin} continue
        lassign [lindex $coarse $k] ar ai
        lassign [lindex $fine $k] br bi
        set difference [spectrum::amplitude [list [expr {$ar - $br}] [expr {$ai - $bi}]] $k]
        if {$difference > $worst} {
            set worst $difference
            set worstBin $k
        }
    }
    lassign [lindex $coarse $toneBin] ar ai
    lassign [lindex $fine $toneBin] br bi
    set toneShift [expr {20.0 * log10(hypot($ar, $ai) / hypot($br, $bi))}]
    set floor [expr {20.0 * log10($worst / $tone)}]
    set bar [expr {[dict get $limits $range] - 10.0}]
    puts [format "floor: range_high %d, largest difference %.2f dBc (%.2f dBFS) at %.3f MHz,\
        tone moved %.4f dB" $range $floor [expr {20.0 * log10($worst / $fullscale)}] \
        [expr {$worstBin / $window / 1e6}] $toneShift]
    if {$floor > $bar} {
        puts [format "floor: range_high %d is above its bar of %.1f dBc" $range $bar]
        set failed 1
    } else {
        puts [format "floor: range_high %d is under its bar of %.1f dBc" $range $bar]
    }
}
exit $failed
