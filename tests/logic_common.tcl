# Logic test helpers

# Stop with a reason
proc fail {message} {
    puts stderr "$::testName: FAIL $message"
    exit 1
}

# Run a tool and return its output
proc run {log args} {
    set tool [lindex $args 0]
    if {[auto_execok $tool] eq ""} { fail "$tool not found on PATH" }
    set status [catch {exec -ignorestderr {*}$args 2>@1} output]
    set channel [open $log a]
    puts $channel "% [join $args]\n$output"
    close $channel
    if {$status} {
        puts [join [lrange [split $output \n] 0 20] \n]
        fail "$tool exited with an error, see $log"
    }
    return $output
}

# Make a fresh run folder
proc runFolder {root part} {
    global env
    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set folder [file join $env(SIGNOFF_DIR) $::testName]
    } else {
        set folder [file join $root build logic $part]
    }
    file delete -force $folder
    file mkdir $folder
    puts "$::testName: run folder $folder"
    return $folder
}
