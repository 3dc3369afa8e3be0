#!/usr/bin/env tclsh
# Whole-circuit and model command benches

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] model_parameters.tcl]
source [file join [file dirname [file normalize [info script]]] logic_record.tcl]
source [file join [file dirname [file normalize [info script]]] deck_values.tcl]

namespace eval bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cells {edemix_bias edemix_slice edemix_switch edemix_load}

    # Register release of the whole-circuit record, in ns, before its clocks
    variable benchReset 20.0
}

# Required environment
proc bench::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set; run this bench through signoff (signoff sim signoff/edemix.toml BENCH)"
    }
    return $::env($name)
}

# Deck for the run folder from a bench deck
# The models and the listed cells come from signoff's header and netlist, which
# go after the deck's own parameter defaults so that the corner's values win.
# The values that the run takes follow as plain parameters, for the scripts
# that read the deck afterwards.
proc bench::makeDeck {source target {replacements {}} {values {}}} {
    variable root
    variable cells
    set channel [open [file join $root bench $source]]
    set text [read $channel]
    close $channel
    foreach {old new} $replacements {
        if {[string first $old $text] < 0} { error "bench/$source has no '$old' to replace" }
        set text [string map [list $old $new] $text]
    }

    set lines {}
    set placed 0
    foreach line [split $text \n] {
        if {[string match ".lib *" $line]} continue
        if {[regexp {^\.include \$ROOT/circuit/(\w+)\.spice} $line -> cell] && $cell in $cells} continue
        if {[string match ".control*" $line] && !$placed} {
            lappend lines "* Corner, models and cells from signoff" \
                ".include [environment SIGNOFF_HEADER]" ".include [environment SIGNOFF_NETLIST]" ""
            if {[dict size $values] > 0} {
                lappend lines "* Values of this run"
                dict for {name value} $values { lappend lines ".param $name=$value" }
                lappend lines ""
            }
            set placed 1
        }
        lappend lines $line
    }
    if {!$placed} { error "bench/$source has no .control section" }
    set text [string map [list \$ROOT $root \$PDK_ROOT [environment PDK_ROOT]] [join $lines \n]]
    set channel [open $target w]
    puts -nonewline $channel $text
    close $channel
    return $target
}

# Run one deck in the run folder
proc bench::simulate {deck log} {
    variable root
    puts "bench: simulating [file tail $deck]"
    set started [clock milliseconds]
    set ::env(EDEMIX_ROOT) $root
    set status [catch {exec ngspice -b $deck -o $log 2>@1} output]
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {$status || [regexp -line {^.*(Error|error:|ERROR).*$} $text line]} {
        set reason [expr {[info exists line] ? $line : [lindex [split $output \n] 0]}]
        error "ngspice failed on [file tail $deck]: $reason (see $log)"
    }
    puts [format "bench: %s done in %.0f s" [file tail $deck] \
        [expr {([clock milliseconds] - $started) / 1000.0}]]
    return $log
}

# Characterise the blocks at the corner
# The cells deck gives the weight currents and the load, the drivers deck the
# steer times and the skew gain. Returns the parameter file.
proc bench::characterise {folder withTiming} {
    set cellsLog [simulate [makeDeck cells.spice [file join $folder deck_cells.spice]] \
        [file join $folder cells.log]]
    set driversLog ""
    if {$withTiming} {
        set driversLog [simulate [makeDeck drivers.spice [file join $folder deck_drivers.spice]] \
            [file join $folder drivers.log]]
    }
    set path [file join $folder model.parameters]
    parameters::write $path $cellsLog $driversLog
    return $path
}

# Run one deck from inside the run folder
# The whole-circuit decks include the rails that the record wrote there.
proc bench::simulateHere {folder deck log} {
    set previous [pwd]
    cd $folder
    try {
        simulate $deck $log
    } finally {
        cd $previous
    }
}

# Values of a whole-circuit run
# The deck's defaults, then the corner's and the row's values from signoff's
# header. The clock ramp comes from the shared bench netlist.
proc bench::runValues {source} {
    variable root
    set values [deck::readParameters [file join $root bench $source]]
    set values [dict merge $values [deck::readParameters [environment SIGNOFF_HEADER]]]
    set shared [deck::readParameters [file join $root bench whole_circuit.spice]]
    if {![dict exists $shared trise]} { error "bench/whole_circuit.spice sets no trise" }
    dict set values trise [dict get $shared trise]
    foreach name {vddd f1 f2 tck trise sum_mode rail_breakpoints} {
        if {![dict exists $values $name]} { error "no value of $name for bench/$source" }
    }
    return $values
}

# Stop time of the deck's transient, in ns
proc bench::stopTime {text} {
    if {![regexp -line {^\s*tran\s+\S+\s+(\S+)} $text -> stop]} { error "the deck has no tran line" }
    return [expr {[deck::spiceNumber $stop] * 1e9}]
}

# Whole circuit driven by the routed logic's record
# The record runs first with the corner's SDF and the deck's own clocks, and
# its rails go into the run folder, where the deck includes them.
proc bench::wholeCircuit {folder source {replacements {}}} {
    variable root
    variable benchReset
    set values [runValues $source]
    set deckName [file join $folder deck_[file rootname $source].spice]
    set deck [makeDeck $source $deckName $replacements $values]
    set stop [stopTime [parameters::readLog $deck]]
    set first [expr {1e9 * ([deck::spiceNumber [dict get $values tck]] + 0.5 * [deck::spiceNumber [dict get $values trise]])}]
    set vddd [deck::spiceNumber [dict get $values vddd]]
    record::make [list -folder [file join $folder record] -vddd $vddd \
        -f1 [deck::spiceNumber [dict get $values f1]] -f2 [deck::spiceNumber [dict get $values f2]] \
        -mode [expr {[deck::spiceNumber [dict get $values sum_mode]] > 0.5}] \
        -first $first -reset $benchReset -end [expr {$stop + 5.0}] \
        -rails [file join $folder rails.spice] -level $vddd \
        -breakpoints [expr {[deck::spiceNumber [dict get $values rail_breakpoints]] > 0.5}]]
    set log [simulateHere $folder $deck [file join $folder [file rootname $source].log]]

    # Pass on the deck's own figures
    foreach {name value} [logFigures $log] { puts "$name = $value" }
    return $deck
}

# Figures that a deck printed
# Returns name and value of every line "name = number" of the log, in order.
proc bench::logFigures {log} {
    set figures {}
    foreach line [split [parameters::readLog $log] \n] {
        if {[regexp {^\s*(\w+) = (\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
            lappend figures $name $value
        }
    }
    return $figures
}

# Run a post script on the run folder
proc bench::post {script folder} {
    variable root
    if {[catch {exec [info nameofexecutable] [file join $root tools $script] $folder 2>@1} output]} {
        puts $output
        error "tools/$script failed"
    }
    puts $output
}

# Whole-circuit transient
proc bench::tranBench {folder} {
    wholeCircuit $folder tran.spice
    post tran_post.tcl $folder
}

# Start-up from power-up
# The deck holds each rail at its reset level while VDDA, VDDD and the
# reference ramp up with RST_N low, and its clocks start after the run. The
# reset levels come from a short record of the routed logic of its own, with
# the reset released 10 ns before the first clock edges. The start-up time is
# the latest of the three settling times. A run that ends unsettled fails.
proc bench::startupBench {folder} {
    variable benchReset
    set values [runValues startup.spice]
    set deck [makeDeck startup.spice [file join $folder deck_startup.spice] {} $values]
    set first [expr {$benchReset + 10.0}]
    record::make [list -folder [file join $folder record] -vddd [deck::spiceNumber [dict get $values vddd]] \
        -f1 [deck::spiceNumber [dict get $values f1]] -f2 [deck::spiceNumber [dict get $values f2]] \
        -mode [expr {[deck::spiceNumber [dict get $values sum_mode]] > 0.5}] \
        -first $first -reset $benchReset -end [expr {$first + 20.0}] -held [file join $folder rails.spice]]
    set log [simulateHere $folder $deck [file join $folder startup.log]]

    # Read the settling times
    set figures [dict create {*}[logFigures $log]]
    set times {}
    foreach name {vbn vbc output} {
        foreach kind {settle_us drift} {
            if {![dict exists $figures ${name}_$kind]} { error "startup.log holds no ${name}_$kind" }
        }
        if {[dict get $figures ${name}_drift] > 2e-4} {
            error [format "%s still moves by %.2g of its final value over the last 2 us" $name \
                [dict get $figures ${name}_drift]]
        }
        puts [format "startup: %s within 0.1 %% after %.3f us" $name [dict get $figures ${name}_settle_us]]
        lappend times [dict get $figures ${name}_settle_us]
    }
    puts [format "startup: VBN %.4f V, VBC %.4f V, output %.2f uA at the end" [dict get $figures vbn_final_v] \
        [dict get $figures vbc_final_v] [dict get $figures idiff_final_ua]]
    puts [format "startup_us = %.4f" [tcl::mathfunc::max {*}$times]]
}

# Range step
proc bench::rangeBench {folder} {
    wholeCircuit $folder range.spice
    post range_post.tcl $folder
}

# Liberty corner of the logic supply
proc bench::library {} {
    return [record::library [environment SIGNOFF_VDDD]]
}

# Arrivals of the logic at the corner's Liberty, for the model's reference
proc bench::arrivals {} {
    variable root
    set path [file join $root build flow edemix_arrivals.txt]
    if {![file exists $path]} { error "build/flow/edemix_arrivals.txt is missing (make flow writes it)" }
    return [list -arrivals $path -corner [library]]
}

# Model options for the routed logic's record at the corner
proc bench::modelRecord {} {
    return [list -record [environment SIGNOFF_VDDD] {*}[arrivals]]
}

# Model spur at 1 MHz and 551 kHz
proc bench::modelBench {folder} {
    set parameters [characterise $folder 1]
    set result [model::analyse [list -parameters $parameters -folder [file join $folder model] \
        -f1 1e6 -f2 551e3 {*}[modelRecord]]]
    set figures [dict get $result figures]
    puts [format "model: from the model with block parameters and the routed logic's record at %s" \
        [environment SIGNOFF_CORNER]]
    puts [format "model_tone_dbfs = %.3f" [dict get $figures tone_dbfs]]
    puts [format "spur_dbc = %.3f" [dict get $figures spur_dbc]]
}

# Even-order products of the mismatched cells
# The routed logic's record moves the bits, and the switch block's own steer
# times stay out: the drivers bench runs in the model and agreement benches,
# and the twelve seeds at three corners would repeat it 36 times.
proc bench::evenOrderBench {folder} {
    set parameters [characterise $folder 0]
    set result [model::analyse [list -parameters $parameters -folder [file join $folder model] \
        -f1 1e6 -f2 551e3 {*}[modelRecord]]]
    set figures [dict get $result figures]
    puts [format "evenorder: from the model with the cell currents of seed %s and the routed logic's record at %s" \
        [environment SIGNOFF_SEED] [environment SIGNOFF_CORNER]]
    puts [format "even_order_dbc = %.3f" [dict get $figures even_order_dbc]]
    puts [format "mismatch_spur_dbc = %.3f" [dict get $figures spur_dbc]]
}

# Model against the extracted transistors
# Both run 4.5 us at 5 MHz and 2.75 MHz and are read over the last common
# period, each with its own record of the routed logic.
proc bench::agreementBench {folder} {
    set parameters [characterise $folder 1]
    set window [list -f1 5e6 -f2 2.75e6 -start 0.5e-6 -end 4.5e-6 -intervals 8192]

    # Simulate the whole circuit
    set deck [wholeCircuit $folder tran.spice [list "tran 2n 8.5u 0 10n" "tran 2n 4.5u 0 10n" "to=8.5u" "to=4.5u"]]

    # Read both tones
    # The window states F1 and F2 and the deck the first edge and the ramp, so
    # a deck run at other tones fails the spectrum tool's clock check.
    set clocks [deck::clockOptions [deck::readParameters $deck] $deck]
    set spectrum::printer puts
    set transistors [spectrum::analyse [list -raw [file join $folder tran.raw] {*}$window {*}$clocks]]
    set tranTone [dict get $transistors figures tone_dbfs]
    set result [model::analyse [list -parameters $parameters -folder [file join $folder model] \
        {*}$window {*}[modelRecord]]]
    set modelTone [dict get $result figures tone_dbfs]
    puts [format "agreement: tone %.4f dBFS from the extracted slice in the whole circuit, %.4f dBFS from the model" \
        $tranTone $modelTone]
    puts [format "fundamental_error_db = %.4f" [expr {abs($tranTone - $modelTone)}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set name [lindex $argv 0]
    set procedures {tran tranBench range rangeBench startup startupBench model modelBench
        evenorder evenOrderBench agreement agreementBench}
    if {[llength $argv] != 1 || ![dict exists $procedures $name]} {
        puts stderr "usage: tclsh command_bench.tcl tran|range|startup|model|evenorder|agreement"
        exit 1
    }
    if {[catch {
        set folder [bench::environment SIGNOFF_DIR]
        file mkdir $folder
        bench::[dict get $procedures $name] $folder
    } message]} {
        puts stderr "$name: error: $message"
        exit 1
    }
}
