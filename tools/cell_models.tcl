# Kit cell models for timed Icarus runs

package require Tcl 8.6

namespace eval cellModels {
    variable kitFolder [list ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
}

# Write the kit's cell models with every ifnone edge path made plain
# Icarus 13 drops an edge-sensitive path under ifnone ("sorry: ifnone with an
# edge-sensitive path is not supported"), so an arc that no condition covers
# gets no delay, and the SDF's unconditional IOPATH has nothing to annotate.
# Without the keyword the path is plain and takes that IOPATH. The kit's 10 ps
# time precision would also round every annotated delay to 10 ps, so the copies
# run at 1 ps. They go into the caller's run folder, never into the project.
# Returns the two files to compile, the primitives first.
proc cellModels::write {folder} {
    variable kitFolder
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} { error "PDK_ROOT is not set" }
    set source [file join $::env(PDK_ROOT) {*}$kitFolder]
    set primitives [file join $source sg13g2_udp.v]
    set cells [file join $source sg13g2_stdcell.v]
    foreach path [list $primitives $cells] {
        if {![file readable $path]} { error "cannot read the kit's cell models $path" }
    }

    # Drop the keyword before each edge path
    set channel [open $cells]
    set text [read $channel]
    close $channel
    set count [regsub -all {\mifnone\s*(\((?:posedge|negedge)\s)} $text {\1} text]
    if {$count == 0} { error "no ifnone edge path found in $cells, so the kit's models have changed" }
    if {[regexp {\mifnone\M} $text]} { error "an ifnone path is left in $cells after the rewrite" }

    # Refine the time precision
    set scales [regsub -all {`timescale\s+1ns\s*/\s*10ps} $text {`timescale 1ns/1ps} text]
    if {$scales == 0} { error "no 10 ps timescale found in $cells, so the kit's models have changed" }
    set channel [open $primitives]
    set primitiveText [read $channel]
    close $channel
    regsub -all {`timescale\s+1ns\s*/\s*10ps} $primitiveText {`timescale 1ns/1ps} primitiveText

    # Write both copies
    file mkdir $folder
    set primitiveCopy [file join $folder sg13g2_udp_timed.v]
    writeCopy $primitiveCopy "sg13g2_udp.v of the kit at 1 ps precision" $primitiveText
    set copy [file join $folder sg13g2_stdcell_timed.v]
    writeCopy $copy "sg13g2_stdcell.v of the kit with $count ifnone edge paths made plain, at 1 ps precision" $text
    return [list $primitiveCopy $copy]
}

# Write one model copy under its own header
proc cellModels::writeCopy {path title text} {
    set channel [open $path w]
    puts $channel "// $title"
    puts $channel "// Written by tools/cell_models.tcl for one timed Icarus run. Do not edit or commit."
    puts -nonewline $channel $text
    close $channel
}
