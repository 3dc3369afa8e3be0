#!/usr/bin/env tclsh
# Numerical floor of the transient

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root tools spectrum.tcl]

set out [file join $root build floor]
set ranges {1 0}
set limits {1 -55.0 0 -50.0}
set f1 5e6
set f2 2.75e6

# Settings under test, the reference first
# The reference runs at reltol 1e-4 and trtol 1 with a breakpoint at every
# rail corner. Each candidate is reltol, trtol and rail_breakpoints.
set reference {1e-4 1 1}
set candidates {
    {1e-3 7 0}
    {1.5e-3 7 0}
    {2e-3 7 0}
}

# Runs at once, one thread each
set jobs 3
foreach {flag value} $argv {
    switch -- $flag {
        -jobs { set jobs $value }
        -reuse { }
        default {
            puts stderr "usage: tclsh tools/floor.tcl \[-jobs N\] \[-reuse 1\]"
            exit 1
        }
    }
}

# Folder of one run
proc folderOf {setting range} {
    global out
    lassign $setting reltol trtol breakpoints
    return [file join $out reltol_${reltol}_trtol_${trtol}_breakpoints_${breakpoints}_range_$range]
}

# Start one tt tran
# The run's output is read as it comes, and a run that ends frees its slot.
proc startRun {setting range} {
    global output
    lassign $setting reltol trtol breakpoints
    set folder [folderOf $setting $range]
    file delete -force $folder
    puts "floor: starting tt tran, reltol $reltol, trtol $trtol, rail_breakpoints $breakpoints, range_high $range"
    set channel [open "|signoff sim signoff/edemix.toml tran --corner tt --at reltol=$reltol --at trtol=$trtol\
        --at rail_breakpoints=$breakpoints --at range_high=$range --at sum_mode=0 --at vdd=1.2 --at vddd=1.2\
        --out $folder 2>@1" r]
    fconfigure $channel -blocking 0
    set output($channel) ""
    fileevent $channel readable [list readRun $channel]
    return $channel
}

# Read a run's output, and close it at its end
proc readRun {channel} {
    global output running failures
    append output($channel) [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        puts $output($channel)
        lappend failures $message
    }
    set index [lsearch -exact $running $channel]
    set running [lreplace $running $index $index]
}

# Run folder of one setting
proc runFolder {setting range} {
    set folders [glob -nocomplain -type d [file join [folderOf $setting $range] spec tran *]]
    if {[llength $folders] != 1} {
        error "expected one run folder for [join $setting], range_high $range, found [llength $folders]"
    }
    return [lindex $folders 0]
}

# Transient time of one run, from ngspice's own count
proc runTime {setting range} {
    set log [file join [runFolder $setting $range] tran.log]
    if {![file readable $log]} { error "$log is missing" }
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {![regexp -line {^Transient analysis time = (\S+)} $text -> seconds]
            || ![regexp -line {^Transient timepoints = (\d+)} $text -> points]} {
        error "$log has no transient time or point count"
    }
    return [list $seconds $points]
}

# Spur figure and clock-path delays that the run's own spectrum printed
proc runFigures {setting range} {
    set log [file join [runFolder $setting $range] command.log]
    if {![file readable $log]} { error "$log is missing" }
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {![regexp -line {^spur_dbc = (\S+)} $text -> spur]
            || ![regexp -line {measured delays (\S+) ns \(CK1.*and (\S+) ns \(CK2} $text -> delay1 delay2]} {
        error "$log has no spur figure or measured delays"
    }
    return [list $spur $delay1 $delay2]
}

# Averaged bins of one record
proc bins {setting range count} {
    set raw [file join [runFolder $setting $range] tran.raw]
    lassign [spectrum::readRaw $raw idiff] times samples
    spectrum::checkFinite idiff $samples
    spectrum::checkRecord $times
    return [spectrum::transform [spectrum::averageRecord $times $samples] $count]
}

# Run every setting at both ranges, a count of runs at a time
file mkdir $out
if {[lsearch $argv -reuse] < 0} {
    set queue {}
    foreach range $ranges {
        foreach setting [concat [list $reference] $candidates] { lappend queue [list $setting $range] }
    }
    set running {}
    set failures {}
    while {[llength $queue] > 0 || [llength $running] > 0} {
        while {[llength $running] < $jobs && [llength $queue] > 0} {
            set queue [lassign $queue next]
            lappend running [startRun {*}$next]
        }
        vwait running
    }
    if {[llength $failures] > 0} {
        puts "floor: [llength $failures] runs failed: [join $failures {; }]"
        exit 1
    }
}

# Compare each candidate with the reference bin by bin
set spectrum::settings [dict merge $spectrum::defaults [dict create f1 $f1 f2 $f2]]
set window [expr {[dict get $spectrum::settings end] - [dict get $spectrum::settings start]}]
set count [expr {int(round($spectrum::bandTop * $window)) + 1}]
set toneBin [expr {int(round(abs($f1 - $f2) * $window))}]
set fastest {}
foreach range $ranges {
    lassign [runTime $reference $range] seconds points
    lassign [runFigures $reference $range] spur delay1 delay2
    puts [format "floor: range_high %d reference [join $reference], %.0f s and %d points, spur_dbc %s,\
        clock-path delays %s and %s ns" $range $seconds $points $spur $delay1 $delay2]
}
foreach setting $candidates {
    set passed 1
    set total 0.0
    foreach range $ranges {
        set fullscale [expr {$range ? 1e-3 : 0.25e-3}]
        set fine [bins $reference $range $count]
        set coarse [bins $setting $range $count]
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
        lassign [runTime $setting $range] seconds points
        lassign [runFigures $setting $range] spur delay1 delay2
        set total [expr {$total + $seconds}]
        set verdict [expr {$floor > $bar ? "above" : "under"}]
        if {$floor > $bar} { set passed 0 }
        puts [format "floor: reltol %s trtol %s rail_breakpoints %s range_high %d, largest difference %.2f dBc\
            (%.2f dBFS) at %.3f MHz, tone moved %.4f dB, %s its bar of %.1f dBc, %.0f s and %d points,\
            spur_dbc %s, clock-path delays %s and %s ns" \
            {*}$setting $range $floor [expr {20.0 * log10($worst / $fullscale)}] \
            [expr {$worstBin / $window / 1e6}] $toneShift $verdict $bar $seconds $points $spur $delay1 $delay2]
    }
    if {$passed && ($fastest eq "" || $total < [lindex $fastest 1])} { set fastest [list $setting $total] }
}
if {$fastest eq ""} {
    puts "floor: no candidate keeps the floor 10 dB under both spur limits"
    exit 1
}
puts [format "floor: fastest setting under both bars: reltol %s trtol %s rail_breakpoints %s, %.0f s for both ranges" \
    {*}[lindex $fastest 0] [lindex $fastest 1]]
