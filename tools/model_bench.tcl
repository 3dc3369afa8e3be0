#!/usr/bin/env tclsh
# Model command benches

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] model_parameters.tcl]

namespace eval bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cells {edemix_bias edemix_slice edemix_switch edemix_load}
    variable libraries {ss slow tt typical ff fast}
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
proc bench::makeDeck {source target {replacements {}}} {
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
# steer times. Returns the parameter file.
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
# The tran deck builds its logic in the folder it runs from.
proc bench::simulateHere {folder deck log} {
    set previous [pwd]
    cd $folder
    try {
        simulate $deck $log
    } finally {
        cd $previous
    }
}

# Liberty corner of the process
proc bench::library {} {
    variable libraries
    set process [environment SIGNOFF_PROCESS]
    if {![dict exists $libraries $process]} { error "no Liberty corner for process '$process'" }
    return [dict get $libraries $process]
}

# Arrivals of the logic at the corner's Liberty
proc bench::arrivals {} {
    variable root
    set path [file join $root build flow edemix_arrivals.txt]
    set library [library]
    if {![file exists $path]} { error "build/flow/edemix_arrivals.txt is missing (make flow writes it)" }
    return [list -arrivals $path -corner $library]
}

# Model spur at 1 MHz and 551 kHz
proc bench::modelBench {folder} {
    set parameters [characterise $folder 1]
    set result [model::analyse [list -parameters $parameters -folder [file join $folder model] \
        -f1 1e6 -f2 551e3 {*}[arrivals]]]
    set figures [dict get $result figures]
    puts [format "model: from the model with block parameters at %s" [environment SIGNOFF_CORNER]]
    puts [format "model_tone_dbfs = %.3f" [dict get $figures tone_dbfs]]
    puts [format "spur_dbc = %.3f" [dict get $figures spur_dbc]]
}

# Even-order products of the mismatched cells
# Every bit steers at once here, so only the cell currents, the output
# conductance and the load act.
proc bench::evenOrderBench {folder} {
    set parameters [characterise $folder 0]
    set result [model::analyse [list -parameters $parameters -folder [file join $folder model] \
        -f1 1e6 -f2 551e3]]
    set figures [dict get $result figures]
    puts [format "evenorder: from the model with the cell currents of seed %s at %s" \
        [environment SIGNOFF_SEED] [environment SIGNOFF_CORNER]]
    puts [format "even_order_dbc = %.3f" [dict get $figures even_order_dbc]]
    puts [format "mismatch_spur_dbc = %.3f" [dict get $figures spur_dbc]]
}

# Model against the extracted transistors
# Both run 4.5 us at 5 MHz and 2.75 MHz and are read over the last common period.
proc bench::agreementBench {folder} {
    set parameters [characterise $folder 1]
    set window [list -f1 5e6 -f2 2.75e6 -start 0.5e-6 -end 4.5e-6 -intervals 8192]

    # Simulate the whole circuit
    set deck [makeDeck tran.spice [file join $folder deck_tran.spice] \
        [list "tran 2n 8.5u 0 10n" "tran 2n 4.5u 0 10n" "to=8.5u" "to=4.5u"]]
    simulateHere $folder $deck [file join $folder tran.log]

    # Read both tones
    set spectrum::printer puts
    set transistors [spectrum::analyse [list -raw [file join $folder tran.raw] {*}$window]]
    set tranTone [dict get $transistors figures tone_dbfs]
    set result [model::analyse [list -parameters $parameters -folder [file join $folder model] \
        {*}$window {*}[arrivals]]]
    set modelTone [dict get $result figures tone_dbfs]
    puts [format "agreement: tone %.4f dBFS from the extracted slice in the whole circuit, %.4f dBFS from the model" \
        $tranTone $modelTone]
    puts [format "fundamental_error_db = %.4f" [expr {abs($tranTone - $modelTone)}]]
}

# Whole circuit with the routed logic
# The tran deck runs the routed netlist with the SDF of the corner's Liberty in
# place of the RTL. The SDF header's voltage and temperature lines hold no
# typical value, which Icarus reports as errors, so the copy leaves them out.
proc bench::routedBench {folder} {
    variable root
    set flow [file join $root build flow]
    set library [library]
    set netlist [file join $flow edemix_logic_routed.v]
    set sdf [file join $flow edemix_logic_$library.sdf]
    foreach path [list $netlist $sdf] {
        if {![file readable $path]} { error "[file tail $path] is missing in build/flow (make flow writes it)" }
    }

    # Copy the SDF without its header triples
    set channel [open $sdf]
    set lines [split [read $channel] \n]
    close $channel
    set kept [lsearch -all -inline -not -regexp $lines {^\s*\((VOLTAGE|TEMPERATURE|PROCESS) }]
    set copy [file join $folder edemix_logic.sdf]
    set channel [open $copy w]
    puts -nonewline $channel [join $kept \n]
    close $channel
    puts "routed: [file tail $sdf] copied without [expr {[llength $lines] - [llength $kept]}] header lines"

    # Name the SDF in a file of its own
    # A define on the command line would need quotes, which the deck's shell
    # line does not pass on, and Icarus keeps a define for the later files.
    set define [file join $folder sdf_file.sv]
    set channel [open $define w]
    puts $channel "// SDF of the routed bench, written by tools/model_bench.tcl"
    puts $channel "`define SDF_FILE \"$copy\""
    close $channel

    # Build the deck with the routed logic
    set models [file join [environment PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
    set compile [list iverilog -g2012 -gspecify -ginterconnect -o edemix_cosim.vvp $define \
        [file join $models sg13g2_udp.v] [file join $models sg13g2_stdcell.v] $netlist \$ROOT/bench/edemix_cosim.sv]
    set deck [makeDeck tran.spice [file join $folder deck_tran.spice] \
        [list "shell EDEMIX_ROOT=\$ROOT iverilog -g2012 -f \$ROOT/rtl/edemix_logic.f -o edemix_cosim.vvp \$ROOT/bench/edemix_cosim.sv" \
            "shell [join $compile]"]]
    simulateHere $folder $deck [file join $folder tran.log]

    # Read the spectrum as the tran bench does
    set spectrum::printer puts
    set result [spectrum::analyse [list -raw [file join $folder tran.raw] -f1 5e6 -f2 2.75e6]]
    set figures [dict get $result figures]
    puts [format "routed: whole circuit with the routed logic and %s delays at %s, extracted slice" \
        $library [environment SIGNOFF_CORNER]]
    puts [format "spur_dbc = %.3f" [dict get $figures spur_dbc]]
    puts [format "tone_dbfs = %.3f" [dict get $figures tone_dbfs]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set name [lindex $argv 0]
    set procedures {model modelBench evenorder evenOrderBench agreement agreementBench routed routedBench}
    if {[llength $argv] != 1 || ![dict exists $procedures $name]} {
        puts stderr "usage: tclsh model_bench.tcl model|evenorder|agreement|routed"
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
