#!/usr/bin/env tclsh
# Transient spectrum figures

set root [file dirname [file dirname [file normalize [info script]]]]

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

# Read the last value of each parameter of the deck as run
proc deckParameters {path} {
    set f [open $path]
    set text [read $f]
    close $f
    set values {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*\.param\s+(.*)$} $line -> body]} continue
        foreach {-> name value} [regexp -all -inline {(\w+)\s*=\s*([-+0-9.eE]+[a-zA-Z]*)(?=\s|$)} $body] {
            dict set values [string tolower $name] $value
        }
    }
    return $values
}

# Convert a SPICE number with a scale suffix
proc spiceNumber {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+0-9.eE]+?)(meg|[tgkmunpf])?[a-z]*$} $text -> number suffix]} {
        error "not a number: $text"
    }
    if {$suffix eq ""} { return [expr {double($number)}] }
    return [expr {$number * [dict get $scales [string tolower $suffix]]}]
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
set parameters [deckParameters $deck]
foreach name {f1 f2 sum_mode range_high} {
    if {![dict exists $parameters $name]} {
        puts stderr "tran_post: parameter $name not found in $deck"
        exit 1
    }
    set $name [spiceNumber [dict get $parameters $name]]
}
set mode [expr {$sum_mode > 0.5 ? "sum" : "difference"}]
set fullscale [expr {$range_high > 0.5 ? 1e-3 : 0.25e-3}]
puts "tran_post: F1 $f1, F2 $f2, $mode mode, full scale $fullscale A"

# Ask for the data table when a plot is wanted
set table [file join $dir spectrum_table.txt]
if {$plot ne ""} {
    lappend extra -table $table
}

# Run the spectrum tool
set command [list [info nameofexecutable] [file join $root tools spectrum.tcl] -raw $raw \
    -f1 $f1 -f2 $f2 -mode $mode -fullscale $fullscale {*}$extra]
if {[catch {exec {*}$command 2>@1} output]} {
    puts $output
    puts stderr "tran_post: the spectrum tool failed"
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
    if {[catch {exec gnuplot -e "table='$table'; output='$plot'" $script 2>@1} message]} {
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
