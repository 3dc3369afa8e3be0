#!/usr/bin/env tclsh
# Steering bit networks

package require Tcl 8.6

namespace eval network {
    # Levels of a counter tap, in the order a counter steps through them
    variable levels {+H +L 0 -L -H}
    variable magnitudes {HIGH LOW ZERO LOW HIGH}
    variable signs {1 1 0 -1 -1}

    # Bit k of a slice is T[8n+k] and C[8n+k], V0 to V3 then W0 to W3
    variable bits {V0 V1 V2 V3 W0 W1 W2 W3}
    variable products 4

    # Empty product, never true
    variable empty {0 0 0}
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

# Partner of a bit in the other set
proc network::partner {bit} {
    return "[expr {[string index $bit 0] eq "V" ? "W" : "V"}][string index $bit 1]"
}

# Check the complement identity
# NOT V(c) = W(-c) for every code c, and the sign of A alone negates the
# product, so the complement of each bit is its partner with A mirrored.
proc network::checkComplement {codes} {
    variable bits
    foreach bit $bits {
        set other [partner $bit]
        for {set a 0} {$a < 5} {incr a} {
            for {set b 0} {$b < 5} {incr b} {
                set value [bitValue $codes $bit $a $b]
                set mirrored [bitValue $codes $other [expr {4 - $a}] $b]
                if {$value + $mirrored != 1} {
                    error "NOT $bit at [pointText [expr {5 * $a + $b}]] is [expr {1 - $value}] but $other\
                        with A mirrored is $mirrored, so the complement is not the mirrored partner"
                }
            }
        }
    }
    puts "network: NOT V(c) = W(-c) holds for all 8 bits on all 25 level pairs"
}

# Mirror a level set, +H to -H and +L to -L
proc network::mirror {set} {
    set result 0
    for {set level 0} {$level < 5} {incr level} {
        if {($set >> $level) & 1} { set result [expr {$result | (1 << (4 - $level))}] }
    }
    return $result
}

# Mirror the A side of a product
proc network::mirrorProduct {product} {
    lassign $product setA setB
    set setA [mirror $setA]
    return [list $setA $setB [rectangle $setA $setB]]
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

# Smallest product around a set of points
proc network::box {points} {
    set setA 0
    set setB 0
    for {set point 0} {$point < 25} {incr point} {
        if {($points >> $point) & 1} {
            set setA [expr {$setA | (1 << ($point / 5))}]
            set setB [expr {$setB | (1 << ($point % 5))}]
        }
    }
    return [rectangle $setA $setB]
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

# Counter steps that toggle a bit
# Each step is a pair of neighbouring points, the first high and the second
# low, with the counter that moves. Stepping one way raises the true rail and
# lowers the complement, the other way does the reverse.
proc network::toggles {on} {
    set steps {}
    for {set a 0} {$a < 5} {incr a} {
        for {set b 0} {$b < 5} {incr b} {
            set here [expr {5 * $a + $b}]
            foreach {next counter} [list [expr {$here + 5}] A [expr {$here + 1}] B] {
                if {($counter eq "A" && $a == 4) || ($counter eq "B" && $b == 4)} continue
                set first [expr {($on >> $here) & 1}]
                set second [expr {($on >> $next) & 1}]
                if {$first == $second} continue
                if {$first} {
                    lappend steps [list $here $next $counter]
                } else {
                    lappend steps [list $next $here $counter]
                }
            }
        }
    }
    return $steps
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

# Matched arcs of one bit
# A step is matched when the point it leaves or enters on each rail is held
# by one product alone, at the same position on both rails. Both rails then
# switch through the same a22oi_1 and nand2_1 pins, the moving counter's
# register on the same AND input. Each step counts twice, once each way.
proc network::matchedArcs {trueCover complementCover on} {
    set matched 0
    set steps [toggles $on]
    foreach step $steps {
        lassign $step high low
        set trueHolders [holders $trueCover $high]
        set complementHolders [holders $complementCover $low]
        if {[llength $trueHolders] == 1 && $trueHolders eq $complementHolders} { incr matched }
    }
    return [list [expr {2 * $matched}] [expr {2 * [llength $steps]}]]
}

# Products inside a set, kept where no larger one meets the same boundary
# Growing a product over points that decide no arc only holds more neighbour
# pairs, so the smaller one is never needed.
proc network::candidates {on boundary} {
    set all {}
    for {set setA 1} {$setA < 32} {incr setA} {
        for {set setB 1} {$setB < 32} {incr setB} {
            set points [rectangle $setA $setB]
            if {($points & ~$on) == 0} { lappend all [list $setA $setB $points] }
        }
    }
    set kept {}
    foreach product $all {
        set points [lindex $product 2]
        set larger 0
        foreach other $all {
            set more [lindex $other 2]
            if {$more != $points && ($more & $points) == $points && ($more & $boundary) == ($points & $boundary)} {
                set larger 1
                break
            }
        }
        if {!$larger} { lappend kept $product }
    }
    return $kept
}

# Covers of up to four products
proc network::covers {on list} {
    variable products
    set result {}
    set count [llength $list]
    set stack [list [list -1 {} 0]]
    while {[llength $stack]} {
        lassign [lindex $stack end] last chosen union
        set stack [lrange $stack 0 end-1]
        for {set i [expr {$count - 1}]} {$i > $last} {incr i -1} {
            set product [lindex $list $i]
            set more [linsert $chosen end $product]
            set points [expr {$union | [lindex $product 2]}]
            if {$points == $on} { lappend result $more }
            if {[llength $more] < $products} {
                lappend stack [list $i $more $points]
            }
        }
    }
    return [lsort -command compareCovers $result]
}

proc network::compareCovers {x y} {
    if {[llength $x] != [llength $y]} { return [expr {[llength $x] < [llength $y] ? -1 : 1}] }
    foreach p $x q $y {
        foreach u [lrange $p 0 1] v [lrange $q 0 1] {
            if {$u != $v} { return [expr {$u < $v ? -1 : 1}] }
        }
    }
    return 0
}

# Ones in a mask
proc network::ones {mask} {
    set count 0
    while {$mask} {
        set mask [expr {$mask & ($mask - 1)}]
        incr count
    }
    return $count
}

# Search both rails of one bit
# The true rail covers the bit and the complement rail its complement, each
# with up to four products, empty ones padding. Every true cover is reduced
# to the points that each of its products alone holds on the boundary, and a
# bounded depth-first search then places complement products so that as many
# steps as possible leave on both rails through the same position. Ties go to
# the fewest neighbour pairs held by two products, over both rails.
proc network::search {on} {
    variable products
    variable empty
    set full [expr {(1 << 25) - 1}]
    set off [expr {$full & ~$on}]
    set steps [toggles $on]

    # Index the boundary
    set highs 0
    set lows 0
    foreach step $steps {
        lassign $step high low
        set highs [expr {$highs | (1 << $high)}]
        set lows [expr {$lows | (1 << $low)}]
    }

    # List the products of each rail
    set trueList [candidates $on $highs]
    set complementList [candidates $off $lows]
    set truePairs [neighbours $on]
    set complementPairs [neighbours $off]

    # Group true covers by their labels
    # A label is the set of boundary points that one product alone holds.
    set patterns [dict create]
    foreach cover [covers $on $trueList] {
        set labels {}
        foreach product $cover {
            set alone 0
            for {set point 0} {$point < 25} {incr point} {
                if {(($highs >> $point) & 1) && [holders $cover $point] eq [list [llength $labels]]} {
                    set alone [expr {$alone | (1 << $point)}]
                }
            }
            lappend labels $alone
        }

        # Put labelled products first
        set order [lsort -integer -decreasing -indices $labels]
        set cover [lmap index $order {lindex $cover $index}]
        set labels [lmap index $order {lindex $labels $index}]
        set key [lsort -integer -decreasing $labels]
        set open [llength [hazards $cover $truePairs]]
        if {![dict exists $patterns $key] || $open < [lindex [dict get $patterns $key] 0]} {
            dict set patterns $key [list $open $cover $labels]
        }
    }

    # Place complement products for each label pattern
    set best {}
    set masks [lmap product $complementList {lindex $product 2}]
    lappend masks 0
    foreach key [lsort -command compareLabels [dict keys $patterns]] {
        lassign [dict get $patterns $key] trueOpen trueCover labels

        # Weigh each step by the position of its true product
        set weights {}
        for {set position 0} {$position < $products} {incr position} {
            set label [lindex $labels $position]
            set layers {}
            if {$label ne ""} {
                foreach step $steps {
                    lassign $step high low
                    if {!(($label >> $high) & 1)} continue
                    set bit [expr {1 << $low}]
                    set placed 0
                    for {set layer 0} {$layer < [llength $layers]} {incr layer} {
                        if {!([lindex $layers $layer] & $bit)} {
                            lset layers $layer [expr {[lindex $layers $layer] | $bit}]
                            set placed 1
                            break
                        }
                    }
                    if {!$placed} { lappend layers $bit }
                }
            }
            lappend weights $layers
        }

        # Bound the gain of each position
        set bounds {}
        foreach layers $weights {
            set most 0
            foreach mask $masks {
                set gain [gain $layers $mask]
                if {$gain > $most} { set most $gain }
            }
            lappend bounds $most
        }
        if {$best ne "" && [tcl::mathop::+ {*}$bounds] < [lindex $best 0]} continue

        set state [dict create best $best on $on off $off masks $masks weights $weights bounds $bounds \
            pairs $complementPairs trueOpen $trueOpen trueCover $trueCover]
        set best [place state 0 {} 0 0]
    }

    # Rebuild the products
    lassign $best matched open trueCover complementMasks
    set complementCover {}
    foreach mask $complementMasks {
        if {$mask == 0} {
            lappend complementCover $empty
        } else {
            lappend complementCover [lindex $complementList [lsearch -exact -integer $masks $mask]]
        }
    }
    while {[llength $trueCover] < $products} { lappend trueCover $empty }
    return [list $trueCover $complementCover [expr {2 * $matched}]]
}

proc network::compareLabels {x y} {
    foreach u $x v $y {
        if {$u eq $v} continue
        if {$u eq ""} { return -1 }
        if {$v eq ""} { return 1 }
        return [expr {$u < $v ? -1 : 1}]
    }
    return 0
}

# Weighted count of points in a mask
proc network::gain {layers mask} {
    set total 0
    foreach layer $layers { incr total [ones [expr {$layer & $mask}]] }
    return $total
}

# Matched steps of a partial placement
proc network::score {weights chosen} {
    set once 0
    set twice 0
    foreach mask $chosen {
        set twice [expr {$twice | ($once & $mask)}]
        set once [expr {$once | $mask}]
    }
    set alone [expr {$once & ~$twice}]
    set total 0
    foreach mask $chosen layers $weights {
        if {$mask eq ""} break
        incr total [gain $layers [expr {$mask & $alone}]]
    }
    return $total
}

# Place one complement product and go deeper
# Positions that no step weighs take their products in rising order, since
# swapping them changes nothing.
proc network::place {stateName position chosen union from} {
    variable products
    upvar 1 $stateName state
    set best [dict get $state best]
    set weights [dict get $state weights]
    set off [dict get $state off]
    set masks [dict get $state masks]

    # Judge a full placement
    if {$position == $products} {
        if {$union != $off} { return $best }
        set matched [score $weights $chosen]
        set cover [lmap mask $chosen { list 0 0 $mask }]
        set open [expr {[dict get $state trueOpen] + [llength [hazards $cover [dict get $state pairs]]]}]
        if {$best eq "" || $matched > [lindex $best 0] || ($matched == [lindex $best 0] && $open < [lindex $best 1])} {
            set best [list $matched $open [dict get $state trueCover] $chosen]
            dict set state best $best
        }
        return $best
    }

    # Prune on the bound and on what one product can still cover
    set reach [expr {[score $weights $chosen] + [tcl::mathop::+ 0 {*}[lrange [dict get $state bounds] $position end]]}]
    if {$best ne "" && $reach < [lindex $best 0]} { return $best }
    set missing [expr {$off & ~$union}]
    if {$position == $products - 1 && $missing && ([box $missing] & [dict get $state on])} { return $best }

    set free [expr {[llength [lindex $weights $position]] == 0}]
    set count [llength $masks]
    for {set index [expr {$free ? $from : 0}]} {$index < $count} {incr index} {
        set mask [lindex $masks $index]
        set best [place state [expr {$position + 1}] [linsert $chosen end $mask] \
            [expr {$union | $mask}] [expr {$free ? $index : 0}]]
    }
    return $best
}

# Order four product pairs into two gates
# A pair of neighbours that two products hold glitches least when both
# products share one AND-OR-invert gate, so such pairs pick the grouping. The
# same order applies to both rails, which keeps every matched arc matched.
proc network::group {trueCover complementCover on} {
    set full [expr {(1 << 25) - 1}]
    set rails [list [list $trueCover [hazards $trueCover [neighbours $on]]] \
        [list $complementCover [hazards $complementCover [neighbours [expr {$full & ~$on}]]]]]
    set best {}
    set bestScore -1
    foreach order {{0 1 2 3} {0 2 1 3} {0 3 1 2}} {
        set gate [dict create]
        foreach index $order position {0 0 1 1} { dict set gate $index $position }
        set score 0
        foreach rail $rails {
            lassign $rail cover open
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
        }
        if {$score > $bestScore} {
            set bestScore $score
            set best [list [lmap index $order {lindex $trueCover $index}] \
                [lmap index $order {lindex $complementCover $index}]]
        }
    }
    return $best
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

# Product as text
proc network::productText {product} {
    lassign $product setA setB
    if {$setA == 0 || $setB == 0} { return "never (registers held at 0)" }
    return "A in [levelText $setA] and B in [levelText $setB]"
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
proc network::write {path networks command} {
    variable bits
    set lines {}
    lappend lines "// edemix steering bit networks"
    lappend lines "// Generated by tools/logic_network.tcl ($command) from rtl/edemix_codes.svh. Do not edit by hand."
    lappend lines "// Each rail is the OR of four products, an A predicate AND a B predicate over the"
    lappend lines "// levels +H, +L, 0, -L, -H. A mask holds +H in bit 0 and -H in bit 4."
    lappend lines "// Products 0 and 1 share the first sg13g2_a22oi_1, products 2 and 3 the second."
    lappend lines "// A matched arc is a counter step that toggles the bit and leaves or enters"
    lappend lines "// one product alone on each rail, at the same position on both."
    lappend lines ""

    # Comment every bit
    set masks [dict create]
    foreach bit $bits {
        set result [dict get $networks $bit]
        lassign $result trueCover complementCover matched steps trueOpen complementOpen
        lappend lines "// $bit, $matched of $steps arcs matched, $trueOpen and $complementOpen neighbour pairs held by two products"
        foreach rail {true complement} cover [list $trueCover $complementCover] {
            lappend lines "//   $rail"
            foreach product $cover {
                lassign $product setA setB
                lappend lines "//     [productText $product]"
                dict lappend masks ${rail}A [literal $setA]
                dict lappend masks ${rail}B [literal $setB]
            }
        }
    }
    lappend lines ""

    # Concatenate with bit 7, product 3 first
    foreach {rail side name} {true A TRUE_A true B TRUE_B complement A COMPLEMENT_A complement B COMPLEMENT_B} {
        lappend lines "localparam logic \[159:0\] EDEMIX_$name = \{"
        set reversed [lreverse [dict get $masks $rail$side]]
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

# Check one rail against its function
proc network::checkCover {bit rail cover on} {
    variable products
    set union 0
    foreach product $cover {
        lassign $product setA setB points
        if {$points != [rectangle $setA $setB] || ($points & ~$on)} { error "$rail rail of $bit holds a wrong product" }
        set union [expr {$union | $points}]
    }
    if {$union != $on || [llength $cover] != $products} { error "$rail rail of $bit does not cover its function" }
}

proc network::main {root} {
    variable bits
    set command "make network"
    set source [file join $root rtl edemix_codes.svh]
    set target [file join $root rtl edemix_network.svh]
    set full [expr {(1 << 25) - 1}]
    set started [clock milliseconds]

    puts "network: reading $source"
    set codes [readCodes $source]
    checkComplement $codes

    # Search the V bits
    # The W bit of the same weight takes the V rails mirrored and swapped, since
    # its true rail is the V complement with A mirrored and the reverse.
    set networks [dict create]
    set searched [dict create]
    foreach bit [lrange $bits 0 3] {
        set on [onSet $codes $bit]
        if {$on == 0 || $on == $full} { error "$bit is constant, so it has no network" }
        lassign [search $on] trueCover complementCover found
        dict set networks $bit [list $trueCover $complementCover]
        dict set searched $bit $found
        dict set searched [partner $bit] $found
        dict set networks [partner $bit] [list [lmap product $complementCover {mirrorProduct $product}] \
            [lmap product $trueCover {mirrorProduct $product}]]
        puts "network: searched $bit and [partner $bit], [expr {[clock milliseconds] - $started}] ms so far"
    }

    # Check, order and measure every bit
    set totalMatched 0
    set totalSteps 0
    foreach bit $bits {
        set on [onSet $codes $bit]
        set off [expr {$full & ~$on}]
        lassign [dict get $networks $bit] trueCover complementCover
        checkCover $bit true $trueCover $on
        checkCover $bit complement $complementCover $off
        lassign [group $trueCover $complementCover $on] trueCover complementCover
        lassign [matchedArcs $trueCover $complementCover $on] matched steps
        if {$matched != [dict get $searched $bit]} {
            error "$bit has $matched matched arcs, but the search counted [dict get $searched $bit]"
        }
        set trueOpen [llength [hazards $trueCover [neighbours $on]]]
        set complementOpen [llength [hazards $complementCover [neighbours $off]]]
        dict set networks $bit [list $trueCover $complementCover $matched $steps $trueOpen $complementOpen]
        incr totalMatched $matched
        incr totalSteps $steps
        puts "network: $bit, $matched of $steps arcs matched on both rails,\
            $trueOpen true and $complementOpen complement neighbour pairs held by two products"
    }

    write $target $networks $command
    puts "network: $totalMatched of $totalSteps arcs matched over 8 bits"
    puts "network: wrote rtl/edemix_network.svh in [expr {[clock milliseconds] - $started}] ms"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {network::main [file dirname [file dirname [file normalize [info script]]]]} message]} {
        puts stderr "network: $message"
        exit 1
    }
}
