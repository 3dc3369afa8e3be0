# SPICE numbers and deck parameters

package require Tcl 8.6

namespace eval deck {
    variable scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
}

# SPICE number with a scale suffix
#
# Letters after the scale are units, which SPICE ignores, so 30ns is 30n
# and 1.2v is 1.2. A letter that is no scale is a unit too: 5v is 5.
proc deck::spiceNumber {text} {
    variable scales
    if {![regexp -nocase {^([-+0-9.eE]+?)(meg|mil|[tgkmunpf])?[a-z]*$} $text -> number suffix]
            || ![string is double -strict $number]} {
        error "not a number: '$text'"
    }
    if {$suffix eq ""} { return [expr {double($number)}] }
    return [expr {$number * [dict get $scales [string tolower $suffix]]}]
}

# Plain parameters of a netlist text
#
# Takes every name = number on a .param line, the last value of each name,
# and leaves out names set to an expression.
proc deck::parameters {text} {
    set values [dict create]
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*\.param\s+(.*)$} $line -> body]} continue
        foreach {-> name value} [regexp -all -inline {(\w+)\s*=\s*([-+0-9.eE]+[a-zA-Z]*)(?=\s|$)} $body] {
            dict set values [string tolower $name] $value
        }
    }
    return $values
}

# Plain parameters of a netlist file
proc deck::readParameters {path} {
    if {![file readable $path]} { error "cannot read deck '$path'" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [parameters $text]
}

# Values of named parameters as numbers
#
# Fails on the first name that the parameters lack, naming where they came
# from.
proc deck::numbers {values names where} {
    set result [dict create]
    foreach name $names {
        if {![dict exists $values $name]} { error "parameter $name not found in $where" }
        dict set result $name [spiceNumber [dict get $values $name]]
    }
    return $result
}

# Clock definition of a whole-circuit deck for the spectrum tool
#
# VCK1 and VCK2 both start their ramp of trise after a delay of tck, and the
# tool takes each clock's delay on its own.
proc deck::clockOptions {values where} {
    set clock [numbers $values {tck trise} $where]
    return [list -clockdelay1 [dict get $clock tck] -clockdelay2 [dict get $clock tck] \
        -clockrise [dict get $clock trise]]
}
