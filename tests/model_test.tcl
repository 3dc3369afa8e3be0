#!/usr/bin/env tclsh
# Real-number model tests

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] case_common.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] tools model_parameters.tcl]

namespace eval modelTest {
    variable pi [expr {acos(-1.0)}]
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        model_test.[pid]]
    variable unit [expr {1e-3 / 550}]
    variable delay 1.0
    variable edge 0.01
    namespace import ::cases::check ::cases::report
}

# Write one parameter file
# Weights are exact unit multiples unless scaled, and every bit steers at the
# same delay unless a slice is moved.
proc modelTest::writeParameters {name ohm farad siemens {scaled {}} {skewSlice -1} {skew 0.0}} {
    variable scratch
    variable unit
    variable delay
    variable edge
    set path [file join $scratch $name.parameters]
    set channel [open $path w]
    puts $channel "# edemix model test parameters, $name"
    puts $channel [format "load %.9e %.9e" $ohm $farad]
    puts $channel "skew_gain 0.0"
    for {set bit 0} {$bit < 40} {incr bit} {
        set current [expr {[model::units $bit] * $unit}]
        if {[dict exists $scaled $bit]} { set current [expr {$current * [dict get $scaled $bit]}] }
        set conductance [expr {$siemens * [model::units $bit] / 550.0}]
        puts $channel [format "weight %d %.12e %.6e" $bit $current $conductance]
    }
    for {set bit 0} {$bit < 40} {incr bit} {
        set lag [expr {$bit / 8 == $skewSlice ? $delay + $skew : $delay}]
        puts $channel [format "timing %d %.6f %.6f %.6f %.6f" $bit $lag $lag $edge $edge]
    }
    close $channel
    return $path
}

# Run the model quietly and return its result
proc modelTest::runModel {name arguments} {
    variable scratch
    set folder [file join $scratch $name]
    puts "model_test: running the model for $name"
    return [model::analyse [concat $arguments [list -folder $folder]]]
}

# Currents of every weight in the direct calculation's form
proc modelTest::currents {scaled} {
    variable unit
    set result [dict create]
    for {set bit 0} {$bit < 40} {incr bit} {
        set slice [expr {$bit / 8}]
        set set [expr {$bit % 8 < 4 ? "V" : "W"}]
        set current [expr {[model::units $bit] * $unit}]
        if {[dict exists $scaled $bit]} { set current [expr {$current * [dict get $scaled $bit]}] }
        dict set result $slice $set [expr {$bit % 4}] [list $current $current]
    }
    return $result
}

# Level table of one slice alone
proc modelTest::sliceTable {codes currents slice} {
    set table {}
    for {set a 0} {$a < 10} {incr a} {
        for {set b 0} {$b < 10} {incr b} {
            set class [mismatch::productClass [expr {($a + 2 * $slice) % 10}] \
                [expr {($b + 2 * $slice) % 10}]]
            lappend table [mismatch::sliceCurrent $codes $currents $slice $class]
        }
    }
    return $table
}

# Largest residual over chosen bins, in dBc of the measured tone
proc modelTest::largest {measured reference toneBin chosen} {
    set tone [expr {hypot([lindex $measured $toneBin 0], [lindex $measured $toneBin 1])}]
    set worst 0.0
    set k 0
    foreach x $measured y $reference pick $chosen {
        if {$k != $toneBin && $pick} {
            set level [expr {hypot([lindex $x 0] - [lindex $y 0], [lindex $x 1] - [lindex $y 1])}]
            if {$level > $worst} { set worst $level }
        }
        incr k
    }
    return [expr {20.0 * log10(max($worst, 1e-300) / $tone)}]
}

# Delay the bins of one waveform
proc modelTest::delayed {bins seconds window} {
    variable pi
    set result {}
    set k 0
    foreach bin $bins {
        lassign $bin re im
        set angle [expr {-2.0 * $pi * $k * $seconds / $window}]
        lappend result [list [expr {$re * cos($angle) - $im * sin($angle)}] \
            [expr {$re * sin($angle) + $im * cos($angle)}]]
        incr k
    }
    return $result
}

# Sum of bin lists
proc modelTest::added {first second} {
    set result {}
    foreach x $first y $second {
        lappend result [list [expr {[lindex $x 0] + [lindex $y 0]}] [expr {[lindex $x 1] + [lindex $y 1]}]]
    }
    return $result
}

# Matched cells
# The output conductance and the load stay, since their products cancel
# between the two outputs when the cells match.
proc modelTest::matchedCells {} {
    set parameters [writeParameters matched 250.0 1.536e-12 0.68e-6]
    set result [runModel matched [list -parameters $parameters -f1 1e6 -f2 551e3]]
    set even [dict get $result figures even_order_dbc]
    check "matched cells give even-order products at -100 dBc or lower" [expr {$even <= -100.0}] \
        [format "even_order_dbc %.2f, 2^18 intervals over 1 ms" $even]
}

# One W3 weight 1 % low against the direct calculation
proc modelTest::lowWeight {} {
    variable root
    set bit 23
    set scaled [dict create $bit 0.99]
    set parameters [writeParameters low_w3 250.0 0.0 0.0 $scaled]
    set window {-f1 5e6 -f2 2.75e6 -start 0.5e-6 -end 8.5e-6 -intervals 16384}
    set result [runModel low_w3 [concat [list -parameters $parameters] $window]]
    set modelEven [dict get $result figures even_order_dbc]

    # Compute the same products from the level tables
    # The reference keeps the total current, as the model's ideal run does.
    set codes [mismatch::readCodes [file join $root rtl edemix_codes.svh]]
    set count [expr {int(round(20e6 * 8e-6)) + 1}]
    set total 0.0
    for {set j 0} {$j < 40} {incr j} {
        set total [expr {$total + [model::units $j] * ($j == $bit ? 0.99 : 1.0)}]
    }
    set exact [dict create]
    for {set j 0} {$j < 40} {incr j} { dict set exact $j [expr {$total / 550.0}] }
    set measured [mismatch::spectrum [mismatch::levelTable $codes [currents $scaled] difference] 5e6 2.75e6 $count]
    set reference [mismatch::spectrum [mismatch::levelTable $codes [currents $exact] difference] 5e6 2.75e6 $count]
    set direct [largest $measured $reference 18 [model::evenBins $count]]
    check "one W3 weight 1 % low matches the direct even-order products within 0.5 dB" \
        [expr {abs($modelEven - $direct) <= 0.5}] \
        [format "model %.2f dBc, direct %.2f dBc, slice 2 W3" $modelEven $direct]
    return [file join $::modelTest::scratch low_w3 model.record]
}

# One slice 0.3 ns late against the same skew on the ideal slices
proc modelTest::sliceSkew {} {
    variable root
    set parameters [writeParameters skew 250.0 0.0 0.0 {} 2 0.3]
    set window {-f1 5e6 -f2 2.75e6 -start 0.5e-6 -end 8.5e-6 -intervals 16384}
    set result [runModel skew [concat [list -parameters $parameters] $window]]
    set modelSpur [dict get $result figures spur_dbc]

    # Delay each ideal slice on its own
    # The model's reference steers every bit at the mean delay, here 0.06 ns.
    set codes [mismatch::readCodes [file join $root rtl edemix_codes.svh]]
    set currents [currents {}]
    set count [expr {int(round(20e6 * 8e-6)) + 1}]
    set window 8e-6
    set measured {}
    set reference {}
    for {set slice 0} {$slice < 5} {incr slice} {
        set bins [mismatch::spectrum [sliceTable $codes $currents $slice] 5e6 2.75e6 $count]
        set late [expr {$slice == 2 ? 0.3e-9 : 0.0}]
        set moved [delayed $bins $late $window]
        set mean [delayed $bins 0.06e-9 $window]
        set measured [expr {$measured eq "" ? $moved : [added $measured $moved]}]
        set reference [expr {$reference eq "" ? $mean : [added $reference $mean]}]
    }
    set direct [largest $measured $reference 18 [lrepeat $count 1]]
    check "a 0.3 ns skew on slice 2 reads within 1 dB of the same skew on the ideal" \
        [expr {abs($modelSpur - $direct) <= 1.0}] \
        [format "model %.2f dBc, direct %.2f dBc" $modelSpur $direct]
}

# Damaged records
proc modelTest::damagedRecords {record} {
    variable scratch
    set options [dict create start 0.5e-6 end 8.5e-6 intervals 16384]
    set channel [open $record]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel

    # Cut the record short
    set path [file join $scratch short.record]
    set channel [open $path w]
    puts $channel [join [lrange $lines 0 [expr {[llength $lines] / 2}]] \n]
    close $channel
    set status [catch {model::readRecord $path $options} message]
    check "a model record cut short fails" [expr {$status && [string match "*cut short*" $message]}] $message

    # Garble one value
    set path [file join $scratch garbled.record]
    set channel [open $path w]
    puts $channel [join [lreplace $lines 100 100 "1.0e-4 nan"] \n]
    close $channel
    set status [catch {model::readRecord $path $options} message]
    check "a model record with a garbled value fails" [expr {$status && [string match "*unparsed*" $message]}] $message

    # Read it for another window
    set status [catch {model::readRecord $record [dict replace $options end 4.5e-6]} message]
    check "a model record of another window fails" [expr {$status && [string match "*has end*" $message]}] $message
}

proc modelTest::main {} {
    variable scratch
    file delete -force $scratch
    file mkdir $scratch
    set ::env(EDEMIX_ROOT) $::modelTest::root
    matchedCells
    set record [lowWeight]
    sliceSkew
    damagedRecords $record
    file delete -force $scratch
    return [report model_test]
}

exit [modelTest::main]
