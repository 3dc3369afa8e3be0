#!/usr/bin/env tclsh
# Deck value reader tests

package require Tcl 8.6
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests case_common.tcl]
source [file join $root tools deck_values.tcl]
namespace import ::cases::check ::cases::report

# Check one number against its value
proc number {text expected} {
    if {[catch {deck::spiceNumber $text} value]} {
        check "number $text" 0 "refused: $value"
        return
    }
    check "number $text" [expr {abs($value - $expected) <= 1e-12 * abs($expected)}] \
        "read $value, expected $expected"
}

# Check that a text is refused as a number
proc notNumber {text} {
    set refused [catch {deck::spiceNumber $text} message]
    check "not a number '$text'" [expr {$refused && [string match "not a number*" $message]}] \
        [expr {$refused ? $message : "read $message"}]
}

puts "deck_values_test: numbers with scale suffixes and units"
foreach {text expected} {
    5e6 5e6 2.75e6 2.75e6 -1.5 -1.5 +2 2.0 30n 30e-9 30ns 30e-9 0.2n 0.2e-9 1.2v 1.2
    10meg 10e6 10MEG 10e6 1megohm 1e6 4k 4e3 1M 1e-3 3mil 76.2e-6 100u 100e-6 1p 1e-12
    2f 2e-15 1t 1e12 3g 3e9 5e-3m 5e-6
} {
    number $text $expected
}
foreach text {{} abc 1.2.3 n30 {1 2} 1e+-3} {
    notNumber $text
}

puts "deck_values_test: parameter lines"
set values [deck::parameters [join {
    "* deck"
    ".param vdd=1.2 vddd=1.2 range_high=1"
    ".PARAM F1 = 5e6 f2=2.75e6 tck=30n"
    "+ not a parameter line"
    ".param reltol={reltol} shift=1.5ns"
    ".param range_high=0"
    "R1 a b 1k"
} \n]]
check "last value of a name wins" [expr {[dict get $values range_high] eq "0"}] \
    "range_high '[dict get $values range_high]'"
check "names read in lower case" [expr {[dict exists $values f1] && [dict get $values f1] eq "5e6"}] \
    "[dict keys $values]"
check "expressions left out" [expr {![dict exists $values reltol]}] "[dict keys $values]"
check "value with a unit kept as written" [expr {[dict get $values shift] eq "1.5ns"}] \
    "shift '[dict get $values shift]'"
check "element lines left out" [expr {[dict size $values] == 7}] "[dict size $values] names: [dict keys $values]"

puts "deck_values_test: named numbers and the clock definition"
set numbers [deck::numbers $values {f1 tck shift} "the test deck"]
check "named numbers" [expr {abs([dict get $numbers tck] - 30e-9) < 1e-21
    && abs([dict get $numbers shift] - 1.5e-9) < 1e-21}] "$numbers"
set refused [catch {deck::numbers $values {f1 trise} "the test deck"} message]
check "missing name refused" [expr {$refused && $message eq "parameter trise not found in the test deck"}] \
    "$message"
dict set values trise 0.2n
set clocks [deck::clockOptions $values "the test deck"]
set expected {-clockdelay1 30e-9 -clockdelay2 30e-9 -clockrise 0.2e-9}
set same [expr {[llength $clocks] == 6}]
foreach {name value} $expected {
    if {![dict exists $clocks $name] || abs([dict get $clocks $name] - $value) > 1e-21} { set same 0 }
}
check "clock options from tck and trise" $same "$clocks"

exit [report deck_values_test]
