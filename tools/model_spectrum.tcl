#!/usr/bin/env tclsh
# Model output spectrum

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] spectrum.tcl]
source [file join [file dirname [file normalize [info script]]] logic_record.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable bits 40
    variable unitsTotal 550
    variable largestIndex 20

    # Register release and first clock edge of bench/model_record.sv, in ns
    variable recordReset 20.0
    variable recordFirst 30.0
    variable defaults [dict create parameters {} folder {} f1 1e6 f2 551e3 mode difference \
        start 0.5e-6 end {} intervals 262144 fullscale 1e-3 arrivals {} corner {} switching {} record {} \
        order 20 present 90.0 bins 0]
}

# Command line
proc model::usage {} {
    return "usage: tclsh model_spectrum.tcl -parameters FILE \[-folder DIR\] \[-f1 HZ\] \[-f2 HZ\]\
        \[-mode difference|sum\] \[-start S\] \[-end S\] \[-intervals N\] \[-fullscale A\]\
        \[-arrivals FILE -corner NAME\] \[-switching FILE | -record VDDD\] \[-bins\]"
}

proc model::parseArguments {arguments} {
    variable defaults
    set options $defaults
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments flag]
        set name [string range $flag 1 end]
        if {[string index $flag 0] ne "-" || ![dict exists $options $name]} {
            error "unknown argument '$flag'\n[usage]"
        }
        if {$name eq "bins"} {
            dict set options bins 1
            continue
        }
        if {[llength $arguments] == 0} { error "option $flag needs a value" }
        set arguments [lassign $arguments value]
        dict set options $name $value
    }
    if {[dict get $options parameters] eq ""} { error "option -parameters is required\n[usage]" }
    foreach name {f1 f2 start fullscale} {
        if {![spectrum::isFinite [dict get $options $name]]} {
            error "option -$name takes a finite number, not '[dict get $options $name]'"
        }
    }
    if {([dict get $options arrivals] eq "") != ([dict get $options corner] eq "")} {
        error "options -arrivals and -corner go together"
    }
    if {[dict get $options switching] ne "" && [dict get $options record] ne ""} {
        error "options -switching and -record exclude each other"
    }

    # Default to one common period
    if {[dict get $options end] eq ""} {
        set period [commonPeriod [dict get $options f1] [dict get $options f2]]
        dict set options end [expr {[dict get $options start] + $period}]
    }
    if {[dict get $options folder] eq ""} {
        dict set options folder [file join $model::root build model]
    }
    return $options
}

# Common period of two tones given in whole hertz
proc model::commonPeriod {f1 f2} {
    set a [expr {round($f1)}]
    set b [expr {round($f2)}]
    if {$a != $f1 || $b != $f2 || $a <= 0 || $b <= 0} {
        error "F1 and F2 must be whole numbers of hertz to find their common period"
    }
    while {$b != 0} {
        set r [expr {$a % $b}]
        set a $b
        set b $r
    }
    return [expr {1.0 / $a}]
}

# Read a parameter file
# Returns a dict of load, weight and timing lists.
proc model::readParameters {path} {
    variable bits
    if {![file readable $path]} { error "cannot read model parameters '$path'" }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set result [dict create]
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [regexp -all -inline {\S+} $line]
        foreach value [lrange $fields 1 end] {
            if {![spectrum::isFinite $value]} { error "unparsed parameter line '$line' in $path" }
        }
        switch -- [lindex $fields 0] {
            load {
                if {[llength $fields] != 3} { error "unparsed parameter line '$line' in $path" }
                dict set result load [lrange $fields 1 2]
            }
            weight {
                if {[llength $fields] != 4} { error "unparsed parameter line '$line' in $path" }
                dict set result weight [lindex $fields 1] [lrange $fields 2 3]
            }
            timing {
                if {[llength $fields] != 6} { error "unparsed parameter line '$line' in $path" }
                dict set result timing [lindex $fields 1] [lrange $fields 2 5]
            }
            skew_gain {
                if {[llength $fields] != 2} { error "unparsed parameter line '$line' in $path" }
                dict set result skew_gain [lindex $fields 1]
            }
            default { error "unknown parameter line '$line' in $path" }
        }
    }
    if {![dict exists $result load]} { error "$path has no load line" }
    if {![dict exists $result skew_gain]} { error "$path has no skew_gain line" }
    for {set j 0} {$j < $bits} {incr j} {
        foreach key {weight timing} {
            if {![dict exists $result $key $j]} { error "$path has no $key line for bit $j" }
        }
    }
    return $result
}

# Unit count of one bit
proc model::units {bit} {
    variable root
    variable unitCounts
    if {![info exists unitCounts]} {
        set channel [open [file join $root rtl edemix_codes.svh]]
        set text [read $channel]
        close $channel
        set unitCounts {}
        for {set n 0} {$n < 4} {incr n} {
            if {![regexp "EDEMIX_UNITS_$n = (\\d+);" $text -> count]} {
                error "rtl/edemix_codes.svh has no unit count $n"
            }
            lappend unitCounts $count
        }
    }
    return [lindex $unitCounts [expr {$bit % 4}]]
}

# Write the ideal reference of a parameter set
# Exact weights with the same total current, no output conductance, the same
# load, and every bit at the mean delay and edge of the set.
proc model::writeIdeal {parameters path} {
    variable bits
    variable unitsTotal
    set total 0.0
    set delays 0.0
    set edges 0.0
    dict for {bit values} [dict get $parameters weight] {
        set total [expr {$total + [lindex $values 0]}]
    }
    dict for {bit values} [dict get $parameters timing] {
        lassign $values rise fall riseEdge fallEdge
        set delays [expr {$delays + $rise + $fall}]
        set edges [expr {$edges + $riseEdge + $fallEdge}]
    }
    set unit [expr {$total / $unitsTotal}]
    set delay [expr {$delays / (2 * $bits)}]
    set edge [expr {$edges / (2 * $bits)}]

    set channel [open $path w]
    puts $channel "# edemix ideal model parameters"
    puts $channel "# Generated by tools/model_spectrum.tcl as the reference of its model run."
    puts $channel "load [join [dict get $parameters load]]"
    for {set j 0} {$j < $bits} {incr j} {
        puts $channel [format "weight %d %.12e 0" $j [expr {[units $j] * $unit}]]
    }
    for {set j 0} {$j < $bits} {incr j} {
        puts $channel [format "timing %d %.6f %.6f %.6f %.6f" $j $delay $delay $edge $edge]
    }
    close $channel
}

# Sources of the logic
# The registered logic instantiates kit cells, whose models its command file
# names. The file finds them and the RTL through PDK_ROOT and EDEMIX_ROOT.
proc model::logicSources {} {
    variable root
    set list [file join $root rtl edemix_logic.f]
    if {![file exists $list]} { error "rtl/edemix_logic.f not found" }
    set ::env(EDEMIX_ROOT) $root
    return [list -c $list]
}

# Compile the record bench
proc model::build {folder} {
    variable root
    set program [file join $folder model_record.vvp]
    file delete $program
    set command [list iverilog -g2012 -I [file join $root rtl] -o $program \
        {*}[logicSources] [file join $root model edemix_model.sv] \
        [file join $root bench record_clock.sv] [file join $root bench model_record.sv]]
    if {[catch {exec {*}$command 2>@1} output]} {
        error "iverilog failed on the model record bench:\n$output"
    }
    return $program
}

# Run the model and its reference and read their interval averages
proc model::record {options program parameters reference path} {
    set arguments [list +edemix_parameters=[file normalize $parameters] \
        +edemix_reference=[file normalize $reference] \
        +f1=[dict get $options f1] +f2=[dict get $options f2] +first=$model::recordFirst \
        +start=[dict get $options start] +end=[dict get $options end] \
        +intervals=[dict get $options intervals] +out=$path \
        +mode=[expr {[dict get $options mode] eq "sum"}]]
    if {[dict get $options arrivals] ne ""} {
        lappend arguments +arrivals=[file normalize [dict get $options arrivals]] \
            +corner=[dict get $options corner]
    }
    if {[dict get $options switching] ne ""} {
        lappend arguments +switching=[file normalize [dict get $options switching]]
    }
    file delete $path
    if {[catch {exec vvp -n $program {*}$arguments 2>@1} output]} {
        error "the model record failed:\n$output"
    }
    if {[regexp -line {^.*(FATAL|ERROR|Error).*$} $output line]} {
        error "the model record reported: $line"
    }
    return [readRecord $path $options]
}

# Read a record file
# A line holds the model's average and the reference's. Returns both lists. A
# record that ends early, holds a garbled value or belongs to another window fails.
proc model::readRecord {path options} {
    if {![file readable $path]} { error "the model wrote no record '$path'" }
    set channel [open $path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set header [dict create]
    set values {}
    set references {}
    set closed 0
    foreach line $lines {
        if {$closed} { error "$path holds lines after its end mark" }
        if {$line eq "# end of record"} {
            set closed 1
        } elseif {[string index $line 0] eq "#"} {
            continue
        } elseif {[regexp {^(start|end|intervals) (\S+)$} $line -> key value]} {
            dict set header $key $value
        } elseif {[llength $line] == 2 && [spectrum::isFinite [lindex $line 0]]
                && [spectrum::isFinite [lindex $line 1]]} {
            lappend values [lindex $line 0]
            lappend references [lindex $line 1]
        } else {
            error "unparsed record line '$line' in $path"
        }
    }
    foreach key {start end intervals} {
        if {![dict exists $header $key]} { error "$path has no $key line" }
        set want [dict get $options $key]
        if {abs([dict get $header $key] - $want) > 1e-12 * max(abs($want), 1e-9)} {
            error "$path has $key [dict get $header $key], not $want"
        }
    }
    if {!$closed} { error "the model record $path is cut short: no end mark after [llength $values] values" }
    if {[llength $values] != [dict get $options intervals]} {
        error "the model record $path holds [llength $values] values, not [dict get $options intervals]"
    }
    return [list $values $references]
}

# One Fourier bin of the averages
# Matches math::fourier::dft, whose bin k sums x(n) exp(-2 pi i k n / N).
proc model::singleBin {values k} {
    set count [llength $values]
    set step [expr {-2.0 * acos(-1.0) * $k / $count}]
    set re 0.0
    set im 0.0
    set n 0
    foreach x $values {
        set angle [expr {$step * $n}]
        set re [expr {$re + $x * cos($angle)}]
        set im [expr {$im + $x * sin($angle)}]
        incr n
    }
    return [list $re $im]
}

# Products on each bin with |k| and |m| up to the limit
proc model::evenBins {count} {
    variable largestIndex
    set settings $spectrum::settings
    set intervals [dict get $settings intervals]
    set window [expr {[dict get $settings end] - [dict get $settings start]}]
    set cyclesA [expr {round([dict get $settings f1] * $window)}]
    set cyclesB [expr {round([dict get $settings f2] * $window)}]
    set even [lrepeat $count 0]
    for {set k 0} {$k <= $largestIndex} {incr k} {
        for {set m -$largestIndex} {$m <= $largestIndex} {incr m} {
            if {$k == 0 && $m < 0} continue
            if {$k % 2 != 0 && $m % 2 != 0} continue
            set bin [expr {($k * $cyclesA + $m * $cyclesB) % $intervals}]
            if {$bin > $intervals / 2} { set bin [expr {$intervals - $bin}] }
            if {$bin < $count} { lset even $bin 1 }
        }
    }
    return $even
}

# Whole model spectrum
# Returns the figures: tone_dbfs, spur_dbc over every bin but the tone's,
# even_order_dbc over the even-order bins, and the worst bins.
proc model::analyse {arguments} {
    variable recordReset
    variable recordFirst
    set started [clock milliseconds]
    set options [parseArguments $arguments]
    set folder [dict get $options folder]
    file mkdir $folder

    # Check the frequency plan with the spectrum tool's rules
    set spectrum::settings [dict merge $spectrum::defaults [dict create raw model \
        f1 [dict get $options f1] f2 [dict get $options f2] mode [dict get $options mode] \
        start [dict get $options start] end [dict get $options end] \
        intervals [dict get $options intervals] order [dict get $options order] \
        present [dict get $options present] fullscale [dict get $options fullscale]]]
    spectrum::checkFrequencies
    set window [expr {[dict get $options end] - [dict get $options start]}]
    set count [expr {int(round($spectrum::bandTop * $window)) + 1}]
    set f1 [dict get $options f1]
    set f2 [dict get $options f2]
    set toneFrequency [expr {[dict get $options mode] eq "sum" ? $f1 + $f2 : abs($f1 - $f2)}]
    set toneBin [expr {int(round($toneFrequency * $window))}]

    # Record the routed logic
    # The record takes the model record's reset and first clock edge, and runs
    # 5 ns past the window.
    set parameters [readParameters [dict get $options parameters]]
    if {[dict get $options record] ne ""} {
        set switching [file join $folder switching.txt]
        record::make [list -folder [file join $folder record] -vddd [dict get $options record] \
            -f1 $f1 -f2 $f2 -mode [expr {[dict get $options mode] eq "sum"}] -first $recordFirst \
            -reset $recordReset -end [expr {[dict get $options end] * 1e9 + 5.0}] \
            -switching $switching -skew_gain [dict get $parameters skew_gain]]
        dict set options switching $switching
    }

    # Run the model and its ideal reference
    set idealFile [file join $folder ideal.parameters]
    writeIdeal $parameters $idealFile
    puts "model: compiling the record bench in $folder"
    set program [build $folder]
    puts "model: running [dict get $options intervals] intervals of [format %.6g [expr {$window * 1e6}]] us\
        at [format %.6g [expr {$f1 / 1e6}]] and [format %.6g [expr {$f2 / 1e6}]] MHz"
    lassign [record $options $program [dict get $options parameters] $idealFile \
        [file join $folder model.record]] measured ideal

    # Transform the model and the residual
    puts "model: transforming"
    set residual {}
    foreach x $measured y $ideal { lappend residual [expr {$x - $y}] }
    set residualBins [spectrum::transform $residual $count]
    set tone [spectrum::amplitude [singleBin $measured $toneBin] $toneBin]
    if {$tone <= 0.0} { error "the model's tone is absent" }

    # Pick the worst bins
    set even [evenBins $count]
    set worst -1
    set worstLevel -1.0
    set worstEven -1
    set worstEvenLevel -1.0
    set levels {}
    for {set k 0} {$k < $count} {incr k} {
        set level [spectrum::amplitude [lindex $residualBins $k] $k]
        lappend levels $level
        if {$k == $toneBin} continue
        if {$level > $worstLevel} {
            set worst $k
            set worstLevel $level
        }
        if {[lindex $even $k] && $level > $worstEvenLevel} {
            set worstEven $k
            set worstEvenLevel $level
        }
    }

    # Print the table of bins
    if {[dict get $options bins]} {
        set measuredBins [spectrum::transform $measured $count]
        set idealBins [spectrum::transform $ideal $count]
        set labels [spectrum::productLabels $count]
        set present [expr {$tone * 10.0 ** (-[dict get $options present] / 20.0)}]
        puts "model bins: MHz, model, ideal, residual (dBc), ideal line, every k,m up to order [dict get $options order]"
        for {set k 0} {$k < $count} {incr k} {
            set idealLevel [spectrum::amplitude [lindex $idealBins $k] $k]
            set label [lindex $labels $k]
            puts [format "%9.4f %9.2f %9.2f %9.2f  %-7s %s" [expr {$k / $window / 1e6}] \
                [spectrum::decibel [expr {[spectrum::amplitude [lindex $measuredBins $k] $k] / $tone}]] \
                [spectrum::decibel [expr {$idealLevel / $tone}]] \
                [spectrum::decibel [expr {[lindex $levels $k] / $tone}]] \
                [expr {$idealLevel >= $present ? "present" : "absent"}] \
                [expr {$label eq "" ? "-" : [join $label " "]}]]
        }
    }

    set figures [dict create \
        tone_dbfs [spectrum::decibel [expr {$tone / [dict get $options fullscale]}]] \
        spur_dbc [spectrum::decibel [expr {$worstLevel / $tone}]] \
        even_order_dbc [spectrum::decibel [expr {$worstEvenLevel / $tone}]]]
    puts [format "model: largest residual %.2f dBc at %.4f MHz, largest even-order residual %.2f dBc at %.4f MHz" \
        [dict get $figures spur_dbc] [expr {$worst / $window / 1e6}] \
        [dict get $figures even_order_dbc] [expr {$worstEven / $window / 1e6}]]
    puts [format "model: run time %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
    return [dict create figures $figures worst [expr {$worst / $window}] \
        worstEven [expr {$worstEven / $window}] residual $residualBins tone $tone]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model::analyse $argv} result]} {
        puts stderr "model: error: $result"
        exit 1
    }
    dict for {name value} [dict get $result figures] {
        puts [format "%s = %.3f" $name $value]
    }
}
