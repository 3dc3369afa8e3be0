#!/usr/bin/env tclsh
# edemix logic flow

package require Tcl 8.6

namespace eval flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable work [file join $root build flow]
    variable cores 3

    # Files that the flow reads at run time
    # The logic's own sources come from rtl/edemix_logic.f.
    variable sources {
        flow/common.mk flow/slice.mk flow/config.mk flow/slice_constraint.sdc flow/constraint.sdc
        flow/make_tracks.tcl flow/fastroute.tcl flow/input_pins.tcl flow/plain_names.tcl
        flow/network.tcl flow/network_keep.tcl flow/network_release.tcl flow/output_row.tcl
        flow/slice_pdn.tcl flow/slice_row.tcl flow/top_pdn.tcl
        flow/derate.tcl flow/network_check.tcl flow/timing.tcl flow/sdf_check.sv
    }
    variable sourceList rtl/edemix_logic.f
    variable corners {slow typical fast}
    variable tolerance 0.01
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
    foreach tool {make yosys openroad sta klayout} {
        if {[auto_execok $tool] eq ""} { fail "$tool not found on PATH" }
    }
    if {![file isdirectory [file join $env(FLOW_HOME) platforms ihp-sg13g2]]} {
        fail "the flow has no ihp-sg13g2 platform under $env(FLOW_HOME)"
    }
}

# Read the logic's compile list
# The list is the one that Icarus reads. Library files (-l) are the kit's cell
# models, which the flow takes from the Liberty instead. Returns the source
# files and the include folders, in the list's order.
proc flow::readList {path} {
    global env
    variable root
    set channel [open $path]
    set text [read $channel]
    close $channel
    set files {}
    set includes {}
    set library 0
    foreach line [split $text \n] {
        regsub {//.*$} $line {} line
        foreach word [regexp -all -inline {\S+} $line] {

            # Substitute the environment
            # EDEMIX_ROOT is always the root of this project.
            while {[regexp {\$\((\w+)\)} $word -> name]} {
                if {$name eq "EDEMIX_ROOT"} {
                    set value $root
                } elseif {[info exists env($name)]} {
                    set value $env($name)
                } else {
                    fail "[file tail $path] names \$($name), which is not set"
                }
                set word [string map [list "\$($name)" $value] $word]
            }

            if {$library} {
                set library 0
            } elseif {$word eq "-l"} {
                set library 1
            } elseif {[regexp {^\+incdir\+(.+)$} $word -> folder]} {
                lappend includes $folder
            } elseif {[string match {[-+]*} $word]} {
                fail "[file tail $path] holds the option $word, which the flow does not know"
            } else {
                lappend files $word
            }
        }
    }
    if {[llength $files] == 0} { fail "[file tail $path] names no source file" }
    return [list $files $includes]
}

# Copy the logic's sources and headers
# The slice block's and the top level's settings each name their own source
# among the copies.
proc flow::copyLogic {folder} {
    variable root
    variable sourceList
    lassign [readList [file join $root $sourceList]] files includes
    file mkdir $folder
    set copies {}
    foreach path [concat $files {*}[lmap include $includes { lsort [glob -nocomplain -directory $include *.svh *.vh] }]] {
        if {![file readable $path]} { fail "$path from $sourceList missing" }
        set copy [file join $folder [file tail $path]]
        if {[file exists $copy]} { fail "two files named [file tail $path] in $sourceList" }
        file copy $path $copy
        lappend copies $copy
    }
    foreach name {edemix_slice_logic.sv edemix_logic.sv} {
        if {![file exists [file join $folder $name]]} { fail "$sourceList names no $name" }
    }
    puts "flow: copied [llength $copies] logic files from $sourceList into $folder"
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
    puts "flow: copied [llength $sources] flow files into $work/source"
    copyLogic [file join $folder rtl]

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

# Run the stock flow on one design
# ORFS writes only under WORK_HOME, the run folder, and reads the design from
# the copy in its source folder.
proc flow::runFlow {config targets} {
    global env
    variable work
    variable cores
    set command [list make -f [file join $env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $work source $config] WORK_HOME=$work \
        FLOW_HOME=$env(FLOW_HOME) NUM_CORES=$cores {*}$targets]
    set log [file join $work orfs_[file rootname $config].log]
    puts "flow: running ORFS with [file tail $config] on ihp-sg13g2 with $cores cores into $work"
    set seconds [runLogged $log \
        {^(Running |Elapsed time|\[ERROR|Error|network:|output_row:|slice_row:|plain_names:|make: \*\*\*)} $command]
    puts "flow: ORFS took $seconds s for [file tail $config]"
}

# Check the routed network, time the design and write its tables
# OpenROAD checks each design's network in its own database, and OpenSTA then
# times the whole logic from both netlists and extractions.
proc flow::runTiming {} {
    global env
    variable work
    set env(EDEMIX_FLOW_WORK) $work
    set env(EDEMIX_ARRIVALS) [file join $work edemix_arrivals.txt]
    set env(EDEMIX_SLEWS) [file join $work edemix_slews.txt]
    foreach design {slice top} {
        set env(EDEMIX_CHECK) $design
        runLogged [file join $work network_$design.log] {^network:} \
            [list openroad -no_init -no_splash -exit [file join $work source network_check.tcl]]
    }
    puts "flow: timing the routed design at the slow, typical and fast corners"
    set seconds [runLogged [file join $work timing.log] {^timing:} \
        [list sta -no_init -no_splash -exit [file join $work source timing.tcl]]]
    puts "flow: timing took $seconds s"
}

# Write the routed logic as one flat netlist
# Icarus takes no SDF interconnect delay across a module's port, and every
# rail, clock and level net crosses one into a copy of the slice block. Yosys
# therefore flattens the two final netlists, the cells of copy n taking the
# prefix slice_n_, and the SDF files take the same names.
proc flow::flatten {} {
    global env
    variable work
    set results [file join $work results ihp-sg13g2]
    set netlist [file join $work edemix_logic_routed.v]
    set script [join [list \
        "read_liberty -lib [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]" \
        "read_verilog [file join $results edemix_slice_logic base 6_final.v]" \
        "read_verilog [file join $results edemix_logic base 6_final.v]" \
        "hierarchy -check -top edemix_logic" \
        "flatten -separator _ -noscopeinfo" \
        "setattr -set keep 1 t:*" \
        "opt_clean -purge" \
        "write_verilog -noattr $netlist"] "; "]
    runLogged [file join $work flatten.log] {^ERROR} [list yosys -q -p $script]
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    set cells [regexp -all -line {^\s*sg13g2_\w+\s+\S+\s*\(} $text]

    # Count the cells of both designs
    # Every cell of the top level and five of every cell of the block must
    # reach the flat netlist, since a clean-up once removed dummy clock loads.
    set expected 0
    foreach design {edemix_logic edemix_slice_logic} copies {1 5} {
        set channel [open [file join $results $design base 6_final.v]]
        set count [regexp -all -line {^\s*sg13g2_\w+\s+\S+\s*\(} [read $channel]]
        close $channel
        incr expected [expr {$copies * $count}]
    }
    if {$cells != $expected} { fail "the flat netlist holds $cells kit cells, not the $expected of the two designs" }
    set channel [open $netlist w]
    puts $channel "// edemix routed logic"
    puts $channel "// Generated by flow/flow.tcl (make flow) from the final netlists of the slice block and the top level,"
    puts $channel "// flattened by Yosys. Do not edit by hand."
    puts -nonewline $channel $text
    close $channel

    # Rename the copies' cells in the delays
    variable corners
    foreach corner $corners {
        set path [file join $work edemix_logic_$corner.sdf]
        set channel [open $path]
        set text [read $channel]
        close $channel
        set count [regsub -all {\mslice_([0-4])\.} $text {slice_\1_} text]
        if {$count == 0} { fail "edemix_logic_$corner.sdf names no cell of a slice block copy" }
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
    }
    puts "flow: wrote edemix_logic_routed.v, $cells kit cells in one module, and gave the SDF files its flat names ($count in the last)"
}

# Read the arrival table into a dictionary
# Each key is corner, clock, rail and bit, and each value the four arrivals.
proc flow::readArrivals {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set arrivals [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(#|$)} $line]} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 8} { fail "[file tail $path] holds the line '$line'" }
        dict set arrivals [lrange $fields 0 3] [lrange $fields 4 7]
    }
    return $arrivals
}

# Copy an SDF file without its operating conditions
# Icarus finds no typical value in the header's VOLTAGE and TEMPERATURE
# triples and reports each as an SDF error. The copy leaves them out with the
# PROCESS line, since the delays do not depend on them.
proc flow::stripHeader {from to} {
    set channel [open $from]
    set lines [split [read $channel] \n]
    close $channel
    set kept [lsearch -all -inline -not -regexp $lines {^\s*\((VOLTAGE|TEMPERATURE|PROCESS)\s}]
    set channel [open $to w]
    puts -nonewline $channel [join $kept \n]
    close $channel
    return [expr {[llength $lines] - [llength $kept]}]
}

# Run the routed netlist in Icarus with each corner's delays
# Icarus needs -gspecify for the cells' delays and -ginterconnect for the
# wires. It drops the kit's ifnone edge paths, so the cell models are a copy
# with those paths made plain. Every output edge that the check sees must lie
# within the STA's minimum and maximum arrival of its rail, clock and
# direction at that corner.
proc flow::checkSdf {} {
    variable work
    variable corners
    variable tolerance
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} { fail "$tool not found on PATH" }
    }
    set folder [file join $work icarus]
    file mkdir $folder

    # Compile once for every corner
    if {[catch {cellModels::write [file join $folder models]} models]} { fail "cell models: $models" }
    set log [file join $folder compile.log]
    set program [file join $folder sdf_check.vvp]
    set compile [list iverilog -g2012 -gspecify -ginterconnect -o $program {*}$models \
        [file join $work edemix_logic_routed.v] [file join $work source sdf_check.sv]]
    if {[catch {exec {*}$compile >& $log}]} { fail "iverilog failed on the routed netlist, see $log" }
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {[regexp -line {^.*sorry:.*$} $text line]} { fail "iverilog dropped a timing path, see $log: $line" }

    set arrivals [readArrivals [file join $work edemix_arrivals.txt]]
    foreach corner $corners {
        set sdf [file join $folder edemix_logic_$corner.sdf]
        set stripped [stripHeader [file join $work edemix_logic_$corner.sdf] $sdf]
        set log [file join $folder run_$corner.log]
        if {[catch {exec vvp -n $program +sdf=$sdf >& $log}]} { fail "vvp failed at the $corner corner, see $log" }
        set channel [open $log]
        set text [read $channel]
        close $channel

        # Refuse any annotation message but the timing checks
        # Icarus has no timing checks, so it passes over the TIMINGCHECK
        # entries of the registers with a warning each.
        if {[regexp -line {^.*SDF (ERROR|WARNING)(?!.*: TIMINGCHECK not supported\.$).*$} $text line]} {
            fail "Icarus did not take edemix_logic_$corner.sdf, see $log: $line"
        }
        if {![regexp -line {^RESULT edges (\d+) outputs (\d+) unknown (\d+)$} $text -> edges outputs unknown]} {
            fail "no result from the Icarus delay check at the $corner corner, see $log"
        }
        if {$unknown != 0 || [regexp -line {^EDGE .* unknown } $text]} {
            fail "Icarus shows unknown outputs at the $corner corner, see $log"
        }
        if {$outputs != 80} { fail "only $outputs of 80 outputs moved in the Icarus delay check at the $corner corner" }

        # Compare each first edge with the STA
        set outside {}
        set worst {}
        set earliest {}
        set latest {}
        set checked 0
        foreach {- clock rail bit direction time} [regexp -all -inline -line \
                {^EDGE (CK1|CK2) (T|C) (\d+) (rise|fall) (\S+)$} $text] {
            set key [list $corner $clock $rail $bit]
            if {![dict exists $arrivals $key]} { fail "the arrival table has no row for $key" }
            lassign [dict get $arrivals $key] minRise maxRise minFall maxFall
            if {$direction eq "rise"} {
                set low $minRise
                set high $maxRise
            } else {
                set low $minFall
                set high $maxFall
            }
            set excess [expr {max($low - $time, $time - $high)}]
            if {$worst eq "" || $excess > $worst} { set worst $excess }
            if {$excess > $tolerance} {
                lappend outside [format "%s\[%d\] %s %.4f ns after %s, STA %.4f to %.4f ns" \
                    $rail $bit $direction $time $clock $low $high]
            }
            if {$earliest eq "" || $time < $earliest} { set earliest $time }
            if {$latest eq "" || $time > $latest} { set latest $time }
            incr checked
        }
        if {$checked != $edges} { fail "read $checked of $edges edges from $log" }
        if {[llength $outside] > 0} {
            fail "[llength $outside] of $edges output edges in Icarus at the $corner corner lie more than\
                $tolerance ns outside the STA window, first [lindex $outside 0]"
        }
        puts [format "flow: Icarus with edemix_logic_%s.sdf (%d header lines left out) moves the rails %.3f to %.3f ns after the clock,\
            all %d edges within %.2f ns of the STA window, the closest %.4f ns inside it" \
            $corner $stripped $earliest $latest $edges $tolerance [expr {-$worst}]]
    }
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

    # Harden the slice block, then place it five times
    runFlow slice.mk {finish generate_abstract}
    runFlow config.mk finish
    runTiming
    flatten
    checkSdf
    puts "flow: done in [expr {[clock seconds] - $started}] s"
}

source [file join $flow::root tools cell_models.tcl]

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    flow::main $argv
}
