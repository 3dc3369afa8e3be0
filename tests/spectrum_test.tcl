#!/usr/bin/env tclsh
# Spectrum tool tests

package require Tcl 8.6

namespace eval spectrumTest {
    variable pi [expr {acos(-1.0)}]
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable tool [file join $root tools spectrum.tcl]
    variable generator [file join $root tests cases spectrum_generate.tcl]
    variable scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        spectrum_test.[pid]]
    variable passed 0
    variable failed 0
    variable misses {}
    variable plan {-f1 5e6 -f2 2.75e6}
}

# Peak tone of the ideal product per ampere of gain
#
# Five slices of half a product each, over the top product cos^2(pi/10),
# and the hold of each counter scales the fundamental by sinc(pi/10).
proc spectrumTest::idealTone {gain} {
    variable pi
    set hold [expr {sin($pi / 10) / ($pi / 10)}]
    return [expr {$gain * 0.5 / cos($pi / 10) ** 2 * $hold * $hold}]
}

# Write one synthetic record
proc spectrumTest::generate {name arguments} {
    variable generator
    variable scratch
    set path [file join $scratch $name.raw]
    exec [info nameofexecutable] $generator -out $path {*}$arguments
    return $path
}

# Run the tool and collect its figures
proc spectrumTest::run {arguments} {
    variable tool
    variable scratch
    set errors [file join $scratch stderr.txt]
    set started [clock milliseconds]
    set status [catch {exec [info nameofexecutable] $tool {*}$arguments 2> $errors} output]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set channel [open $errors]
    set message [string trim [read $channel]]
    close $channel
    if {$status} {
        regsub {\n?child process exited abnormally$} $output {} output
    }

    # Parse the figure lines and the worst bin
    set figures [dict create]
    set worst {}
    set delays {}
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
        regexp {largest residual in bin \d+ at (\S+) MHz} $line -> worst
        if {[regexp {fitted delays (\S+) ns \(CK1\) and (\S+) ns \(CK2\)} $line -> one two]} {
            set delays [list $one $two]
        }
    }
    return [dict create status $status output $output message $message \
        figures $figures worst $worst delays $delays seconds $seconds]
}

# Record one check
proc spectrumTest::check {name ok detail} {
    variable passed
    variable failed
    variable misses
    if {$ok} {
        incr passed
        puts "  pass  $name ($detail)"
    } else {
        incr failed
        lappend misses $name
        puts "  FAIL  $name ($detail)"
    }
}

# Check one figure against a value and tolerance
proc spectrumTest::near {name result figure expected tolerance} {
    set figures [dict get $result figures]
    if {[dict get $result status] || ![dict exists $figures $figure]} {
        check $name 0 "no $figure, exit [dict get $result status]: [dict get $result message]"
        return
    }
    set value [dict get $figures $figure]
    check $name [expr {abs($value - $expected) <= $tolerance}] \
        [format "%s %.3f, expected %.3f within %.2f" $figure $value $expected $tolerance]
}

# Check one figure against an upper bound
proc spectrumTest::below {name result figure bound} {
    set figures [dict get $result figures]
    if {[dict get $result status] || ![dict exists $figures $figure]} {
        check $name 0 "no $figure, exit [dict get $result status]: [dict get $result message]"
        return
    }
    set value [dict get $figures $figure]
    check $name [expr {$value <= $bound}] [format "%s %.3f, bound %.1f" $figure $value $bound]
}

# Check the frequency of the worst bin
proc spectrumTest::worstAt {name result megahertz} {
    set worst [dict get $result worst]
    check $name [expr {$worst ne "" && abs($worst - $megahertz) < 1e-6}] \
        "largest residual at '$worst' MHz, expected $megahertz MHz"
}

# Check that a run was refused with a message
proc spectrumTest::refused {name result pattern} {
    set message [dict get $result message]
    set ok [expr {[dict get $result status] != 0
        && [regexp -nocase -- $pattern $message]
        && [dict size [dict get $result figures]] == 0}]
    check $name $ok "exit [dict get $result status], '$message'"
}

proc spectrumTest::main {} {
    variable scratch
    variable plan
    variable passed
    variable failed
    variable misses
    file mkdir $scratch
    puts "spectrum_test: records in $scratch"

    # Tone of known amplitude, binary and ASCII
    puts "case: tone of 0.3 mA at 2.25 MHz"
    set record [generate tone {-kind tone -tones {2.25e6 3e-4 0.4}}]
    set result [run [list -raw $record {*}$plan]]
    near "tone against 1 mA full scale" $result tone_dbfs [expr {20 * log10(0.3)}] 0.05

    puts "case: same tone in an ASCII record against 0.25 mA"
    set record [generate tone_ascii {-kind tone -tones {2.25e6 3e-4 0.4} -format ascii}]
    set result [run [list -raw $record {*}$plan -fullscale 0.25e-3]]
    near "tone against 0.25 mA full scale" $result tone_dbfs [expr {20 * log10(1.2)}] 0.05

    # Two unequal spurs on the ideal, in both orders
    set tone [idealTone 1e-3]
    set large [expr {$tone * 10 ** (-60 / 20.0)}]
    set small [expr {$tone * 10 ** (-66 / 20.0)}]
    foreach {label low high expected at} [list \
            "larger first" $large $small -60.0 3.125 \
            "larger second" $small $large -60.0 11.375] {
        puts "case: spurs at 3.125 and 11.375 MHz, $label"
        set record [generate spurs [list -delay1 1.7e-9 -delay2 2.9e-9 \
            -tones [list 3.125e6 $low 1.0 11.375e6 $high 2.0]]]
        set result [run [list -raw $record {*}$plan]]
        near "spur, $label" $result spur_dbc $expected 0.05
        worstAt "spur frequency, $label" $result $at
    }

    # Records that must be refused
    puts "case: truncated records"
    set record [generate dropped {-drop 5}]
    refused "points missing from a binary record" [run [list -raw $record {*}$plan]] truncated
    set record [generate dropped_ascii {-drop 3 -format ascii}]
    refused "points missing from an ASCII record" [run [list -raw $record {*}$plan]] truncated
    set record [generate short {-end 8.2e-6}]
    refused "record ending at 8.2 us" [run [list -raw $record {*}$plan]] truncated

    puts "case: frequency plans that must fail"
    set record [generate plain {}]
    refused "F1 equal to F2" [run [list -raw $record -f1 5e6 -f2 5e6]] "F1 equals F2"
    set record [generate plain_2700 {-f2 2.7e6}]
    refused "F2 of 2.7 MHz" [run [list -raw $record -f1 5e6 -f2 2.7e6]] "common period"
    set record [generate plain_5125 {-f1 5.125e6}]
    refused "F1 above 5 MHz" [run [list -raw $record -f1 5.125e6 -f2 2.75e6]] "above the 5 MHz"

    puts "case: garbled input"
    set record [generate garbled_points {-garble points}]
    refused "garbled point count" [run [list -raw $record {*}$plan]] "No. Points"
    set record [generate garbled_variables {-garble variables}]
    refused "missing variable list" [run [list -raw $record {*}$plan]] "unparsed"
    set record [file join $scratch plain.raw]
    refused "missing vector" [run [list -raw $record {*}$plan -signal ixyz]] "no vector"
    refused "unknown option" [run [list -raw $record {*}$plan -window 4u]] "unknown argument"
    refused "missing raw file" [run [list -raw [file join $scratch none.raw] {*}$plan]] "cannot read"

    # Exact ideal with clock delays and a gain, at simulator density
    puts "case: exact ideal, 2.3 and 3.7 ns delays, 0.9 mA, 40 ps steps"
    set record [generate exact {-delay1 2.3e-9 -delay2 3.7e-9 -gain 0.9e-3 -step 40e-12}]
    set result [run [list -raw $record {*}$plan]]
    below "exact ideal spur" $result spur_dbc -90.0
    near "exact ideal tone" $result tone_dbfs \
        [expr {20 * log10([idealTone 0.9e-3] / 1e-3)}] 0.05
    check "run time of a 2e5-point record" [expr {[dict get $result seconds] < 60.0}] \
        "[dict get $result seconds] s"

    # First edges after reset and late clocks
    puts "case: exact ideal, first edges at 30 and 10 ns, delays 9 and 14 ns"
    set record [generate late {-t1 30e-9 -t2 10e-9 -delay1 9e-9 -delay2 14e-9}]
    set result [run [list -raw $record {*}$plan -t1 30e-9 -t2 10e-9]]
    below "late clocks spur" $result spur_dbc -90.0
    lassign [dict get $result delays] one two
    check "late clocks delays" [expr {$one ne "" && abs($one - 9.0) < 0.01 && abs($two - 14.0) < 0.01}] \
        "fitted $one ns and $two ns, expected 9 ns and 14 ns within 0.01 ns"

    # Search levels 21/55 and 34/55
    puts "case: ideal quantised to 21/55 and 34/55"
    set record [generate quantised {-delay1 0.8e-9 -delay2 1.9e-9 -levels quantised}]
    near "quantised levels" [run [list -raw $record {*}$plan]] spur_dbc -77.6 1.0

    # One slice 1 % strong leaves the sum image
    puts "case: slice 2 scaled by 1.01"
    set record [generate slice {-delay1 1.1e-9 -delay2 4.2e-9 -slice 2 -slicegain 1.01}]
    set plot [file join $scratch slice.png]
    set result [run [list -raw $record {*}$plan -bins -png $plot]]
    near "slice gain error" $result spur_dbc -54.0 1.0
    worstAt "slice gain error frequency" $result 7.75

    # Bin table and plot of the same run
    set rows [regexp -all -line {^\s+\d+\.\d{3}\s} [dict get $result output]]
    check "bin table rows" [expr {$rows == 161}] "$rows rows from DC to 20 MHz"
    set toneRow [regexp -line -inline {^\s+2\.250\s.*$} [dict get $result output]]
    check "tone row present as 1 -1" [regexp {present\s+1\s+-1$} [lindex $toneRow 0]] \
        "'[string trim [lindex $toneRow 0]]'"
    set header {}
    if {[file exists $plot]} {
        set channel [open $plot rb]
        set header [read $channel 8]
        close $channel
    }
    check "plot is a PNG" [expr {$header eq "\x89PNG\r\n\x1a\n"}] \
        "[expr {[file exists $plot] ? [file size $plot] : 0}] bytes"

    # Sum mode, exact and with a difference tone
    puts "case: sum mode, exact ideal"
    set record [generate sum_exact {-mode sum -delay1 2.1e-9 -delay2 1.4e-9}]
    set result [run [list -raw $record {*}$plan -mode sum]]
    below "sum mode exact spur" $result spur_dbc -90.0
    near "sum mode tone" $result tone_dbfs [expr {20 * log10([idealTone 1e-3] / 1e-3)}] 0.05

    # The sampled ideal has its own -58.8 dBc line in the difference bin.
    # It moves the measured bin by up to 0.31 dB, and the delay fit may turn
    # it against the tone, so the residual can move by twice that.
    puts "case: sum mode with a -30 dBc difference tone"
    set leak [expr {$tone * 10 ** (-30 / 20.0)}]
    set line [expr {10 ** ((-58.8 + 30.0) / 20.0)}]
    set record [generate sum_leak [list -mode sum -delay1 2.1e-9 -delay2 1.4e-9 \
        -tones [list 2.25e6 $leak 0.7]]]
    set result [run [list -raw $record {*}$plan -mode sum]]
    near "difference tone in sum mode" $result difference_dbc -30.0 \
        [expr {20 * log10(1 + $line) + 0.01}]
    near "difference tone as residual" $result spur_dbc -30.0 \
        [expr {20 * log10(1 + 2 * $line) + 0.01}]
    worstAt "difference tone frequency" $result 2.25

    # Report
    file delete -force $scratch
    if {[llength $misses] > 0} {
        puts "spectrum_test: missed [join $misses {, }]"
    }
    puts "$passed passed, $failed failed"
    return [expr {$failed == 0 ? 0 : 1}]
}

exit [spectrumTest::main]
