# Routed logic timing

# Runs in OpenSTA after the flow. Reads the routed netlists of the top level
# and the slice block with their own extractions, the slice block's once for
# each of its five copies, and writes the slack report, the arrival table,
# the slice skew table, the slew table and one SDF file for each corner.

namespace eval timing {
    variable work $::env(EDEMIX_FLOW_WORK)
    variable results [file join $work results ihp-sg13g2]
    variable report [file join $work timing.rpt]
    variable arrivals $::env(EDEMIX_ARRIVALS)
    variable slews $::env(EDEMIX_SLEWS)
    variable registers [file join $work edemix_slice_registers.txt]
    variable skews [file join $work edemix_slice_skew.txt]
    variable library [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib]
    variable corners {
        slow sg13g2_stdcell_slow_1p08V_125C.lib
        typical sg13g2_stdcell_typ_1p20V_25C.lib
        fast sg13g2_stdcell_fast_1p32V_m40C.lib
    }
    variable clocks {CK1 CK2}
    variable copies 5
    variable bits 40
}

# Output ports in pin order
proc timing::ports {} {
    variable bits
    set names {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        foreach rail {T C} { lappend names "$rail\[$bit\]" }
    }
    return $names
}

# Load the routed design at three corners
# The top level's netlist instantiates the slice block, whose own netlist
# defines it, so the linked design is the whole logic, cell by cell.
proc timing::load {} {
    variable results
    variable library
    variable corners
    variable copies
    define_corners {*}[dict keys $corners]
    dict for {corner file} $corners {
        read_liberty -corner $corner [file join $library $file]
    }
    set slice [file join $results edemix_slice_logic base]
    set top [file join $results edemix_logic base]
    read_verilog [file join $slice 6_final.v]
    read_verilog [file join $top 6_final.v]
    link_design edemix_logic
    read_sdc [file join $top 6_final.sdc]
    set_propagated_clock [all_clocks]
    read_spef [file join $top 6_final.spef]
    for {set n 0} {$n < $copies} {incr n} {
        read_spef -path slice_$n [file join $slice 6_final.spef]
    }
    puts "timing: read both routed netlists, the top level's extraction and the slice block's for each of its $copies copies,\
        with the kit's slow, typical and fast Liberty"
}

# Worst slack over all path groups
proc timing::worstSlack {delay corner} {
    set worst {}
    foreach end [find_timing_paths -path_delay $delay -corner $corner -group_path_count 1 -sort_by_slack] {
        set slack [get_property $end slack]
        if {$worst eq "" || $slack < $worst} { set worst $slack }
    }
    if {$worst eq ""} { error "no $delay path at the $corner corner" }
    return $worst
}

# Arrival of the latest or earliest path to one output edge
# from names a clock or a register's clock pin.
proc timing::arrival {from port edge delay corner} {
    set ends [find_timing_paths -from $from -${edge}_to [get_ports $port] \
        -path_delay $delay -corner $corner -group_path_count 1]
    if {[llength $ends] != 1} {
        set name [expr {[catch {get_full_name $from} full] ? [get_name $from] : $full}]
        error "[llength $ends] $delay paths from $name to $edge of $port at $corner"
    }
    return [get_property [[lindex $ends 0] path] arrival]
}

# Arrival table of one corner
proc timing::table {corner} {
    variable clocks
    set rows {}
    foreach clock $clocks {
        foreach port [ports] {
            regexp {^(\w+)\[(\d+)\]$} $port -> rail bit
            set row [list $corner $clock $rail $bit]
            foreach edge {rise fall} {
                lappend row [arrival [get_clocks $clock] $port $edge min $corner] \
                    [arrival [get_clocks $clock] $port $edge max $corner]
            }
            lappend rows $row
        }
    }
    return $rows
}

# Spread of one clock in a table
proc timing::spread {rows clock} {
    set earliest {}
    set latest {}
    foreach row $rows {
        lassign $row - rowClock - - minRise maxRise minFall maxFall
        if {$rowClock ne $clock} continue
        foreach value [list $minRise $minFall] {
            if {$earliest eq "" || $value < $earliest} { set earliest $value }
        }
        foreach value [list $maxRise $maxFall] {
            if {$latest eq "" || $value > $latest} { set latest $value }
        }
    }
    return [list [expr {$latest - $earliest}] $earliest $latest]
}

# Read the registers of every rail of the slice block
# A line holds rail, bit, clock, position and register, from the network check.
proc timing::readRegisters {} {
    variable registers
    set channel [open $registers]
    set text [read $channel]
    close $channel
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(#|$)} $line]} continue
        if {[llength $line] != 5} { error "unparsed register line '$line'" }
        lassign $line rail bit clock position register
        dict lappend result [list $rail $bit $clock] $register
    }
    if {[dict size $result] != 32} { error "[file tail $registers] lists [dict size $result] rails and clocks, not 32" }
    return $result
}

# Spread of the switching instants over the five copies at one corner
# A bit switches when one rail rises and the other falls. Its switching
# instant is the mean of the two arrivals, each through one register of its
# rail, so every pair of a T arc and a C arc of the same clock with opposite
# edges is one way for the bit to switch. Each arc is timed from its own
# register in every copy, with the latest arrival and without the derate.
# Returns the rows {corner clock bit true_register true_edge
# complement_register spread mean}, the mean being that of the five instants.
proc timing::sliceSkew {corner registers} {
    variable copies
    variable clocks
    set rows {}
    for {set bit 0} {$bit < 8} {incr bit} {
        foreach clock $clocks {
            foreach rail {T C} {
                foreach register [dict get $registers [list $rail $bit $clock]] {
                    foreach edge {rise fall} {
                        set times {}
                        for {set n 0} {$n < $copies} {incr n} {
                            set pin [get_pins slice_$n/$register/CLK]
                            lappend times [arrival $pin "$rail\[[expr {8 * $n + $bit}]\]" $edge max $corner]
                        }
                        set arc($rail,$register,$edge) $times
                    }
                }
            }
            foreach trueRegister [dict get $registers [list T $bit $clock]] {
                foreach complementRegister [dict get $registers [list C $bit $clock]] {
                    foreach edge {rise fall} opposite {fall rise} {
                        set instants [lmap t $arc(T,$trueRegister,$edge) c $arc(C,$complementRegister,$opposite) {
                            expr {0.5 * ($t + $c)}
                        }]
                        set spread [expr {[tcl::mathfunc::max {*}$instants] - [tcl::mathfunc::min {*}$instants]}]
                        set mean [expr {[tcl::mathop::+ {*}$instants] / double($copies)}]
                        lappend rows [list $corner $clock $bit $trueRegister $edge $complementRegister $spread $mean]
                    }
                }
            }
            array unset arc
        }
    }
    return $rows
}

# Slew thresholds of one Liberty file
# Returns the lower and upper threshold in percent and the derate, which must
# be the same for rise and fall.
proc timing::thresholds {path} {
    set channel [open $path]
    set text [read $channel 20000]
    close $channel
    set values {}
    foreach name {slew_lower_threshold_pct slew_upper_threshold_pct} {
        foreach edge {rise fall} {
            if {![regexp "\\m${name}_$edge\\s*:\\s*(\[0-9.\]+)" $text -> value($edge)]} {
                error "[file tail $path] gives no ${name}_$edge"
            }
        }
        if {$value(rise) != $value(fall)} { error "[file tail $path] gives $name $value(rise) rising and $value(fall) falling" }
        lappend values $value(rise)
    }
    set derate 1.0
    regexp {\mslew_derate_from_library\s*:\s*([0-9.]+)} $text -> derate
    return [list {*}$values $derate]
}

# Output slew of one port at one corner
# OpenSTA keeps the largest slew over the arcs into a pin for the max
# analysis, and reports it per scene only through the vertex.
proc timing::slew {port edge corner} {
    set vertex [lindex [[sta::get_port_pin [get_ports $port]] vertices] 0]
    set value [string trim [$vertex slew_scenes_string $edge [list [sta::find_scene $corner]] max 0 6]]
    if {![string is double -strict $value]} { error "slew of $port at $corner reads '$value'" }
    return $value
}

# Write the slew table of every corner
proc timing::writeSlews {} {
    variable slews
    variable library
    variable corners

    # Take the thresholds from the Liberty
    set measure {}
    dict for {corner file} $corners {
        set values [thresholds [file join $library $file]]
        if {$measure ne "" && $values ne $measure} { error "the Liberty files measure slews differently, $values against $measure" }
        set measure $values
    }
    lassign $measure lower upper derate
    set ramp [expr {($upper - $lower) / 100.0 / $derate}]

    set channel [open $slews w]
    puts $channel "# edemix logic output slews"
    puts $channel "# Generated by flow/flow.tcl (make flow) with OpenSTA on the routed design and its own extraction. Do not edit by hand."
    puts $channel "# Columns: corner rail bit rise_slew fall_slew"
    puts $channel "# Transition times in ns at the port, the largest over arcs, with rail_load of flow/constraint.sdc on each port."
    puts $channel "# The kit's Liberty measures a slew from [format %g $lower] % to [format %g $upper] % of the supply with slew_derate_from_library [format %g $derate],"
    puts $channel "# so a linear ramp from 0 to 100 % takes slew / [format %.4g $ramp]."
    foreach corner [dict keys $corners] {
        set fastest {}
        set slowest {}
        foreach port [ports] {
            regexp {^(\w+)\[(\d+)\]$} $port -> rail bit
            set rise [slew $port rise $corner]
            set fall [slew $port fall $corner]
            puts $channel [format "%s %s %d %.4f %.4f" $corner $rail $bit $rise $fall]
            foreach value [list $rise $fall] edge {rise fall} {
                if {$fastest eq "" || $value < [lindex $fastest 0]} { set fastest [list $value $port $edge] }
                if {$slowest eq "" || $value > [lindex $slowest 0]} { set slowest [list $value $port $edge] }
            }
        }
        puts [format "timing: %s slews from %.4f ns (%s %s) to %.4f ns (%s %s), %g to %g %% thresholds" \
            $corner {*}$fastest {*}$slowest $lower $upper]
    }
    close $channel
    puts "timing: wrote [file tail $slews], full ramp = slew / [format %.4g $ramp]"
}

proc timing::main {} {
    variable work
    variable report
    variable arrivals
    variable skews
    variable clocks
    variable corners

    load

    # Slack with the derate
    source [file join $work source derate.tcl]
    set setup [worstSlack max slow]
    set hold [worstSlack min fast]
    puts "timing: worst setup slack [format %.4f $setup] ns at the slow corner, worst hold slack [format %.4f $hold] ns at the fast corner, 5 % derate"
    set lines [list [format "setup_slack slow derated %.6f" $setup] [format "hold_slack fast derated %.6f" $hold]]

    # Spread with the derate, for information
    foreach corner {slow fast} {
        set rows [table $corner]
        foreach clock $clocks {
            lassign [spread $rows $clock] value earliest latest
            puts "timing: $clock $corner spread with the derate [format %.4f $value] ns"
            lappend lines [format "spread %s %s derated %.6f %.6f %.6f" $clock $corner $value $earliest $latest]
        }
    }

    # Arrivals and spread without the derate
    # The derate widens every spread by a tenth of the arrival, far more than
    # the 0.05 ns that the plan gives the logic for the skew between bits, so
    # the spread figures, the tables and the slews leave it out.
    unset_timing_derate
    set table {}
    foreach corner [dict keys $corners] {
        set rows [table $corner]
        lappend table {*}$rows
        foreach clock $clocks {
            lassign [spread $rows $clock] value earliest latest
            puts "timing: $clock $corner spread [format %.4f $value] ns, earliest [format %.4f $earliest] ns, latest [format %.4f $latest] ns"
            lappend lines [format "spread %s %s nominal %.6f %.6f %.6f" $clock $corner $value $earliest $latest]
        }
    }

    # Write the arrival table
    set channel [open $arrivals w]
    puts $channel "# edemix logic output arrivals"
    puts $channel "# Generated by flow/flow.tcl (make flow) with OpenSTA on the routed design and its own extraction. Do not edit by hand."
    puts $channel "# Columns: corner clock rail bit min_rise max_rise min_fall max_fall"
    puts $channel "# Times in ns from the clock's edge at its port to the rail's port, T\[bit\] or C\[bit\], without the derate."
    puts $channel "# Corners are the kit's slow (1.08 V, 125 C), typical (1.2 V, 25 C) and fast (1.32 V, -40 C) Liberty."
    foreach row $table {
        lassign $row corner clock rail bit minRise maxRise minFall maxFall
        puts $channel [format "%s %s %s %d %.4f %.4f %.4f %.4f" $corner $clock $rail $bit $minRise $maxRise $minFall $maxFall]
    }
    close $channel
    puts "timing: wrote [llength $table] rows to [file tail $arrivals]"
    writeSlews

    # Time every arc in the five copies
    set registers [readRegisters]
    set channel [open $skews w]
    puts $channel "# edemix slice skew"
    puts $channel "# Generated by flow/flow.tcl (make flow) with OpenSTA on the routed design and its own extractions. Do not edit by hand."
    puts $channel "# Columns: corner clock bit true_register true_edge complement_register spread_ns mean_ns"
    puts $channel "# A row pairs one T arc and one C arc of a bit with opposite edges, each from its own register in every copy."
    puts $channel "# The switching instant of a copy is the mean of its two latest arrivals, without the derate. The spread is"
    puts $channel "# the latest minus the earliest instant over the five copies, the mean that of the five."
    foreach corner {slow fast} {
        set worst {}
        foreach row [sliceSkew $corner $registers] {
            puts $channel [format "%s %s %d %s %s %s %.6f %.6f" {*}$row]
            if {$worst eq "" || [lindex $row 6] > [lindex $worst 6]} { set worst $row }
        }
        lassign $worst - clock bit trueRegister edge complementRegister value
        puts [format "timing: largest slice skew at the %s corner %.4f ns, bit %d after %s, T %s through %s" \
            $corner $value $bit $clock $edge $trueRegister]
        lappend lines [format "slice_skew %s %.6f" $corner $value]
    }
    close $channel
    puts "timing: wrote [file tail $skews]"

    # Write the delays
    # Triples with a typical value keep Icarus, which picks the typical one,
    # from dropping every delay. The flow script flattens the names of the
    # copies' cells afterwards, as it flattens the netlist.
    foreach corner [dict keys $corners] {
        write_sdf -corner $corner -divider . -include_typ [file join $work edemix_logic_$corner.sdf]
    }
    puts "timing: wrote edemix_logic_slow.sdf, _typical.sdf and _fast.sdf"

    # Write the report
    set channel [open $report w]
    puts $channel "# edemix flow timing"
    puts $channel "# Written by flow/timing.tcl. Times in ns. A spread line holds clock, corner, derate, spread, earliest and latest."
    foreach line $lines { puts $channel $line }
    puts $channel "end"
    close $channel
    puts "timing: wrote timing.rpt"
}

if {[catch {timing::main} message]} {
    puts "timing: FAIL $message"
    exit 1
}
exit 0
