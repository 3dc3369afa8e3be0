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

# Read unit counts and codes from the table
proc readTable {source} {
    set channel [open $source]
    set text [read $channel]
    close $channel

    set units {}
    if {[regexp {EDEMIX_UNITS\s*\[4\]\s*=\s*'\{([^\}]*)\}} $text -> list]} {
        foreach count [split $list ,] { lappend units [string trim $count] }
    } else {
        for {set n 0} {$n < 4} {incr n} {
            if {![regexp "EDEMIX_UNITS_$n\\s*=\\s*(\\d+)" $text -> count]} { fail "no unit count $n in $source" }
            lappend units $count
        }
    }
    if {[llength $units] != 4} { fail "expected four unit counts in $source, read '$units'" }
    foreach count $units {
        if {![string is integer -strict $count] || $count <= 0} { fail "bad unit count '$count' in $source" }
    }

    set codes [dict create]
    foreach class {HIGH MID LOW ZERO} {
        foreach set {V W} {
            if {![regexp "EDEMIX_${set}_$class\\s*=\\s*4'b(\[01\]{4})\\s*;" $text -> bits]} {
                fail "no code EDEMIX_${set}_$class in $source"
            }
            dict set codes $set $class $bits
        }
    }
    return [list $units $codes]
}

# Turn V and W nibbles into digits
# A nibble is written with weight 3 first, the digit list starts at weight 0.
proc digits {v w} {
    set sigma {}
    for {set n 0} {$n < 4} {incr n} {
        set vn [string index $v [expr {3 - $n}]]
        set wn [string index $w [expr {3 - $n}]]
        if {$vn == 1 && $wn == 0} { return {} }
        lappend sigma [expr {$vn + $wn - 1}]
    }
    return $sigma
}

# Turn digits into V and W nibbles
proc nibbles {sigma} {
    set v ""
    set w ""
    foreach s $sigma {
        set v "[expr {$s == 1 ? 1 : 0}]$v"
        set w "[expr {$s >= 0 ? 1 : 0}]$w"
    }
    return [list $v $w]
}

# Level of a counter state
proc level {state} {
    set pi [expr {acos(-1.0)}]
    return [expr {cos(2.0 * $pi * $state / 10.0 + $pi / 10.0)}]
}

# Product class of two states
proc productClass {i j} {
    set a [level $i]
    set b [level $j]
    if {abs($a) < 1e-9 || abs($b) < 1e-9} { return [list ZERO 0] }
    set sign [expr {$a * $b > 0 ? 1 : -1}]
    set large [expr {cos(acos(-1.0) / 10.0)}]
    set highA [expr {abs(abs($a) - $large) < 1e-9}]
    set highB [expr {abs(abs($b) - $large) < 1e-9}]
    if {$highA && $highB} { return [list HIGH $sign] }
    if {$highA || $highB} { return [list MID $sign] }
    return [list LOW $sign]
}

# Johnson pattern of a state
proc johnson {state} {
    set bits ""
    for {set k 0} {$k < 5} {incr k} {
        set bits "[expr {($state - $k - 1 + 10) % 10 < 5 ? 1 : 0}]$bits"
    }
    return $bits
}

# Read the digits of each product class
proc classDigits {codes} {
    set table [dict create]
    foreach class {HIGH MID LOW ZERO} {
        set sigma [digits [dict get $codes V $class] [dict get $codes W $class]]
        if {$sigma eq ""} { fail "code $class has V set where W is clear" }
        dict set table $class $sigma
    }
    return $table
}
