#!/usr/bin/env tclsh
# Transient spectrum figures

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools deck_values.tcl]

# Find the run folder
set extra $argv
if {[llength $argv] > 0 && [file isdirectory [lindex $argv 0]]} {
    set dir [lindex $argv 0]
    set extra [lrange $argv 1 end]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set dir $env(SIGNOFF_DIR)
} else {
    puts stderr "tran_post: no run folder given and SIGNOFF_DIR is not set"
    exit 1
}

# Take the plot option out of the spectrum options
set plot {}
set index [lsearch -exact $extra -png]
if {$index >= 0} {
    set plot [lindex $extra $index+1]
    if {$plot eq ""} {
        puts stderr "tran_post: option -png needs a file name"
        exit 1
    }
    set extra [lreplace $extra $index $index+1]
}
if {[lsearch -exact $extra -table] >= 0} {
    puts stderr "tran_post: the spectrum table goes into the run folder, so -table is not taken"
    exit 1
}

set deck [file join $dir deck_tran.spice]
set raw [file join $dir tran.raw]
foreach path [list $deck $raw] {
    if {![file exists $path]} {
        puts stderr "tran_post: $path is missing"
        exit 1
    }
}

# Take the clock and mode settings of this run
if {[catch {
    set parameters [deck::readParameters $deck]
    dict for {name value} [deck::numbers $parameters {f1 f2 sum_mode range_high} $deck] {
        set $name $value
    }
    set clocks [deck::clockOptions $parameters $deck]
} message]} {
    puts stderr "tran_post: $message"
    exit 1
}
set mode [expr {$sum_mode > 0.5 ? "sum" : "difference"}]
set fullscale [expr {$range_high > 0.5 ? 1e-3 : 0.25e-3}]
puts "tran_post: F1 $f1, F2 $f2, $mode mode, full scale $fullscale A"
puts [format "tran_post: clock sources delayed %g ns with a ramp of %g ns" \
    [expr {1e9 * [dict get $clocks -clockdelay1]}] [expr {1e9 * [dict get $clocks -clockrise]}]]

# Keep the data table in the run folder
# The datasheet's spectrum plot is drawn from the table of a sign-off run.
set table [file join $dir spectrum_table.txt]
lappend extra -table $table

# Run the spectrum tool
set command [list [info nameofexecutable] [file join $root tools spectrum.tcl] -raw $raw \
    -f1 $f1 -f2 $f2 {*}$clocks -mode $mode -fullscale $fullscale {*}$extra]
if {[catch {exec {*}$command 2>@1} output]} {
    puts $output
    set reason [lindex [regexp -line -inline {^spectrum: error: .*$} $output] 0]
    puts stderr "tran_post: the spectrum tool failed[expr {$reason eq "" ? "" : ", $reason"}]"
    exit 1
}
puts $output

# Plot the table
if {$plot ne ""} {
    if {[auto_execok gnuplot] eq ""} {
        puts stderr "tran_post: gnuplot is not installed, so $plot was not written"
        exit 1
    }
    if {[regexp {['\\]} "$table$plot"]} {
        puts stderr "tran_post: a quote or backslash in '$plot' or '$table' would break the gnuplot command"
        exit 1
    }
    set script [file join $root tools spectrum_plot.gp]
    set caption "tran run [file tail $dir]"
    if {[catch {exec gnuplot -e "table='$table'; output='$plot'; caption='$caption'" $script 2>@1} message]} {
        puts $message
        puts stderr "tran_post: gnuplot failed on $table"
        exit 1
    }
    if {![file exists $plot] || [file size $plot] == 0} {
        puts stderr "tran_post: gnuplot wrote no $plot"
        exit 1
    }
    puts "tran_post: plot written to $plot"
}
