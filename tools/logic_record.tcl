#!/usr/bin/env tclsh
# Routed logic record

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] cell_models.tcl]

namespace eval record {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable bits 40
    variable rails {T C}
    variable clocks {CK1 CK2}

    # Liberty corner of each logic supply
    variable libraries {1.08 slow 1.2 typical 1.32 fast}

    # Widest gap from a clock edge to the output change that it causes, in ns
    # The plan gives 3 ns at the slow corner, and the window leaves room.
    variable window 5.0

    # Accepted distance outside the STA window, in ns
    # Icarus applies the SDF's rise and fall delays of each arc, with 1 ps
    # precision, where STA merges the arcs of every path, so a recorded edge
    # may stand just outside the STA window. 10 ps is a fifth of the gate
    # spread budget.
    variable tolerance 0.010

    variable defaults [dict create folder {} vddd {} f1 {} f2 {} mode 0 first {} reset {} end {} \
        flow {} rails {} switching {} skew_gain 0.0 level {} breakpoints 0 held {}]
}

# Command line
proc record::usage {} {
    return "usage: tclsh logic_record.tcl -folder DIR -vddd V -f1 HZ -f2 HZ -first NS -reset NS -end NS\
        \[-mode 0|1\] \[-flow DIR\] \[-rails FILE -level V \[-breakpoints 0|1\]\] \[-switching FILE \[-skew_gain K\]\]\
        \[-held FILE\]"
}

proc record::parseArguments {arguments} {
    variable defaults
    variable root
    set options $defaults
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments flag]
        set name [string range $flag 1 end]
        if {[string index $flag 0] ne "-" || ![dict exists $options $name] || [llength $arguments] == 0} {
            error "bad argument '$flag'\n[usage]"
        }
        set arguments [lassign $arguments value]
        dict set options $name $value
    }
    foreach name {folder vddd f1 f2 first reset end} {
        if {[dict get $options $name] eq ""} { error "option -$name is required\n[usage]" }
    }
    foreach name {vddd f1 f2 first reset end skew_gain} {
        if {![string is double -strict [dict get $options $name]]} {
            error "option -$name takes a number, not '[dict get $options $name]'"
        }
    }
    if {[dict get $options rails] ne "" && ![string is double -strict [dict get $options level]]} {
        error "option -rails needs -level, the rails' high level in volts"
    }
    if {[dict get $options breakpoints] ni {0 1}} { error "option -breakpoints takes 0 or 1" }
    if {[dict get $options flow] eq ""} { dict set options flow [file join $root build flow] }
    return $options
}

# Liberty corner of a logic supply
proc record::library {vddd} {
    variable libraries
    dict for {supply name} $libraries {
        if {abs($vddd - $supply) < 0.005} { return $name }
    }
    error "no Liberty corner of the kit sits at VDDD = $vddd V (slow 1.08, typical 1.2, fast 1.32)"
}

# Read a file of the flow
proc record::readFlowFile {flow name} {
    set path [file join $flow $name]
    if {![file readable $path]} { error "build/flow/$name is missing (make flow writes it)" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Lines of one corner in a table of the flow
# Each line holds the corner, then the names and numbers of the columns given,
# numbers in ns. Returns the lines of the corner without it.
proc record::readTable {flow name corner names numbers} {
    set lines {}
    set width [expr {1 + $names + $numbers}]
    foreach line [split [readFlowFile $flow $name] \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        if {[llength $line] != $width} { error "unparsed line '$line' in $name" }
        foreach value [lrange $line end-[expr {$numbers - 1}] end] {
            if {![string is double -strict $value] || $value < 0} { error "unparsed line '$line' in $name" }
        }
        if {[lindex $line 0] eq $corner} { lappend lines [lrange $line 1 end] }
    }
    return $lines
}

# Check that a table holds every rail and bit
proc record::checkComplete {table name corner keys} {
    variable bits
    foreach key $keys {
        foreach rail {T C} {
            for {set bit 0} {$bit < $bits} {incr bit} {
                if {![dict exists $table {*}$key $rail $bit]} {
                    error "$name has no $corner line of $rail$bit[expr {$key eq "" ? "" : " after $key"}]"
                }
            }
        }
    }
}

# STA window of every rail
# A line reads: corner clock rail bit min_rise max_rise min_fall max_fall, in ns.
proc record::readArrivals {flow corner} {
    set windows [dict create]
    foreach line [readTable $flow edemix_arrivals.txt $corner 3 4] {
        lassign $line clock rail bit minRise maxRise minFall maxFall
        dict set windows $clock $rail $bit [list 1 $minRise $maxRise 0 $minFall $maxFall]
    }
    checkComplete $windows edemix_arrivals.txt $corner {CK1 CK2}
    return $windows
}

# Output slews of every rail
# A line reads: corner rail bit rise_slew fall_slew, in ns between the 20 % and
# 80 % points.
proc record::readSlews {flow corner} {
    set slews [dict create]
    foreach line [readTable $flow edemix_slews.txt $corner 2 2] {
        lassign $line rail bit rise fall
        if {$rise <= 0 || $fall <= 0} { error "a slew of $rail$bit at $corner in edemix_slews.txt is not positive" }
        dict set slews $rail $bit [list $rise $fall]
    }
    checkComplete $slews edemix_slews.txt $corner {{}}
    return $slews
}

# Run the routed netlist in Icarus
# The SDF header's voltage, temperature and process lines hold no typical
# value, which Icarus reports as errors, so the copy leaves them out.
proc record::simulate {options corner} {
    variable root
    set folder [dict get $options folder]
    set flow [dict get $options flow]
    file mkdir $folder
    set netlist [file join $flow edemix_logic_routed.v]
    if {![file readable $netlist]} { error "build/flow/edemix_logic_routed.v is missing (make flow writes it)" }

    # Copy the SDF without its header triples
    set lines [split [readFlowFile $flow edemix_logic_$corner.sdf] \n]
    set kept [lsearch -all -inline -not -regexp $lines {^\s*\((VOLTAGE|TEMPERATURE|PROCESS) }]
    set sdf [file join $folder edemix_logic_$corner.sdf]
    set channel [open $sdf w]
    puts -nonewline $channel [join $kept \n]
    close $channel

    # Compile with the timed cell models
    set models [cellModels::write [file join $folder models]]
    set program [file join $folder logic_record.vvp]
    set compile [list iverilog -g2012 -gspecify -ginterconnect -o $program {*}$models $netlist \
        [file join $root bench record_clock.sv] [file join $root bench logic_record.sv]]
    if {[catch {exec {*}$compile 2>@1} output] || ![file exists $program]} {
        error "iverilog failed on the routed logic:\n$output"
    }

    # Run the record
    set edges [file join $folder logic_record.txt]
    file delete $edges
    set ns [lmap name {first reset end} { dict get $options $name }]
    set arguments [list +f1=[dict get $options f1] +f2=[dict get $options f2] +first=[lindex $ns 0] \
        +reset=[lindex $ns 1] +end=[lindex $ns 2] +mode=[dict get $options mode] +out=$edges +sdf=$sdf]
    puts [format "record: running the routed logic with %s for %.1f ns at F1 = %g Hz, F2 = %g Hz, MODE = %s" \
        [file tail $sdf] [lindex $ns 2] [dict get $options f1] [dict get $options f2] [dict get $options mode]]
    set started [clock milliseconds]
    if {[catch {exec vvp -n $program {*}$arguments 2>@1} output]} {
        error "vvp failed on the routed logic:\n$output"
    }
    foreach line [split $output \n] {
        if {[regexp {^SDF (ERROR|WARNING)} $line] && ![string match "*TIMINGCHECK not supported*" $line]} {
            error "Icarus did not take the SDF as written: $line"
        }
    }
    puts [format "record: Icarus took %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
    return $edges
}

# Read the recorded edges
# The reset holds every register from time zero, and a rail's last change
# before its release is its reset level. Returns a dict rail -> bit -> list of
# {time level}, with the reset level as the first entry at time zero.
proc record::readEdges {path release stop} {
    variable bits
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp {# end of record at ([0-9.]+) ns} $text -> ended] || $ended < $stop - 0.001} {
        error "the record [file tail $path] ends before $stop ns"
    }

    foreach rail {T C} {
        for {set bit 0} {$bit < $bits} {incr bit} {
            set levels($rail,$bit) x
            set lists($rail,$bit) {}
        }
    }
    foreach line [split $text \n] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[scan $line "%f %s %d %s" time rail bit level] != 4 || ![info exists levels($rail,$bit)]} {
            error "unparsed record line '$line'"
        }
        if {$time < $release} {
            set levels($rail,$bit) $level
            continue
        }
        if {$level ni {0 1}} { error "$rail$bit goes to '$level' at $time ns" }
        lappend lists($rail,$bit) [list $time $level]
    }

    # Start each rail from its reset level
    set edges [dict create]
    foreach rail {T C} {
        for {set bit 0} {$bit < $bits} {incr bit} {
            set level $levels($rail,$bit)
            if {$level ni {0 1}} { error "$rail$bit is '$level' when the reset is released" }
            dict set edges $rail $bit [linsert $lists($rail,$bit) 0 [list 0.0 $level]]
        }
    }
    return $edges
}

# Hold every edge to the STA window of a clock edge
# An edge passes when some rising edge of CK1 or CK2 in the window before it
# gives a delay within that clock's STA minimum and maximum for the rail and
# direction, widened by the tolerance. Where a CK1 and a CK2 edge come closer
# than the rail's latest arrival, registers of both clocks can switch inputs
# of the same gate at once, and the gate's delay then follows neither arc
# alone. Such an edge passes when it lies between the earliest minimum and the
# latest maximum of the two launches, and is counted as a two-launch edge.
proc record::check {edges windows options corner} {
    variable window
    variable tolerance
    variable bits
    set first [dict get $options first]
    set periods [dict create CK1 [expr {1e9 / (10.0 * [dict get $options f1])}] \
        CK2 [expr {1e9 / (10.0 * [dict get $options f2])}]]
    set count 0
    set twoLaunch 0
    set failures {}
    set closest Inf
    foreach rail {T C} {
        for {set bit 0} {$bit < $bits} {incr bit} {
            foreach edge [lrange [dict get $edges $rail $bit] 1 end] {
                lassign $edge time level
                incr count
                set best -Inf
                set launches [dict create CK1 {} CK2 {}]

                # Try each clock edge alone
                foreach clock {CK1 CK2} {
                    set period [dict get $periods $clock]
                    set limits [dict get $windows $clock $rail $bit]
                    set index [expr {$level ? 0 : 3}]
                    lassign [lrange $limits $index+1 $index+2] earliest latest
                    set last [expr {int(floor(($time - $first) / $period))}]
                    for {set i $last} {$i >= 0 && $first + $i * $period >= $time - $window} {incr i -1} {
                        set launch [expr {$first + $i * $period}]
                        set delay [expr {$time - $launch}]
                        set margin [expr {min($delay - $earliest, $latest - $delay)}]
                        if {$margin > $best} { set best $margin }
                        dict lappend launches $clock [list [expr {$launch + $earliest}] [expr {$launch + $latest}] $latest]
                    }
                }

                # Try close edges of both clocks together
                if {$best < -$tolerance} {
                    foreach one [dict get $launches CK1] {
                        foreach other [dict get $launches CK2] {
                            lassign $one low1 high1 latest1
                            lassign $other low2 high2 latest2
                            set apart [expr {abs(($high1 - $latest1) - ($high2 - $latest2))}]
                            if {$apart >= max($latest1, $latest2)} continue
                            set margin [expr {min($time - min($low1, $low2), max($high1, $high2) - $time)}]
                            if {$margin >= -$tolerance} {
                                set best $margin
                                incr twoLaunch
                                break
                            }
                        }
                        if {$best >= -$tolerance} break
                    }
                }

                if {$best < -$tolerance} {
                    lappend failures [format "%s%d %s at %.4f ns, %.4f ns outside" $rail $bit \
                        [expr {$level ? "rising" : "falling"}] $time [expr {-$best}]]
                } elseif {$best < $closest} {
                    set closest $best
                }
            }
        }
    }
    if {$count == 0} { error "the record holds no edge" }
    if {[llength $failures] > 0} {
        error [format "%d of %d recorded edges fall outside the %s STA window by more than %.3f ns, first: %s" \
            [llength $failures] $count $corner $tolerance [join [lrange $failures 0 4] "; "]]
    }
    puts [format "record: all %d edges within the %s STA window of a clock edge, %.3f ns tolerance, least margin %.4f ns,\
        %d of them between two close launches of CK1 and CK2" $count $corner $tolerance $closest $twoLaunch]
    return [dict create count $count two_launch $twoLaunch]
}

# Write the rails as PWL sources
# Each edge ramps linearly over slew / 0.6, centred on its 50 % time, so that
# the 20 % to 80 % time is the flow's slew. An edge that would start before
# the last has ended starts where that one ends, and is counted. A voltage
# source's PWL puts a breakpoint at every corner, over 20000 of them for 80
# rails, and ngspice restarts its step at each one, which doubles a run. A
# behavioural source with the same table sets none, and leaves the step to
# the truncation error of the capacitances on the rails. The numerical floor
# run compares the two.
proc record::writeRails {path edges slews level breakpoints} {
    variable bits
    set channel [open $path w]
    puts $channel "* edemix logic rails, the routed logic's recorded edges"
    puts $channel "* Written by tools/logic_record.tcl for one bench run. Do not edit or commit."
    set clipped 0
    foreach rail {T C} {
        for {set bit 0} {$bit < $bits} {incr bit} {
            lassign [dict get $slews $rail $bit] rise fall
            set entries [dict get $edges $rail $bit]
            set high [lindex $entries 0 1]
            set points [list 0 [expr {$high * $level}]]
            set end 0.0
            foreach edge [lrange $entries 1 end] {
                lassign $edge time next
                set ramp [expr {($next ? $rise : $fall) / 0.6}]
                set start [expr {$time - 0.5 * $ramp}]
                if {$start <= $end + 1e-4} {
                    set start [expr {$end + 1e-4}]
                    incr clipped
                }
                set end [expr {$start + $ramp}]
                lappend points [format %.4fn $start] [expr {$high * $level}] [format %.4fn $end] [expr {$next * $level}]
                set high $next
            }
            lappend points 1 [expr {$high * $level}]
            if {$breakpoints} {
                puts $channel "V$rail$bit $rail$bit 0 PWL("
                for {set i 0} {$i < [llength $points]} {incr i 16} {
                    puts $channel "+ [join [lrange $points $i $i+15]]"
                }
                puts $channel "+ )"
            } else {
                set pairs {}
                foreach {time value} $points { lappend pairs "$time,$value" }
                puts $channel "B$rail$bit $rail$bit 0 V=pwl(time,"
                for {set i 0} {$i < [llength $pairs]} {incr i 8} {
                    set tail [expr {$i + 8 < [llength $pairs] ? "," : ")"}]
                    puts $channel "+ [join [lrange $pairs $i $i+7] ", "]$tail"
                }
            }
        }
    }
    close $channel
    puts [format "record: wrote %s as %s sources, %d edges started late behind the one before" [file tail $path] \
        [expr {$breakpoints ? "PWL voltage" : "behavioural PWL"}] $clipped]
    return $path
}

# Write the rails held in reset
# Each rail holds its reset level times the logic supply node VDDD, as the
# logic's outputs follow their supply while RST_N stays low.
proc record::writeHeldRails {path initial} {
    set channel [open $path w]
    puts $channel "* edemix logic rails held in reset, from the routed logic's record"
    puts $channel "* Written by tools/logic_record.tcl for one bench run. Do not edit or commit."
    set bit 0
    foreach level $initial {
        puts $channel "BT$bit T$bit 0 V=[expr {$level}]*v(VDDD)"
        puts $channel "BC$bit C$bit 0 V=[expr {1 - $level}]*v(VDDD)"
        incr bit
    }
    close $channel
    puts "record: wrote [file tail $path] with every rail held at its reset level"
    return $path
}

# Pair the two rails of every bit
# A bit moves when both rails have moved and T and C differ again with the
# other level, at the mean of the two rails' last moves. A rail that moves
# and returns while the other stays is a glitch of the logic. The transient
# takes it as recorded, and the model does not see it. T and C differ from
# reset and may stay equal for at most a nanosecond.
# Returns the events {time bit level skew}, skew being T minus C, and the
# glitches {time bit rail width}, and the level of every bit from reset.
proc record::pairs {edges} {
    variable bits
    set events {}
    set glitches {}
    set initial {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        set moves {}
        foreach rail {T C} {
            foreach edge [lrange [dict get $edges $rail $bit] 1 end] {
                lappend moves [list [lindex $edge 0] $rail [lindex $edge 1]]
            }
        }
        set level(T) [lindex [dict get $edges T $bit] 0 1]
        set level(C) [lindex [dict get $edges C $bit] 0 1]
        set last(T) 0.0
        set last(C) 0.0
        if {$level(T) == $level(C)} { error "T$bit and C$bit are equal after reset" }
        set valid 1
        set value $level(T)
        lappend initial $value
        set left 0.0
        foreach move [lsort -real -index 0 $moves] {
            lassign $move time rail next
            set level($rail) $next
            set last($rail) $time
            if {$level(T) == $level(C)} {
                if {$valid} {
                    set left $time
                    set valid 0
                }
                continue
            }
            if {!$valid && $time - $left > 1.0} {
                error [format "T%d and C%d stay equal from %.4f to %.4f ns" $bit $bit $left $time]
            }
            set valid 1
            if {$level(T) == $value} {
                lappend glitches [list $left $bit $rail [expr {$time - $left}]]
                continue
            }
            set value $level(T)
            lappend events [list [expr {0.5 * ($last(T) + $last(C))}] $bit $value \
                [expr {$last(T) - $last(C)}]]
        }
        if {!$valid} {
            error [format "T%d and C%d are equal at the end of the record" $bit $bit]
        }
    }
    return [list [lsort -real -index 0 $events] $glitches $initial]
}

# Write the switching instants for the model
# The switch block moves each pair at the mean of its rails' crossings, plus
# skew_gain times the rising rail's time less the falling rail's, as the drivers
# bench measures it. T rises in a rising bit and C in a falling one. The
# reset level of every bit comes first, at time zero.
proc record::writeSwitching {path events initial skewGain} {
    set channel [open $path w]
    puts $channel "# edemix switching instants from the routed logic's recorded edges"
    puts $channel "# Written by tools/logic_record.tcl for one bench run: time_ns bit level"
    set bit 0
    foreach level $initial {
        puts $channel [format "%.4f %d %d" 0.0 $bit $level]
        incr bit
    }
    set largest 0.0
    set instants {}
    foreach event $events {
        lassign $event time bit level skew
        set lateness [expr {$level ? $skew : -$skew}]
        lappend instants [list [expr {$time + $skewGain * $lateness}] $bit $level]
        set largest [expr {max($largest, abs($skew))}]
    }

    # Sort again, since the shift may reorder close instants
    foreach instant [lsort -real -index 0 $instants] {
        puts $channel [format "%.4f %d %d" {*}$instant]
    }
    puts $channel "# end of instants"
    close $channel
    puts [format "record: wrote %d switching instants to %s, largest rail skew %.4f ns" \
        [llength $events] [file tail $path] $largest]
    return $path
}

# Record, check and write
proc record::make {arguments} {
    set options [parseArguments $arguments]
    set corner [library [dict get $options vddd]]
    set flow [dict get $options flow]
    set windows [readArrivals $flow $corner]
    set record [simulate $options $corner]
    set edges [readEdges $record [dict get $options reset] [dict get $options end]]
    check $edges $windows $options $corner
    lassign [pairs $edges] events glitches initial
    set widest 0.0
    foreach glitch $glitches { set widest [expr {max($widest, [lindex $glitch 3])}] }
    puts [format "record: %d bit transitions, %d glitches on one rail, the widest %.4f ns" \
        [llength $events] [llength $glitches] $widest]
    if {[dict get $options rails] ne ""} {
        writeRails [dict get $options rails] $edges [readSlews $flow $corner] [dict get $options level] \
            [dict get $options breakpoints]
    }
    if {[dict get $options switching] ne ""} {
        writeSwitching [dict get $options switching] $events $initial [dict get $options skew_gain]
    }
    if {[dict get $options held] ne ""} {
        writeHeldRails [dict get $options held] $initial
    }
    return [dict create corner $corner edges [llength $events]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {record::make $argv} message]} {
        puts stderr "record: error: $message"
        exit 1
    }
}
