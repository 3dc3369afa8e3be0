# Steering network in the database

namespace eval network {
    variable rails {T C}
}

# Output ports in pin order
# T[j] and C[j] sit side by side, T on the left. The slice block has eight
# bits, and the count is read from its ports.
proc network::ports {} {
    variable rails
    set block [ord::get_db_block]
    set bits 0
    while {[$block findBTerm "T\[$bits\]"] ne "NULL"} { incr bits }
    if {$bits == 0} { error "network: the design has no port T\[0\]" }
    set names {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        foreach rail $rails { lappend names "$rail\[$bit\]" }
    }
    return $names
}

# Instance that drives a net, of the expected master
proc network::driverOf {net expectedMaster where} {
    if {$net eq "NULL"} { error "$where is not connected" }
    set drivers {}
    foreach iterm [$net getITerms] {
        if {[$iterm isOutputSignal]} { lappend drivers [$iterm getInst] }
    }
    if {[llength $drivers] != 1} { error "net [$net getName] at $where has [llength $drivers] drivers" }
    set inst [lindex $drivers 0]
    set master [[$inst getMaster] getName]
    if {$master ne $expectedMaster} { error "$where is driven by $master, expected $expectedMaster" }
    return $inst
}

# Output driver of one port
proc network::driver {port} {
    set bterm [[ord::get_db_block] findBTerm $port]
    if {$bterm eq "NULL"} { error "no port $port" }
    return [driverOf [$bterm getNet] sg13g2_buf_2 "port $port"]
}

# Gates of one rail, from its output driver back to the two a22oi_1
# The network is found from the ports, so instance names do not matter.
proc network::gates {port} {
    set drive [driver $port]
    set join [driverOf [[$drive findITerm A] getNet] sg13g2_nand2_1 "[$drive getName] A"]
    set gates [list $drive $join]
    foreach pin {A B} {
        lappend gates [driverOf [[$join findITerm $pin] getNet] sg13g2_a22oi_1 "[$join getName] $pin"]
    }
    return $gates
}

# Mark or free the gates and their nets
# The registers stay free, because the clock tree and the reset buffers must
# reconnect their pins. Supply pins must be connected while the gates are free.
proc network::keep {state} {
    set gateCount 0
    set netCount 0
    foreach port [ports] {
        foreach inst [gates $port] {
            $inst setDoNotTouch $state
            incr gateCount
            foreach iterm [$inst getITerms] {
                set net [$iterm getNet]
                if {$net eq "NULL" || [$net getSigType] in {POWER GROUND}} continue
                $net setDoNotTouch $state
                incr netCount
            }
        }
    }
    puts "network: [expr {$state ? "kept" : "freed"}] $gateCount gates of [llength [ports]] rails and the nets on their $netCount signal pins"
}
