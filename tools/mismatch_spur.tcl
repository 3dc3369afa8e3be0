#!/usr/bin/env tclsh
# Ideal-DAC spur from cell currents

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] spectrum.tcl]

namespace eval mismatch {
    variable pi [expr {acos(-1.0)}]
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable divisions 10
    variable phases 5
    variable windowStart [dict get $spectrum::defaults start]
    variable windowEnd [dict get $spectrum::defaults end]
    variable bandTop $spectrum::bandTop
}

# Read the product codes
# Each code is a nibble of weights 3 down to 0, for set V and for set W.
proc mismatch::readCodes {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set codes {}
    foreach {-> set name bits} [regexp -all -inline {EDEMIX_([VW])_(HIGH|MID|LOW|ZERO) = 4'b([01]{4})} $text] {
        dict set codes $name $set $bits
    }
    foreach name {HIGH MID LOW ZERO} {
        foreach set {V W} {
            if {![dict exists $codes $name $set]} {
                error "no code EDEMIX_${set}_$name in $path"
            }
        }
    }
    return $codes
}

# Read the 80 weight currents of one cells run
# A line reads: weight_current SLICE SET WEIGHT OUTP_A OUTN_A
proc mismatch::readCurrents {path {signed 0}} {
    if {![file readable $path]} {
        error "cannot read cells log '$path'"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set currents {}
    foreach line [split $text \n] {
        if {![string match "weight_current *" $line] || [string match "*table*" $line]} continue
        if {[llength $line] != 6} {
            error "unparsed weight line in $path: '$line'"
        }
        lassign $line -> slice set weight toP toN

        # Take plain decimal numbers only
        # Tcl reads nan and inf as doubles, so the check is on the text. The
        # model takes a current of either sign, since a broken switch may
        # read zero or less, and every other reader refuses it.
        set number {^-?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$}
        if {$slice ni {0 1 2 3 4} || $set ni {V W} || $weight ni {0 1 2 3}
                || ![regexp $number $toP] || ![regexp $number $toN]
                || (!$signed && ($toP <= 0 || $toN <= 0))} {
            error "unparsed weight line in $path: '$line'"
        }
        dict set currents $slice $set $weight [list $toP $toN]
    }
    for {set slice 0} {$slice < 5} {incr slice} {
        foreach set {V W} {
            foreach weight {0 1 2 3} {
                if {![dict exists $currents $slice $set $weight]} {
                    error "$path lacks the current of slice $slice weight $set$weight"
                }
            }
        }
    }
    return $currents
}

# Level of one counter state
proc mismatch::stateLevel {state} {
    variable pi
    variable divisions
    return [expr {cos(2.0 * $pi * $state / $divisions + $pi / $divisions)}]
}

# Signed product class of two states: 0 zero, 1 high, 2 middle, 3 low
proc mismatch::productClass {a b} {
    set la [stateLevel $a]
    set lb [stateLevel $b]
    if {abs($la) < 1e-9 || abs($lb) < 1e-9} { return 0 }
    set high [expr {cos(acos(-1.0) / 10)}]
    set aHigh [expr {abs(abs($la) - $high) < 1e-9}]
    set bHigh [expr {abs(abs($lb) - $high) < 1e-9}]
    set class [expr {$aHigh && $bHigh ? 1 : ($aHigh || $bHigh ? 2 : 3)}]
    return [expr {$la * $lb < 0 ? -$class : $class}]
}

# Differential current of one slice for a signed class
# A high bit steers its weight to OUTP, a low bit to OUTN.
proc mismatch::sliceCurrent {codes currents slice class} {
    set name [lindex {ZERO HIGH MID LOW} [expr {abs($class)}]]
    set v [dict get $codes $name V]
    set w [dict get $codes $name W]
    if {$class < 0} {
        lassign [list [string map {0 1 1 0} $w] [string map {0 1 1 0} $v]] v w
    }
    set sum 0.0
    foreach set {V W} nibble [list $v $w] {
        foreach weight {0 1 2 3} {
            lassign [dict get $currents $slice $set $weight] toP toN
            set bit [string index $nibble [expr {3 - $weight}]]
            set sum [expr {$bit ? $sum + $toP : $sum - $toN}]
        }
    }
    return $sum
}

# Table of the DAC output over both counter states
proc mismatch::levelTable {codes currents mode} {
    variable divisions
    variable phases
    set sign [expr {$mode eq "sum" ? -1 : 1}]
    set table {}
    for {set a 0} {$a < $divisions} {incr a} {
        for {set b 0} {$b < $divisions} {incr b} {
            set sum 0.0
            for {set n 0} {$n < $phases} {incr n} {
                set class [productClass [expr {($a + 2 * $n) % $divisions}] \
                    [expr {($b + $sign * 2 * $n + 2 * $divisions) % $divisions}]]
                set sum [expr {$sum + [sliceCurrent $codes $currents $n $class]}]
            }
            lappend table $sum
        }
    }
    return $table
}

# Ideal product table, full scale at 1
# The spectrum tool builds the same table for its own ideal.
proc mismatch::idealTable {mode} {
    spectrum::buildLevels $mode
    return $spectrum::levelTable
}

# Fourier bins of a held waveform over the window
# Both counters step on their own clock edges; between edges the output is
# constant, so each bin is an exact sum over the constant pieces.
proc mismatch::spectrum {table f1 f2 count} {
    variable pi
    variable divisions
    variable windowStart
    variable windowEnd
    set window [expr {$windowEnd - $windowStart}]
    set periodA [expr {1.0 / ($divisions * $f1)}]
    set periodB [expr {1.0 / ($divisions * $f2)}]

    # Merge the edges of both clocks inside the window
    set edges {}
    for {set i 0} {$i * $periodA < $window} {incr i} { lappend edges [list [expr {$i * $periodA}] A] }
    for {set i 0} {$i * $periodB < $window} {incr i} { lappend edges [list [expr {$i * $periodB}] B] }
    set edges [lsort -real -index 0 $edges]
    set stateA -1
    set stateB -1
    set pieces {}
    foreach edge $edges {
        lassign $edge time clock
        if {$clock eq "A"} { set stateA [expr {($stateA + 1) % $divisions}] } else { set stateB [expr {($stateB + 1) % $divisions}] }
        if {[llength $pieces] > 0 && [lindex $pieces end 0] == $time} {
            lset pieces end 1 [lindex $table [expr {$stateA * $divisions + $stateB}]]
        } else {
            lappend pieces [list $time [lindex $table [expr {$stateA * $divisions + $stateB}]]]
        }
    }
    lappend pieces [list $window 0.0]

    # Integrate each piece against each bin
    set bins {}
    for {set k 0} {$k < $count} {incr k} {
        set re 0.0
        set im 0.0
        for {set i 0} {$i < [llength $pieces] - 1} {incr i} {
            lassign [lindex $pieces $i] t0 level
            set t1 [lindex $pieces [expr {$i + 1}] 0]
            if {$k == 0} {
                set re [expr {$re + $level * ($t1 - $t0)}]
                continue
            }
            set w [expr {2.0 * $pi * $k / $window}]
            set re [expr {$re + $level * (sin($w * $t1) - sin($w * $t0)) / $w}]
            set im [expr {$im + $level * (cos($w * $t1) - cos($w * $t0)) / $w}]
        }
        set scale [expr {($k == 0 ? 1.0 : 2.0) / $window}]
        lappend bins [list [expr {$re * $scale}] [expr {$im * $scale}]]
    }
    return $bins
}

# Largest residual against the ideal with one fitted real gain
# No delay enters either waveform, so the gain is real.
proc mismatch::spur {measured ideal toneBin} {
    set numerator 0.0
    set power 0.0
    foreach x $measured y $ideal {
        lassign $x xr xi
        lassign $y yr yi
        set numerator [expr {$numerator + $xr * $yr + $xi * $yi}]
        set power [expr {$power + $yr * $yr + $yi * $yi}]
    }
    set gain [expr {$numerator / $power}]
    set tone [expr {hypot(0.0 + [lindex $measured $toneBin 0], [lindex $measured $toneBin 1])}]
    set worst 0.0
    set worstBin -1
    set k 0
    foreach x $measured y $ideal {
        lassign $x xr xi
        lassign $y yr yi
        set residual [expr {hypot($xr - $gain * $yr, $xi - $gain * $yi)}]
        if {$k != $toneBin && $residual > $worst} {
            set worst $residual
            set worstBin $k
        }
        incr k
    }
    return [list [expr {20.0 * log10(max($worst, 1e-300) / $tone)}] $worstBin $gain]
}

# Whole run over the logs given
proc mismatch::main {arguments} {
    variable root
    variable windowStart
    variable windowEnd
    variable bandTop
    set f1 5e6
    set f2 2.75e6
    set mode difference
    set logs {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments flag]
        switch -- $flag {
            -f1 - -f2 - -mode {
                if {[llength $arguments] == 0} { error "option $flag needs a value" }
                set arguments [lassign $arguments value]
                set [string range $flag 1 end] $value
            }
            default {
                if {[string index $flag 0] eq "-"} { error "unknown argument '$flag'" }
                lappend logs $flag
            }
        }
    }
    if {[llength $logs] == 0} {
        error "usage: tclsh mismatch_spur.tcl \[-f1 HZ\] \[-f2 HZ\] \[-mode difference|sum\] RUN.LOG ..."
    }
    set window [expr {$windowEnd - $windowStart}]
    set count [expr {int(round($bandTop * $window)) + 1}]
    set toneBin [expr {int(round(($mode eq "sum" ? $f1 + $f2 : abs($f1 - $f2)) * $window))}]
    set codes [readCodes [file join $root rtl edemix_codes.svh]]
    set ideal [spectrum [idealTable $mode] $f1 $f2 $count]

    # Judge each sample
    set worst -300.0
    foreach log $logs {
        set currents [readCurrents $log]
        set measured [spectrum [levelTable $codes $currents $mode] $f1 $f2 $count]
        lassign [spur $measured $ideal $toneBin] level bin gain
        puts [format "mismatch_spur: %s reads %.2f dBc at %.3f MHz" $log $level [expr {$bin / $window / 1e6}]]
        set worst [expr {max($worst, $level)}]
    }
    puts [format "mismatch_spur_dbc = %.3f" $worst]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {mismatch::main $argv} message]} {
        puts stderr "mismatch_spur: error: $message"
        exit 1
    }
}
