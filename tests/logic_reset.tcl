#!/usr/bin/env tclsh
# edemix logic reset test

package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] ..]]

set testName logic_reset
source [file join $root tests logic_common.tcl]

# Make a fresh run folder
set folder [runFolder $root reset]
set log [file join $folder run.log]

# Compile
puts "logic_reset: compiling rtl/edemix_logic.f with tests/logic_reset.sv"
set env(EDEMIX_ROOT) $root
run $log iverilog -g2012 -Wall -f [file join $root rtl edemix_logic.f] \
    -o [file join $folder logic_reset.vvp] [file join $root tests logic_reset.sv]

# Simulate
puts "logic_reset: simulating"
set output [run $log vvp -n [file join $folder logic_reset.vvp]]
foreach line [split $output \n] {
    if {[string match "reset:*" $line]} { puts "logic_reset: [string range $line 7 end]" }
}

# Read the result
if {![regexp -line {^RESULT samples (\d+) unknown (\d+) pre_reset (\d+) equal (\d+)$} $output -> samples unknown preReset equal]} {
    fail "no result line in the simulation output, see $log"
}
if {$samples < 600} { fail "only $samples samples taken" }

# Check that the test started from unknown registers
if {$preReset == 0} { fail "outputs known before reset, so the test can't see a missing reset" }

# Check that every bit kept complementary rails
if {$equal > 0} { fail "$equal samples of a bit found its T and C rails equal, from reset on" }
puts "logic_reset: every bit had complementary rails in all $samples samples, from reset on"

puts "unknown_outputs = $unknown"
