# Routed logic timing

# Runs in OpenROAD after the flow. Reads the routed database and the flow's
# own extraction, checks the steering network, and writes the slack report,
# the arrival table, the slew table, the routed netlist and one SDF file for
# each corner.

namespace eval timing {
    variable work $::env(EDEMIX_FLOW_WORK)
    variable results [file join $work results ihp-sg13g2 edemix_logic base]
    variable reports [file join $work reports ihp-sg13g2 edemix_logic base]
    variable report [file join $work timing.rpt]
    variable arrivals $::env(EDEMIX_ARRIVALS)
    variable slews $::env(EDEMIX_SLEWS)
    variable library [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib]
    variable corners {
        slow sg13g2_stdcell_slow_1p08V_125C.lib
        typical sg13g2_stdcell_typ_1p20V_25C.lib
        fast sg13g2_stdcell_fast_1p32V_m40C.lib
    }
    variable clocks {CK1 CK2}
}

source [file join $::env(EDEMIX_FLOW_WORK) source network.tcl]

# Load the routed design at three corners
proc timing::load {} {
    variable results
    variable library
    variable corners
    read_db [file join $results 6_final.odb]
    define_corners {*}[dict keys $corners]
    dict for {corner file} $corners {
        read_liberty -corner $corner [file join $library $file]
    }
    read_sdc [file join $results 6_final.sdc]
    set_propagated_clock [all_clocks]
    read_spef [file join $results 6_final.spef]
    puts "timing: read 6_final.odb and 6_final.spef with the kit's slow, typical and fast Liberty"
}

# Driver and sinks of a net, as instance terms
proc timing::netEnds {net} {
    set driver {}
    set sinks {}
    foreach iterm [$net getITerms] {
        if {[$iterm isOutputSignal]} { lappend driver $iterm } else { lappend sinks $iterm }
    }
    return [list $driver $sinks [$net getBTerms]]
}

# Instance that drives one input pin through a net of one load
proc timing::soleDriver {inst pin expectedMaster} {
    set net [[$inst findITerm $pin] getNet]
    if {$net eq "NULL"} { error "[$inst getName] $pin is not connected" }
    lassign [netEnds $net] driver sinks bterms
    if {[llength $driver] != 1 || [llength $sinks] != 1 || [llength $bterms] != 0} {
        error "net [$net getName] into [$inst getName] $pin has [llength $driver] drivers and [expr {[llength $sinks] + [llength $bterms]}] loads"
    }
    set source [[lindex $driver 0] getInst]
    set master [[$source getMaster] getName]
    if {$master ne $expectedMaster} {
        error "[$inst getName] $pin is driven by $master, expected $expectedMaster"
    }
    return $source
}

# Check the steering network of every rail
# Each output must be a buf_2 after a nand2_1 after two a22oi_1, with one
# dfrbpq_1 of CK1 on every A1 and B1 pin and one of CK2 on every A2 and B2 pin.
proc timing::checkNetwork {} {
    set block [ord::get_db_block]
    set domain [dict create]
    foreach clock {CK1 CK2} {
        foreach register [all_registers -clock [get_clocks $clock] -cells] {
            dict set domain [string map {\\ {}} [get_full_name $register]] $clock
        }
    }
    set registers 0
    set ports [network::ports]
    foreach port $ports {
        set bterm [$block findBTerm $port]
        if {$bterm eq "NULL"} { error "no port $port" }
        lassign [netEnds [$bterm getNet]] driver sinks
        if {[llength $driver] != 1 || [llength $sinks] != 0} { error "$port has [llength $driver] drivers and [llength $sinks] cell loads" }
        set drive [[lindex $driver 0] getInst]
        if {[[$drive getMaster] getName] ne "sg13g2_buf_2"} { error "$port is driven by [[$drive getMaster] getName]" }
        set join [soleDriver $drive A sg13g2_nand2_1]
        foreach gatePin {A B} {
            set gate [soleDriver $join $gatePin sg13g2_a22oi_1]
            foreach pin {A1 B1 A2 B2} clock {CK1 CK1 CK2 CK2} {
                set register [soleDriver $gate $pin sg13g2_dfrbpq_1]
                set name [string map {\\ {}} [$register getName]]
                if {![dict exists $domain $name] || [dict get $domain $name] ne $clock} {
                    error "register $name on [$gate getName] $pin is not clocked by $clock alone"
                }
                incr registers
            }
        }
    }
    puts "timing: network checked, each of the [llength $ports] rails is buf_2, nand2_1, two a22oi_1 and 8 registers, $registers registers in all, each with one load"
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

# Arrival of the latest or earliest path from a clock to one output edge
proc timing::arrival {clock port edge delay corner} {
    set ends [find_timing_paths -from [get_clocks $clock] -${edge}_to [get_ports $port] \
        -path_delay $delay -corner $corner -group_path_count 1]
    if {[llength $ends] != 1} { error "[llength $ends] $delay paths from $clock to $edge of $port at $corner" }
    return [get_property [[lindex $ends 0] path] arrival]
}

# Arrival table of one corner
proc timing::table {corner} {
    variable clocks
    set rows {}
    foreach clock $clocks {
        foreach port [network::ports] {
            regexp {^(\w+)\[(\d+)\]$} $port -> rail bit
            set row [list $corner $clock $rail $bit]
            foreach edge {rise fall} {
                lappend row [arrival $clock $port $edge min $corner] [arrival $clock $port $edge max $corner]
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
    set summary {}
    foreach corner [dict keys $corners] {
        set fastest {}
        set slowest {}
        foreach port [network::ports] {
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

# Give every instance a plain name
proc timing::plainNames {} {
    set taken [dict create]
    set renamed 0
    set insts [[ord::get_db_block] getInsts]
    foreach inst $insts { dict set taken [$inst getName] 1 }
    foreach inst $insts {
        set name [$inst getName]
        set plain [regsub -all {[][\\./]+} $name _]
        if {$plain eq $name} continue
        if {[dict exists $taken $plain]} { error "plain name $plain of $name is taken" }
        $inst rename $plain
        dict set taken $plain 1
        incr renamed
    }
    puts "timing: gave $renamed instances plain names"
}

# Masters without signal pins, such as fill
proc timing::physicalOnly {} {
    set masters [dict create]
    foreach inst [[ord::get_db_block] getInsts] {
        set master [$inst getMaster]
        set signal 0
        foreach mterm [$master getMTerms] {
            if {[$mterm getSigType] ni {POWER GROUND}} { set signal 1 }
        }
        if {!$signal} { dict set masters [$master getName] 1 }
    }
    return [dict keys $masters]
}

proc timing::main {} {
    variable work
    variable report
    variable arrivals
    variable results
    variable clocks
    variable corners

    load
    checkNetwork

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
    # the spread figure, the table and the slews leave it out.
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

    # Write the routed netlist and the delays
    # Icarus's SDF reader splits escaped names at their dots and slashes, so
    # the instances take plain names first. Triples with a typical value keep
    # Icarus, which picks the typical one, from dropping every delay.
    plainNames
    write_verilog -remove_cells [physicalOnly] [file join $work edemix_logic_routed.v]
    foreach corner [dict keys $corners] {
        write_sdf -corner $corner -divider . -include_typ [file join $work edemix_logic_$corner.sdf]
    }
    puts "timing: wrote edemix_logic_routed.v and edemix_logic_slow.sdf, _typical.sdf and _fast.sdf"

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
