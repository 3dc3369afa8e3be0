#!/usr/bin/env tclsh
# Datasheet plots

package require Tcl 8.6
package require csv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set corners {tt slow_cold fast_hot}
set levelCount 7
set plotLimit 60000

proc fail {message} {
    puts stderr "datasheet_plots: $message"
    exit 1
}

# Take plain decimal numbers only
# Tcl reads nan and inf as doubles, so the check is on the text.
proc number {text where} {
    if {![regexp {^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$} $text]} {
        fail "unparsed number '$text' in $where"
    }
    return [expr {double($text)}]
}

proc readText {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Read the arguments
set run build/signoff/edemix
set name {}
set out doc
set arguments $argv
while {[llength $arguments] > 0} {
    set arguments [lassign $arguments argument]
    switch -- $argument {
        -name - -out {
            if {[llength $arguments] == 0 || [lindex $arguments 0] eq ""} {
                fail "option $argument needs a value"
            }
            set arguments [lassign $arguments value]
            set [string range $argument 1 end] $value
        }
        default {
            if {[string match -* $argument]} {
                fail "unknown option $argument; usage: datasheet_plots.tcl ?RUN_FOLDER? ?-name RUN_NAME? ?-out FOLDER?"
            }
            set run $argument
        }
    }
}
if {![file isdirectory $run]} {
    fail "no sign-off run folder $run"
}
if {![file isdirectory $out]} {
    fail "no output folder $out"
}

# Name the run
# The default is the folder and the time its report was written.
set report [file join $run report.json]
set reportText [readText $report]
if {![regexp {"verdict":\s*"(\w+)"} $reportText -> verdict]} {
    fail "no verdict in $report"
}
if {$name eq ""} {
    set stamp [clock format [file mtime $report] -format "%Y-%m-%d %H:%M"]
    set name "sign-off run in $run, report of $stamp"
}
if {[regexp {['"\\]} "$name$out$run"]} {
    fail "a quote or backslash in the run name, the run folder or the output folder would break the gnuplot command"
}
puts "datasheet_plots: run '$name' in $run, verdict $verdict"

# Read the figures of the run
set values [dict create]
set path [file join $run spec values.csv]
set lines [split [string trim [readText $path]] \n]
if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
    fail "unexpected header in $path: '[lindex $lines 0]'"
}
foreach line [lrange $lines 1 end] {
    set fields [csv::split $line]
    if {[llength $fields] != 5} {
        fail "unparsed line in $path: '$line'"
    }
    lassign $fields row where value
    if {[dict exists $values $row $where]} {
        fail "row $row at '$where' appears twice in $path"
    }
    dict set values $row $where $value
}
puts "datasheet_plots: [expr {[llength $lines] - 1}] figures read from $path"

proc figure {row where} {
    global values path
    if {![dict exists $values $row $where]} {
        fail "no figure of row $row at '$where' in $path"
    }
    return [number [dict get $values $row $where] "$path, row $row at '$where'"]
}

# Find the view of one run folder
# An extracted slice carries capacitors in its subcircuit, the schematic none.
proc runView {folder} {
    set path [file join $folder cells.spice]
    set text [readText $path]
    if {![regexp -nocase {(?w)^\.subckt edemix_slice .*?^\.ends} $text body]} {
        fail "no edemix_slice subcircuit in $path"
    }
    set capacitors [regexp -all -line {^[cC]\S*\s} $body]
    return [expr {$capacitors > 0 ? "extracted" : "schematic"}]
}

set views [dict create]
proc noteView {folder} {
    global views
    if {![file isdirectory $folder]} {
        fail "no run folder $folder"
    }
    dict set views [runView $folder] $folder
}

# Collect the tone and the spurs
set toneLines {}
set spurLines {}
set index 0
foreach corner $corners {
    noteView [file join $run spec tran $corner]
    noteView [file join $run spec tran ${corner}_range_high_0]
    set tone [figure function_corners $corner]
    set high [figure spur_high $corner]
    set low [figure spur_low "$corner range_high=0"]
    puts "datasheet_plots: $corner tone_dbfs $tone dBFS, spur_dbc $high dBc high range, $low dBc low range"
    lappend toneLines "$index $corner $tone"
    lappend spurLines "$index $corner $high $low"
    incr index
}

# Read the spectrum table of the tt tran run
# The tran bench writes it beside its record. The largest residual outside
# the tone's row, the one whose measured level is 0 dBc, must be the run's
# spur_high at tt, or the table is not the one that the run judged.
set spectrumTable [file join $run spec tran tt spectrum_table.txt]
if {![file readable $spectrumTable]} {
    fail "no spectrum table $spectrumTable, so the tran bench of that run kept none"
}
set toneRows 0
set largest {}
set bins 0
foreach line [split [string trim [readText $spectrumTable]] \n] {
    if {[string index $line 0] eq "#"} continue
    if {[llength $line] != 5} {
        fail "unparsed line in $spectrumTable: '$line'"
    }
    lassign $line frequency measured ideal residual present
    foreach value [list $frequency $measured $ideal $residual] {
        number $value $spectrumTable
    }
    if {$present ni {0 1}} {
        fail "unparsed line in $spectrumTable: '$line'"
    }
    incr bins
    if {$measured == 0.0} {
        incr toneRows
        continue
    }
    if {$largest eq "" || $residual > $largest} { set largest $residual }
}
if {$toneRows != 1 || $largest eq ""} {
    fail "$spectrumTable holds $toneRows rows at the tone's level and $bins bins, where one tone row and other bins are needed"
}
set spurHigh [figure spur_high tt]
if {abs($largest - $spurHigh) > 0.002} {
    fail "the largest residual of $spectrumTable is $largest dBc, where the run's spur_high at tt is $spurHigh dBc"
}
puts "datasheet_plots: tt spectrum of $bins bins, largest residual $largest dBc as spur_high"

# Read the static level table of one dc run
# The bench prints each level's ideal, normalised value and error in % of
# full scale. The error is kept with its sign, and its magnitude must agree
# with the printed one and the bench's level_error_pct.
proc readLevels {log} {
    global levelCount
    set text [readText $log]
    if {![regexp -line {^Index\s+ideal\s+normalised\s+error_pct\s*$} $text]} {
        fail "no level table in $log"
    }
    set levels {}
    foreach {line index ideal normalised error} [regexp -all -line -inline \
            {^([0-9]+)\t(\S+)\t(\S+)\t(\S+)\t?\s*$} $text] {
        if {[llength $levels] == $levelCount} break
        if {$index != [llength $levels]} {
            fail "level table of $log out of order at '$line'"
        }
        set ideal [number $ideal $log]
        set normalised [number $normalised $log]
        set error [number $error $log]
        set signed [expr {($normalised - $ideal) * 100.0}]
        if {abs(abs($signed) - $error) > 1e-6} {
            fail "level $index of $log: error $error does not match normalised $normalised against ideal $ideal"
        }
        lappend levels [list $ideal $signed]
    }
    if {[llength $levels] != $levelCount} {
        fail "found [llength $levels] of $levelCount levels in $log"
    }
    if {![regexp -line {^level_error_pct = (\S+)$} $text -> largest]} {
        fail "no level_error_pct in $log"
    }
    set largest [number $largest $log]
    set worst 0.0
    foreach level $levels {
        set worst [expr {max($worst, abs([lindex $level 1]))}]
    }
    if {abs($worst - $largest) > 1e-5 * max(1.0, $largest)} {
        fail "largest level error $worst of $log differs from its level_error_pct $largest"
    }
    return $levels
}

# Collect the level errors
set columns {}
set titles {}
foreach corner $corners {
    foreach range {1 0} {
        set folder [file join $run spec dc ${corner}_range_high_$range]
        noteView $folder
        set levels [readLevels [file join $folder run.log]]
        set row [figure static_error "$corner range_high=$range"]
        set worst 0.0
        foreach level $levels {
            set worst [expr {max($worst, abs([lindex $level 1]))}]
        }
        if {abs($worst - $row) > 1e-5 * max(1.0, $row)} {
            fail "static_error at $corner range_high=$range reads $row in values.csv, but its run log gives $worst"
        }
        set rangeName [expr {$range ? "high" : "low"}]
        puts "datasheet_plots: $corner $rangeName range, largest level error [format %.4f $worst] % of full scale"
        lappend columns $levels
        lappend titles "$corner $rangeName"
    }
}
set levelLines {}
for {set level 0} {$level < $levelCount} {incr level} {
    set ideal [lindex $columns 0 $level 0]
    set line [format %.7f $ideal]
    foreach column $columns {
        if {abs([lindex $column $level 0] - $ideal) > 1e-9} {
            fail "the dc runs disagree on the ideal value of level $level"
        }
        append line " " [format %.6f [lindex $column $level 1]]
    }
    lappend levelLines $line
}

# Name the view
if {[dict size $views] != 1} {
    fail "the runs mix views: [join [dict keys $views] { and }]"
}
if {[dict keys $views] eq "extracted"} {
    set view "extracted slice (capacitance only), other blocks schematic"
} else {
    set view "schematic"
}
puts "datasheet_plots: every run simulated the $view"
set caption "$name, $view"

# Write the tables
set work build/datasheet
file mkdir $work
proc writeTable {path header lines} {
    set channel [open $path w]
    puts $channel "# Generated by tools/datasheet_plots.tcl from the run in $::run"
    puts $channel "# $header"
    puts $channel [join $lines \n]
    close $channel
}
writeTable $work/tone_dbfs.txt "index corner tone_dbfs" $toneLines
writeTable $work/spur_dbc.txt "index corner spur_high_dbc spur_low_dbc" $spurLines
writeTable $work/level_error.txt "ideal [join [lmap title $titles {string map {" " _} $title}]]" $levelLines

# Draw one plot
# A plot of one run of the sign-off names that run after the caption.
proc draw {script table plot {part {}}} {
    global root caption plotLimit
    if {[auto_execok gnuplot] eq ""} {
        fail "gnuplot is not installed, so $plot was not written"
    }
    file delete $plot
    set command "table='$table'; output='$plot'; caption='$caption$part'"
    if {[catch {exec gnuplot -e $command [file join $root tools $script] 2>@1} message]} {
        puts $message
        fail "gnuplot failed on $table"
    }
    if {![file exists $plot] || [file size $plot] == 0} {
        fail "gnuplot wrote no $plot"
    }
    if {[file size $plot] > $plotLimit} {
        fail "$plot is [file size $plot] bytes, more than $plotLimit"
    }
    puts "datasheet_plots: $plot written, [file size $plot] bytes"
}

draw datasheet_tone.gp $work/tone_dbfs.txt [file join $out datasheet_tone_dbfs.png]
draw datasheet_spur.gp $work/spur_dbc.txt [file join $out datasheet_spur_dbc.png]
draw datasheet_levels.gp $work/level_error.txt [file join $out datasheet_level_error.png]
draw spectrum_plot.gp $spectrumTable [file join $out spectrum_tt.png] ", tran at tt"
puts "datasheet_plots: caption '$caption'"
