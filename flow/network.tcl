# Steering network in the database

namespace eval network {
    variable gates {products_low products_high join_products drive}
    variable bits 40
}

# Instances of one network cell, one for each bit
proc network::instances {leaf} {
    variable bits
    set found {}
    foreach inst [[ord::get_db_block] getInsts] {
        if {[regexp "network/$leaf\$" [$inst getName]]} { lappend found $inst }
    }
    if {[llength $found] != $bits} {
        error "found [llength $found] instances of network/$leaf, expected $bits"
    }
    return $found
}

# Mark or free the gates and their nets
# The registers stay free, because the clock tree and the reset buffers must
# reconnect their pins. Supply pins must be connected while the gates are free.
proc network::keep {state} {
    variable gates
    set gateCount 0
    set netCount 0
    foreach leaf $gates {
        foreach inst [instances $leaf] {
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
    puts "network: [expr {$state ? "kept" : "freed"}] $gateCount gates and the nets on their $netCount signal pins"
}
