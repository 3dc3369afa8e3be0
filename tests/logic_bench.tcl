#!/usr/bin/env tclsh
# edemix logic bench

package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set testName logic_bench
source [file join $root tests logic_common.tcl]
source [file join $root tools model_spectrum.tcl]

# Edges that the bench drives in each mode
set risingCK1 2000
set risingCK2 1100
set edgesPerMode 6200
set printedMisses 0

# Print the first few misses
proc miss {text} {
    global printedMisses
    incr printedMisses
    if {$printedMisses <= 10} { puts "logic_bench: MISS $text" }
}

# Read the code table
set source [file join $root rtl edemix_codes.svh]
if {![file readable $source]} { fail "$source missing" }
lassign [readTable $source] units codes
set digitTable [classDigits $codes]
set total [tcl::mathop::+ {*}$units]
puts "logic_bench: unit counts $units, total $total"

# Run the reset test for its figure
puts "logic_bench: running tests/logic_reset.tcl"
set channel [open "|[list [info nameofexecutable] [file join $root tests logic_reset.tcl]] 2>@1"]
set unknown ""
while {[gets $channel line] >= 0} {
    if {[regexp {^unknown_outputs = (\d+)$} $line -> unknown]} continue
    puts $line
}
if {[catch {close $channel} message]} { fail "the reset test failed: $message" }
if {$unknown eq ""} { fail "the reset test printed no unknown_outputs" }

# Make a fresh run folder
set folder [runFolder $root bench]
set log [file join $folder run.log]

# Add the model
set model [file join $root model edemix_model.sv]
if {![file exists $model]} { fail "model/edemix_model.sv not found" }
puts "logic_bench: checking the ideal model/edemix_model.sv on the same bits"
set extra [list -DEDEMIX_MODEL $model]

# Compile and simulate
set sources [model::logicSources]
puts "logic_bench: compiling [lindex $sources end] with tests/logic_bench.sv"
run $log iverilog -g2012 -Wall -I [file join $root rtl] -s logic_bench \
    -o [file join $folder logic_bench.vvp] {*}$sources {*}$extra [file join $root tests logic_bench.sv]
puts "logic_bench: simulating"
set output [run $log vvp -n [file join $folder logic_bench.vvp]]

# Sort the output lines
set samples {}
set modes [dict create]
set done ""
foreach line [split $output \n] {
    if {[string match "bench:*" $line]} {
        puts "logic_bench: [string range $line 7 end]"
    } elseif {[regexp {^S ([01]) (\d+) (\d+) (\S{40}) (\S{40})(?: (\S+))?$} $line -> mode edgesA edgesB t c current]} {
        lappend samples [list $mode $edgesA $edgesB $t $c $current]
    } elseif {[regexp {^M ([01]) (\d+) (\d+) (\d+) (\d+) (\d+)$} $line -> mode edgesA edgesB edges count merged]} {
        dict set modes $mode [list $edgesA $edgesB $edges $count $merged]
    } elseif {[regexp {^DONE (\d+) (\d+) (\d+)$} $line -> count]} {
        set done $count
    } elseif {[regexp {^[SMD]} $line]} {
        fail "unreadable line '$line'"
    }
}
if {$done eq ""} { fail "simulation ended early, see $log" }
if {[llength $samples] != $done} { fail "read [llength $samples] samples of $done" }

# Check that every edge was driven and enough were sampled
foreach mode {0 1} {
    if {![dict exists $modes $mode]} { fail "no summary of mode $mode" }
    lassign [dict get $modes $mode] edgesA edgesB edges count merged
    if {$edgesA != $risingCK1 || $edgesB != $risingCK2 || $edges != $edgesPerMode} {
        fail "mode $mode drove $edgesA and $edgesB rising edges and $edges edges,\
            expected $risingCK1, $risingCK2 and $edgesPerMode"
    }
    if {3 * $count < 2 * $edges} { fail "only $count samples after $edges edges in mode $mode" }
    if {[llength [lsearch -all -index 0 $samples $mode]] != $count} { fail "sample count of mode $mode differs" }
}
puts "logic_bench: read [llength $samples] samples"

# Expected outputs of one state pair
# Slice n reads A advanced by 2n states, and B advanced by 2n states in
# difference mode or retarded by 2n states in sum mode.
proc expected {mode a b} {
    global digitTable units total
    set bits ""
    set level 0.0
    for {set n 4} {$n >= 0} {incr n -1} {
        set i [expr {($a + 2 * $n) % 10}]
        if {$mode == 0} {
            set j [expr {($b + 2 * $n) % 10}]
        } else {
            set j [expr {($b - 2 * $n + 10) % 10}]
        }
        lassign [productClass $i $j] class sign
        set sigma {}
        foreach s [dict get $digitTable $class] { lappend sigma [expr {$sign * $s}] }
        lassign [nibbles $sigma] v w

        # Add the slice to the ideal current
        # A weight steers its V and its W units, so a digit moves twice its
        # count, and the five slices at the high code make 1 mA.
        foreach s $sigma count $units { set level [expr {$level + 2.0 * $s * $count / (10.0 * $total) * 1e-3}] }

        # Write W above V, bit 39 first
        append bits $w $v
    }
    return [list $bits $level]
}

set mismatches 0
set railMismatches [dict create T 0 C 0]
set modelMismatches 0
set checked 0
set table [dict create]

# Check both rails of every bit of every sample
# T must read the expected bit and C its complement.
foreach sample $samples {
    lassign $sample mode edgesA edgesB t c current
    set key "$mode [expr {$edgesA % 10}] [expr {$edgesB % 10}]"
    if {![dict exists $table $key]} { dict set table $key [expected {*}$key] }
    lassign [dict get $table $key] bits level
    set complement [string map {0 1 1 0} $bits]

    # Count wrong bits on each rail
    foreach rail {T C} got [list $t $c] want [list $bits $complement] {
        set wrong 0
        for {set k 0} {$k < 40} {incr k} {
            if {[string index $got $k] ne [string index $want $k]} { incr wrong }
        }
        if {$wrong > 0} {
            incr mismatches $wrong
            dict incr railMismatches $rail $wrong
            miss "mode $mode after $edgesA CK1 and $edgesB CK2 edges: $rail = $got, expected $want"
        }
    }
    incr checked

    # Compare the model current
    if {$current eq ""} { fail "no model current in a sample, see $log" }

    # Count a current that is not a number as a miss
    if {![string is double -strict $current] || [catch {expr {abs($current - $level)}} error]} {
        set error inf
    }
    if {$error > 1e-9} {
        incr modelMismatches
        miss "mode $mode after $edgesA CK1 and $edgesB CK2 edges: IDIFF $current A, expected $level A"
    }
}
puts "logic_bench: $checked samples checked, [dict size $table] state pairs,\
    [dict get $railMismatches T] wrong bits on T and [dict get $railMismatches C] on C"
puts "logic_bench: $modelMismatches model currents off by more than 1 nA"

puts "mismatches = [expr {$mismatches + $modelMismatches}]"
puts "unknown_outputs = $unknown"
