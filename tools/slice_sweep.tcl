#!/usr/bin/env tclsh
# Slice skew sweep

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] model_spectrum.tcl]

namespace eval sweep {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable bits 40
    variable slices 5
    variable slots 8
    variable corners {slow typical fast}
    variable clocks {CK1 CK2}
    variable rails {T C}

    # Distance within which a bit change sits on a clock edge, in ns
    # The RTL runs with no delay and the record prints its times to 0.1 ps,
    # so a change lies within 0.05 ps of the edge that caused it.
    variable onEdge 1e-4

    # Limit of the stretch row model_spur, in dBc
    variable modelSpurLimit -70.0

    # Window of the agreement bench at 5 MHz and 2.75 MHz, one common period
    variable defaults [dict create arrivals {} corner {} parameters {} folder {} table {} \
        f1 5e6 f2 2.75e6 mode difference start 0.5e-6 end 4.5e-6 intervals 8192 \
        factors {1 0.5 0.33 0.2 0.1 0} offsets {}]
}

# Command line
proc sweep::usage {} {
    return "usage: tclsh slice_sweep.tcl -arrivals TABLE -corner slow|typical|fast -parameters FILE\
        \[-folder DIR\] \[-table FILE\] \[-f1 HZ\] \[-f2 HZ\] \[-mode difference|sum\] \[-start S\] \[-end S\]\
        \[-intervals N\] \[-factors LIST\] \[-offsets LIST\]"
}

proc sweep::parseArguments {arguments} {
    variable defaults
    variable corners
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

    # Check the required options and numbers
    foreach name {arrivals corner parameters} {
        if {[dict get $options $name] eq ""} { error "option -$name is required\n[usage]" }
    }
    if {[dict get $options corner] ni $corners} {
        error "option -corner takes a Liberty corner of the kit ([join $corners {, }]), not '[dict get $options corner]'"
    }
    foreach name {f1 f2 start end} {
        if {![spectrum::isFinite [dict get $options $name]]} {
            error "option -$name takes a finite number, not '[dict get $options $name]'"
        }
    }
    if {[dict get $options mode] ni {difference sum}} { error "option -mode takes difference or sum" }

    # Check the factors
    set seen {}
    foreach factor [dict get $options factors] {
        if {![spectrum::isFinite $factor] || $factor < 0} {
            error "a factor must be a finite number of 0 or more, not '$factor'"
        }
        if {$factor in $seen} { error "factor $factor is given twice" }
        lappend seen $factor
    }
    if {[llength $seen] == 0} { error "option -factors holds no factor" }

    # Check the whole-slice offsets
    set offsets [dict get $options offsets]
    if {[llength $offsets] != 0} {
        if {[llength $offsets] != $sweep::slices} { error "option -offsets takes one number for each of the $sweep::slices slices" }
        foreach offset $offsets {
            if {![spectrum::isFinite $offset]} { error "an offset must be a finite number, not '$offset'" }
        }
    }

    if {[dict get $options folder] eq ""} { dict set options folder [file join $root build sweep slice] }
    if {[dict get $options table] eq ""} {
        dict set options table [file join [dict get $options folder] slice_sweep.txt]
    }
    return $options
}

# Read an arrival table at one corner
# A line reads: corner clock rail bit min_rise max_rise min_fall max_fall, in
# ns from the clock's edge to the rail. Every line must parse, whatever its
# corner. Returns a dict clock -> rail -> bit -> the four times.
proc sweep::readArrivals {path corner} {
    variable bits
    variable clocks
    variable rails
    if {![file readable $path]} { error "cannot read the arrival table '$path'" }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    # Parse every row
    set table [dict create]
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 8} { error "line $number of $path is not understood: '$line'" }
        lassign $fields name clock rail bit
        if {$clock ni $clocks || $rail ni $rails || ![string is integer -strict $bit] || $bit < 0 || $bit >= $bits} {
            error "line $number of $path names no known clock, rail and bit: '$line'"
        }
        foreach value [lrange $fields 4 7] {
            if {![spectrum::isFinite $value]} {
                error "line $number of $path holds '$value' where a number belongs: '$line'"
            }
        }
        lassign [lrange $fields 4 7] minRise maxRise minFall maxFall
        if {$minRise > $maxRise || $minFall > $maxFall} {
            error "line $number of $path has a minimum above its maximum: '$line'"
        }
        if {$name ne $corner} continue
        if {[dict exists $table $clock $rail $bit]} {
            error "line $number of $path repeats $corner $clock $rail $bit"
        }
        dict set table $clock $rail $bit [list $minRise $maxRise $minFall $maxFall]
    }

    # Require every rail after both clocks
    if {[dict size $table] == 0} { error "$path holds no arrivals at the $corner corner" }
    foreach clock $clocks {
        foreach rail $rails {
            for {set bit 0} {$bit < $bits} {incr bit} {
                if {![dict exists $table $clock $rail $bit]} {
                    error "$path has no arrivals of $rail\[$bit\] after $clock at $corner"
                }
            }
        }
    }
    return $table
}

# Switching delay of every bit, clock and direction
# A rising bit is T rising and C falling, a falling bit T falling and C
# rising. Each rail takes the midpoint of its minimum and maximum, and the bit
# switches at the mean of its two rails. The drivers bench's skew gain is left
# out, since slice_skew_ns is defined on that mean. Returns a dict keyed
# clock,bit,level.
proc sweep::delays {table} {
    variable bits
    variable clocks
    set result [dict create]
    foreach clock $clocks {
        for {set bit 0} {$bit < $bits} {incr bit} {
            lassign [dict get $table $clock T $bit] trueMinRise trueMaxRise trueMinFall trueMaxFall
            lassign [dict get $table $clock C $bit] complementMinRise complementMaxRise \
                complementMinFall complementMaxFall
            dict set result $clock,$bit,1 [expr {0.25 * ($trueMinRise + $trueMaxRise \
                + $complementMinFall + $complementMaxFall)}]
            dict set result $clock,$bit,0 [expr {0.25 * ($trueMinFall + $trueMaxFall \
                + $complementMinRise + $complementMaxRise)}]
        }
    }
    return $result
}

# Scale every slice's deviation from the mean of its five slices
# The mean over the slices is taken for each bit of a slice, clock and
# direction, and stays where it is.
proc sweep::scaled {delays factor} {
    variable slices
    variable slots
    variable clocks
    set result [dict create]
    foreach clock $clocks {
        for {set slot 0} {$slot < $slots} {incr slot} {
            foreach level {0 1} {
                set sum 0.0
                for {set slice 0} {$slice < $slices} {incr slice} {
                    set sum [expr {$sum + [dict get $delays $clock,[expr {$slots * $slice + $slot}],$level]}]
                }
                set mean [expr {$sum / $slices}]
                for {set slice 0} {$slice < $slices} {incr slice} {
                    set bit [expr {$slots * $slice + $slot}]
                    set delay [dict get $delays $clock,$bit,$level]
                    dict set result $clock,$bit,$level [expr {$mean + $factor * ($delay - $mean)}]
                }
            }
        }
    }
    return $result
}

# Compile and run the RTL with no delay
# The bench takes the model record's clocks and reset and runs 5 ns past the
# window, as the routed logic's record does. Returns the record file.
proc sweep::runLogic {folder options} {
    variable root
    file mkdir $folder
    set program [file join $folder rtl_record.vvp]
    file delete $program
    set command [list iverilog -g2012 -I [file join $root rtl] -o $program {*}[model::logicSources] \
        [file join $root bench record_clock.sv] [file join $root bench logic_record.sv]]
    if {[catch {exec {*}$command 2>@1} output] || ![file exists $program]} {
        error "iverilog failed on the RTL record bench:\n$output"
    }

    # Run the record
    set path [file join $folder rtl_record.txt]
    file delete $path
    set stop [expr {[dict get $options end] * 1e9 + 5.0}]
    set arguments [list +f1=[dict get $options f1] +f2=[dict get $options f2] +first=$model::recordFirst \
        +reset=$model::recordReset +end=$stop +mode=[expr {[dict get $options mode] eq "sum"}] +out=$path +rtl]
    puts [format "sweep: running the RTL with no delay for %.1f ns at F1 = %g Hz, F2 = %g Hz" \
        $stop [dict get $options f1] [dict get $options f2]]
    if {[catch {exec vvp -n $program {*}$arguments 2>@1} output]} {
        error "vvp failed on the RTL record bench:\n$output"
    }
    if {[regexp -line {^.*(FATAL|ERROR|Error).*$} $output line]} {
        error "the RTL record bench reported: $line"
    }
    return [list $path $stop]
}

# Read the RTL's bit changes
# A line of the record holds time, rail, bit and level, and the model steers
# each bit by its true rail. Changes before the first clock edge are the
# reset. A bit may change more than once in one time step, and only its last
# level there counts. Returns the changes {time bit level} in time order and
# the reset level of every bit.
proc sweep::readChanges {path first stop} {
    variable bits
    if {![file readable $path]} { error "the RTL record bench wrote no record '$path'" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp {# end of record at ([0-9.]+) ns} $text -> ended] || $ended < $stop - 1e-6} {
        error "the RTL record [file tail $path] ends before $stop ns"
    }

    # Keep the last level of every bit and time step
    for {set bit 0} {$bit < $bits} {incr bit} { set level($bit) x }
    set steps [dict create]
    foreach line [split $text \n] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[scan $line "%f %s %d %s" time rail bit value] != 4 || $rail ni {T C} || $bit < 0 || $bit >= $bits} {
            error "unparsed RTL record line '$line'"
        }
        if {$rail ne "T"} continue
        if {$time < $first} {
            set level($bit) $value
            continue
        }
        if {$value ni {0 1}} { error "bit $bit goes to '$value' at $time ns" }
        dict set steps [format %.6f $time] $bit $value
    }

    # Keep the reset level of every bit
    set reset {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        if {$level($bit) ni {0 1}} { error "bit $bit is '$level($bit)' at the first clock edge" }
        lappend reset $level($bit)
    }

    # Keep the changes of level
    set changes {}
    foreach time [lsort -real [dict keys $steps]] {
        dict for {bit value} [dict get $steps $time] {
            if {$value == $level($bit)} continue
            set level($bit) $value
            lappend changes [list $time $bit $value]
        }
    }
    if {[llength $changes] == 0} { error "the RTL record holds no bit change" }
    return [list $changes $reset]
}

# Find the clock edge of every change
# Each rising edge sits at the first edge plus a whole number of periods of
# ten times its tone, as bench/record_clock.sv places it. A change on no edge
# fails. A change where a CK1 and a CK2 edge coincide is taken as CK1's, the
# rule by which the model record moves its ideal reference, so the instants and
# the reference keep one clock. Returns {edge clock bit level} and the count of
# coincident edges.
proc sweep::attribute {changes f1 f2 first} {
    variable onEdge
    set periods [list CK1 [expr {1e9 / (10.0 * $f1)}] CK2 [expr {1e9 / (10.0 * $f2)}]]
    set result {}
    set coincident 0
    foreach change $changes {
        lassign $change time bit level
        set matches {}
        foreach {clock period} $periods {
            set index [expr {round(($time - $first) / $period)}]
            set edge [expr {$first + $index * $period}]
            if {$index >= 0 && abs($edge - $time) <= $onEdge} { lappend matches $clock $edge }
        }
        if {[llength $matches] == 0} {
            error [format "bit %d changes at %.6f ns, on no rising edge of CK1 or CK2" $bit $time]
        }
        if {[llength $matches] == 4} { incr coincident }
        lappend result [list [lindex $matches 1] [lindex $matches 0] $bit $level]
    }
    return [list $result $coincident]
}

# Place every switching instant
# Returns {time bit level clock edge}, in the order of the changes.
proc sweep::instants {changes delays} {
    set result {}
    foreach change $changes {
        lassign $change edge clock bit level
        lappend result [list [expr {$edge + [dict get $delays $clock,$bit,$level]}] $bit $level $clock $edge]
    }
    return $result
}

# Largest slice-to-slice spread of the instants
# Groups the delays after the edge by bit of a slice, clock and direction.
# Returns the spread in ns, its group and the count of groups that fewer than
# all five slices reach.
proc sweep::spread {instants} {
    variable slots
    variable slices
    set groups [dict create]
    foreach instant $instants {
        lassign $instant time bit level clock edge
        dict lappend groups "$clock,[expr {$bit % $slots}],$level" [expr {$bit / $slots}] [expr {$time - $edge}]
    }
    set largest -1.0
    set where {}
    set partial 0
    foreach key [lsort [dict keys $groups]] {
        set delays [dict create]
        foreach {slice delay} [dict get $groups $key] { dict lappend delays $slice $delay }
        if {[dict size $delays] < $slices} { incr partial }
        set values [concat {*}[dict values $delays]]
        set width [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
        if {$width > $largest} {
            set largest $width
            set where $key
        }
    }
    lassign [split $where ,] clock slot level
    set label [format "bit %d of a slice after %s, %s" $slot $clock [expr {$level ? "rising" : "falling"}]]
    return [list $largest $label $partial]
}

# Write the instants in the model's switching form
# Each bit must keep the order of its changes, or the model would play them
# in another order. The reset level of every bit comes first, at time zero.
proc sweep::writeInstants {path instants reset factor} {
    foreach instant $instants {
        lassign $instant time bit
        if {[info exists last($bit)] && $time <= $last($bit)} {
            error [format "bit %d switches at %.4f ns, not after its change before at %.4f ns" $bit $time $last($bit)]
        }
        set last($bit) $time
    }
    set channel [open $path w]
    puts $channel "# edemix switching instants from the RTL and the arrival table, factor $factor"
    puts $channel "# Written by tools/slice_sweep.tcl for one sweep run: time_ns bit level"
    set bit 0
    foreach level $reset {
        puts $channel [format "%.4f %d %d" 0.0 $bit $level]
        incr bit
    }
    foreach instant [lsort -real -index 0 $instants] {
        puts $channel [format "%.4f %d %d" {*}[lrange $instant 0 2]]
    }
    puts $channel "# end of instants"
    close $channel
    return $path
}

# Move whole slices
# Every bit of slice n moves by factor times offset n, on top of the table's
# own delays, as a copy of the slice block that takes its clock late would.
proc sweep::offset {delays offsets factor} {
    variable slots
    set result [dict create]
    dict for {key delay} $delays {
        lassign [split $key ,] clock bit level
        dict set result $key [expr {$delay + $factor * [lindex $offsets [expr {$bit / $slots}]]}]
    }
    return $result
}

# Prepare the instants of every factor
# Returns a list of {factor folder switching spread label partial}.
proc sweep::prepare {options table} {
    set folder [dict get $options folder]
    set delays [delays $table]

    # Run and read the RTL
    lassign [runLogic [file join $folder logic] $options] record stop
    lassign [readChanges $record $model::recordFirst $stop] changes reset
    lassign [attribute $changes [dict get $options f1] [dict get $options f2] $model::recordFirst] edges coincident
    puts [format "sweep: %d bit changes on clock edges, %d of them where CK1 and CK2 coincide, taken as CK1's" \
        [llength $edges] $coincident]

    # Write each factor's instants
    set runs {}
    foreach factor [dict get $options factors] {
        set runFolder [file join $folder factor_$factor]
        file mkdir $runFolder
        if {[llength [dict get $options offsets]] == 0} {
            set moved [scaled $delays $factor]
        } else {
            set moved [offset $delays [dict get $options offsets] $factor]
        }
        set instants [instants $edges $moved]
        set switching [writeInstants [file join $runFolder switching.txt] $instants $reset $factor]
        lassign [spread $instants] largest label partial
        puts [format "sweep: factor %s, largest spread %.4f ns at %s, %d groups short of five slices" \
            $factor $largest $label $partial]
        lappend runs [list $factor $runFolder $switching $largest $label $partial]
    }
    return $runs
}

# Model arguments of one factor
proc sweep::modelArguments {options run} {
    lassign $run factor runFolder switching
    return [list -parameters [dict get $options parameters] -folder [file join $runFolder model] \
        -f1 [dict get $options f1] -f2 [dict get $options f2] -mode [dict get $options mode] \
        -start [dict get $options start] -end [dict get $options end] -intervals [dict get $options intervals] \
        -switching $switching -arrivals [dict get $options arrivals] -corner [dict get $options corner]]
}

# Run one factor's model
# The factors run one after another, each model in its own folder.
# Returns {spur_dbc worst_hz seconds}.
proc sweep::runModel {arguments} {
    set started [clock milliseconds]
    set result [model::analyse $arguments]
    return [list [dict get $result figures spur_dbc] [dict get $result worst] \
        [expr {([clock milliseconds] - $started) / 1000.0}]]
}

# Spread at which the residual reaches a level
# Reads the curve between neighbouring points of rising spread, linear in dB
# and in ns. Returns the spread, or {} when the curve does not cross the level.
proc sweep::crossing {rows level} {
    set points [lsort -real -index 1 $rows]
    foreach low [lrange $points 0 end-1] high [lrange $points 1 end] {
        lassign $low -> x0 y0
        lassign $high -> x1 y1
        if {$y0 <= $level && $y1 > $level && $x1 > $x0} {
            return [expr {$x0 + ($level - $y0) * ($x1 - $x0) / ($y1 - $y0)}]
        }
    }
    return {}
}

# Write the table of the curve
proc sweep::writeTable {path options rows} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "# edemix slice sweep, the model's largest residual against the slice-to-slice spread"
    puts $channel "# Generated by tools/slice_sweep.tcl from [dict get $options arrivals] at the\
        [dict get $options corner] Liberty corner with [dict get $options parameters]. Model figures."
    puts $channel [format "# F1 %g Hz, F2 %g Hz, %s mode, window %g to %g s, %d intervals" \
        [dict get $options f1] [dict get $options f2] [dict get $options mode] [dict get $options start] \
        [dict get $options end] [dict get $options intervals]]
    if {[llength [dict get $options offsets]] == 0} {
        puts $channel "# The factor scales every slice's deviation from the mean of the five slices."
    } else {
        puts $channel "# Slice n moves by the factor times [join [dict get $options offsets] {, }] ns, on top of the table's delays."
    }
    puts $channel "# Columns: factor spread_ns spur_dbc bin_mhz"
    foreach row $rows {
        puts $channel [format "%s %.4f %.2f %.4f" {*}$row]
    }
    close $channel
    return $path
}

# Sweep the factors
proc sweep::run {arguments} {
    variable modelSpurLimit
    set options [parseArguments $arguments]
    set table [readArrivals [dict get $options arrivals] [dict get $options corner]]
    model::readParameters [dict get $options parameters]
    file mkdir [dict get $options folder]
    puts "sweep: arrivals [dict get $options arrivals] at the [dict get $options corner] corner,\
        parameters [dict get $options parameters], runs in [dict get $options folder]"

    # Place the instants and run the models
    set runs [prepare $options $table]
    set results [dict create]
    foreach run $runs {
        puts "sweep: running the model of factor [lindex $run 0]"
        dict set results [lindex $run 0] [runModel [modelArguments $options $run]]
    }

    # Print the curve
    set rows {}
    puts "sweep: factor, largest slice-to-slice spread (ns), model spur_dbc, its bin (MHz), model run (s)"
    foreach run $runs {
        lassign $run factor runFolder switching largest
        lassign [dict get $results $factor] spur worst seconds
        lappend rows [list $factor $largest $spur [expr {$worst / 1e6}]]
        puts [format "sweep:\t%s\t%.4f\t%.2f\t%.4f\t%.1f" $factor $largest $spur [expr {$worst / 1e6}] $seconds]
    }
    writeTable [dict get $options table] $options $rows
    puts "sweep: table in [dict get $options table]"
    set limit [crossing $rows $modelSpurLimit]
    if {$limit eq ""} {
        puts [format "sweep: the largest residual does not cross %.0f dBc between the factors" $modelSpurLimit]
    } else {
        puts [format "sweep: the largest residual reaches %.0f dBc at a spread of %.4f ns, between neighbouring factors" \
            $modelSpurLimit $limit]
    }
    return $rows
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sweep::run $argv} message]} {
        puts stderr "sweep: error: $message"
        exit 1
    }
}
