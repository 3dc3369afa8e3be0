#!/usr/bin/env tclsh
# Weight search tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools weights.tcl]

set passed 0
set failed 0
set misses {}

# Record one case
proc check {name condition detail} {
    global passed failed misses
    if {$condition} {
        incr passed
        puts "weights_test: pass $name ($detail)"
    } else {
        incr failed
        lappend misses $name
        puts "weights_test: FAIL $name ($detail)"
    }
}

set pi [expr {acos(-1.0)}]
set known [expr {$pi / 10}]

# Reproduce the resistor ratios
puts "weights_test: resistor form at theta = pi/10, M_T = 60"
lassign [weights::search [weights::candidates resistor 60] [list $known]] value winners
set mu [lindex $winners 0 0]
check resistor_known_answer [expr {$mu eq {6 7 12 23} && [llength $winners] == 1}] "ratios $mu, [llength $winners] winner"

# Check the table of the paper
set chosen [lindex $winners 0 1]
set table {1.0 0.6180308 0.3819692}
set close 1
foreach c $chosen t $table {
    if {abs($c - $t) > 5e-7} { set close 0 }
}
check resistor_levels $close "levels $chosen"

# Search the current form at the known theta
puts "weights_test: current form at theta = pi/10, unit sum at most 60"
lassign [weights::search [weights::candidates current 60] [list $known]] value winners
lassign [weights::pick $winners] split counts chosen codes
set error [weights::levelError [weights::products $known] $chosen]
check current_level_error [expr {abs($error - 1.5e-4) < 0.05e-4}] "error [format %.4e $error]"
check current_levels [expr {abs([lindex $chosen 2] - 21.0 / 55) < 1e-12 && abs([lindex $chosen 1] - 34.0 / 55) < 1e-12}] "levels $chosen"
check current_tie_break [expr {$counts eq {1 6 10 38} && $split == 1}] "counts $counts, split units $split"

# Check each code against its level
set good 1
foreach sigma $codes level $chosen {
    set sum 0
    foreach s $sigma c $counts { incr sum [expr {$s * $c}] }
    if {abs($sum / 55.0 - $level) > 1e-12} { set good 0 }
}
check current_codes $good "codes $codes"

# Compare the committed code table
set f [open [file join $root rtl edemix_codes.svh]]
set text [read $f]
close $f
set committed {}
foreach n {0 1 2 3} {
    if {[regexp "EDEMIX_UNITS_$n = (\\d+);" $text -> count]} { lappend committed $count }
}
check committed_units [expr {$committed eq $counts}] "rtl/edemix_codes.svh holds $committed"

puts "$passed passed, $failed failed"
if {$failed > 0} {
    puts "weights_test: misses $misses"
    exit 1
}
