# Shared test case helpers

namespace eval cases {
    variable passed 0
    variable failed 0
    variable misses {}
    namespace export check refused runTool report
}

# Record one check
#
# Writes pass or FAIL, the case name and the detail, separated by tabs, the
# form that tests/run_all.tcl reads.
proc cases::check {name ok detail} {
    variable passed
    variable failed
    variable misses
    if {[regexp {[\t\n]} $name]} {
        error "case name '$name' holds a tab or a line break"
    }
    set detail [string map {"\t" " " "\n" " "} $detail]
    if {$ok} {
        incr passed
        puts "pass\t$name\t$detail"
    } else {
        incr failed
        lappend misses $name
        puts "FAIL\t$name\t$detail"
    }
}

# Run a tool and keep its output and its error message apart
proc cases::runTool {scratch tool arguments} {
    set errors [file join $scratch stderr.txt]
    set status [catch {exec [info nameofexecutable] $tool {*}$arguments 2> $errors} output]
    set channel [open $errors]
    set message [string trim [read $channel]]
    close $channel
    return [dict create status $status message $message output $output]
}

# Check that a run was refused with a message
#
# The figure must be missing and the message must match the pattern.
proc cases::refused {name result figure pattern} {
    set message [dict get $result message]
    set ok [expr {[dict get $result status] != 0 && [dict get $result $figure] eq ""
        && [regexp -nocase -- $pattern $message]}]
    check $name $ok "exit [dict get $result status], '$message'"
}

# Print the closing lines and return the exit code
proc cases::report {suite} {
    variable passed
    variable failed
    variable misses
    if {[llength $misses] > 0} {
        puts "$suite: missed [join $misses {, }]"
    }
    puts "$passed passed, $failed failed"
    return [expr {$failed == 0 ? 0 : 1}]
}
