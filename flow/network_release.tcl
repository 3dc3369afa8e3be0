# Free the steering network for the supply connection

source [file join [file dirname [info script]] network.tcl]
network::keep 0
