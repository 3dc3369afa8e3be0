#!/usr/bin/env tclsh
# Slice weight ratio figures

set root [file dirname [file dirname [file normalize [info script]]]]

# Find the run folder
if {[llength $argv] > 0} {
    set dir [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set dir $env(SIGNOFF_DIR)
} else {
    puts stderr "slice_post: no run folder given and SIGNOFF_DIR is not set"
    exit 1
}

# Read the unit counts
# The schematic holds one device XU<set><weight> a weight, with m units.
set file [open [file join $root circuit edemix_slice.spice] r]
set counts [dict create]
while {[gets $file line] >= 0} {
    if {[regexp -nocase {^XU([VW])([0-9]+)\s.*\mm=([0-9]+)} $line -> set weight count]} {
        dict set counts [string toupper $set] $weight $count
    }
}
close $file
if {![dict exists $counts V] || ![dict exists $counts W]} {
    puts stderr "slice_post: no unit devices found in circuit/edemix_slice.spice"
    exit 1
}

# Read the weight currents
set log [file join $dir run.log]
puts "slice_post: reading $log"
set file [open $log r]
set currents [dict create]
while {[gets $file line] >= 0} {
    if {[regexp -nocase {^\s*i([vw])([0-9]+)_ua\s*=\s*(\S+)} $line -> set weight value]} {
        if {![string is double -strict $value]} {
            puts stderr "slice_post: i$set${weight}_ua is $value"
            exit 1
        }
        dict set currents [string toupper $set] $weight $value
    }
}
close $file

# Check that every weight has a current
foreach set {V W} {
    foreach weight [dict keys [dict get $counts $set]] {
        if {![dict exists $currents $set $weight]} {
            puts stderr "slice_post: no current for weight $set$weight in $log"
            exit 1
        }
        if {[dict get $currents $set $weight] <= 0} {
            puts stderr "slice_post: weight $set$weight carries no current"
            exit 1
        }
    }
}

# Compare each weight with its share of the set
# The deviation is in percent of the set's total, the unit of the level error.
set worstShare 0.0
foreach set {V W} {
    set units 0
    set total 0.0
    dict for {weight count} [dict get $counts $set] {
        incr units $count
        set total [expr {$total + [dict get $currents $set $weight]}]
    }
    dict for {weight count} [dict get $counts $set] {
        set share [expr {[dict get $currents $set $weight] / $total}]
        set error [expr {abs($share - double($count) / $units)}]
        puts [format "slice_post: %s%s carries %.6f of its set against %d/%d" $set $weight $share $count $units]
        set worstShare [expr {max($worstShare, $error)}]
    }
}

# Compare each V weight with its W partner
# The difference is in percent of the weight's own current.
set worstPair 0.0
dict for {weight count} [dict get $counts V] {
    set ratio [expr {[dict get $currents V $weight] / [dict get $currents W $weight]}]
    set worstPair [expr {max($worstPair, abs($ratio - 1.0))}]
}

# Print the figures
puts [format "weight_ratio_error_pct = %.6g" [expr {100.0 * $worstShare}]]
puts [format "pair_ratio_pct = %.6g" [expr {100.0 * $worstPair}]]
