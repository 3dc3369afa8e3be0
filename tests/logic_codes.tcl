#!/usr/bin/env tclsh
# edemix logic code test

package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] ..]]
set pi [expr {acos(-1.0)}]

set testName logic_codes
source [file join $root tests logic_common.tcl]

# Count one result
proc tally {name ok {detail ""}} {
    if {$ok} {
        incr ::passed
    } else {
        incr ::failed
        puts "logic_codes: MISS $name $detail"
    }
}

set source [file join $root rtl edemix_codes.svh]
if {![file readable $source]} { fail "$source missing" }
lassign [readTable $source] units codes
set total [tcl::mathop::+ {*}$units]
puts "logic_codes: unit counts $units, total $total"

# Check the table against the digit rules
set digitTable [dict create]
foreach class {HIGH MID LOW ZERO} {
    set sigma [digits [dict get $codes V $class] [dict get $codes W $class]]
    if {$sigma eq ""} { fail "code $class has V set where W is clear" }
    dict set digitTable $class $sigma
    puts "logic_codes: code $class digits ([join $sigma {, }])"
}
if {[dict get $digitTable ZERO] ne {0 0 0 0}} { fail "zero code is not all zero digits" }

# Make a fresh run folder
set folder [runFolder $root codes]
set log [file join $folder run.log]

# Compile and simulate
puts "logic_codes: compiling rtl/edemix_logic.f with tests/logic_codes.sv"
set env(EDEMIX_ROOT) $root
run $log iverilog -g2012 -Wall -f [file join $root rtl edemix_logic.f] \
    -o [file join $folder logic_codes.vvp] [file join $root tests logic_codes.sv]
puts "logic_codes: simulating"
set output [run $log vvp -n [file join $folder logic_codes.vvp]]

# Sort the output lines
set samples {}
set traces {}
set done 0
foreach line [split $output \n] {
    if {[string match "codes:*" $line]} {
        puts "logic_codes: [string range $line 7 end]"
    } elseif {[regexp {^S ([01]) (\d+) (\d+) (\S{5}) (\S{5}) (\S{40}) (\S{40})$} $line -> mode edgesA edgesB qA qB t c]} {
        lappend samples [list $mode $edgesA $edgesB $qA $qB $t $c]
    } elseif {[regexp {^C ([AB]) (\d+) ((?:\S{5} ?){13})$} $line -> counter start trace]} {
        lappend traces [list $counter $start $trace]
    } elseif {[regexp {^DONE (\d+)$} $line -> count]} {
        set done 1
    } elseif {[string match "S *" $line] || [string match "C *" $line]} {
        fail "unreadable line '$line'"
    }
}
if {!$done} { fail "simulation ended early, see $log" }
if {[llength $samples] != $count} { fail "read [llength $samples] samples of $count" }
puts "logic_codes: read [llength $samples] samples and [llength $traces] counter traces"

set passed 0
set failed 0

# Check every slice in every time step
foreach mode {0 1} {
    set modeSamples [lsearch -all -inline -index 0 $samples $mode]
    if {[llength $modeSamples] < 300} { fail "only [llength $modeSamples] samples in mode $mode" }

    # Check counter states against edge counts
    set stateMisses {0 0}
    foreach sample $modeSamples {
        lassign $sample - edgesA edgesB qA qB
        if {$qA ne [johnson [expr {$edgesA % 10}]]} { lset stateMisses 0 [expr {[lindex $stateMisses 0] + 1}] }
        if {$qB ne [johnson [expr {$edgesB % 10}]]} { lset stateMisses 1 [expr {[lindex $stateMisses 1] + 1}] }
    }
    tally "mode $mode counter A state" [expr {[lindex $stateMisses 0] == 0}] "[lindex $stateMisses 0] samples"
    tally "mode $mode counter B state" [expr {[lindex $stateMisses 1] == 0}] "[lindex $stateMisses 1] samples"

    for {set n 0} {$n < 5} {incr n} {
        set codeMisses 0
        set sumMisses 0
        set complementMisses 0
        set firstComplement ""
        set pairs [dict create]
        set firstCode ""
        set firstSum ""
        set resetSteps 0
        foreach sample $modeSamples {
            lassign $sample - edgesA edgesB - - t c

            # Count the steps before both counters have moved
            # The registers reset into the decoded first state, state 0 of both
            # counters, so these steps are judged like every other.
            set low [expr {39 - 8 * $n}]
            set trueSlice [string range $t [expr {$low - 7}] $low]
            set complementSlice [string range $c [expr {$low - 7}] $low]
            if {$edgesA == 0 || $edgesB == 0} { incr resetSteps }

            # Expect C to be the complement of T
            if {$complementSlice ne [string map {0 1 1 0} $trueSlice]} {
                incr complementMisses
                if {$firstComplement eq ""} { set firstComplement "edges $edgesA $edgesB: T slice $trueSlice, C slice $complementSlice" }
            }

            # Rotate the states of slice n
            set i [expr {($edgesA + 2 * $n) % 10}]
            if {$mode == 0} {
                set j [expr {($edgesB + 2 * $n) % 10}]
            } else {
                set j [expr {($edgesB - 2 * $n + 100) % 10}]
            }
            dict set pairs "$i $j" 1

            # Form the expected code
            lassign [productClass $i $j] class sign
            set sigma {}
            foreach s [dict get $digitTable $class] { lappend sigma [expr {$sign * $s}] }
            lassign [nibbles $sigma] expectV expectW

            # Read the slice, T[8n+7:8n+4] = W and T[8n+3:8n] = V
            set gotV [string range $t [expr {$low - 3}] $low]
            set gotW [string range $t [expr {$low - 7}] [expr {$low - 4}]]
            if {$gotV ne $expectV || $gotW ne $expectW} {
                incr codeMisses
                if {$firstCode eq ""} { set firstCode "edges $edgesA $edgesB, states $i $j: V $gotV W $gotW, expected V $expectV W $expectW" }
            }

            # Compare the weighted sum with the quantised product
            set got [digits $gotV $gotW]
            set value 0
            if {$got eq ""} {
                set value nan
            } else {
                foreach s $got c $units { set value [expr {$value + $s * $c}] }
            }
            set ideal [expr {[level $i] * [level $j] / (cos($::pi / 10.0) ** 2)}]
            set quantised [expr {round($total * $ideal)}]
            if {$value ne $quantised} {
                incr sumMisses
                if {$firstSum eq ""} { set firstSum "edges $edgesA $edgesB, states $i $j: sum $value/$total, expected $quantised/$total" }
            }
        }
        puts "logic_codes: mode $mode slice $n, [llength $modeSamples] steps ($resetSteps before both counters moved), [dict size $pairs] state pairs, $codeMisses code, $sumMisses sum and $complementMisses complement misses"
        tally "mode $mode slice $n code" [expr {$codeMisses == 0}] "$codeMisses steps, first at $firstCode"
        tally "mode $mode slice $n sum" [expr {$sumMisses == 0}] "$sumMisses steps, first at $firstSum"
        tally "mode $mode slice $n complement" [expr {$complementMisses == 0}] "$complementMisses steps, first at $firstComplement"
    }
}

# Check self-correction from every state
set legal {}
for {set s 0} {$s < 10} {incr s} { lappend legal [johnson $s] }
set worst 0
foreach counter {A B} {
    for {set start 0} {$start < 32} {incr start} {
        set entry [lsearch -inline -index 1 [lsearch -all -inline -index 0 $traces $counter] $start]
        if {$entry eq ""} {
            tally "counter $counter from state $start" 0 "no trace"
            continue
        }
        set trace [lindex $entry 2]
        set ok [expr {[lindex $trace 0] eq [format %05b $start]}]

        # Find the first legal state and follow the cycle
        set steps -1
        for {set k 0} {$k < [llength $trace]} {incr k} {
            if {[lsearch -exact $legal [lindex $trace $k]] >= 0} { set steps $k; break }
        }
        if {$steps < 0 || $steps > 4} {
            set ok 0
        } else {
            set index [lsearch -exact $legal [lindex $trace $steps]]
            for {set k $steps} {$k < [llength $trace]} {incr k} {
                if {[lindex $trace $k] ne [lindex $legal [expr {($index + $k - $steps) % 10}]]} { set ok 0 }
            }
            if {$steps > $worst} { set worst $steps }
        }
        tally "counter $counter from state $start" $ok "trace $trace"
    }
}
puts "logic_codes: every counter state joins the cycle within $worst clocks"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
