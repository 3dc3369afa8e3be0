#!/usr/bin/env tclsh
# edemix logic flow

package require Tcl 8.6

namespace eval flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable work [file join $root build flow]
    variable cores 3

    # Files that the flow reads at run time
    variable sources {
        rtl/edemix_logic.sv rtl/edemix_network.svh
        flow/config.mk flow/constraint.sdc flow/make_tracks.tcl flow/fastroute.tcl
        flow/network.tcl flow/network_keep.tcl flow/network_release.tcl flow/output_row.tcl
        flow/derate.tcl flow/timing.tcl flow/sdf_check.sv
    }
}

# Stop with a reason
proc flow::fail {message} {
    puts stderr "flow: FAIL $message"
    exit 1
}

# Check the tools and the kit
proc flow::checkSetup {} {
    global env
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists env($name)] || ![file isdirectory $env($name)]} { fail "$name is not set to a folder" }
    }
    foreach tool {make yosys openroad klayout} {
        if {[auto_execok $tool] eq ""} { fail "$tool not found on PATH" }
    }
    if {![file isdirectory [file join $env(FLOW_HOME) platforms ihp-sg13g2]]} {
        fail "the flow has no ihp-sg13g2 platform under $env(FLOW_HOME)"
    }
}

# Copy the sources into a fresh run folder
proc flow::prepare {} {
    global env
    variable root
    variable work
    variable sources
    file delete -force $work
    set folder [file join $work source]
    file mkdir $folder
    foreach path $sources {
        set from [file join $root $path]
        if {![file readable $from]} { fail "$path missing" }
        file copy $from $folder
    }
    puts "flow: copied [llength $sources] sources into $work/source"

    # Link the stock platform and add the derate
    set stock [file join $env(FLOW_HOME) platforms ihp-sg13g2]
    set platform [file join $folder platform ihp-sg13g2]
    file mkdir $platform
    foreach entry [glob -directory $stock -tails *] {
        if {$entry eq "derate.tcl"} { fail "the stock platform has a derate.tcl of its own" }
        file link -symbolic [file join $platform $entry] [file join $stock $entry]
    }
    file copy [file join $root flow derate.tcl] $platform
    puts "flow: linked the ihp-sg13g2 platform with derate.tcl into $work/source/platform"
}

# Run a tool, keep its output in a log and show its progress lines
proc flow::runLogged {log pattern command} {
    set started [clock seconds]
    set channel [open |[concat $command [list 2>@1]] r]
    set output [open $log w]
    while {[gets $channel line] >= 0} {
        puts $output $line
        if {[regexp $pattern $line]} { puts "flow: [string trim $line]" }
    }
    close $output
    if {[catch {close $channel} message]} {
        fail "[lindex $command 0] failed after [expr {[clock seconds] - $started}] s, see [file tail $log]: [lindex [split $message \n] end]"
    }
    return [expr {[clock seconds] - $started}]
}

# Run the stock flow
# ORFS writes only under WORK_HOME, the run folder, and reads the design from
# the copy in its source folder.
proc flow::runFlow {} {
    global env
    variable work
    variable cores
    set command [list make -f [file join $env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $work source config.mk] WORK_HOME=$work \
        FLOW_HOME=$env(FLOW_HOME) NUM_CORES=$cores finish]
    puts "flow: running ORFS on ihp-sg13g2 with $cores cores into $work"
    set seconds [runLogged [file join $work orfs.log] \
        {^(Running |Elapsed time|\[ERROR|Error|network:|output_row:|make: \*\*\*)} $command]
    puts "flow: ORFS took $seconds s"
}

# Time the routed design and write the arrivals
proc flow::runTiming {} {
    global env
    variable root
    variable work
    set env(EDEMIX_FLOW_WORK) $work
    set env(EDEMIX_ARRIVALS) [file join $work edemix_arrivals.txt]
    puts "flow: timing the routed design at the slow, typical and fast corners"
    set seconds [runLogged [file join $work timing.log] {^(timing|network):} \
        [list openroad -no_init -no_splash -exit [file join $work source timing.tcl]]]
    puts "flow: timing took $seconds s"
}

# Run the routed netlist in Icarus with the slow delays
# Icarus needs -gspecify for the cells' delays and -ginterconnect for the wires.
proc flow::checkSdf {} {
    global env
    variable work
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} { fail "$tool not found on PATH" }
    }
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
    set folder [file join $work icarus]
    file mkdir $folder
    set log [file join $folder run.log]
    set sdf [file join $work edemix_logic_slow.sdf]
    set compile [list iverilog -g2012 -gspecify -ginterconnect -DSDF_FILE="$sdf" \
        -o [file join $folder sdf_check.vvp] [file join $models sg13g2_udp.v] [file join $models sg13g2_stdcell.v] \
        [file join $work edemix_logic_routed.v] [file join $work source sdf_check.sv]]
    if {[catch {exec {*}$compile >& $log} message]} { fail "iverilog failed on the routed netlist, see $log" }
    if {[catch {exec vvp -n [file join $folder sdf_check.vvp] >>& $log} message]} { fail "vvp failed, see $log" }

    # Read the annotation messages and the result
    set channel [open $log]
    set text [read $channel]
    close $channel
    set channel [open $sdf]
    set sdfLines [split [read $channel] \n]
    close $channel
    set errors 0
    foreach line [split $text \n] {
        if {![string match "SDF ERROR*" $line]} continue

        # Pass over the header triples
        # The voltage and temperature lines have no typical value to choose.
        if {[regexp {\.sdf:(\d+): Chosen value not defined} $line -> number]
                && [regexp {^\s*\((VOLTAGE|TEMPERATURE|PROCESS) } [lindex $sdfLines [expr {$number - 1}]]]} continue
        incr errors
    }
    if {$errors > 0} { fail "Icarus refused $errors lines of edemix_logic_slow.sdf, see $log" }
    if {![regexp -line {^RESULT first (\S+) last (\S+) unknown (\d+)$} $text -> first last unknown]} {
        fail "no result from the Icarus delay check, see $log"
    }
    if {$unknown != 0 || $first <= 0.0} { fail "Icarus shows $unknown unknown bits and a first change $first ns after CK1" }
    puts "flow: Icarus with edemix_logic_slow.sdf moves D from [format %.3f $first] ns to [format %.3f $last] ns after a CK1 edge"
}

# Run the flow into one folder
# The flow bench gives its own run folder, so that a sign-off run never
# deletes build/flow while the model benches read its arrivals.
proc flow::main {arguments} {
    variable work
    if {[llength $arguments] > 1} { fail "usage: tclsh flow/flow.tcl ?FOLDER?" }
    if {[llength $arguments] == 1} { set work [file normalize [lindex $arguments 0]] }
    set started [clock seconds]
    checkSetup
    prepare
    runFlow
    runTiming
    checkSdf
    puts "flow: done in [expr {[clock seconds] - $started}] s"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    flow::main $argv
}
