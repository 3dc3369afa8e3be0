#!/usr/bin/env tclsh
# Weight search

package require Tcl 8.6

namespace eval weights {
    variable pi [expr {acos(-1.0)}]
    variable divisions 10
    variable setSize 4
}

# Positive products of two sampled cosines
proc weights::products {theta} {
    variable pi
    variable divisions
    set levels {}
    for {set i 0} {$i < $divisions} {incr i} {
        lappend levels [expr {cos(2.0 * $pi * $i / $divisions + $theta)}]
    }
    set values {}
    foreach a $levels {
        foreach b $levels {
            set p [expr {$a * $b}]
            if {$p <= 1e-12} continue
            set known 0
            foreach v $values {
                if {abs($v - $p) < 1e-9} { set known 1; break }
            }
            if {!$known} { lappend values $p }
        }
    }
    return [lsort -real -decreasing $values]
}

# Every ternary digit vector of the set
proc weights::digitVectors {} {
    variable setSize
    set vectors {{}}
    for {set n 0} {$n < $setSize} {incr n} {
        set next {}
        foreach v $vectors {
            foreach s {-1 0 1} { lappend next [linsert $v end $s] }
        }
        set vectors $next
    }
    return $vectors
}

# Nonnegative normalised levels of one weight vector
proc weights::levelSet {weights} {
    set top 0.0
    foreach w $weights { set top [expr {$top + $w}] }
    set gamma {}
    foreach sigma [digitVectors] {
        set sum 0.0
        foreach s $sigma w $weights { set sum [expr {$sum + $s * $w}] }
        set level [expr {$sum / $top}]
        if {$level >= -1e-12} { lappend gamma $level }
    }
    return [lsort -real -unique $gamma]
}

# Cost of equation (17) for one sorted level set
proc weights::cost {gamma products} {
    set top [lindex $products 0]
    set last [expr {[llength $gamma] - 1}]
    set chosen {}
    foreach c $products {
        set target [expr {$c / $top}]
        set i [lsearch -sorted -real -bisect $gamma $target]
        set pick [lindex $gamma [expr {max($i, 0)}]]
        if {$i < $last} {
            set above [lindex $gamma [expr {$i + 1}]]
            if {$i < 0 || $above - $target < $target - $pick} { set pick $above }
        }
        lappend chosen $pick
    }
    set nc 0.0
    set nh 0.0
    foreach c $products h $chosen {
        set nc [expr {$nc + $c * $c}]
        set nh [expr {$nh + $h * $h}]
    }
    set nc [expr {sqrt($nc)}]
    set nh [expr {sqrt($nh)}]
    set sum 0.0
    foreach c $products h $chosen {
        set sum [expr {$sum + ($c / $nc - $h / $nh) ** 2}]
    }
    return [list [expr {sqrt($sum)}] $chosen]
}

# Ascending integer vectors with a capped sum
proc weights::countVectors {cap} {
    set result {}
    for {set a 1} {4 * $a <= $cap} {incr a} {
        for {set b $a} {$a + 3 * $b <= $cap} {incr b} {
            for {set c $b} {$a + $b + 2 * $c <= $cap} {incr c} {
                for {set d $c} {$a + $b + $c + $d <= $cap} {incr d} {
                    lappend result [list $a $b $c $d]
                }
            }
        }
    }
    return $result
}

# Level sets of every count vector of one form
proc weights::candidates {form cap} {
    set result {}
    foreach counts [countVectors $cap] {
        if {$form eq "resistor"} {
            set w {}
            foreach mu $counts { lappend w [expr {1.0 / $mu}] }
        } else {
            set w $counts
        }
        lappend result $counts [levelSet $w]
    }
    return $result
}

# Search the count vectors over a list of theta values
proc weights::search {candidates thetas} {
    set bestCost 1e9
    set winners {}
    foreach theta $thetas {
        set products [products $theta]
        foreach {counts gamma} $candidates {
            lassign [cost $gamma $products] value chosen
            if {$value < $bestCost - 1e-12} {
                set bestCost $value
                set winners [list [list $counts $chosen $theta]]
            } elseif {abs($value - $bestCost) <= 1e-12} {
                lappend winners [list $counts $chosen $theta]
            }
        }
    }
    return [list $bestCost $winners]
}

# Code of one level with the fewest split units
proc weights::code {counts level} {
    set total 0
    foreach c $counts { incr total $c }
    set best {}
    set bestSplit 1000000
    foreach sigma [digitVectors] {
        set sum 0
        set split 0
        foreach s $sigma c $counts {
            incr sum [expr {$s * $c}]
            if {$s == 0} { incr split $c }
        }
        if {abs(double($sum) / $total - $level) > 1e-9} continue
        if {$split < $bestSplit} {
            set bestSplit $split
            set best $sigma
        }
    }
    return [list $best $bestSplit]
}

# Break ties of the current form
proc weights::pick {winners} {
    set ranked {}
    foreach entry $winners {
        lassign $entry counts chosen
        set split 0
        set codes {}
        foreach level $chosen {
            lassign [code $counts $level] sigma units
            incr split $units
            lappend codes $sigma
        }
        lappend ranked [list $split $counts $chosen $codes]
    }
    set ranked [lsort -command weights::compareRank $ranked]
    return [lindex $ranked 0]
}

proc weights::compareRank {x y} {
    set d [expr {[lindex $x 0] - [lindex $y 0]}]
    if {$d != 0} { return $d }
    foreach a [lindex $x 1] b [lindex $y 1] {
        if {$a != $b} { return [expr {$a - $b}] }
    }
    return 0
}

# Largest level error against full scale
proc weights::levelError {products chosen} {
    set top [lindex $products 0]
    set worst 0.0
    foreach c $products h $chosen {
        set worst [expr {max($worst, abs($h - $c / $top))}]
    }
    return $worst
}

# Device sizes of the phase slice
namespace eval weights {
    variable sliceSizes {
        unitW 5.0u unitL 10.0u
        unitWhy "50 um2 per unit, about 1.3 % current match at low range and -40 C, W/L 1/2 keeps VBN low at ss"
        cascodeW 0.5u cascodeL 0.3u
        cascodeWhy "one cascode unit per source unit, short and narrow so the diode twin keeps 79 mV over its saturation voltage at ff, 105 C"
    }
}

# Write the phase slice netlist
#
# Each weight and its cascode are one kit device with m equal to the unit
# count. The kit scales the threshold and mobility mismatch of such a device
# with 1/sqrt(m), as separate units would average, but draws the width and
# length terms once for all m units.
proc weights::writeSlice {path counts command} {
    variable sliceSizes
    set f [open $path w]
    puts $f "* Phase slice"
    puts $f "* Generated by tools/weights.tcl ($command). Do not edit by hand."
    puts $f "* One kit device a weight and one a cascode, with m equal to the unit count."
    puts $f "* The kit averages threshold and mobility mismatch over m, as separate units"
    puts $f "* would, but draws the width and length terms once for all m."
    puts $f ".subckt edemix_slice VBN VBC IV0 IV1 IV2 IV3 IW0 IW1 IW2 IW3 VSS"
    foreach set {V W} {
        foreach count $counts n {0 1 2 3} {
            puts $f ""
            puts $f "* Weight $set$n of $count unit[expr {$count == 1 ? "" : "s"}]"
            puts $f "XC$set$n I$set$n VBC S$set$n VSS sg13_lv_nmos w=[dict get $sliceSizes cascodeW] l=[dict get $sliceSizes cascodeL] ng=1 m=$count ; [dict get $sliceSizes cascodeWhy]"
            puts $f "XU$set$n S$set$n VBN VSS VSS sg13_lv_nmos w=[dict get $sliceSizes unitW] l=[dict get $sliceSizes unitL] ng=1 m=$count ; [dict get $sliceSizes unitWhy]"
        }
    }
    puts $f ".ends edemix_slice"
    close $f
}

# Write the product code table
proc weights::writeCodes {path counts codes command} {
    set names {HIGH MID LOW}
    set f [open $path w]
    puts $f "// edemix product codes"
    puts $f "// Generated by tools/weights.tcl ($command). Do not edit by hand."
    puts $f "// Bit n of a nibble is weight n. A negative product swaps and inverts V and W."
    puts $f ""
    foreach count $counts n {0 1 2 3} {
        puts $f "localparam int EDEMIX_UNITS_$n = $count;"
    }
    puts $f ""
    foreach name $names sigma $codes {
        set v ""
        set w ""
        foreach s [lreverse $sigma] {
            append v [expr {$s == 1 ? 1 : 0}]
            append w [expr {$s >= 0 ? 1 : 0}]
        }
        puts $f "localparam logic \[3:0\] EDEMIX_V_$name = 4'b$v;"
        puts $f "localparam logic \[3:0\] EDEMIX_W_$name = 4'b$w;"
    }
    puts $f "localparam logic \[3:0\] EDEMIX_V_ZERO = 4'b0000;"
    puts $f "localparam logic \[3:0\] EDEMIX_W_ZERO = 4'b1111;"
    close $f
}

# Theta grid of the search
proc weights::thetaGrid {steps} {
    variable pi
    variable divisions
    set grid {}
    for {set i 0} {$i < $steps} {incr i} {
        lappend grid [expr {2.0 * $pi / $divisions * $i / $steps}]
    }
    return $grid
}

# Run both searches and write the outputs
proc weights::main {root} {
    variable pi
    set command "make weights"
    set known [expr {$pi / 10}]

    puts "weights: resistor form at theta = pi/10, M_T = 60"
    lassign [search [candidates resistor 60] [list $known]] value winners
    lassign [lindex $winners 0] mu
    puts "weights: resistor ratios $mu, cost $value"
    if {$mu ne {6 7 12 23} || [llength $winners] != 1} {
        puts stderr "weights: known answer 6 7 12 23 not reproduced"
        exit 1
    }

    puts "weights: current form, unit sum at most 60, theta over 20 steps"
    lassign [search [candidates current 60] [thetaGrid 20]] value winners
    lassign [pick $winners] split counts chosen codes
    set theta [lindex [lsearch -inline -index 0 $winners $counts] 2]
    set error [levelError [products $theta] $chosen]
    puts "weights: [llength $winners] vectors tie at cost $value"
    puts "weights: counts $counts, theta [format %.6f $theta], split units $split"
    puts "weights: levels $chosen, level error [format %.3e $error]"
    foreach name {HIGH MID LOW} sigma $codes { puts "weights: code $name $sigma" }

    writeCodes [file join $root rtl edemix_codes.svh] $counts $codes $command
    writeSlice [file join $root circuit edemix_slice.spice] $counts $command
    puts "weights: wrote rtl/edemix_codes.svh and circuit/edemix_slice.spice"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    weights::main [file dirname [file dirname [file normalize [info script]]]]
}
