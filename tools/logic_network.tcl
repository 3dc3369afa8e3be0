#!/usr/bin/env tclsh
# Steering bit network

package require Tcl 8.6

namespace eval network {
    # Levels of a counter tap, in the order a counter steps through them
    variable levels {+H +L 0 -L -H}
    variable magnitudes {HIGH LOW ZERO LOW HIGH}
    variable signs {1 1 0 -1 -1}

    # Bit k of a slice is D[8n+k], V0 to V3 then W0 to W3
    variable bits {V0 V1 V2 V3 W0 W1 W2 W3}
    variable products 4
}

# Read the product codes
proc network::readCodes {path} {
    if {![file readable $path]} { error "cannot read $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set codes [dict create]
    foreach class {HIGH MID LOW ZERO} {
        foreach set {V W} {
            if {![regexp "EDEMIX_${set}_$class\\s*=\\s*4'b(\[01\]{4})\\s*;" $text -> nibble]} {
                error "no code EDEMIX_${set}_$class in $path"
            }
            dict set codes $set $class $nibble
        }
    }
    return $codes
}

# Value of one bit for levels a and b
# A negative product swaps V and W and inverts both, a zero level gives ZERO.
proc network::bitValue {codes bit a b} {
    variable magnitudes
    variable signs
    set set [string index $bit 0]
    set weight [string index $bit 1]
    set magnitudeA [lindex $magnitudes $a]
    set magnitudeB [lindex $magnitudes $b]
    if {$magnitudeA eq "ZERO" || $magnitudeB eq "ZERO"} {
        set class ZERO
        set sign 1
    } else {
        set highs [expr {($magnitudeA eq "HIGH") + ($magnitudeB eq "HIGH")}]
        set class [lindex {LOW MID HIGH} $highs]
        set sign [expr {[lindex $signs $a] * [lindex $signs $b]}]
    }
    if {$sign > 0} {
        set nibble [dict get $codes $set $class]
        return [string index $nibble [expr {3 - $weight}]]
    }
    set other [expr {$set eq "V" ? "W" : "V"}]
    set nibble [dict get $codes $other $class]
    return [expr {1 - [string index $nibble [expr {3 - $weight}]]}]
}

# On-set of one bit as a 25-bit mask, bit 5a+b
proc network::onSet {codes bit} {
    set mask 0
    for {set a 0} {$a < 5} {incr a} {
        for {set b 0} {$b < 5} {incr b} {
            if {[bitValue $codes $bit $a $b]} { set mask [expr {$mask | (1 << (5 * $a + $b))}] }
        }
    }
    return $mask
}

# Points of a product of two level sets
proc network::rectangle {setA setB} {
    set mask 0
    for {set a 0} {$a < 5} {incr a} {
        if {!(($setA >> $a) & 1)} continue
        for {set b 0} {$b < 5} {incr b} {
            if {($setB >> $b) & 1} { set mask [expr {$mask | (1 << (5 * $a + $b))}] }
        }
    }
    return $mask
}

# Largest products inside the on-set
proc network::primes {on} {
    set result {}
    for {set setA 1} {$setA < 32} {incr setA} {
        for {set setB 1} {$setB < 32} {incr setB} {
            set points [rectangle $setA $setB]
            if {($points & ~$on) != 0} continue

            # Keep it only if no level can join either side
            set largest 1
            for {set level 0} {$level < 5 && $largest} {incr level} {
                set bit [expr {1 << $level}]
                if {!($setA & $bit) && ([rectangle [expr {$setA | $bit}] $setB] & ~$on) == 0} { set largest 0 }
                if {!($setB & $bit) && ([rectangle $setA [expr {$setB | $bit}]] & ~$on) == 0} { set largest 0 }
            }
            if {$largest} { lappend result [list $setA $setB $points] }
        }
    }
    return $result
}

# Neighbouring on-points
# A counter moves one level at a time, so these are the pairs where one
# register side changes while the bit stays high.
proc network::neighbours {on} {
    set pairs {}
    for {set a 0} {$a < 5} {incr a} {
        for {set b 0} {$b < 5} {incr b} {
            set here [expr {5 * $a + $b}]
            if {!(($on >> $here) & 1)} continue
            if {$a < 4 && (($on >> ($here + 5)) & 1)} { lappend pairs [list $here [expr {$here + 5}]] }
            if {$b < 4 && (($on >> ($here + 1)) & 1)} { lappend pairs [list $here [expr {$here + 1}]] }
        }
    }
    return $pairs
}

# Neighbour pairs that no single product holds
proc network::hazards {cover pairs} {
    set open {}
    foreach pair $pairs {
        lassign $pair first second
        set held 0
        foreach product $cover {
            set points [lindex $product 2]
            if {(($points >> $first) & 1) && (($points >> $second) & 1)} { set held 1; break }
        }
        if {!$held} { lappend open $pair }
    }
    return $open
}

# Products that hold a point
proc network::holders {cover point} {
    set result {}
    set index 0
    foreach product $cover {
        if {([lindex $product 2] >> $point) & 1} { lappend result $index }
        incr index
    }
    return $result
}

# Order four products into two gates
# A pair whose two points sit in different products glitches least when both
# products share one AND-OR-invert gate, so such pairs pick the grouping.
proc network::group {cover open} {
    set best {}
    set bestScore -1
    foreach order {{0 1 2 3} {0 2 1 3} {0 3 1 2}} {
        set gate [dict create]
        foreach index $order position {0 0 1 1} { dict set gate $index $position }
        set score 0
        foreach pair $open {
            lassign $pair first second
            set shared 0
            foreach x [holders $cover $first] {
                foreach y [holders $cover $second] {
                    if {[dict get $gate $x] == [dict get $gate $y]} { set shared 1 }
                }
            }
            incr score $shared
        }
        if {$score > $bestScore} {
            set bestScore $score
            set best [lmap index $order {lindex $cover $index}]
        }
    }
    return [list $best $bestScore]
}

# Cover of four products with the fewest open neighbour pairs
# Products repeat when fewer than four cover the bit, since every product has
# registers of its own.
proc network::cover {on} {
    variable products
    set candidates [lsort -integer -index 0 [lsort -integer -index 1 [primes $on]]]
    set count [llength $candidates]
    if {$on == 0} { error "a bit that is never high has no product" }
    set pairs [neighbours $on]

    set best {}
    set bestKey {}
    for {set i 0} {$i < $count} {incr i} {
        for {set j $i} {$j < $count} {incr j} {
            for {set k $j} {$k < $count} {incr k} {
                for {set l $k} {$l < $count} {incr l} {
                    set cover [lmap index [list $i $j $k $l] {lindex $candidates $index}]
                    set union 0
                    foreach product $cover { set union [expr {$union | [lindex $product 2]}] }
                    if {$union != $on} continue
                    set open [hazards $cover $pairs]
                    set distinct [llength [lsort -unique [list $i $j $k $l]]]
                    lassign [group $cover $open] ordered shared
                    set key [list [llength $open] [expr {-$shared}] $distinct]
                    if {$bestKey eq "" || [compareKeys $key $bestKey] < 0} {
                        set best [list $ordered $open $shared]
                        set bestKey $key
                    }
                }
            }
        }
    }
    if {$best eq ""} { error "no cover of $products products" }
    return $best
}

proc network::compareKeys {x y} {
    foreach a $x b $y {
        if {$a != $b} { return [expr {$a < $b ? -1 : 1}] }
    }
    return 0
}

# Level set as text
proc network::levelText {set} {
    variable levels
    set names {}
    for {set level 0} {$level < 5} {incr level} {
        if {($set >> $level) & 1} { lappend names [lindex $levels $level] }
    }
    return "{[join $names ,]}"
}

# Five-bit literal, level 0 (+H) in bit 0
proc network::literal {set} {
    set text ""
    for {set level 4} {$level >= 0} {incr level -1} { append text [expr {($set >> $level) & 1}] }
    return "5'b$text"
}

# Point as text
proc network::pointText {point} {
    variable levels
    return "([lindex $levels [expr {$point / 5}]], [lindex $levels [expr {$point % 5}]])"
}

# Write the network include
proc network::write {path covers command} {
    variable bits
    set lines {}
    lappend lines "// edemix steering bit network"
    lappend lines "// Generated by tools/logic_network.tcl ($command) from rtl/edemix_codes.svh. Do not edit by hand."
    lappend lines "// Each bit is the OR of four products, an A predicate AND a B predicate over the"
    lappend lines "// levels +H, +L, 0, -L, -H. A mask holds +H in bit 0 and -H in bit 4."
    lappend lines "// Products 0 and 1 share the first sg13g2_a22oi_1, products 2 and 3 the second."
    lappend lines ""

    # Comment every bit
    set masksA {}
    set masksB {}
    foreach bit $bits {
        lassign [dict get $covers $bit] cover open shared
        lappend lines "// $bit, [llength $open] neighbour pairs held by two products, $shared of them inside one gate"
        foreach product $cover {
            lassign $product setA setB
            lappend lines "//   A in [levelText $setA] and B in [levelText $setB]"
            lappend masksA [literal $setA]
            lappend masksB [literal $setB]
        }
    }
    lappend lines ""

    # Concatenate with bit 7, product 3 first
    foreach side {A B} masks [list $masksA $masksB] {
        lappend lines "localparam logic \[159:0\] EDEMIX_NETWORK_$side = \{"
        set reversed [lreverse $masks]
        for {set row 0} {$row < 8} {incr row} {
            set group [lrange $reversed [expr {4 * $row}] [expr {4 * $row + 3}]]
            set comma [expr {$row < 7 ? "," : ""}]
            lappend lines "    [join $group {, }]$comma  // [lindex $bits [expr {7 - $row}]]"
        }
        lappend lines "\};"
        lappend lines ""
    }

    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
}

proc network::main {root} {
    variable bits
    variable products
    set command "make network"
    set source [file join $root rtl edemix_codes.svh]
    set target [file join $root rtl edemix_network.svh]

    puts "network: reading $source"
    set codes [readCodes $source]

    # Cover every bit and check the cover
    set covers [dict create]
    set total 0
    foreach bit $bits {
        set on [onSet $codes $bit]
        set result [cover $on]
        lassign $result cover open shared
        set union 0
        foreach product $cover { set union [expr {$union | [lindex $product 2]}] }
        if {$union != $on || [llength $cover] != $products} { error "cover of $bit is wrong" }
        dict set covers $bit $result
        incr total [llength $open]
        set where [lmap pair $open {
            lassign $pair first second
            string cat [pointText $first] " to " [pointText $second]
        }]
        puts "network: $bit, [llength [neighbours $on]] neighbour pairs, [llength $open] held by two products ($shared inside one gate)[expr {[llength $open] ? ": [join $where {; }]" : ""}]"
    }

    write $target $covers $command
    puts "network: $total neighbour pairs over 8 bits are held by two products"
    puts "network: wrote rtl/edemix_network.svh"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {network::main [file dirname [file dirname [file normalize [info script]]]]} message]} {
        puts stderr "network: $message"
        exit 1
    }
}
