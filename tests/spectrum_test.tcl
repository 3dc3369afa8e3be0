#!/usr/bin/env tclsh
# Spectrum tool tests

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] case_common.tcl]

namespace eval spectrumTest {
    variable pi [expr {acos(-1.0)}]
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable tool [file join $root tools spectrum.tcl]
    variable post [file join $root tools tran_post.tcl]
    variable generator [file join $root tests cases spectrum_generate.tcl]
    variable scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        spectrum_test.[pid]]
    # Clock definition of the synthetic records
    # Their clocks cross mid-swing first at 30 ns, a 0.2 ns ramp after a
    # delay of 29.9 ns.
    variable clocks {-clockdelay1 29.9e-9 -clockdelay2 29.9e-9 -clockrise 0.2e-9}
    variable plan [list -f1 5e6 -f2 2.75e6 {*}$clocks]
    namespace import ::cases::check ::cases::report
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

# Run a script and collect its figures
proc spectrumTest::run {arguments {script {}}} {
    variable tool
    variable scratch
    if {$script eq ""} { set script $tool }
    set errors [file join $scratch stderr.txt]
    set started [clock milliseconds]
    set status [catch {exec [info nameofexecutable] $script {*}$arguments 2> $errors} output]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set channel [open $errors]
    set message [string trim [read $channel]]
    close $channel
    if {$status} {
        regsub {\n?child process exited abnormally$} $output {} output
    }

    # Parse the figure lines, the worst bin, the delays and the edge offsets
    set figures [dict create]
    set worst {}
    set delays {}
    set offsets {}
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
        regexp {largest residual in bin \d+ at (\S+) MHz} $line -> worst
        if {[regexp {measured delays (\S+) ns \(CK1, (\d+) edges\) and (\S+) ns \(CK2, (\d+) edges\)} \
                $line -> one countOne two countTwo]} {
            set delays [list $one $two $countOne $countTwo]
        }
        regexp {interpolated in the record lie up to (\S+) ps \(CK1\) and (\S+) ps \(CK2\)} \
            $line -> offsetOne offsetTwo
    }
    if {[info exists offsetOne]} { set offsets [list $offsetOne $offsetTwo] }
    return [dict create status $status output $output message $message \
        figures $figures worst $worst delays $delays offsets $offsets seconds $seconds]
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

# Check both measured delays
proc spectrumTest::delays {name result one two} {
    lassign [dict get $result delays] first second countOne countTwo
    set ok [expr {$first ne "" && abs($first - $one) < 0.01 && abs($second - $two) < 0.01}]
    check $name $ok "measured '$first' ns and '$second' ns from '$countOne' and '$countTwo'\
        edges, expected $one ns and $two ns within 0.01 ns"
}

# Check that a run was refused with a message
proc spectrumTest::refused {name result pattern} {
    set message [dict get $result message]
    set ok [expr {[dict get $result status] != 0
        && [regexp -nocase -- $pattern $message]
        && [dict size [dict get $result figures]] == 0}]
    check $name $ok "exit [dict get $result status], '$message'"
}

# One row of the bin table by its frequency
proc spectrumTest::binRow {result megahertz} {
    set pattern [format {^\s+%.3f\s.*$} $megahertz]
    return [string trim [lindex [regexp -line -inline -- $pattern [dict get $result output]] 0]]
}

# Amplitude of a tone at a level against the ideal tone of 1 mA gain
proc spectrumTest::spurAmplitude {dbc} {
    return [expr {[idealTone 1e-3] * 10 ** ($dbc / 20.0)}]
}

# Write the deck of a made-up run folder
# Each line of parameters becomes one .param line after the defaults.
proc spectrumTest::writeDeck {folder lines} {
    set channel [open [file join $folder deck_tran.spice] w]
    puts $channel "* run folder for tests/spectrum_test.tcl"
    puts $channel ".param vdd=1.2 vddd=1.2 range_high=1 sum_mode=0"
    foreach line $lines { puts $channel ".param $line" }
    close $channel
}

proc spectrumTest::main {} {
    variable scratch
    variable plan
    variable clocks
    variable pi
    variable post
    set started [clock milliseconds]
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
    set large [spurAmplitude -60.0]
    set small [spurAmplitude -66.0]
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

    # Spurs on the bins of ideal lines, at eight phases
    #
    # Fitted delays once traded the ideal line of these bins against the
    # spur, so a -50 dBc spur read as low as -57.3 dBc.
    set spur [spurAmplitude -50.0]
    foreach megahertz {2.75 7.25 12.25 15.25 19.75} {
        puts "case: -50 dBc spur at $megahertz MHz, delays 1 and 2 ns, eight phases"
        for {set degrees 0} {$degrees < 360} {incr degrees 45} {
            set phase [expr {$degrees * $pi / 180.0}]
            set record [generate spur_grid [list -delay1 1e-9 -delay2 2e-9 \
                -tones [list [expr {$megahertz * 1e6}] $spur $phase]]]
            set result [run [list -raw $record {*}$plan]]
            near "-50 dBc spur at $megahertz MHz, phase $degrees" $result spur_dbc -50.0 0.5
            worstAt "-50 dBc spur frequency at $megahertz MHz, phase $degrees" $result $megahertz
        }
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
    refused "F1 equal to F2" [run [list -raw $record -f1 5e6 -f2 5e6 {*}$clocks]] "F1 equals F2"
    set record [generate plain_2700 {-f2 2.7e6}]
    refused "F2 of 2.7 MHz" [run [list -raw $record -f1 5e6 -f2 2.7e6 {*}$clocks]] "common period"
    set record [generate plain_5125 {-f1 5.125e6}]
    refused "F1 above 5 MHz" [run [list -raw $record -f1 5.125e6 -f2 2.75e6 {*}$clocks]] "above the 5 MHz"

    puts "case: garbled input"
    set record [generate garbled_points {-garble points}]
    refused "garbled point count" [run [list -raw $record {*}$plan]] "No. Points"
    set record [generate garbled_variables {-garble variables}]
    refused "missing variable list" [run [list -raw $record {*}$plan]] "unparsed"
    set record [file join $scratch plain.raw]
    refused "missing vector" [run [list -raw $record {*}$plan -signal ixyz]] "no signal vector"
    refused "unknown option" [run [list -raw $record {*}$plan -window 4u]] "unknown argument"
    refused "first-edge option gone" [run [list -raw $record {*}$plan -t1 30e-9]] "unknown argument"
    refused "missing raw file" [run [list -raw [file join $scratch none.raw] {*}$plan]] "cannot read"

    puts "case: samples and full scales that are not numbers"
    set record [generate nan {-garble nan}]
    refused "NaN sample in a binary record" [run [list -raw $record {*}$plan]] "idiff.*not a finite number"
    set record [generate inf {-garble inf}]
    refused "infinite sample in a binary record" [run [list -raw $record {*}$plan]] "idiff.*not a finite number"
    set record [generate nan_ascii {-garble nan -format ascii}]
    refused "NaN sample in an ASCII record" [run [list -raw $record {*}$plan]] "not a finite number"
    set record [file join $scratch plain.raw]
    refused "NaN full scale" [run [list -raw $record {*}$plan -fullscale NaN]] "-fullscale takes a finite number"
    refused "zero full scale" [run [list -raw $record {*}$plan -fullscale 0]] "-fullscale must be positive"
    refused "negative full scale" [run [list -raw $record {*}$plan -fullscale -1e-3]] "-fullscale must be positive"

    puts "case: clock vectors missing or wrong"
    set record [generate no_clocks {-clocks none}]
    refused "record without clock vectors" [run [list -raw $record {*}$plan]] "no CK1 vector 'v\\(ck1\\)'"
    set record [file join $scratch plain.raw]
    refused "clock vectors swapped" \
        [run [list -raw $record {*}$plan -clock1 v(ck2) -clock2 v(ck1)]] "rising edges in the"
    set record [generate late_start {-t1 -5e-9 -delay1 1e-9 -delay2 2e-9}]
    refused "clock high at the record start" [run [list -raw $record {*}$plan]] "starts high"

    # Clock edges from the definition, not from the record's time points
    #
    # ngspice keeps no time point at some corners of the repeating clock
    # sources, and edges read from the record then land up to 0.5 ns off
    # in these records. The spur must read the same as with every corner.
    puts "case: -80 dBc spur with and without the clock corners of every third CK1 and fifth CK2 edge"
    set spur [spurAmplitude -80.0]
    set readings {}
    foreach {name skip} {corners_all {0 0} corners_missing {3 5}} {
        set record [generate $name [list -delay1 1.7e-9 -delay2 2.9e-9 -skipcorners $skip \
            -tones [list 3.125e6 $spur 1.0]]]
        set result [run [list -raw $record {*}$plan]]
        near "-80 dBc spur, $name" $result spur_dbc -80.0 0.5
        worstAt "-80 dBc spur frequency, $name" $result 3.125
        lappend readings [dict get $result figures] [dict get $result offsets]
    }
    lassign $readings all allOffsets missing missingOffsets
    set same [expr {[dict exists $all spur_dbc] && [dict exists $missing spur_dbc]
        && abs([dict get $all spur_dbc] - [dict get $missing spur_dbc]) <= 0.01}]
    check "same spur without the clock corners" $same \
        "[dict get [dict merge {spur_dbc none} $all] spur_dbc] dBc with every corner,\
        [dict get [dict merge {spur_dbc none} $missing] spur_dbc] dBc without, 0.01 dB allowed"
    set moved [expr {[llength $missingOffsets] == 2 && [lindex $missingOffsets 0] > 50.0
        && [lindex $missingOffsets 1] > 50.0 && [llength $allOffsets] == 2
        && [lindex $allOffsets 0] < 1.0 && [lindex $allOffsets 1] < 1.0}]
    check "record crossings off the edges without the corners" $moved \
        "interpolated crossings up to '$missingOffsets' ps off without the corners,\
        '$allOffsets' ps with them, more than 50 ps and less than 1 ps needed"

    # Records run with another clock than the one stated
    puts "case: first edge stated wrong"
    set record [file join $scratch plain.raw]
    refused "first CK1 edge stated 0.5 ns late" \
        [run [list -raw $record {*}$plan -clockdelay1 30.4e-9]] "do not lie in the time step.*another clock"
    refused "first CK2 edge stated 20 ns early" \
        [run [list -raw $record {*}$plan -clockdelay2 9.9e-9]] "'v\\(ck2\\)' has 233 rising edges.*gives 234"
    refused "ramp stated 0.6 ns" \
        [run [list -raw $record {*}$plan -clockrise 0.6e-9]] "do not lie in the time step.*another clock"

    puts "case: record run at another F1 than stated"
    set record [generate plain_4750 {-f1 4.75e6}]
    refused "record at 4.75 MHz stated as 5 MHz" [run [list -raw $record {*}$plan]] \
        "'v\\(ck1\\)' has 403 rising edges.*gives 424"
    set record [generate plain_5001 {-f1 5.001e6}]
    refused "record at 5.001 MHz stated as 5 MHz, same edge count" [run [list -raw $record {*}$plan]] \
        "CK1 edges .* do not lie in the time step.*another clock"

    puts "case: clock definition missing or impossible"
    set record [file join $scratch plain.raw]
    refused "no ramp given" [run [list -raw $record -f1 5e6 -f2 2.75e6 -clockdelay1 29.9e-9 \
        -clockdelay2 29.9e-9]] "option -clockrise is required"
    refused "negative first-edge delay" \
        [run [list -raw $record {*}$plan -clockdelay2 -6.4e-9]] "must not be negative"
    refused "ramp longer than half a CK1 period" \
        [run [list -raw $record {*}$plan -clockrise 10e-9]] "does not fit in the 10 ns half period of the F1"

    puts "case: window and interval options that must fail"
    set record [file join $scratch plain.raw]
    refused "interval count not a power of two" \
        [run [list -raw $record {*}$plan -intervals 10000]] "power of two"
    refused "window of 7.9 us" [run [list -raw $record {*}$plan -end 8.4e-6]] "common period"
    refused "window past the record" [run [list -raw $record {*}$plan -end 12.5e-6]] "truncated"
    refused "too few intervals for the band" \
        [run [list -raw $record {*}$plan -intervals 256]] "too slowly"

    # Exact ideal with clock delays and a gain, at simulator density
    puts "case: exact ideal, 2.3 and 3.7 ns delays, 0.9 mA, 40 ps steps"
    set record [generate exact {-delay1 2.3e-9 -delay2 3.7e-9 -gain 0.9e-3 -step 40e-12}]
    set result [run [list -raw $record {*}$plan]]
    below "exact ideal spur" $result spur_dbc -90.0
    near "exact ideal tone" $result tone_dbfs \
        [expr {20 * log10([idealTone 0.9e-3] / 1e-3)}] 0.05
    delays "exact ideal delays" $result 2.3 3.7
    check "run time of a 2e5-point record" [expr {[dict get $result seconds] < 60.0}] \
        "[dict get $result seconds] s"

    # First edges after reset and late clocks
    puts "case: exact ideal, first edges at 30 and 10 ns, delays 9 and 14 ns"
    set record [generate late {-t1 30e-9 -t2 10e-9 -delay1 9e-9 -delay2 14e-9}]
    set result [run [list -raw $record {*}$plan -clockdelay2 9.9e-9]]
    below "late clocks spur" $result spur_dbc -90.0
    delays "late clocks delays" $result 9.0 14.0

    # Search levels 21/55 and 34/55
    puts "case: ideal quantised to 21/55 and 34/55"
    set record [generate quantised {-delay1 0.8e-9 -delay2 1.9e-9 -levels quantised}]
    near "quantised levels" [run [list -raw $record {*}$plan]] spur_dbc -77.6 1.0

    # One slice 1 % strong leaves the sum image
    puts "case: slice 2 scaled by 1.01"
    set record [generate slice {-delay1 1.1e-9 -delay2 4.2e-9 -slice 2 -slicegain 1.01}]
    set table [file join $scratch slice.txt]
    set result [run [list -raw $record {*}$plan -bins -table $table]]
    near "slice gain error" $result spur_dbc -54.0 1.0
    worstAt "slice gain error frequency" $result 7.75

    # Bin table of the same run
    set rows [regexp -all -line {^\s+\d+\.\d{3}\s} [dict get $result output]]
    check "bin table rows" [expr {$rows == 161}] "$rows rows from DC to 20 MHz"
    set row [binRow $result 2.25]
    check "tone row present as 1,-1" [regexp {present\s+1,-1$} $row] "'$row'"
    set row [binRow $result 0.0]
    check "DC row labelled 0,0" [regexp {\s0,0$} $row] "'$row'"
    set row [binRow $result 2.5]
    check "2.5 MHz row lists 5,-10 and 6,-10" [regexp {\s5,-10 6,-10$} $row] "'$row'"
    set row [binRow $result 7.25]
    check "7.25 MHz ideal line present" [regexp {\spresent\s+2,-1$} $row] "'$row'"

    # Data table of the same run
    set lines {}
    if {[file exists $table]} {
        set channel [open $table]
        set lines [split [string trim [read $channel]] \n]
        close $channel
    }
    set data 0
    set columns 1
    foreach line $lines {
        if {[string index $line 0] eq "#"} continue
        incr data
        if {[llength $line] != 5} { set columns 0 }
    }
    check "data table rows" [expr {$data == 161 && $columns}] \
        "$data rows, [expr {$columns ? "five columns each" : "not all of five columns"}]"

    # Window, interval and label options
    puts "case: options on the exact ideal with 1 and 2 ns delays"
    set exact [generate options {-delay1 1e-9 -delay2 2e-9}]
    set record $exact
    set result [run [list -raw $record {*}$plan -start 4.5e-6 -end 8.5e-6 -intervals 8192 -bins]]
    below "one common period, 8192 intervals" $result spur_dbc -90.0
    near "tone over one common period" $result tone_dbfs \
        [expr {20 * log10([idealTone 1e-3] / 1e-3)}] 0.05
    set rows [regexp -all -line {^\s+\d+\.\d{3}\s} [dict get $result output]]
    check "bin table rows over one common period" [expr {$rows == 81}] "$rows rows of 250 kHz"
    set result [run [list -raw $record {*}$plan -intervals 32768]]
    below "32768 intervals" $result spur_dbc -90.0
    set result [run [list -raw $record {*}$plan -order 3 -present 30 -bins]]
    set row [binRow $result 2.5]
    check "order limit 3 leaves 2.5 MHz unlabelled" [regexp {\s-$} $row] "'$row'"
    set row [binRow $result 7.25]
    check "present threshold of 30 dB marks 7.25 MHz absent" [regexp {\sabsent\s+2,-1$} $row] "'$row'"

    # Sum mode, exact and with a difference tone
    puts "case: sum mode, exact ideal"
    set record [generate sum_exact {-mode sum -delay1 2.1e-9 -delay2 1.4e-9}]
    set result [run [list -raw $record {*}$plan -mode sum]]
    below "sum mode exact spur" $result spur_dbc -90.0
    near "sum mode tone" $result tone_dbfs [expr {20 * log10([idealTone 1e-3] / 1e-3)}] 0.05

    # The sampled ideal has its own -58.8 dBc line in the difference bin,
    # which the fitted ideal removes from the residual.
    puts "case: sum mode with a -30 dBc difference tone"
    set record [generate sum_leak [list -mode sum -delay1 2.1e-9 -delay2 1.4e-9 \
        -tones [list 2.25e6 [spurAmplitude -30.0] 0.7]]]
    set result [run [list -raw $record {*}$plan -mode sum]]
    near "difference tone in sum mode" $result difference_dbc -30.0 0.05
    near "difference tone as residual" $result spur_dbc -30.0 0.05
    worstAt "difference tone frequency" $result 2.25

    # Plot through the transient post-processor
    puts "case: plot of a run folder through tools/tran_post.tcl"
    set folder [file join $scratch run]
    file mkdir $folder
    writeDeck $folder {"f1=5e6 f2=2.75e6 tck=30n" "trise=0.2n" "range_high=0 tck=29.9ns"}
    file copy -force $exact [file join $folder tran.raw]
    set plot [file join $scratch spectrum.png]
    set result [run [list $folder -png $plot] $post]
    near "tone through tran_post at 0.25 mA full scale" $result tone_dbfs \
        [expr {20 * log10([idealTone 1e-3] / 0.25e-3)}] 0.05
    set header {}
    if {[file exists $plot]} {
        set channel [open $plot rb]
        set header [read $channel 8]
        close $channel
    }
    check "plot is a PNG" [expr {$header eq "\x89PNG\r\n\x1a\n"}] \
        "[expr {[file exists $plot] ? [file size $plot] : 0}] bytes, [dict get $result message]"

    # Table kept without a plot
    puts "case: run folder without a plot"
    set table [file join $folder spectrum_table.txt]
    file delete $table
    set result [run [list $folder] $post]
    near "tone through tran_post without a plot" $result tone_dbfs \
        [expr {20 * log10([idealTone 1e-3] / 0.25e-3)}] 0.05
    check "table kept in the run folder without a plot" [file exists $table] "$table"
    refused "table option refused by tran_post" \
        [run [list $folder -table [file join $scratch other.txt]] $post] "-table is not taken"

    # Deck without the clock ramp
    puts "case: run folder whose deck sets no trise"
    writeDeck $folder {"f1=5e6 f2=2.75e6 tck=29.9n"}
    refused "deck without trise through tran_post" [run [list $folder] $post] "parameter trise not found"

    # Deck whose first edge is not the record's
    puts "case: run folder whose deck states another first edge"
    writeDeck $folder {"f1=5e6 f2=2.75e6 tck=25n trise=0.2n"}
    refused "deck with tck of 25 ns through tran_post" [run [list $folder] $post] "another clock"

    # Report
    file delete -force $scratch
    puts [format "spectrum_test: run time %.0f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
    return [report spectrum_test]
}

exit [spectrumTest::main]
